import json
import shutil

import klayout.db as kdb
import pytest

from kelpair import prim
from kelpair.check import check_layout
from kelpair.check.latchup import latchup_findings, regions
from kelpair.tech.layers import gds


def box(*coords):
    return kdb.Region(kdb.Box(*coords))


def cell_layers(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {name: kdb.Region(top.begin_shapes_rec(layout.layer(*gds(name)))).merged()
            for name in ("Activ", "pSD", "NWell")}


# LIMIT

LU_NM = 20000   # LU.a and LU.b of the SG13G2 layout rules, written here and not taken from the module


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("gap, found", [(LU_NM, False), (LU_NM + 5, True), (LU_NM - 5, False)])
def test_distance_at_the_limit(kind, gap, found):
    tie = box(0, 0, 100000, 400)
    diffusion = box(1000, 400 + 1000, 99000, 400 + gap)
    findings = latchup_findings(diffusion, tie, kind)
    assert bool(findings) == found
    if found:
        assert findings[0].startswith("latch-up: %s+ diffusion farther than 20.0 um" % kind)


@pytest.mark.parametrize("near, far", [(19000, 25000), (25000, 19000)])
def test_the_nearest_of_two_ties_counts(near, far):
    diffusion = box(0, 0, 50000, 1000)
    below = box(0, -near - 400, 50000, -near)
    above = box(0, 1000 + far, 50000, 1000 + far + 400)
    assert latchup_findings(diffusion, below + above, "n") == []
    assert latchup_findings(diffusion, below if near > far else above, "n") != []


def test_a_part_of_a_long_diffusion_is_enough():
    # The kit's LU.b passes a diffusion that reaches a sized tie anywhere; this rule does not.
    tie = box(0, 0, 1000, 400)
    diffusion = box(0, 1000, 60000, 2000)
    assert latchup_findings(diffusion, tie, "n") != []


def test_missing_diffusion_or_tie_fails():
    assert latchup_findings(kdb.Region(), box(0, 0, 10, 10), "n") == \
        ["latch-up: the cell has no n+ diffusion to measure"]
    assert latchup_findings(box(0, 0, 10, 10), kdb.Region(), "p")[0].startswith("latch-up: the cell has no ntap tie")


# DRAWN ARRAYS

@pytest.fixture(scope="module")
def input_pair(g, tmp_path_factory):
    return prim.diff_pair(g, dev="sg13_lv_nmos", w="400u", l="4u", nf=40, order="ABBA", dummies=2, ring="ptap",
                          rows=4, out=tmp_path_factory.mktemp("lu"))


def test_input_pair_is_within_the_limit(input_pair):
    diffusion, ties = regions(cell_layers(input_pair["files"][0]), "n")
    assert latchup_findings(diffusion, ties, "n") == []
    # Farthest part by hand: row 1 starts at 11040 + 480 and its diffusion 520 above that, at 12040. The inner
    # tie row starts 760 above the top of row 1, at 2 * 11040 + 480 + 760 = 23320, so 11280 nm away.
    assert not (diffusion - ties.sized(11275, 11275, 0)).is_empty()
    assert (diffusion - ties.sized(11280, 11280, 0)).is_empty()


def test_input_pair_without_its_inner_tie_row_fails(input_pair):
    record = input_pair["record"]
    diffusion, ties = regions(cell_layers(input_pair["files"][0]), "n")
    for tie in record["ties"]:
        ties -= box(*tie["box"])
    findings = latchup_findings(diffusion, ties, "n")
    assert len(findings) == 1 and "farther than 20.0 um from every ptap" in findings[0]


def test_checker_reports_an_input_pair_without_its_inner_tie_row(input_pair, tmp_path):
    for path in input_pair["files"]:
        shutil.copy(path, tmp_path)
    gds_path = tmp_path / input_pair["files"][0].name
    layout = kdb.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()
    activ = layout.layer(*gds("Activ"))
    region = kdb.Region(top.shapes(activ))
    for tie in input_pair["record"]["ties"]:
        region -= box(*tie["box"])
    top.shapes(activ).clear()
    top.shapes(activ).insert(region)
    layout.write(str(gds_path))
    report = check_layout(tmp_path / input_pair["files"][2].name)
    assert any(line.startswith("latch-up: n+ diffusion farther than 20.0 um from every ptap") for line in
               report.findings), report.findings
    assert json.loads((tmp_path / input_pair["files"][2].name).read_text())["ties"]
