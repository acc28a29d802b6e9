from ..tech import templates as t
from . import common as c
from . import resarray

PORTS = ("PLUS", "MINUS", resarray.BODY)

# The library's rppd unit: 3.77 kohm at the typical corner and 28 um2 of body, which the ratio mismatch of
# the gain network asks for.
UNIT_W = 1.4e-6
UNIT_L = 20.2e-6
L_MAX = 200000          # a longer body is drawn as several units
W_MAX = 20000           # the units of a matched array are narrow; the kit's PCell allows 1 mm


def check_unit(res, w, l):
    if res not in t.RESISTORS:
        raise c.Refused("unknown resistor %r (known: %s)" % (res, ", ".join(sorted(t.RESISTORS))))
    w_nm, l_nm = c.to_nm("w", w), c.to_nm("l", l)
    if w_nm < t.r.RPPD_A:
        raise c.Refused("w=%s is under the kit's minimum rppd width of %s (Rppd.a)"
                        % (c.format_nm(w_nm), c.format_nm(t.r.RPPD_A)))
    if l_nm < t.r.RPPD_E:
        raise c.Refused("l=%s is under the kit's minimum rppd length of %s (Rppd.e)"
                        % (c.format_nm(l_nm), c.format_nm(t.r.RPPD_E)))
    if w_nm > W_MAX:
        raise c.Refused("w=%s is over the bound of %s a unit" % (c.format_nm(w_nm), c.format_nm(W_MAX)))
    if l_nm > L_MAX:
        raise c.Refused("l=%s is over the bound of %s a unit; draw it as units in series"
                        % (c.format_nm(l_nm), c.format_nm(L_MAX)))
    return w_nm, l_nm


def unit_name(res, w_nm, l_nm):
    return "%s_w%s_l%s" % (res, c.name_part(w_nm), c.name_part(l_nm))


def device_line(label, a, b, res, w_nm, l_nm):
    return "X%s %s %s %s %s w=%s l=%s" % (label, a, b, resarray.BODY, res, c.format_nm(w_nm), c.format_nm(l_nm))


def resistor(g, res="rppd", w=UNIT_W, l=UNIT_L, out="build/res"):
    """One rppd unit in its own ptap ring, the template as a signed-off cell."""
    request = {"res": res, "w": w, "l": l}
    w_nm, l_nm = check_unit(res, w, l)
    name = "res_" + unit_name(res, w_nm, l_nm)
    rows = [[{"name": "R0", "role": "A", "bottom": "MINUS", "top": "PLUS"}]]
    drawing = resarray.draw(g, name, w_nm, l_nm, rows, PORTS, res)
    record = {"kind": "resistor", "cell": name, "generator": c.generator_info(), "request": request,
              "device": {"res": res, "w_nm": w_nm, "l_nm": l_nm, "pitch_nm": drawing["pitch"],
                         "unit_height_nm": drawing["height"]},
              "units": drawing["units"], "ring": drawing["ring"], "pins": drawing["pins"],
              "routes": drawing["routes"]}
    devices = [device_line("R0", "PLUS", "MINUS", res, w_nm, l_nm)]
    return c.write_cell(out, name, drawing["design"], PORTS, devices, record)
