from ..tech import templates as t
from . import array
from . import common as c
from . import row

PORTS = ("DA", "DB", "GA", "GB", "S", "B")
SWAP = {"A": "B", "B": "A"}
SIDES = {"A": "top", "B": "bottom"}     # gate heads of each device
ENDS = ("top", "bottom")                # heads of the left and right row-end dummies
STRAPS = {"top": "GA", "bottom": "GB"}


def unit_sequence(order, units):
    """Roles of the two-finger units of a row that holds `units` of each device."""
    if order == "ABBA":
        return list("ABBA" * (units // 2))
    half = units // 2
    return list("AB" * half + "BA" * half)


def row_sequence(order, units):
    """One row of an array with `units` of each device in the order's pattern, starting with A."""
    if order == "ABBA":
        return list(("ABBA" * (units // 2 + 1))[:2 * units])
    return list("AB" * units)


def array_sequences(order, units, rows):
    """Rows of an array, each followed by its complement, so that A and B share every position."""
    first = row_sequence(order, units)
    return [first if k % 2 == 0 else [SWAP[role] for role in first] for k in range(rows)]


def arrangement(order, nf):
    """The drawn unit order and how it is drawn: one shared row, or one island a unit.

    A row whose mirror image swaps A and B gives both devices the same
    diffusion edges. That needs four units a device or a multiple of four,
    so the order is drawn for half the units and followed by its complement
    (ABBA becomes ABBABAAB). Any other count is drawn as identical islands.
    """
    units = nf // 2
    if units % 4 == 0:
        first = unit_sequence(order, units // 2)
        return first + [SWAP[role] for role in first], "row"
    return unit_sequence(order, units), "islands"


def check_request(dev, w, l, nf, order, dummies, ring, rows=1):
    c.check_device(dev)
    w_nm = c.to_nm("w", w)
    l_nm = c.to_nm("l", l)
    nf = c.check_count("nf", nf, 1)
    if order not in c.ORDERS:
        raise c.Refused("unknown order %r (known: %s)" % (order, ", ".join(c.ORDERS)))
    rows = c.check_rows(rows, c.ROWS_MAX)
    step = 4 if rows == 1 else 2 * rows
    most = c.FINGERS_MAX // 2 // step * step
    if nf > c.FINGERS_MAX // 2:
        raise c.Refused("nf=%d is over the bound of %d fingers a device (%d a cell); use nf=%d"
                        % (nf, c.FINGERS_MAX // 2, c.FINGERS_MAX, most))
    if rows > 1 and nf % step:
        raise c.Refused("nf=%d cannot be split into %d rows with the same number of two-finger units of each "
                        "device; use %s" % (nf, rows, c.nearest_multiples("nf", nf, step, most)))
    if nf % 4:
        raise c.Refused("nf=%d cannot be split evenly for %s: each device needs an even number of "
                        "two-finger units about the centre; use %s"
                        % (nf, order, c.nearest_multiples("nf", nf, 4, most)))
    dummies = c.check_dummies(dummies)
    c.check_ring(dev, ring)
    c.check_length(l_nm)
    finger = c.check_finger(w_nm, nf, step=step, most=most)
    return w_nm, l_nm, nf, dummies, finger, rows


def cell_name(dev, w_nm, l_nm, nf, order, dummies, ring, rows=1):
    kind = t.DEVICES[dev]["kind"]
    return "dp_%slv_w%s_l%s_nf%d_%s_d%d_%s%s" % (kind, c.name_part(w_nm), c.name_part(l_nm), nf,
                                               order.lower(), dummies, ring, "_rows%d" % rows if rows > 1 else "")


def diff_pair(g, dev="sg13_lv_nmos", w=8e-6, l=2e-6, nf=4, order="ABBA", dummies=2, ring="ptap", rows=1,
              out="build/dp"):
    """Draw a common-centroid differential pair and write CELL.gds, CELL.spice and CELL.json."""
    request = {"dev": dev, "w": w, "l": l, "nf": nf, "order": order, "dummies": dummies, "ring": ring}
    w_nm, l_nm, nf, dummies, finger, rows = check_request(dev, w, l, nf, order, dummies, ring, rows)
    name = cell_name(dev, w_nm, l_nm, nf, order, dummies, ring, rows)
    if rows == 1:
        sequence, style = arrangement(order, nf)
        drawing = row.draw(g, name, dev, finger, l_nm, sequence, style, dummies, ring, SIDES, ENDS, STRAPS)
    else:
        request["rows"] = rows
        sequences = array_sequences(order, nf // 2 // rows, rows)
        drawing = array.draw(g, name, dev, finger, l_nm, sequences, "row", dummies, ring, SIDES, ENDS, STRAPS,
                             [("DA", "DB"), ("GA", "GB")])

    device = {"dev": dev, "w_nm": w_nm, "l_nm": l_nm, "nf": nf, "finger_w_nm": finger,
              "gate_pitch_nm": drawing["pitch"], "row_height_nm": drawing["height"]}
    record = row.record("diff_pair", name, request, device, drawing)
    size = "w=%s l=%s ng=%d" % (c.format_nm(w_nm), c.format_nm(l_nm), nf)
    devices = ["XMA DA GA S B %s %s" % (dev, size), "XMB DB GB S B %s %s" % (dev, size)]
    return c.write_cell(out, name, drawing["design"], PORTS, devices, record, extra=drawing["cuts"])
