import json
import subprocess

import pytest

from kelpair import grid, prim
from kelpair.prim import diffpair

from conftest import gate_stripes, kelpair_command, shapes_by_layer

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
    assert all(path.exists() for path in result["files"])
    assert result["record"]["request"]["order"] == "ABBA"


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
    assert "".join(role for role in roles if role != "dummy") == record["order"] == "ABBAABBA"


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


def test_orders_differ_beyond_two_units(g, tmp_path):
    abba = record_of(prim.diff_pair(g, w="8u", l="1u", nf=8, order="ABBA", out=tmp_path))
    abab = record_of(prim.diff_pair(g, w="8u", l="1u", nf=8, order="ABAB", out=tmp_path))
    assert abba["order"] == "ABBAABBA"
    assert abab["order"] == "ABABBABA"
    assert abba["cell"] != abab["cell"]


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


def test_dummies_tied_to_body_in_netlist_and_ring_closed(tmp_path, g):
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
