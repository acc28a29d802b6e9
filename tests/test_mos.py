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
    assert run.stderr == ("kelpair: refused: w=5u does not split into 3 equal fingers on whole nm; "
                          "use w=4.995u or w=5.01u\n")
    assert not (tmp_path / "out").exists()


def test_fingers_past_the_bound_are_refused(tmp_path, g):
    with pytest.raises(prim.Refused) as refusal:
        prim.transistor(g, w="257u", l="0.13u", nf=257, out=tmp_path / "out")
    assert str(refusal.value) == "nf=257 is over the bound of 256 fingers a cell; use nf=256"
    with pytest.raises(prim.Refused) as refusal:
        prim.transistor(g, w="\u0662u", l="0.13u", nf=2, out=tmp_path / "out")
    assert str(refusal.value) == "w='\u0662u' holds U+0662, which is not ASCII"
    assert not (tmp_path / "out").exists()


def test_fingers_at_the_bound_are_drawn(tmp_path, g):
    result = prim.transistor(g, w="38.4u", l="0.13u", nf=256, out=tmp_path)
    assert len(gate_stripes(result["files"][0])) == 256


@pytest.mark.parametrize("dev,w,nf", [("sg13_lv_nmos", "10u", 1), ("sg13_lv_pmos", "20u", 2)])
def test_finger_at_the_maximum_is_drawn(tmp_path, g, dev, w, nf):
    result = prim.transistor(g, dev=dev, w=w, l="0.13u", nf=nf, out=tmp_path)
    assert result["record"]["device"]["finger_w_nm"] == 10000
    stripes = gate_stripes(result["files"][0])
    assert len(stripes) == nf
    assert {box[3] - box[1] for box in stripes} == {10000}


MOS_REFUSED = [
    ("just past the maximum", "sg13_lv_nmos", "10.005u", 1,
     "finger width w/nf=10.005u is over the kit's maximum of 10u; use nf=3"),
    ("PMOS just past the maximum", "sg13_lv_pmos", "20.01u", 2,
     "finger width w/nf=10.005u is over the kit's maximum of 10u; use nf=3"),
    ("least of several", "sg13_lv_nmos", "20u", 1, "finger width w/nf=20u is over the kit's maximum of 10u; use nf=2"),
    ("250 um in one finger", "sg13_lv_nmos", "250u", 1,
     "finger width w/nf=250u is over the kit's maximum of 10u; use nf=25"),
    ("no nf", "sg13_lv_nmos", "10.015u", 1,
     "finger width w/nf=10.015u is over the kit's maximum of 10u, and no nf splits w=10.015u into equal fingers "
     "of 0.15u to 10u on the 5 nm grid"),
    ("no nf up to the bound", "sg13_lv_pmos", "5000.005u", 4,
     "finger width w/nf=5000.005u/4 is over the kit's maximum of 10u, and no nf up to 256 splits w=5000.005u "
     "into equal fingers of 0.15u to 10u on the 5 nm grid"),
]


@pytest.mark.parametrize("label,dev,w,nf,message", MOS_REFUSED, ids=[case[0] for case in MOS_REFUSED])
def test_python_refuses_wide_fingers(tmp_path, g, label, dev, w, nf, message):
    out = tmp_path / "out"
    with pytest.raises(prim.Refused) as refusal:
        prim.transistor(g, dev=dev, w=w, l="0.13u", nf=nf, out=out)
    assert str(refusal.value) == message
    assert not out.exists()


@pytest.mark.parametrize("label,dev,w,nf,message", MOS_REFUSED, ids=[case[0] for case in MOS_REFUSED])
def test_mos_command_refuses_wide_fingers(tmp_path, label, dev, w, nf, message):
    out = tmp_path / "out"
    run = subprocess.run(kelpair_command() + ["prim", "mos", "--dev", dev, "--w", w, "--l", "0.13u", "--nf", str(nf),
                                              "-o", str(out)], capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr == "kelpair: refused: %s\n" % message
    assert run.stdout == ""
    assert not out.exists()


def test_mos_command_draws_the_finger_at_the_maximum(tmp_path):
    out = tmp_path / "out"
    run = subprocess.run(kelpair_command() + ["prim", "mos", "--dev", "sg13_lv_nmos", "--w", "10u", "--l", "0.13u",
                                              "-o", str(out)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    assert sorted(path.name for path in out.iterdir()) == ["mos_nlv_w10u_l0p13u_nf1.gds", "mos_nlv_w10u_l0p13u_nf1.json",
                                                            "mos_nlv_w10u_l0p13u_nf1.spice"]
