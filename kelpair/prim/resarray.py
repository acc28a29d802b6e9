import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from ..tech import export
from ..tech import grids as gr
from ..tech import rules as r
from ..tech import templates as t
from . import common
from . import row as rowdraw

RES_SPACE = 600             # poly to poly between the units of a row
ROW_GAP = 600               # poly to poly between rows, when their channel holds no track
STRIPE_SHIFT = 200          # pad to track stripes of the lower and upper head, either side of the column centre
TRACK_GAP = 480             # end to end between two wires on one track
TRACK_MIN = 800             # Metal2 area (M2.d) wants 0.144 um2, so no wire is shorter than this
BODY = "SUB"                # the substrate under every unit, tied by the ring
VIA1_REACH = r.V1_A // 2 + r.V1_C1      # Metal1 beyond the centre of a Via1 at a stripe's end


def pitch(w):
    return w + RES_SPACE


def _segments(channel_terms, verticals, span):
    """Metal2 wires of one channel, as {net: (x0, x1)} around its via positions.

    The body net runs over the whole span, because it is tied to the ring at both ends.
    """
    wires = {}
    for net, xs in channel_terms.items():
        if net == BODY:
            wires[net] = span
            continue
        xs = list(xs) + ([verticals[net]] if net in verticals else [])
        x0, x1 = min(xs) - gr.M2_ENDCAP, max(xs) + gr.M2_ENDCAP
        if x1 - x0 < TRACK_MIN:
            centre = (x0 + x1) // 2
            x0, x1 = centre - TRACK_MIN // 2, centre + TRACK_MIN // 2
        wires[net] = (x0, x1)
    return wires


def _assign_tracks(wires):
    """Left-edge packing: {net: [track indices]}, track 0 nearest the lower row."""
    ends = []
    tracks = {}
    for net, (x0, x1) in sorted(wires.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        for k, end in enumerate(ends):
            if end + TRACK_GAP <= x0:
                ends[k] = x1
                tracks.setdefault(net, []).append(k)
                break
        else:
            tracks.setdefault(net, []).append(len(ends))
            ends.append(x1)
    return tracks, len(ends)


def _choose_verticals(terms, width):
    """One Metal3 link for every net but the body that is wired in more than one channel.

    terms[channel][net] holds the columns of the net's heads in that channel. A link runs in the gap between
    two units, never over a body, so that every unit of a matched set has the same metal above it. Gap g lies
    between the columns g and g + 1. A net takes the free gap nearest the middle of its own heads.
    """
    spread = {}
    for channel, nets in enumerate(terms):
        for net, cols in nets.items():
            spread.setdefault(net, {})[channel] = cols
    taken = set()
    chosen = {}
    for net in sorted(spread, key=lambda n: (min(spread[n]), n)):
        if len(spread[net]) < 2 or net == BODY:
            continue
        own = [c for cols in spread[net].values() for c in cols]
        middle = sum(own) / len(own) - 0.5
        free = sorted((gap for gap in range(width - 1) if gap not in taken), key=lambda gap: (abs(gap - middle), gap))
        if not free:
            raise ValueError("no free gap for the Metal3 link of %s" % net)
        chosen[net] = free[0]
        taken.add(free[0])
    return chosen, spread


def end_runs(units):
    """Columns of the dummies at the left and at the right end of a row."""
    runs = []
    for columns in (range(len(units)), reversed(range(len(units)))):
        run = []
        for c in columns:
            if units[c]["role"] != "dummy":
                break
            run.append(c)
        runs.append(run)
    return runs


def draw(g, name, w, l, rows, ports, res="rppd"):
    """Rows of rppd units (bottom row first) wired through Metal2 channels between the rows.

    Each unit is {"name", "role", "bottom", "top"}, the nets of its two heads; a dummy has role "dummy" and
    both heads on the body. Every head is taken by a Metal1 stripe to its net's Metal2 wire in the channel
    beside it, and a net wired in several channels is joined by one Metal3 link in a gap between units. The
    dummies at the row ends are tied to the ring by Metal1 bars, and any other dummy through a body wire across
    its channel. ports lists the nets that get a pin on their lowest wire.
    """
    design = Design(name=name, libname=t.LIBNAME)
    template = g.templates[res]
    step = pitch(w)
    height = t.res_height(l)
    count = len(rows)
    width = max(len(units) for units in rows)
    columns_x = [c * step for c in range(width)]
    centre_x = [x + w // 2 for x in columns_x]
    span = (columns_x[0] - gr.M2_ENDCAP, columns_x[-1] + w + gr.M2_ENDCAP)

    # SPICE and netgen fold case, so nets that differ in case only would be one net in LVS
    folded = {}
    for units in rows:
        for unit in units:
            for net in (unit["bottom"], unit["top"]):
                if folded.setdefault(net.lower(), net) != net:
                    raise ValueError("nets %s and %s differ in case only" % (folded[net.lower()], net))

    # heads in each channel: channel k lies below row k
    terms = [dict() for _ in range(count + 1)]
    tied = [end_runs(units) for units in rows]
    for k, units in enumerate(rows):
        for c, unit in enumerate(units):
            if c in tied[k][0] or c in tied[k][1]:
                continue
            terms[k].setdefault(unit["bottom"], []).append((c, "upper"))
            terms[k + 1].setdefault(unit["top"], []).append((c, "lower"))
    columns_only = [{net: [c for c, _ in heads] for net, heads in nets.items()} for nets in terms]
    verticals, spread = _choose_verticals(columns_only, width)
    vertical_x = {net: columns_x[gap] + w + RES_SPACE // 2 for net, gap in verticals.items()}

    def stripe_x(c, side):
        return centre_x[c] + (STRIPE_SHIFT if side == "upper" else -STRIPE_SHIFT)

    # tracks of each channel
    channel_wires, channel_tracks, channel_height = [], [], []
    for k, nets in enumerate(terms):
        xs = {net: [stripe_x(c, side) for c, side in heads] for net, heads in nets.items()}
        wires = _segments(xs, {net: x for net, x in vertical_x.items() if k in spread.get(net, {})}, span)
        tracks, used = _assign_tracks(wires)
        channel_wires.append(wires)
        channel_tracks.append(tracks)
        channel_height.append(max(ROW_GAP, used * t.TRACK_PITCH + t.TRACK_PITCH) if used or 0 < k < count else 0)

    # rows and channels bottom to top
    row_y, channel_y = [], []
    y = 0
    for k in range(count + 1):
        channel_y.append(y)
        y += channel_height[k]
        if k < count:
            row_y.append(y)
            y += height

    def track_y(k, index):
        used = max(i for indices in channel_tracks[k].values() for i in indices) + 1
        first = channel_y[k] + (channel_height[k] - used * t.TRACK_PITCH) // 2 + t.TRACK_PITCH // 2
        return r.snap(first) + index * t.TRACK_PITCH

    # units
    units_out = []
    pads = {}
    for k, units in enumerate(rows):
        for c, unit in enumerate(units):
            inst = template.generate(name=unit["name"], params={"w": w, "l": l, "implants": False})
            inst.xy = np.array([columns_x[c], row_y[k]])
            design.append(inst)
            for pin in inst.pins.values():
                box = np.asarray(pin.xy)
                pads[(k, c, pin.netname)] = [[int(box[0][0]), int(box[0][1])], [int(box[1][0]), int(box[1][1])]]
            body = [columns_x[c], row_y[k] + t.RES_HEAD, columns_x[c] + w, row_y[k] + t.RES_HEAD + l]
            units_out.append({"name": unit["name"], "role": unit["role"], "row": k, "column": c,
                              "x_nm": int(columns_x[c]), "y_nm": int(row_y[k]), "orientation": "R0",
                              "body": body, "bottom": unit["bottom"], "top": unit["top"]})

    # stripes from the pads to their wires, and the wires
    routes = {}
    body_wires = []
    for k, nets in enumerate(terms):
        for net, heads in nets.items():
            ys = [track_y(k, index) for index in sorted(channel_tracks[k][net])]
            for c, side in heads:
                pad = pads[(k, c, "H0")] if side == "upper" else pads[(k - 1, c, "H1")]
                x = stripe_x(c, side)
                if side == "upper":
                    y0, y1 = min(ys) - VIA1_REACH, pad[1][1]
                else:
                    y0, y1 = pad[0][1], max(ys) + VIA1_REACH
                design.append(Rect(xy=np.array([[x - t.SD_WIDTH // 2, y0], [x + t.SD_WIDTH // 2, y1]]),
                                   layer=["Metal1", "drawing"], netname=net))
                for y_track in ys:
                    gr.place_via(design, gr.VIA1, (x, y_track))
            x0, x1 = channel_wires[k][net]
            for y_track in ys:
                box = [[x0, y_track - gr.M2_WIDTH // 2], [x1, y_track + gr.M2_WIDTH // 2]]
                if net == BODY:
                    body_wires.append(y_track)
                    continue
                design.append(Rect(xy=np.array(box), layer=["Metal2", "drawing"], netname=net))
                routes.setdefault(net, {"wires": [], "link": None})["wires"].append({"channel": k, "box": box})

    # Metal3 links between the channels of one net
    for net, gap in verticals.items():
        ys = [track_y(k, index) for k in spread[net] for index in channel_tracks[k][net]]
        x = vertical_x[net]
        half = gr.M3_WIDTH // 2
        box = [[x - half, min(ys) - 95 - r.M2_C1], [x + half, max(ys) + 95 + r.M2_C1]]
        design.append(Rect(xy=np.array(box), layer=["Metal3", "drawing"], netname=net))
        for y_track in ys:
            gr.place_via(design, gr.VIA2, (x, y_track))
        routes[net]["link"] = {"gap": gap, "box": box}

    # one pSD and one EXTBlock over every unit, SalBlock over the bodies of each row
    poly = ((0, row_y[0]), (columns_x[width - 1] + w, row_y[-1] + height))
    bodies = [(y_row + t.RES_HEAD, y_row + t.RES_HEAD + l) for y_row in row_y]
    for layer, box, _ in t.res_implants(poly, bodies):
        design.append(Rect(xy=np.array(box), layer=[layer, "drawing"]))

    shapes = export.flatten(design)
    ring, body_box = rowdraw._ring(g, design, shapes, "sg13_lv_nmos", "ptap", (0, 0))
    inner = ring["inner"]

    # body wires across their channel onto both ring sides
    for y_track in body_wires:
        left, right = inner[0][0] - t.TIE_WIDTH // 2, inner[1][0] + t.TIE_WIDTH // 2
        box = [[left - gr.M2_ENDCAP, y_track - gr.M2_WIDTH // 2], [right + gr.M2_ENDCAP, y_track + gr.M2_WIDTH // 2]]
        design.append(Rect(xy=np.array(box), layer=["Metal2", "drawing"], netname=BODY))
        for x in (left, right):
            gr.place_via(design, gr.VIA1, (x, y_track))

    # dummy heads at the row ends to the ring sides, through a Metal1 bar over every dummy pad of that end
    for k, units in enumerate(rows):
        for side, run in zip(("left", "right"), tied[k]):
            if not run:
                continue
            for pin_name in ("H0", "H1"):
                pad = pads[(k, run[-1], pin_name)]
                if side == "left":
                    x0, x1 = inner[0][0], pad[1][0]
                else:
                    x0, x1 = pad[0][0], inner[1][0]
                design.append(Rect(xy=np.array([[x0, pad[0][1]], [x1, pad[1][1]]]), layer=["Metal1", "drawing"],
                                   netname=BODY))

    # pins on the lowest wire of each port net, and the body on the ring's bottom side
    pins = {}
    for net in ports:
        if net == BODY:
            continue
        wire = min(routes[net]["wires"], key=lambda item: (item["channel"], item["box"][0][1], item["box"][0][0]))
        pins[net] = {"layer": "Metal2", "box": wire["box"]}
    pins[BODY] = {"layer": "Metal1", "box": body_box}
    for net, pin in pins.items():
        design.append(Pin(xy=np.array(pin["box"]), layer=[pin["layer"], "pin"], netname=net, name=net))

    return {"design": design, "pitch": step, "height": height, "units": units_out, "ring": ring, "pins": pins,
            "routes": routes, "row_y": row_y, "channel_y": channel_y, "channel_height": channel_height}


def dummy_row(active, dummies, row=None):
    """A row of active units with `dummies` dummy units at each end, their heads on the ring."""
    tag = "" if row is None else "_%d" % row

    def dummy(label):
        return {"name": label, "role": "dummy", "bottom": BODY, "top": BODY}

    return ([dummy("DL%d%s" % (k, tag)) for k in range(dummies)] + list(active)
            + [dummy("DR%d%s" % (k, tag)) for k in range(dummies)])


def centroids(units, roles):
    """Body-area-weighted centre of each role."""
    found = {}
    for role in roles:
        boxes = [u["body"] for u in units if u["role"] == role]
        area = sum((b[2] - b[0]) * (b[3] - b[1]) for b in boxes)
        found[role] = [sum((b[0] + b[2]) / 2 * (b[2] - b[0]) * (b[3] - b[1]) for b in boxes) / area,
                       sum((b[1] + b[3]) / 2 * (b[2] - b[0]) * (b[3] - b[1]) for b in boxes) / area]
    return found


def record(kind, name, request, res, w_nm, l_nm, dummies, drawing, **extra):
    """The placement record of a resistor array: the request, the unit and the drawing."""
    rows = {}
    for unit in drawing["units"]:
        rows.setdefault(unit["row"], []).append(unit)
    return {"kind": kind, "cell": name, "generator": common.generator_info(), "request": request,
            "device": {"res": res, "w_nm": w_nm, "l_nm": l_nm, "pitch_nm": drawing["pitch"],
                       "unit_height_nm": drawing["height"], "dummies": dummies},
            "rows": [[u["role"] for u in sorted(rows[k], key=lambda u: u["column"])] for k in sorted(rows)],
            "units": drawing["units"], "ring": drawing["ring"], "pins": drawing["pins"],
            "routes": drawing["routes"], **extra}
