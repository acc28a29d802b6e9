from .common import Refused, WriteError
from .capacitor import capacitor
from .diffpair import diff_pair
from .currentmirror import mirror
from .mos import transistor
from .resistor import resistor

__all__ = ["Refused", "WriteError", "capacitor", "diff_pair", "mirror", "resistor", "transistor"]
