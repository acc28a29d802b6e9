import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from ..tech import rules as r
from ..tech import templates as t
from . import common as c

PORTS = ("PLUS", "MINUS")     # signoff's LVS takes the MIM's top plate first
SIDE_MAX = 1000000            # cmim_maxLW of the kit's PCells

# Default size, 1.6 pF at the typical corner. The lead capacitor of A1/A2 is 33.7 um (1.71 pF).
UNIT_W = 32.6e-6
UNIT_L = 32.6e-6


def _um2(area_nm2):
    return ("%.6f" % (area_nm2 / 1e6)).rstrip("0").rstrip(".")


def check_cap(cap, w, l):
    if cap not in t.CAPACITORS:
        raise c.Refused("unknown capacitor %r (known: %s)" % (cap, ", ".join(sorted(t.CAPACITORS))))
    sizes = {"w": c.to_nm("w", w), "l": c.to_nm("l", l)}
    for name, nm in sizes.items():
        if nm < r.MIM_A:
            raise c.Refused("%s=%s is under the kit's minimum MIM width of %s (MIM.a)"
                            % (name, c.format_nm(nm), c.format_nm(r.MIM_A)))
        if nm > SIDE_MAX:
            raise c.Refused("%s=%s is over the kit's largest MIM side of %s (cmim_maxLW)"
                            % (name, c.format_nm(nm), c.format_nm(SIDE_MAX)))
    area = sizes["w"] * sizes["l"]
    if area < r.MIM_F:
        raise c.Refused("w*l=%s um2 is under the kit's least MIM area of %s um2 (MIM.f)"
                        % (_um2(area), _um2(r.MIM_F)))
    if area > r.MIM_G:
        raise c.Refused("w*l=%s um2 is over the kit's largest MIM area of %s um2 (MIM.g); draw several "
                        "capacitors in parallel" % (_um2(area), _um2(r.MIM_G)))
    return sizes["w"], sizes["l"]


def cell_name(cap, w_nm, l_nm):
    return "%s_w%s_l%s" % (cap, c.name_part(w_nm), c.name_part(l_nm))


def capacitor(g, cap="cap_cmim", w=UNIT_W, l=UNIT_L, out="build/cap"):
    """One MIM capacitor, the template as a signed-off cell, with PLUS on TopMetal1 and MINUS on Metal5."""
    request = {"cap": cap, "w": w, "l": l}
    w_nm, l_nm = check_cap(cap, w, l)
    name = cell_name(cap, w_nm, l_nm)

    design = Design(name=name, libname=t.LIBNAME)
    inst = g.templates[cap].generate(name="C0", params={"w": w_nm, "l": l_nm})
    design.append(inst)
    pins = {}
    for net in PORTS:
        pin = inst.pins[net]
        box = [[int(v) for v in xy] for xy in np.asarray(pin.xy)]
        layer = str(pin.layer[0])
        pins[net] = {"layer": layer, "box": box}
        design.append(Pin(xy=np.array(box), layer=[layer, "pin"], netname=net, name=net))

    rects, _, bbox = t.cap_geometry({"w": w_nm, "l": l_nm})
    mim = [xy for layer, xy, _ in rects if layer == "MIM"][0]
    record = {"kind": "capacitor", "cell": name, "generator": c.generator_info(), "request": request,
              "device": {"cap": cap, "w_nm": w_nm, "l_nm": l_nm,
                         "mim": [list(mim[0]), list(mim[1])],
                         "vias": sum(1 for layer, _, _ in rects if layer == "Vmim"),
                         "cell_box": [list(bbox[0]), list(bbox[1])]},
              "pins": pins}
    device = "XC0 PLUS MINUS %s w=%s l=%s" % (cap, c.format_nm(w_nm), c.format_nm(l_nm))
    return c.write_cell(out, name, design, PORTS, [device], record)
