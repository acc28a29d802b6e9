from collections import Counter
from dataclasses import dataclass

import klayout.db as kdb

from ..prim import common, gain, resarray
from ..prim import resunit as resistor
from ..prim.resladder import check_request as check_ladder, check_res_dummies, leg_order
from . import centroids, contacts, edges
from .edges import EdgeCheckError
from .records import CheckError
from .records import box as _box
from .records import whole as _whole

KINDS = ("resistor", "ladder", "resistor_string", "resistor_ratio")
TIE = "ptap"                # the body of an rppd unit is the substrate
LABEL_LAYERS = ("Metal1", "Metal2")
READ_LAYERS = ("Activ", "GatPoly", "PolyRes", "SalBlock", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
               "pSD", "NWell")
CONDUCTORS = ("heads", "Activ", "Metal1", "Metal2", "Metal3")
JOINTS = (("heads", "Cont"), ("Activ", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"),
          ("Metal2", "Via2"), ("Via2", "Metal3"))
CHAINS = (("A", "A1", "A2"), ("B", "B1", "B2"))
SIDES = ("bottom", "top")


@dataclass
class Unit:
    box: tuple              # body [x0, y0, x1, y1] in nm, PolyRes under SalBlock
    role: str = None        # from the wiring in the GDS: A, B, dummy, a ladder role, unit, or None
    unit: str = None        # recorded unit, if any
    row: int = None
    nets: tuple = (None, None)      # net ids of the bottom and top heads, None where no head is drawn


def check(record_path, record, report):
    """The resistor rules on one record already loaded; fills report and returns it."""
    from .layout import ring_findings, read_labels     # layout imports this module

    cell = record["cell"]
    recorded = recorded_units(record)
    device = recorded_device(record)
    report.findings += request_findings(record, device)

    try:
        layout, top = edges.read_cell(record_path.parent / record["files"]["gds"], cell)
    except EdgeCheckError as error:
        raise CheckError(str(error)) from None
    layers = {name: edges.region(layout, top, name) for name in READ_LAYERS}
    bodies = (layers["PolyRes"] & layers["SalBlock"]).merged()
    if bodies.is_empty():
        raise CheckError("%s: the GDS has no resistor body (PolyRes under SalBlock)" % cell)
    drawn, findings = match_bodies(bodies, recorded)
    report.findings += findings
    ring_and_contacts = ring_findings(record, layers, TIE, 1, devices=layers["PolyRes"]) + \
        contacts.contact_findings(record, layers, tie=TIE)

    # roles from the wiring
    labels = read_labels(layout, top, LABEL_LAYERS)
    pins = sorted(record["pins"])
    missing = [net for net in pins if net not in labels]
    if missing:
        report.findings.append("no pin label %s on Metal1 or Metal2, so the roles of the units cannot be read; "
                               "order, centroids and dummies are not checked" % ", ".join(missing))
        report.findings += ring_and_contacts
        return report
    net_of_head, named = trace(layout, top, labels)
    report.findings += short_findings(named)
    rows = {u["name"]: u["row"] for u in recorded.values()}
    for box in sorted(drawn, key=lambda b: (b[1], b[0])):
        unit = Unit(box)
        if box in recorded:
            unit.unit = recorded[box]["name"]
            unit.row = rows[unit.unit]
        unit.nets = tuple(net_of_head(box, side) for side in SIDES)
        report.units.append(unit)
    for unit in report.units:
        if unit.row is None:
            beside = [u.row for u in report.units if u.row is not None and u.box[1] < unit.box[3]
                      and unit.box[1] < u.box[3]]
            unit.row = beside[0] if beside else None

    labelled = {}
    for name, nets in named.items():
        for net in nets:
            labelled.setdefault(net, set()).add(name)
    if record["kind"] == "resistor_ratio":
        report.findings += chain_roles(report.units, recorded, labelled, named)
    else:
        report.findings += net_roles(report.units, recorded, labelled, named, pins)

    if record["kind"] != "resistor":
        usable = [u for u in report.units if u.role is not None and u.row is not None]
        report.findings += order_findings(record, usable)
        if record["kind"] == "resistor_ratio":
            report.findings += centroid_findings(report, usable, device["pitch_nm"])
        placed = [u for u in report.units if u.row is not None]
        report.findings += dummy_findings(record, placed, device)
    report.findings += ring_and_contacts
    return report


# RECORD

def recorded_device(record):
    device = record["device"]
    keys = ("w_nm", "l_nm", "pitch_nm", "unit_height_nm") + (("dummies",) if record["kind"] != "resistor" else ())
    for key in keys:
        if not _whole(device.get(key)) or device[key] <= 0:
            raise CheckError("%s: the record's device gives no %s as a whole number over 0" % (record["cell"], key))
    if not isinstance(device.get("res"), str):
        raise CheckError("%s: the record's device names no resistor" % record["cell"])
    return device


def recorded_units(record):
    """Recorded body box -> unit. A missing or garbled unit, pin list or ring kind cannot be judged."""
    cell = record["cell"]
    pins = record.get("pins")
    if not isinstance(pins, dict) or not pins or resarray.BODY not in pins:
        raise CheckError("%s: the record's pins are not a list of nets that holds %s" % (cell, resarray.BODY))
    ring = record.get("ring")
    if not isinstance(ring, dict) or ring.get("kind") != TIE:
        raise CheckError("%s: the record's ring is not a %s ring, the body tie of an rppd unit" % (cell, TIE))
    units = {}
    for index, unit in enumerate(record["units"]):
        if not isinstance(unit, dict):
            raise CheckError("%s: unit %d of the record is not an object" % (cell, index))
        name = unit.get("name")
        if not isinstance(name, str) or not name:
            raise CheckError("%s: unit %d of the record has no name" % (cell, index))
        if not isinstance(unit.get("role"), str):
            raise CheckError("%s: unit %s has no role" % (cell, name))
        if not _whole(unit.get("row")) or unit["row"] < 0:
            raise CheckError("%s: unit %s has row %r, not a whole number of 0 or more" % (cell, name, unit.get("row")))
        if not _box(unit.get("body")):
            raise CheckError("%s: unit %s has a body %r that is not [x0, y0, x1, y1] in whole nm"
                             % (cell, name, unit.get("body")))
        for side in SIDES:
            if not isinstance(unit.get(side), str) or not unit[side]:
                raise CheckError("%s: unit %s names no net for its %s head" % (cell, name, side))
        box = tuple(unit["body"])
        if box in units:
            raise CheckError("%s: body %s is recorded twice (units %s and %s)"
                             % (cell, _show(box), units[box]["name"], name))
        units[box] = unit
    if not units:
        raise CheckError("%s: the record holds no unit" % cell)
    if record["kind"] == "resistor_string" and not isinstance(record.get("taps"), dict):
        raise CheckError("%s: the record of a string has no taps" % cell)
    return units


# REQUEST AGAINST DRAWING

def request_findings(record, device):
    """The request read as the generator reads it, against the record's drawing."""
    kind, request = record["kind"], record["request"]
    units = [u for u in record["units"]]
    roles = Counter(u["role"] for u in units)
    asked = dict(res=request.get("res"), w=request.get("w"), l=request.get("l"))
    try:
        if kind == "resistor":
            w_nm, l_nm = resistor.check_unit(**asked)
            wanted = {}
        elif kind == "ladder":
            w_nm, l_nm, bits, dummies = check_ladder(bits=request.get("bits"),
                                                             dummies=request.get("dummies"), **asked)
            drawn = len({role for role in roles if role.startswith("leg")})
            wanted = {"bits": (bits, drawn), "dummies": (dummies, device["dummies"])}
        elif kind == "resistor_string":
            w_nm, l_nm, count, spans, dummies = gain.check_string(units=request.get("units"), taps=request.get("taps"),
                                                                  dummies=request.get("dummies"), **asked)
            taps = sorted(int(span) if str(span).isdigit() else span for span in record["taps"])
            wanted = {"units": (count, roles["unit"]), "taps": (",".join(map(str, spans)), ",".join(map(str, taps))),
                      "dummies": (dummies, device["dummies"])}
        else:
            w_nm, l_nm, a, b, rows, dummies = gain.check_ratio(a=request.get("a"), b=request.get("b"),
                                                               rows=request.get("rows"),
                                                               dummies=request.get("dummies"), **asked)
            wanted = {"a": (a, roles["A"]), "b": (b, roles["B"]), "rows": (rows, len({u["row"] for u in units})),
                      "dummies": (dummies, device["dummies"])}
    except common.Refused as error:
        return ["the request's %s" % error]
    except ValueError as error:
        return ["the request cannot be drawn by the generator (%s)" % error]

    found = []

    def differ(what, want, drawn):
        found.append("the request asks for %s %s but the record's drawing holds %s" % (what, want, drawn))

    if request.get("res") != device["res"]:
        differ("res", request.get("res"), device["res"])
    for key, value in (("w", w_nm), ("l", l_nm)):
        if value != device[key + "_nm"]:
            differ(key, common.format_nm(value), "%s nm" % device[key + "_nm"])
    for key, (want, drawn) in wanted.items():
        if want != drawn:
            differ(key, want, drawn)
    if device["pitch_nm"] != resarray.pitch(device["w_nm"]):
        found.append("the record gives a unit pitch of %d nm, but units of w %d nm are drawn %d nm apart"
                     % (device["pitch_nm"], device["w_nm"], resarray.pitch(device["w_nm"])))
    return found


# BODIES

def match_bodies(bodies, recorded):
    """Drawn bodies against the recorded ones; returns the drawn boxes and one line for each disagreement."""
    found = []
    drawn = set()
    for polygon in sorted(bodies.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        box = _corners(polygon.bbox())
        if not polygon.is_box():
            found.append("body with bounding box %s is not a rectangle" % _show(box))
            continue
        drawn.add(box)
    for box, unit in sorted(recorded.items()):
        if box not in drawn:
            found.append("recorded body %s of unit %s (%s) has no drawn body of that box"
                         % (_show(box), unit["name"], unit["role"]))
    for box in sorted(drawn):
        if box not in recorded:
            found.append("body %s is drawn but not in the record" % _show(box))
    return drawn, found


# NETS

def trace(layout, top, labels):
    """Connectivity of the heads, diffusion and metals through Cont and the vias.

    Returns a function (body box, side) -> net id of that head, and pin name -> set of net ids under its labels.
    """
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    made = {}
    for name in ("GatPoly", "PolyRes", "Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        index = layout.find_layer(*edges.gds(name))
        made[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

    # the body is cut out, so the two heads of a unit are two nets
    made["heads"] = made["GatPoly"] - made["PolyRes"]
    l2n.register(made["heads"], "heads")
    for name in CONDUCTORS + ("Cont", "Via1", "Via2"):
        l2n.connect(made[name])
    for one, other in JOINTS:
        l2n.connect(made[one], made[other])
    l2n.extract_netlist()

    def net_at(layer, point):
        net = l2n.probe_net(made[layer], point)
        return None if net is None else net.cluster_id

    def net_of_head(box, side):
        x = (box[0] + box[2]) // 2
        return net_at("heads", kdb.Point(x, box[1] - 2 if side == "bottom" else box[3] + 2))

    named = {}
    for name, places in labels.items():
        for metal, point in places:
            net = net_at(metal, point)
            if net is not None:
                named.setdefault(name, set()).add(net)
    return net_of_head, named


def short_findings(named):
    found = []
    seen = {}
    for name in sorted(named):
        for net in named[name]:
            seen.setdefault(net, set()).add(name)
    for names in sorted({tuple(sorted(n)) for n in seen.values() if len(n) > 1}):
        found.append("roles: pins %s are one net in the GDS" % _and(list(names)))
    return found


def _describe(net, labelled):
    if net is None:
        return "no head"
    names = sorted(labelled.get(net, ()))
    if not names:
        return "a net without a pin label"
    return "pin%s %s" % ("s" if len(names) > 1 else "", _and(names))


def _subject(unit):
    return "unit %s" % unit.unit if unit.unit else "body %s" % _show(unit.box)


def _is_dummy(unit, named):
    return all(net is not None and net in named.get(resarray.BODY, ()) for net in unit.nets)


def net_roles(units, recorded, labelled, named, pins):
    """Roles of a ladder, a string or one unit: the head nets of every unit against its recorded nets.

    A pin net must carry that pin's label. An internal net of the record is matched to the GDS net that most of
    its heads are on, and two internal nets must not be one net in the GDS.
    """
    found = []
    heads = {}
    for unit in units:
        if unit.unit is None:
            unit.role = "dummy" if _is_dummy(unit, named) else None
            continue
        entry = recorded[unit.box]
        for side, net in zip(SIDES, unit.nets):
            heads.setdefault(entry[side], []).append((unit, side, net))

    wrong = set()
    chosen = {}
    for name in sorted(heads):
        group = heads[name]
        if name in pins:
            for unit, side, net in group:
                if net is None or name not in labelled.get(net, ()):
                    found.append("roles: the %s head of unit %s is on %s in the GDS, but the record puts it on pin %s"
                                 % (side, unit.unit, _describe(net, labelled), name))
                    wrong.add(id(unit))
            continue
        counts = Counter(net for _, _, net in group if net is not None)
        net = counts.most_common(1)[0][0] if counts else None
        chosen[name] = net
        if net is not None and labelled.get(net):
            found.append("roles: the record's internal net %s is on %s in the GDS"
                         % (name, _describe(net, labelled)))
            wrong.update(id(unit) for unit, _, _ in group)
            continue
        for unit, side, head in group:
            if head is None or head != net:
                found.append("roles: the %s head of unit %s is on %s in the GDS, apart from the other heads of %s"
                             % (side, unit.unit, _describe(head, labelled), name))
                wrong.add(id(unit))
    joined = {}
    for name, net in chosen.items():
        if net is not None:
            joined.setdefault(net, []).append(name)
    for names in sorted(n for n in joined.values() if len(n) > 1):
        found.append("roles: the record's nets %s are one net in the GDS" % _and(names))
        wrong.update(id(unit) for name in names for unit, _, _ in heads[name])

    for unit in units:
        if unit.unit is None:
            continue
        if _is_dummy(unit, named):
            unit.role = "dummy"
        elif id(unit) not in wrong:
            unit.role = recorded[unit.box]["role"]
    return found


def chain_roles(units, recorded, labelled, named):
    """Roles of a ratio array: A and B are the series chains from A1 to A2 and from B1 to B2."""
    found = []
    on = {}
    for unit in units:
        for side, net in zip(SIDES, unit.nets):
            if net is not None:
                on.setdefault(net, []).append((unit, side))
    reached = {}
    for role, first, last in CHAINS:
        starts, ends = named.get(first, set()), named.get(last, set())
        forward = walk(on, labelled, starts, ends, first)
        for unit in forward[0]:
            reached.setdefault(id(unit), set()).add(role)
        if forward[1] is None:
            continue
        backward = walk(on, labelled, ends, starts, last)
        for unit in backward[0]:
            reached.setdefault(id(unit), set()).add(role)
        found.append("roles: the %s chain does not run from %s to %s: from %s it %s, and from %s it %s"
                     % (role, first, last, first, _stop(*forward), last, _stop(*backward, first)))

    for unit in units:
        roles = reached.get(id(unit), set())
        if len(roles) == 1:
            unit.role = min(roles)
        elif not roles and _is_dummy(unit, named):
            unit.role = "dummy"
        if unit.unit is None:
            continue
        want = recorded[unit.box]["role"]
        if len(roles) > 1:
            found.append("unit %s is recorded as %s but wired into both the A and the B chain" % (unit.unit, want))
        elif unit.role is None:
            found.append("unit %s is recorded as %s but wired as neither A, B nor a dummy (bottom head on %s, top "
                         "head on %s)" % (unit.unit, want, _describe(unit.nets[0], labelled),
                                          _describe(unit.nets[1], labelled)))
        elif unit.role != want:
            found.append("unit %s is recorded as %s but wired as %s" % (unit.unit, want, unit.role))
    return found


def walk(on, labelled, starts, ends, pin):
    """Units in series from the net of pin towards a net in ends: (units, None) when it gets there, else
    (units, reason), where reason says where and why it stops."""
    units = []
    if len(starts) != 1:
        return units, ("pin", pin, "is on %d nets" % len(starts))
    net = next(iter(starts))
    came, far = None, None
    while True:
        if units and net in ends:
            return units, None
        here = [(unit, side) for unit, side in on.get(net, []) if unit is not came]
        where = ("pin", pin) if came is None else ("head", came, far)
        other = "" if came is None else " other"
        if not here:
            return units, where + ("joins no%s unit" % other,)
        if len(here) > 1:
            return units, where + ("joins %d%s units" % (len(here), other),)
        unit, side = here[0]
        if any(unit is seen for seen in units):
            return units, where + ("loops back to %s" % _subject(unit),)
        units.append(unit)
        came, far = unit, SIDES[1 - SIDES.index(side)]
        net = unit.nets[SIDES.index(far)]
        if net is None:
            return units, ("head", unit, far, "is not drawn")
        if labelled.get(net) and net not in ends:
            return units, ("head", unit, far, "is on %s" % _describe(net, labelled))


def _stop(units, reason, pin=None):
    count = "%d unit%s" % (len(units), "" if len(units) == 1 else "s")
    if reason is None:
        return "reaches %s through %s" % (pin, count)
    if reason[0] == "pin":
        return "stops after %s, as pin %s %s" % (count, reason[1], reason[2])
    return "stops after %s, as the %s head of %s %s" % (count, reason[2], _subject(reason[1]), reason[3])


# ORDER

def expected_rows(record):
    """Roles of every row, left to right without its end dummies, that the request draws; None when it is
    refused."""
    request = record["request"]
    asked = dict(res=request.get("res"), w=request.get("w"), l=request.get("l"))
    try:
        if record["kind"] == "ladder":
            bits = check_ladder(bits=request.get("bits"), dummies=request.get("dummies"), **asked)[2]
            return [leg_order(bits)], "bits %d" % bits
        if record["kind"] == "resistor_string":
            _, _, units, spans, _ = gain.check_string(units=request.get("units"), taps=request.get("taps"),
                                                      dummies=request.get("dummies"), **asked)
            return [["unit"] * units], "units %d with taps %s" % (units, ",".join(map(str, spans)))
        _, _, a, b, rows, _ = gain.check_ratio(a=request.get("a"), b=request.get("b"), rows=request.get("rows"),
                                               dummies=request.get("dummies"), **asked)
        return gain.ratio_rows(a, b, rows), "a %d b %d in %d row%s" % (a, b, rows, "" if rows == 1 else "s")
    except ValueError:      # a refusal, which the request rule reports
        return None, None


def _read(roles):
    """Roles as the order findings show them: letters run together, words with their repeats counted."""
    if all(len(role) == 1 for role in roles):
        return "".join(roles)
    runs = []
    for role in roles:
        if runs and runs[-1][0] == role:
            runs[-1][1] += 1
        else:
            runs.append([role, 1])
    return " ".join(role if count == 1 else "%s x%d" % (role, count) for role, count in runs)


def _inside_ends(roles):
    """Roles of a row without the dummies at its two ends; the ladder keeps dummies between its units."""
    first = next((k for k, role in enumerate(roles) if role != "dummy"), len(roles))
    last = next((k for k in range(len(roles) - 1, -1, -1) if roles[k] != "dummy"), -1)
    return roles[first:last + 1]


def order_findings(record, units):
    wanted, words = expected_rows(record)
    if wanted is None:
        return []
    several = len(wanted) > 1
    by_row = {}
    for unit in units:
        by_row.setdefault(unit.row, []).append(unit)
    found = []
    for row in sorted(set(range(len(wanted))) | set(by_row)):
        run = _inside_ends([u.role for u in sorted(by_row.get(row, []), key=lambda u: u.box[0])])
        if row >= len(wanted):
            found.append("order: the record places units in row %d, but %s asks for %d row%s"
                         % (row, words, len(wanted), "" if len(wanted) == 1 else "s"))
            continue
        if run == wanted[row]:
            continue
        where = " of row %d" % row if several else ""
        shown = ("the units%s read %s" % (where, _read(run))) if run else \
            ("row %d has no active unit" % row if several else "the row has no active unit")
        found.append("order: %s, but %s asks for %s" % (shown, words, _read(wanted[row])))
    return found


# CENTROIDS

def centroid_findings(report, units, pitch):
    return centroids.centroid_findings(
        report, units, pitch, "unit",
        lambda role: "%s has no unit wired as %s, so the centroids cannot be compared" % (role, role))


# DUMMIES

def dummy_findings(record, units, device):
    try:
        asked = check_res_dummies(record["request"].get("dummies"))
    except common.Refused:
        return ["dummies: the request gives no dummy count, so the row ends are not checked"]
    rows = {}
    for unit in units:
        rows.setdefault(unit.row, []).append(unit)
    several = len(rows) > 1 or max(rows, default=0) > 0
    size = (device["w_nm"], device["l_nm"])
    pitch = device["pitch_nm"]
    found = []
    for row in sorted(rows):
        run = sorted(rows[row], key=lambda u: u.box[0])
        where = "row %d" % row if several else "the row"
        for end, ordered in (("left", run), ("right", run[::-1])):
            count = 0
            for unit in ordered:
                if unit.role != "dummy":
                    break
                count += 1
            if count != asked:
                found.append("dummies: the %s end of %s has %d dummy unit%s, %d requested"
                             % (end, where, count, "" if count == 1 else "s", asked))

            # the dummies and the first active unit stand at the unit pitch, with the unit's body
            for unit in ordered[:count]:
                drawn = (unit.box[2] - unit.box[0], unit.box[3] - unit.box[1])
                if drawn != size:
                    found.append("dummies: the dummy body %s is %d by %d nm, not the unit's %d by %d nm"
                                 % ((_show(unit.box),) + drawn + size))
            for one, other in zip(ordered[:count + 1], ordered[1:count + 1]):
                step = abs(other.box[0] - one.box[0])
                if step != pitch:
                    found.append("dummies: bodies %s and %s at the %s end of %s are %d nm apart, not the unit pitch "
                                 "of %d nm" % (_show(one.box), _show(other.box), end, where, step, pitch))
    return found


# WORDS

def _and(names):
    return names[0] if len(names) == 1 else "%s and %s" % (", ".join(names[:-1]), names[-1])


def _corners(box):
    return (box.left, box.bottom, box.right, box.top)


def _show(box):
    return "[%d, %d, %d, %d]" % tuple(box)
