import json
import math
import os
import re
import subprocess
import sys
import tomllib

import pytest

import mirror
import spicebench
from conftest import ROOT, corner_header, damaged_header, listed_miss
from kelpair import prim

LISTED = {
    "cm_nlv_w4u_l2u_r1x4_abab_d2_none": dict(dev="sg13_lv_nmos", w="4u", l="2u", ratio="1:4", order="ABAB",
                                             dummies=2, ring="none"),
    "cm_plv_w40u_l4u_r1x1_abba_d2_ntap": dict(dev="sg13_lv_pmos", w="40u", l="4u", ratio="1:1", order="ABBA",
                                              dummies=2, ring="ntap"),
    "cm_plv_w750u_l4u_r1x1_nf80_abba_d2_ntap_rows8": dict(dev="sg13_lv_pmos", w="750u", l="4u", ratio="1:1",
                                                          order="ABBA", dummies=2, ring="ntap", nf=80, rows=8),
}
LOAD = "cm_plv_w40u_l4u_r1x1_abba_d2_ntap"
PIECES = ROOT / "tests" / "cases" / "mirror_pieces.spice"
DEGENERATED = ROOT / "tests" / "cases" / "mirror_degenerated.spice"
RESOLUTION_PCT = 1e-4
TIGHT = "reltol=1e-8 abstol=1e-13 vntol=1e-11"
HAND_OHMS = 136.0        # gm R of about 0.01 for B at 5 uA, tt
LEAK = ("igs", "igd", "igb", "idb", "isb")

CORNERS = ("tt", "ss", "ss_hot", "ff")


def configuration():
    with open(ROOT / "signoff" / "ia.toml", "rb") as config:
        return tomllib.load(config)


def mirror_benches():
    return [bench for bench in configuration().get("bench", []) if "benches/mirror.py" in bench.get("command", "")]


def row_limits(cell_name):
    row, = [row for row in configuration()["spec"] if row.get("cell") == cell_name
            and row["figure"].endswith(".ratio_err_pct")]
    return row["min"], row["max"]


@pytest.fixture(scope="module")
def drawn(g, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirrors")
    for name, request in LISTED.items():
        assert prim.mirror(g, out=folder, **request)["cell"] == name
    return folder


def record_file(tmp_path, name, ratio):
    path = tmp_path / (name + ".json")
    path.write_text(json.dumps({"kind": "mirror", "cell": name, "device": {"ratio": ratio}}))
    return path


def pieces(tmp_path, text=None):
    path = tmp_path / "pieces.spice"
    path.write_text(PIECES.read_text() if text is None else text)
    return path


def degenerated(tmp_path, a_ohms, b_ohms):
    """The load mirror's schematic with a resistor in series with the source of A and of B."""
    text = DEGENERATED.read_text()
    text = text.replace("Ra S__a S 1m", "Ra S__a S %s" % a_ohms).replace("Rb S__b S 1m", "Rb S__b S %s" % b_ohms)
    path = tmp_path / ("degenerated_%s_%s.spice" % (a_ohms, b_ohms))
    path.write_text(text)
    return path


def run_bench(tmp_path, netlist, header, cell, record):
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
               SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "mirror.py"), cell, "--record", str(record)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def probe(folder, header, netlist, cell, quantities):
    """Operating-point values of XMA and XMB of a schematic in the bench, as {(device, quantity): value}."""
    kind = mirror.polarity(cell)
    lines = ["mirror probes"] + mirror.circuit(header, netlist, cell, kind)
    lines += [".control", "set numdgt=15", "op"]
    names = {}
    for device in cell["devices"]:
        for quantity in quantities:
            name = "%s_%s" % (device["name"].lower(), quantity)
            lines.append("let %s = @n.xdut.%s.n%s[%s]" % (name, device["name"].lower(), device["model"], quantity))
            names[(device["name"], quantity)] = name
    lines += ["print %s" % " ".join(names.values()), ".endc", ".end", ""]
    deck = spicebench.prepare(folder) / "probes.sp"
    deck.write_text("\n".join(lines))
    values = spicebench.run_ngspice(deck)
    return {key: spicebench.printed(values, name, deck) for key, name in names.items()}


# CONFIGURATION
def test_every_listed_mirror_has_its_bench_and_row():
    config = configuration()
    mirrors = [cell for cell in config["library"]["cells"] if cell.startswith("cm_")]
    assert mirrors
    benches = {bench["cell"]: bench for bench in mirror_benches()}
    rc_cells = {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") == "rc"}
    for cell in mirrors:
        assert cell in rc_cells, cell
        bench = benches[cell]
        assert bench["name"] == "mirror_" + cell[len("cm_"):]
        assert bench["command"] == "python3 benches/mirror.py " + cell
        row, = [row for row in config["spec"] if row["name"] == bench["name"] + "_ratio"]
        assert row["figure"] == bench["name"] + ".ratio_err_pct"
        assert row["cell"] == cell and row["unit"] == "%" and row["about"]
        assert (row["min"], row["max"]) == (-0.1, 0.1)
        assert "corners" not in row and "at" not in row


def test_listed_cases_are_the_listed_cells():
    assert set(LISTED) == {bench["cell"] for bench in mirror_benches()}


# WHOLE BENCH
def test_bench_prints_every_figure(tmp_path):
    run = run_bench(tmp_path, pieces(tmp_path), corner_header(tmp_path, "tt"), "cm_case",
                    record_file(tmp_path, "cm_case", [1, 2]))
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(figures) == list(mirror.DIGITS)
    for name, text in figures.items():
        assert re.fullmatch(r"-?\d+\.\d+", text), (name, text)
    assert abs(float(figures["ratio_err_pct"])) < 1.0
    assert float(figures["i_out_ua"]) == pytest.approx(10.0, rel=0.01)
    assert 100 < float(figures["v_diode_mv"]) < 1200


@pytest.mark.parametrize("iout, expected", [(20.2e-6, 1.0), (19.8e-6, -1.0)])
def test_figures_of_a_point_above_and_below(iout, expected):
    point = {"iout": iout, "irail": mirror.INPUT + iout, "vdiode": 0.339}
    figures = mirror.figures(point, 4)
    assert figures["ratio_err_pct"] == pytest.approx(expected, abs=1e-9)
    assert figures["i_out_ua"] == pytest.approx(iout * 1e6)
    assert figures["v_diode_mv"] == pytest.approx(339.0)


# SCHEMATIC RESOLUTION
@pytest.mark.parametrize("corner", [pytest.param(corner, marks=listed_miss("mirror_schematic_" + corner))
                                    for corner in CORNERS])
def test_schematic_ratio_error_is_below_the_resolution(drawn, tmp_path, corner):
    header = corner_header(tmp_path, corner)
    for cell_name in LISTED:
        figures = mirror.measure(cell_name, drawn / (cell_name + ".spice"), header, tmp_path / cell_name,
                                 drawn / (cell_name + ".json"))
        assert abs(figures["ratio_err_pct"]) < RESOLUTION_PCT, "%s at %s: %.5f %%" % (
            cell_name, corner, figures["ratio_err_pct"])


@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_channels_mirror_exactly(drawn, tmp_path, corner):
    header = corner_header(tmp_path, corner)
    for cell_name in LISTED:
        netlist = drawn / (cell_name + ".spice")
        cell = mirror.load_cell(netlist, cell_name)
        n = mirror.ratio(cell, mirror.recorded_ratio(drawn / (cell_name + ".json"), cell_name))
        values = probe(tmp_path / cell_name, header, netlist, cell, ("ids",) + LEAK)
        assert values[("XMB", "ids")] / (n * values[("XMA", "ids")]) - 1 == pytest.approx(0, abs=RESOLUTION_PCT / 100)

        # what the bench reads apart from the channels stays within the gate and junction currents
        figures = mirror.measure(cell_name, netlist, header, tmp_path / (cell_name + "_bench"),
                                 drawn / (cell_name + ".json"))
        shortfall = abs(figures["ratio_err_pct"]) / 100 * n * mirror.INPUT
        leak = sum(abs(value) for (_, quantity), value in values.items() if quantity in LEAK)
        assert shortfall <= (n + 1) * leak, "%s at %s" % (cell_name, corner)


def test_tighter_tolerances_move_the_ratio_error_by_less_than_the_resolution(drawn, tmp_path, monkeypatch):
    product_options, tight_options = [dict((key, float(value)) for key, value in
                                           (word.split("=") for word in options.split()))
                                      for options in (mirror.OPTIONS, TIGHT)]
    assert set(product_options) == set(tight_options) == {"reltol", "abstol", "vntol"}
    assert all(tight_options[key] < product_options[key] for key in product_options)

    header = corner_header(tmp_path, "ff")
    netlist, record = drawn / (LOAD + ".spice"), drawn / (LOAD + ".json")
    product = mirror.measure(LOAD, netlist, header, tmp_path / "product", record)["ratio_err_pct"]
    with monkeypatch.context() as patch:
        patch.setattr(mirror, "OPTIONS", TIGHT)
        tight = mirror.measure(LOAD, netlist, header, tmp_path / "tight", record)["ratio_err_pct"]
    assert abs(product - tight) < RESOLUTION_PCT, "%.7f %% against %.7f %%" % (product, tight)
    assert abs(product) > 10 * RESOLUTION_PCT


# HAND CHECK
@pytest.fixture(scope="module")
def hand(drawn, tmp_path_factory):
    """gm, gmb and gds of B in the plain load mirror, and the bench's figure with HAND_OHMS under B, at tt."""
    folder = tmp_path_factory.mktemp("hand")
    header = corner_header(folder, "tt")
    netlist = drawn / (LOAD + ".spice")
    values = probe(folder / "plain", header, netlist, mirror.load_cell(netlist, LOAD), ("gm", "gmb", "gds"))
    figures = mirror.measure(LOAD, degenerated(folder, "1m", HAND_OHMS), header, folder / "degenerated",
                             drawn / (LOAD + ".json"))
    return dict({quantity: values[("XMB", quantity)] for quantity in ("gm", "gmb", "gds")},
                bench=figures["ratio_err_pct"])


def hand_value(conductance):
    x = conductance * HAND_OHMS
    return -100 * x / (1 + x)


def test_source_resistor_of_b_against_the_hand_value(hand):
    # A rise of B's source lowers its Vgs and, with DB and the body held, its Vsb and Vds as well
    conductance = hand["gm"] + hand["gmb"] + hand["gds"]
    assert 0.008 < hand["gm"] * HAND_OHMS < 0.012
    assert hand["bench"] == pytest.approx(hand_value(conductance), rel=0.1)


@listed_miss("mirror_hand_gm_alone")
def test_source_resistor_of_b_against_gm_alone(hand):
    assert hand["bench"] == pytest.approx(hand_value(hand["gm"]), rel=0.1)


# ROW LIMIT
@pytest.mark.parametrize("a_ohms, b_ohms, inside", [
    ("1m", "10.5", True),            # -0.0950 %
    ("1m", "11.5", False),           # -0.1037 %
    ("11.5", "1m", True),            # +0.0974 %
    ("12", "1m", False),             # +0.1018 %
])
def test_row_limit_about_a_source_resistor(drawn, tmp_path, a_ohms, b_ohms, inside):
    least, most = row_limits(LOAD)
    figures = mirror.measure(LOAD, degenerated(tmp_path, a_ohms, b_ohms), corner_header(tmp_path, "tt"),
                             tmp_path / "run", drawn / (LOAD + ".json"))
    error = figures["ratio_err_pct"]
    assert (error < 0) == (b_ohms != "1m")
    assert (least <= error <= most) == inside, "%.4f %%" % error
    assert abs(error) > 0.9 * most


# NETLIST AND RECORD
def test_widths_of_the_pieces(tmp_path):
    cell = mirror.load_cell(pieces(tmp_path), "cm_case")
    assert mirror.polarity(cell) == "n"
    width = mirror.widths(cell)
    assert width["A"] == pytest.approx(2e-6) and width["B"] == pytest.approx(4e-6)
    doubled = mirror.load_cell(pieces(tmp_path, PIECES.read_text().replace("w=2u l=2u pre_layout=0\nX3",
                                                                             "w=2u l=2u m=2 pre_layout=0\nX3")),
                               "cm_case")
    assert mirror.widths(doubled)["B"] == pytest.approx(6e-6)


@pytest.mark.parametrize("old, new", [
    ("X1 S__p1 DA__p3 DB__p1", "X1 DA__p1 DA__p3 DB__p1"),         # channel from DA to DB
    ("X3 S__p2 S__p3 S__p2", "X3 S__p2 S__p3 DB__p2"),             # dummy that is not shorted
    ("X0 DA__p1 DA__p2 S__p1 B sg13_lv_nmos", "X0 DA__p1 DA__p2 S__p1 B sg13_hv_nmos"),
    ("w=2u l=2u pre_layout=0\nX3", "l=2u pre_layout=0\nX3"),       # device without w
])
def test_device_that_the_bench_cannot_place_fails(tmp_path, old, new):
    assert old in PIECES.read_text()
    cell = mirror.load_cell(pieces(tmp_path, PIECES.read_text().replace(old, new)), "cm_case")
    with pytest.raises(mirror.BenchError):
        mirror.polarity(cell)
        mirror.widths(cell)


def test_mirror_without_an_output_device_fails(tmp_path):
    text = "\n".join(line for line in PIECES.read_text().splitlines() if not line.startswith(("X1", "+", "X2")))
    with pytest.raises(mirror.BenchError, match="no device B"):
        mirror.widths(mirror.load_cell(pieces(tmp_path, text), "cm_case"))


@pytest.mark.parametrize("b_width, accepted", [
    ("2.0000036u", True), ("2.0000044u", False), ("1.9999964u", True), ("1.9999956u", False),
])
def test_widths_must_give_the_recorded_ratio_within_a_millionth(tmp_path, b_width, accepted):
    text = PIECES.read_text().replace(
        "S__p2 B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u",
        "S__p2 B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=%s" % b_width)
    cell = mirror.load_cell(pieces(tmp_path, text), "cm_case")
    if accepted:
        assert mirror.ratio(cell, 2) == 2
    else:
        with pytest.raises(mirror.BenchError, match="the record gives 1:2"):
            mirror.ratio(cell, 2)


@pytest.mark.parametrize("content", [
    "{not json",
    json.dumps({"kind": "diff_pair", "cell": "cm_case", "device": {"ratio": [1, 2]}}),
    json.dumps({"kind": "mirror", "cell": "cm_other", "device": {"ratio": [1, 2]}}),
    json.dumps({"kind": "mirror", "cell": "cm_case", "device": {"ratio": [2, 4]}}),
    json.dumps({"kind": "mirror", "cell": "cm_case", "device": {"ratio": [1, 2.5]}}),
    json.dumps({"kind": "mirror", "cell": "cm_case", "device": {"ratio": [1, 0]}}),
    json.dumps({"kind": "mirror", "cell": "cm_case", "device": {"ratio": [1, True]}}),
    json.dumps({"kind": "mirror", "cell": "cm_case", "device": {}}),
    json.dumps(["mirror"]),
])
def test_garbled_record_fails(tmp_path, content):
    path = tmp_path / "cm_case.json"
    path.write_text(content)
    with pytest.raises(mirror.BenchError, match="record"):
        mirror.recorded_ratio(path, "cm_case")


# POINT CHECKS
@pytest.mark.parametrize("total, accepted", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)])
def test_rail_must_carry_both_currents_within_one_percent(total, accepted):
    iout = 20e-6
    point = {"iout": iout, "irail": total * (mirror.INPUT + iout), "vdiode": 0.339}
    if accepted:
        assert math.isfinite(mirror.figures(point, 4)["ratio_err_pct"])
    else:
        with pytest.raises(mirror.BenchError, match="rail"):
            mirror.figures(point, 4)


@pytest.mark.parametrize("iout, vdiode", [(0.0, 0.339), (-20e-6, 0.339), (20e-6, 0.0)])
def test_output_current_and_diode_voltage_must_be_positive(iout, vdiode):
    point = {"iout": iout, "irail": mirror.INPUT + iout, "vdiode": vdiode}
    with pytest.raises(mirror.BenchError):
        mirror.figures(point, 4)


def test_deck_without_a_printed_current_fails(tmp_path):
    deck = spicebench.prepare(tmp_path / "run") / "short.sp"
    deck.write_text("short deck\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\nlet iout = i(v1)\nlet vdiode = v(a)\n"
                    "print iout vdiode\n.endc\n.end\n")
    with pytest.raises(mirror.BenchError, match="printed no irail"):
        mirror.operating_point(deck)


# BENCH FAILURES
def assert_no_figure(run, message):
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.startswith("mirror bench: ") and message in run.stderr, run.stderr


def test_bench_prints_nothing_without_a_netlist(tmp_path):
    run = run_bench(tmp_path, tmp_path / "none.spice", corner_header(tmp_path, "tt"), "cm_case",
                    record_file(tmp_path, "cm_case", [1, 2]))
    assert_no_figure(run, "netlist")


def test_bench_prints_nothing_without_a_record(tmp_path):
    run = run_bench(tmp_path, pieces(tmp_path), corner_header(tmp_path, "tt"), "cm_case", tmp_path / "none.json")
    assert_no_figure(run, "record")


def test_bench_prints_nothing_on_a_garbled_line(tmp_path):
    netlist = pieces(tmp_path, PIECES.read_text().replace("Cw0 DA__p1 B 1.5f", "Cw0 DA__p1 B 1.5f 2f"))
    run = run_bench(tmp_path, netlist, corner_header(tmp_path, "tt"), "cm_case",
                    record_file(tmp_path, "cm_case", [1, 2]))
    assert_no_figure(run, "not understood")


@pytest.mark.parametrize("net", ["DB", "S"])
def test_bench_prints_nothing_when_a_port_net_has_no_piece(tmp_path, net):
    text = "\n".join(line if line.startswith(".") else re.sub(r"\b%s(__\w+)?\b" % net, "B", line)
                     for line in PIECES.read_text().splitlines())
    run = run_bench(tmp_path, pieces(tmp_path, text), corner_header(tmp_path, "tt"), "cm_case",
                    record_file(tmp_path, "cm_case", [1, 2]))
    assert_no_figure(run, "net %s is absent" % net)


@pytest.mark.parametrize("damage", ["no supply", "missing library"])
def test_bench_prints_nothing_when_ngspice_fails(tmp_path, damage):
    header = damaged_header(tmp_path, damage)
    run = run_bench(tmp_path, pieces(tmp_path), header, "cm_case", record_file(tmp_path, "cm_case", [1, 2]))
    assert_no_figure(run, "ngspice failed")


@pytest.mark.parametrize("recorded", [[1, 1], [1, 3]])
def test_bench_prints_nothing_when_record_and_widths_disagree(tmp_path, recorded):
    run = run_bench(tmp_path, pieces(tmp_path), corner_header(tmp_path, "tt"), "cm_case",
                    record_file(tmp_path, "cm_case", recorded))
    assert_no_figure(run, "the record gives 1:%d, the widths in the netlist 1:2" % recorded[1])


def test_bench_prints_nothing_without_its_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "mirror.py"), "cm_case"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert_no_figure(run, "SIGNOFF_NETLIST is not set")
