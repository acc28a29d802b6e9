from . import common as c
from . import resarray
from . import resistor as unit

BITS_MAX = 10           # 31 units in a row at 10 bits; the offset-trim DAC of the next release needs 8


def check_res_dummies(dummies):
    dummies = c.check_count("dummies", dummies, 1, why="so that every unit has a neighbour at the same pitch")
    return c.check_most("dummies", dummies, c.DUMMIES_MAX, "dummy units a row end")


def leg_order(bits):
    """Roles of the ladder's units from left to right, without dummies.

    Each 2R leg is split into two units placed mirror-wise about the centre, with the most significant leg
    nearest it, so that every leg's centroid is the row's centre. The termination sits outside the legs and
    the series units at the centre and at both ends.
    """
    series = bits - 1
    left_legs = ["term"] + ["leg%d" % bit for bit in range(bits)]
    centre = ["series"] if series else []
    outer = max(series - 1, 0)
    left, right = outer // 2, outer - outer // 2
    return ["series"] * left + left_legs + centre + left_legs[::-1] + ["series"] * right


def ladder_units(bits):
    """Units as {"name", "role", "bottom", "top"} in row order, and the netlist lines' nets."""
    roles = leg_order(bits)
    order = len(roles)
    node = ["N%d" % bit for bit in range(bits - 1)] + ["OUT"]
    seen = {}
    units = [None] * order
    for position, role in enumerate(roles):
        if role == "series":
            continue
        first = role not in seen
        seen[role] = position
        if role == "term":
            outer, inner, end = "TERM", "T", node[0]
        else:
            bit = int(role[3:])
            outer, inner, end = "B%d" % bit, "L%d" % bit, node[bit]
        units[position] = {"role": role, "top": outer if first else end, "bottom": inner}

    # series units: N0-N1 and so on, the last link at the centre and the first ones at the right end
    series_positions = [p for p, role in enumerate(roles) if role == "series"]
    centre = order // 2
    right = sorted((p for p in series_positions if p > centre), reverse=True)
    left = sorted(p for p in series_positions if p < centre)
    ordered = right + left + ([centre] if centre in series_positions else [])
    for link, position in enumerate(ordered):
        units[position] = {"role": "series", "bottom": node[link], "top": node[link + 1]}
    for position, item in enumerate(units):
        item["name"] = "R%d" % position
    return units


def cell_name(res, w_nm, l_nm, bits, dummies):
    return "lad_%s_b%d_d%d" % (unit.unit_name(res, w_nm, l_nm), bits, dummies)


def check_request(res, bits, dummies, w, l):
    w_nm, l_nm = unit.check_unit(res, w, l)
    bits = c.check_most("bits", c.check_count("bits", bits, 1), BITS_MAX, "bits")
    dummies = check_res_dummies(dummies)
    return w_nm, l_nm, bits, dummies


def ladder(g, res="rppd", bits=8, dummies=1, w=unit.UNIT_W, l=unit.UNIT_L, out="build/ladder"):
    """Draw an R-2R ladder of one rppd unit in a row and write CELL.gds, CELL.spice and CELL.json.

    Every 2R is two units in series. Bi drives the leg of bit i (B(bits-1) the most significant), TERM ends
    the 2R termination at the least significant end, and OUT is the most significant node.
    """
    request = {"res": res, "bits": bits, "dummies": dummies, "w": w, "l": l}
    w_nm, l_nm, bits, dummies = check_request(res, bits, dummies, w, l)
    name = cell_name(res, w_nm, l_nm, bits, dummies)
    ports = ["B%d" % bit for bit in range(bits)] + ["OUT", "TERM", resarray.BODY]

    active = ladder_units(bits)
    row = resarray.dummy_row(active, dummies)
    drawing = resarray.draw(g, name, w_nm, l_nm, [row], ports, res)
    record = resarray.record("ladder", name, request, res, w_nm, l_nm, dummies, drawing)
    devices = [unit.device_line(item["name"], item["top"], item["bottom"], res, w_nm, l_nm) for item in active]
    return c.write_cell(out, name, drawing["design"], ports, devices, record)
