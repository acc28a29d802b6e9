import json
import subprocess
import sys
from fractions import Fraction

import klayout.db as kdb
import pytest

from kelpair import prim
from kelpair.tech.layers import gds

from conftest import ROOT, gate_stripes, kelpair_command

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import dump_digests as dump  # noqa: E402

PAIR = dict(dev="sg13_lv_nmos", w="16u", l="1u", nf=16, order="ABBA", dummies=2, ring="ptap", rows=4)
INPUT_PAIR = dict(dev="sg13_lv_nmos", w="400u", l="4u", nf=40, order="ABBA", dummies=2, ring="ptap", rows=4)
LOAD = dict(dev="sg13_lv_pmos", w="750u", l="4u", ratio="1:1", nf=80, order="ABBA", dummies=2, ring="ntap", rows=8)
SWAP = str.maketrans("AB", "BA")


def record_of(result):
    return json.loads(result["files"][2].read_text())


def layer_region(path, name):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*gds(name)))).merged()


def exact_centroids(record):
    found = {}
    for role in ("A", "B"):
        boxes = [b for u in record["units"] if u["role"] == role for b in u["gates"]]
        area = sum((b[2] - b[0]) * (b[3] - b[1]) for b in boxes)
        found[role] = tuple(sum(Fraction(b[axis] + b[axis + 2], 2) * (b[2] - b[0]) * (b[3] - b[1]) for b in boxes)
                            / area for axis in (0, 1))
    return found


def row_orders(record):
    """Unit roles of each row, left to right, from the units of the record."""
    rows = {}
    for unit in sorted(record["units"], key=lambda u: u["x_nm"]):
        if unit["role"] != "dummy":
            rows.setdefault(unit["row"], []).append(unit["role"])
    return ["".join(rows[k]) for k in sorted(rows)]


@pytest.fixture(scope="module")
def large(g, tmp_path_factory):
    out = tmp_path_factory.mktemp("large")
    return {"pair": prim.diff_pair(g, out=out, **INPUT_PAIR), "load": prim.mirror(g, out=out, **LOAD)}


# ARRANGEMENT

@pytest.mark.parametrize("order, rows, expected", [
    ("ABBA", 2, ["ABBAABBA", "BAABBAAB"]),
    ("ABAB", 2, ["ABABABAB", "BABABABA"]),
    ("ABBA", 4, ["ABBA", "BAAB", "ABBA", "BAAB"]),
    ("ABAB", 4, ["ABAB", "BABA", "ABAB", "BABA"]),
])
def test_pair_rows_alternate_with_their_complements(g, tmp_path, order, rows, expected):
    record = record_of(prim.diff_pair(g, out=tmp_path, **dict(PAIR, order=order, rows=rows)))
    assert row_orders(record) == expected
    assert [r["order"] for r in record["rows"]] == expected


def test_input_pair_rows_hold_five_units_of_each_device(large):
    record = record_of(large["pair"])
    assert row_orders(record) == ["ABBAABBAAB", "BAABBAABBA", "ABBAABBAAB", "BAABBAABBA"]
    assert record["request"]["rows"] == 4
    assert record["device"]["finger_w_nm"] == 10000


@pytest.mark.parametrize("ratio, order, nf, rows, expected", [
    ("1:1", "ABBA", 8, 2, ["ABBA", "BAAB"]),
    ("1:1", "ABAB", 8, 2, ["ABAB", "BABA"]),
    ("1:4", "ABAB", 4, 2, ["BBABB", "BBABB"]),
    ("1:4", "ABAB", 8, 2, ["BBABBBBABB", "BBABBBBABB"]),
    ("1:3", "ABBA", 8, 2, ["BBBAABBB", "BBBAABBB"]),
])
def test_mirror_rows(g, tmp_path, ratio, order, nf, rows, expected):
    result = prim.mirror(g, ratio=ratio, order=order, nf=nf, rows=rows, ring="ptap", out=tmp_path)
    record = record_of(result)
    assert row_orders(record) == expected
    n = int(ratio.split(":")[1])
    assert record["device"]["nf"] == {"A": nf, "B": n * nf}
    stripes = gate_stripes(result["files"][0])
    assert len(stripes) == sum(u["fingers"] for u in record["units"])


def test_load_mirror_rows_alternate(large):
    record = record_of(large["load"])
    first = "ABBAABBAAB"
    assert row_orders(record) == [first, first.translate(SWAP)] * 4
    assert record["device"]["units"] == {"A": 40, "B": 40}
    assert record["device"]["finger_w_nm"] == 9375


# SIZES AND CENTROIDS

def test_large_cells_meet_the_gate_areas(large):
    for key, least in (("pair", 1600), ("load", 3000)):
        record = record_of(large[key])
        for role in ("A", "B"):
            area = sum((b[2] - b[0]) * (b[3] - b[1]) for u in record["units"] if u["role"] == role
                       for b in u["gates"])
            assert area / 1e6 >= least, (key, role, area)


@pytest.mark.parametrize("key", ["pair", "load"])
def test_large_cell_centroids_coincide_in_both_axes(large, key):
    record = record_of(large[key])
    centroids = exact_centroids(record)
    assert centroids["A"] == centroids["B"]
    assert [float(v) for v in centroids["A"]] == record["centroids"]["A"] == record["centroids"]["B"]


@pytest.mark.parametrize("key", ["pair", "load"])
def test_tie_rows_are_symmetric_about_the_centroid(large, key):
    # The channels of a 9.375u finger sit 2.5 nm below their row's centre, because the diffusion is on the
    # 5 nm grid, so the centroid is held to the rows' centre within that and the ties to the centre exactly.
    record = record_of(large[key])
    rows = record["rows"]
    centre = Fraction(rows[0]["y_nm"] + rows[-1]["y_nm"] + record["device"]["row_height_nm"], 2)
    assert abs(exact_centroids(record)["A"][1] - centre) <= Fraction(5, 2)
    ties = sorted(Fraction(t["box"][1] + t["box"][3], 2) for t in record["ties"])
    assert len(ties) == len(rows) // 2 - 1
    assert ties == sorted(2 * centre - y for y in ties)


@pytest.mark.parametrize("key", ["pair", "load"])
def test_tie_rows_are_drawn_where_recorded(large, key):
    result = large[key]
    record = record_of(result)
    activ = layer_region(result["files"][0], "Activ")
    metal = layer_region(result["files"][0], "Metal1")
    for tie in record["ties"]:
        box = kdb.Region(kdb.Box(*tie["box"]))
        assert (box - activ).is_empty() and (box - metal).is_empty(), tie


# ROUTES

@pytest.mark.parametrize("key, pairs", [("pair", [("DA", "DB"), ("GA", "GB")]), ("load", [("DA", "DB")])])
def test_routes_of_a_and_b_match(large, key, pairs):
    routes = record_of(large[key])["routes"]
    for one, other in pairs:
        assert routes[one]["length_nm"] == routes[other]["length_nm"]
        assert routes[one]["vias"] == routes[other]["vias"]
        assert sorted(layer for layer, _ in routes[one]["segments"]) == \
            sorted(layer for layer, _ in routes[other]["segments"])
        for net in (one, other):
            segments = routes[net]["segments"]
            assert routes[net]["length_nm"] == sum(max(b[2] - b[0], b[3] - b[1]) for _, b in segments)


def test_input_pair_route_length_by_hand(large):
    # The rows span strips 0 to 24 at a 4380 nm pitch, so the Metal2 edges are at -145 and 105265. The first
    # trunk slots on the 240 + 480 n grid clear of the plate by 600 nm are at -1200 and 106320, and DA takes
    # the first on the left and the second (106800) on the right: 1200 + 1680 nm of Metal2 for each of its
    # 20 tracks, each run ending 145 nm beyond its via. Its tracks lie from 6000 (row 0) to 36000 + 9840
    # (row 3), so each trunk is 39840 + 2 * 145 long. That is 20 * 2880 + 2 * 40130 = 137860 nm.
    routes = record_of(large["pair"])["routes"]
    assert routes["DA"]["length_nm"] == routes["DB"]["length_nm"] == 137860
    assert routes["DA"]["vias"] == {"Via2": 40}



def test_pins_of_an_array(large):
    record = record_of(large["pair"])
    pins = record["pins"]
    assert {net: pin["layer"] for net, pin in pins.items()} == {
        "DA": "Metal3", "DB": "Metal3", "GA": "Metal3", "GB": "Metal3", "S": "Metal5", "B": "Metal1"}
    trunk = [b for layer, b in record["routes"]["DA"]["segments"] if layer == "Metal3"][0]
    assert pins["DA"]["box"] == [trunk[:2], trunk[2:]]


# REQUESTS

def test_rows_one_given_is_the_single_row_cell(g, tmp_path):
    options = dict(PAIR)
    del options["rows"]
    plain = prim.diff_pair(g, out=tmp_path / "plain", **options)
    given = prim.diff_pair(g, out=tmp_path / "given", rows=1, **options)
    assert plain["cell"] == given["cell"] == "dp_nlv_w16u_l1u_nf16_abba_d2_ptap"
    # a GDS file holds the time it was written, so its shapes are compared, and the other files as bytes
    assert dump.digests(plain) == dump.digests(given)
    assert "rows" not in record_of(plain) and "ties" not in record_of(plain)


def test_mirror_nf_at_its_least_keeps_the_name(g, tmp_path):
    assert prim.mirror(g, out=tmp_path, nf=2)["cell"] == "cm_nlv_w4u_l2u_r1x4_abab_d2_none"
    assert prim.mirror(g, out=tmp_path, nf=4)["cell"] == "cm_nlv_w4u_l2u_r1x4_nf4_abab_d2_none"


@pytest.mark.parametrize("call, change, message", [
    ("pair", {"rows": 3}, "rows=3 cannot alternate each row with its complement; use rows=2 or rows=4"),
    ("pair", {"rows": 0}, "rows=0 must be at least 1"),
    ("pair", {"rows": "two"}, "rows='two' is not a whole number"),
    ("pair", {"nf": 20}, "nf=20 cannot be split into 4 rows with the same number of two-finger units of each "
                         "device; use nf=16 or nf=24"),
    ("pair", {"nf": 4}, "nf=4 cannot be split into 4 rows with the same number of two-finger units of each "
                        "device; use nf=8"),
    ("mirror", {"ratio": "1:3", "nf": 6, "rows": 2}, "nf=6 fingers of A cannot be drawn as BBABBABB repeated in "
                                                     "each of 2 rows; use nf=8"),
    ("mirror", {"ratio": "1:1", "nf": 6, "rows": 2}, "nf=6 fingers of A cannot be drawn as rows with the same "
                                                     "number of units of A and B; use nf=4 or nf=8"),
    ("mirror", {"ratio": "1:1", "nf": 8, "rows": 5}, "rows=5 cannot alternate each row with its complement; "
                                                     "use rows=4 or rows=6"),
    ("mirror", {"w": "400u", "nf": 8}, "finger width w/8=50u is over the kit's maximum of 10u; use nf=40"),
])
def test_refused_arrays(g, tmp_path, call, change, message):
    with pytest.raises(prim.Refused) as refused:
        if call == "pair":
            prim.diff_pair(g, out=tmp_path / "out", **dict(PAIR, **change))
        else:
            prim.mirror(g, out=tmp_path / "out", **change)
    assert str(refused.value) == message
    assert not (tmp_path / "out").exists()


def test_command_line_draws_an_array(tmp_path):
    run = subprocess.run(kelpair_command() + ["prim", "diffpair", "--dev", "sg13_lv_nmos", "--w", "16u", "--l", "1u",
                                              "--nf", "16", "--ring", "ptap", "--rows", "4", "-o", str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    record = json.loads((tmp_path / "dp_nlv_w16u_l1u_nf16_abba_d2_ptap_rows4.json").read_text())
    assert record["request"]["rows"] == 4 and len(record["rows"]) == 4
    run = subprocess.run(kelpair_command() + ["prim", "mirror", "--dev", "sg13_lv_nmos", "--ratio", "1:1", "--nf", "8",
                                              "--rows", "2", "-o", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "cm_nlv_w4u_l2u_r1x1_nf8_abab_d2_none_rows2.json").exists()


@pytest.mark.parametrize("key", ["pair", "load"])
def test_no_plate_needs_slits(large, key):
    # Metal wider than 30 um needs slits (Slt.c), which the kit's deck does not check. A shape with no part
    # 30 um wide vanishes when shrunk by 15 um from each side.
    path = large[key]["files"][0]
    for metal in ("Metal3", "Metal4", "Metal5"):
        region = layer_region(path, metal)
        assert region.sized(-15000).is_empty(), metal


def test_a_plate_30um_wide_is_caught():
    assert not kdb.Region(kdb.Box(0, 0, 100000, 30010)).sized(-15000).is_empty()
    assert kdb.Region(kdb.Box(0, 0, 100000, 30000)).sized(-15000).is_empty()
