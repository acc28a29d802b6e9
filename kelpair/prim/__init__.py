from .common import Refused, WriteError
from .capacitor import capacitor
from .diffpair import diff_pair
from .currentmirror import mirror
from .mos import transistor
from .resunit import resistor
from .resladder import ladder
from .gain import resistor_ratio, resistor_string

__all__ = ["Refused", "WriteError", "capacitor", "diff_pair", "ladder", "mirror", "resistor", "resistor_ratio",
           "resistor_string", "transistor"]
