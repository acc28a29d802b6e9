import json
import math
import tomllib
from pathlib import Path

from . import SizingError
from .lookup import load

TARGETS = Path(__file__).resolve().parents[2] / "design" / "ia_targets.toml"
FINGER_MAX = 10.0      # um, the widest finger the PCells and our templates draw
GRID = 0.01            # um, widths are rounded to this
MIM_AREA = 1.5e-15     # F/um2
MIM_EDGE = 0.04e-15    # F/um
PAIR_VGS = 0.17         # V, the pair's Vgs at mos_tt and 27 C, which puts its source this far below VDD/2


def read_targets(path=TARGETS):
    path = Path(path)
    if not path.is_file():
        raise SizingError("targets %s are missing" % path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError("targets %s: %s" % (path, error)) from None
    if "a1a2" not in data:
        raise SizingError("targets %s hold no [a1a2] table" % path)
    return data["a1a2"]


def _fingers(width):
    """Fingers of at most FINGER_MAX, an even count where more than one is needed."""
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    if count > 1 and count % 2:
        count += 1
    return count


def _round(width):
    return round(round(width / GRID) * GRID, 4)


def _device(name, role, device, l, w, current, vds, nf=None, **extra):
    w = _round(w)
    if w <= 0:
        raise SizingError("%s: width %.4g um is not positive" % (name, w))
    record = {"name": name, "role": role, "device": device, "w_um": w, "l_um": l, "nf": nf or _fingers(w),
              "id_ua": round(current * 1e6, 4), "vds_v": vds}
    record.update(extra)
    return record


def _width(targets, role, current):
    device, l, gm_id, vds = targets["devices"][role]
    point = load(device, "mos_tt", 27).by_gm_id(l, gm_id, vds)
    return current / point["id_w"], point


def mim_side(capacitance):
    """Side in um of the square cap_cmim of this capacitance."""
    a, b, c = MIM_AREA, 4 * MIM_EDGE, -capacitance
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def pair_vds(targets, record):
    """Input-pair Vds at the corner the targets name, from the tables."""
    corner, temp, vdd = targets["pair_vds_at"]
    pair = record["devices"]["M1A"]
    fold = record["devices"]["M2A"]
    nmos = load("sg13_lv_nmos", corner, temp)
    pmos = load("sg13_lv_pmos", corner, temp)
    density = pair["id_ua"] * 1e-6 / pair["w_um"]
    source = 0.0
    for _ in range(30):
        vgs = nmos.vgs_for_current(pair["l_um"], density, 0.3, min(max(source, 0.0), 0.5))
        source = vdd / 2 - vgs
    fold_point = pmos.vgs_for_current(fold["l_um"], fold["id_ua"] * 1e-6 / fold["w_um"], 0.3)
    vdsat = pmos.at(fold["l_um"], fold_point, 0.3)["vdsat"]
    drain = vdd - vdsat - targets["fold_margin_v"]
    return drain - source


def _count(current, unit, what):
    count = current / unit
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise SizingError("%s of %.4g uA is not a whole number of %.4g uA fingers" % (what, current * 1e6, unit * 1e6))
    return int(round(count))


def _mirrored(name, role, device, l, finger, unit, current, vds):
    """A mirror device drawn from whole fingers of the reference's finger, so that the ratio holds."""
    count = _count(current, unit, name)
    return _device(name, role, device, l, finger * count, current, vds, nf=count)


def size_a1a2(targets=None):
    """W, L and nf of every device of A1/A2 and each branch current, from the targets."""
    targets = targets or read_targets()
    devices = {}

    # BIAS UNIT
    bias = targets["bias_ua"] * 1e-6
    unit_w, _ = _width(targets, "bias", bias)
    branch = targets["bias_branch_ua"] * 1e-6
    bias_l = targets["devices"]["bias"][1]
    finger_n = _round(unit_w * branch / bias)
    devices["MB1"] = _mirrored("MB1", "bias", "sg13_lv_nmos", bias_l, finger_n, branch, bias, "gate")

    # PAIR AREA FROM THE OFFSET BUDGET
    sigma = targets["raw_offset_uv"] * targets["pair_offset_share"] * 1e-6
    area = max(targets["area_min_um2"], (2 * targets["avt_nmos_mv_um"] * 1e-3 / sigma) ** 2)
    _, pair_l, _, pair_vds_est = targets["devices"]["pair"]
    pair_w = math.ceil(area / pair_l / FINGER_MAX - 1e-9) * FINGER_MAX

    # TAIL CURRENT FROM THE NOISE BUDGET
    corner, temp = targets["noise_corner"]
    hot = load("sg13_lv_nmos", corner, temp)
    target = (targets["noise_10k_nv"] * 1e-9) ** 2 / targets["load_noise_factor"]
    units = 0
    while True:
        units += 1
        if units > 64:
            raise SizingError("no tail current up to 64 bias units meets %.1f nV/rtHz" % targets["noise_10k_nv"])
        current = units * bias / 2
        try:
            vgs = hot.vgs_for_current(pair_l, current / pair_w, pair_vds_est, 0.3)
        except SizingError:
            continue        # under the table's leakage floor, far from any useful current
        point = hot.at(pair_l, vgs, pair_vds_est, 0.3)
        density = 2 * (point["sid_w"] + point["sfl10k_w"]) / (point["gm_w"] ** 2 * pair_w)
        if density <= target:
            break
    pair_current = units * bias / 2
    gm1 = point["gm_w"] * pair_w
    devices["M0"] = _mirrored("M0", "tail", "sg13_lv_nmos", bias_l, finger_n, branch, 2 * pair_current, "tail")
    for name in ("M1A", "M1B"):
        devices[name] = _device(name, "pair", "sg13_lv_nmos", pair_l, pair_w, pair_current, pair_vds_est)

    # FOLDED BRANCHES
    cascode = targets["cascode_ua"] * 1e-6
    fold_current = pair_current + cascode
    fold_w, fold_point = _width(targets, "fold", fold_current)
    fold_l = targets["devices"]["fold"][1]
    finger_p = _round(fold_w * branch / fold_current)
    for name in ("M2A", "M2B"):
        devices[name] = _mirrored(name, "fold", "sg13_lv_pmos", fold_l, finger_p, branch, fold_current,
                                  targets["devices"]["fold"][3])
    devices["MBP"] = _mirrored("MBP", "fold bias", "sg13_lv_pmos", fold_l, finger_p, branch, branch, "gate")
    for name in ("MNPB", "MNPC"):
        devices[name] = _mirrored(name, "bias branch", "sg13_lv_nmos", bias_l, finger_n, branch, branch, "sink")
    pcascode_w, pcascode_point = _width(targets, "pcascode", cascode)
    for name in ("M3A", "M3B"):
        devices[name] = _device(name, "pmos cascode", "sg13_lv_pmos", targets["devices"]["pcascode"][1],
                                pcascode_w, cascode, targets["devices"]["pcascode"][3])
    ncascode_w, _ = _width(targets, "ncascode", cascode)
    for name in ("M5A", "M5B"):
        devices[name] = _device(name, "nmos cascode", "sg13_lv_nmos", targets["devices"]["ncascode"][1],
                                ncascode_w, cascode, targets["devices"]["ncascode"][3])
    mirror_w, _ = _width(targets, "mirror", cascode)
    for name in ("M4A", "M4B"):
        devices[name] = _device(name, "mirror", "sg13_lv_nmos", targets["devices"]["mirror"][1], mirror_w,
                                cascode, targets["devices"]["mirror"][3])

    # PMOS CASCODE BIAS
    # The diode stands the fold source's Vsd plus the cascode's Vsg, both at mos_tt and 27 C.
    vsg = fold_point["vdsat"] + targets["fold_margin_v"] + pcascode_point["vgs"]
    diode_device, diode_l = targets["devices"]["cascode_bias"][:2]
    diode = load(diode_device, "mos_tt", 27).at(diode_l, vsg, vsg)
    devices["MBPC"] = _device("MBPC", "cascode bias", diode_device, diode_l, branch / diode["id_w"], branch, "gate")

    # SECOND STAGE
    second = targets["second_ua"] * 1e-6
    second_w, _ = _width(targets, "second", second)
    devices["M6"] = _device("M6", "second stage", "sg13_lv_pmos", targets["devices"]["second"][1], second_w,
                            second, targets["devices"]["second"][3])
    devices["M7"] = _mirrored("M7", "second stage sink", "sg13_lv_nmos", bias_l, finger_n, branch, second, "sink")

    # COMPENSATION
    cc = gm1 / (2 * math.pi * targets["gbw_mhz"] * 1e6)
    side = math.floor(mim_side(cc) * 2) / 2
    rs_units = max(1, round(targets["rs_volts"] / (cascode * targets["unit_ohm"])))

    record = {
        "cell": targets["cell"],
        "devices": devices,
        "passives": {
            "CC": {"kind": "cap_cmim", "w_um": side, "l_um": side,
                   "c_pf": round((MIM_AREA * side * side + 4 * MIM_EDGE * side) * 1e12, 4)},
            "RZ": {"kind": "rppd", "units": targets["rz_units"], "w_um": 1.4, "l_um": 20.2},
            "RS": {"kind": "rppd", "units": rs_units, "w_um": 1.4, "l_um": 20.2},
        },
        "currents_ua": {
            "bias": targets["bias_ua"], "tail": round(2 * pair_current * 1e6, 4),
            "pair": round(pair_current * 1e6, 4), "fold": round(fold_current * 1e6, 4),
            "cascode": targets["cascode_ua"], "second": targets["second_ua"],
            "fold_bias": targets["bias_branch_ua"], "cascode_bias": targets["bias_branch_ua"],
        },
    }
    vds = pair_vds(targets, record)
    if vds < targets["pair_vds_min_v"]:
        raise SizingError("input-pair Vds %.3f V at %s %d C %.2f V is under %.2f V"
                          % ((vds,) + tuple(targets["pair_vds_at"]) + (targets["pair_vds_min_v"],)))

    # SUPPLY CURRENT AND LOADED GAIN
    supply = 2 * fold_current + second + 2 * branch
    if supply > targets["current_ua"] * 1e-6:
        raise SizingError("branch currents add up to %.2f uA, over the %.1f uA target"
                          % (supply * 1e6, targets["current_ua"]))
    load_ohm = 1 / sum(1 / (units * targets["unit_ohm"]) for units in targets["load_units"])
    gain = hand_gain(record, load_ohm)["gain_db"]
    if gain < targets["gain_db"]:
        raise SizingError("loaded gain %.1f dB at mos_tt and 27 C is under the %.1f dB target" % (gain, targets["gain_db"]))
    record["estimates"] = {"pair_vds_v": round(float(vds), 4), "gm1_hot_us": round(float(gm1) * 1e6, 3),
                           "cc_pf_wanted": round(float(cc) * 1e12, 4), "supply_ua": round(supply * 1e6, 4),
                           "gain_db": round(float(gain), 2)}
    return record


def write_record(record, path):
    Path(path).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")


def _point(record, name, corner, temp, vds, vsb=0.0):
    dev = record["devices"][name]
    table = load(dev["device"], corner, temp)
    density = dev["id_ua"] * 1e-6 / dev["w_um"]
    vgs = table.vgs_for_current(dev["l_um"], density, vds, vsb)
    point = table.at(dev["l_um"], vgs, vds, vsb)
    return {key: point[key] * dev["w_um"] for key in ("gm_w", "gds_w", "sid_w", "sfl10k_w")}


def hand_gain(record, load_ohm, corner="mos_tt", temp=27, vdd=1.2):
    """Loaded open-loop gain from the tables: gm1 (Rp || Rn) times gm6 (RL || ro6 || ro7)."""
    pair_vsb = vdd / 2 - PAIR_VGS
    p1 = _point(record, "M1B", corner, temp, record["devices"]["M1B"]["vds_v"], pair_vsb)
    p2 = _point(record, "M2B", corner, temp, record["devices"]["M2B"]["vds_v"])
    p3 = _point(record, "M3B", corner, temp, record["devices"]["M3B"]["vds_v"])
    p5 = _point(record, "M5B", corner, temp, record["devices"]["M5B"]["vds_v"])
    p4 = _point(record, "M4B", corner, temp, record["devices"]["M4B"]["vds_v"])
    p6 = _point(record, "M6", corner, temp, record["devices"]["M6"]["vds_v"])
    p7 = _point(record, "M7", corner, temp, vdd / 2)
    upper = (p3["gm_w"] / p3["gds_w"]) / (p1["gds_w"] + p2["gds_w"])
    lower = (p5["gm_w"] / p5["gds_w"]) / p4["gds_w"]
    first = p1["gm_w"] / (1 / upper + 1 / lower)
    second = p6["gm_w"] / (1 / load_ohm + p6["gds_w"] + p7["gds_w"])
    return {"first": first, "second": second, "gain": first * second,
            "gain_db": 20 * math.log10(first * second)}


def hand_noise(record, corner="mos_tt", temp=27, vdd=1.2):
    """Input noise at 10 kHz from the tables: the pair, the fold sources and the mirror, in nV/rtHz."""
    pair_vsb = vdd / 2 - PAIR_VGS
    p1 = _point(record, "M1B", corner, temp, record["devices"]["M1B"]["vds_v"], pair_vsb)
    power = 0.0
    for name, vsb in (("M1B", pair_vsb), ("M2B", 0.0), ("M4B", 0.0)):
        point = _point(record, name, corner, temp, record["devices"][name]["vds_v"], vsb)
        power += 2 * (point["sid_w"] + point["sfl10k_w"])
    return math.sqrt(power) / p1["gm_w"] * 1e9
