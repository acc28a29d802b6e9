import re
import subprocess

import pytest

from kelpair import prim
from kelpair.prim import diffpair

from conftest import gate_stripes, kelpair_command

GOOD = dict(dev="sg13_lv_nmos", w="8u", l="2u", nf="4", order="ABBA", dummies="2", ring="ptap")

REFUSED = [
    ("unknown device", dict(dev="nokit_nmos"), "unknown device 'nokit_nmos'"),
    ("negative width", dict(w="-8u"), "w=-8u must be positive"),
    ("zero length", dict(l="0"), "l=0 must be positive"),
    ("off-grid width", dict(w="8.002u"), "w=8.002u is off the kit's 5 nm grid"),
    ("off-grid length", dict(l="2.0001u"), "l=2.0001u is off the kit's 5 nm grid"),
    ("garbled width", dict(w="eight"), "w='eight' is not a size"),
    ("nf not split for ABBA", dict(nf="6"), "nf=6 cannot be split evenly for ABBA"),
    ("nf not split for ABAB", dict(nf="2", order="ABAB"), "nf=2 cannot be split evenly for ABAB"),
    ("unknown order", dict(order="AABB"), "unknown order 'AABB'"),
    ("finger under minimum", dict(w="0.58u"), "finger width w/nf=0.145u is under the kit's minimum of 0.15u"),
    ("length under minimum", dict(l="0.125u"), "l=0.125u is under the kit's minimum length of 0.13u"),
    ("ring of the wrong kind", dict(ring="ntap"), "a ntap ring cannot tie the body of sg13_lv_nmos"),
    ("length over maximum", dict(l="10.005u"), "l=10.005u is over the model's maximum length of 10u"),
    ("negative dummies", dict(dummies="-1"), "dummies=-1 must be at least 1"),
    ("no dummies", dict(dummies="0"), "dummies=0 must be at least 1 so that every active finger has poly on both sides"),
    ("garbled fingers", dict(nf="four"), "nf='four' is not a whole number"),
    ("unknown ring", dict(ring="guard"), "unknown ring 'guard'"),
    ("finger over maximum", dict(w="40.02u"), "finger width w/nf=10.005u is over the kit's maximum of 10u; use nf=12"),
    ("PMOS finger over maximum", dict(dev="sg13_lv_pmos", ring="ntap", w="40.02u"),
     "finger width w/nf=10.005u is over the kit's maximum of 10u; use nf=12"),
    ("finger over maximum at nf 8", dict(w="88u", nf="8"),
     "finger width w/nf=11u is over the kit's maximum of 10u; use nf=16"),
    ("finger over maximum with no nf", dict(w="50.005u"),
     "finger width w/nf=50.005u/4 is over the kit's maximum of 10u, and no nf that is a multiple of 4 up to 128 "
     "splits w=50.005u into equal fingers of 0.15u to 10u on the 5 nm grid"),
    ("infinite width", dict(w="1e400u"), "w=1e400u is not a finite size"),
    ("infinite length", dict(l="1e400u"), "l=1e400u is not a finite size"),
    ("nan width", dict(w="nan"), "w='nan' is not a size"),
    ("negative zero width", dict(w="-0"), "w=-0 must be positive"),
    ("dummies past the bound", dict(dummies="17"), "dummies=17 is over the bound of 16 dummy gates a row end; "
                                                   "use dummies=16"),
    ("nf past the bound", dict(w="264u", nf="132"), "nf=132 is over the bound of 128 fingers a device (256 a cell); "
                                                    "use nf=128"),
    ("nf past the bound in 6 rows", dict(w="264u", nf="132", rows="6"),
     "nf=132 is over the bound of 128 fingers a device (256 a cell); use nf=120"),
    ("nf offered within the bound", dict(w="248u", nf="124", rows="6"),
     "nf=124 cannot be split into 6 rows with the same number of two-finger units of each device; use nf=120$"),
    ("rows past the bound", dict(w="80u", nf="40", rows="10"), "rows=10 is over the bound of 8 rows; use rows=8"),
    ("odd rows past the bound", dict(w="80u", nf="40", rows="9"), "rows=9 is over the bound of 8 rows; use rows=8"),
    ("full-width digit", dict(w="\uff18u"), "w='\uff18u' holds U\\+FF18, which is not ASCII"),
    ("Arabic-Indic digit in w", dict(w="\u0668u"), "w='\u0668u' holds U\\+0668, which is not ASCII"),
    ("Arabic-Indic dummies", dict(dummies="\u0662"), "dummies='\u0662' holds U\\+0662, which is not ASCII"),
    ("Arabic-Indic nf", dict(nf="\u0664"), "nf='\u0664' holds U\\+0664, which is not ASCII"),
    ("separated digits", dict(nf="1_2"), "nf='1_2' is not a whole number"),
    ("w not split into nf", dict(w="8.42u", nf="8"),
     "w=8.42u does not split into 8 equal fingers on whole nm; use w=8.4u or w=8.44u$"),
    ("finger off the grid", dict(w="8.02u", nf="20"),
     "finger width w/nf=0.401u is off the kit's 5 nm grid; use w=8u or w=8.1u$"),
    ("w not split, near the least finger", dict(w="0.61u"),
     "w=0.61u does not split into 4 equal fingers on whole nm; use w=0.6u or w=0.62u$"),
    ("w not split, under the least finger", dict(w="2.39u", nf="16"),
     "w=2.39u does not split into 16 equal fingers on whole nm; use w=2.4u$"),
]


def argv(request, out):
    args = ["prim", "diffpair"]
    for key, value in request.items():
        args.append("--%s=%s" % (key, value))
    return args + ["-o", str(out)]


@pytest.mark.parametrize("label,change,message", REFUSED, ids=[case[0] for case in REFUSED])
def test_cli_refuses(tmp_path, label, change, message):
    out = tmp_path / "out"
    run = subprocess.run(kelpair_command() + argv(dict(GOOD, **change), out), capture_output=True, text=True)
    assert run.returncode != 0
    assert re.search(message.replace("(", r"\(").replace(")", r"\)").replace(".", r"\."), run.stderr.rstrip("\n"))
    assert run.stderr.count("\n") == 1
    assert not out.exists()


@pytest.mark.parametrize("label,change,message", REFUSED, ids=[case[0] for case in REFUSED])
def test_python_refuses(tmp_path, g, label, change, message):
    out = tmp_path / "out"
    request = dict(GOOD, **change)
    # str.isdigit() and int() take every Unicode digit, so only ASCII digits are converted here
    request["nf"] = int(request["nf"]) if re.fullmatch("-?[0-9]+", request["nf"]) else request["nf"]
    with pytest.raises(prim.Refused, match=message.replace("(", r"\(").replace(")", r"\)").replace(".", r"\.")):
        prim.diff_pair(g, out=out, **request)
    assert not out.exists()


def test_limits_just_inside_are_drawn(tmp_path, g):
    prim.diff_pair(g, dev="sg13_lv_nmos", w="0.6u", l="0.13u", nf=4, dummies=1, out=tmp_path)
    prim.diff_pair(g, dev="sg13_lv_nmos", w="8u", l="10u", nf=4, out=tmp_path)
    result = prim.diff_pair(g, dev="sg13_lv_nmos", w="0.6u", l="0.13u", nf=4, dummies=16, out=tmp_path)
    assert len(list(tmp_path.iterdir())) == 9
    assert [unit["fingers"] for unit in result["record"]["units"] if unit["name"] in ("DL", "DR")] == [16, 16]


@pytest.mark.parametrize("nf,rows", [(128, 1), (128, 2), (128, 4), (128, 8), (120, 6)])
def test_bounds_just_inside_are_accepted(nf, rows):
    checked = diffpair.check_request("sg13_lv_nmos", "%du" % (2 * nf), "2u", nf, "ABBA", 16, "ptap", rows)
    assert checked == (2000 * nf, 2000, nf, 16, 2000, rows)


def test_nearest_nf_is_named(g, tmp_path):
    with pytest.raises(prim.Refused, match="use nf=4 or nf=8"):
        prim.diff_pair(g, nf=6, out=tmp_path / "x")
    with pytest.raises(prim.Refused, match="use nf=4$"):
        prim.diff_pair(g, nf=3, out=tmp_path / "x")


@pytest.mark.parametrize("dev,ring", [("sg13_lv_nmos", "ptap"), ("sg13_lv_pmos", "ntap")])
def test_finger_at_the_maximum_is_drawn(tmp_path, g, dev, ring):
    result = prim.diff_pair(g, dev=dev, w="40u", l="0.5u", nf=4, dummies=1, ring=ring, out=tmp_path)
    assert result["record"]["device"]["finger_w_nm"] == 10000
    stripes = gate_stripes(result["files"][0])
    # islands at two units a device: 4 + 4 active, one dummy at each end of 4 islands, 1 at each row end
    assert len(stripes) == 4 + 4 + 4 * 2 + 2
    assert {box[3] - box[1] for box in stripes} == {10000}


def test_cli_draws_the_finger_at_the_maximum(tmp_path):
    out = tmp_path / "out"
    run = subprocess.run(kelpair_command() + argv(dict(GOOD, w="40u"), out), capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    assert len(list(out.iterdir())) == 3
