from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from ..prim import common, currentmirror
from . import edges
from .edges import EdgeCheckError

KINDS = ("diff_pair", "mirror", "transistor")
ORDERS = ("ABBA", "ABAB")
TIE_LAYERS = {"ptap": "Activ with pSD, outside NWell", "ntap": "Activ in NWell, without pSD"}
LABEL_LAYERS = ("Metal1", "Metal2")
PIN_NETS = {"diff_pair": ("GA", "GB", "DA", "DB"), "mirror": ("DA", "DB"), "transistor": ("G", "D")}
SWAP = {"A": "B", "B": "A"}
WIRED = {   # (gate net, source or drain net) -> role
    "diff_pair": {("GA", "DA"): "A", ("GB", "DB"): "B"},
    "mirror": {("DA", "DA"): "A", ("DA", "DB"): "B"},
    "transistor": {("G", "D"): "A"},
}


class CheckError(Exception):
    """A cell that the checker cannot judge: its record or GDS is missing, unreadable or of an unknown kind."""


@dataclass
class Channel:
    box: tuple              # [x0, y0, x1, y1] in nm
    role: str               # from the wiring in the GDS: A, B, dummy, or None when miswired
    unit: str = None        # recorded unit, if any
    row: int = None
    diffusion: int = None   # index of its Activ polygon


@dataclass
class LayoutReport:
    cell: str
    kind: str
    channels: list = field(default_factory=list)
    centroids: dict = field(default_factory=dict)   # role -> (x, y) in nm, exact
    findings: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.findings


def check_layout(record_path):
    """Judge one primitive from its placement record and its GDS.

    Returns a LayoutReport whose findings hold one line for each fault. Raises
    CheckError when the cell cannot be judged at all.
    """
    record_path = Path(record_path)
    try:
        record = edges.load_record(record_path)
    except EdgeCheckError as error:
        raise CheckError(str(error)) from None
    kind = record.get("kind")
    if kind not in KINDS:
        raise CheckError("%s: record kind %r is not one the checker knows (known: %s)"
                         % (record_path, kind, ", ".join(KINDS)))
    for key in ("request", "device"):
        if not isinstance(record.get(key), dict):
            raise CheckError("%s: the record has no %s" % (record_path, key))
    report = LayoutReport(record["cell"], kind)
    report.findings += request_findings(record)

    try:
        gates = edges.recorded_gates(record)
        layout, cell = edges.read_cell(record_path.parent / record["files"]["gds"], record["cell"])
        layers = {name: edges.region(layout, cell, name) for name in
                  ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell")}
        drawn, recorded, disagreements = edges.match_channels(record["cell"], gates, layers["Activ"],
                                                              layers["GatPoly"])
    except EdgeCheckError as error:
        raise CheckError(str(error)) from None
    report.findings += disagreements

    # roles from the wiring
    labels = read_labels(layout, cell)
    missing = [net for net in PIN_NETS[kind] if net not in labels]
    if missing:
        report.findings.append("no pin label %s on %s, so the roles of the gates cannot be read; order, centroids "
                               "and dummies are not checked" % (", ".join(missing), " or ".join(LABEL_LAYERS)))
        return _finish(report, record, layers, (drawn, recorded))
    nets = trace_nets(layers, labels, PIN_NETS[kind])
    units = {unit.get("name"): unit for unit in record["units"]}
    diffusions = list(layers["Activ"].each())
    for box in sorted(drawn):
        role, wiring = channel_role(kind, box, nets)
        channel = Channel(box, role)
        if box in recorded:
            recorded_role, channel.unit = recorded[box]
            channel.row = units[channel.unit].get("row", 0)
            if role is None:
                report.findings.append("gate %s of unit %s is wired as %s, which is neither A, B nor a dummy"
                                       % (_show(box), channel.unit, wiring))
            elif role != recorded_role:
                report.findings.append("gate %s of unit %s is recorded as %s but wired as %s"
                                       % (_show(box), channel.unit, recorded_role, role))
        for index, polygon in enumerate(diffusions):
            if polygon.inside(kdb.Point((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)):
                channel.diffusion = index
        report.channels.append(channel)

    # a channel off its recorded box still counts, in the row of the recorded channels beside it
    for channel in report.channels:
        if channel.row is None:
            beside = [c.row for c in report.channels if c.row is not None
                      and c.box[1] < channel.box[3] and channel.box[1] < c.box[3]]
            channel.row = beside[0] if beside else None
    usable = [c for c in report.channels if c.role is not None and c.row is not None]
    rows = sorted({c.row for c in usable})
    if len(rows) > 1:
        report.findings.append("the record places gates in %d rows; the checker reads cells of one row only, so "
                               "order, centroids and dummies are not checked" % len(rows))
    elif kind != "transistor":
        pitch = record["device"].get("gate_pitch_nm")
        if not isinstance(pitch, int) or isinstance(pitch, bool) or pitch <= 0:
            raise CheckError("%s: the record gives no gate pitch" % record_path)
        report.findings += order_findings(record, usable)
        report.findings += centroid_findings(report, usable, pitch)
        report.findings += dummy_findings(record, usable, diffusions, pitch)
    return _finish(report, record, layers, (drawn, recorded))


def _finish(report, record, layers, matched):
    if report.kind != "transistor":
        roles = {role for role, _ in matched[1].values()}
        if not {"A", "B"} <= roles:
            missing = " or ".join(sorted({"A", "B"} - roles))
            raise CheckError("%s: the record has no %s fingers" % (record["cell"], missing))
        try:
            rule = edges.edge_rule(record["cell"], *matched, layers["Activ"])
        except EdgeCheckError as error:
            raise CheckError(str(error)) from None
        report.findings += rule.findings
    ring = record["request"].get("ring")
    if ring in TIE_LAYERS:
        report.findings += ring_findings(record, layers, ring)
    return report


# REQUEST AGAINST DRAWING

def request_findings(record):
    request, device = record["request"], record["device"]
    found = []

    def differ(what, asked, drawn):
        found.append("the request asks for %s %s but the record's drawing holds %s" % (what, asked, drawn))

    if request.get("dev") != device.get("dev"):
        differ("device", request.get("dev"), device.get("dev"))
    for key in ("w", "l"):
        try:
            asked = common.to_nm(key, request.get(key))
        except common.Refused as error:
            found.append("the request's %s" % error)
            continue
        if asked != device.get(key + "_nm"):
            differ(key, common.format_nm(asked), "%s nm" % device.get(key + "_nm"))
    if record["kind"] in ("diff_pair", "transistor") and str(request.get("nf")) != str(device.get("nf")):
        differ("nf", request.get("nf"), device.get("nf"))
    if record["kind"] == "mirror":
        ratio = parse_ratio(request.get("ratio"))
        if ratio is None:
            found.append("the request's ratio %r is not 1:N" % (request.get("ratio"),))
        elif [1, ratio] != device.get("ratio"):
            differ("ratio", request.get("ratio"), device.get("ratio"))
    if record["kind"] != "transistor":
        if request.get("order") not in ORDERS:
            found.append("the request's order %r is not one of %s" % (request.get("order"), ", ".join(ORDERS)))
        ring = record.get("ring")
        drawn = ring.get("kind") if isinstance(ring, dict) else None
        if request.get("ring") != drawn:
            differ("ring", request.get("ring"), drawn)
        try:
            common.check_count("dummies", request.get("dummies"), 1)
        except common.Refused as error:
            found.append("the request's %s" % error)
    return found


def parse_ratio(text):
    """N of a requested ratio as the generator reads it, or None."""
    try:
        return currentmirror.parse_ratio(text)
    except common.Refused:
        return None


# ROLES

def read_labels(layout, cell):
    """Pin label text -> points on the metal that carries it."""
    labels = {}
    for metal in LABEL_LAYERS:
        index = layout.find_layer(*edges.gds(metal, "text"))
        if index is None:
            continue
        for item in cell.begin_shapes_rec(index).each():
            shape = item.shape()
            if shape.is_text():
                point = item.trans() * shape.text.trans.disp.to_p()
                labels.setdefault(shape.text.string, []).append((metal, point))
    return labels


def trace_nets(layers, labels, names):
    """Diffusion, poly, Metal1 and Metal2 of each labelled net, grown through Cont and Via1."""
    conductors = {"diffusion": (layers["Activ"] - layers["GatPoly"]).merged(), "poly": layers["GatPoly"],
                  "Metal1": layers["Metal1"], "Metal2": layers["Metal2"]}
    joints = [(layers["Cont"], "diffusion", "Metal1"), (layers["Cont"], "poly", "Metal1"),
              (layers["Via1"], "Metal1", "Metal2")]
    nets = {}
    for name in names:
        net = {key: kdb.Region() for key in conductors}
        for metal, point in labels[name]:
            probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            net[metal] = net[metal] + conductors[metal].interacting(probe)
        grown = True
        while grown:
            grown = False
            for cuts, one, other in joints:
                for near, far in ((one, other), (other, one)):
                    reached = net[far] | conductors[far].interacting(cuts.interacting(net[near]))
                    if reached.count() > net[far].count():
                        net[far] = reached
                        grown = True
        nets[name] = net
    return nets


def channel_role(kind, box, nets):
    """The role that a channel's gate and source/drain wiring give it, and that wiring in words."""
    channel = kdb.Region(kdb.Box(*box))
    sides = kdb.Region(kdb.Box(box[0] - 1, box[1], box[0], box[3])) + \
        kdb.Region(kdb.Box(box[2], box[1], box[2] + 1, box[3]))
    gate = {name for name, net in nets.items() if not channel.interacting(net["poly"]).is_empty()}
    side = {name for name, net in nets.items() if not sides.interacting(net["diffusion"]).is_empty()}
    wiring = "gate on %s, source and drain on %s" % ("+".join(sorted(gate)) or "no pin net",
                                                     "+".join(sorted(side)) or "no pin net")
    if not gate and not side:
        return "dummy", wiring
    if len(gate) == 1 and len(side) == 1:
        return WIRED[kind].get((min(gate), min(side))), wiring
    return None, wiring


# ORDER

def expected_units(record):
    """Unit roles of the row, left to right, that the request asks for."""
    request = record["request"]
    order = request.get("order")
    if record["kind"] == "diff_pair":
        units = int(request["nf"]) // 2
        if units % 4 == 0:
            first = _interleave(order, units // 2)
            return first + "".join(SWAP[role] for role in first)
        return _interleave(order, units)
    ratio = parse_ratio(request.get("ratio"))
    if ratio % 2 == 0:
        return "B" * (ratio // 2) + "A" + "B" * (ratio // 2)
    if order == "ABBA":
        return "B" * ratio + "AA" + "B" * ratio
    outer = (2 * ratio + 1) // 3
    return "B" * outer + "A" + "B" * (2 * ratio - 2 * outer) + "A" + "B" * outer


def _interleave(order, units):
    """units of A and of B in the order's pattern: ABBA repeats ABBA, ABAB runs AB then BA."""
    if order == "ABBA":
        return "ABBA" * (units // 2)
    return "AB" * (units // 2) + "BA" * (units // 2)


def order_findings(record, channels):
    if record["request"].get("order") not in ORDERS or (record["kind"] == "mirror"
                                                       and parse_ratio(record["request"].get("ratio")) is None):
        return []
    drawn = "".join(c.role for c in sorted(channels, key=lambda c: c.box[0]) if c.role != "dummy")
    wanted = expected_units(record)
    if drawn == "".join(role * 2 for role in wanted):
        return []
    paired = len(drawn) % 2 == 0 and all(drawn[k] == drawn[k + 1] for k in range(0, len(drawn), 2))
    shown = "the units read " + drawn[::2] if paired else "the fingers read " + drawn
    if not drawn:
        shown = "the row has no active gate"
    return ["order: %s, but %s asks for %s" % (shown, _request_words(record), wanted)]


def _request_words(record):
    request = record["request"]
    if record["kind"] == "mirror":
        return "%s at %s" % (request.get("order"), request.get("ratio"))
    return "%s at nf %s" % (request.get("order"), request.get("nf"))


# CENTROIDS

def centroid_findings(report, channels, pitch):
    for role in ("A", "B"):
        boxes = [c.box for c in channels if c.role == role]
        area = sum((b[2] - b[0]) * (b[3] - b[1]) for b in boxes)
        if not area:
            return ["device %s has no gate wired as %s, so the centroids cannot be compared" % (role, role)]
        report.centroids[role] = tuple(
            Fraction(sum((b[axis] + b[axis + 2]) * (b[2] - b[0]) * (b[3] - b[1]) for b in boxes), 2 * area)
            for axis in (0, 1))
    limit = Fraction(pitch, 4)
    found = []
    for axis, name, words in ((0, "x", ("left of", "right of")), (1, "y", ("below", "above"))):
        offset = report.centroids["A"][axis] - report.centroids["B"][axis]
        if abs(offset) > limit:
            found.append("centroids: A lies %.2f nm %s B in %s (%.3f gate pitches), over the quarter-pitch limit "
                         "of %.2f nm" % (abs(offset), words[offset > 0], name, abs(offset) / pitch, limit))
    return found


# DUMMIES

def dummy_findings(record, channels, diffusions, pitch):
    try:
        asked = common.check_count("dummies", record["request"].get("dummies"), 1)
    except common.Refused:
        return ["dummies: the request gives no dummy count, so the row ends are not checked"]
    if not channels:
        return ["dummies: no gate is wired as a dummy or an active gate, so the row ends are not checked"]
    runs = {}
    for channel in channels:
        runs.setdefault(channel.diffusion, []).append(channel)
    runs = sorted((sorted(run, key=lambda c: c.box[0]) for run in runs.values()), key=lambda run: run[0].box[0])
    found = []

    # row ends
    for end, run, step in (("left", runs[0], 1), ("right", runs[-1], -1)):
        count = 0
        for channel in run[::step]:
            if channel.role != "dummy":
                break
            count += 1
        if count != asked:
            found.append("dummies: the %s end of the row has %d dummy gate%s, %d requested"
                         % (end, count, "" if count == 1 else "s", asked))

    # every active gate has poly on both sides at the gate pitch
    for run in runs:
        if all(c.role == "dummy" for c in run):
            continue
        for end, channel in (("left", run[0]), ("right", run[-1])):
            if channel.role != "dummy":
                found.append("dummies: gate %s of unit %s is the %s end of its diffusion, with no dummy beside it"
                             % (_show(channel.box), channel.unit, end))
        for one, other in zip(run, run[1:]):
            if other.box[0] - one.box[0] != pitch:
                found.append("dummies: gates %s and %s on one diffusion are %d nm apart, not the gate pitch of %d nm"
                             % (_show(one.box), _show(other.box), other.box[0] - one.box[0], pitch))
    return found


# RING

def ring_findings(record, layers, kind):
    channels = layers["Activ"] & layers["GatPoly"]
    if kind == "ptap":
        tie = (layers["Activ"] & layers["pSD"]) - layers["NWell"]
    else:
        tie = (layers["Activ"] & layers["NWell"]) - layers["pSD"]
    found = []
    for subject, shapes in (("%s ring diffusion (%s)" % (kind, TIE_LAYERS[kind]), tie.merged()),
                            ("%s ring Metal1" % kind, layers["Metal1"].interacting(tie).merged())):
        problem = closure(shapes, channels)
        if problem:
            where = _gaps(record, shapes)
            found.append("ring: the %s %s%s" % (subject, problem, where))
    return found


def closure(shapes, channels):
    """None when one polygon of shapes has exactly one hole and that hole holds every channel."""
    around = []
    for polygon in shapes.each():
        if (channels - kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))).is_empty():
            around.append(polygon)
    if not around:
        return "is open: no polygon of it goes round the devices"
    if len(around) > 1:
        return "is %d polygons that each go round the devices, not one" % len(around)
    polygon = around[0]
    if polygon.holes() != 1:
        return "has %d holes inside its outline, not one" % polygon.holes()
    hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))
    if not (channels - hole).is_empty():
        return "has a hole that leaves some gates outside it"
    return None


def _gaps(record, shapes):
    """Where the recorded ring band is not covered, for the message."""
    ring = record.get("ring")
    try:
        (ox0, oy0), (ox1, oy1) = ring["outline"]
        (ix0, iy0), (ix1, iy1) = ring["inner"]
        band = kdb.Region(kdb.Box(ox0, oy0, ox1, oy1)) - kdb.Region(kdb.Box(ix0, iy0, ix1, iy1))
    except (TypeError, KeyError, ValueError):
        return ""
    holes = sorted(((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in (band - shapes).each())))
    if not holes:
        return ""
    return " (uncovered in the recorded ring at %s)" % ", ".join(_show(h) for h in holes[:3])


def _show(box):
    return "[%d, %d, %d, %d]" % tuple(box)
