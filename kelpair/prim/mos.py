import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from ..tech import templates as t
from . import common as c

PORTS = ("D", "G", "S", "B")


def cell_name(dev, w_nm, l_nm, nf):
    return "mos_%slv_w%s_l%s_nf%d" % (t.DEVICES[dev]["kind"], c.name_part(w_nm), c.name_part(l_nm), nf)


def transistor(g, dev="sg13_lv_nmos", w=2e-6, l=0.13e-6, nf=1, out="build/mos"):
    """One multi-finger transistor on its own body tie, the template as a signed-off cell."""
    request = {"dev": dev, "w": w, "l": l, "nf": nf}
    c.check_device(dev)
    w_nm, l_nm = c.to_nm("w", w), c.to_nm("l", l)
    nf = c.check_most("nf", c.check_count("nf", nf, 1), c.FINGERS_MAX, "fingers a cell")
    c.check_length(l_nm)
    finger = c.check_finger(w_nm, nf)
    name = cell_name(dev, w_nm, l_nm, nf)

    pitch = t.gate_pitch(finger, l_nm)
    sd_height = t.sd_zone_height(finger)
    params = {"dev": dev, "w": finger, "l": l_nm, "nf": nf, "gate": "top", "sd_height": sd_height, "tie": "bottom"}
    design = Design(name=name, libname=t.LIBNAME)
    inst = g.templates[dev].generate(name="M0", params=params)
    design.place(inst=inst, grid=g.placement(finger, l_nm), mn=[0, 0])

    # source and drain tracks
    routing = g.m1m2(pitch)
    centre = g.track_row(t.TIE_BAND + t.HEAD + t.GAP + sd_height // 2)
    pins = {}
    for net, row, first in (("D", centre + 1, 1), ("S", centre, 0)):
        design.route(grid=routing, mn=[[0, row], [nf, row]])
        design.via(grid=routing, mn=[[m, row] for m in range(first, nf + 1, 2)])
        pins[net] = {"layer": "Metal2", "box": g.track_box(0, nf * pitch, row)}

    # gate strap over the heads, body on the tie
    def boxes(net):
        return [[[int(v) for v in xy] for xy in np.asarray(p.xy)] for p in inst.pins.values() if p.netname == net]

    heads = boxes("G")
    strap = [[min(b[0][0] for b in heads), heads[0][0][1]], [max(b[1][0] for b in heads), heads[0][1][1]]]
    design.append(Rect(xy=np.array(strap), layer=["Metal1", "drawing"], netname="G"))
    pins["G"] = {"layer": "Metal1", "box": strap}
    pins["B"] = {"layer": "Metal1", "box": boxes("B")[0]}
    for net, pin in pins.items():
        design.append(Pin(xy=np.array(pin["box"]), layer=[pin["layer"], "pin"], netname=net, name=net))

    record = {"kind": "transistor", "cell": name, "generator": c.generator_info(), "request": request,
              "device": {"dev": dev, "w_nm": w_nm, "l_nm": l_nm, "nf": nf, "finger_w_nm": finger,
                         "gate_pitch_nm": pitch, "row_height_nm": int(inst.unit_size[1])},
              "units": [{"name": "M0", "role": "A", "row": 0, "column": 0, "x_nm": 0, "y_nm": 0,
                         "orientation": "R0", "fingers": nf, "gate_side": "top", "tie": "bottom",
                         "gates": t.gate_boxes(params)}],
              "pins": pins}
    device = "XM D G S B %s w=%s l=%s ng=%d" % (dev, c.format_nm(w_nm), c.format_nm(l_nm), nf)
    return c.write_cell(out, name, design, PORTS, [device], record)
