from . import common as c
from . import resarray
from . import resunit as unit

BITS_MAX = 10           # 31 units in a row at 10 bits; the offset-trim DAC of the next release needs 8


def check_res_dummies(dummies):
    dummies = c.check_count("dummies", dummies, 1, why="so that every unit has a neighbour at the same pitch")
    return c.check_most("dummies", dummies, c.DUMMIES_MAX, "dummy units a row end")


def side(bit):
    """The head of leg `bit` that holds its node: the top for an even bit, the bottom for an odd one."""
    return "top" if bit % 2 == 0 else "bottom"


def flip(head):
    return "bottom" if head == "top" else "top"


def leg_order(bits):
    """Roles of the ladder's units from left to right, without the end dummies.

    Each 2R leg is split into two units placed mirror-wise about the centre, with the most significant leg
    nearest it, so that every leg's centroid is the row's centre. On the right the series units stand
    between the legs whose nodes they join, and a dummy fills the mirror place of each on the left.
    """
    right = []
    for bit in range(bits - 1, -1, -1):
        right.append("leg%d" % bit)
        if bit:
            right.append("series")
    right.append("term")
    left = ["dummy" if role == "series" else role for role in right]
    return left[::-1] + right


def ladder_units(bits):
    """Units as {"name", "role", "bottom", "top"} from left to right, without the end dummies.

    A leg's node sits on the head that side() gives and its join on the other, so that every series unit
    reaches both of its nodes in the channels beside it, one pitch away.
    """
    def node(bit):
        return "OUT" if bit == bits - 1 else "N%d" % bit

    def heads(head, net, other):
        return {head: net, flip(head): other}

    roles = leg_order(bits)
    half = len(roles) // 2
    units = []
    fillers = 0
    for position, role in enumerate(roles):
        outer = position < half
        if role == "dummy":
            item = {"role": "dummy", "bottom": "SUB", "top": "SUB", "name": "F%d" % fillers}
            fillers += 1
        elif role == "series":
            bit = int(roles[position - 1][3:])      # the leg inside it, nearer the centre
            item = dict(heads(side(bit), node(bit), node(bit - 1)), role="series")
        elif role == "term":
            item = dict(heads(side(0), "TERM" if outer else node(0), "T"), role="term")
        else:
            bit = int(role[3:])
            item = dict(heads(side(bit), "B%d" % bit if outer else node(bit), "L%d" % bit), role=role)
        item.setdefault("name", "R%d" % position)
        units.append(item)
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
    devices = [unit.device_line(item["name"], item["top"], item["bottom"], res, w_nm, l_nm) for item in active
               if item["role"] != "dummy"]
    return c.write_cell(out, name, drawing["design"], ports, devices, record)
