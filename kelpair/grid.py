from .tech.grids import SG13G2Grids, sg13g2

__all__ = ["SG13G2Grids", "sg13g2"]
