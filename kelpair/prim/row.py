import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from ..tech import export
from ..tech import grids as gr
from ..tech import rules as r
from ..tech import templates as t
from . import common as c

RING_CLEARANCE = 600    # ring diffusion to anything inside it
SOURCE_PLATES = (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5"))
DRAINS = ("DA", "DB")
JOIN_SPACE = r.MN_E     # track ends to a strap join
JOIN_WIDTH = gr.M2_WIDTH
ARRAY_KEYS = ("rows", "ties", "routes")   # in the records of multi-row arrays only


def plan(sequence, style, dummies, sides, ends):
    """Instances of the row as (name, role, first strip, fingers, head side, diffusion).

    sides gives the head side of each role, ends those of the left and right
    row-end dummies.
    """
    items = []
    if style == "row":
        items.append(("DL", "dummy", 0, dummies, ends[0], 0))
        column = dummies
        for k, role in enumerate(sequence):
            items.append(("U%d%s" % (k, role), role, column, 2, sides[role], 0))
            column += 2
        items.append(("DR", "dummy", column, dummies, ends[1], 0))
        return items

    # every unit on its own diffusion between two dummies, one empty gate slot apart
    items.append(("DL", "dummy", 0, dummies, ends[0], 0))
    column = dummies + 1
    for k, role in enumerate(sequence):
        island = k + 1
        items.append(("U%dL" % k, "dummy", column, 1, sides[role], island))
        items.append(("U%d%s" % (k, role), role, column + 1, 2, sides[role], island))
        items.append(("U%dR" % k, "dummy", column + 3, 1, sides[role], island))
        column += 5
    items.append(("DR", "dummy", column, dummies, ends[1], len(sequence) + 1))
    return items


def track_nets(count):
    """Nets of the Metal2 tracks, bottom to top: S at the centre and outermost, drains between."""
    half = (count - 1) // 2
    nets = []
    for offset in range(-half, half + 1):
        if offset == 0 or (half - abs(offset)) % 2 == 0:
            nets.append("S")
        else:
            nets.append("DA" if offset > 0 else "DB")
    return nets


def draw_row(g, design, dev, finger, l_nm, sequence, style, dummies, sides, ends, straps, y0=0, row=0,
             prefix=""):
    """Draw the instances, tracks, straps and dummy ties of one row whose bottom is at y0."""
    template = g.templates[dev]
    pitch = t.gate_pitch(finger, l_nm)
    sd_height = t.sd_zone_height(finger)
    y_sd0, y_sd1 = y0 + t.HEAD + t.GAP, y0 + t.HEAD + t.GAP + sd_height
    top_head = y_sd1 + t.GAP
    routing = g.m1m2(pitch)
    grid = g.placement(finger, l_nm)
    base = {"w": finger, "l": l_nm, "sd_height": sd_height, "dev": dev}
    items = plan(sequence, style, dummies, sides, ends)

    # instances, strips and gates
    units, strips, gates = [], {}, {}
    for label, role, column, fingers, side, diffusion in items:
        params = dict(base, nf=fingers, gate=side)
        inst = template.generate(name=prefix + label, params=params)
        design.place(inst=inst, grid=grid, mn=[column, 0])
        if y0:
            inst.xy = inst.xy + np.array([0, y0])
        boxes = t.gate_boxes(params, inst.xy)
        units.append({"name": prefix + label, "role": role, "row": row, "column": column, "diffusion": diffusion,
                      "x_nm": int(inst.xy[0]), "y_nm": int(inst.xy[1]), "orientation": inst.transform,
                      "fingers": fingers, "gate_side": side, "gates": boxes})
        for k in range(fingers + 1):
            strips[column + k] = "D" + role if role != "dummy" and k == 1 else "S"
        for k in range(fingers):
            gates[column + k] = (role, side, boxes[k][0])
    first, last = min(strips), max(strips)

    # Metal2 tracks across the whole row, each strip on the tracks of its net
    bottom = g.track_row(y_sd0 + t.TRACK_PITCH // 2)
    count = sd_height // t.TRACK_PITCH
    nets = track_nets(count)
    tracks = {}
    for k, net in enumerate(nets):
        tracks.setdefault(net, []).append(bottom + k)
        design.route(grid=routing, mn=[[first, bottom + k], [last, bottom + k]])
    for column, net in strips.items():
        design.via(grid=routing, mn=[[column, row] for row in tracks[net]])

    # gate heads to Metal2 straps of equal extent
    strap_x0, strap_x1 = first * pitch - gr.M2_ENDCAP, last * pitch + gr.M2_ENDCAP
    reach = JOIN_SPACE + JOIN_WIDTH if any(net in DRAINS for net in straps.values()) else 0
    head_rows = {"top": (top_head, top_head + t.HEAD), "bottom": (y0, y0 + t.HEAD)}
    strap_boxes = {}
    for side, net in straps.items():
        y_low, y_high = head_rows[side]
        strap_boxes[net] = [[strap_x0 - reach, y_low], [strap_x1 + reach, y_high]]
        design.append(Rect(xy=np.array(strap_boxes[net]), layer=["Metal2", "drawing"], netname=net))
    for role, side, gate_x0 in gates.values():
        if role == "dummy":
            continue
        x0, x1 = t.head_span(gate_x0, l_nm)
        gr.place_via(design, gr.VIA1, (r.snap((x0 + x1) // 2), head_rows[side][0] + t.HEAD // 2))

    # A strap on a drain net is joined to that drain's tracks by a Metal2 bar beyond the track ends at each
    # side of the row. Only those tracks are lengthened to the bars, the others stop short of them.
    for side, net in straps.items():
        if net not in DRAINS:
            continue
        ys = [g.track_y(row) for row in tracks[net]]
        y_low = min([head_rows[side][0]] + [y - gr.M2_WIDTH // 2 for y in ys])
        y_high = max([head_rows[side][1]] + [y + gr.M2_WIDTH // 2 for y in ys])
        for x0, x1, bar_x0 in ((strap_x0 - reach, strap_x0, strap_x0 - reach),
                               (strap_x1, strap_x1 + reach, strap_x1 + JOIN_SPACE)):
            for y in ys:
                design.append(Rect(xy=np.array([[x0, y - gr.M2_WIDTH // 2], [x1, y + gr.M2_WIDTH // 2]]),
                                   layer=["Metal2", "drawing"], netname=net))
            design.append(Rect(xy=np.array([[bar_x0, y_low], [bar_x0 + JOIN_WIDTH, y_high]]),
                               layer=["Metal2", "drawing"], netname=net))

    # dummy gates to S, through a Metal1 bar over their heads and the free strips beside them
    for label, role, column, fingers, side, _ in items:
        if role != "dummy":
            continue
        active = {k for k, (gate_role, gate_side, _) in gates.items() if gate_role != "dummy" and gate_side == side}
        free = [s for s in range(column, column + fingers + 1) if s - 1 not in active and s not in active]
        heads = [t.head_span(gates[k][2], l_nm) for k in range(column, column + fingers)]
        x0 = min([heads[0][0]] + [s * pitch - t.SD_WIDTH // 2 for s in free])
        x1 = max([heads[-1][1]] + [s * pitch + t.SD_WIDTH // 2 for s in free])
        y_low, y_high = head_rows[side]
        design.append(Rect(xy=np.array([[x0, y_low], [x1, y_high]]), layer=["Metal1", "drawing"], netname="S"))
        joint = (y_sd1, top_head) if side == "top" else (y0 + t.HEAD, y_sd0)
        for s in free:
            design.append(Rect(xy=np.array([[s * pitch - t.SD_WIDTH // 2, joint[0]],
                                            [s * pitch + t.SD_WIDTH // 2, joint[1]]]),
                               layer=["Metal1", "drawing"], netname="S"))
    return {"units": units, "first": first, "last": last, "pitch": pitch, "height": t.row_height(sd_height),
            "tracks": tracks, "nets": nets, "bottom": bottom, "strap_boxes": strap_boxes, "reach": reach,
            "strap_x": (strap_x0, strap_x1), "head_rows": head_rows}


def source_plates(g, design, plate, first, last, pitch, s_tracks):
    """Plates on Metal3 to Metal5 over a box, stacked on the S tracks; returns their via arrays.

    The via arrays go straight to klayout.db because thousands of laygo2 instances take seconds to build.
    """
    span = (last - first) * pitch
    start = first * pitch + r.snap(span % gr.PLATE_PITCH // 2)
    columns = list(range(start, last * pitch + 1, gr.PLATE_PITCH))
    lowest = g.track_row(plate[0][1] + t.TRACK_PITCH // 2)
    highest = g.track_row(plate[1][1] - t.TRACK_PITCH // 2)
    full = [g.track_y(row) for row in range(lowest, highest + 1)]
    rows = {"Via2": s_tracks, "Via3": full, "Via4": full}
    half = r.VN_A // 2
    cuts = []
    for cut, metal in SOURCE_PLATES:
        design.append(Rect(xy=np.array(plate), layer=[metal, "drawing"], netname="S"))
        cuts += [(cut, "drawing", ((x - half, y - half), (x + half, y + half))) for y in rows[cut] for x in columns]
    return cuts


def draw(g, name, dev, finger, l_nm, sequence, style, dummies, ring, sides, ends, straps):
    """Draw one row of two-finger units in the given order and style.

    straps maps a head side to the net of its Metal2 strap. A strap on a drain
    net is joined to that drain's tracks at both row ends.
    """
    design = Design(name=name, libname=t.LIBNAME)
    part = draw_row(g, design, dev, finger, l_nm, sequence, style, dummies, sides, ends, straps)
    pitch, height, first, last = part["pitch"], part["height"], part["first"], part["last"]
    strap_x0, strap_x1 = part["strap_x"]
    units, tracks, strap_boxes, nets, bottom = (part[key] for key in ("units", "tracks", "strap_boxes", "nets",
                                                                      "bottom"))

    plate = [[strap_x0, 0], [strap_x1, height]]
    cuts = source_plates(g, design, plate, first, last, pitch, [g.track_y(row) for row in tracks["S"]])

    # one implant over the whole row, so that no gap is left between diffusions
    shapes = export.flatten(design)
    implant = t.DEVICES[dev]["implant"]
    if implant:
        activ = [b for layer, _, b, _ in shapes if layer == "Activ"]
        box = [[min(b[0][0] for b in activ) - r.PSD_I, min(b[0][1] for b in activ) - r.PSD_I],
               [max(b[1][0] for b in activ) + r.PSD_I, max(b[1][1] for b in activ) + r.PSD_I]]
        design.append(Rect(xy=np.array(box), layer=list(implant)))
        shapes = export.flatten(design)

    ring_record, body_box = _ring(g, design, shapes, dev, ring, active_span(units))

    # pins
    pins = {}
    inner = {"DA": min(tracks["DA"]), "DB": max(tracks["DB"])}
    for net, row in inner.items():
        pins[net] = {"layer": "Metal2", "box": g.track_box(first * pitch, last * pitch, row)}
    for net, box in strap_boxes.items():
        if net not in pins:
            pins[net] = {"layer": "Metal2", "box": box}
    pins["S"] = {"layer": SOURCE_PLATES[-1][1], "box": plate}
    pins["B"] = {"layer": "Metal1", "box": body_box}
    for net, pin in pins.items():
        design.append(Pin(xy=np.array(pin["box"]), layer=[pin["layer"], "pin"], netname=net, name=net))

    return {"design": design, "pitch": pitch, "height": height, "units": units, "sequence": "".join(sequence),
            "style": style, "tracks": [[g.track_y(bottom + k), net] for k, net in enumerate(nets)],
            "ring": ring_record, "pins": pins, "centroids": centroids(units), "cuts": cuts}


def centroids(units):
    """Area-weighted gate centre of A and of B."""
    found = {}
    for role in ("A", "B"):
        boxes = [b for u in units if u["role"] == role for b in u["gates"]]
        area = sum((b[2] - b[0]) * (b[3] - b[1]) for b in boxes)
        found[role] = [sum((b[0] + b[2]) / 2 * (b[2] - b[0]) * (b[3] - b[1]) for b in boxes) / area,
                       sum((b[1] + b[3]) / 2 * (b[2] - b[0]) * (b[3] - b[1]) for b in boxes) / area]
    return found


def active_span(units):
    """x extent of the channels of A and B."""
    boxes = [box for unit in units if unit["role"] != "dummy" for box in unit["gates"]]
    return min(box[0] for box in boxes), max(box[2] for box in boxes)


def _ring(g, design, shapes, dev, ring, active):
    """A closed tie ring, or for ring none tie bars above and below joined by Metal1 sides.

    active is the x extent of the channels of A and B.
    """
    xmin = min(b[0][0] for _, _, b, _ in shapes)
    xmax = max(b[1][0] for _, _, b, _ in shapes)
    ymin = min(b[0][1] for _, _, b, _ in shapes)
    ymax = max(b[1][1] for _, _, b, _ in shapes)
    inner = [[r.snap(xmin - RING_CLEARANCE), r.snap(ymin - RING_CLEARANCE)],
             [-r.snap(-(xmax + RING_CLEARANCE)), -r.snap(-(ymax + RING_CLEARANCE))]]
    tw = t.TIE_WIDTH
    well = tw + r.NW_E + 60     # inner box to the NWell's outer edge

    # The side edges of the NWell are kept out of the well rule's reach of every active channel, so that A and B
    # see no side edge at all. A channel exactly at the reach still sees the edge, hence one grid step more.
    if t.DEVICES[dev]["kind"] == "p":
        clear = r.WELL_REACH + r.GRID
        short = max(inner[0][0] - well - (active[0] - clear), active[1] + clear - (inner[1][0] + well), 0)
        widen = -r.snap(-short)
        inner[0][0] -= widen
        inner[1][0] += widen

    kind = c.RING_FOR[t.DEVICES[dev]["kind"]]
    segment = g.templates[kind + "_segment"]
    span_x = inner[1][0] - inner[0][0] + 2 * tw
    span_y = inner[1][1] - inner[0][1]
    margin = t.TIE_CONTACT_MARGIN
    for label, xy, length, orient in (("RB", (inner[0][0] - tw, inner[0][1] - tw), span_x, "h"),
                                      ("RT", (inner[0][0] - tw, inner[1][1]), span_x, "h")):
        inst = segment.generate(name=label, params={"length": length, "orient": orient, "margin": margin})
        inst.xy = np.array(xy)
        design.append(inst)
    for label, x in (("RL", inner[0][0] - tw), ("RR", inner[1][0])):
        if ring == "none":
            design.append(Rect(xy=np.array([[x, inner[0][1]], [x + tw, inner[1][1]]]), layer=["Metal1", "drawing"],
                               netname="B"))
            continue
        inst = segment.generate(name=label, params={"length": span_y, "orient": "v", "margin": margin})
        inst.xy = np.array((x, inner[0][1]))
        design.append(inst)
    outer = [[inner[0][0] - tw, inner[0][1] - tw], [inner[1][0] + tw, inner[1][1] + tw]]

    if t.DEVICES[dev]["kind"] == "p":
        design.append(Rect(xy=np.array([[inner[0][0] - well, inner[0][1] - well],
                                        [inner[1][0] + well, inner[1][1] + well]]),
                           layer=["NWell", "drawing"]))
    record = {"kind": ring, "tie": kind, "sides": "Metal1" if ring == "none" else kind,
              "outline": outer, "inner": inner, "width_nm": tw}
    body = [[inner[0][0] - tw, inner[0][1] - tw], [inner[1][0] + tw, inner[0][1]]]
    return record, body

def record(kind, name, request, device, drawing):
    """The placement record of a drawn row: the request, the device and the drawing."""
    return {"kind": kind, "cell": name, "generator": c.generator_info(), "request": request, "device": device,
            "style": drawing["style"], "order": drawing["sequence"], "units": drawing["units"],
            "centroids": drawing["centroids"], "tracks": drawing["tracks"], "ring": drawing["ring"],
            "pins": drawing["pins"], **{key: drawing[key] for key in ARRAY_KEYS if key in drawing}}
