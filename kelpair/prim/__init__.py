from .common import Refused, WriteError
from .diffpair import diff_pair
from .currentmirror import mirror
from .mos import transistor
from .resladder import ladder
from .gain import resistor_ratio, resistor_string

__all__ = ["Refused", "WriteError", "diff_pair", "ladder", "mirror", "resistor_ratio", "resistor_string", "transistor"]
