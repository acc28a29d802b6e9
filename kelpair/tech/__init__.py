from .grids import SG13G2Grids, sg13g2
from .templates import DEVICES

__all__ = ["DEVICES", "SG13G2Grids", "sg13g2"]
