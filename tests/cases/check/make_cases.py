#!/usr/bin/env python3
"""Writes the layout checker's cases: cells drawn by the generator, then edited as each case needs."""
import contextlib
import copy
import json
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from kelpair import grid, prim
from kelpair.prim import gain
from kelpair.prim.resunit import resistor
from kelpair.tech import rules, templates
from kelpair.tech.layers import gds

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from provenance import generator_commit  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell")
TEXTS = ("Metal1", "Metal2")
ARRAY_LAYERS = LAYERS + ("Via2", "Metal3")
ARRAY_TEXTS = TEXTS + ("Metal3",)
RES_LAYERS = ARRAY_LAYERS + ("PolyRes", "SalBlock")
RES_KINDS = ("resistor", "ladder", "resistor_string", "resistor_ratio")
BASES = {
    "islands": ("diff_pair", dict(dev="sg13_lv_pmos", w="0.8u", l="0.465u", nf=4, order="ABBA", dummies=2,
                                  ring="ntap")),
    "islands_none": ("diff_pair", dict(dev="sg13_lv_pmos", w="0.8u", l="0.465u", nf=4, order="ABBA", dummies=2,
                                       ring="none")),
    "row": ("diff_pair", dict(dev="sg13_lv_nmos", w="1.6u", l="0.13u", nf=8, order="ABBA", dummies=2, ring="ptap")),
    "row16": ("diff_pair", dict(dev="sg13_lv_nmos", w="3.2u", l="0.13u", nf=16, order="ABAB", dummies=2,
                                ring="ptap")),
    "mirror": ("mirror", dict(dev="sg13_lv_nmos", w="0.8u", l="0.13u", ratio="1:3", order="ABAB", dummies=1,
                              ring="ptap")),
    "array4": ("diff_pair", dict(dev="sg13_lv_nmos", w="16u", l="1u", nf=16, order="ABBA", dummies=2, ring="ptap",
                                 rows=4)),
    "array4_none": ("diff_pair", dict(dev="sg13_lv_nmos", w="4u", l="0.13u", nf=8, order="ABAB", dummies=1,
                                      ring="none", rows=4)),
    "array2": ("diff_pair", dict(dev="sg13_lv_pmos", w="4u", l="0.5u", nf=8, order="ABAB", dummies=2, ring="ntap",
                                 rows=2)),
    "mirror_1x1_rows2": ("mirror", dict(dev="sg13_lv_pmos", w="2u", l="0.5u", ratio="1:1", order="ABBA", nf=8,
                                        dummies=2, ring="ntap", rows=2)),
    "mirror_1x3_rows2": ("mirror", dict(dev="sg13_lv_nmos", w="1.6u", l="0.13u", ratio="1:3", order="ABAB",
                                        dummies=1, ring="ptap", rows=2)),
    "pair_none": ("diff_pair", dict(dev="sg13_lv_pmos", w="8u", l="2u", nf=4, order="ABBA", dummies=2, ring="none")),

    # resistors, with the library's unit
    "ladder3": ("ladder", dict(bits=3, dummies=1)),
    "ladder8": ("ladder", dict(bits=8, dummies=1)),
    "string12": ("resistor_string", dict(units=12, taps=(4,), dummies=2)),
    "string118": ("resistor_string", dict(units=118, taps=(4, 8, 16, 32), dummies=1)),
    "ratio2": ("resistor_ratio", dict(a=4, b=12, rows=2, dummies=1)),
    "ratio_row": ("resistor_ratio", dict(a=2, b=6, rows=1, dummies=1)),
    "ratio_r3r4": ("resistor_ratio", dict(a=32, b=256, dummies=1)),
    "resistor": ("resistor", {}),
    # the A unit at column 2 of row 0 changes places with the B unit at column 7, in the drawing and the record
    "ratio2_swapped": ("resistor_ratio", dict(a=4, b=12, rows=2, dummies=1, swap=(0, 2, 7))),
}


class Cell:
    """A drawn cell as boxes and labels by layer, with its record."""

    def __init__(self, result):
        layout = kdb.Layout()
        layout.read(str(result["files"][0]))
        top = layout.cell(result["cell"])
        self.record = copy.deepcopy(result["record"])
        self.boxes = []
        self.texts = []
        array = "rows" in self.record or self.record["kind"] in RES_KINDS
        for name in (RES_LAYERS if self.record["kind"] in RES_KINDS else ARRAY_LAYERS) if array else LAYERS:
            for item in top.begin_shapes_rec(layout.layer(*gds(name))).each():
                box = item.shape().box.transformed(item.trans())
                self.boxes.append([name, box.left, box.bottom, box.right, box.top])
        for name in ARRAY_TEXTS if array else TEXTS:
            for item in top.begin_shapes_rec(layout.layer(*gds(name, "text"))).each():
                text = item.shape().text
                point = item.trans() * text.trans.disp.to_p()
                self.texts.append([name, point.x, point.y, text.string])

    @property
    def pitch(self):
        return self.record["device"]["gate_pitch_nm"]

    def units(self, role):
        return [u for u in self.record["units"] if u["role"] == role]

    def island(self, unit):
        """The units on the diffusion that holds a unit."""
        return [u for u in self.record["units"]
                if u["diffusion"] == unit["diffusion"] and u.get("row", 0) == unit.get("row", 0)]

    def band(self, unit):
        """y extent of the row that holds a unit; the band of a cell of one row is unbounded."""
        rows = self.record.get("rows")
        if not rows:
            return -10 ** 9, 10 ** 9
        y0 = rows[unit["row"]]["y_nm"]
        return y0, y0 + self.record["device"]["row_height_nm"]

    def route(self, net):
        return self.record["routes"][net]

    def island_span(self, unit):
        """x extent of the diffusion that holds a unit, with any contact pad that stands out at its ends."""
        island = self.island(unit)
        x0 = min(g[0] for u in island for g in u["gates"]) - self.pitch // 2
        x1 = max(g[2] for u in island for g in u["gates"]) + self.pitch // 2
        y0, y1 = island[0]["gates"][0][1], island[0]["gates"][0][3]
        pads = [b for b in self.boxes if b[0] == "Activ" and b[1] < x1 and b[3] > x0 and b[2] < y1 and b[4] > y0]
        return min([x0] + [b[1] for b in pads]), max([x1] + [b[3] for b in pads])

    def text(self, commit, about):
        lines = ["# Generated by tests/cases/check/make_cases.py from the generator at commit %s, do not edit" % commit,
                 "# " + about,
                 "record " + json.dumps(self.record, sort_keys=True)]
        lines += ["box %s %d %d %d %d" % tuple(b) for b in sorted(self.boxes)]
        lines += ["text %s %d %d %s" % tuple(t) for t in sorted(self.texts)]
        return "\n".join(lines) + "\n"


# EDITS

def stretch(cell, split, amount):
    """Open the drawing at x = split by amount: left of it when amount < 0, right of it when amount > 0."""
    def move(x0, x1):
        if amount < 0:
            if x1 <= split:
                return x0 + amount, x1 + amount
            if x0 < split:
                return x0 + amount, x1
        else:
            if x0 >= split:
                return x0 + amount, x1 + amount
            if x1 > split:
                return x0, x1 + amount
        return x0, x1

    for box in cell.boxes:
        box[1], box[3] = move(box[1], box[3])
    for text in cell.texts:
        if (amount < 0 and text[1] < split) or (amount > 0 and text[1] > split):
            text[1] += amount
    for unit in cell.record["units"]:
        for gate in unit["gates"]:
            gate[0], gate[2] = move(gate[0], gate[2])
        unit["x_nm"] = move(unit["x_nm"], unit["x_nm"] + 1)[0]
    ring = cell.record["ring"]
    for corners in (ring["outline"], ring["inner"]):
        corners[0][0], corners[1][0] = move(corners[0][0], corners[1][0])
    for tie in cell.record.get("ties", []):
        tie["box"][0], tie["box"][2] = move(tie["box"][0], tie["box"][2])
    for route in cell.record.get("routes", {}).values():
        for _, box in route["segments"]:
            box[0], box[2] = move(box[0], box[2])
        route["length_nm"] = sum(max(b[2] - b[0], b[3] - b[1]) for _, b in route["segments"])

    # the widened bars and tie rows get the contacts that the generator draws for their new length
    for box in ring_bars(cell) + [tie["box"] for tie in cell.record.get("ties", [])]:
        redraw_contacts(cell, box)


def gap_between(cell, left_unit, right_unit):
    """An x in the empty slot between two islands that no box crosses except long ones.

    An array has no such slot, because the Via2 cuts of its source plates and the contacts of its ring's top and
    bottom stand at their own pitch. Those are let through, and a cut or contact on the split is only widened.
    """
    x0 = cell.island_span(left_unit)[1]
    x1 = cell.island_span(right_unit)[0]
    (_, bottom), (_, top) = cell.record["ring"]["inner"]
    array = "rows" in cell.record

    def blocks(box):
        if array and (box[0] in ("Via2", "Metal3") or box[4] <= bottom or box[2] >= top):
            return False
        return box[3] - box[1] < cell.pitch

    for x in range((x0 + x1) // 2, x1):
        if not any(b[1] < x < b[3] and blocks(b) for b in cell.boxes):
            return x
    sys.exit("make_cases: no clear split between %s and %s" % (left_unit["name"], right_unit["name"]))


def lift_diffusion(cell, units, amount):
    """Move the diffusion of the islands of units up by amount, with its contacts and the far ends of its gates."""
    for unit in units:
        x0, x1 = cell.island_span(unit)
        y0, y1 = cell.band(unit)
        island = cell.island(unit)
        channel = island[0]["gates"][0]
        for box in cell.boxes:
            if not (x0 <= box[1] and box[3] <= x1 and y0 <= box[2] and box[4] <= y1):
                continue
            if box[0] == "Activ" or (box[0] == "Cont" and channel[1] - cell.pitch < box[2] < channel[3] + cell.pitch):
                box[2] += amount
                box[4] += amount
            elif box[0] == "GatPoly" and box[2] < channel[1] and box[4] > channel[3]:
                if unit["gate_side"] == "top":
                    box[2] += amount
                else:
                    box[4] += amount
        for member in island:
            member["y_nm"] += amount
            for gate in member["gates"]:
                gate[1] += amount
                gate[3] += amount


def remove_gate(cell, unit_name, index):
    """Take one gate of a unit out: its poly stripe, its head and the head's contact."""
    unit = next(u for u in cell.record["units"] if u["name"] == unit_name)
    y0, y1 = cell.band(unit)
    gate = unit["gates"].pop(index)
    unit["fingers"] -= 1
    if index == 0:
        unit["column"] += 1
    poly = [b for b in cell.boxes if b[0] == "GatPoly" and b[1] < gate[2] and b[3] > gate[0]
            and y0 <= b[2] and b[4] <= y1]
    heads = [b for b in poly if b[2] >= gate[3] or b[4] <= gate[1]]
    contacts = [b for b in cell.boxes if b[0] == "Cont" and any(
        h[1] <= b[1] and b[3] <= h[3] and h[2] <= b[2] and b[4] <= h[4] for h in heads)]
    for box in poly + contacts:
        cell.boxes.remove(box)


def shift_gate(cell, unit_name, index, amount):
    """Move one gate stripe along x in the drawing only, leaving the record as it was."""
    unit = next(u for u in cell.record["units"] if u["name"] == unit_name)
    gate = unit["gates"][index]
    for box in cell.boxes:
        if box[0] == "GatPoly" and box[1] == gate[0] and box[2] < gate[1] and box[4] > gate[3]:
            box[1] += amount
            box[3] += amount
            return
    sys.exit("make_cases: no stripe under gate %s" % gate)


def open_diode(cell):
    """Take out the Metal2 bars that join the mirror's gate strap to its DA tracks."""
    bars = [b for b in cell.boxes if b[0] == "Metal2" and b[3] - b[1] < b[4] - b[2]]
    assert len(bars) == 2, bars
    for bar in bars:
        cell.boxes.remove(bar)


def ring_bars(cell):
    """The bottom and top bars of the ring, across its whole outline."""
    (x0, y0), (x1, y1) = cell.record["ring"]["outline"]
    (_, inner_y0), (_, inner_y1) = cell.record["ring"]["inner"]
    return [[x0, y0, x1, inner_y0], [x0, inner_y1, x1, y1]]


def contacts_in(cell, box):
    x0, y0, x1, y1 = box
    return sorted((b for b in cell.boxes if b[0] == "Cont" and x0 <= b[1] and b[3] <= x1 and y0 <= b[2]
                   and b[4] <= y1), key=lambda b: (b[1], b[2]))


def redraw_contacts(cell, box):
    """Replace the contacts of a horizontal tie segment by those that the generator draws over its length."""
    for contact in contacts_in(cell, box):
        cell.boxes.remove(contact)
    rects, _, _ = templates.tap_geometry({"kind": cell.record["ring"]["tie"], "length": box[2] - box[0],
                                          "margin": templates.TIE_CONTACT_MARGIN})
    cell.boxes += [["Cont", box[0] + a[0], box[1] + a[1], box[0] + b[0], box[1] + b[1]]
                   for layer, (a, b), _ in rects if layer == "Cont"]


def ring_side(cell):
    """The right side of the ring, between its top and bottom bars."""
    ring = cell.record["ring"]
    return ring["inner"][1][0], ring["inner"][0][1], ring["outline"][1][0], ring["inner"][1][1]


def remove_ring_metal1(cell):
    x0, y0, x1, y1 = ring_side(cell)
    side = [b for b in cell.boxes if b[0] == "Metal1" and b[1:] == [x0, y0, x1, y1]]
    assert len(side) == 1, side
    cell.boxes.remove(side[0])


def strip_ring_contacts(cell):
    """Take every contact out of the ring's right side, leaving its diffusion and Metal1 closed."""
    x0, y0, x1, y1 = ring_side(cell)
    for box in [b for b in cell.boxes if b[0] == "Cont" and x0 <= b[1] and b[3] <= x1 and y0 <= b[2] and b[4] <= y1]:
        cell.boxes.remove(box)


def bridge_ring(cell, width=300, gap=100):
    """A tie bar from the ring's bottom to its top, gap inside its left side, so that the ring has a second hole."""
    (left, bottom), (_, top) = cell.record["ring"]["inner"]
    x0, x1 = left + gap, left + gap + width
    layers = ["Activ", "Metal1"] + (["pSD"] if cell.record["ring"]["tie"] == "ptap" else [])
    cell.boxes += [[layer, x0, bottom, x1, top] for layer in layers]


def thin_ring_contacts(cell):
    """Take every other contact out of the ring's right side, starting with the second from the bottom."""
    for contact in contacts_in(cell, ring_side(cell))[1::2]:
        cell.boxes.remove(contact)


def strip_bar_contacts(cell, index):
    """Take every contact out of the bottom (0) or top (1) bar of the ring."""
    for contact in contacts_in(cell, ring_bars(cell)[index]):
        cell.boxes.remove(contact)


def remove_top_contact(cell):
    """Take the middle contact out of the ring's top side."""
    row = contacts_in(cell, ring_bars(cell)[1])
    cell.boxes.remove(row[len(row) // 2])


def add_top_contact(cell):
    """One more contact on the ring's top side, in its free right end: Cnt.c from the end, clear of the last one."""
    bar = ring_bars(cell)[1]
    last = contacts_in(cell, bar)[-1]
    x1 = bar[2] - rules.CNT_C
    assert x1 - rules.CNT_A > last[3], (bar, last)
    cell.boxes.append(["Cont", x1 - rules.CNT_A, last[2], x1, last[4]])


def cut_ring(cell, layer, length=600):
    """Cut a gap of length out of one layer of the ring's right side, half way up."""
    x0, y0, x1, y1 = ring_side(cell)
    middle = (y0 + y1) // 2
    low, high = middle - length // 2, middle + length // 2
    for box in [b for b in cell.boxes if b[0] == layer and b[1] <= x0 and b[3] >= x1 and b[2] < low and b[4] > high]:
        cell.boxes.remove(box)
        cell.boxes += [[layer, box[1], box[2], box[3], low], [layer, box[1], high, box[3], box[4]]]
    for box in [b for b in cell.boxes if b[0] == "Cont" and x0 <= b[1] and b[3] <= x1 and b[4] > low and b[2] < high]:
        cell.boxes.remove(box)


def copy_row(cell, source, target):
    """Draw row target as a copy of row source: the shapes inside the ring in its band, and its units."""
    height = cell.record["device"]["row_height_nm"]
    rows = cell.record["rows"]
    (left, _), (right, _) = cell.record["ring"]["inner"]
    shift = rows[target]["y_nm"] - rows[source]["y_nm"]

    def inside(box, row):
        y0 = rows[row]["y_nm"]
        return y0 <= box[2] and box[4] <= y0 + height and left <= box[1] and box[3] <= right

    copied = [[b[0], b[1], b[2] + shift, b[3], b[4] + shift] for b in cell.boxes if inside(b, source)]
    cell.boxes = [b for b in cell.boxes if not inside(b, target)] + copied
    units = [u for u in cell.record["units"] if u["row"] != target]
    for unit in [u for u in cell.record["units"] if u["row"] == source]:
        unit = copy.deepcopy(unit)
        unit["name"] = "R%d%s" % (target, unit["name"][len("R%d" % source):])
        unit["row"] = target
        unit["y_nm"] += shift
        for gate in unit["gates"]:
            gate[1] += shift
            gate[3] += shift
        units.append(unit)
    cell.record["units"] = units
    rows[target]["order"] = rows[source]["order"]


def tie_shapes(cell, index):
    """The boxes of one inner tie row: its diffusion, implant, contacts and Metal1."""
    x0, y0, x1, y1 = cell.record["ties"][index]["box"]
    margin = 200
    return [b for b in cell.boxes if b[0] in ("Activ", "pSD", "NWell", "Cont", "Metal1")
            and y0 - margin <= b[2] and b[4] <= y1 + margin and x0 - margin <= b[1] and b[3] <= x1 + margin]


def remove_tie(cell, index=0):
    shapes = tie_shapes(cell, index)
    assert shapes
    for box in shapes:
        cell.boxes.remove(box)


def add_tie(cell, index, shift):
    """A second tie row beside a recorded one, shift above it, that the record does not hold."""
    cell.boxes += [[b[0], b[1], b[2] + shift, b[3], b[4] + shift] for b in tie_shapes(cell, index)]


def right_trunk(cell, net):
    return max((box for layer, box in cell.route(net)["segments"] if layer == "Metal3"), key=lambda box: box[0])


def cut_trunk(cell, net, gap, record=True):
    """Cut gap nm out of the right Metal3 trunk of net, half way between its ends, where no wire lands.

    With record, the route in the record is split as the drawing is, so that only the lengths change.
    """
    trunk = right_trunk(cell, net)
    ties = cell.record["ties"]
    middle = (ties[0]["box"][1] + ties[0]["box"][3]) // 2
    low = middle - gap // 2
    high = low + gap
    drawn = [b for b in cell.boxes if b[0] == "Metal3" and b[1:] == trunk]
    assert len(drawn) == 1, drawn
    cell.boxes.remove(drawn[0])
    cell.boxes += [["Metal3", trunk[0], trunk[1], trunk[2], low], ["Metal3", trunk[0], high, trunk[2], trunk[3]]]
    if record:
        route = cell.route(net)
        segments = route["segments"]
        at = next(k for k, (layer, box) in enumerate(segments) if layer == "Metal3" and box == trunk)
        segments[at:at + 1] = [["Metal3", [trunk[0], trunk[1], trunk[2], low]],
                               ["Metal3", [trunk[0], high, trunk[2], trunk[3]]]]
        route["length_nm"] -= gap


def add_stub(cell, net, layer, length):
    """Metal of net that the record does not hold: the right trunk run on upwards, or its top wire run on outwards."""
    trunk = right_trunk(cell, net)
    if layer == "Metal3":
        cell.boxes.append(["Metal3", trunk[0], trunk[3], trunk[2], trunk[3] + length])
        return
    wire = max((box for kind, box in cell.route(net)["segments"] if kind == "Metal2" and box[2] >= trunk[2]),
               key=lambda box: box[1])
    cell.boxes.append(["Metal2", wire[2], wire[1], wire[2] + length, wire[3]])


def strip_tie_contacts(cell, index=0):
    """Take every contact out of an inner tie row, leaving its diffusion and Metal1 in place."""
    for box in [b for b in tie_shapes(cell, index) if b[0] == "Cont"]:
        cell.boxes.remove(box)


def halve_tie_contacts(cell, index=0):
    """Take out the contacts of the left half of an inner tie row, those that end left of its middle."""
    x0, _, x1, _ = cell.record["ties"][index]["box"]
    for box in [b for b in tie_shapes(cell, index) if b[0] == "Cont" and b[3] <= (x0 + x1) // 2]:
        cell.boxes.remove(box)


def remove_via2(cell, net):
    """Take out the Via2 cut at the top wire of net on its right trunk."""
    trunk = right_trunk(cell, net)
    cuts = [b for b in cell.boxes if b[0] == "Via2" and trunk[0] <= b[1] and b[3] <= trunk[2]
            and trunk[1] <= b[2] and b[4] <= trunk[3]]
    cell.boxes.remove(max(cuts, key=lambda b: b[2]))


def cut_well(cell, hole):
    """Cut a hole [x0, y0, x1, y1] out of the NWell box that holds it, leaving four boxes around it."""
    x0, y0, x1, y1 = hole
    wells = [b for b in cell.boxes if b[0] == "NWell" and b[1] < x0 and x1 < b[3] and b[2] < y0 and y1 < b[4]]
    assert len(wells) == 1, wells
    _, left, bottom, right, top = wells[0]
    cell.boxes.remove(wells[0])
    cell.boxes += [["NWell", left, bottom, x0, top], ["NWell", x1, bottom, right, top],
                   ["NWell", x0, bottom, x1, y0], ["NWell", x0, y1, x1, top]]


# RESISTOR EDITS

def res_unit(cell, name):
    return next(u for u in cell.record["units"] if u["name"] == name)


def res_footprint(cell, unit):
    """x extent of a unit's poly and y extent of its heads and body."""
    x0, _, x1, _ = unit["body"]
    y0 = unit["y_nm"]
    return x0, y0, x1, y0 + cell.record["device"]["unit_height_nm"]


def res_shapes(cell, unit):
    """Body, heads, their contacts and Metal1 pads of one unit."""
    x0, y0, x1, y1 = res_footprint(cell, unit)
    margin = 200
    return [b for b in cell.boxes if b[0] in ("PolyRes", "GatPoly", "Cont", "Metal1")
            and x0 - margin <= b[1] and b[3] <= x1 + margin and y0 <= b[2] and b[4] <= y1]


def remove_res_unit(cell, name):
    """Take a unit out of the drawing and the record: its body, heads, contacts and pads."""
    unit = res_unit(cell, name)
    for box in res_shapes(cell, unit):
        cell.boxes.remove(box)
    cell.record["units"].remove(unit)
    del cell.record["rows"][unit["row"]][unit["column"]]


def cut_dummy_bars(cell, row=0):
    """Take out the Metal1 bars from the ring's left side to the dummy pads of one row, leaving the pads."""
    left = cell.record["ring"]["inner"][0][0]
    unit = next(u for u in cell.record["units"] if u["row"] == row and u["column"] == 0)
    _, y0, _, y1 = res_footprint(cell, unit)
    bars = [b for b in cell.boxes if b[0] == "Metal1" and b[1] == left and y0 <= b[2] and b[4] <= y1]
    assert len(bars) == 2, bars
    for bar in bars:
        cell.boxes.remove(bar)


def head_stripes(cell, unit, side):
    """The Metal1 stripes from one head's pad out to its channel."""
    x0, y0, x1, y1 = res_footprint(cell, unit)
    pads = [b for b in res_shapes(cell, unit) if b[0] == "Metal1"]
    pad = min(pads, key=lambda b: b[2]) if side == "bottom" else max(pads, key=lambda b: b[2])
    if side == "bottom":
        return [b for b in cell.boxes if b[0] == "Metal1" and x0 <= b[1] and b[3] <= x1 and b[4] == pad[4]
                and b[2] < y0]
    return [b for b in cell.boxes if b[0] == "Metal1" and x0 <= b[1] and b[3] <= x1 and b[2] == pad[2]
            and b[4] > y1]


def cut_head(cell, name, side):
    """Take out the stripe of one head, so that the head no longer reaches its net."""
    stripes = head_stripes(cell, res_unit(cell, name), side)
    assert len(stripes) == 1, stripes
    cell.boxes.remove(stripes[0])


def move_res_unit(cell, name, amount):
    """Move a unit along y by amount with its SalBlock, keeping its stripes on its pads; the record follows."""
    unit = res_unit(cell, name)
    x0, y0, x1, y1 = res_footprint(cell, unit)
    stripes = {side: head_stripes(cell, unit, side) for side in ("bottom", "top")}
    assert all(len(found) == 1 for found in stripes.values()), stripes
    stripes["bottom"][0][4] += amount
    stripes["top"][0][2] += amount
    for box in res_shapes(cell, unit):
        box[2] += amount
        box[4] += amount

    # the row's SalBlock band is split about the unit, half way to its neighbours
    body_y = unit["body"][1]
    band = [b for b in cell.boxes if b[0] == "SalBlock" and b[1] < x0 and x1 < b[3] and b[2] <= body_y < b[4]]
    assert len(band) == 1, band
    _, left, bottom, right, top = band[0]
    half = (cell.record["device"]["pitch_nm"] - (x1 - x0)) // 2
    cell.boxes.remove(band[0])
    cell.boxes += [["SalBlock", left, bottom, x0 - half, top], ["SalBlock", x1 + half, bottom, right, top],
                   ["SalBlock", x0 - half, bottom + amount, x1 + half, top + amount]]
    unit["y_nm"] += amount
    unit["body"][1] += amount
    unit["body"][3] += amount


@contextlib.contextmanager
def swapped_ratio_rows(row, one, other):
    """The generator's ratio rows with two units of one row changing places."""
    drawn = gain.ratio_rows

    def ratio_rows(a, b, rows):
        roles = drawn(a, b, rows)
        roles[row][one], roles[row][other] = roles[row][other], roles[row][one]
        return roles

    gain.ratio_rows = ratio_rows
    try:
        yield
    finally:
        gain.ratio_rows = drawn


def draw_base(g, folder, call, request):
    request = dict(request)
    swap = request.pop("swap", None)
    if call == "resistor":
        return resistor(g, out=folder, **request)
    if swap:
        # the same cell name as the unswapped drawing, so it gets a folder of its own
        with swapped_ratio_rows(*swap):
            return getattr(prim, call)(g, out=Path(folder) / "swapped", **request)
    return getattr(prim, call)(g, out=folder, **request)


# CASES

def cases(draw):
    found = {}

    def case(name, base, about, edit=None):
        cell = draw(base)
        if edit:
            edit(cell)
        found[name] = (cell, about)

    case("clean_islands", "islands", "the drawn PMOS pair, islands style, passes")
    case("clean_row", "row", "the drawn NMOS pair, row style, passes")
    case("dummy_missing", "row", "the outer dummy gate at the left end is left out; fails on the dummies",
         lambda c: remove_gate(c, "DL", 0))
    case("island_dummy_missing", "islands", "the left dummy gate of the second island (U1L) is left out, so unit "
         "U1B ends its diffusion; fails on the dummies", lambda c: remove_gate(c, "U1L", 0))
    case("gate_moved", "row", "one gate stripe of U0A is drawn 10 nm right of its recorded box; fails on the positions",
         lambda c: shift_gate(c, "U0A", 1, 10))
    case("ring_metal1_missing", "islands", "the Metal1 of the ring's right side is left out; fails on the ring Metal1",
         remove_ring_metal1)
    case("ring_diffusion_gap", "islands", "the ring's right diffusion has a gap under continuous Metal1; fails on "
         "the ring diffusion", lambda c: cut_ring(c, "Activ"))
    case("ring_contacts_missing", "islands", "the ring's right side has no contact between its closed diffusion and "
         "its closed Metal1; fails on the ring contacts", strip_ring_contacts)
    case("ring_contacts_half", "islands", "every other contact of the ring's right side is left out, 6 of 12; fails "
         "on the ring contacts", thin_ring_contacts)
    case("ring_top_contact_missing", "islands", "the middle contact of the ring's top side is left out, 73 of 74 "
         "remain; fails on the ring contacts", remove_top_contact)
    case("ring_top_contact_extra", "islands", "one contact more than drawn stands in the free right end of the ring's "
         "top side, 75 against 74; fails on the ring contacts", add_top_contact)
    case("ring_none_bar_contacts_missing", "islands_none", "the tie bar below the devices of a pair with ring none "
         "has no contact; fails on the ring contacts", lambda c: strip_bar_contacts(c, 0))
    case("ring_bridged", "row", "a ptap bar joins the ring's bottom and top 100 nm inside its left side, so the ring "
         "of one row has two holes; fails on the ring", bridge_ring)
    case("ring_implant_gap", "row", "the ptap ring's right pSD has a gap over continuous Activ and Metal1; fails on "
         "the ring diffusion", lambda c: cut_ring(c, "pSD"))

    def open_left(amount):
        def edit(cell):
            a, b = cell.units("A")[0], cell.units("B")[0]
            stretch(cell, gap_between(cell, a, b), -amount)
        return edit

    def open_right(amount):
        def edit(cell):
            b, a = cell.units("B")[-1], cell.units("A")[-1]
            stretch(cell, gap_between(cell, b, a), amount)
        return edit

    # one of the two A islands moves by s, so the A centroid moves by s / 2; the limit is 905 / 4 = 226.25 nm
    case("centroid_one_finger", "islands", "the left A island is moved out by two gate pitches, so A lies one "
         "gate pitch left of B; fails on the centroids", open_left(2 * 905))
    case("centroid_x_past_left", "islands", "A lies 227.5 nm left of B; fails on the centroids", open_left(455))
    case("centroid_x_inside_left", "islands", "A lies 225 nm left of B; passes", open_left(450))
    case("centroid_x_past_right", "islands", "A lies 227.5 nm right of B; fails on the centroids", open_right(455))
    case("centroid_x_inside_right", "islands", "A lies 225 nm right of B; passes", open_right(450))
    # A then lies nearer one edge of the NWell than B, so every one of these also fails on the well rule in y
    for amount, words in ((230, "past_up"), (225, "inside_up"), (-230, "past_down"), (-225, "inside_down")):
        verdict = "fails on the centroids and on" if abs(amount) > 226.25 else "passes the centroids but fails on"
        case("centroid_y_" + words, "islands", "the diffusion of both A islands moves %+d nm, so A lies %d nm %s B; %s "
             "the well rule in y" % (amount, abs(amount), "above" if amount > 0 else "below", verdict),
             lambda c, amount=amount: lift_diffusion(c, c.units("A"), amount))

    def ask_abba(cell):
        cell.record["request"]["order"] = "ABBA"
    case("order_swapped", "row16", "an ABAB drawing whose record asks for ABBA; fails on the order", ask_abba)

    case("clean_mirror", "mirror", "the drawn 1:3 ABAB NMOS mirror passes")
    case("mirror_order_swapped", "mirror", "an ABAB mirror drawing whose record asks for ABBA; fails on the order",
         ask_abba)
    case("mirror_diode_open", "mirror", "the Metal2 bars from the gate strap to DA are left out, so no gate is on "
         "DA; fails on the roles", open_diode)

    def ask_nf8(cell):
        cell.record["request"]["nf"] = 8
    case("request_disagrees", "islands", "the request asks for nf 8 of a drawing of nf 4; fails on the request",
         ask_nf8)

    case("well_hole", "pair_none", "a hole from x 29.25 to 30.25 um and y -0.3 to 3.66 um is cut in the NWell "
         "between the two B islands, 540 nm from both; fails on the well rule in x",
         lambda c: cut_well(c, (29250, -300, 30250, 3660)))

    # arrays
    case("clean_array4", "array4", "the drawn 4-row NMOS pair with one inner tie row passes")
    case("clean_array4_none", "array4_none", "the drawn 4-row NMOS pair, ring none, passes")
    case("clean_array2", "array2", "the drawn 2-row PMOS pair passes")
    case("clean_mirror_1x1_rows2", "mirror_1x1_rows2", "the drawn 2-row 1:1 PMOS mirror passes")
    case("clean_mirror_1x3_rows2", "mirror_1x3_rows2", "the drawn 2-row 1:3 NMOS mirror passes")

    # the two left and the two right B islands of both rows move out by s, so the B centroid moves by s / 3;
    # the limit is 570 / 4 = 142.5 nm
    def move_b(side, amount):
        def edit(cell):
            units = [u for u in cell.units("B") if u["row"] == 0] + [u for u in cell.units("A") if u["row"] == 0]
            units.sort(key=lambda u: u["x_nm"])
            one, other = (units[1], units[2]) if side == "left" else (units[-3], units[-2])
            stretch(cell, gap_between(cell, one, other), amount)
        return edit

    case("array_centroid_x_past_right", "mirror_1x3_rows2", "the outer B islands at the left of both rows move "
         "430 nm left, so A lies 143.33 nm right of B; fails on the centroids", move_b("left", -430))
    case("array_centroid_x_past_left", "mirror_1x3_rows2", "the outer B islands at the right of both rows move "
         "430 nm right, so A lies 143.33 nm left of B; fails on the centroids", move_b("right", 430))
    case("array_centroid_x_inside", "mirror_1x3_rows2", "the outer B islands at the left of both rows move 425 nm "
         "left, so A lies 141.67 nm right of B; passes", move_b("left", -425))
    for amount, words in ((145, "past_up"), (-145, "past_down"), (140, "inside_up")):
        verdict = "fails on the centroids" if abs(amount) > 142.5 else "passes"
        case("array_centroid_y_" + words, "mirror_1x3_rows2", "the diffusion of every A island in both rows moves "
             "%+d nm, so A lies %d nm %s B; %s" % (amount, abs(amount), "above" if amount > 0 else "below", verdict),
             lambda c, amount=amount: lift_diffusion(c, c.units("A"), amount))

    case("array_tie_missing", "array4", "the inner tie row is left out of the drawing but kept in the record; fails "
         "on the ring and on the tie row", remove_tie)
    case("array_tie_missing_ring_none", "array4_none", "the inner tie row of a pair with ring none is left out of "
         "the drawing but kept in the record; fails on the tie row", remove_tie)
    case("array_tie_extra", "array4", "a second tie row is drawn 500 nm above the recorded one; fails on the ring",
         lambda c: add_tie(c, 0, 500))

    def no_ties(cell):
        del cell.record["ties"]
    case("array_ties_unrecorded", "array4", "the record of the array has no ties; fails on the tie rows", no_ties)

    for net, other in (("DB", "DA"), ("DA", "DB")):
        for gap, verdict in ((485, "fails on the routes"), (480, "passes")):
            case("array_route_%s_longer_by_%d" % (other.lower(), gap), "array4",
                 "%d nm are cut out of the right trunk of %s, in the drawing and the record, so %s is %d nm longer; "
                 "%s" % (gap, net, other, gap, verdict), lambda c, net=net, gap=gap: cut_trunk(c, net, gap))
    case("array_route_cut_unrecorded", "array4", "480 nm are cut out of the right trunk of DB in the drawing only; "
         "fails on the routes", lambda c: cut_trunk(c, "DB", 480, record=False))
    case("array_route_metal3_unrecorded", "array4", "the right trunk of DB runs on 1000 nm past its top in the "
         "drawing only; fails on the routes", lambda c: add_stub(c, "DB", "Metal3", 1000))
    case("array_route_metal2_unrecorded", "array4", "the top wire of DB runs on 1000 nm past its right trunk in the "
         "drawing only; fails on the routes", lambda c: add_stub(c, "DB", "Metal2", 1000))
    case("array_tie_contacts_missing", "array4", "the inner tie row has no contact between its diffusion and its "
         "Metal1; fails on the tie row contacts", strip_tie_contacts)
    case("array_tie_contacts_half", "array4", "the contacts of the left half of the inner tie row are left out, 33 of "
         "67; fails on the tie row contacts", halve_tie_contacts)
    case("array_via2_missing", "array4", "the Via2 cut at the top wire of DB on its right trunk is left out; fails on "
         "the routes", lambda c: remove_via2(c, "DB"))

    case("array_row_order_swapped", "array4", "row 3 is drawn and recorded as a copy of row 2, so it reads ABBA "
         "where BAAB is asked for; fails on the order", lambda c: copy_row(c, 2, 3))
    case("array_dummy_missing", "array4", "the outer dummy gate at the left end of row 2 is left out; fails on the "
         "dummies", lambda c: remove_gate(c, "R2DL", 0))

    # resistors
    case("clean_ladder", "ladder3", "the drawn 3-bit R-2R ladder passes")
    case("clean_ladder_b8", "ladder8", "the drawn 8-bit R-2R ladder, as listed, passes")
    case("clean_string", "string12", "the drawn string of 12 units with taps 4 units apart passes")
    case("clean_string_u118", "string118", "the drawn gain string of 118 units, as listed, passes")
    case("clean_ratio", "ratio2", "the drawn 2-row ratio array of 4 A and 12 B units passes")
    case("clean_ratio_row", "ratio_row", "the drawn 1-row ratio array of 2 A and 6 B units passes")
    case("clean_ratio_a32_b256", "ratio_r3r4", "the drawn R3/R4 array of 32 A and 256 B units, as listed, passes")
    case("clean_resistor", "resistor", "the drawn single rppd unit passes")
    case("ladder_dummy_missing", "ladder3", "the left dummy unit is left out, its body, heads and pads; fails on "
         "the dummies", lambda c: remove_res_unit(c, "DL0"))
    case("ratio_dummy_missing", "ratio2", "the right dummy unit of row 1 is left out, its body, heads and pads; "
         "fails on the dummies", lambda c: remove_res_unit(c, "DR0_1"))
    case("ladder_dummy_floating", "ladder3", "the Metal1 bars from the ring to the left dummy's pads are left out, "
         "so its heads float; fails on the roles and the dummies", cut_dummy_bars)
    case("ratio_centroid_swapped", "ratio2_swapped", "the A unit at column 2 of row 0 is drawn and recorded at "
         "column 7, where a B unit was; fails on the order and the centroids")
    case("ratio_chain_cut", "ratio2", "the stripe from the top head of RA1 to A_1 is left out, so the A chain is "
         "open between RA0 and RA1; fails on the roles", lambda c: cut_head(c, "RA1", "top"))

    # both A units move by s, so the A centroid moves by s; the limit is 2000 / 4 = 500 nm
    for amount, words in ((505, "past_up"), (495, "inside_up"), (-505, "past_down"), (-495, "inside_down")):
        verdict = "fails on the centroids" if abs(amount) > 500 else "passes"
        case("ratio_centroid_y_" + words, "ratio_row", "both A units move %+d nm with their heads and SalBlock, so A "
             "lies %d nm %s B; %s" % (amount, abs(amount), "above" if amount > 0 else "below", verdict),
             lambda c, amount=amount: [move_res_unit(c, u["name"], amount) for u in c.units("A")])
    return found


def main(names):
    commit = generator_commit('make_cases')
    g = grid.sg13g2()
    with tempfile.TemporaryDirectory() as folder:
        drawn = {name: draw_base(g, folder, call, request) for name, (call, request) in BASES.items()}
        found = cases(lambda base: Cell(drawn[base]))

        # records without a drawing of their own
        header = "Generated by tests/cases/check/make_cases.py, do not edit"
        clean = copy.deepcopy(drawn["islands"]["record"])
        files = {
            "missing_gds.json": dict(clean, files={"gds": "missing_gds.gds", "spice": "missing_gds.spice"},
                                     note=header),
            "unknown_kind.json": dict(clean, kind="nokit", note=header),
        }
        texts = {name: json.dumps(record, indent=1, sort_keys=True) + "\n" for name, record in files.items()}
        text = json.dumps(dict(clean, note=header), indent=1, sort_keys=True)
        texts["truncated.json"] = text[: len(text) // 2]

        unknown = sorted(set(names) - set(found) - set(texts))
        if unknown:
            sys.exit("make_cases: no case named %s" % ", ".join(unknown))
        for name, (cell, about) in found.items():
            if names and name not in names:
                continue
            target = HERE / (name + ".case")
            target.write_text(cell.text(commit, about))
            print(target.relative_to(ROOT))
        for name, text in texts.items():
            if names and name not in names:
                continue
            (HERE / name).write_text(text)
            print((HERE / name).relative_to(ROOT))


if __name__ == "__main__":
    main(sys.argv[1:])
