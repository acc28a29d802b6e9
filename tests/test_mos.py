import json
import subprocess

import pytest

from kelpair import prim
from kelpair.tech import templates

from conftest import gate_stripes, kelpair_command


@pytest.mark.parametrize("dev,w,l,nf", [("sg13_lv_nmos", "2u", "0.13u", 2), ("sg13_lv_pmos", "0.3u", "0.135u", 2),
                                        ("sg13_lv_pmos", "6u", "0.5u", 3)])
def test_transistor_has_four_pins_and_its_gates(tmp_path, g, dev, w, l, nf):
    result = prim.transistor(g, dev=dev, w=w, l=l, nf=nf, out=tmp_path)
    record = json.loads(result["files"][2].read_text())
    assert sorted(record["pins"]) == ["B", "D", "G", "S"]
    drawn = gate_stripes(result["files"][0])
    assert len(drawn) == nf
    assert drawn == record["units"][0]["gates"]
    body = record["pins"]["B"]["box"]
    assert body[1][1] <= min(box[1] for box in drawn)
    assert "XM D G S B %s w=%s l=%s ng=%d" % (dev, w, l, nf) in result["files"][1].read_text()


def test_template_pins_include_body_with_a_tie(g):
    template = g.templates["sg13_lv_nmos"]
    params = {"w": 1000, "l": 500, "nf": 2, "gate": "top", "sd_height": templates.sd_zone_height(1000)}
    assert {pin.netname for pin in template.pins(params).values()} == {"S", "D", "G"}
    tied = dict(params, tie="bottom")
    assert {pin.netname for pin in template.pins(tied).values()} == {"S", "D", "G", "B"}
    assert template.bbox(tied)[1][1] == template.bbox(params)[1][1] + templates.TIE_BAND


def test_mos_command_refuses_uneven_fingers(tmp_path):
    run = subprocess.run(kelpair_command() + ["prim", "mos", "--dev", "sg13_lv_pmos", "--w", "5u", "--l", "0.5u",
                                              "--nf", "3", "-o", str(tmp_path / "out")], capture_output=True,
                         text=True)
    assert run.returncode != 0
    assert "w=5u does not split into 3 equal fingers" in run.stderr
    assert not (tmp_path / "out").exists()
