import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import rules as r

LIBNAME = "kelpair"

DEVICES = {
    "sg13_lv_nmos": {"kind": "n", "implant": None},
    "sg13_lv_pmos": {"kind": "p", "implant": ("pSD", "drawing")},
}

# vertical zones of a MOS row, in nm
HEAD = 300              # gate contact pads, Metal1 over a GatPoly head
GAP = 180               # head Metal1 to source/drain Metal1 (M1.b)
TRACK_PITCH = 480       # Metal2 track pitch
SD_WIDTH = 210          # source/drain Metal1 strip, holds Via1 with V1.c
CONT_PITCH = r.CNT_A + r.CNT_B
TIE_WIDTH = 400         # ring diffusion and Metal1
TIE_BAND = 960          # height added below a row by its own body tie
TIE_CONTACT_MARGIN = r.CNT_B // 2 + 30  # Cont kept off each end of a ring side or tie row, where segments meet


def contact_gate_space(w):
    """Cont to gate space; narrow fingers get a dog-bone pad and need Gat.d clearance."""
    if w >= r.CNT_A + 2 * r.CNT_C:
        return r.CNT_F
    return r.CNT_C + r.GAT_D


def gate_pitch(w, l):
    return l + 2 * contact_gate_space(w) + r.CNT_A


def sd_zone_height(w, tracks=3):
    """Height of the source/drain zone: holds the finger and the Metal2 tracks.

    It is 480 + 960 j nm, so that the zone centre falls on a Metal2 track of a
    grid whose tracks sit at 240 + 480 n from the row's bottom.
    """
    need = max(w, (tracks - 1) * TRACK_PITCH + 2 * (r.V1_A // 2 + r.V1_C1) + 2 * r.M2_A)
    j = 0
    while TRACK_PITCH + 2 * TRACK_PITCH * j < need:
        j += 1
    return TRACK_PITCH + 2 * TRACK_PITCH * j


def head_span(gate_x0, l):
    """Horizontal extent of the gate head over a gate that starts at gate_x0."""
    width = max(l, r.CNT_A + 2 * r.CNT_D)
    x0 = gate_x0 + (l - width) // r.GRID // 2 * r.GRID
    return x0, x0 + width


def row_height(sd_height):
    return sd_height + 2 * (HEAD + GAP)


def _contact_column(xc, y0, y1):
    """Cont squares centred on xc, filling y0..y1 with Cnt.c enclosure."""
    span = y1 - y0 - 2 * r.CNT_C
    count = max(1, (span + r.CNT_B) // CONT_PITCH)
    used = count * r.CNT_A + (count - 1) * r.CNT_B
    start = y0 + r.snap((y1 - y0 - used) // 2)
    x0 = xc - r.CNT_A // 2
    return [((x0, start + k * CONT_PITCH), (x0 + r.CNT_A, start + k * CONT_PITCH + r.CNT_A)) for k in range(count)]


def _contact_row(x0, x1, yc):
    return [((a[1], a[0]), (b[1], b[0])) for a, b in _contact_column(yc, x0, x1)]


# MOS ROW

def mos_geometry(params):
    """Rectangles of one row of nf fingers, strips at 0, pitch, ... nf*pitch.

    params: dev, w (finger width, nm), l (nm), nf, gate ('top' or 'bottom'),
    sd_height (nm), tie ('none' or 'bottom'). Returns (rects, pins, bbox) in
    the row's own frame. With a tie the row stands on its own body tie
    (ptap for NMOS, ntap in NWell for PMOS), which holds the B pin.
    """
    dev = DEVICES[params["dev"]]
    w, l, nf = params["w"], params["l"], params["nf"]
    gate_side = params.get("gate", "top")
    sd_height = params["sd_height"]
    pitch = gate_pitch(w, l)
    cg = contact_gate_space(w)
    height = row_height(sd_height)
    y_sd0 = HEAD + GAP
    y_sd1 = y_sd0 + sd_height
    ya0 = y_sd0 + r.snap((sd_height - w) // 2)
    ya1 = ya0 + w
    half_pad = r.CNT_A // 2 + r.CNT_C
    rects = []

    def add(layer, xy, net=None):
        rects.append((layer, xy, net))

    # diffusion
    add("Activ", ((-half_pad, ya0), (nf * pitch + half_pad, ya1)))
    pad0, pad1 = ya0, ya1
    if w < 2 * half_pad:
        yc = ya0 + r.snap(w // 2)
        pad0, pad1 = yc - half_pad, yc + half_pad
    pins = {}
    for i in range(nf + 1):
        xc = i * pitch
        net = "S" if i % 2 == 0 else "D"
        if pad0 != ya0:
            add("Activ", ((xc - half_pad, pad0), (xc + half_pad, pad1)))
        for box in _contact_column(xc, pad0, pad1):
            add("Cont", box)
        strip = ((xc - SD_WIDTH // 2, y_sd0), (xc + SD_WIDTH // 2, y_sd1))
        add("Metal1", strip, net)
        pins.setdefault(net, []).append(strip)

    # gates and their heads
    for j in range(nf):
        gx0 = j * pitch + r.CNT_A // 2 + cg
        hx0, hx1 = head_span(gx0, l)
        cx0 = gx0 + (l - r.CNT_A) // r.GRID // 2 * r.GRID
        if gate_side == "top":
            hy0 = y_sd1 + GAP
            poly = ((gx0, ya0 - r.GAT_C), (gx0 + l, hy0))
        else:
            hy0 = 0
            poly = ((gx0, HEAD), (gx0 + l, ya1 + r.GAT_C))
        head = ((hx0, hy0), (hx1, hy0 + HEAD))
        add("GatPoly", poly, "G")
        add("GatPoly", head, "G")
        cy0 = hy0 + (HEAD - r.CNT_A) // 2
        add("Cont", ((cx0, cy0), (cx0 + r.CNT_A, cy0 + r.CNT_A)))
        add("Metal1", head, "G")
        pins.setdefault("G", []).append(head)

    # implant over the whole row; pSD.i wants 0.3 um around the PFET gate
    if dev["implant"]:
        add(dev["implant"][0], ((-half_pad - r.PSD_I, min(pad0, ya0) - r.PSD_I),
                                (nf * pitch + half_pad + r.PSD_I, max(pad1, ya1) + r.PSD_I)))
    bbox = ((0, 0), (nf * pitch, height))
    if params.get("tie", "none") == "bottom":
        rects, pins, bbox = _add_tie(dev, rects, pins, bbox, half_pad, ya1)
    return rects, pins, bbox


def _add_tie(dev, rects, pins, bbox, half_pad, activ_top):
    def up(xy):
        return ((xy[0][0], xy[0][1] + TIE_BAND), (xy[1][0], xy[1][1] + TIE_BAND))

    rects = [(layer, up(xy), net) for layer, xy, net in rects]
    pins = {net: [up(xy) for xy in boxes] for net, boxes in pins.items()}
    x0 = bbox[0][0] - half_pad
    length = bbox[1][0] + half_pad - x0
    kind = "ptap" if dev["kind"] == "n" else "ntap"
    tie, tie_pins, _ = tap_geometry({"kind": kind, "length": length, "margin": r.CNT_B // 2})
    rects += [(layer, ((a[0] + x0, a[1]), (b[0] + x0, b[1])), net) for layer, (a, b), net in tie]
    pins["B"] = [((x0 + a[0], a[1]), (x0 + b[0], b[1])) for a, b in tie_pins["B"]]
    if dev["kind"] == "p":
        enclosure = r.NW_C + 90
        rects.append(("NWell", ((x0 - enclosure, -enclosure),
                                (x0 + length + enclosure, activ_top + TIE_BAND + enclosure)), None))
    return rects, pins, ((bbox[0][0], 0), (bbox[1][0], bbox[1][1] + TIE_BAND))


def gate_boxes(params, origin=(0, 0)):
    """Channel boxes [x0, y0, x1, y1] (GatPoly over Activ) of a row placed at origin."""
    rects, _, _ = mos_geometry(params)
    activ = [xy for layer, xy, _ in rects if layer == "Activ"][0]
    boxes = []
    for layer, xy, _ in rects:
        if layer == "GatPoly" and xy[0][1] < activ[0][1] and xy[1][1] > activ[1][1]:
            boxes.append([int(xy[0][0] + origin[0]), int(activ[0][1] + origin[1]),
                          int(xy[1][0] + origin[0]), int(activ[1][1] + origin[1])])
    return boxes


def _to_instance(name, cellname, rects, pins, bbox, params, transform="R0"):
    elements = {}
    for k, (layer, xy, net) in enumerate(rects):
        elements["r%d" % k] = Rect(xy=np.array(xy), layer=[layer, "drawing"], netname=net)
    inst_pins = {}
    for net, boxes in pins.items():
        for k, xy in enumerate(boxes):
            inst_pins["%s%d" % (net, k)] = Pin(xy=np.array(xy), layer=["Metal1", "pin"], netname=net)
    width = bbox[1][0] - bbox[0][0]
    height = bbox[1][1] - bbox[0][1]
    return VirtualInstance(name=name, libname=LIBNAME, cellname=cellname, xy=np.array([0, 0]),
                           native_elements=elements, unit_size=np.array([width, height]),
                           pins=inst_pins, transform=transform, params=params)


def _mos_template(dev):
    def bbox_func(params):
        return np.array(mos_geometry(dict(params, dev=dev))[2])

    def pins_func(params):
        _, pins, _ = mos_geometry(dict(params, dev=dev))
        return {"%s%d" % (n, k): Pin(xy=np.array(xy), layer=["Metal1", "pin"], netname=n)
                for n, boxes in pins.items() for k, xy in enumerate(boxes)}

    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        params = dict(params, dev=dev)
        rects, pins, bbox = mos_geometry(params)
        return _to_instance(name, dev, rects, pins, bbox, params, transform)

    return UserDefinedTemplate(name=dev, bbox_func=bbox_func, pins_func=pins_func,
                               generate_func=generate_func)


# TAP RING SEGMENTS

def tap_geometry(params):
    """One straight tie segment: diffusion and Metal1 of TIE_WIDTH, a Cont row.

    params: kind ('ptap' or 'ntap'), length (nm), orient ('h' or 'v'),
    margin (nm kept free of Cont at each end, where segments meet).
    """
    kind, length = params["kind"], params["length"]
    margin = params.get("margin", 0)
    width = params.get("width", TIE_WIDTH)
    rects = []
    box = ((0, 0), (length, width))
    rects.append(("Activ", box, None))
    rects.append(("Metal1", box, "B"))
    for c in _contact_row(margin, length - margin, width // 2):
        rects.append(("Cont", c, None))
    if kind == "ptap":
        enc = 100
        rects.append(("pSD", ((-enc, -enc), (length + enc, width + enc)), None))
    else:
        enc = r.NW_E + 60
        rects.append(("NWell", ((-enc, -enc), (length + enc, width + enc)), None))
    if params.get("orient", "h") == "v":
        rects = [(layer, ((a[1], a[0]), (b[1], b[0])), net) for layer, (a, b), net in rects]
        box = ((0, 0), (width, length))
    return rects, {"B": [box]}, box


def _tap_template(kind):
    def bbox_func(params):
        return np.array(tap_geometry(dict(params, kind=kind))[2])

    def pins_func(params):
        _, pins, _ = tap_geometry(dict(params, kind=kind))
        return {"B0": Pin(xy=np.array(pins["B"][0]), layer=["Metal1", "pin"], netname="B")}

    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        params = dict(params, kind=kind)
        rects, pins, bbox = tap_geometry(params)
        return _to_instance(name, kind + "_segment", rects, pins, bbox, params, transform)

    return UserDefinedTemplate(name=kind + "_segment", bbox_func=bbox_func, pins_func=pins_func,
                               generate_func=generate_func)


# RPPD UNIT
# The body is PolyRes under SalBlock, and the heads are GatPoly with one row of Cont each, held exactly Rppd.c
# from the SalBlock edge. pSD and EXTBlock cover the whole poly by RES_ENCLOSURE. The kit's model takes l as
# the SalBlock length and w as the poly width.

RESISTORS = {"rppd": {"implant": ("pSD", "drawing")}}
RES_HEAD = r.CNT_D + r.CNT_A + r.RPPD_C     # 430 nm of GatPoly beyond each end of the body
RES_PAD = 300                               # height of the Metal1 pad over each head's contacts
RES_ENCLOSURE = r.SAL_C                     # pSD, EXTBlock and SalBlock beyond the poly's sides
RES_IMPLANTS = ("pSD", "EXTBlock")


def res_height(l):
    return l + 2 * RES_HEAD


def res_geometry(params):
    """Rectangles of one rppd unit: poly x 0..w, bottom head at y 0, body from RES_HEAD to RES_HEAD + l.

    params: w, l (nm), implants (draw pSD, EXTBlock and SalBlock for this unit alone; an array draws them
    once over all its units). Returns (rects, pins, bbox); the pins H0 and H1 are the bottom and top pads.
    """
    w, l = params["w"], params["l"]
    height = res_height(l)
    rects = []
    pins = {}
    for name, y0 in (("H0", 0), ("H1", RES_HEAD + l)):
        head = ((0, y0), (w, y0 + RES_HEAD))
        rects.append(("GatPoly", head, name))
        yc = y0 + RES_HEAD - r.RPPD_C - r.CNT_A // 2 if name == "H0" else y0 + r.RPPD_C + r.CNT_A // 2
        cuts = _contact_row(0, w, yc)
        rects += [("Cont", cut, None) for cut in cuts]
        pad_y0 = yc - RES_PAD // 2
        pad = ((cuts[0][0][0] - r.M1_C1, pad_y0), (cuts[-1][1][0] + r.M1_C1, pad_y0 + RES_PAD))
        rects.append(("Metal1", pad, name))
        pins[name] = [pad]
    rects.append(("PolyRes", ((0, RES_HEAD), (w, RES_HEAD + l)), None))
    if params.get("implants", True):
        rects += res_implants(((0, 0), (w, height)), [(RES_HEAD, RES_HEAD + l)])
    return rects, pins, ((0, 0), (w, height))


def res_implants(poly_box, bodies):
    """pSD and EXTBlock over a box of poly, and SalBlock over each body band (y0, y1) across the box."""
    (x0, y0), (x1, y1) = poly_box
    e = RES_ENCLOSURE
    rects = [(layer, ((x0 - e, y0 - e), (x1 + e, y1 + e)), None) for layer in RES_IMPLANTS]
    rects += [("SalBlock", ((x0 - e, b0), (x1 + e, b1)), None) for b0, b1 in bodies]
    return rects


def _res_template(res):
    def bbox_func(params):
        return np.array(res_geometry(params)[2])

    def pins_func(params):
        _, pins, _ = res_geometry(params)
        return {n: Pin(xy=np.array(boxes[0]), layer=["Metal1", "pin"], netname=n) for n, boxes in pins.items()}

    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        rects, pins, bbox = res_geometry(params)
        return _to_instance(name, res, rects, pins, bbox, dict(params, res=res), transform)

    return UserDefinedTemplate(name=res, bbox_func=bbox_func, pins_func=pins_func, generate_func=generate_func)


# MIM CAPACITOR
# The MIM plate sits MIM.c inside a Metal5 bottom plate that starts at the origin. Vmim cuts stand in for TopVia1
# inside the MIM (section 6.11), so they keep the TopVia1 size, space and TopMetal1 enclosure and stay MIM.d
# inside the MIM edge. The TopMetal1 plate encloses the cuts by TV1.d, which takes it up to 60 nm past the MIM
# edge, and a narrow MIM gets a plate of TM1.a. MINUS is the Metal5 rim below the MIM, where no other metal of
# the cell lies over it.

CAPACITORS = {"cap_cmim": {}}
CAP_CUT_PITCH = r.TV1_A + r.TV1_B


def _cut_positions(span):
    """Lower edges of the Vmim cuts across a MIM side of span nm, centred."""
    count = (span - 2 * r.MIM_D - r.TV1_A) // CAP_CUT_PITCH + 1
    used = count * CAP_CUT_PITCH - r.TV1_B
    start = r.snap((span - used) // 2)
    return [start + k * CAP_CUT_PITCH for k in range(count)]


def _plate_span(low, high, least):
    """The span low..high widened on both sides to at least least nm."""
    extra = max(0, least - (high - low))
    below = r.snap(extra // 2)
    return low - below, high + extra - below


def cap_geometry(params):
    """Rectangles of one cmim: params w, l (nm) of the MIM plate. Returns (rects, pins, bbox)."""
    w, l = params["w"], params["l"]
    m = r.MIM_C
    rects = [("MIM", ((m, m), (m + w, m + l)), None),
             ("Metal5", ((0, 0), (w + 2 * m, l + 2 * m)), "MINUS")]
    xs, ys = _cut_positions(w), _cut_positions(l)
    for y in ys:
        for x in xs:
            rects.append(("Vmim", ((m + x, m + y), (m + x + r.TV1_A, m + y + r.TV1_A)), None))
    x0, x1 = _plate_span(m + xs[0] - r.TV1_D, m + xs[-1] + r.TV1_A + r.TV1_D, r.TM1_A)
    y0, y1 = _plate_span(m + ys[0] - r.TV1_D, m + ys[-1] + r.TV1_A + r.TV1_D, r.TM1_A)
    top = ((x0, y0), (x1, y1))
    rects.append(("TopMetal1", top, "PLUS"))
    pins = {"PLUS": ("TopMetal1", top), "MINUS": ("Metal5", ((0, 0), (w + 2 * m, m)))}
    return rects, pins, ((0, 0), (w + 2 * m, l + 2 * m))


def _cap_template(cap):
    def pin_objects(pins):
        return {net: Pin(xy=np.array(box), layer=[layer, "pin"], netname=net) for net, (layer, box) in pins.items()}

    def bbox_func(params):
        return np.array(cap_geometry(params)[2])

    def pins_func(params):
        return pin_objects(cap_geometry(params)[1])

    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        rects, pins, bbox = cap_geometry(params)
        elements = {"r%d" % k: Rect(xy=np.array(xy), layer=[layer, "drawing"], netname=net)
                    for k, (layer, xy, net) in enumerate(rects)}
        size = np.array([bbox[1][0] - bbox[0][0], bbox[1][1] - bbox[0][1]])
        return VirtualInstance(name=name, libname=LIBNAME, cellname=cap, xy=np.array([0, 0]),
                               native_elements=elements, unit_size=size, pins=pin_objects(pins),
                               transform=transform, params=dict(params, cap=cap))

    return UserDefinedTemplate(name=cap, bbox_func=bbox_func, pins_func=pins_func, generate_func=generate_func)


def load_templates():
    return {
        "sg13_lv_nmos": _mos_template("sg13_lv_nmos"),
        "sg13_lv_pmos": _mos_template("sg13_lv_pmos"),
        "ptap_segment": _tap_template("ptap"),
        "ntap_segment": _tap_template("ntap"),
        "rppd": _res_template("rppd"),
        "cap_cmim": _cap_template("cap_cmim"),
    }
