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
from conftest import ROOT, corner_header, signoff_config
from kelpair import prim
from test_tech import kit_layers

LISTED = {
    "dp_plv_w8u_l2u_nf4_abba_d2_ntap": dict(dev="sg13_lv_pmos", w="8u", l="2u", nf=4, order="ABBA", dummies=2,
                                            ring="ntap"),
    "dp_nlv_w40u_l4u_nf8_abba_d2_ptap": dict(dev="sg13_lv_nmos", w="40u", l="4u", nf=8, order="ABBA", dummies=2,
                                             ring="ptap"),
    "dp_nlv_w16u_l1u_nf8_abab_d1_none": dict(dev="sg13_lv_nmos", w="16u", l="1u", nf=8, order="ABAB", dummies=1,
                                             ring="none"),
    "dp_plv_w8u_l2u_nf4_abba_d2_none": dict(dev="sg13_lv_pmos", w="8u", l="2u", nf=4, order="ABBA", dummies=2,
                                            ring="none"),
    "dp_plv_w4u_l0p525u_nf4_abba_d2_ntap": dict(dev="sg13_lv_pmos", w="4u", l="0.525u", nf=4, order="ABBA",
                                                dummies=2, ring="ntap"),
    "dp_plv_w4u_l0p825u_nf4_abba_d2_ntap": dict(dev="sg13_lv_pmos", w="4u", l="0.825u", nf=4, order="ABBA",
                                                dummies=2, ring="ntap"),
    "dp_plv_w0p8u_l0p465u_nf4_abba_d2_ntap": dict(dev="sg13_lv_pmos", w="0.8u", l="0.465u", nf=4, order="ABBA",
                                                  dummies=2, ring="ntap"),
    "dp_plv_w0p8u_l0p765u_nf4_abba_d2_ntap": dict(dev="sg13_lv_pmos", w="0.8u", l="0.765u", nf=4, order="ABBA",
                                                  dummies=2, ring="ntap"),
    "dp_nlv_w400u_l4u_nf40_abba_d2_ptap_rows4": dict(dev="sg13_lv_nmos", w="400u", l="4u", nf=40, order="ABBA",
                                                     dummies=2, ring="ptap", rows=4),
}
MAIN = ["dp_plv_w8u_l2u_nf4_abba_d2_ntap", "dp_nlv_w40u_l4u_nf8_abba_d2_ptap"]
ARRAY = "dp_nlv_w400u_l4u_nf40_abba_d2_ptap_rows4"
BENCHED = "dp_nlv_w40u_l4u_nf8_abba_d2_ptap"
# islands with A at both ends, so a source network without its plates gives microvolts
COMPARED = "dp_plv_w8u_l2u_nf4_abba_d2_ntap"
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]       # VIAS[k] joins METALS[k] and METALS[k + 1]
AC_HZ = 1e6
RESOLUTION_UV = 1e-3
TIGHT = "reltol=1e-8 abstol=1e-13 vntol=1e-11"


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
    config = signoff_config(folder, "case", cells, "gds", parasitics="rc")
    run = subprocess.run(["signoff", "extract", config] + sorted(cells), cwd=folder,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    netlists = {cell: folder / "build" / "extracted" / (cell + ".spice") for cell in cells}
    assert all(path.is_file() for path in netlists.values())
    return netlists


def strip_source_plates(source, target, record):
    """Copy a pair without its source plates, with the S pin moved to the centre S track on Metal2."""
    kit = kit_layers()
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    plate = record["pins"]["S"]["box"]
    assert record["pins"]["S"]["layer"] == "Metal5"
    for name in METALS[2:5] + VIAS[1:4]:
        for purpose in ("drawing", "pin", "text"):
            if (name, purpose) in kit:
                shapes = top.shapes(layout.layer(*kit[(name, purpose)]))
                assert all(kdb.Box(*plate[0], *plate[1]).contains(shape.bbox().center()) for shape in shapes.each())
                shapes.clear()

    # the centre track is S, between the drain tracks
    tracks = record["tracks"]
    y, net = tracks[len(tracks) // 2]
    assert net == "S"
    box = kdb.Box(plate[0][0], y - 120, plate[1][0], y + 120)
    top.shapes(layout.layer(*kit[("Metal2", "pin")])).insert(box)
    top.shapes(layout.layer(*kit[("Metal2", "text")])).insert(kdb.Text("S", kdb.Trans(box.center())))
    layout.write(str(target))


@pytest.fixture(scope="module")
def drawn(g, tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    gds = draw(g, folder)
    # only the cells whose extracted netlists the tests read; the arrays take a minute or more each
    return {"gds": gds, "extracted": extract(folder, sorted(set(MAIN + [BENCHED])))}


@pytest.fixture(scope="module")
def cut(drawn, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cut")
    (folder / "gds").mkdir()
    record = json.loads((drawn["gds"] / (COMPARED + ".json")).read_text())
    strip_source_plates(drawn["gds"] / (COMPARED + ".gds"), folder / "gds" / (COMPARED + ".gds"), record)
    shutil.copy(drawn["gds"] / (COMPARED + ".spice"), folder / "gds")
    return {"gds": folder / "gds", "extracted": extract(folder, [COMPARED])}


def run_folder(tmp_path, label):
    return pair.prepare(tmp_path / label)


def test_stripped_copy_keeps_the_lower_layers(drawn, cut):
    def count(gds, layer):
        layout = kdb.Layout()
        layout.read(str(gds))
        return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged().count()

    kit = kit_layers()
    drawn_gds, cut_gds = drawn["gds"] / (COMPARED + ".gds"), cut["gds"] / (COMPARED + ".gds")
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
        assert count(cut_gds, kit[(name, "drawing")]) == count(drawn_gds, kit[(name, "drawing")]) > 0
    for name in ("Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"):
        assert count(drawn_gds, kit[(name, "drawing")]) > 0
        assert count(cut_gds, kit[(name, "drawing")]) == 0
    assert count(cut_gds, kit[("Metal2", "pin")]) == count(drawn_gds, kit[("Metal2", "pin")]) + 1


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
    cell_name = BENCHED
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
@pytest.mark.parametrize("cell_name, corner", [(cell_name, corner) for cell_name in LISTED
                                               for corner in ("tt", "ss", "ss_hot", "ff")])
def test_schematic_offset_is_below_the_resolution(drawn, tmp_path, cell_name, corner):
    header = corner_header(tmp_path, corner)
    netlist = drawn["gds"] / (cell_name + ".spice")
    cell = pair.load_cell(netlist, cell_name)
    vos = pair.offset(run_folder(tmp_path, cell_name), header, netlist, cell, pair.polarity(cell))
    assert abs(vos) * 1e6 < RESOLUTION_UV, "%s at %s: %.3g uV" % (cell_name, corner, vos * 1e6)


def tolerances(options):
    return {key: float(value) for key, value in (word.split("=") for word in options.split())}


def test_tight_options_are_tighter_in_every_tolerance():
    product, tight = tolerances(pair.OPTIONS), tolerances(TIGHT)
    assert set(product) == set(tight) == {"reltol", "abstol", "vntol"}
    assert all(tight[key] < product[key] for key in product)


def with_source_resistor(netlist, target, ohms):
    """A copy of a drawn pair's schematic with ohms in series with the source of A."""
    text = netlist.read_text()
    assert text.count("XMA DA GA S B ") == 1
    text = text.replace("XMA DA GA S B ", "XMA DA GA S__a B ").replace(".ends", "Ra S__a S %g\n.ends" % ohms)
    target.write_text(text)
    return target


@pytest.mark.parametrize("case", ["cut", "array", "array_with_source_resistor"])
def test_tighter_tolerances_move_the_offset_by_less_than_the_resolution(request, tmp_path, monkeypatch, case):
    header = corner_header(tmp_path, "ss_hot")
    if case == "cut":
        cell_name = COMPARED
        netlist = request.getfixturevalue("cut")["extracted"][cell_name]
    else:
        cell_name = ARRAY
        netlist = request.getfixturevalue("drawn")["gds"] / (cell_name + ".spice")
        if case == "array_with_source_resistor":
            netlist = with_source_resistor(netlist, tmp_path / "degenerated.spice", 2.0)
    cell = pair.load_cell(netlist, cell_name)
    kind = pair.polarity(cell)
    product = pair.offset(run_folder(tmp_path, "product"), header, netlist, cell, kind)
    with monkeypatch.context() as patch:
        patch.setattr(pair, "OPTIONS", TIGHT)
        tight = pair.offset(run_folder(tmp_path, "tight"), header, netlist, cell, kind)
    assert abs(product - tight) * 1e6 < RESOLUTION_UV, "%.6f uV against %.6f uV" % (product * 1e6, tight * 1e6)
    if case != "array":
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


@pytest.mark.parametrize("cell_name", [COMPARED])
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


@pytest.mark.parametrize("cell_name", MAIN)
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
    # a twentieth of the 1 % row, because a balanced pair reads a few ppm either way
    assert math.isclose(pair.mismatch_pct(measured["cga_ff"], measured["cgb_ff"]), figures["cg_mismatch_pct"],
                        rel_tol=0.05, abs_tol=0.05)
