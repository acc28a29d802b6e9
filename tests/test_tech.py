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


@pytest.mark.parametrize("value", ["", "8uu", "u8", None, True, "8x", "nan"])
def test_garbled_sizes_fail(value):
    with pytest.raises(Refused):
        to_nm("w", value)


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
