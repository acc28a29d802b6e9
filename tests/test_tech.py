import json
import os
import re
from pathlib import Path

import pytest

from kelpair.prim.common import Refused, format_nm, to_nm
from kelpair.tech import rules, templates
from kelpair.tech.layers import LAYERS


def kit_layers():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    text = (root / "sg13g2.lyp").read_text()
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source and "." in name.group(1):
            layer, purpose = name.group(1).split(".", 1)
            found[(layer, purpose)] = (int(source.group(1)), int(source.group(2)))
    return found


def kit_pcell_parameters():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    return json.loads((root / "sg13g2_pycell_lib" / "sg13g2_tech.json").read_text())["techParams"]


@pytest.mark.parametrize("prefix", ["nmos", "pmos"])
def test_device_limits_match_the_kit(prefix):
    kit = kit_pcell_parameters()
    assert kit["nmos_model"] == "sg13_lv_nmos"
    assert to_nm("maxW", kit[prefix + "_maxW"]) == rules.W_FINGER_MAX
    assert to_nm("minW", kit[prefix + "_minW"]) == rules.W_MIN
    assert to_nm("minL", kit[prefix + "_minL"]) == rules.L_MIN
    assert to_nm("maxL", kit[prefix + "_maxL"]) == rules.L_MAX


def test_layer_numbers_match_the_kit():
    kit = kit_layers()
    assert len(kit) > 100
    for key, numbers in LAYERS.items():
        assert kit[key] == numbers, key


def test_sizes_parse():
    assert to_nm("w", "8u") == 8000
    assert to_nm("w", 8e-6) == 8000
    assert to_nm("w", "0.15u") == 150
    assert to_nm("w", "150n") == 150
    assert format_nm(150) == "0.15u"
    assert format_nm(40000) == "40u"


@pytest.mark.parametrize("value", ["", "8uu", "u8", None, True, "8x", "nan", "inf", "1e400u", "1e400",
                                   float("nan"), float("inf"), -float("inf"), 10 ** 400, "-0", -0.0])
def test_garbled_sizes_fail(value):
    with pytest.raises(Refused):
        to_nm("w", value)


def test_sizes_past_the_float_range_are_not_finite():
    with pytest.raises(Refused, match=r"^w=1e400u is not a finite size$"):
        to_nm("w", "1e400u")
    with pytest.raises(Refused, match=r"^w=1\.8e308 is not a finite size$"):
        to_nm("w", "1.8e308")
    assert to_nm("w", "1e-3") == 1000000


def test_gate_pitch_and_rows_are_on_grid():
    for w in (150, 295, 300, 2000, 5000):
        for l in (130, 135, 2000, 4000):
            assert templates.gate_pitch(w, l) % rules.GRID == 0
            height = templates.sd_zone_height(w)
            assert height >= w
            assert (templates.HEAD + templates.GAP + height // 2 - 240) % 480 == 0


def test_narrow_fingers_get_gat_d_clearance():
    assert templates.contact_gate_space(299) == rules.CNT_C + rules.GAT_D
    assert templates.contact_gate_space(300) == rules.CNT_F


@pytest.mark.parametrize("l", ["0.13u", "0.135u", "0.345u", "2u"])
@pytest.mark.parametrize("w", ["0.6u", "1.16u", "8u"])
def test_every_shape_on_the_grid(tmp_path, g, w, l):
    import klayout.db as kdb
    from kelpair import prim

    result = prim.diff_pair(g, dev="sg13_lv_pmos", w=w, l=l, nf=4, dummies=1, ring="ntap", out=tmp_path)
    layout = kdb.Layout()
    layout.read(str(result["files"][0]))
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_box():
                box = shape.box
                assert all(v % rules.GRID == 0 for v in (box.left, box.bottom, box.right, box.top)), \
                    (layout.get_info(index), box)


def test_routing_grids_draw_on_their_layers(g):
    from laygo2.object.database import Design

    from kelpair.tech import export

    design = Design(name="grids", libname="test")
    m1m2 = g.m1m2(2380)
    m2m3 = g.m2m3()
    design.route(grid=m1m2, mn=[[0, 3], [2, 3]])
    design.via(grid=m1m2, mn=[1, 3])
    design.route(grid=m2m3, mn=[[1, 0], [1, 4]])
    design.via(grid=m2m3, mn=[1, 3])
    shapes = {}
    for layer, _, box, _ in export.flatten(design):
        shapes.setdefault(layer, []).append(box)
    track_y = 240 + 3 * 480
    (metal2,) = [b for b in shapes["Metal2"] if b[1][0] - b[0][0] > 1000]
    assert metal2 == ((-145, track_y - 120), (2 * 2380 + 145, track_y + 120))
    assert shapes["Via1"] == [((2380 - 95, track_y - 95), (2380 + 95, track_y + 95))]
    (metal3,) = [b for b in shapes["Metal3"] if b[1][1] - b[0][1] > 1000]
    assert metal3 == ((720 - 120, 240 - 145), (720 + 120, 240 + 4 * 480 + 145))
    assert shapes["Via2"] == [((720 - 95, track_y - 95), (720 + 95, track_y + 95))]
