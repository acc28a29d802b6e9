import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import klayout.db as kdb
import numpy as np
import pytest

import pair
from conftest import ROOT, corner_header, corners
from kelpair import prim
from test_tech import kit_layers

LISTED = {
    "dp_plv_w8u_l2u_nf4_abba_d2_ntap": dict(dev="sg13_lv_pmos", w="8u", l="2u", nf=4, order="ABBA", dummies=2,
                                            ring="ntap"),
    "dp_nlv_w40u_l4u_nf8_abba_d2_ptap": dict(dev="sg13_lv_nmos", w="40u", l="4u", nf=8, order="ABBA", dummies=2,
                                             ring="ptap"),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]       # VIAS[k] joins METALS[k] and METALS[k + 1]
AC_HZ = 1e6
RESOLUTION_UV = 1e-3


def configuration():
    with open(ROOT / "signoff" / "ia.toml", "rb") as config:
        return tomllib.load(config)


def pair_benches():
    return [bench for bench in configuration().get("bench", []) if "benches/pair.py" in bench.get("command", "")]


# CASES
def draw(g, folder):
    gds = folder / "gds"
    for name, request in LISTED.items():
        result = prim.diff_pair(g, out=gds, **request)
        assert result["cell"] == name
    return gds


def extract(folder, cells):
    """Extract cells from folder/gds with rc, through a configuration of the folder's own."""
    lines = ['kind = "analog"', 'kit = "ihp-sg13g2"', ""]
    for corner in corners().values():
        lines += ["[[corner]]"] + ["%s = %s" % (key, json.dumps(value)) for key, value in corner.items()] + [""]
    lines += ["[library]", "cells = %s" % json.dumps(sorted(cells)), 'layout = "gds/{cell}.gds"',
              'schematic = "gds/{cell}.spice"', 'parasitics = "rc"', ""]
    (folder / "signoff").mkdir(exist_ok=True)
    (folder / "signoff" / "case.toml").write_text("\n".join(lines))
    run = subprocess.run(["signoff", "extract", "signoff/case.toml"] + sorted(cells), cwd=folder,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    netlists = {cell: folder / "build" / "extracted" / (cell + ".spice") for cell in cells}
    assert all(path.is_file() for path in netlists.values())
    return netlists


def cut_source_above_metal2(source, target):
    """Copy a cell without the shapes of net S on Via2 and above."""
    kit = kit_layers()
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)

    def region(name, purposes=("drawing", "pin")):
        found = kdb.Region()
        for purpose in purposes:
            if (name, purpose) in kit:
                found += kdb.Region(top.shapes(layout.layer(*kit[(name, purpose)])))
        return found.merged()

    metal = [region(name) for name in METALS]
    via = [region(name) for name in VIAS]

    # seed at the S labels, then follow the vias both ways
    net = [kdb.Region() for _ in METALS]
    for index, name in enumerate(METALS):
        for text in top.shapes(layout.layer(*kit[(name, "text")])).each():
            if text.is_text() and text.text.string == "S":
                spot = kdb.Region(kdb.Box(text.text.trans.disp.x - 1, text.text.trans.disp.y - 1,
                                          text.text.trans.disp.x + 1, text.text.trans.disp.y + 1))
                net[index] += metal[index].interacting(spot)
    assert any(not part.is_empty() for part in net), "no S label on any metal"
    assert all(part.is_empty() for part in net[2:]), "the S pin is above Metal2, so the cut case must be redrawn"
    size = -1
    while size != sum(part.count() for part in net):
        size = sum(part.count() for part in net)
        for index, cuts in enumerate(via):
            joined = cuts.interacting(net[index]) + cuts.interacting(net[index + 1])
            for side in (index, index + 1):
                net[side] = (net[side] + metal[side].interacting(joined)).merged()
    net_vias = [cuts.interacting(net[index]).interacting(net[index + 1]) for index, cuts in enumerate(via)]

    # remove the net above Metal2, layer by layer
    for names, parts in ((METALS[2:], net[2:]), (VIAS[1:], net_vias[1:])):
        for name, part in zip(names, parts):
            for purpose in ("drawing", "pin"):
                if (name, purpose) not in kit:
                    continue
                index = layout.layer(*kit[(name, purpose)])
                kept = kdb.Region(top.shapes(index)) - part
                top.shapes(index).clear()
                top.shapes(index).insert(kept)
    layout.write(str(target))


@pytest.fixture(scope="module")
def drawn(g, tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    gds = draw(g, folder)
    return {"gds": gds, "extracted": extract(folder, LISTED)}


@pytest.fixture(scope="module")
def cut(drawn, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cut")
    (folder / "gds").mkdir()
    for cell in LISTED:
        cut_source_above_metal2(drawn["gds"] / (cell + ".gds"), folder / "gds" / (cell + ".gds"))
        shutil.copy(drawn["gds"] / (cell + ".spice"), folder / "gds")
    return {"gds": folder / "gds", "extracted": extract(folder, LISTED)}


def run_folder(tmp_path, label):
    return pair.prepare(tmp_path / label)


def test_cut_removes_only_the_source_above_metal2(drawn, tmp_path):
    kit = kit_layers()
    cell_name = "dp_nlv_w40u_l4u_nf8_abba_d2_ptap"
    record = json.loads((drawn["gds"] / (cell_name + ".json")).read_text())
    source_y = sum(y for _, y in record["pins"]["S"]["box"]) // 2
    drain_y = sum(y for _, y in record["pins"]["DA"]["box"]) // 2
    layout = kdb.Layout()
    layout.read(str(drawn["gds"] / (cell_name + ".gds")))
    top = layout.top_cell()

    def shapes(name):
        return top.shapes(layout.layer(*kit[(name, "drawing")]))

    def count(gds, name):
        other = kdb.Layout()
        other.read(str(gds))
        return kdb.Region(other.top_cell().begin_shapes_rec(other.layer(*kit[(name, "drawing")]))).merged().count()

    # a strap on S through Metal3 up to Metal4, and a stub on DA that must stay
    shapes("Metal3").insert(kdb.Box(15000, source_y - 120, 80000, source_y + 120))
    for x in (20000, 75000):
        shapes("Via2").insert(kdb.Box(x - 95, source_y - 95, x + 95, source_y + 95))
    shapes("Via3").insert(kdb.Box(40000 - 95, source_y - 95, 40000 + 95, source_y + 95))
    shapes("Metal4").insert(kdb.Box(39000, source_y - 120, 41000, source_y + 120))
    shapes("Metal3").insert(kdb.Box(30000, drain_y - 120, 31000, drain_y + 120))
    shapes("Via2").insert(kdb.Box(30500 - 95, drain_y - 95, 30500 + 95, drain_y + 95))
    strapped = tmp_path / "strapped.gds"
    layout.write(str(strapped))

    cut_gds = tmp_path / "cut.gds"
    cut_source_above_metal2(strapped, cut_gds)
    assert [count(strapped, name) for name in ("Via2", "Metal3", "Via3", "Metal4")] == [3, 2, 1, 1]
    assert [count(cut_gds, name) for name in ("Via2", "Metal3", "Via3", "Metal4")] == [1, 1, 0, 0]
    for name in ("Metal1", "Via1", "Metal2"):
        assert count(cut_gds, name) == count(strapped, name)


# CONFIGURATION
def test_every_listed_pair_has_its_bench_and_rows():
    config = configuration()
    pairs = [cell for cell in config["library"]["cells"] if cell.startswith("dp_")]
    assert pairs
    benches = {bench["cell"]: bench for bench in pair_benches()}
    rc_cells = {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") == "rc"}
    rows = {}
    for row in config.get("spec", []):
        rows.setdefault((row.get("cell"), row["figure"].split(".")[-1]), []).append(row)
    for cell in pairs:
        assert cell in rc_cells, cell
        bench = benches[cell]
        assert bench["command"].split()[-1] == cell
        figures = {"vos_uv": (-0.5, 0.5), "cg_mismatch_pct": (None, 1), "cross_mismatch_pct": (None, 5)}
        for figure, (least, most) in figures.items():
            row, = rows[(cell, figure)]
            assert row["figure"] == "%s.%s" % (bench["name"], figure)
            assert row.get("min") == least and row["max"] == most
            assert row["about"] and row["unit"]
            assert "corners" not in row and "at" not in row


def test_listed_cases_are_the_listed_cells():
    assert set(LISTED) == {bench["cell"] for bench in pair_benches()}


# WHOLE BENCH
def test_bench_prints_every_figure(drawn, tmp_path):
    cell_name = "dp_nlv_w40u_l4u_nf8_abba_d2_ptap"
    netlist = drawn["extracted"][cell_name]
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(corner_header(tmp_path, "tt")),
               SIGNOFF_DIR=str(tmp_path / "run"))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "pair.py"), cell_name], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(figures) == list(pair.DIGITS)
    parsed = pair.capacitance_figures(pair.load_cell(netlist, cell_name))
    for name, value in parsed.items():
        assert float(figures[name]) == pytest.approx(value, abs=1e-3)
    assert math.isfinite(float(figures["vos_uv"]))


# RESOLUTION AND BIAS
@pytest.mark.parametrize("corner", ["tt", "ss", "ss_hot", "ff"])
def test_schematic_offset_is_below_the_resolution(drawn, tmp_path, corner):
    header = corner_header(tmp_path, corner)
    for cell_name in LISTED:
        netlist = drawn["gds"] / (cell_name + ".spice")
        cell = pair.load_cell(netlist, cell_name)
        vos = pair.offset(run_folder(tmp_path, cell_name), header, netlist, cell, pair.polarity(cell))
        assert abs(vos) * 1e6 < RESOLUTION_UV, "%s at %s: %.3g uV" % (cell_name, corner, vos * 1e6)


def test_tighter_tolerances_move_the_offset_by_less_than_the_resolution(cut, tmp_path, monkeypatch):
    header = corner_header(tmp_path, "ss_hot")
    for cell_name, netlist in cut["extracted"].items():
        cell = pair.load_cell(netlist, cell_name)
        kind = pair.polarity(cell)
        product = pair.offset(run_folder(tmp_path, cell_name + "_product"), header, netlist, cell, kind)
        with monkeypatch.context() as patch:
            patch.setattr(pair, "OPTIONS", "reltol=1e-8 abstol=1e-14 vntol=1e-11")
            tight = pair.offset(run_folder(tmp_path, cell_name + "_tight"), header, netlist, cell, kind)
        assert abs(product - tight) * 1e6 < RESOLUTION_UV
        assert abs(product) * 1e6 > 100 * RESOLUTION_UV


def operating_point(folder, header, netlist, cell, quantities):
    """Sums of PSP operating-point values over the devices on GA and GB, at zero gate difference."""
    kind = pair.polarity(cell)
    active = [device for device in cell["devices"] if pair.net_of(device["nodes"][1]) in ("GA", "GB")]
    lines = ["pair operating point"] + pair.circuit(header, netlist, cell, kind)
    lines += [".control", "set numdgt=15", "op"]
    for quantity in quantities:
        terms = ["@n.xdut.%s.n%s[%s]" % (device["name"].lower(), device["model"], quantity) for device in active]
        lines.append("let %s = %s" % (quantity, " + ".join(terms)))
    lines += ["print %s" % " ".join(quantities), ".endc", ".end", ""]
    deck = folder / "operating_point.sp"
    deck.write_text("\n".join(lines))
    values = pair.run_ngspice(deck)
    return {quantity: pair.printed(values, quantity, deck) / len(active) for quantity in quantities}


@pytest.mark.parametrize("corner", ["tt", "ss", "ss_hot", "ff"])
def test_bench_keeps_both_devices_saturated(drawn, tmp_path, corner):
    header = corner_header(tmp_path, corner)
    for cell_name in LISTED:
        netlist = drawn["gds"] / (cell_name + ".spice")
        cell = pair.load_cell(netlist, cell_name)
        for device in cell["devices"]:
            point = operating_point(run_folder(tmp_path, cell_name), header, netlist,
                                    dict(cell, devices=[device]), ["vds", "vdss"])
            assert abs(point["vds"]) - abs(point["vdss"]) > 0.2, "%s %s at %s" % (cell_name, device["name"], corner)


# OFFSET AGAINST A NODAL SOLVE
def source_network(cell, kind):
    """Mean source voltage of A's fingers minus B's, from the resistors among the S pieces, in V."""
    fingers = []
    for device in cell["devices"]:
        drain, gate, source, _ = device["nodes"]
        if pair.net_of(gate) not in ("GA", "GB"):
            continue
        ends = [node for node in (drain, source) if pair.net_of(node) == "S"]
        assert len(ends) == 1, device
        fingers.append((pair.net_of(gate), ends[0]))
    pieces = sorted({node for a, b, _ in cell["resistors"] for node in (a, b) if pair.net_of(node) == "S"} | {"S"})
    index = {piece: number for number, piece in enumerate(pieces)}
    conductance = np.zeros((len(pieces), len(pieces)))
    for a, b, ohms in cell["resistors"]:
        nets = {pair.net_of(a), pair.net_of(b)}
        if "S" not in nets:
            continue
        assert nets == {"S"}, (a, b)
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms

    # NMOS fingers push their current into the network and the tail draws it out at the port; PMOS the reverse
    sign = 1.0 if kind == "n" else -1.0
    injected = np.zeros(len(pieces))
    for _, node in fingers:
        injected[index[node]] += sign * pair.TAIL / len(fingers)
    injected[index["S"]] -= sign * pair.TAIL
    inner = [number for piece, number in index.items() if piece != "S"]
    voltage = np.zeros(len(pieces))
    voltage[inner] = np.linalg.solve(conductance[np.ix_(inner, inner)], injected[inner])
    mean = {role: np.mean([voltage[index[node]] for gate, node in fingers if gate == role]) for role in ("GA", "GB")}
    return mean["GA"] - mean["GB"]


def shorted(netlist, net, target):
    """A copy of an extracted netlist with every piece of net joined and its resistors left out."""
    lines = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Rr" and all(pair.net_of(node) == net for node in words[1:3]):
            continue
        lines.append(re.sub(r"\b%s__\w+" % net, net, line))
    target.write_text("\n".join(lines) + "\n")
    return target


@pytest.mark.parametrize("cell_name", sorted(LISTED))
def test_offset_follows_the_source_network(cut, tmp_path, cell_name):
    header = corner_header(tmp_path, "tt")
    netlist = cut["extracted"][cell_name]
    cell = pair.load_cell(netlist, cell_name)
    kind = pair.polarity(cell)
    vos = pair.offset(run_folder(tmp_path, "offset"), header, netlist, cell, kind)
    assert abs(vos) * 1e6 > 1.0, "the cut case shows only %.3g uV, so it no longer tests the comparison" % (vos * 1e6)

    # A rise of a finger's source lowers Vgs and, with the drains held, Vds and Vbs too
    point = operating_point(run_folder(tmp_path, "factor"), header, netlist, cell, ["gm", "gmb", "gds"])
    weight = (point["gm"] + point["gmb"] + point["gds"]) / point["gm"]
    predicted = weight * source_network(cell, kind)
    assert vos == pytest.approx(predicted, rel=0.2), "bench %.3f uV, nodal solve %.3f uV" % (vos * 1e6,
                                                                                          predicted * 1e6)

    joined = shorted(netlist, "S", tmp_path / "joined.spice")
    residual = pair.offset(run_folder(tmp_path, "joined"), header, joined, pair.load_cell(joined, cell_name), kind)
    assert abs(residual) < 0.1 * abs(vos), "%.3f uV with S joined" % (residual * 1e6)


# CAPACITANCE AGAINST AN AC RUN
def input_capacitance(folder, header, netlist, cell, drive):
    """Capacitance into the driven gate and into each drain, with every other net held, in F."""
    kind = pair.polarity(cell)
    source = {"GA": "vpos", "GB": "vneg"}[drive]
    lines = ["pair ac capacitance"]
    for line in pair.circuit(header, netlist, cell, kind):
        lines.append(line + " ac 1" if line.startswith(source + " ") else line)

    # S is held by a capacitor that carries the tail's DC; at 1 MHz it moves the drains by under 1 ppm
    lines += ["chold s 0 1", ".control", "set numdgt=15", "ac lin 1 %g %g" % (AC_HZ, AC_HZ)]
    for name, branch in (("cgate", source), ("cda", "vda"), ("cdb", "vdb")):
        lines.append("let %s = abs(imag(i(%s))) / (2 * pi * %g)" % (name, branch, AC_HZ))
    lines += ["print cgate cda cdb", ".endc", ".end", ""]
    deck = folder / ("ac_%s.sp" % drive)
    deck.write_text("\n".join(lines))
    values = pair.run_ngspice(deck)
    return {name: pair.printed(values, name, deck) for name in ("cgate", "cda", "cdb")}


@pytest.mark.parametrize("cell_name", sorted(LISTED))
def test_parsed_capacitance_matches_an_ac_run(drawn, tmp_path, cell_name):
    header = corner_header(tmp_path, "tt")
    netlist = drawn["extracted"][cell_name]
    cell = pair.load_cell(netlist, cell_name)
    figures = pair.capacitance_figures(cell)

    # The schematic cannot be the reference: the kit's model takes pre_layout=0 on extracted devices and
    # divides the finger fringe by ng, which moves the NMOS pair's gate capacitance by about 14 fF.
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in netlist.read_text().splitlines() if not line.startswith("C")) + "\n")
    bare_cell = pair.load_cell(bare, cell_name)

    measured = {}
    for drive, drain in (("GA", "cdb"), ("GB", "cda")):
        wired = input_capacitance(run_folder(tmp_path, "wired"), header, netlist, cell, drive)
        plain = input_capacitance(run_folder(tmp_path, "plain"), header, bare, bare_cell, drive)
        measured["c%s_ff" % drive.lower()] = (wired["cgate"] - plain["cgate"]) * 1e15
        measured["c%s%s_ff" % (drain[1:], drive.lower())] = (wired[drain] - plain[drain]) * 1e15
    for name, value in measured.items():
        assert figures[name] > 0
        assert value == pytest.approx(figures[name], rel=0.05), "%s: parsed %.4f fF, ac %.4f fF" % (
            name, figures[name], value)
    assert math.isclose(pair.mismatch_pct(measured["cga_ff"], measured["cgb_ff"]), figures["cg_mismatch_pct"],
                        rel_tol=0.05)
