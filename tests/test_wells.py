import json
import re
import subprocess
from fractions import Fraction

import klayout.db as kdb
import pytest

from conftest import signoff_config
from kelpair import prim
from kelpair.check import CheckError, WellCheckError, check_layout, well_rule
from kelpair.check import edges, wells
from kelpair.check.edges import read_cell, region
from kelpair.tech import rules
from test_check import load_case

WELL = (0, 0, 100000, 20000)    # NWell of the synthetic cells, far from every channel unless moved
LENGTH, WIDTH = 130, 200


def channels(*items):
    """drawn and recorded of (role, box) items, as match_channels gives them."""
    recorded = {tuple(box): (role, "U%d%s" % (k, role)) for k, (role, box) in enumerate(items)}
    return set(recorded), recorded


def at(x, y):
    return (x, y, x + LENGTH, y + WIDTH)


def nwell(*boxes):
    return kdb.Region([kdb.Box(*box) for box in boxes])


def rule(kind, well, *items):
    return well_rule("nokit_cell", *channels(*items), well, kind)


def per_um(distance):
    return "%.4f/um" % (1000 / distance)


# LIMIT, BOTH ORDERS, BOTH AXES

def pair_near_edges(axis, d_a, d_b):
    """A and B each d_a and d_b from the left (x) or bottom (y) edge of the well, far from the other edges."""
    if axis == "x":
        return at(d_a, 8000), at(d_b, 12000)
    return (8000, d_a, 8000 + WIDTH, d_a + LENGTH), (12000, d_b, 12000 + WIDTH, d_b + LENGTH)


# 2 |1/1000 - 1/1010| / (1/1000 + 1/1010) = 2 * 10 / 2010 = 0.995 %, and with 1011 nm 22 / 2011 = 1.094 %
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("d_a, d_b, found", [
    (1000, 1010, None),
    (1010, 1000, None),
    (1000, 1011, "A is 1.0000/um and of B 0.9891/um, 1.0940 % apart"),
    (1011, 1000, "A is 0.9891/um and of B 1.0000/um, 1.0940 % apart"),
])
def test_limit_in_both_orders(axis, d_a, d_b, found):
    a, b = pair_near_edges(axis, d_a, d_b)
    report = rule("p", nwell(WELL), ("A", a), ("B", b))
    assert report.means[axis] == {"A": Fraction(1, d_a), "B": Fraction(1, d_b)}
    other = "y" if axis == "x" else "x"
    assert report.means[other] == {"A": 0, "B": 0}
    if found is None:
        assert report.findings == []
    else:
        assert report.findings == ["well proximity: the mean 1/d%s to the nearest NWell edge in %s of %s relative "
                                   "to their mean, over the 1 %% limit" % (axis, axis, found)]


def test_reach_and_limit():
    assert rules.WELL_REACH == 5000
    assert wells.LIMIT is edges.LIMIT and edges.LIMIT == Fraction(1, 100)


# REACH

@pytest.mark.parametrize("distance, seen", [(4995, True), (5000, True), (5005, False)])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_reach(distance, seen, kind):
    # B stands far from every edge, A distance from the left edge of the well (p) or the right edge of an NWell (n)
    if kind == "p":
        well = nwell(WELL)
        a = at(distance, 8000)
    else:
        well = nwell((-20000, 0, 0, 20000))
        a = at(distance, 8000)
    b = at(40000, 8000)
    report = rule(kind, well, ("A", a), ("B", b))
    if seen:
        assert report.means["x"] == {"A": Fraction(1, distance), "B": 0}
        assert report.findings == ["well proximity: the mean 1/dx to the nearest NWell edge in x of A is %s and of B "
                                   "0.0000/um, 200.0000 %% apart relative to their mean, over the 1 %% limit"
                                   % per_um(distance)]
    else:
        assert report.means["x"] == {"A": 0, "B": 0}
        assert report.differences["x"] == 0 and report.findings == []


def test_nearer_of_the_two_sides():
    # A: 3000 left, 3100 right; B: 3100 left, 3000 right, so dx is 3000 for both
    well = nwell((0, 0, 6230, 20000), (20000, 0, 26230, 20000))
    report = rule("p", well, ("A", at(3000, 8000)), ("B", at(23100, 8000)))
    assert [c.dx for c in report.channels] == [3000, 3000]
    assert report.findings == []


def test_mean_over_the_channels_of_a_device():
    # A: one channel at 2000 nm and one out of reach, mean 1/4000; B: both at 4000 nm
    well = nwell(WELL)
    report = rule("p", well, ("A", at(2000, 8000)), ("A", at(50000, 8000)), ("B", at(4000, 9000)),
                  ("B", (8000, 4000, 8000 + LENGTH, 4000 + WIDTH)))
    assert report.means["x"] == {"A": Fraction(1, 4000), "B": Fraction(1, 8000)}
    assert report.means["y"] == {"A": 0, "B": Fraction(1, 8000)}
    assert len(report.findings) == 2


def test_dummies_are_not_counted():
    report = rule("p", nwell(WELL), ("A", at(30000, 8000)), ("B", at(40000, 8000)), ("dummy", at(500, 8000)))
    assert [c.role for c in report.channels] == ["A", "B"]
    assert report.findings == []


# THE WELL THAT HOLDS THE CHANNEL

def test_hole_in_the_well_is_an_edge():
    # the hole stands 1000 nm right of B and covers its whole band
    well = nwell(WELL) - nwell((24130 + 1000, 7000, 26000, 10000))
    report = rule("p", well, ("A", at(14000, 8000)), ("B", at(24000, 8000)))
    assert report.means["x"] == {"A": 0, "B": Fraction(1, 1000)}
    assert report.findings[0].startswith("well proximity: the mean 1/dx to the nearest NWell edge in x of A is "
                                         "0.0000/um and of B 1.0000/um, 200.0000 % apart")


def test_notch_into_part_of_the_band_is_an_edge():
    # a notch from above that leaves the top 50 nm of the band uncovered, 2000 nm right of B and 12000 nm right of A
    well = nwell(WELL) - nwell((26130, 8000 + WIDTH - 50, 27000, 20000))
    report = rule("p", well, ("A", at(14000, 8000)), ("B", at(24000, 8000)))
    assert [c.dx for c in report.channels] == [12000, 2000]


def test_other_well_is_not_the_edge_of_a_p_channel():
    # a second NWell beside the one that holds the channels is seen at the gap, not at its own far edge
    well = nwell((0, 0, 30000, 20000), (30500, 0, 60000, 20000))
    report = rule("p", well, ("A", at(20000, 8000)), ("B", at(26000, 8000)))
    assert [c.dx for c in report.channels] == [10000 - LENGTH, 4000 - LENGTH]


# NMOS

def test_nmos_without_nwell_passes():
    report = rule("n", kdb.Region(), ("A", at(0, 0)), ("B", at(1000, 0)))
    assert [(c.dx, c.dy) for c in report.channels] == [(None, None), (None, None)]
    assert report.means == {"x": {"A": 0, "B": 0}, "y": {"A": 0, "B": 0}}
    assert report.findings == []


def test_nmos_sees_an_nwell_that_one_device_is_near():
    # an NWell 1000 nm above B only, which enters B's x band and not A's
    report = rule("n", nwell((9000, 1200, 9500, 3000)), ("A", at(0, 0)), ("B", at(9000, 0)))
    assert report.means["y"] == {"A": 0, "B": Fraction(1, 1000)}
    assert report.findings == ["well proximity: the mean 1/dy to the nearest NWell edge in y of A is 0.0000/um and "
                               "of B 1.0000/um, 200.0000 % apart relative to their mean, over the 1 % limit"]


def test_nmos_sees_an_nwell_that_enters_part_of_its_band():
    # the NWell covers the top 10 nm of the band, 870 nm right of A and 7500 nm left of B
    report = rule("n", nwell((1000, 190, 1500, 3000)), ("A", at(0, 0)), ("B", at(9000, 0)))
    assert [c.dx for c in report.channels] == [1000 - LENGTH, 9000 - 1500]


# CANNOT BE JUDGED

def test_pmos_channel_outside_the_well_cannot_be_judged():
    with pytest.raises(WellCheckError, match=r"channel \[200000, 8000, 200130, 8200\] of a PMOS device is not "
                                             r"covered by NWell"):
        rule("p", nwell(WELL), ("A", at(10000, 8000)), ("B", at(200000, 8000)))


def test_pmos_without_nwell_cannot_be_judged():
    with pytest.raises(WellCheckError, match="of a PMOS device is not covered by NWell"):
        rule("p", kdb.Region(), ("A", at(10000, 8000)), ("B", at(20000, 8000)))


def test_pmos_channel_half_in_the_well_cannot_be_judged():
    with pytest.raises(WellCheckError, match="not covered by NWell"):
        rule("p", nwell(WELL), ("A", at(10000, 8000)), ("B", at(-60, 8000)))


def test_nmos_channel_in_nwell_cannot_be_judged():
    with pytest.raises(WellCheckError, match="of an NMOS device lies in NWell"):
        rule("n", nwell((900, -500, 5000, 500)), ("A", at(0, 0)), ("B", at(1000, 0)))


def test_edge_at_the_channel_cannot_be_judged():
    with pytest.raises(WellCheckError, match="touches an NWell edge along x"):
        rule("p", nwell(WELL), ("A", at(0, 8000)), ("B", at(40000, 8000)))


def test_no_measured_channel_is_a_finding():
    report = rule("p", nwell(WELL), ("A", at(30000, 8000)), ("dummy", at(40000, 8000)))
    assert report.findings == ["well proximity: device B has no measured channel, so the well rule cannot be decided"]
    report = rule("n", kdb.Region(), ("dummy", at(0, 0)))
    assert report.findings == ["well proximity: devices A and B have no measured channel, so the well rule cannot "
                               "be decided"]


def test_pmos_case_without_nwell_is_not_judged(tmp_path):
    with pytest.raises(CheckError, match="of a PMOS device is not covered by NWell"):
        check_layout(load_case("clean_islands", tmp_path, drop=("NWell",)))


def test_nmos_case_without_nwell_passes(tmp_path):
    assert check_layout(load_case("clean_row", tmp_path, drop=("NWell",))).findings == []


# THE HOLE CASE

def test_hole_case(tmp_path):
    # Each B unit has one channel 3260 nm from the hole and one at 5640 nm, out of reach: (1/3260) / 2 a channel.
    path = load_case("well_hole", tmp_path)
    record = json.loads(path.read_text())
    layout, cell = read_cell(tmp_path / record["files"]["gds"], record["cell"])
    recorded = {tuple(box): (unit["role"], unit["name"]) for unit in record["units"] for box in unit["gates"]}
    report = well_rule(record["cell"], set(recorded), recorded, region(layout, cell, "NWell"), "p")
    assert sorted(c.dx for c in report.channels if c.role == "B") == [3260, 3260, 5640, 5640]
    assert report.means["x"] == {"A": 0, "B": Fraction(1, 6520)}
    assert report.means["y"]["A"] == report.means["y"]["B"] == Fraction(1, 1980)


# DRAWN CELLS

WIDENED = [
    ("diff_pair", dict(dev="sg13_lv_pmos", w="2u", l="0.13u", nf=4, order="ABBA", dummies=1, ring="ntap")),
    ("diff_pair", dict(dev="sg13_lv_pmos", w="2u", l="0.13u", nf=4, order="ABBA", dummies=1, ring="none")),
    ("mirror", dict(dev="sg13_lv_pmos", w="0.8u", l="0.13u", ratio="1:3", order="ABAB", dummies=2, ring="ntap")),
    ("mirror", dict(dev="sg13_lv_pmos", w="0.8u", l="0.13u", ratio="1:8", order="ABAB", dummies=2, ring="ntap")),
    ("diff_pair", dict(dev="sg13_lv_pmos", w="4.8u", l="0.13u", nf=12, order="ABBA", dummies=1, ring="ntap", rows=2)),
]


def side_distances(path, record):
    """Nearest active channel to the left and right side edges of the NWell, and the NWell's y extent."""
    layout, cell = read_cell(path, record["cell"])
    well = region(layout, cell, "NWell").bbox()
    boxes = [box for unit in record["units"] if unit["role"] != "dummy" for box in unit["gates"]]
    return (min(box[0] for box in boxes) - well.left, well.right - max(box[2] for box in boxes),
            (well.bottom, well.top))


@pytest.fixture(scope="module")
def widened(g, tmp_path_factory):
    """The cells above drawn as they are and as they were drawn before the rule, without widening."""
    folder = tmp_path_factory.mktemp("widened")
    cells = []
    for call, request in WIDENED:
        result = getattr(prim, call)(g, out=folder / "now", **request)
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(rules, "WELL_REACH", 0)
            before = getattr(prim, call)(g, out=folder / "before", **request)
        cells.append((result, before))
    return folder, cells


def test_widened_cells_see_no_side_edge(widened):
    _, cells = widened
    for result, before in cells:
        left, right, rows = side_distances(result["files"][0], result["record"])
        old_left, old_right, old_rows = side_distances(before["files"][0], before["record"])
        assert min(old_left, old_right) <= 5000, result["cell"]
        assert min(left, right) == 5005 and max(left, right) >= 5005, (result["cell"], left, right)
        assert left - old_left == right - old_right, result["cell"]
        assert rows == old_rows, result["cell"]
        assert check_layout(result["files"][2]).findings == [], result["cell"]


def test_unwidened_cells_fail_the_rule(widened):
    _, cells = widened
    failing = [before["cell"] for _, before in cells
               if any(f.startswith("well proximity: the mean 1/dx") for f in check_layout(before["files"][2]).findings)]
    assert failing == [before["cell"] for _, before in cells if before["record"]["style"] == "islands"]


def test_widened_cells_pass_drc_and_lvs(widened):
    folder, cells = widened
    config = signoff_config(folder, "widened", [result["cell"] for result, _ in cells], "now")
    run = subprocess.run(["signoff", "run", config, "--only", "drc,lvs"], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    for check in ("lvs", "drc"):
        assert re.search(r"^PASS +%s +5 of 5 items passed" % check, run.stdout, re.M), run.stdout
    assert run.stdout.splitlines()[-1].startswith("SIGNOFF PARTIAL")
