import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import spicebench
from conftest import signoff_config
from kelpair import prim

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
TOLERANCE = 0.02
RES_CELL = "res_rppd_w1p4u_l20p2u"
RES_HALF = "res_rppd_w1p4u_l10p1u"
CAP_CELL = "cap_cmim_w32p6u_l32p6u"
CAP_HALF = "cap_cmim_w32p6u_l16p3u"
AC_HZ = 1e6


class FigureError(Exception):
    pass


# MODEL CARDS

def model_text(name, models=MODELS):
    path = Path(models) / name
    if not path.is_file():
        raise FigureError("model file %s is missing" % path)
    return path.read_text()


def section(text, start, end, name):
    """The lines after '.START name ...' up to '.END name', compared without case."""
    match = re.search(r"^\s*\.%s\s+%s(?:[ \t][^\n]*)?$(.*?)^\s*\.%s\s+%s\s*$" % (start, re.escape(name), end,
                                                                               re.escape(name)),
                      text, re.I | re.M | re.S)
    if not match:
        raise FigureError("no .%s %s ... .%s %s in the model file" % (start, name, end, name))
    return match.group(1)


def value_of(text, name):
    """The one value given to name in text (name=value), as a number."""
    found = set(re.findall(r"(?<![\w.])%s\s*=\s*([^\s()]+)" % re.escape(name), text, re.I))
    if len(found) != 1:
        raise FigureError("%s is given %d values in the model text" % (name, len(found)))
    try:
        return spicebench.spice_number(found.pop())
    except spicebench.BenchError as error:
        raise FigureError("%s: %s" % (name, error)) from None


def rppd_card(models=MODELS):
    """Sheet resistance at res_typ (ohm/sq) and the head resistance coefficient rzspec (ohm m)."""
    corner = section(model_text("cornerRES.lib", models), "lib", "endl", "res_typ")
    subckt = section(model_text("resistors_mod.lib", models), "subckt", "ends", "rppd")
    return {"rsh": value_of(corner, "rsh_rppd"), "rzspec": value_of(subckt, "rzspec")}


def cmim_card(models=MODELS):
    """Area and perimeter densities of cmim_core at cap_typ, per model unit, and the subcircuit's scale sf."""
    corner = section(model_text("cornerCAP.lib", models), "lib", "endl", "cap_typ")
    library = model_text("capacitors_mod.lib", models)
    model = re.search(r"^\s*\.model\s+cmim_core\s+C\s*\((.*?)\)", library, re.I | re.M | re.S)
    if not model:
        raise FigureError("no .model cmim_core in capacitors_mod.lib")
    card = {}
    for key in ("CJ", "CJSW"):
        text = re.search(r"(?<![\w])%s\s*=\s*(\S+)" % key, model.group(1), re.I)
        if not text:
            raise FigureError("cmim_core has no %s" % key)
        raw = text.group(1)
        card[key] = value_of(corner, raw) if re.match(r"^[a-z_]\w*$", raw, re.I) else value_of(model.group(1), key)
    card["sf"] = value_of(section(library, "subckt", "ends", "cap_cmim"), "sf")
    return card


def rppd_hand(card, w, l):
    """Sheet resistance times squares plus the two heads of rzspec / w."""
    return card["rsh"] * l / w + 2 * card["rzspec"] / w


def cmim_hand(card, w, l):
    """Area density times area plus perimeter density times perimeter, in the model's units (sf)."""
    w_unit, l_unit = w / card["sf"], l / card["sf"]
    return card["CJ"] * w_unit * l_unit + card["CJSW"] * 2 * (w_unit + l_unit)


def agrees(measured, hand, tolerance=TOLERANCE):
    """True when measured lies within tolerance of hand, relative to hand."""
    if not (hand > 0 and measured == measured):
        raise FigureError("cannot compare %r with %r" % (measured, hand))
    return abs(measured - hand) <= tolerance * hand


# EXTRACTION AND SIMULATION

def extract(folder, cells):
    """build/extracted/CELL.spice of each cell in folder/gds, through a configuration of the folder's own."""
    config = signoff_config(folder, "case", cells, "gds")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    run = subprocess.run(["signoff", "extract", config] + sorted(cells), cwd=folder,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    netlists = {cell: folder / "build" / "extracted" / (cell + ".spice") for cell in cells}
    missing = [str(path) for path in netlists.values() if not path.is_file()]
    assert not missing, "signoff extract wrote no %s" % ", ".join(missing)
    return netlists


def resistance(netlist, cell, folder):
    """PLUS to MINUS in ohm, from the current at 1 V with the substrate at MINUS, at res_typ."""
    deck = spicebench.prepare(folder) / (cell + "_r.spice")
    deck.write_text("\n".join([
        "* resistance of %s" % cell,
        ".lib cornerRES.lib res_typ",
        ".include %s" % netlist,
        "XR plus 0 0 %s" % cell,
        "VP plus 0 1",
        ".control",
        "op",
        "let ohm = 1 / (-i(VP))",
        "print ohm",
        ".endc",
        ".end", ""]))
    return spicebench.printed(spicebench.run_ngspice(deck), "ohm", deck)


def capacitance(netlist, cell, folder):
    """PLUS to MINUS in F, from the current into MINUS held at ground with 1 V AC on PLUS, at cap_typ."""
    deck = spicebench.prepare(folder) / (cell + "_c.spice")
    deck.write_text("\n".join([
        "* capacitance of %s" % cell,
        ".lib cornerCAP.lib cap_typ",
        ".include %s" % netlist,
        "XC plus minus %s" % cell,
        "VP plus 0 dc 0 ac 1",
        "VM minus 0 0",
        ".control",
        "ac lin 1 %g %g" % (AC_HZ, AC_HZ),
        "let farad = imag(i(VM)) / (2 * pi * %g)" % AC_HZ,
        "print farad",
        ".endc",
        ".end", ""]))
    return spicebench.printed(spicebench.run_ngspice(deck), "farad", deck)


def ports_of(netlist, cell):
    match = re.search(r"^\s*\.subckt\s+%s\s+(.*)$" % re.escape(cell), Path(netlist).read_text(), re.I | re.M)
    if not match:
        raise FigureError("%s holds no .subckt %s" % (netlist, cell))
    return match.group(1).split()


@pytest.fixture(scope="module")
def figures(g, tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    for w, l in (("1.4u", "20.2u"), ("1.4u", "10.1u")):
        prim.resistor(g, w=w, l=l, out=folder / "gds")
    for w, l in (("32.6u", "32.6u"), ("32.6u", "16.3u")):
        prim.capacitor(g, w=w, l=l, out=folder / "gds")
    netlists = extract(folder, [RES_CELL, RES_HALF, CAP_CELL, CAP_HALF])
    for cell in (RES_CELL, RES_HALF):
        assert ports_of(netlists[cell], cell) == ["PLUS", "MINUS", "SUB"]
    for cell in (CAP_CELL, CAP_HALF):
        assert ports_of(netlists[cell], cell) == ["PLUS", "MINUS"]
    run = folder / "run"
    try:
        return {
            "ohm": {cell: resistance(netlists[cell], cell, run) for cell in (RES_CELL, RES_HALF)},
            "farad": {cell: capacitance(netlists[cell], cell, run) for cell in (CAP_CELL, CAP_HALF)},
            "netlists": netlists,
        }
    except spicebench.BenchError as error:
        pytest.fail(str(error))


# HAND CALCULATIONS

def test_rppd_unit_agrees_with_the_model_card(figures):
    # The model widens w by 12 nm in all (6 nm in weff, 6 nm in xw), so the body reads 0.85 % under the hand value.
    hand = rppd_hand(rppd_card(), 1.4e-6, 20.2e-6)
    measured = figures["ohm"][RES_CELL]
    assert 3700 < hand < 3900
    assert agrees(measured, hand), (measured, hand)


def test_half_length_rppd_unit_fails_the_comparison(figures):
    hand = rppd_hand(rppd_card(), 1.4e-6, 20.2e-6)
    measured = figures["ohm"][RES_HALF]
    assert measured > 0
    assert not agrees(measured, hand), (measured, hand)


def test_mim_cell_agrees_with_the_model_card(figures):
    hand = cmim_hand(cmim_card(), 32.6e-6, 32.6e-6)
    measured = figures["farad"][CAP_CELL]
    assert 1.5e-12 < hand < 1.7e-12
    assert agrees(measured, hand), (measured, hand)


def test_half_length_mim_cell_fails_the_comparison(figures):
    hand = cmim_hand(cmim_card(), 32.6e-6, 32.6e-6)
    measured = figures["farad"][CAP_HALF]
    assert measured > 0
    assert not agrees(measured, hand), (measured, hand)


def test_extracted_netlists_hold_the_kit_devices(figures):
    assert re.search(r"\brppd\b.*\bw=1\.4u?\b", figures["netlists"][RES_CELL].read_text(), re.I)
    assert re.search(r"\bcap_cmim\b", figures["netlists"][CAP_CELL].read_text(), re.I)


# THE CARDS AS READ

def test_model_cards_give_the_known_figures():
    rppd = rppd_card()
    assert rppd["rsh"] == pytest.approx(260.0)
    assert 2 * rppd["rzspec"] / 1.4e-6 == pytest.approx(50.0)
    cmim = cmim_card()
    assert cmim["CJ"] == pytest.approx(1.5e-15)
    assert cmim["CJSW"] == pytest.approx(40e-18)
    assert cmim["sf"] == pytest.approx(1e-6)


def copy_models(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in ("cornerRES.lib", "resistors_mod.lib", "cornerCAP.lib", "capacitors_mod.lib"):
        shutil.copy(MODELS / name, folder / name)
    return folder


DAMAGED = [
    ("no cornerRES.lib", "cornerRES.lib", rppd_card, None),
    ("no resistors_mod.lib", "resistors_mod.lib", rppd_card, None),
    ("no cornerCAP.lib", "cornerCAP.lib", cmim_card, None),
    ("no capacitors_mod.lib", "capacitors_mod.lib", cmim_card, None),
    ("garbled rsh_rppd", "cornerRES.lib", rppd_card, (r"(\.LIB res_typ.*?rsh_rppd\s*=\s*)260\.0", r"\g<1>2x6")),
    ("no res_typ", "cornerRES.lib", rppd_card, (r"\.LIB res_typ", ".LIB res_none")),
    ("empty rzspec", "resistors_mod.lib", rppd_card, (r"\+rzspec=35e-6", "+rzspec=")),
    ("two rzspec", "resistors_mod.lib", rppd_card, (r"\+rzspec=35e-6", "+rzspec=35e-6 rzspec=36e-6")),
    ("no cap_carea", "cornerCAP.lib", cmim_card, (r"(\.LIB cap_typ\s*\n)\.param cap_carea = 1\.5E-15", r"\g<1>")),
    ("no CJSW", "capacitors_mod.lib", cmim_card, (r"CJSW=40E-18", "")),
    ("no cmim_core", "capacitors_mod.lib", cmim_card, (r"\.model cmim_core", "* .model cmim_core")),
]


@pytest.mark.parametrize("label,name,card,damage", DAMAGED, ids=[case[0] for case in DAMAGED])
def test_missing_or_garbled_card_fails(tmp_path, label, name, card, damage):
    folder = copy_models(tmp_path)
    path = folder / name
    if damage is None:
        path.unlink()
    else:
        text, count = re.subn(damage[0], damage[1], path.read_text(), count=1, flags=re.S)
        assert count == 1
        path.write_text(text)
    with pytest.raises(FigureError):
        card(folder)


@pytest.mark.parametrize("measured,hand,result", [(102, 100, True), (102.5, 100, False), (98, 100, True),
                                                  (97.5, 100, False), (100, 102, True), (100, 97.5, False)])
def test_agreement_is_relative_to_the_hand_value(measured, hand, result):
    assert agrees(measured, hand) is result


@pytest.mark.parametrize("measured,hand", [(float("nan"), 100), (100, 0), (100, -5)])
def test_agreement_without_a_figure_fails(measured, hand):
    with pytest.raises(FigureError):
        agrees(measured, hand)


def test_ngspice_without_the_figure_fails(tmp_path):
    deck = spicebench.prepare(tmp_path) / "nothing.spice"
    deck.write_text("* prints nothing\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spicebench.BenchError):
        spicebench.printed(spicebench.run_ngspice(deck), "ohm", deck)
