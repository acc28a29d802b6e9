import json
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import kelpair_command
from kelpair import prim
from kelpair.check import CheckError, check_layout
from kelpair.check.layout import closure
from kelpair.tech.layers import gds

CASES = Path(__file__).resolve().parent / "cases" / "check"
PASS = []


class Has(str):
    """An expected finding matched anywhere in the line, not at its start."""


NEITHER = Has(", which is neither A, B nor a dummy")

# B lies 2880 nm from the top and bottom edges of the NWell, and A 225 or 230 nm nearer one of them
WELL_Y_225 = "well proximity: the mean 1/dy to the nearest NWell edge in y of A is 0.3766/um and of B 0.3472/um, " \
             "8.1301 % apart relative to their mean, over the 1 % limit"
WELL_Y_230 = "well proximity: the mean 1/dy to the nearest NWell edge in y of A is 0.3774/um and of B 0.3472/um, " \
             "8.3183 % apart relative to their mean, over the 1 % limit"
EXPECTED = {
    "clean_islands": PASS,
    "clean_row": PASS,
    "dummy_missing": ["dummies: the left end of the row has 1 dummy gate, 2 requested"],
    "gate_moved": ["recorded gate [1930, 1580, 2060, 1780] of unit U0A (A) has no drawn channel of that box",
                   "channel [1940, 1580, 2070, 1780] is drawn but not in the record",
                   "dummies: gates [1360, 1580, 1490, 1780] and [1940, 1580, 2070, 1780] on one diffusion are 580 nm",
                   "dummies: gates [1940, 1580, 2070, 1780] and [2500, 1580, 2630, 1780] on one diffusion are 560 nm",
                   "edge stress: the mean 1/(SA+L/2)+1/(SB+L/2) of A is 0.4398/um and of B 0.4562/um"],
    "ring_metal1_missing": ["ring: the ntap ring Metal1 is open: no polygon of it goes round the devices",
                            "ring: the ntap ring's right side has no contact, but the generator draws 1.92 um (12 "
                            "contacts)"],
    "ring_diffusion_gap": ["ring: the ntap ring diffusion (Activ in NWell, without pSD) is open",
                           "ring: the ntap ring's right side is contacted over 1.60 um (10 contacts), but the "
                           "generator draws 1.92 um (12 contacts)"],
    "ring_contacts_missing": ["ring: the ntap ring's right side has no contact, but the generator draws 1.92 um (12 "
                              "contacts)"],
    "ring_contacts_half": ["ring: the ntap ring's right side is contacted over 0.96 um (6 contacts), but the generator "
                           "draws 1.92 um (12 contacts)"],
    "ring_top_contact_missing": ["ring: the ntap ring's top side is contacted over 11.68 um (73 contacts), but the "
                                 "generator draws 11.84 um (74 contacts)"],
    "ring_top_contact_extra": ["ring: the ntap ring's top side is contacted over 12.00 um (75 contacts), but the "
                               "generator draws 11.84 um (74 contacts)"],
    "ring_none_bar_contacts_missing": ["ring: the ntap tie bar below the devices has no contact, but the generator "
                                       "draws 11.84 um (74 contacts)"],
    "ring_implant_gap": ["ring: the ptap ring diffusion (Activ with pSD, outside NWell) is open",
                         "ring: the ptap ring's right side is contacted over 1.60 um (10 contacts), but the generator "
                         "draws 1.92 um (12 contacts)"],
    "ring_bridged": ["ring: the ptap ring diffusion (Activ with pSD, outside NWell) has 2 holes inside its outline, "
                     "not one",
                     "ring: the ptap ring Metal1 has 2 holes inside its outline, not one"],
    "island_dummy_missing": ["dummies: gate [8365, 1580, 8830, 1780] of unit U1B is the left end of its diffusion, "
                             "with no dummy beside it"],
    "centroid_one_finger": ["centroids: A lies 905.00 nm left of B in x (1.000 gate pitches)"],
    "centroid_x_past_left": ["centroids: A lies 227.50 nm left of B in x"],
    "centroid_x_inside_left": PASS,
    "centroid_x_past_right": ["centroids: A lies 227.50 nm right of B in x"],
    "centroid_x_inside_right": PASS,
    "centroid_y_past_up": ["centroids: A lies 230.00 nm above B in y", WELL_Y_230],
    "centroid_y_inside_up": [WELL_Y_225],
    "centroid_y_past_down": ["centroids: A lies 230.00 nm below B in y", WELL_Y_230],
    "centroid_y_inside_down": [WELL_Y_225],
    "order_swapped": ["order: the units read ABABBABABABAABAB, but ABBA at nf 16 asks for ABBAABBABAABBAAB"],
    "clean_mirror": PASS,
    "mirror_order_swapped": ["order: the units read BBABBABB, but ABBA at 1:3 asks for BBBAABBB"],
    "mirror_diode_open": [NEITHER] * 16 + ["order: the row has no active gate, but ABAB at 1:3 asks for BBABBABB",
                                           "device A has no gate wired as A, so the centroids cannot be compared"],
    "request_disagrees": ["the request asks for nf 8 but the record's drawing holds 4",
                          "order: the units read ABBA, but ABBA at nf 8 asks for ABBABAAB"],
    "well_hole": ["well proximity: the mean 1/dx to the nearest NWell edge in x of A is 0.0000/um and of B "
                  "0.1534/um, 200.0000 % apart relative to their mean, over the 1 % limit"],

    # arrays
    "clean_array4": PASS,
    "clean_array4_none": PASS,
    "clean_array2": PASS,
    "clean_mirror_1x1_rows2": PASS,
    "clean_mirror_1x3_rows2": PASS,
    "array_centroid_x_past_left": ["centroids: A lies 143.33 nm left of B in x (0.251 gate pitches), over the "
                                   "quarter-pitch limit of 142.50 nm"],
    "array_centroid_x_past_right": ["centroids: A lies 143.33 nm right of B in x"],
    "array_centroid_x_inside": PASS,
    "array_centroid_y_past_up": ["centroids: A lies 145.00 nm above B in y (0.254 gate pitches)"],
    "array_centroid_y_past_down": ["centroids: A lies 145.00 nm below B in y"],
    "array_centroid_y_inside_up": PASS,
    "array_tie_missing": ["ring: the ptap ring diffusion (Activ with pSD, outside NWell) has 1 hole inside its "
                          "outline, not 2",
                          "ring: the ptap ring Metal1 has 1 hole inside its outline, not 2",
                          "ties: the recorded ptap tie row [-3385, 7960, 19705, 8360] has no ptap diffusion (Activ "
                          "with pSD, outside NWell) in the GDS, so the record and the GDS disagree",
                          "ties: the recorded ptap tie row [-3385, 7960, 19705, 8360] has no Metal1 in the GDS",
                          "ties: the recorded ptap tie row [-3385, 7960, 19705, 8360] has no contact, but the "
                          "generator draws 10.72 um (67 contacts)"],
    "array_tie_missing_ring_none": ["ties: the recorded ptap tie row [-3385, 7960, 6265, 8360] has no ptap diffusion",
                                    "ties: the recorded ptap tie row [-3385, 7960, 6265, 8360] has no Metal1",
                                    "ties: the recorded ptap tie row [-3385, 7960, 6265, 8360] has no contact, but "
                                    "the generator draws 4.32 um (27 contacts)"],
    "array_tie_extra": ["ring: the ptap ring diffusion (Activ with pSD, outside NWell) has 3 holes inside its "
                        "outline, not 2",
                        "ring: the ptap ring Metal1 has 3 holes inside its outline, not 2"],
    "array_ties_unrecorded": ["ties: the record of the array has no list of tie rows, so its tie rows and the holes "
                              "of its ring are not checked"],
    "array_route_da_longer_by_485": ["routes: DA runs 37060 nm and DB 36575 nm, so DA is 485 nm longer, over the "
                                     "routing pitch of 480 nm"],
    "array_route_da_longer_by_480": PASS,
    "array_route_db_longer_by_485": ["routes: DB runs 37060 nm and DA 36575 nm, so DB is 485 nm longer, over the "
                                     "routing pitch of 480 nm"],
    "array_route_db_longer_by_480": PASS,
    "array_route_cut_unrecorded": ["routes: the Metal3 segment [17400, 1055, 17640, 14305] of DB is not on the "
                                   "Metal3 of DB in the GDS at [17400, 7920, 17640, 8400]"],
    "array_route_metal3_unrecorded": ["routes: DB has Metal3 outside the array in the GDS that its recorded route does "
                                      "not hold, at [17400, 14305, 17640, 15305]"],
    "array_route_metal2_unrecorded": ["routes: DB has Metal2 outside the array in the GDS that its recorded route does "
                                      "not hold, at [17665, 14040, 18665, 14280]"],
    "array_tie_contacts_missing": ["ties: the recorded ptap tie row [-3385, 7960, 19705, 8360] has no contact, but "
                                   "the generator draws 10.72 um (67 contacts)"],
    "array_tie_contacts_half": ["ties: the recorded ptap tie row [-3385, 7960, 19705, 8360] is contacted over 5.44 um "
                                "(34 contacts), but the generator draws 10.72 um (67 contacts)"],
    "array_via2_missing": ["routes: DB has 7 Via2 cuts between its Metal2 and Metal3 in the GDS, but the record "
                           "gives 8",
                           "routes: DA has 8 Via2 cuts in the GDS and DB has 7"],
    "array_row_order_swapped": ["order: the units of row 3 read ABBA, but ABBA at nf 16 in 4 rows asks for BAAB",
                                "edge stress: the mean 1/(SA+L/2)+1/(SB+L/2) of A is 0.3007/um and of B 0.2640/um"],
    "array_dummy_missing": ["dummies: the left end of row 2 has 1 dummy gate, 2 requested"],
}


def load_case(name, folder, drop=(), relabel=None):
    """Write a case's GDS and record into folder; drop leaves out the named layers or labels."""
    lines = (CASES / (name + ".case")).read_text().splitlines()
    assert lines[0].startswith("# Generated by tests/cases/check/make_cases.py")
    record = None
    layout = kdb.Layout()
    layout.dbu = 0.001
    shapes = []
    for line in lines[1:]:
        words = line.split()
        if words[0] == "#":
            continue
        if words[0] == "record":
            record = json.loads(line[len("record "):])
        elif words[0] == "box" and len(words) == 6:
            shapes.append((words[1], "drawing", kdb.Box(*[int(v) for v in words[2:]])))
        elif words[0] == "text" and len(words) == 5:
            label = (relabel or {}).get(words[4], words[4])
            text = kdb.Text(label, kdb.Trans(kdb.Point(int(words[2]), int(words[3]))))
            shapes.append((words[1], "text", text))
        else:
            raise AssertionError("unparsed line in %s: %r" % (name, line))
    cell = layout.create_cell(record["cell"])
    for layer, purpose, shape in shapes:
        if layer in drop or (purpose == "text" and shape.string in drop):
            continue
        cell.shapes(layout.layer(*gds(layer, purpose))).insert(shape)
    folder = Path(folder)
    layout.write(str(folder / record["files"]["gds"]))
    path = folder / (name + ".json")
    path.write_text(json.dumps(record))
    return path


def run_check(*paths):
    return subprocess.run(kelpair_command() + ["check"] + [str(p) for p in paths], capture_output=True, text=True,
                          timeout=120)


# CASES

def test_every_case_is_expected():
    from test_rescheck import EXPECTED as RESISTORS     # the resistor cases, checked there
    assert sorted(p.stem for p in CASES.glob("*.case")) == sorted(list(EXPECTED) + list(RESISTORS))


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(name, tmp_path):
    report = check_layout(load_case(name, tmp_path))
    expected = EXPECTED[name]
    assert len(report.findings) == len(expected), report.findings
    for finding, start in zip(report.findings, expected):
        assert (start in finding) if isinstance(start, Has) else finding.startswith(start), report.findings


@pytest.mark.parametrize("asked, finding", [
    ("2", "dummies: the left end of the row has 1 dummy gate, 2 requested"),
    ("1", "dummies: the right end of the row has 2 dummy gates, 1 requested"),
    ("two", "dummies: the request gives no dummy count, so the row ends are not checked"),
])
def test_dummy_count_as_the_command_gives_it(asked, finding, tmp_path):
    path = load_case("dummy_missing", tmp_path)
    record = json.loads(path.read_text())
    record["request"]["dummies"] = asked
    path.write_text(json.dumps(record))
    findings = check_layout(path).findings
    assert [f for f in findings if f.startswith("dummies:")] == [finding]


@pytest.mark.parametrize("case, key, value, finding", [
    ("clean_islands", "dev", "sg13_lv_nmos", "the request asks for device sg13_lv_nmos but the record's drawing holds "
                                             "sg13_lv_pmos"),
    ("clean_islands", "w", "0.85u", "the request asks for w 0.85u but the record's drawing holds 800 nm"),
    ("clean_islands", "l", "0.46u", "the request asks for l 0.46u but the record's drawing holds 465 nm"),
    ("clean_islands", "w", "wide", "the request's w='wide' is not a size (give metres or a suffix, as in 8u)"),
    ("clean_islands", "ring", "none", "the request asks for ring none but the record's drawing holds ntap"),
    ("clean_islands", "order", "AABB", "the request's order 'AABB' is not one of ABBA, ABAB"),
    ("clean_islands", "dummies", 0, "the request's dummies=0 must be at least 1 so that every active finger has poly "
                                    "on both sides at the gate pitch"),
    ("clean_islands", "dummies", "17", "the request's dummies=17 is over the bound of 16 dummy gates a row end; use "
                                       "dummies=16"),
    ("clean_array2", "rows", 10, "the request's rows=10 is over the bound of 8 rows; use rows=8"),
    ("clean_mirror", "ratio", "1:5", "the request asks for ratio 1:5 but the record's drawing holds [1, 3]"),
    ("clean_mirror", "ratio", "2:6", "the request's ratio '2:6' is not 1:N"),
    ("clean_mirror", "ratio", " 1:3.0 ", None),
])
def test_request_against_drawing(case, key, value, finding, tmp_path):
    path = load_case(case, tmp_path)
    record = json.loads(path.read_text())
    record["request"][key] = value
    path.write_text(json.dumps(record))
    findings = check_layout(path).findings
    assert finding in findings if finding else findings == []


def test_roles_read_from_wiring(tmp_path):
    report = check_layout(load_case("clean_islands", tmp_path))
    roles = "".join({"A": "A", "B": "B", "dummy": "d"}[c.role] for c in sorted(report.channels, key=lambda c: c.box[0]))
    assert roles == "dddAAddBBddBBddAAddd"
    assert report.centroids["A"] == report.centroids["B"]


def test_missing_label_is_undecided(tmp_path):
    report = check_layout(load_case("clean_row", tmp_path, drop=("GB",)))
    assert report.findings[0].startswith("no pin label GB on Metal1 or Metal2")


def test_unwired_gates_read_as_dummies(tmp_path):
    # without Via1 no gate or drain reaches its Metal2
    report = check_layout(load_case("clean_row", tmp_path, drop=("Via1",)))
    assert report.findings[0] == "gate [1360, 1580, 1490, 1780] of unit U0A is recorded as A but wired as dummy"
    assert "order: the row has no active gate, but ABBA at nf 8 asks for ABBABAAB" in report.findings


def test_miswired_gate(tmp_path):
    # every finding, so that a role table that reads one of the crossed wirings as A or B fails
    path = load_case("clean_row", tmp_path, relabel={"DA": "DB", "DB": "DA"})
    crossed = {"A": ("GA", "DB"), "B": ("GB", "DA")}
    gates = sorted((box, unit["name"], unit["role"]) for unit in json.loads(path.read_text())["units"]
                   if unit["role"] != "dummy" for box in unit["gates"])
    expected = ["gate [%d, %d, %d, %d] of unit %s is wired as gate on %s, source and drain on %s, which is neither "
                "A, B nor a dummy" % (*box, name, *crossed[role]) for box, name, role in gates]
    expected += ["order: the row has no active gate, but ABBA at nf 8 asks for ABBABAAB",
                 "device A has no gate wired as A, so the centroids cannot be compared",
                 "dummies: the left end of the row has 4 dummy gates, 2 requested",
                 "dummies: the right end of the row has 4 dummy gates, 2 requested"]
    assert len(gates) == 16
    assert check_layout(path).findings == expected


def test_closure_counts_holes():
    channel = kdb.Region(kdb.Box(0, 0, 100, 100))
    ring = kdb.Region(kdb.Box(-500, -500, 600, 600)) - kdb.Region(kdb.Box(-400, -400, 500, 500))
    assert closure(ring, channel) is None
    bridged = ring + kdb.Region(kdb.Box(-500, 200, 600, 250))
    assert closure(bridged.merged(), channel) == "has 2 holes inside its outline, not one"
    under = channel + kdb.Region(kdb.Box(-450, 0, -420, 10))
    assert closure(ring, under) == "has a hole that leaves some gates outside it"
    crossed = ring + kdb.Region(kdb.Box(-500, 200, 600, 250)) + kdb.Region(kdb.Box(200, -500, 250, 600))
    assert closure(crossed.merged(), kdb.Region(kdb.Box(0, 0, 10, 10))) == "has 4 holes inside its outline, not one"
    assert closure(kdb.Region(), channel).startswith("is open")


# COMMAND

def test_clean_cell_prints_nothing(tmp_path):
    run = run_check(load_case("clean_islands", tmp_path))
    assert (run.returncode, run.stdout, run.stderr) == (0, "", "")


def test_finding_fails_in_either_order(tmp_path):
    clean, faulty = load_case("clean_islands", tmp_path), load_case("dummy_missing", tmp_path)
    for paths in ((clean, faulty), (faulty, clean)):
        run = run_check(*paths)
        assert run.returncode == 1
        assert run.stdout == "dp_nlv_w1p6u_l0p13u_nf8_abba_d2_ptap: dummies: the left end of the row has 1 dummy " \
                             "gate, 2 requested\n"


@pytest.mark.parametrize("name, message", [
    ("missing_gds", "missing_gds.gds does not exist"),
    ("truncated", "is not valid JSON"),
    ("unknown_kind", "record kind 'nokit' is not one the checker knows"),
])
def test_unreadable_record(name, message, tmp_path):
    path = tmp_path / (name + ".json")
    path.write_text((CASES / (name + ".json")).read_text())
    run = run_check(path)
    assert run.returncode == 2 and run.stdout == ""
    assert message in run.stderr


def test_unreadable_gds(tmp_path):
    path = load_case("clean_row", tmp_path)
    gds_path = tmp_path / json.loads(path.read_text())["files"]["gds"]
    gds_path.write_bytes(b"not a stream file\n")
    run = run_check(path)
    assert run.returncode == 2 and "cannot read GDS" in run.stderr


def test_gds_without_the_cell(tmp_path):
    path = load_case("clean_row", tmp_path)
    record = json.loads(path.read_text())
    record["cell"] = "nokit_cell"
    path.write_text(json.dumps(record))
    with pytest.raises(CheckError, match="has no cell named nokit_cell"):
        check_layout(path)


def test_record_without_device(tmp_path):
    path = load_case("clean_row", tmp_path)
    record = json.loads(path.read_text())
    del record["device"]
    path.write_text(json.dumps(record))
    with pytest.raises(CheckError, match="the record has no device"):
        check_layout(path)


def test_no_record_given():
    run = subprocess.run(kelpair_command() + ["check"], capture_output=True, text=True, timeout=60)
    assert run.returncode == 2 and "required: CELL.json" in run.stderr


# DRAWN CELLS

SWEEP = [
    dict(dev=dev, w=w, l=l, nf=nf, order=order, dummies=dummies, ring=ring)
    for dev, ring in (("sg13_lv_nmos", "ptap"), ("sg13_lv_pmos", "ntap"), ("sg13_lv_nmos", "none"))
    for nf, w in ((4, "2u"), (8, "4u"), (12, "2.4u"), (16, "3.2u"))
    for order in ("ABBA", "ABAB")
    for dummies, l in ((1, "0.13u"), (3, "1u"))
]


def test_drawn_pairs_pass(g, tmp_path):
    for request in SWEEP:
        result = prim.diff_pair(g, out=tmp_path, **request)
        report = check_layout(result["files"][2])
        assert report.findings == [], (request, report.findings)

        # the generator's own centroids, from its plan, agree with the ones read from the GDS
        for role in ("A", "B"):
            assert [float(v) for v in report.centroids[role]] == pytest.approx(result["record"]["centroids"][role],
                                                                               abs=1e-6)


MIRRORS = [
    dict(dev=dev, w="0.8u", l=l, ratio="1:%d" % n, order=order, dummies=dummies, ring=ring)
    for n in (1, 2, 3, 4, 5, 6, 7, 8, 16)
    for order in ("ABBA", "ABAB")
    for dev, ring, l, dummies in ((("sg13_lv_nmos", "ptap", "0.13u", 1), ("sg13_lv_pmos", "ntap", "0.5u", 2),
                                   ("sg13_lv_nmos", "none", "1u", 3))[n % 3],)
]


def test_drawn_mirrors_pass(g, tmp_path):
    for request in MIRRORS:
        result = prim.mirror(g, out=tmp_path, **request)
        report = check_layout(result["files"][2])
        assert report.findings == [], (request, report.findings)
        assert report.centroids["A"] == report.centroids["B"]


def test_drawn_transistor_passes(g, tmp_path):
    result = prim.transistor(g, dev="sg13_lv_pmos", w="3u", l="0.5u", nf=3, out=tmp_path)
    assert check_layout(result["files"][2]).findings == []


# NET TRACING

def test_trace_keeps_every_piece_of_a_net():
    # A Metal2 strap reaches two Metal1 pieces through Via1. One of them reaches a poly that reaches two more
    # Metal1 pieces, a larger set without the other Via1 piece, which must stay in the net.
    from kelpair.check.layout import trace_nets

    def region(*boxes):
        return kdb.Region([kdb.Box(*b) for b in boxes])

    layers = {
        "Activ": region(), "GatPoly": region((0, 0, 3000, 100)),
        "Metal2": region((0, 1000, 5000, 1200)),
        "Via1": region((100, 1050, 200, 1150), (4500, 1050, 4600, 1150)),
        "Metal1": region((50, 0, 250, 1200), (4450, 900, 4650, 1200), (1000, 0, 1200, 300), (2000, 0, 2200, 300)),
        "Cont": region((100, 20, 160, 80), (1050, 20, 1110, 80), (2050, 20, 2110, 80)),
    }
    labels = {"N": [("Metal2", kdb.Point(2500, 1100))]}
    net = trace_nets(layers, labels, ["N"])["N"]
    assert net["Metal1"].count() == 4
    assert net["poly"].count() == 1


def test_no_usable_gate_is_a_finding_not_a_crash(tmp_path):
    from kelpair.check.layout import dummy_findings
    record = json.loads(load_case("clean_row", tmp_path).read_text())
    assert dummy_findings(record, [], [], 570) == [
        "dummies: no gate is wired as a dummy or an active gate, so the row ends are not checked"]


# ARRAYS

def edited(name, tmp_path, edit):
    """A case with its record changed by edit(record)."""
    path = load_case(name, tmp_path)
    record = json.loads(path.read_text())
    edit(record)
    path.write_text(json.dumps(record))
    return path


def test_array_roles_by_row(tmp_path):
    report = check_layout(load_case("clean_array4", tmp_path))
    rows = {}
    for channel in sorted(report.channels, key=lambda c: c.box[0]):
        if channel.role != "dummy":
            rows.setdefault(channel.row, []).append(channel.role)
    assert {row: "".join(roles[::2]) for row, roles in rows.items()} == {0: "ABBA", 1: "BAAB", 2: "ABBA", 3: "BAAB"}
    assert report.centroids["A"] == report.centroids["B"]


def test_array_label_on_metal3_missing(tmp_path):
    report = check_layout(load_case("clean_array4", tmp_path, drop=("GA",)))
    assert report.findings == ["no pin label GA on Metal1, Metal2 or Metal3, so the roles of the gates cannot be read; "
                               "order, centroids, dummies and routes are not checked"]


def test_array_without_via2_reads_no_roles(tmp_path):
    # the pins of an array are on its Metal3 trunks, so without Via2 no gate reaches its net
    report = check_layout(load_case("clean_array2", tmp_path, drop=("Via2",)))
    assert "gate [1950, 1430, 2450, 1930] of unit R0U0A is recorded as A but wired as dummy" in report.findings


def _drop(net, key):
    def edit(record):
        del record["routes"][net][key]
    return edit


def _segment(net, index, value):
    def edit(record):
        record["routes"][net]["segments"][index] = value
    return edit


DAMAGED = [
    ("routes missing", lambda r: r.pop("routes"), "the record of an array has no routes"),
    ("route of DB missing", lambda r: r["routes"].pop("DB"), "the record has no route for DB"),
    ("segments missing", _drop("GA", "segments"), "the route of GA has no list of segments"),
    ("vias missing", _drop("DA", "vias"), "the route of DA gives no Via2 count"),
    ("length missing", _drop("GB", "length_nm"), "the route of GB gives no length_nm in whole nm"),
    ("box not numeric", _segment("DA", 0, ["Metal2", [-1345, "2040", -145, 2280]]),
     "the route of DA has a segment ['Metal2', [-1345, '2040', -145, 2280]] that is not [layer, [x0, y0, x1, y1]]"),
    ("box of three", _segment("DB", 4, ["Metal3", [-1800, 1055, -1560]]), "the route of DB has a segment"),
    ("layer unknown", _segment("DB", 0, ["Metal1", [-1825, 1080, -145, 1320]]),
     "that is not [layer, [x0, y0, x1, y1]] on Metal2 or Metal3 in whole nm"),
    ("length as text", lambda r: r["routes"]["DA"].update(length_nm="37060"),
     "the route of DA gives no length_nm in whole nm"),
    ("ties not a list", lambda r: r.update(ties={"tie": "ptap"}), "the record's ties are not a list"),
    ("tie box garbled", lambda r: r["ties"][0].update(box=[-3385, 7960, "x", 8360]), "tie row 0 of the record"),
    ("tie kind unknown", lambda r: r["ties"][0].update(tie="nokit"), "tie row 0 of the record"),
    ("row not a number", lambda r: next(u for u in r["units"] if u["name"] == "R2U3A").update(row="2"),
     "unit R2U3A has row '2', not a whole number"),
]


@pytest.mark.parametrize("edit, message", [item[1:] for item in DAMAGED], ids=[item[0] for item in DAMAGED])
def test_damaged_array_record_cannot_be_judged(edit, message, tmp_path):
    path = edited("clean_array4", tmp_path, edit)
    with pytest.raises(CheckError, match=re.escape(message)):
        check_layout(path)


@pytest.mark.parametrize("name", ["routes missing", "box not numeric"])
def test_damaged_array_record_exits_2(name, tmp_path):
    edit = next(item[1] for item in DAMAGED if item[0] == name)
    run = run_check(edited("clean_array4", tmp_path, edit))
    assert run.returncode == 2 and run.stdout == "" and "kelpair check: cannot check" in run.stderr


def _without_metal3(net):
    def edit(record):
        route = record["routes"][net]
        route["segments"] = [s for s in route["segments"] if s[0] != "Metal3"]
        route["length_nm"] = sum(max(b[2] - b[0], b[3] - b[1]) for _, b in route["segments"])
    return edit


@pytest.mark.parametrize("case, edit, expected", [
    ("clean_array4", lambda r: r["routes"]["DB"]["vias"].update(Via2=9),
     ["routes: DB has 8 Via2 cuts between its Metal2 and Metal3 in the GDS, but the record gives 9"]),
    ("clean_array4", lambda r: r["routes"]["GA"].update(length_nm=44741),
     ["routes: the segments of GA add up to 44740 nm, but the record gives a length of 44741 nm"]),
    ("clean_array4", _without_metal3("GB"),
     ["routes: GB has Metal3 outside the array in the GDS that its recorded route does not hold, at "
      "[-2760, 5, -2520, 13255], [18360, 5, 18600, 13255]",
      "routes: GA runs 44740 nm and GB 18240 nm, so GA is 26500 nm longer, over the routing pitch of 480 nm",
      "routes: GA runs on Metal2 and Metal3 but GB on Metal2"]),
    ("clean_array4", lambda r: r.update(ties=[]),
     ["ring: the ptap ring diffusion (Activ with pSD, outside NWell) has 2 holes inside its outline, not one",
      "ring: the ptap ring Metal1 has 2 holes inside its outline, not one",
      "ties: the record holds 0 inner tie rows, but an array of 4 rows has 1, one between each two pairs of rows"]),
    ("clean_array2", lambda r: r["request"].update(rows=6),
     ["the request asks for rows 6 but the record's drawing holds 2",
      "order: nf 8 does not split into 6 rows of whole two-finger units of each device, so the order is not checked",
      "ties: the record holds 0 inner tie rows, but an array of 6 rows has 2, one between each two pairs of rows"]),
    ("clean_array2", lambda r: r["request"].update(rows=3),
     ["the request's rows=3 cannot alternate each row with its complement; use rows=2 or rows=4"]),
    ("clean_mirror_1x1_rows2", lambda r: r["request"].update(nf="12"),
     ["the request asks for nf of A 12 but the record's drawing holds 8",
      "order: the units of row 0 read ABBA, but ABBA at 1:1 nf 12 in 2 rows asks for ABBAAB",
      "order: the units of row 1 read BAAB, but ABBA at 1:1 nf 12 in 2 rows asks for BAABBA"]),
    ("clean_mirror_1x3_rows2", lambda r: r["request"].update(nf="6"),
     ["the request asks for nf of A 6 but the record's drawing holds 8",
      "order: nf 6 fingers of A do not fill 2 rows of BBABBABB, so the order is not checked"]),
    ("clean_mirror_1x3_rows2", lambda r: r["request"].update(order="ABBA"),
     ["order: the units of row 0 read BBABBABB, but ABBA at 1:3 in 2 rows asks for BBBAABBB",
      "order: the units of row 1 read BBABBABB, but ABBA at 1:3 in 2 rows asks for BBBAABBB"]),
])
def test_array_record_against_drawing(case, edit, expected, tmp_path):
    assert check_layout(edited(case, tmp_path, edit)).findings == expected


def test_closure_counts_the_holes_of_tie_rows():
    outer = kdb.Region(kdb.Box(-500, -500, 600, 1600))
    ring = outer - kdb.Region(kdb.Box(-400, -400, 500, 500)) - kdb.Region(kdb.Box(-400, 600, 500, 1500))
    channels = kdb.Region(kdb.Box(0, 0, 100, 100)) + kdb.Region(kdb.Box(0, 1000, 100, 1100))
    assert closure(ring, channels, holes=2) is None
    assert closure(ring, channels) == "has 2 holes inside its outline, not one"
    assert closure(ring, channels, holes=3) == "has 2 holes inside its outline, not 3"
    assert closure(ring, channels, holes=None) is None
    under = channels + kdb.Region(kdb.Box(0, 520, 100, 560))
    assert closure(ring, under, holes=2) == "has 2 holes that leave some gates outside them"


ARRAY_PAIRS = [
    dict(dev=dev, w="%gu" % (0.4 * 2 * rows * units), l="0.13u", nf=2 * rows * units, order=order,
         dummies=dummies, ring=ring, rows=rows)
    for dev, own in (("sg13_lv_nmos", "ptap"), ("sg13_lv_pmos", "ntap"))
    for ring in (own, "none")
    for rows, units, dummies in ((2, 3, 1), (4, 2, 2), (6, 1, 1))
    for order in ("ABBA", "ABAB")
]

ARRAY_MIRRORS = [
    dict(dev=dev, w="4.8u", l="0.5u", ratio="1:%d" % n, order=order, dummies=2, ring=ring, rows=rows, **extra)
    for n, rows, extra in ((1, 2, {}), (1, 2, {"nf": 12}), (1, 4, {}), (1, 4, {"nf": 24}), (3, 2, {}),
                           (4, 2, {}), (4, 2, {"nf": 8}), (4, 1, {"nf": 6}))
    for order in ("ABBA", "ABAB")
    for dev, ring in ((("sg13_lv_nmos", "ptap"), ("sg13_lv_pmos", "ntap"), ("sg13_lv_pmos", "none"))[n % 3],)
]


@pytest.mark.parametrize("call, requests", [("diff_pair", ARRAY_PAIRS), ("mirror", ARRAY_MIRRORS)])
def test_drawn_arrays_pass(call, requests, g, tmp_path):
    for request in requests:
        result = getattr(prim, call)(g, out=tmp_path, **request)
        report = check_layout(result["files"][2])
        assert report.findings == [], (request, report.findings)
        for role in ("A", "B"):
            assert [float(v) for v in report.centroids[role]] == pytest.approx(result["record"]["centroids"][role],
                                                                               abs=1e-6)
