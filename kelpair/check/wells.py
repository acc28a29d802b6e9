from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from ..tech.rules import WELL_REACH as REACH
from .edges import LIMIT

AXES = ("x", "y")


class WellCheckError(Exception):
    """The well rule could not be run on this cell."""


@dataclass
class WellChannel:
    role: str
    unit: str
    box: tuple              # channel [x0, y0, x1, y1] in nm
    dx: int                 # nearest NWell edge along x, nm, or None when there is none
    dy: int                 # nearest NWell edge along y, nm, or None

    def term(self, axis, reach=REACH):
        """1/d in 1/nm, exact, or 0 when the edge is farther than reach (reach None: any distance)."""
        distance = self.dx if axis == "x" else self.dy
        if distance is None or (reach is not None and distance > reach):
            return Fraction(0)
        return Fraction(1, distance)


@dataclass
class WellReport:
    cell: str
    channels: list                                      # every measured channel of A and B
    means: dict                                         # axis -> role -> exact mean 1/d in 1/nm, or None
    differences: dict = field(default_factory=dict)     # axis -> |A - B| over their mean, or 0 when both are 0
    findings: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.findings

    def mean_per_um(self, axis, role):
        mean = self.means[axis].get(role)
        return None if mean is None else float(mean * 1000)


def well_rule(cellname, drawn, recorded, nwell, kind):
    """The well-proximity rule on channels already matched against the record.

    kind is "p" for a PMOS cell, whose channels sit in the NWell and see the edges of the well that holds
    them, or "n" for an NMOS cell, whose channels see the nearest NWell of any kind. Raises WellCheckError
    when a channel cannot be measured.
    """
    nwell = nwell.merged()
    active = [key for key in sorted(drawn) if key in recorded and recorded[key][0] in ("A", "B")]
    extent = nwell.bbox()
    for key in active:
        extent += kdb.Box(*key)

    # nearest boundary of every active channel along x and y
    channels = []
    bands = {}
    for key in active:
        distances = []
        for axis in AXES:
            along = (key[1], key[3]) if axis == "x" else (key[0], key[2])
            if (axis, along) not in bands:
                bands[(axis, along)] = boundary(nwell, kind, axis, along, extent)
            distances.append(nearest(cellname, key, axis, bands[(axis, along)], kind))
        channels.append(WellChannel(*recorded[key], key, *distances))

    report = WellReport(cellname, channels, {})
    missing = [role for role in ("A", "B") if not any(c.role == role for c in channels)]
    if missing:
        subject = "device %s has" % missing[0] if len(missing) == 1 else "devices A and B have"
        report.means = {axis: {"A": None, "B": None} for axis in AXES}
        report.findings.append("well proximity: %s no measured channel, so the well rule cannot be decided"
                               % subject)
        return report

    # the rule, on each axis
    for axis in AXES:
        means = {}
        for role in ("A", "B"):
            terms = [c.term(axis) for c in channels if c.role == role]
            means[role] = sum(terms) / len(terms)
        report.means[axis] = means
        a, b = means["A"], means["B"]
        report.differences[axis] = Fraction(0) if a == b == 0 else 2 * abs(a - b) / (a + b)
        if report.differences[axis] > LIMIT:
            report.findings.append(
                "well proximity: the mean 1/d%s to the nearest NWell edge in %s of A is %.4f/um and of B %.4f/um, "
                "%.4f %% apart relative to their mean, over the %s %% limit"
                % (axis, axis, float(a * 1000), float(b * 1000), float(report.differences[axis] * 100), LIMIT * 100))
    return report


# GEOMETRY

def boundary(nwell, kind, axis, along, extent):
    """Intervals of the band along axis where the boundary lies, as (start, end) pairs.

    along is the band's span across the axis, and the band runs past extent at both ends. For a p channel the
    intervals are the parts of the band that the NWell leaves at least partly uncovered, for an n channel the
    parts where any NWell enters the band.
    """
    if axis == "x":
        band = kdb.Box(extent.left - 1, along[0], extent.right + 1, along[1])
    else:
        band = kdb.Box(along[0], extent.bottom - 1, along[1], extent.top + 1)
    pieces = kdb.Region(band) - nwell if kind == "p" else kdb.Region(band) & nwell
    if axis == "x":
        return [(p.bbox().left, p.bbox().right) for p in pieces.each()]
    return [(p.bbox().bottom, p.bbox().top) for p in pieces.each()]


def nearest(cellname, box, axis, intervals, kind):
    """Distance from the channel to the nearest interval on either side along axis, or None when there is none."""
    low, high = (box[0], box[2]) if axis == "x" else (box[1], box[3])
    where = "%s: channel [%d, %d, %d, %d]" % ((cellname,) + tuple(box))
    if any(start < high and end > low for start, end in intervals):
        if kind == "p":
            raise WellCheckError("%s of a PMOS device is not covered by NWell, so its well edges cannot be "
                                 "measured" % where)
        raise WellCheckError("%s of an NMOS device lies in NWell, so its well edges cannot be measured" % where)
    below = [low - end for start, end in intervals if end <= low]
    above = [start - high for start, end in intervals if start >= high]
    distances = below + above
    if not distances:
        return None
    if min(distances) == 0:
        raise WellCheckError("%s touches an NWell edge along %s, so its inverse distance has no bound"
                             % (where, axis))
    return min(distances)
