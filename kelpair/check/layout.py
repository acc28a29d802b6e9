from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..prim import common, currentmirror
from ..tech import grids
from ..tech.templates import DEVICES
from . import centroids, contacts, edges, latchup, resistors, wells
from .edges import EdgeCheckError
from .records import CheckError
from .records import box as _box
from .records import whole as _whole

KINDS = ("diff_pair", "mirror", "transistor") + resistors.KINDS
ORDERS = ("ABBA", "ABAB")
TIE_LAYERS = {"ptap": "Activ with pSD, outside NWell", "ntap": "Activ in NWell, without pSD"}
LABEL_LAYERS = ("Metal1", "Metal2")
ARRAY_LABEL_LAYERS = ("Metal1", "Metal2", "Metal3")     # the routed pins of an array sit on its Metal3 trunks
READ_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "pSD", "NWell")
PIN_NETS = {"diff_pair": ("GA", "GB", "DA", "DB"), "mirror": ("DA", "DB"), "transistor": ("G", "D")}
ROUTED = {"diff_pair": (("DA", "DB"), ("GA", "GB")), "mirror": (("DA", "DB"),)}
ROUTE_LAYERS = ("Metal2", "Metal3")
ROUTE_PITCH = grids.M3_PITCH    # 480 nm, the Metal2 and Metal3 routing grid
SWAP = {"A": "B", "B": "A"}
WIRED = {   # (gate net, source or drain net) -> role
    "diff_pair": {("GA", "DA"): "A", ("GB", "DB"): "B"},
    "mirror": {("DA", "DA"): "A", ("DA", "DB"): "B"},
    "transistor": {("G", "D"): "A"},
}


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
    units: list = field(default_factory=list)       # resistor bodies, with their roles from the wiring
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
    if kind in resistors.KINDS:
        return resistors.check(record_path, record, report)
    report.findings += request_findings(record)

    try:
        gates = edges.recorded_gates(record)
    except EdgeCheckError as error:
        raise CheckError(str(error)) from None
    unit_rows = recorded_rows(record)
    array = kind != "transistor" and max(asked_rows(record["request"]) or 1, len(set(unit_rows.values()))) > 1
    if array:
        record_parts = {"ties": recorded_ties(record), "routes": recorded_routes(record, kind)}
    else:
        record_parts = {}

    try:
        layout, cell = edges.read_cell(record_path.parent / record["files"]["gds"], record["cell"])
        layers = {name: edges.region(layout, cell, name) for name in READ_LAYERS}
        drawn, recorded, disagreements = edges.match_channels(record["cell"], gates, layers["Activ"],
                                                              layers["GatPoly"])
    except EdgeCheckError as error:
        raise CheckError(str(error)) from None
    report.findings += disagreements
    finish = (record, layers, (drawn, recorded), record_parts)

    # roles from the wiring
    label_layers = ARRAY_LABEL_LAYERS if array else LABEL_LAYERS
    labels = read_labels(layout, cell, label_layers)
    missing = [net for net in PIN_NETS[kind] if net not in labels]
    if missing:
        report.findings.append("no pin label %s on %s, so the roles of the gates cannot be read; %s are not checked"
                               % (", ".join(missing), _either(label_layers),
                                  "order, centroids, dummies and routes" if array else "order, centroids and dummies"))
        return _finish(report, *finish)
    nets = trace_nets(layers, labels, PIN_NETS[kind])
    diffusions = list(layers["Activ"].each())
    for box in sorted(drawn):
        role, wiring = channel_role(kind, box, nets)
        channel = Channel(box, role)
        if box in recorded:
            recorded_role, channel.unit = recorded[box]
            channel.row = unit_rows[channel.unit]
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
    if kind != "transistor":
        pitch = record["device"].get("gate_pitch_nm")
        if not isinstance(pitch, int) or isinstance(pitch, bool) or pitch <= 0:
            raise CheckError("%s: the record gives no gate pitch" % record_path)
        report.findings += order_findings(record, usable, array)
        report.findings += centroid_findings(report, usable, pitch)
        report.findings += dummy_findings(record, usable, diffusions, pitch, array)
    return _finish(report, *finish, nets=nets)


def _finish(report, record, layers, matched, parts, nets=None):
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
    ties = parts.get("ties")
    ring = record["request"].get("ring")
    if ring in TIE_LAYERS:
        holes = 1
        if parts:
            holes = None if ties is None else 1 + len(ties)
        report.findings += ring_findings(record, layers, ring, holes)
    if parts:
        report.findings += tie_findings(record, ties, layers)
        if nets is not None:
            report.findings += route_findings(report.kind, parts["routes"], nets, layers["Via2"])
    report.findings += contacts.contact_findings(record, layers, ties)

    # every part of the source and drain diffusion within reach of a tie
    device = DEVICES.get(record["device"].get("dev"))
    if device is None:
        raise CheckError("%s: the record's device %r is not one the checker knows, so its body tie cannot be "
                         "told" % (record["cell"], record["device"].get("dev")))
    report.findings += latchup.latchup_findings(*latchup.regions(layers, device["kind"]), device["kind"])

    # well edges seen by A and B
    if report.kind != "transistor":
        try:
            report.findings += wells.well_rule(record["cell"], *matched, layers["NWell"], device["kind"]).findings
        except wells.WellCheckError as error:
            raise CheckError(str(error)) from None
    return report


# ARRAY RECORD

def asked_rows(request):
    """Rows that the request asks for, or None when it gives no usable count."""
    try:
        return common.check_rows(request.get("rows", 1))
    except common.Refused:
        return None


def recorded_rows(record):
    """Unit name -> its row; a unit without a row is in row 0."""
    rows = {}
    for index, unit in enumerate(record["units"]):
        row = unit.get("row", 0)
        if not _whole(row) or row < 0:
            raise CheckError("%s: unit %s has row %r, not a whole number of 0 or more"
                             % (record["cell"], unit.get("name", "#%d" % index), row))
        rows[unit.get("name", "#%d" % index)] = row
    return rows


def recorded_ties(record):
    """The recorded inner tie rows, or None when the record lists none."""
    ties = record.get("ties")
    if ties is None:
        return None
    if not isinstance(ties, list):
        raise CheckError("%s: the record's ties are not a list" % record["cell"])
    for index, tie in enumerate(ties):
        if not (isinstance(tie, dict) and tie.get("tie") in TIE_LAYERS and _box(tie.get("box"))):
            raise CheckError("%s: tie row %d of the record, %r, is not {tie: ptap or ntap, box: [x0, y0, x1, y1]} "
                             "in whole nm" % (record["cell"], index, tie))
    return ties


def recorded_routes(record, kind):
    """The recorded routes of every routed net. A missing or garbled route cannot be judged."""
    cell = record["cell"]
    routes = record.get("routes")
    if not isinstance(routes, dict):
        raise CheckError("%s: the record of an array has no routes" % cell)
    for net in (net for pair in ROUTED[kind] for net in pair):
        route = routes.get(net)
        if not isinstance(route, dict):
            raise CheckError("%s: the record has no route for %s" % (cell, net))
        segments = route.get("segments")
        if not isinstance(segments, list) or not segments:
            raise CheckError("%s: the route of %s has no list of segments" % (cell, net))
        for segment in segments:
            if not (isinstance(segment, list) and len(segment) == 2 and segment[0] in ROUTE_LAYERS
                    and _box(segment[1])):
                raise CheckError("%s: the route of %s has a segment %r that is not [layer, [x0, y0, x1, y1]] on %s "
                                 "in whole nm" % (cell, net, segment, _either(ROUTE_LAYERS)))
        vias = route.get("vias")
        count = vias.get("Via2") if isinstance(vias, dict) else None
        if not _whole(count) or count < 0:
            raise CheckError("%s: the route of %s gives no Via2 count" % (cell, net))
        if not _whole(route.get("length_nm")):
            raise CheckError("%s: the route of %s gives no length_nm in whole nm" % (cell, net))
    return routes


def _either(names):
    return names[0] if len(names) == 1 else "%s or %s" % (", ".join(names[:-1]), names[-1])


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
        drawn = device.get("nf")
        drawn = drawn.get("A") if isinstance(drawn, dict) else None
        if "nf" in request and str(request["nf"]) != str(drawn):
            differ("nf of A", request["nf"], drawn)
    if record["kind"] != "transistor":
        if request.get("order") not in ORDERS:
            found.append("the request's order %r is not one of %s" % (request.get("order"), ", ".join(ORDERS)))
        ring = record.get("ring")
        drawn = ring.get("kind") if isinstance(ring, dict) else None
        if request.get("ring") != drawn:
            differ("ring", request.get("ring"), drawn)
        try:
            common.check_dummies(request.get("dummies"))
        except common.Refused as error:
            found.append("the request's %s" % error)
        try:
            rows = common.check_rows(request.get("rows", 1), common.ROWS_MAX)
        except common.Refused as error:
            found.append("the request's %s" % error)
        else:
            units = [unit for unit in record["units"] if isinstance(unit, dict)]
            drawn = len({unit.get("row", 0) for unit in units if _whole(unit.get("row", 0))})
            if units and rows != drawn:
                differ("rows", rows, drawn)
    return found


def parse_ratio(text):
    """N of a requested ratio as the generator reads it, or None."""
    try:
        return currentmirror.parse_ratio(text)
    except common.Refused:
        return None


# ROLES

def read_labels(layout, cell, metals=LABEL_LAYERS):
    """Pin label text -> points on the metal that carries it."""
    labels = {}
    for metal in metals:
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
    """Diffusion, poly and Metal1 to Metal3 of each labelled net, grown through Cont, Via1 and Via2."""
    conductors = {"diffusion": (layers["Activ"] - layers["GatPoly"]).merged(), "poly": layers["GatPoly"],
                  "Metal1": layers["Metal1"], "Metal2": layers["Metal2"],
                  "Metal3": layers.get("Metal3", kdb.Region())}
    joints = [(layers["Cont"], "diffusion", "Metal1"), (layers["Cont"], "poly", "Metal1"),
              (layers["Via1"], "Metal1", "Metal2"), (layers.get("Via2", kdb.Region()), "Metal2", "Metal3")]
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

def expected_rows(record):
    """Unit roles of every row, left to right, that the request asks for.

    None when the request names no known order or ratio, which the request rule
    reports, and a reason in words when the request cannot be drawn in rows of
    whole units.
    """
    request = record["request"]
    order = request.get("order")
    rows = asked_rows(request)
    if order not in ORDERS or rows is None:
        return None
    nf = None
    if record["kind"] == "diff_pair" or "nf" in request:
        try:
            nf = common.check_count("nf", request.get("nf"), 1)
        except common.Refused as error:
            return "the request's %s, so the order is not checked" % error

    if record["kind"] == "diff_pair":
        if rows == 1:
            units = nf // 2
            if units % 4 == 0:
                first = _interleave(order, units // 2)
                return [first + _complement(first)]
            return [_interleave(order, units)]
        units, left = divmod(nf, 2 * rows)
        if left:
            return "nf %d does not split into %d rows of whole two-finger units of each device, so the order is " \
                   "not checked" % (nf, rows)
        return _alternating(order, units, rows)

    ratio = parse_ratio(request.get("ratio"))
    if ratio is None:
        return None
    if ratio % 2 == 0:
        base = "B" * (ratio // 2) + "A" + "B" * (ratio // 2)
    elif order == "ABBA":
        base = "B" * ratio + "AA" + "B" * ratio
    else:
        outer = (2 * ratio + 1) // 3
        base = "B" * outer + "A" + "B" * (2 * ratio - 2 * outer) + "A" + "B" * outer
    if ratio == 1 and rows > 1:
        units, left = divmod(nf or 2 * rows, 2 * rows)
        if left:
            return "nf %d fingers of A do not split into %d rows of whole two-finger units, so the order is not " \
                   "checked" % (nf, rows)
        return _alternating(order, units, rows)
    per_row = base.count("A") * 2 * rows
    repeats, left = divmod(nf or per_row, per_row)
    if left:
        return "nf %d fingers of A do not fill %d row%s of %s, so the order is not checked" \
               % (nf, rows, "" if rows == 1 else "s", base)
    return [base * repeats] * rows


def _interleave(order, units):
    """units of A and of B in the order's pattern: ABBA repeats ABBA, ABAB runs AB then BA."""
    if order == "ABBA":
        return "ABBA" * (units // 2)
    return "AB" * (units // 2) + "BA" * (units // 2)


def _alternating(order, units, rows):
    """Rows of an array with units of each device a row: the order's row, then its complement, and so on."""
    if order == "ABBA":
        first = ("ABBA" * (units // 2 + 1))[:2 * units]
    else:
        first = "AB" * units
    return [first if row % 2 == 0 else _complement(first) for row in range(rows)]


def _complement(roles):
    return "".join(SWAP[role] for role in roles)


def order_findings(record, channels, array=False):
    wanted = expected_rows(record)
    if wanted is None:
        return []
    if isinstance(wanted, str):
        return ["order: " + wanted]
    by_row = {}
    for channel in channels:
        by_row.setdefault(channel.row, []).append(channel)
    found = []
    for row in sorted(set(range(len(wanted))) | set(by_row)):
        run = sorted(by_row.get(row, []), key=lambda c: c.box[0])
        drawn = "".join(c.role for c in run if c.role != "dummy")
        where = " of row %d" % row if array else ""
        if row >= len(wanted):
            found.append("order: the record places gates in row %d, but %s asks for %d row%s"
                         % (row, _request_words(record), len(wanted), "" if len(wanted) == 1 else "s"))
            continue
        if drawn == "".join(role * 2 for role in wanted[row]):
            continue
        paired = len(drawn) % 2 == 0 and all(drawn[k] == drawn[k + 1] for k in range(0, len(drawn), 2))
        shown = ("the units%s read " % where + drawn[::2]) if paired else ("the fingers%s read " % where + drawn)
        if not drawn:
            shown = "row %d has no active gate" % row if array else "the row has no active gate"
        found.append("order: %s, but %s asks for %s" % (shown, _request_words(record), wanted[row]))
    return found


def _request_words(record):
    request = record["request"]
    rows = asked_rows(request) or 1
    if record["kind"] == "mirror":
        words = "%s at %s" % (request.get("order"), request.get("ratio"))
        if "nf" in request:
            words += " nf %s" % request["nf"]
    else:
        words = "%s at nf %s" % (request.get("order"), request.get("nf"))
    return words + (" in %d rows" % rows if rows > 1 else "")


# CENTROIDS

def centroid_findings(report, channels, pitch):
    return centroids.centroid_findings(
        report, channels, pitch, "gate",
        lambda role: "device %s has no gate wired as %s, so the centroids cannot be compared" % (role, role))


# DUMMIES

def dummy_findings(record, channels, diffusions, pitch, array=False):
    try:
        asked = common.check_count("dummies", record["request"].get("dummies"), 1)
    except common.Refused:
        return ["dummies: the request gives no dummy count, so the row ends are not checked"]
    if not channels:
        return ["dummies: no gate is wired as a dummy or an active gate, so the row ends are not checked"]
    rows = {}
    for channel in channels:
        rows.setdefault(channel.row, {}).setdefault(channel.diffusion, []).append(channel)
    found = []
    for row in sorted(rows):
        runs = sorted((sorted(run, key=lambda c: c.box[0]) for run in rows[row].values()),
                      key=lambda run: run[0].box[0])
        where = "row %d" % row if array else "the row"

        # row ends
        for end, run, step in (("left", runs[0], 1), ("right", runs[-1], -1)):
            count = 0
            for channel in run[::step]:
                if channel.role != "dummy":
                    break
                count += 1
            if count != asked:
                found.append("dummies: the %s end of %s has %d dummy gate%s, %d requested"
                             % (end, where, count, "" if count == 1 else "s", asked))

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
                    found.append("dummies: gates %s and %s on one diffusion are %d nm apart, not the gate pitch of "
                                 "%d nm" % (_show(one.box), _show(other.box), other.box[0] - one.box[0], pitch))
    return found


# RING

def ring_findings(record, layers, kind, holes=1, devices=None):
    """Closure of the ring's diffusion and of its Metal1, each with holes holes (None: any number).

    The holes must hold every device, the channels unless devices gives another region.
    """
    channels = layers["Activ"] & layers["GatPoly"] if devices is None else devices
    tie = latchup.tie_diffusion(layers, kind)
    found = []
    for subject, shapes in (("%s ring diffusion (%s)" % (kind, TIE_LAYERS[kind]), tie.merged()),
                            ("%s ring Metal1" % kind, layers["Metal1"].interacting(tie).merged())):
        problem = closure(shapes, channels, holes)
        if problem:
            where = _gaps(record, shapes)
            found.append("ring: the %s %s%s" % (subject, problem, where))
    return found


def closure(shapes, channels, holes=1):
    """None when one polygon of shapes has exactly holes holes and they hold every channel."""
    around = []
    for polygon in shapes.each():
        if (channels - kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))).is_empty():
            around.append(polygon)
    if not around:
        return "is open: no polygon of it goes round the devices"
    if len(around) > 1:
        return "is %d polygons that each go round the devices, not one" % len(around)
    polygon = around[0]
    if holes is not None and polygon.holes() != holes:
        return "has %d hole%s inside its outline, not %s" % (polygon.holes(), "" if polygon.holes() == 1 else "s",
                                                             "one" if holes == 1 else holes)
    inside = kdb.Region()
    for index in range(polygon.holes()):
        inside.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    if not (channels - inside).is_empty():
        if polygon.holes() == 1:
            return "has a hole that leaves some gates outside it"
        return "has %d holes that leave some gates outside them" % polygon.holes()
    return None


def tie_findings(record, ties, layers):
    """The recorded inner tie rows against the request and the GDS."""
    if ties is None:
        return ["ties: the record of the array has no list of tie rows, so its tie rows and the holes of its ring "
                "are not checked"]
    found = []
    rows = asked_rows(record["request"])
    if rows is not None and rows > 1 and len(ties) != rows // 2 - 1:
        found.append("ties: the record holds %d inner tie row%s, but an array of %d rows has %d, one between each "
                     "two pairs of rows" % (len(ties), "" if len(ties) == 1 else "s", rows, rows // 2 - 1))
    for tie in ties:
        band = kdb.Region(kdb.Box(*tie["box"]))
        for subject, shapes in (("%s diffusion (%s)" % (tie["tie"], TIE_LAYERS[tie["tie"]]),
                                 latchup.tie_diffusion(layers, tie["tie"])), ("Metal1", layers["Metal1"])):
            bare = (band - shapes).merged()
            if bare.is_empty():
                continue
            if bare.area() == band.area():
                what = "has no %s in the GDS" % subject
            else:
                what = "is not covered by %s in the GDS at %s" % (subject, _boxes(bare))
            found.append("ties: the recorded %s tie row %s %s, so the record and the GDS disagree"
                         % (tie["tie"], _show(tie["box"]), what))
    return found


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


# ROUTES

def route_findings(kind, routes, nets, via2):
    """The recorded routes of each matched pair of nets against the traced GDS and against each other."""
    found = []
    core = _core(routes, [net for pair in ROUTED[kind] for net in pair])
    for pair in ROUTED[kind]:
        lengths, layers, counts = {}, {}, {}
        for net in pair:
            route = routes[net]
            recorded = {layer: kdb.Region() for layer in ROUTE_LAYERS}
            for layer, box in route["segments"]:
                recorded[layer].insert(kdb.Box(*box))
                bare = (kdb.Region(kdb.Box(*box)) - nets[net][layer]).merged()
                if not bare.is_empty():
                    found.append("routes: the %s segment %s of %s is not on the %s of %s in the GDS at %s"
                                 % (layer, _show(box), net, layer, net, _boxes(bare)))

            # metal of the net outside the array that the record does not hold
            for layer in ROUTE_LAYERS:
                extra = nets[net][layer] - recorded[layer]
                if layer == "Metal2":
                    extra -= core
                if not extra.is_empty():
                    found.append("routes: %s has %s outside the array in the GDS that its recorded route does not "
                                 "hold, at %s" % (net, layer, _boxes(extra.merged())))
            lengths[net] = sum(max(box[2] - box[0], box[3] - box[1]) for _, box in route["segments"])
            if lengths[net] != route["length_nm"]:
                found.append("routes: the segments of %s add up to %d nm, but the record gives a length of %d nm"
                             % (net, lengths[net], route["length_nm"]))
            layers[net] = sorted({layer for layer, _ in route["segments"]})
            counts[net] = via2.interacting(nets[net]["Metal2"]).interacting(nets[net]["Metal3"]).count()
            if counts[net] != route["vias"]["Via2"]:
                found.append("routes: %s has %d Via2 cut%s between its Metal2 and Metal3 in the GDS, but the record "
                             "gives %d" % (net, counts[net], "" if counts[net] == 1 else "s", route["vias"]["Via2"]))

        one, other = pair
        difference = lengths[one] - lengths[other]
        if abs(difference) > ROUTE_PITCH:
            longer, shorter = (one, other) if difference > 0 else (other, one)
            found.append("routes: %s runs %d nm and %s %d nm, so %s is %d nm longer, over the routing pitch of %d nm"
                         % (longer, lengths[longer], shorter, lengths[shorter], longer, abs(difference),
                            ROUTE_PITCH))
        if layers[one] != layers[other]:
            found.append("routes: %s runs on %s but %s on %s" % (one, " and ".join(layers[one]), other,
                                                                 " and ".join(layers[other])))
        if counts[one] != counts[other]:
            found.append("routes: %s has %d Via2 cuts in the GDS and %s has %d" % (one, counts[one], other,
                                                                                   counts[other]))
    return found


def _core(routes, names):
    """The array between the inner ends of the recorded Metal2 wires, over the full height."""
    wires = [box for net in names for layer, box in routes[net]["segments"] if layer == "Metal2"]
    trunks = [box for net in names for layer, box in routes[net]["segments"] if layer == "Metal3"]
    if not wires or not trunks:
        return kdb.Region()
    middle = (min(box[0] for box in trunks) + max(box[2] for box in trunks)) // 2
    left = [box[2] for box in wires if box[2] <= middle]
    right = [box[0] for box in wires if box[0] >= middle]
    if not left or not right:
        return kdb.Region()
    return kdb.Region(kdb.Box(max(left), -10 ** 9, min(right), 10 ** 9))


def _boxes(region):
    return ", ".join(_show(_corners(polygon.bbox())) for polygon in list(region.each())[:3])


def _corners(box):
    return (box.left, box.bottom, box.right, box.top)


def _show(box):
    return "[%d, %d, %d, %d]" % tuple(box)
