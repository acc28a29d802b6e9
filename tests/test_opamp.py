import copy
import math
import re
from pathlib import Path

import pytest

from kelpair.blocks import opamp as generator
from kelpair.sizing import SizingError, opamp, spice

ROOT = Path(__file__).resolve().parents[1]
LOAD = 1 / (1 / (59 * 3769.56) + 1 / (32 * 3769.56))


@pytest.fixture(scope="module")
def record():
    return opamp.size_a1a2()


def test_sizes_hold_the_budgets(record):
    pair = record["devices"]["M1A"]
    assert pair["w_um"] * pair["l_um"] >= 1600
    for device in record["devices"].values():
        assert device["w_um"] / device["nf"] <= opamp.FINGER_MAX + 1e-9, device["name"]
    assert record["currents_ua"]["fold"] == record["currents_ua"]["pair"] + record["currents_ua"]["cascode"]
    assert record["estimates"]["pair_vds_v"] >= 0.2


def test_mirrors_are_whole_fingers_of_their_reference(record):
    unit = record["devices"]["MB1"]
    finger = unit["w_um"] / unit["nf"]
    for name in ("M0", "M7", "MNPB", "MNPC"):
        device = record["devices"][name]
        assert device["w_um"] / device["nf"] == pytest.approx(finger, abs=1e-6), name
        assert device["id_ua"] == pytest.approx(record["currents_ua"]["bias"] * device["nf"] / unit["nf"])


def _margin(targets, shift):
    """Targets whose fold margin leaves the pair shift volts above its 0.2 V."""
    record = opamp.size_a1a2(targets)
    changed = copy.deepcopy(targets)
    changed["fold_margin_v"] += opamp.pair_vds(targets, record) - targets["pair_vds_min_v"] - shift
    return changed


def test_pair_vds_just_past_the_limit_is_refused():
    targets = opamp.read_targets()
    with pytest.raises(SizingError, match="input-pair Vds 0.19"):
        opamp.size_a1a2(_margin(targets, -0.002))


def test_pair_vds_just_inside_the_limit_is_sized():
    targets = opamp.read_targets()
    record = opamp.size_a1a2(_margin(targets, 0.002))
    assert record["estimates"]["pair_vds_v"] == pytest.approx(0.202, abs=1e-3)


def test_current_target_just_under_the_branch_currents_is_refused(record):
    targets = opamp.read_targets()
    supply = record["estimates"]["supply_ua"]
    with pytest.raises(SizingError, match="over the"):
        opamp.size_a1a2(dict(targets, current_ua=supply - 0.01))
    assert opamp.size_a1a2(dict(targets, current_ua=supply + 0.01))["estimates"]["supply_ua"] == supply


def test_gain_target_just_over_the_estimate_is_refused(record):
    targets = opamp.read_targets()
    gain = record["estimates"]["gain_db"]
    with pytest.raises(SizingError, match="loaded gain"):
        opamp.size_a1a2(dict(targets, gain_db=gain + 0.01))
    opamp.size_a1a2(dict(targets, gain_db=gain - 0.01))


def test_missing_or_garbled_targets_fail(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        opamp.read_targets(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[a1a2\nnoise = 1\n")
    with pytest.raises(SizingError):
        opamp.read_targets(bad)
    other = tmp_path / "other.toml"
    other.write_text("[a3]\nnoise = 1\n")
    with pytest.raises(SizingError, match="no \\[a1a2\\]"):
        opamp.read_targets(other)


def test_netlist_holds_only_kit_devices(record):
    text = generator.netlist(record)
    for line in text.splitlines():
        if line.startswith("X"):
            assert re.search(r" (sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim) ", line), line
            assert " m=" not in line
    assert text == generator.netlist(record)


def test_committed_benches_are_current():
    module = _bench_module()
    record = opamp.size_a1a2()
    assert (ROOT / "benches" / "opamp.sp").read_text() == module.ac_deck(record)
    for code, _ in module.CODES:
        assert (ROOT / "benches" / ("opamp_loop%s.sp" % code)).read_text() == module.loop_deck(record, code)
    assert (ROOT / "benches" / "opamp_step.sp").read_text() == module.step_deck(record)
    assert (ROOT / "benches" / "opamp_offset.sp").read_text() == module.offset_deck(record)


# SECOND CALCULATION
OPEN_LOOP = """open-loop check of A1/A2 at mos_tt, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
{cell}
VDD vdd 0 1.2
IB 0 ib dc 2u
VIN inp 0 dc 0.6 ac 1
X1 vdd 0 inp fbk out ib opamp_a1a2
RF out fbk 1e9
CF fbk 0 1
RL out half {load}
VH half 0 0.6
.control
set num_threads=1
op
let vds_m4 = v(x1.mb)
let vds_m5 = {m5}
let vds_m1 = {m1}
let vds_m3 = {m3}
let vds_m2 = {m2}
echo vds_m4 = $&vds_m4
echo vds_m5 = $&vds_m5
echo vds_m1 = $&vds_m1
echo vds_m3 = $&vds_m3
echo vds_m2 = $&vds_m2
ac lin 1 1 1
let a0 = mean(db(v(out)))
echo gain_db = $&a0
noise v(out) vin lin 1 1e4 1e4
setplot noise1
let vn = mean(inoise_spectrum) * 1e9
echo vn_10k_nv = $&vn
.endc
.end
"""


@pytest.fixture(scope="module")
def simulated(record, tmp_path_factory):
    folder = spice.prepare(tmp_path_factory.mktemp("openloop"))
    deck = OPEN_LOOP.format(cell=generator.netlist(record), load=LOAD, m5="v(x1.o1)-v(x1.mb)",
                            m1="v(x1.fb)-v(x1.ts)", m3="v(x1.fb)-v(x1.o1)", m2="1.2-v(x1.fb)")
    output = spice.run(folder, deck)
    values = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    return {key: float(value) for key, value in values.items()}


def _operating(record, simulated):
    changed = copy.deepcopy(record)
    for name, key in (("M4B", "vds_m4"), ("M5B", "vds_m5"), ("M1B", "vds_m1"), ("M3B", "vds_m3"),
                      ("M2B", "vds_m2")):
        changed["devices"][name]["vds_v"] = round(simulated[key], 3)
    return changed


def test_hand_gain_agrees_with_the_simulation(record, simulated):
    hand = opamp.hand_gain(_operating(record, simulated), LOAD)
    ratio = hand["gain"] / 10 ** (simulated["gain_db"] / 20)
    assert 0.8 <= ratio <= 1.2, (hand["gain_db"], simulated["gain_db"])


def test_hand_gain_with_half_the_pair_gm_fails(record, simulated):
    changed = _operating(record, simulated)
    changed["devices"]["M1B"]["id_ua"] /= 2     # in weak inversion half the current is half the gm
    hand = opamp.hand_gain(changed, LOAD)
    ratio = hand["gain"] / 10 ** (simulated["gain_db"] / 20)
    assert not 0.8 <= ratio <= 1.2


def test_hand_noise_agrees_with_the_simulation(record, simulated):
    hand = opamp.hand_noise(_operating(record, simulated))
    assert 0.8 <= hand / simulated["vn_10k_nv"] <= 1.2, (hand, simulated["vn_10k_nv"])
    assert not 0.8 <= 2 * hand / simulated["vn_10k_nv"] <= 1.2
    assert not 0.8 <= hand / 2 / simulated["vn_10k_nv"] <= 1.2
    assert math.isfinite(hand)


# WORST-CASE PICKING OF THE OP-AMP BENCH
def _bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_opamp_benches", ROOT / "benches" / "make_opamp_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _lowpass(name, source, node, q):
    """Second-order low-pass at 1 MHz from source to node with quality factor q."""
    inductance, capacitance = 1e-6, 1 / ((2 * math.pi * 1e6) ** 2 * 1e-6)
    resistance = math.sqrt(inductance / capacitance) / q
    return ["R%s %s %s_m %g" % (name, source, name, resistance), "L%s %s_m %s %g" % (name, name, node, inductance),
            "C%s %s 0 %g" % (name, node, capacitance)]


SWEEP = [10 * 10 ** (k / 20) for k in range(141)]      # the bench's own sweep, 20 points a decade


def _gain_db(q, f):
    x = f / 1e6
    return -10 * math.log10((1 - x * x) ** 2 + (x / q) ** 2)


def _peak_db(q):
    return max(_gain_db(q, f) for f in SWEEP) - _gain_db(q, SWEEP[0])


def _ratio_db(q, reference=0.5):
    return max(_gain_db(q, f) - _gain_db(reference, f) for f in SWEEP)


def _synthetic(quality, fa, fb):
    """Stand-ins for the bench's nets: each network output is a low-pass of known peaking."""
    lines = ["synthetic op-amp bench", ".subckt stub vdd", "VFA fa 0 %g" % fa, "VFB fb 0 %g" % fb, "VTS ts 0 0.1",
             "RL vdd 0 1k", ".ends stub", "VDDOL vddol 0 1.2", "XOL vddol stub",
             "VOL vol 0 dc 0 ac 1", "ROL vol outol 1k", "ROL2 outol 0 1k"]
    for code, (dm, cm1, cm2) in quality.items():
        for tag in ("r", "i"):
            t = tag + code
            lines += ["VDP%s pd%s 0 dc 0 ac 0" % (t, t), "VDN%s pn%s 0 dc 0 ac 0" % (t, t),
                      "VC%s pc%s 0 dc 0 ac 0" % (t, t)]
            lines += _lowpass("d" + t, "pd" + t, "xd" + t, dm) + _lowpass("n" + t, "pn" + t, "xn" + t, dm)
            first, second = (cm1, cm2) if tag == "r" else (0.5, 0.5)
            lines += _lowpass("c" + t, "pc" + t, "xc" + t, first) + _lowpass("e" + t, "pc" + t, "xe" + t, second)
            lines += ["E1%s o1%s 0 vol='v(xd%s) + v(xc%s)'" % (t, t, t, t),
                      "E2%s o2%s 0 vol='v(xn%s) + v(xe%s)'" % (t, t, t, t)]
    return lines


def _run_synthetic(tmp_path, quality, fa=0.5, fb=0.4):
    module = _bench_module()
    loop = " ".join(quality)
    lines = _synthetic(quality, fa, fb) + [".control", "set num_threads=1"] + module.op_lines()
    lines += module.dm_lines(loop) + module.cm_lines(loop) + [".endc", ".end"]
    folder = spice.prepare(tmp_path / "synthetic")
    output = spice.run(folder, "\n".join(lines) + "\n")
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


@pytest.mark.parametrize("order", [("11", "00"), ("00", "11")])
def test_bench_takes_the_worst_code_in_either_order(tmp_path, order):
    quality = {order[0]: (2.0, 1.5, 0.8), order[1]: (1.2, 0.9, 3.0)}
    figures = _run_synthetic(tmp_path, quality)
    dm_worst = max(_peak_db(quality[c][0]) for c in quality)
    cm_worst = max(_ratio_db(quality[c][i]) for c in quality for i in (1, 2))
    assert figures["dm_peaking_db"] == pytest.approx(dm_worst, abs=0.01)
    assert figures["cm_peaking_db"] == pytest.approx(cm_worst, abs=0.01)
    assert figures["cm_peaking_db_c" + order[1]] == pytest.approx(_ratio_db(3.0), abs=0.01)
    assert figures["cm_peaking_db_c" + order[0]] == pytest.approx(_ratio_db(1.5), abs=0.01)


@pytest.mark.parametrize("fa, fb, low", [(0.5, 0.4, 0.3), (0.4, 0.5, 0.3)])
def test_bench_takes_the_smaller_pair_vds_in_either_order(tmp_path, fa, fb, low):
    figures = _run_synthetic(tmp_path, {"11": (0.5, 0.5, 0.5)}, fa, fb)
    assert figures["pair_vds_v"] == pytest.approx(low, abs=1e-9)
    assert figures["idd_ua"] == pytest.approx(1200, rel=1e-6)


def test_bench_prints_a_common_mode_response_under_the_reference_as_it_is(tmp_path):
    figures = _run_synthetic(tmp_path, {"11": (0.5, 0.3, 0.3)})
    assert figures["cm_peaking_db"] == pytest.approx(_ratio_db(0.3), abs=0.01)
    assert figures["cm_peaking_db"] < 0
