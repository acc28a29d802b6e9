from pathlib import Path

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from ..tech import export
from ..tech import rules as r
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
    nf = c.check_count("nf", nf, 1)
    c.check_length(l_nm)
    finger = c.check_finger(w_nm, nf)
    name = cell_name(dev, w_nm, l_nm, nf)

    pitch = t.gate_pitch(finger, l_nm)
    sd_height = t.sd_zone_height(finger)
    params = {"dev": dev, "w": finger, "l": l_nm, "nf": nf, "gate": "top", "sd_height": sd_height, "tie": "bottom"}
    design = Design(name=name, libname=t.LIBNAME)
    inst = g.templates[dev].generate(name="M0", params=params)
    design.place(inst=inst, grid=g.placement(finger, l_nm), mn=[0, 0])
    height = int(inst.unit_size[1])

    # source and drain tracks, gate strap, body on the tie
    routing = g.m1m2(pitch)
    centre = (t.TIE_BAND + t.HEAD + t.GAP + sd_height // 2 - g.track_pitch // 2) // g.track_pitch
    tracks = {"D": centre + 1, "S": centre}
    pins = {}
    for net, row in tracks.items():
        design.route(grid=routing, mn=[[0, row], [nf, row]])
        first = 0 if net == "S" else 1
        design.via(grid=routing, mn=[[m, row] for m in range(first, nf + 1, 2)])
        y = g.track_pitch // 2 + row * g.track_pitch
        pins[net] = {"layer": "Metal2", "box": [[-95 - r.M2_C1, y - 120], [nf * pitch + 95 + r.M2_C1, y + 120]]}
    first_gate = r.CNT_A // 2 + t.contact_gate_space(finger)
    x0 = t.head_span(first_gate, l_nm)[0]
    x1 = t.head_span(first_gate + (nf - 1) * pitch, l_nm)[1]
    strap = [[x0, height - t.HEAD], [x1, height]]
    design.append(Rect(xy=np.array(strap), layer=["Metal1", "drawing"], netname="G"))
    pins["G"] = {"layer": "Metal1", "box": strap}
    body = [p for p in inst.pins.values() if p.netname == "B"][0]
    pins["B"] = {"layer": "Metal1", "box": [[int(v) for v in xy] for xy in np.asarray(body.xy)]}
    for net, pin in pins.items():
        design.append(Pin(xy=np.array(pin["box"]), layer=[pin["layer"], "pin"], netname=net, name=net))

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    export.write_gds(design, out / (name + ".gds"), name)
    (out / (name + ".spice")).write_text("\n".join([
        "* %s, drawn by kelpair %s" % (name, c.generator_info()["version"]),
        ".subckt %s %s" % (name, " ".join(PORTS)),
        "XM D G S B %s w=%s l=%s ng=%d" % (dev, c.format_nm(w_nm), c.format_nm(l_nm), nf),
        ".ends %s" % name,
        "",
    ]))
    gates = [[first_gate + j * pitch, 0, first_gate + j * pitch + l_nm, 0] for j in range(nf)]
    record = {"kind": "transistor", "cell": name, "generator": c.generator_info(), "request": request,
              "device": {"dev": dev, "w_nm": w_nm, "l_nm": l_nm, "nf": nf, "finger_w_nm": finger,
                         "gate_pitch_nm": pitch, "row_height_nm": height},
              "units": [{"name": "M0", "role": "A", "row": 0, "column": 0, "x_nm": 0, "y_nm": 0,
                         "orientation": "R0", "fingers": nf, "gate_side": "top", "tie": "bottom",
                         "gate_x_nm": [[g0[0], g0[2]] for g0 in gates]}],
              "pins": pins, "files": {"gds": name + ".gds", "spice": name + ".spice"}}
    c.write_record(out / (name + ".json"), record)
    return {"cell": name, "design": design, "record": record,
            "files": [out / (name + ext) for ext in (".gds", ".spice", ".json")]}
