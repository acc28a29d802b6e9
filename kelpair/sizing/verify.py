import math
import re
import tempfile

from . import SizingError, spice
from .lookup import load

LIMIT = 0.02            # table against a direct operating point
NOISE_LIMIT = 0.05      # table against .noise
QUANTITIES = ("id_w", "gm_id", "gm_gds", "ft", "sid_w", "sfl10k_w")
NOISE_QUANTITIES = ("sid_w", "sfl10k_w", "total10k_w")
WIDTH = 40.0            # um, so that the check also holds the scaling with width
FINGERS = 4
AC_HZ = 1e6
HIGH_HZ = 1e6           # above the flicker corner, and far below the rise of the noise near fug
_PRINTED = re.compile(r"^(\w+) = (\S+)$")


def compare(table, direct, limit, quantities=QUANTITIES):
    """table/direct - 1 of each quantity; raises when any is over limit in either sense."""
    errors, over = {}, []
    for name in quantities:
        if name not in table or name not in direct:
            raise SizingError("%s is missing from the %s values" % (name, "table" if name not in table else "direct"))
        mine, theirs = table[name], direct[name]
        if not (math.isfinite(mine) and math.isfinite(theirs)) or theirs == 0:
            raise SizingError("%s cannot be compared: table %r, direct %r" % (name, mine, theirs))
        errors[name] = mine / theirs - 1
        if not abs(errors[name]) <= limit:
            over.append("%s %.4g against %.4g (%+.2f %%)" % (name, mine, theirs, 100 * errors[name]))
    if over:
        raise SizingError("the table is off by more than %g %%: %s" % (100 * limit, "; ".join(over)))
    return errors


def _values(output, names, deck):
    values = {}
    for line in output.splitlines():
        match = _PRINTED.match(line.strip())
        if match:
            values[match.group(1).lower()] = match.group(2)
    found = {}
    for name in names:
        if name not in values:
            raise SizingError("ngspice printed no %s for %s" % (name, deck))
        try:
            found[name] = float(values[name])
        except ValueError:
            raise SizingError("ngspice printed %s = %s for %s" % (name, values[name], deck)) from None
        if not math.isfinite(found[name]):
            raise SizingError("ngspice printed %s = %s for %s" % (name, values[name], deck))
    return found


def _bench(device, corner, temp, l, vgs, vds, vsb, width, fingers, title, drain="d"):
    sign = spice.sign(device)
    return [title,
            ".lib cornerMOSlv.lib %s" % corner,
            ".temp %d" % temp,
            "XM %s g 0 b %s w=%gu l=%gu ng=%d" % (drain, device, width, l, fingers),
            "VD d 0 %.6g" % (sign * vds),
            "VG g 0 %.6g ac 1" % (sign * vgs),
            "VB b 0 %.6g" % (-sign * vsb)]


def direct_point(device, corner, temp, l, vgs, vds, vsb=0.0, width=WIDTH, fingers=FINGERS, folder=None):
    """Per-um figures of one device from its own operating point, with cgg from the gate current in .ac."""
    spice.check_device(device, corner, temp)
    inner = spice.inner(device)
    lines = _bench(device, corner, temp, l, vgs, vds, vsb, width, fingers,
                   "* direct operating point of %s at %s, %d C" % (device, corner, temp))
    lines += [".control", "set num_threads=1", "op",
              "let id_a = %g * i(VD)" % -spice.sign(device)]
    for name in ("gm", "gds", "sid", "sfl"):
        lines.append("let %s_op = %s[%s]" % (name, inner, name))
    lines += ["print id_a gm_op gds_op sid_op sfl_op",
              "ac lin 1 %g %g" % (AC_HZ, AC_HZ),
              "let cgg_ac = -imag(i(VG)) / (2 * pi * %g)" % AC_HZ,
              "print cgg_ac", ".endc", ".end", ""]
    with tempfile.TemporaryDirectory(prefix="kelpair-verify-") as scratch:
        run_folder = spice.prepare(folder or scratch)
        output = spice.run(run_folder, "\n".join(lines), "direct.sp")
    values = _values(output, ("id_a", "gm_op", "gds_op", "sid_op", "sfl_op", "cgg_ac"), "the direct point")
    if not values["id_a"] > 0:
        raise SizingError("the direct point has a drain current of %g A" % values["id_a"])
    return {"id_w": values["id_a"] / width,
            "gm_id": values["gm_op"] / values["id_a"],
            "gm_gds": values["gm_op"] / values["gds_op"],
            "ft": values["gm_op"] / (2 * math.pi * values["cgg_ac"]),
            "sid_w": values["sid_op"] / width,
            "sfl10k_w": values["sfl_op"] / 1e4 / width}


def direct_noise(device, corner, temp, l, vgs, vds, vsb=0.0, width=WIDTH, fingers=FINGERS, folder=None):
    """Drain current noise per um from .noise through a 0 V sense source and a 1 ohm CCVS.

    The density is A + B/f at 10 kHz and at HIGH_HZ, which gives the thermal part A and the flicker part B/f.
    """
    spice.check_device(device, corner, temp)
    lines = _bench(device, corner, temp, l, vgs, vds, vsb, width, fingers,
                   "* drain current noise of %s at %s, %d C" % (device, corner, temp), drain="dx")
    lines += ["VSENSE d dx 0",
              "HSENSE out 0 VSENSE 1",
              ".control", "set num_threads=1",
              "noise v(out) VG dec 1 1e4 %g" % HIGH_HZ,
              "setplot noise1",
              "let points = length(onoise_spectrum)",
              "let s10k = onoise_spectrum[0] ^ 2",
              "let shigh = onoise_spectrum[points - 1] ^ 2",
              "let f10k = frequency[0]",
              "let fhigh = frequency[points - 1]",
              "print s10k shigh f10k fhigh", ".endc", ".end", ""]
    with tempfile.TemporaryDirectory(prefix="kelpair-verify-") as scratch:
        run_folder = spice.prepare(folder or scratch)
        output = spice.run(run_folder, "\n".join(lines), "noise.sp")
    values = _values(output, ("s10k", "shigh", "f10k", "fhigh"), "the noise bench")
    low, high = values["f10k"], values["fhigh"]
    if abs(low / 1e4 - 1) > 1e-6 or abs(high / HIGH_HZ - 1) > 1e-6:
        raise SizingError("the noise bench ran at %g and %g Hz, not 10 kHz and %g Hz" % (low, high, HIGH_HZ))
    thermal = (high * values["shigh"] - low * values["s10k"]) / (high - low)
    return {"sid_w": thermal / width,
            "sfl10k_w": (values["s10k"] - thermal) / width,
            "total10k_w": values["s10k"] / width}


def _table(device, corner, temp, table):
    table = table or load(device, corner, temp)
    if (table.device, table.corner, table.temp) != (device, corner, temp):
        raise SizingError("%r is not the table of %s at %s, %d C" % (table, device, corner, temp))
    return table


def compare_point(device, corner, temp, l, vgs, vds, vsb=0.0, table=None, limit=LIMIT, width=WIDTH,
                  fingers=FINGERS, folder=None):
    """Relative error of each table figure against a direct operating point (a 40 um, 4-finger device)."""
    values = _table(device, corner, temp, table).at(l, vgs, vds, vsb)
    direct = direct_point(device, corner, temp, l, vgs, vds, vsb, width, fingers, folder)
    return compare(values, direct, limit)


def compare_noise(device, corner, temp, l, vgs, vds, vsb=0.0, table=None, limit=NOISE_LIMIT, width=WIDTH,
                  fingers=FINGERS, folder=None):
    """Relative error of the table's thermal, flicker and total noise at 10 kHz against .noise."""
    values = dict(_table(device, corner, temp, table).at(l, vgs, vds, vsb))
    values["total10k_w"] = values["sid_w"] + values["sfl10k_w"]
    direct = direct_noise(device, corner, temp, l, vgs, vds, vsb, width, fingers, folder)
    return compare(values, direct, limit, NOISE_QUANTITIES)
