import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from ..tech import export
from ..tech import grids as gr
from ..tech import rules as r
from ..tech import templates as t
from . import common as c
from . import row as rw

GAP = t.TRACK_PITCH                 # between the two rows of a pair of rows
TIE_BAND = 4 * t.TRACK_PITCH        # between pairs of rows, holds an inner tie row
PLATE_SPACE = 600                   # M3.f, beside a plate wider than 10 um
STRIPE = 4 * t.TRACK_PITCH          # Metal5 stripes that join the plates of the row pairs
VIA2_REACH = r.V2_A // 2 + r.M2_C1  # metal end beyond the centre of its last Via2


def row_origins(rows, height):
    """Bottom of each row: rows in pairs, a gap inside a pair, a tie band between pairs."""
    origins = []
    for k in range(rows):
        pair, upper = divmod(k, 2)
        origins.append(pair * (2 * height + GAP + TIE_BAND) + upper * (height + GAP))
    return origins


def _grid_x(x, side):
    """Nearest Metal3 track centre at or beyond x, going left (-1) or right (+1)."""
    pitch = gr.M3_PITCH
    offset = pitch // 2
    if side < 0:
        return (x - offset) // pitch * pitch + offset
    return -((offset - x) // pitch) * pitch + offset


def draw(g, name, dev, finger, l_nm, sequences, style, dummies, ring, sides, ends, straps, routed):
    """Draw rows of two-finger units, one sequence a row, in pairs of rows with tie rows between the pairs.

    routed holds pairs of nets, such as (DA, DB), whose wiring is matched. Each net is taken to a Metal3
    trunk on both sides of the array, and the slots of a pair are swapped between the sides, so that both
    nets of a pair have the same Metal2 length, trunk length and number of vias.
    """
    design = Design(name=name, libname=t.LIBNAME)
    height = t.row_height(t.sd_zone_height(finger))
    origins = row_origins(len(sequences), height)

    # rows
    parts = []
    for k, sequence in enumerate(sequences):
        parts.append(rw.draw_row(g, design, dev, finger, l_nm, sequence, style, dummies, sides, ends, straps,
                                 y0=origins[k], row=k, prefix="R%d" % k))
    pitch, first, last, reach = (parts[0][key] for key in ("pitch", "first", "last", "reach"))
    strap_x0, strap_x1 = parts[0]["strap_x"]
    top = origins[-1] + height

    # source plates over each pair of rows, joined across the tie bands by Metal5 stripes
    cuts = []
    groups = [(origins[k], origins[k + 1] + height) for k in range(0, len(origins), 2)]
    for k, (y0, y1) in enumerate(groups):
        s_tracks = [g.track_y(row) for part in parts[2 * k:2 * k + 2] for row in part["tracks"]["S"]]
        cuts += rw.source_plates(g, design, [[strap_x0, y0], [strap_x1, y1]], first, last, pitch, s_tracks)
    centre = r.snap((strap_x0 + strap_x1) // 2)
    stripes = [(strap_x0, strap_x0 + STRIPE), (centre - STRIPE // 2, centre + STRIPE // 2),
               (strap_x1 - STRIPE, strap_x1)]
    for (_, below), (above, _) in zip(groups, groups[1:]):
        for x0, x1 in stripes:
            design.append(Rect(xy=np.array([[x0, below], [x1, above]]), layer=["Metal5", "drawing"], netname="S"))

    # one implant over each row
    implant = t.DEVICES[dev]["implant"]
    if implant:
        activ = [b for layer, _, b, _ in export.flatten(design) if layer == "Activ"]
        for y0 in origins:
            mine = [b for b in activ if y0 <= b[0][1] and b[1][1] <= y0 + height]
            box = [[min(b[0][0] for b in mine) - r.PSD_I, min(b[0][1] for b in mine) - r.PSD_I],
                   [max(b[1][0] for b in mine) + r.PSD_I, max(b[1][1] for b in mine) + r.PSD_I]]
            design.append(Rect(xy=np.array(box), layer=list(implant)))

    units = [unit for part in parts for unit in part["units"]]
    routes = _routes(g, design, parts, routed, strap_x0 - reach, strap_x1 + reach, strap_x0, strap_x1)

    # ring, then the tie rows between the pairs of rows, joined to its sides
    ring_record, body_box = rw._ring(g, design, export.flatten(design), dev, ring, rw.active_span(units))
    kind = c.RING_FOR[t.DEVICES[dev]["kind"]]
    segment = g.templates[kind + "_segment"]
    (left, _), (right, _) = ring_record["inner"]
    ties = []
    for k, ((_, below), (above, _)) in enumerate(zip(groups, groups[1:])):
        y = below + (above - below - t.TIE_WIDTH) // 2
        inst = segment.generate(name="T%d" % k, params={"length": right - left, "orient": "h",
                                                       "margin": t.TIE_CONTACT_MARGIN})
        inst.xy = np.array((left, y))
        design.append(inst)
        ties.append({"tie": kind, "box": [left, y, right, y + t.TIE_WIDTH]})

    # pins: the routed nets on their left trunks, S on the centre stripe, B on the bottom of the ring
    pins = {}
    for net, route in routes.items():
        pins[net] = {"layer": "Metal3", "box": route.pop("pin")}
    pins["S"] = {"layer": rw.SOURCE_PLATES[-1][1], "box": [[centre - STRIPE // 2, origins[0]],
                                                          [centre + STRIPE // 2, top]]}
    pins["B"] = {"layer": "Metal1", "box": body_box}
    for net, pin in pins.items():
        design.append(Pin(xy=np.array(pin["box"]), layer=[pin["layer"], "pin"], netname=net, name=net))

    tracks = [[g.track_y(part["bottom"] + k), net] for part in parts for k, net in enumerate(part["nets"])]
    return {"design": design, "pitch": pitch, "height": height, "units": units,
            "sequence": " ".join("".join(sequence) for sequence in sequences), "style": style,
            "rows": [{"row": k, "y_nm": y, "order": "".join(sequence)}
                     for k, (y, sequence) in enumerate(zip(origins, sequences))],
            "tracks": tracks, "ring": ring_record, "ties": ties, "routes": routes, "pins": pins,
            "centroids": rw.centroids(units), "cuts": cuts}


def _routes(g, design, parts, routed, edge_left, edge_right, plate_left, plate_right):
    """Metal2 from every row to a Metal3 trunk of its net on each side; returns each net's wiring."""
    slots = {}
    left = _grid_x(min(edge_left - t.TRACK_PITCH, plate_left - PLATE_SPACE - gr.M3_WIDTH // 2), -1)
    right = _grid_x(max(edge_right + t.TRACK_PITCH, plate_right + PLATE_SPACE + gr.M3_WIDTH // 2), +1)
    for k, (one, other) in enumerate(routed):
        slots[one] = (left - 2 * k * gr.M3_PITCH, right + (2 * k + 1) * gr.M3_PITCH)
        slots[other] = (left - (2 * k + 1) * gr.M3_PITCH, right + 2 * k * gr.M3_PITCH)

    routes = {}
    for net, (x_left, x_right) in slots.items():
        wires = []
        for part in parts:
            if net in part["tracks"]:
                wires += [(g.track_y(row), gr.M2_WIDTH) for row in part["tracks"][net]]
            else:
                (_, y0), (_, y1) = part["strap_boxes"][net]
                wires.append(((y0 + y1) // 2, y1 - y0))
        segments = []
        for x, edge, own_end in ((x_left, edge_left, plate_left), (x_right, edge_right, plate_right)):
            end = x - VIA2_REACH if x < edge else x + VIA2_REACH
            for y, width in wires:
                drawn = [[min(end, own_end), y - width // 2], [max(end, own_end), y + width // 2]]
                design.append(Rect(xy=np.array(drawn), layer=["Metal2", "drawing"], netname=net))
                gr.place_via(design, gr.VIA2, (x, y))
                segments.append(["Metal2", [min(end, edge), y - width // 2, max(end, edge), y + width // 2]])
            ys = [y for y, _ in wires]
            trunk = [x - gr.M3_WIDTH // 2, min(ys) - VIA2_REACH, x + gr.M3_WIDTH // 2, max(ys) + VIA2_REACH]
            design.append(Rect(xy=np.array([trunk[:2], trunk[2:]]), layer=["Metal3", "drawing"], netname=net))
            segments.append(["Metal3", trunk])
        length = sum(max(b[2] - b[0], b[3] - b[1]) for _, b in segments)
        routes[net] = {"segments": segments, "vias": {"Via2": 2 * len(wires)}, "length_nm": length,
                       "pin": [segments[len(wires)][1][:2], segments[len(wires)][1][2:]]}
    return routes
