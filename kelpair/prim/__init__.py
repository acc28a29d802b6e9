from .common import Refused, WriteError
from .diffpair import diff_pair
from .currentmirror import mirror
from .mos import transistor

__all__ = ["Refused", "WriteError", "diff_pair", "mirror", "transistor"]
