from .common import Refused
from .diffpair import diff_pair
from .mos import transistor

__all__ = ["Refused", "diff_pair", "transistor"]
