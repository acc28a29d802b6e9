import json
import subprocess
from pathlib import Path

import pytest

from kelpair import grid, prim
from kelpair.check import check_layout
from kelpair.prim import diffpair

import klayout.db as kdb

from conftest import gate_stripes, kelpair_command, read_layer, shapes_by_layer

SPEC_COMMAND = ["prim", "diffpair", "--dev", "sg13_lv_pmos", "--w", "8u", "--l", "2u", "--nf", "4",
                "--order", "ABBA", "--dummies", "2", "--ring", "ntap", "-o", "build/dp"]


def record_of(result):
    return json.loads(result["files"][2].read_text())


def test_spec_command_writes_three_files(tmp_path):
    run = subprocess.run(kelpair_command() + SPEC_COMMAND, cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    written = sorted(p.name for p in (tmp_path / "build" / "dp").iterdir())
    assert len(written) == 3
    stem = written[0].rsplit(".", 1)[0]
    assert written == sorted([stem + ".gds", stem + ".json", stem + ".spice"])


def test_spec_python_call(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    g = grid.sg13g2()
    result = prim.diff_pair(g, w=8e-6, order='ABBA')

    # cell name and files from the defaults
    cell = "dp_nlv_w8u_l2u_nf4_abba_d2_ptap"
    assert result["cell"] == cell
    assert result["files"] == [Path("build/dp") / (cell + ext) for ext in (".gds", ".spice", ".json")]
    assert sorted(p.name for p in (tmp_path / "build" / "dp").iterdir()) == \
        [cell + ext for ext in (".gds", ".json", ".spice")]

    record = record_of(result)
    assert record["kind"] == "diff_pair"
    assert record["cell"] == cell
    assert record["request"] == {"dev": "sg13_lv_nmos", "w": 8e-6, "l": 2e-6, "nf": 4, "order": "ABBA",
                                 "dummies": 2, "ring": "ptap"}
    assert {key: record["device"][key] for key in ("dev", "w_nm", "l_nm", "nf", "finger_w_nm")} == \
        {"dev": "sg13_lv_nmos", "w_nm": 8000, "l_nm": 2000, "nf": 4, "finger_w_nm": 2000}
    assert record["order"] == "ABBA"
    assert record["ring"]["kind"] == "ptap"
    assert record["files"] == {"gds": cell + ".gds", "spice": cell + ".spice"}
    netlist = result["files"][1].read_text().splitlines()
    assert "XMA DA GA S B sg13_lv_nmos w=8u l=2u ng=4" in netlist
    assert "XMB DB GB S B sg13_lv_nmos w=8u l=2u ng=4" in netlist

    report = check_layout(result["files"][2])
    assert (report.cell, report.findings) == (cell, [])
    # islands at two units a device: 4 + 4 active, one dummy at each end of 4 islands, 2 at each row end
    assert [channel.role for channel in report.channels].count("dummy") == 4 * 2 + 2 * 2
    assert len(report.channels) == 4 + 4 + 4 * 2 + 2 * 2
    assert report.centroids["A"] == report.centroids["B"]


def test_record_agrees_with_gds(tmp_path, g):
    result = prim.diff_pair(g, dev="sg13_lv_nmos", w="40u", l="4u", nf=8, order="ABBA", dummies=2,
                            ring="ptap", out=tmp_path)
    record = record_of(result)
    recorded = sorted(box for unit in record["units"] for box in unit["gates"])
    drawn = gate_stripes(result["files"][0])
    assert len(drawn) == 8 + 8 + 2 * 2
    assert drawn == recorded
    roles = [unit["role"] for unit in record["units"]]
    assert roles.count("dummy") == 2
    assert "".join(role for role in roles if role != "dummy") == record["order"] == "ABBABAAB"
    assert record["style"] == "row"


@pytest.mark.parametrize("order", ["ABBA", "ABAB"])
@pytest.mark.parametrize("nf", [4, 8, 12])
def test_centroids_coincide(tmp_path, g, order, nf):
    result = prim.diff_pair(g, dev="sg13_lv_nmos", w="%du" % nf, l="1u", nf=nf, order=order, dummies=1,
                            ring="ptap", out=tmp_path)
    record = record_of(result)
    drawn = gate_stripes(result["files"][0])
    centroid = {}
    for role in ("A", "B"):
        boxes = [box for unit in record["units"] if unit["role"] == role for box in unit["gates"]]
        assert all(box in drawn for box in boxes)
        area = sum((b[2] - b[0]) * (b[3] - b[1]) for b in boxes)
        centroid[role] = [sum((b[0] + b[2]) / 2 * (b[2] - b[0]) * (b[3] - b[1]) for b in boxes) / area,
                          sum((b[1] + b[3]) / 2 * (b[2] - b[0]) * (b[3] - b[1]) for b in boxes) / area]
    assert centroid["A"] == pytest.approx(centroid["B"], abs=0.5)


ORDERS = [(4, "ABBA", "ABBA", "islands"), (4, "ABAB", "ABBA", "islands"),
          (8, "ABBA", "ABBABAAB", "row"), (8, "ABAB", "ABBABAAB", "row"),
          (12, "ABBA", "ABBAABBAABBA", "islands"), (12, "ABAB", "ABABABBABABA", "islands"),
          (16, "ABBA", "ABBAABBABAABBAAB", "row"), (16, "ABAB", "ABABBABABABAABAB", "row")]


@pytest.mark.parametrize("nf,order,drawn,style", ORDERS)
def test_drawn_order_and_style(g, tmp_path, nf, order, drawn, style):
    record = record_of(prim.diff_pair(g, w="%du" % nf, l="1u", nf=nf, order=order, out=tmp_path))
    assert (record["order"], record["style"]) == (drawn, style)


@pytest.mark.parametrize("nf", range(4, 49, 4))
@pytest.mark.parametrize("order", ["ABBA", "ABAB"])
def test_arrangement_is_common_centroid(nf, order):
    sequence, style = diffpair.arrangement(order, nf)
    assert sequence.count("A") == sequence.count("B") == nf // 2
    position = {role: [k for k, r in enumerate(sequence) if r == role] for role in "AB"}
    assert sum(position["A"]) == sum(position["B"])
    if style == "row":
        assert sequence[::-1] == [diffpair.SWAP[role] for role in sequence]
    assert style == ("row" if nf % 8 == 0 else "islands")


def read_boxes(path, layer, datatype=0):
    return sorted([p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top]
                  for p in read_layer(path, layer, datatype).each())


@pytest.mark.parametrize("nf,dev", [(8, "sg13_lv_nmos"), (16, "sg13_lv_pmos"), (4, "sg13_lv_pmos"), (12, "sg13_lv_nmos")])
def test_every_active_finger_has_poly_on_both_sides_at_the_pitch(g, tmp_path, nf, dev):
    result = prim.diff_pair(g, dev=dev, w="%du" % nf, l="0.5u", nf=nf, dummies=1, ring="none", out=tmp_path)
    record = record_of(result)
    pitch = record["device"]["gate_pitch_nm"]
    channels = gate_stripes(result["files"][0])
    starts = {box[0] for box in channels}
    active = [box for unit in record["units"] if unit["role"] != "dummy" for box in unit["gates"]]
    assert all(box[0] - pitch in starts and box[0] + pitch in starts for box in active)
    # each active channel shares its diffusion with both neighbours
    diffusion = read_layer(result["files"][0], 1)
    for box in active:
        span = kdb.Region(kdb.Box(box[0] - pitch, box[1], box[2] + pitch, box[3]))
        assert (span - diffusion).is_empty()


def test_islands_are_alike(g, tmp_path):
    result = prim.diff_pair(g, dev="sg13_lv_pmos", w="8u", l="2u", nf=4, ring="ntap", out=tmp_path)
    record = record_of(result)
    channels = gate_stripes(result["files"][0])
    islands = [p.bbox() for p in read_layer(result["files"][0], 1).each()
               if p.holes() == 0 and any(p.bbox().contains(kdb.Point(box[0], box[1])) for box in channels)]
    assert len(islands) == 4 + 2
    shapes = set()
    for unit in (u for u in record["units"] if u["role"] != "dummy"):
        (island,) = [i for i in islands if i.left < unit["gates"][0][0] < i.right]
        shapes.add((island.width(), tuple(box[0] - island.left for box in unit["gates"])))
    assert len(shapes) == 1


def test_straps_and_plates(g, tmp_path):
    result = prim.diff_pair(g, dev="sg13_lv_nmos", w="40u", l="4u", nf=8, out=tmp_path)
    pins = record_of(result)["pins"]
    assert pins["GA"]["layer"] == pins["GB"]["layer"] == "Metal2"
    assert [p[0] for p in pins["GA"]["box"]] == [p[0] for p in pins["GB"]["box"]]
    assert pins["S"]["layer"] == "Metal5"
    plate = pins["S"]["box"]
    for layer in (30, 50, 67):
        (box,) = read_boxes(result["files"][0], layer)
        assert box == [plate[0][0], plate[0][1], plate[1][0], plate[1][1]]
    straps = [b for b in read_boxes(result["files"][0], 10) if b[3] - b[1] == 300]
    assert len(straps) == 2 and straps[0][0::2] == straps[1][0::2] == [plate[0][0], plate[1][0]]


@pytest.mark.parametrize("dev,implant", [("sg13_lv_nmos", 14), ("sg13_lv_pmos", 31)])
def test_ring_none_still_ties_the_body(g, tmp_path, dev, implant):
    result = prim.diff_pair(g, dev=dev, w="8u", l="2u", nf=4, dummies=2, ring="none", out=tmp_path)
    record = record_of(result)
    body = kdb.Box(*[v for point in record["pins"]["B"]["box"] for v in point])
    ties = read_layer(result["files"][0], 1) & kdb.Region(body)
    assert not ties.is_empty()
    assert (ties - read_layer(result["files"][0], implant)).is_empty()
    assert record["ring"]["sides"] == "Metal1"
    netlist = result["files"][1].read_text()
    assert ".subckt %s DA DB GA GB S B" % record["cell"] in netlist


def test_one_implant_over_the_islands(g, tmp_path):
    result = prim.diff_pair(g, dev="sg13_lv_pmos", w="4u", l="0.6u", nf=4, dummies=2, ring="ntap", out=tmp_path)
    assert read_layer(result["files"][0], 14).count() == 1 + 0
    channels = gate_stripes(result["files"][0])
    implant = read_layer(result["files"][0], 14)
    assert all((kdb.Region(kdb.Box(*box)) - implant).is_empty() for box in channels)


def test_names_encode_every_parameter(g):
    base = dict(dev="sg13_lv_nmos", w_nm=8000, l_nm=2000, nf=4, order="ABBA", dummies=2, ring="ptap")
    names = {diffpair.cell_name(**base)}
    for key, value in (("dev", "sg13_lv_pmos"), ("w_nm", 8010), ("l_nm", 2010), ("nf", 8), ("order", "ABAB"),
                       ("dummies", 1), ("ring", "none")):
        names.add(diffpair.cell_name(**dict(base, **{key: value})))
    assert len(names) == 8


def test_two_requests_two_files(g, tmp_path):
    first = prim.diff_pair(g, w="8u", l="2u", nf=4, out=tmp_path)
    second = prim.diff_pair(g, w="8u", l="2u", nf=8, out=tmp_path)
    assert first["cell"] != second["cell"]
    assert len(list(tmp_path.iterdir())) == 6


def test_cli_and_python_draw_the_same(tmp_path, g):
    run = subprocess.run(kelpair_command() + SPEC_COMMAND[:-1] + [str(tmp_path / "cli")], capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr
    result = prim.diff_pair(g, dev="sg13_lv_pmos", w=8e-6, l=2e-6, nf=4, order="ABBA", dummies=2, ring="ntap",
                            out=tmp_path / "py")
    cli_gds = tmp_path / "cli" / result["files"][0].name
    assert shapes_by_layer(cli_gds) == shapes_by_layer(result["files"][0])
    assert (tmp_path / "cli" / result["files"][1].name).read_text() == result["files"][1].read_text()


def test_ring_and_netlist(tmp_path, g):
    result = prim.diff_pair(g, dev="sg13_lv_pmos", w="8u", l="2u", nf=4, dummies=2, ring="ntap", out=tmp_path)
    record = record_of(result)
    assert record["ring"]["kind"] == "ntap"
    outer, inner = record["ring"]["outline"], record["ring"]["inner"]
    assert outer[0][0] < inner[0][0] and outer[1][1] > inner[1][1]
    netlist = result["files"][1].read_text()
    assert ".subckt %s DA DB GA GB S B" % record["cell"] in netlist
    assert netlist.count("sg13_lv_pmos w=8u l=2u ng=4") == 2


def test_drawn_sizes_match_the_request(tmp_path, g):
    result = prim.diff_pair(g, dev="sg13_lv_nmos", w="40u", l="4u", nf=8, out=tmp_path)
    record = record_of(result)
    for role in ("A", "B"):
        boxes = [box for unit in record["units"] if unit["role"] == role for box in unit["gates"]]
        assert len(boxes) == 8
        assert sum(box[3] - box[1] for box in boxes) == 40000
        assert {box[2] - box[0] for box in boxes} == {4000}


@pytest.mark.parametrize("dev,w,l,nf,order,ring", [("sg13_lv_nmos", "40u", "4u", 8, "ABBA", "ptap"),
                                                   ("sg13_lv_nmos", "16u", "1u", 8, "ABAB", "none"),
                                                   ("sg13_lv_pmos", "4.8u", "0.13u", 16, "ABAB", "ntap"),
                                                   ("sg13_lv_pmos", "2.4u", "0.5u", 16, "ABBA", "none")])
def test_shared_row_is_alike_under_a_half_turn(g, tmp_path, dev, w, l, nf, order, ring):
    # a half turn swaps A and B in a complementary row, so every drawn layer must map onto itself
    result = prim.diff_pair(g, dev=dev, w=w, l=l, nf=nf, order=order, dummies=2, ring=ring, out=tmp_path)
    assert record_of(result)["style"] == "row"
    layout = kdb.Layout()
    layout.read(str(result["files"][0]))
    top = layout.top_cell()
    centre = top.bbox().center()
    turn = kdb.Trans(kdb.Trans.R180, kdb.Vector(2 * centre.x, 2 * centre.y))
    drawn = [index for index in layout.layer_indexes() if layout.get_info(index).datatype == 0]
    assert len(drawn) >= 12
    for index in drawn:
        shapes = kdb.Region(top.begin_shapes_rec(index)).merged()
        assert (shapes ^ shapes.transformed(turn)).is_empty(), layout.get_info(index)
