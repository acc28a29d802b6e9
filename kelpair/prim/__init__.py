from .common import Refused
from .diffpair import diff_pair

__all__ = ["Refused", "diff_pair"]
