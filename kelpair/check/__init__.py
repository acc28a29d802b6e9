from .edges import LIMIT, EdgeCheckError, EdgeReport, Finger, check_edges, diffusion_ends

__all__ = ["LIMIT", "EdgeCheckError", "EdgeReport", "Finger", "check_edges", "diffusion_ends"]
