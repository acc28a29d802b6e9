import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from ..tech import export
from ..tech import rules as r
from ..tech import templates as t
from . import common as c

PORTS = ("DA", "DB", "GA", "GB", "S", "B")
RING_CLEARANCE = 600    # ring diffusion to anything inside it


def unit_sequence(order, units):
    """Roles of the two-finger units in the row, units per device given."""
    if order == "ABBA":
        return list("ABBA" * (units // 2))
    half = units // 2
    return list("AB" * half + "BA" * half)


def check_request(dev, w, l, nf, order, dummies, ring):
    c.check_device(dev)
    w_nm = c.to_nm("w", w)
    l_nm = c.to_nm("l", l)
    nf = c.check_count("nf", nf, 1)
    if order not in c.ORDERS:
        raise c.Refused("unknown order %r (known: %s)" % (order, ", ".join(c.ORDERS)))
    if nf % 4:
        lower, upper = nf // 4 * 4, nf // 4 * 4 + 4
        nearest = "nf=%d" % upper if lower == 0 else "nf=%d or nf=%d" % (lower, upper)
        raise c.Refused("nf=%d cannot be split evenly for %s: each device needs an even number of "
                        "two-finger units about the centre; use %s" % (nf, order, nearest))
    dummies = c.check_count("dummies", dummies, 0)
    c.check_ring(dev, ring)
    c.check_length(l_nm)
    finger = c.check_finger(w_nm, nf, step=4)
    return w_nm, l_nm, nf, dummies, finger


def cell_name(dev, w_nm, l_nm, nf, order, dummies, ring):
    kind = t.DEVICES[dev]["kind"]
    return "dp_%slv_w%s_l%s_nf%d_%s_d%d_%s" % (kind, c.name_part(w_nm), c.name_part(l_nm), nf,
                                             order.lower(), dummies, ring)


def diff_pair(g, dev="sg13_lv_nmos", w=8e-6, l=2e-6, nf=4, order="ABBA", dummies=2, ring="ptap",
              out="build/dp"):
    """Draw a common-centroid differential pair and write CELL.gds, CELL.spice and CELL.json."""
    request = {"dev": dev, "w": w, "l": l, "nf": nf, "order": order, "dummies": dummies, "ring": ring}
    w_nm, l_nm, nf, dummies, finger = check_request(dev, w, l, nf, order, dummies, ring)
    name = cell_name(dev, w_nm, l_nm, nf, order, dummies, ring)
    drawing = _draw(g, name, dev, finger, l_nm, nf, order, dummies, ring)

    record = {
        "kind": "diff_pair",
        "cell": name,
        "generator": c.generator_info(),
        "request": request,
        "device": {"dev": dev, "w_nm": w_nm, "l_nm": l_nm, "nf": nf, "finger_w_nm": finger,
                   "gate_pitch_nm": drawing["pitch"], "row_height_nm": drawing["height"]},
        "order": drawing["sequence"],
        "units": drawing["units"],
        "centroids": drawing["centroids"],
        "ring": drawing["ring"],
        "pins": drawing["pins"],
    }
    size = "w=%s l=%s ng=%d" % (c.format_nm(w_nm), c.format_nm(l_nm), nf)
    devices = ["XMA DA GA S B %s %s" % (dev, size), "XMB DB GB S B %s %s" % (dev, size)]
    return c.write_cell(out, name, drawing["design"], PORTS, devices, record)


def _draw(g, name, dev, finger, l_nm, nf, order, dummies, ring):
    template = g.templates[dev]
    pitch = t.gate_pitch(finger, l_nm)
    sd_height = t.sd_zone_height(finger)
    height = t.row_height(sd_height)
    grid = g.placement(finger, l_nm)
    routing = g.m1m2(pitch)
    design = Design(name=name, libname=t.LIBNAME)
    base = {"w": finger, "l": l_nm, "sd_height": sd_height, "dev": dev}
    units = []

    def place(label, role, column, fingers, gate):
        params = dict(base, nf=fingers, gate=gate)
        inst = template.generate(name=label, params=params)
        design.place(inst=inst, grid=grid, mn=[column, 0])
        units.append({"name": label, "role": role, "row": 0, "column": column,
                      "x_nm": int(inst.xy[0]), "y_nm": int(inst.xy[1]), "orientation": inst.transform,
                      "fingers": fingers, "gate_side": gate, "gates": t.gate_boxes(params, inst.xy)})
        return inst

    # row: dummies, one empty slot, the units, one empty slot, dummies
    column = 0
    if dummies:
        place("DL", "dummy", 0, dummies, "bottom")
        column = dummies + 1
    sequence = unit_sequence(order, nf // 2)
    first = column
    for k, role in enumerate(sequence):
        place("U%d%s" % (k, role), role, column, 2, "top" if role == "A" else "bottom")
        column += 2
    last = column
    if dummies:
        place("DR", "dummy", last + 1, dummies, "bottom")
    right = last + 1 + dummies if dummies else last

    # source and drain tracks on Metal2, DA above S above DB
    centre = g.track_row(t.HEAD + t.GAP + sd_height // 2)
    tracks = {"DA": centre + 1, "S": centre, "DB": centre - 1}
    for net, row in tracks.items():
        design.route(grid=routing, mn=[[first, row], [last, row]])
    design.via(grid=routing, mn=[[m, tracks["S"]] for m in range(first, last + 1, 2)])
    for k, role in enumerate(sequence):
        design.via(grid=routing, mn=[first + 2 * k + 1, tracks["D" + role]])

    # gate straps on Metal1 across the heads
    def heads(role):
        starts = [xy[0] for u in units if u["role"] == role for xy in u["gates"]]
        return t.head_span(min(starts), l_nm)[0], t.head_span(max(starts), l_nm)[1]

    straps = {}
    for role, y0 in (("A", height - t.HEAD), ("B", 0)):
        x0, x1 = heads(role)
        box = [[x0, y0], [x1, y0 + t.HEAD]]
        design.append(Rect(xy=np.array(box), layer=["Metal1", "drawing"], netname="G" + role))
        straps["G" + role] = box

    # ring outline around everything drawn so far
    shapes = export.flatten(design)
    xmin = min(b[0][0] for _, _, b, _ in shapes)
    xmax = max(b[1][0] for _, _, b, _ in shapes)
    ymin = min(b[0][1] for _, _, b, _ in shapes)
    ymax = max(b[1][1] for _, _, b, _ in shapes)
    inner = [[r.snap(xmin - RING_CLEARANCE), r.snap(ymin - RING_CLEARANCE)],
             [-r.snap(-(xmax + RING_CLEARANCE)), -r.snap(-(ymax + RING_CLEARANCE))]]
    ring_record = {"kind": ring}
    body_box = None
    if ring != "none":
        tw = t.TIE_WIDTH
        segment = g.templates[ring + "_segment"]
        span_x = inner[1][0] - inner[0][0] + 2 * tw
        span_y = inner[1][1] - inner[0][1]
        margin = r.CNT_B // 2 + 30
        for label, xy, length, orient in (
                ("RB", (inner[0][0] - tw, inner[0][1] - tw), span_x, "h"),
                ("RT", (inner[0][0] - tw, inner[1][1]), span_x, "h"),
                ("RL", (inner[0][0] - tw, inner[0][1]), span_y, "v"),
                ("RR", (inner[1][0], inner[0][1]), span_y, "v")):
            inst = segment.generate(name=label, params={"length": length, "orient": orient, "margin": margin})
            inst.xy = np.array(xy)
            design.append(inst)
        outer = [[inner[0][0] - tw, inner[0][1] - tw], [inner[1][0] + tw, inner[1][1] + tw]]
        ring_record.update({"outline": outer, "inner": inner, "width_nm": tw})
        body_box = [[inner[0][0] - tw, inner[0][1] - tw], [inner[1][0] + tw, inner[0][1]]]

    # dummies tied to the body by a Metal1 bar over their heads, out to the ring
    for u in units:
        if u["role"] != "dummy":
            continue
        x_strips = [u["x_nm"] + i * pitch for i in range(u["fingers"] + 1)]
        for x in x_strips:
            design.append(Rect(xy=np.array([[x - t.SD_WIDTH // 2, 0], [x + t.SD_WIDTH // 2, t.HEAD + t.GAP]]),
                               layer=["Metal1", "drawing"], netname="B"))
        x0, x1 = x_strips[0] - t.SD_WIDTH // 2, x_strips[-1] + t.SD_WIDTH // 2
        if ring != "none":
            if u["name"] == "DL":
                x0 = inner[0][0]
            else:
                x1 = inner[1][0]
        bar = [[x0, 0], [x1, t.HEAD]]
        design.append(Rect(xy=np.array(bar), layer=["Metal1", "drawing"], netname="B"))
        if body_box is None:
            body_box = bar

    # wells
    if t.DEVICES[dev]["kind"] == "p":
        if ring == "ntap":
            well = ring_record["outline"]
            enclosure = r.NW_E + 60
        else:
            well = [[xmin, ymin], [xmax, ymax]]
            enclosure = r.NW_C + 90
        design.append(Rect(xy=np.array([[well[0][0] - enclosure, well[0][1] - enclosure],
                                        [well[1][0] + enclosure, well[1][1] + enclosure]]),
                           layer=["NWell", "drawing"]))

    # pins
    pins = {}
    x_first, x_last = first * pitch, last * pitch
    for net, row in tracks.items():
        pins[net] = {"layer": "Metal2", "box": g.track_box(x_first, x_last, row)}
    for net, box in straps.items():
        pins[net] = {"layer": "Metal1", "box": box}
    if body_box is not None:
        pins["B"] = {"layer": "Metal1", "box": body_box}
    for net, pin in pins.items():
        design.append(Pin(xy=np.array(pin["box"]), layer=[pin["layer"], "pin"], netname=net, name=net))

    centroids = {}
    for role in ("A", "B"):
        boxes = [b for u in units if u["role"] == role for b in u["gates"]]
        area = sum((b[2] - b[0]) * (b[3] - b[1]) for b in boxes)
        centroids[role] = [sum((b[0] + b[2]) / 2 * (b[2] - b[0]) * (b[3] - b[1]) for b in boxes) / area,
                           sum((b[1] + b[3]) / 2 * (b[2] - b[0]) * (b[3] - b[1]) for b in boxes) / area]
    return {"design": design, "pitch": pitch, "height": height, "units": units, "sequence": "".join(sequence),
            "ring": ring_record, "pins": pins, "centroids": centroids, "columns": [0, right]}
