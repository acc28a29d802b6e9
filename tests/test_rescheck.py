import json
import re

import klayout.db as kdb
import pytest

from kelpair import prim
from kelpair.check import CheckError, check_layout
from kelpair.prim.resunit import resistor
from kelpair.tech.layers import gds
from test_check import edited, load_case, run_check

PASS = []
CHAIN_CUT = "roles: the A chain does not run from A1 to A2: from A1 it stops after 1 unit, as the top head of unit " \
            "RA0 joins no other unit, and from A2 it stops after 3 units, as the top head of unit RA1 joins no other unit"
EXPECTED = {
    "clean_ladder": PASS,
    "clean_ladder_b8": PASS,
    "clean_string": PASS,
    "clean_string_u118": PASS,
    "clean_ratio": PASS,
    "clean_ratio_row": PASS,
    "clean_ratio_a32_b256": PASS,
    "clean_resistor": PASS,
    "ladder_dummy_missing": ["dummies: the left end of the row has 0 dummy units, 1 requested"],
    "ratio_dummy_missing": ["dummies: the right end of row 1 has 0 dummy units, 1 requested"],
    "ladder_dummy_floating": [
        "roles: the bottom head of unit DL0 is on a net without a pin label in the GDS, but the record puts it on "
        "pin SUB",
        "roles: the top head of unit DL0 is on a net without a pin label in the GDS, but the record puts it on pin SUB",
        "dummies: the left end of the row has 0 dummy units, 1 requested"],
    "ratio_centroid_swapped": [
        "order: the units of row 0 read BBBBBABA, but a 4 b 12 in 2 rows asks for BBABBABB",
        "centroids: A lies 3333.33 nm right of B in x (1.667 unit pitches), over the quarter-pitch limit of 500.00 nm"],
    "ratio_chain_cut": [CHAIN_CUT],
    "ratio_centroid_y_past_up": [
        "centroids: A lies 505.00 nm above B in y (0.253 unit pitches), over the quarter-pitch limit of 500.00 nm"],
    "ratio_centroid_y_inside_up": PASS,
    "ratio_centroid_y_past_down": [
        "centroids: A lies 505.00 nm below B in y (0.253 unit pitches), over the quarter-pitch limit of 500.00 nm"],
    "ratio_centroid_y_inside_down": PASS,
}


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(name, tmp_path):
    assert check_layout(load_case(name, tmp_path)).findings == EXPECTED[name]


def test_case_through_the_command(tmp_path):
    # both cases name the same GDS, so each gets a folder of its own
    (tmp_path / "clean").mkdir()
    (tmp_path / "cut").mkdir()
    run = run_check(load_case("clean_ratio", tmp_path / "clean"), load_case("ratio_chain_cut", tmp_path / "cut"))
    assert (run.returncode, run.stderr) == (1, "")
    assert run.stdout == "rr_rppd_w1p4u_l20p2u_a4_b12_rows2_d1: %s\n" % CHAIN_CUT


def test_roles_read_from_wiring(tmp_path):
    report = check_layout(load_case("clean_ratio", tmp_path))
    rows = {}
    for unit in sorted(report.units, key=lambda u: u.box[0]):
        rows.setdefault(unit.row, []).append({"dummy": "d"}.get(unit.role, unit.role))
    assert {row: "".join(roles) for row, roles in rows.items()} == {0: "dBBABBABBd", 1: "dBBABBABBd"}
    assert report.centroids["A"] == report.centroids["B"]


# REQUEST AGAINST DRAWING

def _request(**values):
    return lambda record: record["request"].update(values)


def _unit(name, **values):
    return lambda record: next(u for u in record["units"] if u["name"] == name).update(values)


LADDER_ORDER = "term leg0 dummy leg1 dummy leg2 x2 series leg1 series leg0 term"
RECORD_EDITS = [
    ("clean_ladder", _request(bits=4),
     ["the request asks for bits 4 but the record's drawing holds 3",
      "order: the units read %s, but bits 4 asks for term leg0 dummy leg1 dummy leg2 dummy leg3 x2 series leg2 "
      "series leg1 series leg0 term" % LADDER_ORDER]),
    ("clean_ladder", _request(bits=0), ["the request's bits=0 must be at least 1"]),
    ("clean_ladder", _request(res="nokit_res"), ["the request's unknown resistor 'nokit_res' (known: rppd)"]),
    ("clean_ladder", _request(w="1.5u"), ["the request asks for w 1.5u but the record's drawing holds 1400 nm"]),
    ("clean_ladder", _request(l="20u"), ["the request asks for l 20u but the record's drawing holds 20200 nm"]),
    ("clean_ladder", _request(dummies=2),
     ["the request asks for dummies 2 but the record's drawing holds 1",
      "dummies: the left end of the row has 1 dummy unit, 2 requested",
      "dummies: the right end of the row has 1 dummy unit, 2 requested"]),
    ("clean_string", _request(units=14),
     ["the request asks for units 14 but the record's drawing holds 12",
      "order: the units read unit x12, but units 14 with taps 4 asks for unit x14"]),
    ("clean_string", _request(taps=[2, 4]), ["the request asks for taps 2,4 but the record's drawing holds 4"]),
    ("clean_ratio", _request(a=8),
     ["the request asks for a 8 but the record's drawing holds 4",
      "order: the units of row 0 read BBABBABB, but a 8 b 12 in 2 rows asks for BABABBABAB",
      "order: the units of row 1 read BBABBABB, but a 8 b 12 in 2 rows asks for BABABBABAB"]),
    ("clean_ratio", _request(rows=None),
     ["the request asks for rows 1 but the record's drawing holds 2",
      "order: the units read BBABBABB, but a 4 b 12 in 1 row asks for BBABBBABBABBBABB",
      "order: the record places units in row 1, but a 4 b 12 in 1 row asks for 1 row"]),
    ("clean_ratio", _request(dummies="two"),
     ["the request's dummies='two' is not a whole number",
      "dummies: the request gives no dummy count, so the row ends are not checked"]),
    ("clean_resistor", _request(w="2u"), ["the request asks for w 2u but the record's drawing holds 1400 nm"]),
    ("clean_ratio", lambda r: r["device"].update(pitch_nm=2010),
     ["the record gives a unit pitch of 2010 nm, but units of w 1400 nm are drawn 2000 nm apart",
      "dummies: bodies [0, 1870, 1400, 22070] and [2000, 1870, 3400, 22070] at the left end of row 0 are 2000 nm "
      "apart, not the unit pitch of 2010 nm",
      "dummies: bodies [18000, 1870, 19400, 22070] and [16000, 1870, 17400, 22070] at the right end of row 0 are "
      "2000 nm apart, not the unit pitch of 2010 nm",
      "dummies: bodies [0, 24850, 1400, 45050] and [2000, 24850, 3400, 45050] at the left end of row 1 are 2000 nm "
      "apart, not the unit pitch of 2010 nm",
      "dummies: bodies [18000, 24850, 19400, 45050] and [16000, 24850, 17400, 45050] at the right end of row 1 are "
      "2000 nm apart, not the unit pitch of 2010 nm"]),

    # the record's nets against the wiring
    ("clean_ladder", _unit("R1", top="B1"),
     ["roles: the top head of unit R1 is on pin B0 in the GDS, but the record puts it on pin B1",
      "order: the units read term dummy leg1 dummy leg2 x2 series leg1 series leg0 term, but bits 3 asks for "
      "%s" % LADDER_ORDER]),
    ("clean_ladder", _unit("R1", bottom="L1"),
     ["roles: the bottom head of unit R1 is on a net without a pin label in the GDS, apart from the other heads of L1",
      "order: the units read term dummy leg1 dummy leg2 x2 series leg1 series leg0 term, but bits 3 asks for "
      "%s" % LADDER_ORDER]),
    ("clean_ladder", _unit("R1", bottom="N7"),
     ["roles: the record's nets L0 and N7 are one net in the GDS",
      "order: the units read term dummy leg1 dummy leg2 x2 series leg1 series term, but bits 3 asks for %s"
      % LADDER_ORDER]),
    ("clean_string", _unit("R0", bottom="n5"),
     ["roles: the bottom head of unit R0 is on pin E1 in the GDS, apart from the other heads of n5",
      "order: the units read unit x11, but units 12 with taps 4 asks for unit x12"]),
    ("clean_string", _unit("R3", top="n2"),
     ["roles: the top head of unit R3 is on a net without a pin label in the GDS, apart from the other heads of n2",
      "order: the units read unit x11, but units 12 with taps 4 asks for unit x12"]),
    ("clean_string", _unit("R3", bottom="n40"),
     ["roles: the record's internal net n40 is on pin T4A in the GDS",
      "order: the units read unit x11, but units 12 with taps 4 asks for unit x12"]),
    ("clean_ratio", _unit("RA0", role="B"),
     ["the request asks for a 4 but the record's drawing holds 3",
      "the request asks for b 12 but the record's drawing holds 13",
      "unit RA0 is recorded as B but wired as A"]),
    ("clean_ratio", _unit("DL0_0", role="A"),
     ["the request asks for a 4 but the record's drawing holds 5",
      "unit DL0_0 is recorded as A but wired as dummy"]),
]


@pytest.mark.parametrize("case, edit, expected", RECORD_EDITS)
def test_record_against_drawing(case, edit, expected, tmp_path):
    assert check_layout(edited(case, tmp_path, edit)).findings == expected


# GDS EDITS

def edit_gds(path, add=(), remove=()):
    """Add and remove boxes [layer, x0, y0, x1, y1] in the GDS of a loaded case."""
    record = json.loads(path.read_text())
    stream = path.parent / record["files"]["gds"]
    layout = kdb.Layout()
    layout.read(str(stream))
    cell = layout.cell(record["cell"])
    for layer, *box in add:
        cell.shapes(layout.layer(*gds(layer))).insert(kdb.Box(*box))
    for layer, *box in remove:
        shapes = cell.shapes(layout.layer(*gds(layer)))
        found = [shape for shape in shapes.each() if shape.box == kdb.Box(*box)]
        assert len(found) == 1, (layer, box)
        shapes.erase(found[0])
    layout.write(str(stream))
    return path


GDS_EDITS = [
    # one A head joined to a B head beside it: both chains branch there
    ("clean_ratio", [("Metal1", 5340, 22200, 6060, 22500)], [],
     ["roles: the A chain does not run from A1 to A2: from A1 it stops after 1 unit, as the top head of unit RA0 "
      "joins 3 other units, and from A2 it stops after 3 units, as the top head of unit RA1 joins 3 other units",
      "roles: the B chain does not run from B1 to B2: from B1 it stops after 1 unit, as the top head of unit RB0 "
      "joins 3 other units, and from B2 it stops after 11 units, as the top head of unit RB1 joins 3 other units"]),
    # the dummy bar at the top of row 0 runs on to RA0, over RB0 and RB1
    ("clean_ratio", [("Metal1", 1340, 22200, 6060, 22500)], [],
     ["roles: the A chain does not run from A1 to A2: from A1 it stops after 1 unit, as the top head of unit RA0 is "
      "on pin SUB, and from A2 it stops after 3 units, as the top head of unit RA1 is on pin SUB",
      "roles: the B chain does not run from B1 to B2: from B1 it stops after 1 unit, as the top head of unit RB0 is "
      "on pin SUB, and from B2 it stops after 11 units, as the top head of unit RB1 is on pin SUB"]),
    # A1 and B1 joined on Metal1 at the bottom pads
    ("clean_ratio", [("Metal1", 3340, 1440, 6060, 1740)], [],
     ["roles: pins A1 and B1 are one net in the GDS",
      "roles: the A chain does not run from A1 to A2: from A1 it stops after 0 units, as pin A1 joins 4 units, and "
      "from A2 it reaches A1 through 4 units",
      "roles: the B chain does not run from B1 to B2: from B1 it stops after 0 units, as pin B1 joins 4 units, and "
      "from B2 it reaches B1 through 10 units",
      "unit RB0 is recorded as B but wired as neither A, B nor a dummy (bottom head on pins A1 and B1, top head on a "
      "net without a pin label)",
      "unit RB1 is recorded as B but wired as neither A, B nor a dummy (bottom head on pins A1 and B1, top head on a "
      "net without a pin label)",
      "order: the units of row 0 read ABBABB, but a 4 b 12 in 2 rows asks for BBABBABB",
      "centroids: A lies 1200.00 nm left of B in x (0.600 unit pitches), over the quarter-pitch limit of 500.00 nm",
      "centroids: A lies 2298.00 nm below B in y (1.149 unit pitches), over the quarter-pitch limit of 500.00 nm"]),
    # the body of RA0 left out
    ("clean_ratio", [], [("PolyRes", 6000, 1870, 7400, 22070)],
     ["recorded body [6000, 1870, 7400, 22070] of unit RA0 (A) has no drawn body of that box",
      "roles: the A chain does not run from A1 to A2: from A1 it stops after 0 units, as pin A1 joins no unit, and "
      "from A2 it stops after 3 units, as the top head of unit RA1 joins no other unit",
      "order: the units of row 0 read BBBBABB, but a 4 b 12 in 2 rows asks for BBABBABB",
      "centroids: A lies 1000.00 nm right of B in x (0.500 unit pitches), over the quarter-pitch limit of 500.00 nm",
      "centroids: A lies 3830.00 nm above B in y (1.915 unit pitches), over the quarter-pitch limit of 500.00 nm"]),
    # PolyRes over the top head of RA0 leaves no head there
    ("clean_ratio", [("PolyRes", 6000, 1870, 7400, 22570)], [],
     ["roles: the A chain does not run from A1 to A2: from A1 it stops after 1 unit, as the top head of unit RA0 is "
      "not drawn, and from A2 it stops after 3 units, as the top head of unit RA1 joins no other unit"]),
    # the left dummy's body 100 nm right of its place, and 100 nm narrower
    ("clean_ladder", [("PolyRes", 100, 2830, 1500, 23030)], [("PolyRes", 0, 2830, 1400, 23030)],
     ["recorded body [0, 2830, 1400, 23030] of unit DL0 (dummy) has no drawn body of that box",
      "body [100, 2830, 1500, 23030] is drawn but not in the record",
      "dummies: bodies [100, 2830, 1500, 23030] and [2000, 2830, 3400, 23030] at the left end of the row are 1900 nm "
      "apart, not the unit pitch of 2000 nm"]),
    ("clean_ladder", [("PolyRes", 0, 2830, 1300, 23030)], [("PolyRes", 0, 2830, 1400, 23030)],
     ["recorded body [0, 2830, 1400, 23030] of unit DL0 (dummy) has no drawn body of that box",
      "body [0, 2830, 1300, 23030] is drawn but not in the record",
      "dummies: the dummy body [0, 2830, 1300, 23030] is 1300 by 20200 nm, not the unit's 1400 by 20200 nm"]),
    # an L-shaped body
    ("clean_ladder", [("PolyRes", 1400, 2830, 1500, 4000)], [],
     ["body with bounding box [0, 2830, 1500, 23030] is not a rectangle",
      "recorded body [0, 2830, 1400, 23030] of unit DL0 (dummy) has no drawn body of that box",
      "dummies: the left end of the row has 0 dummy units, 1 requested"]),
    # a gap of 600 nm in the Metal1 of the ring's right side
    ("clean_string", [("Metal1", 32200, -265, 32600, 11000), ("Metal1", 32200, 11600, 32600, 23245)],
     [("Metal1", 32200, -265, 32600, 23245)],
     ["ring: the ptap ring Metal1 is open: no polygon of it goes round the devices (uncovered in the recorded ring at "
      "[32200, 11000, 32600, 11600])",
      "ring: the ptap ring's right side is contacted over 10.40 um (65 contacts), but the generator draws 10.88 um "
      "(68 contacts)"]),
]


@pytest.mark.parametrize("case, add, remove, expected", GDS_EDITS)
def test_drawing_edits(case, add, remove, expected, tmp_path):
    assert check_layout(edit_gds(load_case(case, tmp_path), add, remove)).findings == expected


def test_missing_label_is_undecided(tmp_path):
    report = check_layout(load_case("clean_ladder", tmp_path, drop=("OUT",)))
    assert report.findings == ["no pin label OUT on Metal1 or Metal2, so the roles of the units cannot be read; order, "
                               "centroids and dummies are not checked"]


# RECORDS THAT CANNOT BE JUDGED

def _pop(key):
    return lambda record: record.pop(key)


DAMAGED = [
    ("device missing", _pop("device"), "the record has no device"),
    ("width missing", lambda r: r["device"].pop("w_nm"), "the record's device gives no w_nm"),
    ("pitch as text", lambda r: r["device"].update(pitch_nm="2000"), "the record's device gives no pitch_nm"),
    ("dummies missing", lambda r: r["device"].pop("dummies"), "the record's device gives no dummies"),
    ("pins missing", _pop("pins"), "the record's pins are not a list of nets that holds SUB"),
    ("ring none", lambda r: r["ring"].update(kind="none"), "the record's ring is not a ptap ring"),
    ("ring garbled", lambda r: r["ring"].update(inner=[[0, 0], [1, "1"]]), "the record's ring outline"),
    ("body garbled", _unit("R0", body=[2000, 2830, 3400]), "unit R0 has a body [2000, 2830, 3400] that is not"),
    ("body missing", lambda r: r["units"][1].pop("body"), "unit R0 has a body None that is not"),
    ("net missing", lambda r: r["units"][1].pop("top"), "unit R0 names no net for its top head"),
    ("row missing", lambda r: r["units"][1].pop("row"), "unit R0 has row None, not a whole number"),
    ("role missing", lambda r: r["units"][1].pop("role"), "unit R0 has no role"),
    ("body twice", _unit("R1", body=[2000, 2830, 3400, 23030]), "body [2000, 2830, 3400, 23030] is recorded twice"),
    ("no units", lambda r: r.update(units=[]), "the record holds no unit"),
    ("units missing", _pop("units"), "has no list of units"),
    ("cell unknown", lambda r: r.update(cell="nokit_cell"), "has no cell named nokit_cell"),
]


@pytest.mark.parametrize("edit, message", [item[1:] for item in DAMAGED], ids=[item[0] for item in DAMAGED])
def test_damaged_record_cannot_be_judged(edit, message, tmp_path):
    path = edited("clean_ladder", tmp_path, edit)
    with pytest.raises(CheckError, match=re.escape(message)):
        check_layout(path)


def test_string_without_taps_cannot_be_judged(tmp_path):
    with pytest.raises(CheckError, match="the record of a string has no taps"):
        check_layout(edited("clean_string", tmp_path, _pop("taps")))


def test_gds_without_bodies_cannot_be_judged(tmp_path):
    with pytest.raises(CheckError, match=re.escape("the GDS has no resistor body (PolyRes under SalBlock)")):
        check_layout(load_case("clean_ratio", tmp_path, drop=("SalBlock",)))


@pytest.mark.parametrize("name", ["pins missing", "body garbled", "units missing"])
def test_damaged_record_exits_2(name, tmp_path):
    edit = next(item[1] for item in DAMAGED if item[0] == name)
    run = run_check(edited("clean_ladder", tmp_path, edit))
    assert run.returncode == 2 and run.stdout == "" and "kelpair check: cannot check" in run.stderr


def test_missing_and_truncated_record_exit_2(tmp_path):
    path = load_case("clean_ratio", tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    run = run_check(path, tmp_path / "nokit_cell.json")
    assert run.returncode == 2 and run.stdout == ""
    assert "is not valid JSON" in run.stderr and "nokit_cell.json does not exist" in run.stderr


def test_missing_gds_exits_2(tmp_path):
    path = load_case("clean_string", tmp_path)
    (tmp_path / json.loads(path.read_text())["files"]["gds"]).unlink()
    run = run_check(path)
    assert run.returncode == 2 and run.stdout == "" and "does not exist" in run.stderr


# DRAWN CELLS

LADDERS = [dict(bits=bits, dummies=dummies) for bits, dummies in ((1, 1), (2, 3), (5, 1), (8, 2))]
STRINGS = [dict(units=units, taps=taps, dummies=dummies)
           for units, taps, dummies in ((4, (2,), 1), (6, (2, 4), 1), (20, (4, 8, 16), 2), (34, (2, 32), 1))]
RATIOS = [dict(a=a, b=b, rows=rows, dummies=dummies)
          for a, b, rows, dummies in ((1, 2, 1, 1), (1, 4, 1, 2), (2, 6, 1, 1), (4, 12, 2, 1), (6, 9, 3, 1),
                                      (8, 64, 4, 2), (3, 6, None, 1))]


@pytest.mark.parametrize("call, requests", [("ladder", LADDERS), ("resistor_string", STRINGS),
                                             ("resistor_ratio", RATIOS)])
def test_drawn_resistors_pass(call, requests, g, tmp_path):
    for request in requests:
        result = getattr(prim, call)(g, out=tmp_path, **request)
        report = check_layout(result["files"][2])
        assert report.findings == [], (request, report.findings)
        assert len(report.units) == len(result["record"]["units"])
        assert all(unit.role == recorded["role"] for unit, recorded in
                   zip(sorted(report.units, key=lambda u: u.box), sorted(result["record"]["units"],
                                                                          key=lambda u: u["body"])))
        if call == "resistor_ratio":
            for role in ("A", "B"):
                assert [float(v) for v in report.centroids[role]] == pytest.approx(
                    result["record"]["centroids"][role], abs=1e-6)


def test_drawn_unit_passes(g, tmp_path):
    result = resistor(g, w="2u", l="5u", out=tmp_path)
    report = check_layout(result["files"][2])
    assert report.findings == [] and [u.role for u in report.units] == ["A"]
