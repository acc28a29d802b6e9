import json
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from ..tech.layers import gds

LIMIT = Fraction(1, 100)    # A to B, relative to their mean
ROLES = ("A", "B", "dummy")
DBU_UM = 0.001              # the record is in nm


class EdgeCheckError(Exception):
    """The edge-stress rule could not be run on this cell."""


@dataclass
class Finger:
    role: str
    unit: str
    box: tuple              # channel [x0, y0, x1, y1] in nm
    sa: int                 # left gate edge to the diffusion end, nm
    sb: int                 # right gate edge to the diffusion end, nm

    @property
    def length(self):
        return self.box[2] - self.box[0]

    @property
    def term(self):
        """1/(SA+L/2) + 1/(SB+L/2) in 1/nm, exact."""
        return Fraction(2, 2 * self.sa + self.length) + Fraction(2, 2 * self.sb + self.length)


@dataclass
class EdgeReport:
    cell: str
    fingers: list                                       # every measured channel, dummies too
    means: dict                                         # role -> exact mean term in 1/nm, or None
    difference: Fraction = None                         # |A - B| over the mean of A and B
    disagreements: list = field(default_factory=list)   # record against drawing
    findings: list = field(default_factory=list)        # disagreements, then the rule

    @property
    def passed(self):
        return not self.findings

    def mean_per_um(self, role):
        return None if self.means.get(role) is None else float(self.means[role] * 1000)


def check_edges(record_path):
    """Hold the diffusion-edge terms of devices A and B of one cell against each other.

    The record at record_path names the GDS beside it. Returns an EdgeReport
    whose findings hold one line for each disagreement between record and
    drawing and one for a broken rule. Raises EdgeCheckError when the rule
    cannot be run at all.
    """
    record_path = Path(record_path)
    record = load_record(record_path)
    gates = recorded_gates(record)
    for role in ("A", "B"):
        if not any(r == role for _, r, _ in gates):
            raise EdgeCheckError("%s: the record has no %s fingers" % (record["cell"], role))
    activ, gatpoly = load_layers(record_path.parent / record["files"]["gds"], record["cell"])
    drawn, recorded, disagreements = match_channels(record["cell"], gates, activ, gatpoly)
    return edge_rule(record["cell"], drawn, recorded, activ, disagreements)


def edge_rule(cellname, drawn, recorded, activ, disagreements=()):
    """The rule on channels already matched against the record."""
    disagreements = list(disagreements)

    # SA and SB of every matched channel
    fingers = []
    bands = {}
    for key in sorted(k for k in drawn if k in recorded):
        band = (key[1], key[3])
        if band not in bands:
            bands[band] = _gaps(activ, *band)
        left, right = diffusion_ends(key[0], key[2], bands[band])
        role, unit = recorded[key]
        fingers.append(Finger(role, unit, key, key[0] - left, right - key[2]))

    # the rule
    report = EdgeReport(cellname, fingers, {}, disagreements=disagreements)
    for role in ("A", "B"):
        terms = [f.term for f in fingers if f.role == role]
        report.means[role] = sum(terms) / len(terms) if terms else None
    a, b = report.means["A"], report.means["B"]
    rule = []
    if a is None or b is None:
        missing = [role for role in ("A", "B") if report.means[role] is None]
        subject = "device %s has" % missing[0] if len(missing) == 1 else "devices A and B have"
        rule.append("%s no measured finger, so the edge-stress rule cannot be decided" % subject)
    else:
        report.difference = 2 * abs(a - b) / (a + b)
        if report.difference > LIMIT:
            rule.append("edge stress: the mean 1/(SA+L/2)+1/(SB+L/2) of A is %.4f/um and of B %.4f/um, "
                        "%.4f %% apart relative to their mean, over the %s %% limit"
                        % (float(a * 1000), float(b * 1000), float(report.difference * 100), LIMIT * 100))
    report.findings = disagreements + rule
    return report


def match_channels(cellname, gates, activ, gatpoly):
    """Drawn channels (GatPoly over Activ) against the recorded gates.

    Returns the drawn channel boxes, the recorded boxes with their role and
    unit, and one line for each disagreement.
    """
    channels = activ & gatpoly
    if channels.is_empty():
        raise EdgeCheckError("%s: the GDS has no channel (GatPoly over Activ)" % cellname)
    disagreements = []
    drawn = set()
    for polygon in sorted(channels.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        box = polygon.bbox()
        key = (box.left, box.bottom, box.right, box.top)
        if not polygon.is_box():
            disagreements.append("channel with bounding box %s is not a rectangle, so its SA and SB cannot be "
                                 "measured" % _show(key))
            continue
        if not _crosses(activ, box):
            disagreements.append("channel %s does not cross its diffusion from bottom to top, so its length "
                                 "is not along x" % _show(key))
            continue
        drawn.add(key)
    recorded = {}
    for key, role, unit in gates:
        if key in recorded:
            disagreements.append("gate %s is recorded twice (units %s and %s)" % (_show(key), recorded[key][1], unit))
            continue
        recorded[key] = (role, unit)
        if key not in drawn:
            disagreements.append("recorded gate %s of unit %s (%s) has no drawn channel of that box"
                                 % (_show(key), unit, role))
    for key in sorted(drawn):
        if key not in recorded:
            disagreements.append("channel %s is drawn but not in the record" % _show(key))
    return drawn, recorded, disagreements


def diffusion_ends(x0, x1, gaps):
    """Nearest ends of the diffusion left and right of a channel from x0 to x1.

    gaps holds (start, end) x intervals of the channel's y band where Activ
    does not cover the whole band.
    """
    left = [end for start, end in gaps if end <= x0]
    right = [start for start, end in gaps if start >= x1]
    if not left or not right or any(start < x1 and end > x0 for start, end in gaps):
        raise EdgeCheckError("channel from x=%d to x=%d is not on continuous diffusion" % (x0, x1))
    return max(left), min(right)


# RECORD AND GDS

def load_record(path):
    if not path.is_file():
        raise EdgeCheckError("placement record %s does not exist" % path)
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise EdgeCheckError("cannot read placement record %s: %s" % (path, error)) from None
    except json.JSONDecodeError as error:
        raise EdgeCheckError("placement record %s is not valid JSON: %s" % (path, error)) from None
    if not isinstance(record, dict):
        raise EdgeCheckError("placement record %s is not a JSON object" % path)
    files = record.get("files")
    if not isinstance(files, dict) or not isinstance(files.get("gds"), str) or not files["gds"]:
        raise EdgeCheckError("placement record %s names no GDS in files/gds" % path)
    if not isinstance(record.get("cell"), str) or not record["cell"]:
        raise EdgeCheckError("placement record %s names no cell" % path)
    if not isinstance(record.get("units"), list):
        raise EdgeCheckError("placement record %s has no list of units" % path)
    return record


def recorded_gates(record):
    """(box, role, unit name) of every recorded gate."""
    gates = []
    for index, unit in enumerate(record["units"]):
        if not isinstance(unit, dict):
            raise EdgeCheckError("%s: unit %d of the record is not an object" % (record["cell"], index))
        name = unit.get("name", "#%d" % index)
        role = unit.get("role")
        if role not in ROLES:
            raise EdgeCheckError("%s: unit %s has role %r, not one of %s"
                                 % (record["cell"], name, role, ", ".join(ROLES)))
        boxes = unit.get("gates")
        if not isinstance(boxes, list):
            raise EdgeCheckError("%s: unit %s has no list of gates" % (record["cell"], name))
        for box in boxes:
            if not (isinstance(box, list) and len(box) == 4
                    and all(isinstance(v, int) and not isinstance(v, bool) for v in box)
                    and box[0] < box[2] and box[1] < box[3]):
                raise EdgeCheckError("%s: unit %s has a gate %r that is not [x0, y0, x1, y1] in whole nm"
                                     % (record["cell"], name, box))
            gates.append((tuple(box), role, name))
    return gates


def read_cell(path, cellname):
    """The layout of a GDS file and its named cell."""
    if not path.is_file():
        raise EdgeCheckError("GDS %s does not exist" % path)
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise EdgeCheckError("cannot read GDS %s: %s" % (path, str(error).splitlines()[0])) from None
    if abs(layout.dbu - DBU_UM) > 1e-9:
        raise EdgeCheckError("GDS %s has a database unit of %g um, not %g um" % (path, layout.dbu, DBU_UM))
    cell = layout.cell(cellname)
    if cell is None:
        raise EdgeCheckError("GDS %s has no cell named %s" % (path, cellname))
    return layout, cell


def region(layout, cell, name, purpose="drawing"):
    """Every shape of one layer in the cell and below it, flattened and merged."""
    index = layout.find_layer(*gds(name, purpose))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def load_layers(path, cellname):
    """Activ and GatPoly of the named cell, flattened and merged."""
    layout, cell = read_cell(path, cellname)
    return region(layout, cell, "Activ"), region(layout, cell, "GatPoly")


# GEOMETRY

def _gaps(activ, y0, y1):
    """x intervals of the band y0..y1 that Activ leaves at least partly uncovered.

    Contact pads wider than the channel cover the band, so they count as the
    diffusion they stand on. Their part outside the band is not looked at.
    """
    extent = activ.bbox()
    band = kdb.Region(kdb.Box(extent.left - 1, y0, extent.right + 1, y1))
    return [(p.bbox().left, p.bbox().right) for p in (band - activ).each()]


def _crosses(activ, box):
    above = kdb.Region(kdb.Box(box.left, box.top, box.right, box.top + 1))
    below = kdb.Region(kdb.Box(box.left, box.bottom - 1, box.right, box.bottom))
    return (activ & above).is_empty() and (activ & below).is_empty()


def _show(key):
    return "[%d, %d, %d, %d]" % key
