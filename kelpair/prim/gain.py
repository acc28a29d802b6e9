import math

from . import common as c
from . import resarray
from . import resunit as unit
from .resladder import check_res_dummies

UNITS_MAX = 512         # units of one string or of one ratio cell
TAPS = (4, 8, 16, 32)   # tap spans of the four gain codes, top code first


def chain(labels, nets):
    """Units in series: unit k runs from nets[k] to nets[k + 1], its heads swapped on every other unit so
    that each joint lies in the channel that the two units share when they stand side by side."""
    units = []
    for k, label in enumerate(labels):
        low, high = nets[k], nets[k + 1]
        bottom, top = (low, high) if k % 2 == 0 else (high, low)
        units.append({"name": label, "bottom": bottom, "top": top})
    return units


def tap_names(span):
    return "T%dA" % span, "T%dB" % span


def check_taps(units, taps):
    if isinstance(taps, (str, bytes)) or not hasattr(taps, "__iter__"):
        raise c.Refused("taps=%r is not a list of tap spans" % (taps,))
    spans = [c.check_count("taps", span, 2) for span in taps]
    if not spans:
        raise c.Refused("taps is empty; give at least one tap span")
    if len(set(spans)) != len(spans):
        raise c.Refused("taps=%s holds a span twice" % ",".join(str(s) for s in spans))
    for span in spans:
        if span % 2:
            raise c.Refused("tap span %d is odd, so its taps cannot stand symmetric about the string's centre; "
                            "use %d or %d" % (span, span - 1, span + 1))
        if span >= units:
            raise c.Refused("tap span %d needs more than its %d units; the string has %d" % (span, span, units))
    return sorted(spans)


def check_string(res, units, taps, dummies, w, l):
    w_nm, l_nm = unit.check_unit(res, w, l)
    units = c.check_most("units", c.check_count("units", units, 2), UNITS_MAX, "units a cell")
    if units % 2:
        raise c.Refused("units=%d is odd, so the string has no centre node for its taps; use units=%d or "
                        "units=%d" % (units, units - 1, units + 1))
    spans = check_taps(units, taps)
    dummies = check_res_dummies(dummies)
    return w_nm, l_nm, units, spans, dummies


def string_name(res, w_nm, l_nm, units, spans, dummies):
    return "str_%s_u%d_t%s_d%d" % (unit.unit_name(res, w_nm, l_nm), units, "x".join(str(s) for s in spans), dummies)


def resistor_string(g, res="rppd", units=118, taps=TAPS, dummies=1, w=unit.UNIT_W, l=unit.UNIT_L,
                    out="build/gain"):
    """A string of equal rppd units in one row from E1 to E2, with pairs of taps symmetric about its centre.

    A tap span s brings out the nodes s/2 units either side of the centre as TsA (towards E1) and TsB, so the
    string between them is s units long.
    """
    request = {"res": res, "units": units, "taps": list(taps) if hasattr(taps, "__iter__") else taps,
               "dummies": dummies, "w": w, "l": l}
    w_nm, l_nm, units, spans, dummies = check_string(res, units, taps, dummies, w, l)
    name = string_name(res, w_nm, l_nm, units, spans, dummies)

    nets = ["E1"] + ["n%d" % k for k in range(1, units)] + ["E2"]
    centre = units // 2
    for span in spans:
        nets[centre - span // 2], nets[centre + span // 2] = tap_names(span)
    active = [dict(item, role="unit") for item in chain(["R%d" % k for k in range(units)], nets)]
    ports = ["E1", "E2"] + [name for span in spans for name in tap_names(span)] + [resarray.BODY]
    drawing = resarray.draw(g, name, w_nm, l_nm, [resarray.dummy_row(active, dummies)], ports, res)
    taps_record = {str(span): {"nodes": [centre - span // 2, centre + span // 2], "pins": list(tap_names(span))}
                   for span in spans}
    record = resarray.record("resistor_string", name, request, res, w_nm, l_nm, dummies, drawing,
                             taps=taps_record)
    devices = [unit.device_line("R%d" % k, nets[k], nets[k + 1], res, w_nm, l_nm) for k in range(units)]
    return c.write_cell(out, name, drawing["design"], ports, devices, record)


# RATIO ARRAY

def spread(count, width):
    """Columns of `count` units spread evenly over a row of `width`, mirror-symmetric about its centre."""
    half = [math.floor((k + 0.5) * width / count) for k in range(count // 2)]
    middle = [(width - 1) // 2] if count % 2 else []
    return half + middle + [width - 1 - column for column in reversed(half)]


def ratio_rows(a, b, rows):
    """Roles of each row: the a/rows A units spread evenly among the B units, the same in every row."""
    per_a, per_b = a // rows, b // rows
    width = per_a + per_b
    columns = set(spread(per_a, width))
    return [["A" if column in columns else "B" for column in range(width)] for _ in range(rows)]


def symmetric_rows(a, b):
    """Row counts up to the bound that split a and b evenly with the A units symmetric in every row."""
    return [rows for rows in range(1, c.ROWS_MAX + 1) if a % rows == 0 and b % rows == 0
            and ((a // rows) % 2 == 0 or ((a + b) // rows) % 2 == 1)]


def auto_rows(a, b):
    """The row count that keeps the array nearest to square, or None when no row count serves."""
    unit_aspect = 0.1       # a unit's pitch over its row height with channels, about 2 um by 20 um
    choices = symmetric_rows(a, b)
    if not choices:
        return None
    return min(choices, key=lambda rows: (abs(math.log((a + b) / rows * unit_aspect / rows)), rows))


def check_ratio(res, a, b, rows, dummies, w, l):
    w_nm, l_nm = unit.check_unit(res, w, l)
    a = c.check_count("a", a, 1)
    b = c.check_count("b", b, 1)
    c.check_most("a+b", a + b, UNITS_MAX, "units a cell")
    offers = symmetric_rows(a, b)
    if not offers:
        raise c.Refused("a=%d and b=%d give no row count up to %d with the A units symmetric about the centre of "
                        "every row (an even number of A units a row, or an odd number of units a row)"
                        % (a, b, c.ROWS_MAX))
    if rows is None:
        rows = auto_rows(a, b)
    rows = c.check_most("rows", c.check_count("rows", rows, 1), c.ROWS_MAX, "rows")
    use = " or ".join("rows=%d" % n for n in offers)
    for side, count in (("a", a), ("b", b)):
        if count % rows:
            raise c.Refused("%s=%d cannot be split into %d rows of equal units; use %s" % (side, count, rows, use))
    if (a // rows) % 2 and ((a + b) // rows) % 2 == 0:
        raise c.Refused("%d A units a row cannot stand symmetric about the centre of a row of %d; use %s"
                        % (a // rows, (a + b) // rows, use))
    return w_nm, l_nm, a, b, rows, check_res_dummies(dummies)


def ratio_name(res, w_nm, l_nm, a, b, rows, dummies):
    return "rr_%s_a%d_b%d_rows%d_d%d" % (unit.unit_name(res, w_nm, l_nm), a, b, rows, dummies)


def resistor_ratio(g, res="rppd", a=32, b=256, rows=None, dummies=1, w=unit.UNIT_W, l=unit.UNIT_L,
                   out="build/gain"):
    """Two series strings of a and b equal rppd units, A from A1 to A2 and B from B1 to B2, interleaved
    common-centroid over the rows so that their ratio tracks."""
    request = {"res": res, "a": a, "b": b, "rows": rows, "dummies": dummies, "w": w, "l": l}
    w_nm, l_nm, a, b, rows, dummies = check_ratio(res, a, b, rows, dummies, w, l)
    name = ratio_name(res, w_nm, l_nm, a, b, rows, dummies)
    roles = ratio_rows(a, b, rows)

    # each string runs left to right in even rows and back in odd ones
    order = {"A": [], "B": []}
    for k, row_roles in enumerate(roles):
        columns = range(len(row_roles)) if k % 2 == 0 else reversed(range(len(row_roles)))
        for column in columns:
            order[row_roles[column]].append((k, column))
    placed = {}
    devices = []
    for role, count, first, last in (("A", a, "A1", "A2"), ("B", b, "B1", "B2")):
        nets = [first] + ["%s_%d" % (role, k) for k in range(1, count)] + [last]
        labels = ["R%s%d" % (role, k) for k in range(count)]
        for spot, item in zip(order[role], chain(labels, nets)):
            placed[spot] = dict(item, role=role)
        devices += [unit.device_line(labels[k], nets[k], nets[k + 1], res, w_nm, l_nm) for k in range(count)]
    grid_rows = [resarray.dummy_row([placed[(k, column)] for column in range(len(row_roles))], dummies, k)
                 for k, row_roles in enumerate(roles)]

    ports = ["A1", "A2", "B1", "B2", resarray.BODY]
    drawing = resarray.draw(g, name, w_nm, l_nm, grid_rows, ports, res)
    record = resarray.record("resistor_ratio", name, request, res, w_nm, l_nm, dummies, drawing,
                             centroids=resarray.centroids(drawing["units"], ("A", "B")))
    return c.write_cell(out, name, drawing["design"], ports, devices, record)
