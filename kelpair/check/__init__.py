from .edges import LIMIT, EdgeCheckError, EdgeReport, Finger, check_edges, diffusion_ends
from .layout import CheckError, LayoutReport, check_layout
from .wells import REACH, WellChannel, WellCheckError, WellReport, well_rule

__all__ = ["LIMIT", "EdgeCheckError", "EdgeReport", "Finger", "check_edges", "diffusion_ends",
           "CheckError", "LayoutReport", "check_layout",
           "REACH", "WellChannel", "WellCheckError", "WellReport", "well_rule"]
