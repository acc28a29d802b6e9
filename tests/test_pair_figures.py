import math
import os
import re
import subprocess
import sys

import pytest

import pair
from conftest import ROOT, corner_header, damaged_header

CASE = ROOT / "tests" / "cases" / "pair_pieces.spice"
DEGENERATED = ROOT / "tests" / "cases" / "pair_degenerated.spice"
TAIL = pair.TAIL
SOURCE_OHMS = 2.0        # 10 uV of source drop at 5 uA


def case_text():
    return CASE.read_text()


def swapped(text):
    """The same cell with A and B exchanged."""
    for first, second in (("DA", "DB"), ("GA", "GB")):
        text = text.replace(first, "@@").replace(second, first).replace("@@", second)
    return text


def cell_from(tmp_path, text, name="dp_case"):
    path = tmp_path / "case.spice"
    path.write_text(text)
    return pair.load_cell(path, name)


def run_bench(tmp_path, netlist, header, cell="dp_case"):
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pair.py"), cell], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


# NUMBERS
@pytest.mark.parametrize("text, value", [
    ("1.7p", 1.7e-12), ("1.7P", 1.7e-12), ("5.38u", 5.38e-6), ("5.38U", 5.38e-6), ("0.52838m", 5.2838e-4),
    ("2M", 2e-3), ("2e-15", 2e-15), ("4.8185", 4.8185), ("10f", 1e-14), ("10F", 1e-14), ("3n", 3e-9),
    ("3N", 3e-9), ("2k", 2e3), ("2K", 2e3), ("1.5k", 1.5e3), ("3g", 3e9), ("3G", 3e9), ("4t", 4e12),
    ("4T", 4e12), ("3meg", 3e6), ("3Meg", 3e6), ("3MEG", 3e6), ("2.5e-3k", 2.5), ("-1.5k", -1.5e3),
])
def test_spice_numbers(text, value):
    assert pair.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "1.2x", "f", "1e", "nan", "1..2"])
def test_garbled_numbers_fail(text):
    with pytest.raises(pair.BenchError):
        pair.spice_number(text)


# CAPACITANCE FIGURES
def test_pieces_add_up(tmp_path):
    figures = pair.capacitance_figures(cell_from(tmp_path, case_text()))
    assert figures["cga_ff"] == pytest.approx(13.55)         # 10 + 2 + 1 to GB + 0.55 to DB, not 5 within GA
    assert figures["cgb_ff"] == pytest.approx(10.6)
    assert figures["cg_mismatch_pct"] == pytest.approx(100 * 2.95 / 12.075)

    # Cw9 and Cw10 name the gate first, the others the drain
    assert figures["cdagb_ff"] == pytest.approx(0.6)
    assert figures["cdbga_ff"] == pytest.approx(0.55)
    assert figures["cross_mismatch_pct"] == pytest.approx(100 * 0.05 / 0.575)


@pytest.mark.parametrize("first, second", [("DA", "GB"), ("GB", "DA"), ("DB", "GA"), ("GA", "DB")])
def test_coupling_takes_the_nets_in_either_order(tmp_path, first, second):
    cell = cell_from(tmp_path, case_text())
    expected = {frozenset(("DA", "GB")): 0.6, frozenset(("DB", "GA")): 0.55}[frozenset((first, second))]
    assert pair.coupling(cell["capacitors"], first, second) * 1e15 == pytest.approx(expected)


def test_a_and_b_exchanged_give_the_same_mismatch(tmp_path):
    straight = pair.capacitance_figures(cell_from(tmp_path, case_text()))
    exchanged = pair.capacitance_figures(cell_from(tmp_path, swapped(case_text())))
    assert exchanged["cga_ff"] == pytest.approx(straight["cgb_ff"])
    assert exchanged["cgb_ff"] == pytest.approx(straight["cga_ff"])
    assert exchanged["cdagb_ff"] == pytest.approx(straight["cdbga_ff"])
    assert exchanged["cdbga_ff"] == pytest.approx(straight["cdagb_ff"])
    for name in ("cg_mismatch_pct", "cross_mismatch_pct"):
        assert exchanged[name] == pytest.approx(straight[name])


@pytest.mark.parametrize("first, second", [(10.1, 10.0), (10.0, 10.1)])
def test_mismatch_in_both_orders(first, second):
    assert pair.mismatch_pct(first, second) == pytest.approx(100 * 0.1 / 10.05)


def test_mismatch_of_equal_values_and_of_two_zeros():
    assert pair.mismatch_pct(4e-15, 4e-15) == 0.0
    assert pair.mismatch_pct(0.0, 0.0) == 0.0
    assert pair.mismatch_pct(0.0, 1e-16) == pytest.approx(200.0)


@pytest.mark.parametrize("first, second", [(-1e-15, 1e-15), (1e-15, float("nan")), (None, 1e-15),
                                           (float("inf"), 1e-15)])
def test_mismatch_refuses_what_is_no_capacitance(first, second):
    with pytest.raises(pair.BenchError):
        pair.mismatch_pct(first, second)


def test_net_without_capacitance_fails(tmp_path):
    text = "\n".join(line for line in case_text().splitlines() if not (line.startswith("C") and "GB" in line))
    cell = cell_from(tmp_path, text)
    with pytest.raises(pair.BenchError, match="GB has no extracted capacitance"):
        pair.capacitance_figures(cell)


# NETLIST
def test_kind_comes_from_the_devices(tmp_path):
    assert pair.polarity(cell_from(tmp_path, case_text())) == "n"
    assert pair.polarity(cell_from(tmp_path, case_text().replace("nmos", "pmos"))) == "p"


@pytest.mark.parametrize("old, new", [
    ("Cw3 GB__p1 B 9f", "Cw3 GB__p1 B 9x"),                         # unknown suffix
    ("Cw3 GB__p1 B 9f", "Cw3 GB__p1 B"),                            # no value
    ("Cw3 GB__p1 B 9f", "Cw3 GB__p1 B -9f"),                        # negative
    ("Rw0 DA DA__p1 12.5", "Lw0 DA DA__p1 1n"),                      # element the bench does not know
    ("Rw0 DA DA__p1 12.5", "Rw0 DA DA__p1 12.5 tc=1"),               # resistor with more words
    ("X2 B B B B sg13_lv_nmos", "X2 B B B sg13_lv_nmos"),            # device short of a terminal
    ("pre_layout=0\nX1", "pre_layout=zero\nX1"),                     # parameter that is no number
    (".ends dp_case", ""),                                           # subcircuit left open
    (".subckt dp_case", "R9 a b 1\n.subckt dp_case"),                # element outside a subcircuit
    ("+ as=0.95p", "as=0.95p"),                                      # lost continuation mark
])
def test_garbled_netlist_fails(tmp_path, old, new):
    text = case_text()
    assert old in text
    with pytest.raises(pair.BenchError):
        cell_from(tmp_path, text.replace(old, new, 1))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pair.BenchError, match="missing"):
        pair.load_cell(tmp_path / "none.spice", "dp_case")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(pair.BenchError, match="not in"):
        cell_from(tmp_path, case_text(), name="dp_other")


@pytest.mark.parametrize("net", ["DB", "S"])
def test_absent_net_fails(tmp_path, net):
    lines = case_text().splitlines()
    text = "\n".join(line if line.startswith(".") else re.sub(r"\b%s(__\w+)?\b" % net, "DA", line)
                     for line in lines)
    with pytest.raises(pair.BenchError, match="%s is absent" % net):
        cell_from(tmp_path, text)


def test_wrong_ports_fail(tmp_path):
    with pytest.raises(pair.BenchError, match="ports"):
        cell_from(tmp_path, case_text().replace("GA GB S B\n", "GA GB S\n", 1))


def test_unknown_or_mixed_devices_fail(tmp_path):
    with pytest.raises(pair.BenchError, match="not known"):
        pair.polarity(cell_from(tmp_path, case_text().replace("sg13_lv_nmos", "sg13_hv_nmos")))
    mixed = case_text().replace("S__p2 GB__p1 DB B sg13_lv_nmos", "S__p2 GB__p1 DB B sg13_lv_pmos")
    with pytest.raises(pair.BenchError, match="mixes"):
        pair.polarity(cell_from(tmp_path, mixed))


# OFFSET SOLVE
def linear(offset, gm):
    """Drain currents of an ideal pair with the given offset, at two gate differences."""
    points = [0.0, pair.STEP]
    currents = [(TAIL / 2 + gm * (v - offset) / 2, TAIL / 2 - gm * (v - offset) / 2) for v in points]
    return points, currents


@pytest.mark.parametrize("offset", [-6.5e-6, 6.5e-6, 1e-3, 0.0])
def test_crossing_finds_the_offset(offset):
    points, currents = linear(offset, 1.1e-4)
    assert pair.crossing(points, currents) == pytest.approx(offset, abs=1e-15)
    assert pair.crossing(points[::-1], currents[::-1]) == pytest.approx(offset, abs=1e-15)


def test_crossing_of_a_pmos_pair():
    points, currents = linear(3.6e-6, 4e-5)
    negative = [(-a, -b) for b, a in currents]           # currents out of the drains, A and B reversed
    assert pair.crossing(points, negative) == pytest.approx(3.6e-6, abs=1e-15)


@pytest.mark.parametrize("currents", [
    [(5e-6, 5e-6), (5e-6, 5e-6)],                            # no slope
    [(5.1e-6, 4.9e-6), (4.9e-6, 5.1e-6)],                    # A falls as its gate rises
    [(2e-6, 2e-6), (2.1e-6, 1.9e-6)],                        # not the tail
    [(5e-6, float("nan")), (5.1e-6, 4.9e-6)],
])
def test_crossing_refuses_wrong_currents(currents):
    with pytest.raises(pair.BenchError):
        pair.crossing([0.0, pair.STEP], currents)


@pytest.mark.parametrize("total, accepted", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)])
def test_currents_must_add_up_to_the_tail_within_one_percent(total, accepted):
    points = [0.0, pair.STEP]
    half = total * TAIL / 2
    currents = [(half + 1e-10, half - 1e-10), (half + 2e-9, half - 2e-9)]
    if accepted:
        assert math.isfinite(pair.crossing(points, currents))
    else:
        with pytest.raises(pair.BenchError, match="tail"):
            pair.crossing(points, currents)


def test_crossing_needs_two_points():
    points, currents = linear(1e-6, 1e-4)
    with pytest.raises(pair.BenchError):
        pair.crossing(points[:1], currents[:1])


# BENCH FAILURES
def test_bench_prints_nothing_without_a_netlist(tmp_path):
    run = run_bench(tmp_path, tmp_path / "none.spice", corner_header(tmp_path, "tt"))
    assert run.returncode != 0
    assert run.stdout == ""
    assert "missing" in run.stderr


def test_bench_prints_nothing_on_a_garbled_line(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(case_text().replace("Cw3 GB__p1 B 9f", "Cw3 GB__p1 B 9f 2f"))
    run = run_bench(tmp_path, netlist, corner_header(tmp_path, "tt"))
    assert run.returncode != 0
    assert run.stdout == ""
    assert "not understood" in run.stderr


def test_bench_prints_nothing_without_its_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "pair.py"), "dp_case"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "SIGNOFF_NETLIST is not set" in run.stderr


@pytest.mark.parametrize("damage", ["no supply", "missing library"])
def test_bench_prints_nothing_when_ngspice_fails(tmp_path, damage):
    header = damaged_header(tmp_path, damage)
    run = run_bench(tmp_path, CASE, header)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "ngspice failed" in run.stderr


def test_deck_without_a_printed_current_fails(tmp_path):
    folder = pair.prepare(tmp_path / "run")
    deck = folder / "short.sp"
    deck.write_text("short deck\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\nlet ia0 = i(v1)\nprint ia0\n.endc\n.end\n")
    with pytest.raises(pair.BenchError, match="printed no ib0"):
        pair.drain_currents(deck, 1)


# OFFSET SIGN
def degenerated(tmp_path, device, ohms):
    """Both schematic pairs with ohms in series with the source of device a or b."""
    plain = "R%s S__%s S 1m" % (device, device)
    text = DEGENERATED.read_text().replace(plain, plain.replace("1m", "%g" % ohms))
    path = tmp_path / ("degenerated_%s_%g.spice" % (device, ohms))
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def weights(tmp_path_factory):
    """(gm + gmb + gds) / gm of A in each plain pair of the case at tt, which B shares."""
    folder = pair.prepare(tmp_path_factory.mktemp("weights"))
    header = corner_header(folder, "tt")
    result = {}
    for name in ("dp_nlv_w40u_l4u_nf8_abba_d2_ptap", "dp_plv_w8u_l2u_nf4_abba_d2_ntap"):
        cell = pair.load_cell(DEGENERATED, name)
        device = cell["devices"][0]
        assert device["name"] == "XMA"
        quantities = ("gm", "gmb", "gds")
        lines = ["pair probes"] + pair.circuit(header, DEGENERATED, cell, pair.polarity(cell))
        lines += [".control", "set numdgt=15", "op"]
        lines += ["let %s = @n.xdut.xma.n%s[%s]" % (quantity, device["model"], quantity) for quantity in quantities]
        lines += ["print %s" % " ".join(quantities), ".endc", ".end", ""]
        deck = folder / ("probes_%s.sp" % cell["name"])
        deck.write_text("\n".join(lines))
        values = pair.run_ngspice(deck)
        point = {quantity: pair.printed(values, quantity, deck) for quantity in quantities}
        result[name] = (point["gm"] + point["gmb"] + point["gds"]) / point["gm"]
    return result


@pytest.mark.parametrize("cell_name, device, sign", [
    ("dp_nlv_w40u_l4u_nf8_abba_d2_ptap", "a", 1),
    ("dp_nlv_w40u_l4u_nf8_abba_d2_ptap", "b", -1),
    ("dp_plv_w8u_l2u_nf4_abba_d2_ntap", "a", -1),
    ("dp_plv_w8u_l2u_nf4_abba_d2_ntap", "b", 1),
])
def test_printed_offset_against_a_source_resistor(tmp_path, weights, cell_name, device, sign):
    # The resistor moves the source of its device by I R, up for NMOS and down for PMOS. With the drains and
    # the body held, that device's gate must follow by I R (gm + gmb + gds) / gm, so a resistor under A of an
    # NMOS pair needs V(GA) above V(GB).
    expected_uv = sign * TAIL / 2 * SOURCE_OHMS * weights[cell_name] * 1e6
    run = run_bench(tmp_path, degenerated(tmp_path, device, SOURCE_OHMS), corner_header(tmp_path, "tt"), cell_name)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["vos_uv"]) == pytest.approx(expected_uv, rel=0.01), "printed %s uV, hand value %.4f uV" % (
        figures["vos_uv"], expected_uv)
