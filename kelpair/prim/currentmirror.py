import math
import re
from fractions import Fraction

from ..tech import rules as r
from ..tech import templates as t
from . import array
from . import common as c
from . import diffpair
from . import row

PORTS = ("DA", "DB", "S", "B")
RATIO_MAX = 64
STYLE = "islands"
SIDES = {"A": "top", "B": "top"}    # every gate head under the one DA strap
ENDS = ("top", "top")
STRAPS = {"top": "DA"}

_RATIO = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+))\s*:\s*([+-]?(?:\d+\.?\d*|\.\d+))\s*$", re.ASCII)


def _offer(ratios):
    return " or ".join("1:%d" % n for n in ratios)


def parse_ratio(ratio):
    """N of a ratio 1:N. A refusal names the nearest ratio that is drawn."""
    if isinstance(ratio, str):
        c.check_ascii("ratio", ratio)
    match = _RATIO.match(ratio) if isinstance(ratio, str) else None
    if not match:
        raise c.Refused("ratio=%r is not a ratio (give it as 1:N, as in 1:4)" % (ratio,))
    left, right = Fraction(match.group(1)), Fraction(match.group(2))
    shown = ratio.strip()
    if left == 0 and right == 0:
        raise c.Refused("ratio=%s is not a ratio (give it as 1:N, as in 1:4)" % shown)
    if left <= 0 or right <= 0:
        raise c.Refused("ratio=%s must have two positive sides; use 1:1" % shown)

    # nearest ratio by the value of N, held to 1:1 .. 1:64
    value = right / left
    if value > RATIO_MAX:
        nearest = [RATIO_MAX]
    elif value < 1:
        nearest = [1]
    elif value.denominator == 1:
        nearest = [int(value)]
    else:
        nearest = [math.floor(value), math.ceil(value)]

    if value > RATIO_MAX:
        raise c.Refused("ratio=%s is over the largest ratio of 1:%d; use %s" % (shown, RATIO_MAX, _offer(nearest)))
    if value < 1 or value.denominator != 1:
        raise c.Refused("ratio=%s is not 1:N with N a whole number; use %s" % (shown, _offer(nearest)))
    if left != 1:
        raise c.Refused("ratio=%s is not written as 1:N; give it as %s" % (shown, _offer(nearest)))
    return int(value)


def unit_order(n, order):
    """Drawn units of a 1:n mirror, and k, the units of A."""
    if n % 2 == 0:
        half = "B" * (n // 2)
        return half + "A" + half, 1
    if order == "ABAB":
        side = (2 * n + 1) // 3
        return "B" * side + "A" + "B" * (2 * n - 2 * side) + "A" + "B" * side, 2
    return "B" * n + "AA" + "B" * n, 2


def check_request(dev, w, l, ratio, order, dummies, ring, nf=None, rows=1):
    c.check_device(dev)
    w_nm = c.to_nm("w", w)
    l_nm = c.to_nm("l", l)
    n = parse_ratio(ratio)
    if order not in c.ORDERS:
        raise c.Refused("unknown order %r (known: %s)" % (order, ", ".join(c.ORDERS)))
    rows = c.check_rows(rows, c.ROWS_MAX)
    dummies = c.check_dummies(dummies)
    c.check_ring(dev, ring)
    c.check_length(l_nm)

    # A 1:1 array alternates each row with its complement; any other mirror repeats its symmetric row.
    base, k = unit_order(n, order)
    paired = n == 1 and rows > 1
    step = 2 * rows if paired else 2 * k * rows
    fingers = step if nf is None else c.check_count("nf", nf, 1)

    # bound on the fingers of A and B together
    most = c.FINGERS_MAX // (1 + n) // step * step
    if most == 0:
        fit = c.FINGERS_MAX // ((1 + n) * 2 * k)
        raise c.Refused("ratio=1:%d in %d rows draws at least %d fingers, over the bound of %d a cell; use rows=%d"
                        % (n, rows, (1 + n) * step, c.FINGERS_MAX, fit if fit == 1 else fit // 2 * 2))
    if (1 + n) * fingers > c.FINGERS_MAX:
        raise c.Refused("nf=%d draws %d fingers of A and B at 1:%d, over the bound of %d a cell; use nf=%d"
                        % (fingers, (1 + n) * fingers, n, c.FINGERS_MAX, most))
    if fingers % step:
        why = "rows with the same number of units of A and B" if paired else \
            "%s repeated in each of %d row%s" % (base, rows, "" if rows == 1 else "s")
        raise c.Refused("nf=%d fingers of A cannot be drawn as %s; use %s"
                        % (fingers, why, c.nearest_multiples("nf", fingers, step, most)))
    if paired:
        sequences, style = diffpair.array_sequences(order, fingers // 2 // rows, rows), "row"
    else:
        sequences, style = [list(base * (fingers // step))] * rows, STYLE
    advice = "use w=%s or less" % c.format_nm(fingers * r.W_FINGER_MAX) if nf is None else None
    finger = c.check_finger(w_nm, fingers, step=step, split="w/%d" % fingers, advice=advice, most=most)
    return w_nm, l_nm, n, dummies, sequences, style, fingers, rows, finger


def cell_name(dev, w_nm, l_nm, n, order, dummies, ring, fingers=None, rows=1):
    kind = t.DEVICES[dev]["kind"]
    least = 2 * unit_order(n, order)[1]
    return "cm_%slv_w%s_l%s_r1x%d%s_%s_d%d_%s%s" % (
        kind, c.name_part(w_nm), c.name_part(l_nm), n, "" if fingers in (None, least) and rows == 1 else
        "_nf%d" % fingers, order.lower(), dummies, ring, "_rows%d" % rows if rows > 1 else "")


def mirror(g, dev="sg13_lv_nmos", w="4u", l="2u", ratio="1:4", order="ABAB", dummies=2, ring="none", nf=None,
           rows=1, out="build/mirror"):
    """Draw a 1:N current mirror and write CELL.gds, CELL.spice and CELL.json."""
    request = {"dev": dev, "w": w, "l": l, "ratio": ratio, "order": order, "dummies": dummies, "ring": ring}
    w_nm, l_nm, n, dummies, sequences, style, fingers, rows, finger = check_request(
        dev, w, l, ratio, order, dummies, ring, nf, rows)
    name = cell_name(dev, w_nm, l_nm, n, order, dummies, ring, fingers, rows)
    if nf is not None:
        request["nf"] = nf
    if rows == 1:
        drawing = row.draw(g, name, dev, finger, l_nm, sequences[0], style, dummies, ring, SIDES, ENDS, STRAPS)
    else:
        request["rows"] = rows
        drawing = array.draw(g, name, dev, finger, l_nm, sequences, style, dummies, ring, SIDES, ENDS, STRAPS,
                             [("DA", "DB")])

    units = fingers // 2
    device = {"dev": dev, "w_nm": w_nm, "l_nm": l_nm, "ratio": [1, n], "units": {"A": units, "B": units * n},
              "nf": {"A": fingers, "B": fingers * n}, "finger_w_nm": finger, "gate_pitch_nm": drawing["pitch"],
              "row_height_nm": drawing["height"]}
    record = row.record("mirror", name, request, device, drawing)
    length = c.format_nm(l_nm)
    devices = ["XMA DA DA S B %s w=%s l=%s ng=%d" % (dev, c.format_nm(w_nm), length, fingers),
               "XMB DB DA S B %s w=%s l=%s ng=%d" % (dev, c.format_nm(n * w_nm), length, fingers * n)]
    return c.write_cell(out, name, drawing["design"], PORTS, devices, record, extra=drawing["cuts"])
