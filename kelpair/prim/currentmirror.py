import math
import re
from fractions import Fraction

from ..tech import rules as r
from ..tech import templates as t
from . import common as c
from . import row

PORTS = ("DA", "DB", "S", "B")
RATIO_MAX = 64
STYLE = "islands"
SIDES = {"A": "top", "B": "top"}    # every gate head under the one DA strap
ENDS = ("top", "top")
STRAPS = {"top": "DA"}

_RATIO = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+))\s*:\s*([+-]?(?:\d+\.?\d*|\.\d+))\s*$")


def _offer(ratios):
    return " or ".join("1:%d" % n for n in ratios)


def parse_ratio(ratio):
    """N of a ratio 1:N. A refusal names the nearest ratio that is drawn."""
    match = _RATIO.match(ratio) if isinstance(ratio, str) else None
    if not match:
        raise c.Refused("ratio=%r is not a ratio (give it as 1:N, as in 1:4)" % (ratio,))
    left, right = Fraction(match.group(1)), Fraction(match.group(2))
    shown = ratio.strip()
    if left == 0 and right == 0:
        raise c.Refused("ratio=%s is not a ratio (give it as 1:N, as in 1:4)" % shown)

    # nearest ratio by the value of N, held to 1:1 .. 1:64
    if left == 0:
        value = math.inf if right > 0 else -math.inf
    else:
        value = right / left
    if value > RATIO_MAX:
        nearest = [RATIO_MAX]
    elif value < 1:
        nearest = [1]
    elif value.denominator == 1:
        nearest = [int(value)]
    else:
        nearest = [math.floor(value), math.ceil(value)]

    if left <= 0 or right <= 0:
        raise c.Refused("ratio=%s must have two positive sides; use %s" % (shown, _offer(nearest)))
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


def check_request(dev, w, l, ratio, order, dummies, ring):
    c.check_device(dev)
    w_nm = c.to_nm("w", w)
    l_nm = c.to_nm("l", l)
    n = parse_ratio(ratio)
    if order not in c.ORDERS:
        raise c.Refused("unknown order %r (known: %s)" % (order, ", ".join(c.ORDERS)))
    dummies = c.check_count("dummies", dummies, 1,
                            why="so that every active finger has poly on both sides at the gate pitch")
    c.check_ring(dev, ring)
    c.check_length(l_nm)
    sequence, k = unit_order(n, order)
    fingers = 2 * k
    finger = c.check_finger(w_nm, fingers, split="w/%d" % fingers,
                            advice="use w=%s or less" % c.format_nm(fingers * r.W_FINGER_MAX))
    return w_nm, l_nm, n, dummies, sequence, k, finger


def cell_name(dev, w_nm, l_nm, n, order, dummies, ring):
    kind = t.DEVICES[dev]["kind"]
    return "cm_%slv_w%s_l%s_r1x%d_%s_d%d_%s" % (kind, c.name_part(w_nm), c.name_part(l_nm), n, order.lower(),
                                              dummies, ring)


def mirror(g, dev="sg13_lv_nmos", w="4u", l="2u", ratio="1:4", order="ABAB", dummies=2, ring="none",
           out="build/mirror"):
    """Draw a 1:N current mirror of identical islands and write CELL.gds, CELL.spice and CELL.json."""
    request = {"dev": dev, "w": w, "l": l, "ratio": ratio, "order": order, "dummies": dummies, "ring": ring}
    w_nm, l_nm, n, dummies, sequence, k, finger = check_request(dev, w, l, ratio, order, dummies, ring)
    name = cell_name(dev, w_nm, l_nm, n, order, dummies, ring)
    drawing = row.draw(g, name, dev, finger, l_nm, sequence, STYLE, dummies, ring, SIDES, ENDS, STRAPS)

    device = {"dev": dev, "w_nm": w_nm, "l_nm": l_nm, "ratio": [1, n], "units": {"A": k, "B": k * n},
              "nf": {"A": 2 * k, "B": 2 * k * n}, "finger_w_nm": finger, "gate_pitch_nm": drawing["pitch"],
              "row_height_nm": drawing["height"]}
    record = row.record("mirror", name, request, device, drawing)
    length = c.format_nm(l_nm)
    devices = ["XMA DA DA S B %s w=%s l=%s ng=%d" % (dev, c.format_nm(w_nm), length, 2 * k),
               "XMB DB DA S B %s w=%s l=%s ng=%d" % (dev, c.format_nm(n * w_nm), length, 2 * k * n)]
    return c.write_cell(out, name, drawing["design"], PORTS, devices, record, extra=drawing["cuts"])
