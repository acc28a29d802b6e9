import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import ladder_dnl
import ladder_nodal
from conftest import ROOT

DECK = ROOT / "benches" / "ladder.sp"
SCHEMATIC = ROOT / "tests" / "cases" / "ladder_schematic.spice"
CELL = "lad_rppd_w1p4u_l20p2u_b8_d1"
POST = "python3 benches/ladder_dnl.py"
IDEAL_LSB = 0.001
AGREEMENT_LSB = 0.01
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


# NETLIST CHANGES
def leg_units(lines, bit):
    """Line indices of the two units of a 2R leg, the one on the bit input first."""
    units = [(index, line.split()) for index, line in enumerate(lines) if line.upper().startswith("XR")]
    first = [index for index, words in units if words[1] == "B%d" % bit]
    assert len(first) == 1, "leg %d has %d units on B%d" % (bit, len(first), bit)
    middle = lines[first[0]].split()[2]
    second = [index for index, words in units if words[1] == middle]
    assert len(second) == 1, "leg %d has %d units after %s" % (bit, len(second), middle)
    return first[0], second[0]


def leg_high(tmp_path, bit, percent):
    """The schematic with both units of one leg at m = 1/(1 + percent/100), so that the leg reads that much high."""
    lines = SCHEMATIC.read_text().splitlines()
    for index in leg_units(lines, bit):
        lines[index] += " m=%.15g" % (1 / (1 + percent / 100))
    path = tmp_path / ("leg%d_%gpct.spice" % (bit, percent))
    path.write_text("\n".join(lines) + "\n")
    return path


# BENCH
def ngspice(folder, deck, *netlists):
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck, *map(str, netlists)], cwd=folder, env=env, capture_output=True,
                         text=True, timeout=120)
    output = run.stdout + run.stderr
    failed = [line for line in output.splitlines() if re.search(r"\berror\b|aborted|not found|fatal", line, re.I)]
    assert run.returncode == 0 and not failed, output[-2000:]
    return output


def run_deck(tmp_path, netlist):
    """The deck in a run folder of its own. The cell's netlist is a second input file, so the deck runs unchanged."""
    folder = tmp_path / ("run_" + netlist.stem)
    folder.mkdir()
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    ngspice(folder, DECK.name, netlist)
    return folder


def run_bench(tmp_path, netlist):
    """The deck on a netlist, then the post script, as signoff runs them. Returns the printed figures."""
    folder = run_deck(tmp_path, netlist)
    post = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", POST], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    figures = {}
    for line in post.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert sorted(figures) == ["dnl_lsb", "inl_lsb"]
    return figures


def nodal(bit, percent):
    voltages = ladder_nodal.output_voltages(8, ladder_nodal.leg_high(8, bit, percent))
    return ladder_dnl.figures([float(volts) for volts in voltages])


def disagreement(bench, second):
    """How far the bench is from the second calculation, in LSB.

    An MSB leg alone off bends the line about mid-scale so that INL(127) = -INL(128), so the sign of inl_lsb is
    decided by the last digits and only its magnitude is compared.
    """
    return max(abs(bench["dnl_lsb"] - second["dnl_lsb"]), abs(abs(bench["inl_lsb"]) - abs(second["inl_lsb"])))


# THE DECK
def test_deck_instantiates_the_cell_on_its_ports():
    ports, = re.findall(r"(?m)^\.subckt %s (.*)$" % CELL, SCHEMATIC.read_text())
    instance, = re.findall(r"(?m)^X1 (.*) %s$" % CELL, DECK.read_text())
    assert instance.split() == ports.split()
    assert ports.split() == ["B%d" % bit for bit in range(8)] + ["OUT", "TERM", "SUB"]


def test_deck_writes_every_code(tmp_path):
    folder = run_deck(tmp_path, SCHEMATIC)
    voltages = ladder_dnl.read_codes((folder / ladder_dnl.CODES_FILE).read_text())
    assert len(voltages) == 256
    assert voltages[0] == pytest.approx(0, abs=1e-9)
    assert voltages[255] == pytest.approx(1.2 * 255 / 256, rel=1e-6)


def test_deck_without_the_cell_gives_no_figure(tmp_path):
    shutil.copy(DECK, tmp_path / DECK.name)
    shutil.copy(SPICEINIT, tmp_path / ".spiceinit")
    with pytest.raises(AssertionError, match=r"(?i)lad_rppd_w1p4u_l20p2u_b8_d1"):
        ngspice(tmp_path, DECK.name)
    post = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", POST], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert post.returncode != 0 and post.stdout == ""


def test_ideal_ladder_reads_under_a_thousandth(tmp_path):
    figures = run_bench(tmp_path, SCHEMATIC)
    assert abs(figures["dnl_lsb"]) < IDEAL_LSB
    assert abs(figures["inl_lsb"]) < IDEAL_LSB


def test_unit_at_m_reads_scaled(tmp_path):
    """The leg is made high through m, so m must divide the current of a kit unit and nothing else."""
    deck = tmp_path / "unit.sp"
    deck.write_text("one rppd unit at m = 1 and m = 1/1.01\n.lib cornerRES.lib res_typ\n.options reltol=1e-9\n"
                    "V1 A 0 0.6\nXR1 A 0 0 rppd w=1.4u l=20.2u\n"
                    "V2 B 0 0.6\nXR2 B 0 0 rppd w=1.4u l=20.2u m=%.15g\n"
                    ".control\nset numdgt=12\nop\nprint -0.6/i(v1) i(v1)/i(v2)\n.endc\n.end\n" % (1 / 1.01))
    shutil.copy(SPICEINIT, tmp_path / ".spiceinit")
    output = ngspice(tmp_path, deck.name)
    unit_ohms = float(re.search(r"-0.6/i\(v1\) = (\S+)", output).group(1))
    ratio = float(re.search(r"i\(v1\)/i\(v2\) = (\S+)", output).group(1))
    assert unit_ohms == pytest.approx(3770, rel=0.01)
    assert ratio == pytest.approx(1.01, rel=1e-9)


def test_leg_units_are_found():
    lines = SCHEMATIC.read_text().splitlines()
    first, second = leg_units(lines, 7)
    assert lines[first].split()[1:3] == ["B7", "L7"]
    assert lines[second].split()[1:3] == ["L7", "OUT"]


# SECOND CALCULATION
def test_nodal_solve_of_the_ideal_ladder_is_exact():
    voltages = ladder_nodal.output_voltages(8)
    assert max(abs(volts - code / 256) for code, volts in enumerate(voltages)) < 1e-14


def test_nodal_solve_against_the_hand_formula():
    # With the MSB leg 2R(1 + e), OUT = (b7 + (1 + e) c / 128) / (2 + e), c the lower seven bits.
    e = 0.01
    voltages = ladder_nodal.output_voltages(8, ladder_nodal.leg_high(8, 7, 1))
    for code in (0, 1, 127, 128, 200, 255):
        hand = ((code >> 7) + (1 + e) * (code & 127) / 128) / (2 + e)
        assert voltages[code] == pytest.approx(hand, rel=1e-12)


@pytest.fixture(scope="module")
def msb_leg_high(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("msb_leg_high")
    return run_bench(tmp_path, leg_high(tmp_path, 7, 1))


def test_msb_leg_high_agrees_with_nodal_solve(msb_leg_high):
    second = nodal(7, 1)
    assert second["dnl_lsb"] == pytest.approx(-1.2687, abs=1e-4)
    assert disagreement(msb_leg_high, second) < AGREEMENT_LSB


def test_comparison_catches_a_swapped_bit_order(tmp_path):
    bench = run_bench(tmp_path, leg_high(tmp_path, 0, 1))
    assert disagreement(bench, nodal(7, 1)) > AGREEMENT_LSB
    assert disagreement(bench, nodal(0, 1)) < AGREEMENT_LSB


def test_comparison_catches_a_factor_of_two(tmp_path, msb_leg_high):
    bench = run_bench(tmp_path, leg_high(tmp_path, 7, 2))
    assert disagreement(bench, nodal(7, 1)) > AGREEMENT_LSB
    assert disagreement(msb_leg_high, nodal(7, 2)) > AGREEMENT_LSB
    assert disagreement(bench, nodal(7, 2)) < AGREEMENT_LSB
