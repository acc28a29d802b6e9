import json
import subprocess
import tomllib
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest
from laygo2.object.database import Design

from kelpair import prim
from kelpair.tech import export, rules, templates

from conftest import kelpair_command, read_layer
from test_tech import kit_pcell_parameters

RES = ["prim", "res", "--res", "rppd", "--w", "1.4u", "--l", "20.2u"]
MIM = ["prim", "mim", "--w", "32.6u", "--l", "32.6u"]
GDS = {"MIM": (36, 0), "Metal5": (67, 0), "Vmim": (129, 0), "TopMetal1": (126, 0), "Metal4": (50, 0)}


def with_option(args, option, value):
    args = list(args)
    args[args.index(option) + 1] = value
    return args


def boxes(path, layer):
    region = read_layer(path, *GDS[layer])
    return [polygon.bbox() for polygon in region.each()]


# REFUSALS

REFUSED = [
    ("resistor not in the kit", RES, "--res", "nokit_res", "unknown resistor 'nokit_res' (known: rppd)"),
    ("resistor just under Rppd.a", RES, "--w", "0.495u",
     "w=0.495u is under the kit's minimum rppd width of 0.5u (Rppd.a)"),
    ("resistor just under Rppd.e", RES, "--l", "0.495u",
     "l=0.495u is under the kit's minimum rppd length of 0.5u (Rppd.e)"),
    ("resistor just over the unit bound", RES, "--l", "200.005u",
     "l=200.005u is over the bound of 200u a unit; draw it as units in series"),
    ("resistor width not a number", RES, "--w", "wide", "w='wide' is not a size (give metres or a suffix, as in 8u)"),
    ("negative resistor length", RES, "--l", "-20u", "l=-20u must be positive"),
    ("capacitor not in the kit", MIM + ["--cap", "nokit_cap"], "--cap", "nokit_cap",
     "unknown capacitor 'nokit_cap' (known: cap_cmim)"),
    ("capacitor width just under MIM.a", MIM, "--w", "1.135u",
     "w=1.135u is under the kit's minimum MIM width of 1.14u (MIM.a)"),
    ("capacitor length just under MIM.a", MIM, "--l", "1.135u",
     "l=1.135u is under the kit's minimum MIM width of 1.14u (MIM.a)"),
    ("capacitor side just over cmim_maxLW", with_option(MIM, "--l", "1.14u"), "--w", "1000.005u",
     "w=1000.005u is over the kit's largest MIM side of 1000u (cmim_maxLW)"),
    ("capacitor just under MIM.f", with_option(MIM, "--l", "1.14u"), "--w", "1.14u",
     "w*l=1.2996 um2 is under the kit's least MIM area of 1.3 um2 (MIM.f)"),
    ("capacitor just over MIM.g", with_option(MIM, "--w", "75u"), "--l", "75.005u",
     "w*l=5625.375 um2 is over the kit's largest MIM area of 5625 um2 (MIM.g); draw several capacitors in "
     "parallel"),
    ("capacitor width not a number", MIM, "--w", "1.4x", "w='1.4x' is not a size (give metres or a suffix, as in 8u)"),
    ("negative capacitor length", MIM, "--l", "-32.6u", "l=-32.6u must be positive"),
]


@pytest.mark.parametrize("label,args,option,value,message", REFUSED, ids=[case[0] for case in REFUSED])
def test_cli_refuses(tmp_path, label, args, option, value, message):
    if option not in args:
        args = args + [option, value]
    args = args[:args.index(option)] + ["%s=%s" % (option, value)] + args[args.index(option) + 2:]
    run = subprocess.run(kelpair_command() + args + ["-o", str(tmp_path / "out")], capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr == "kelpair: refused: %s\n" % message
    assert run.stdout == ""
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("label,args,option,value,message", REFUSED, ids=[case[0] for case in REFUSED])
def test_python_refuses(tmp_path, g, label, args, option, value, message):
    request = {args[k].lstrip("-"): args[k + 1] for k in range(2, len(args), 2)}
    request[option.lstrip("-")] = value
    draw = prim.resistor if args[1] == "res" else prim.capacitor
    with pytest.raises(prim.Refused) as refusal:
        draw(g, out=tmp_path / "out", **request)
    assert str(refusal.value) == message
    assert not (tmp_path / "out").exists()


INSIDE = [
    ("res", dict(w="0.5u"), "res_rppd_w0p5u_l20p2u"),
    ("res", dict(l="0.5u"), "res_rppd_w1p4u_l0p5u"),
    ("res", dict(l="200u"), "res_rppd_w1p4u_l200u"),
    ("mim", dict(w="1.14u", l="1.145u"), "cap_cmim_w1p14u_l1p145u"),
    ("mim", dict(w="1.145u", l="1.14u"), "cap_cmim_w1p145u_l1p14u"),
    ("mim", dict(w="75u", l="75u"), "cap_cmim_w75u_l75u"),
    ("mim", dict(w="1000u", l="1.14u"), "cap_cmim_w1000u_l1p14u"),
]


@pytest.mark.parametrize("kind,request_,cell", INSIDE, ids=[case[2] for case in INSIDE])
def test_bounds_just_inside_are_drawn(tmp_path, g, kind, request_, cell):
    draw = prim.resistor if kind == "res" else prim.capacitor
    result = draw(g, out=tmp_path, **request_)
    assert result["cell"] == cell
    assert all(path.is_file() for path in result["files"])


def test_commands_write_the_listed_cells(tmp_path):
    for args, cell in ((RES, "res_rppd_w1p4u_l20p2u"), (MIM, "cap_cmim_w32p6u_l32p6u")):
        run = subprocess.run(kelpair_command() + args + ["-o", str(tmp_path)], capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        assert run.stdout.split() == [str(tmp_path / (cell + ext)) for ext in (".gds", ".spice", ".json")]
    netlist = (tmp_path / "cap_cmim_w32p6u_l32p6u.spice").read_text().splitlines()
    assert netlist[1:4] == [".subckt cap_cmim_w32p6u_l32p6u PLUS MINUS", "XC0 PLUS MINUS cap_cmim w=32.6u l=32.6u",
                            ".ends cap_cmim_w32p6u_l32p6u"]
    netlist = (tmp_path / "res_rppd_w1p4u_l20p2u.spice").read_text().splitlines()
    assert netlist[2] == "XR0 PLUS MINUS SUB rppd w=1.4u l=20.2u"


def test_capacitor_limits_match_the_kit():
    kit = kit_pcell_parameters()
    assert kit["cmim_model"] == "cap_cmim"
    assert round(kit["Mim_a"] * 1000) == rules.MIM_A
    assert round(kit["Mim_c"] * 1000) == rules.MIM_C
    assert round(kit["Mim_d"] * 1000) == rules.MIM_D
    assert round(kit["Mim_f"] * 1e6) == rules.MIM_F
    assert round(kit["Mim_g"] * 1e6) == rules.MIM_G
    assert round(kit["TV1_a"] * 1000) == rules.TV1_A
    assert round(kit["TV1_d"] * 1000) == rules.TV1_D
    assert round(kit["TM1_a"] * 1000) == rules.TM1_A
    assert kit["cmim_minLW"] == "1.14u" and kit["cmim_maxLW"] == "1m"


# THE MIM TEMPLATE

def space_of(sorted_edges):
    return min((b0 - a1 for (_, a1), (b0, _) in zip(sorted_edges, sorted_edges[1:])), default=None)


@pytest.mark.parametrize("w,l", [("1.14u", "1.145u"), ("32.6u", "32.6u"), ("5.005u", "40u"), ("75u", "75u")])
def test_mim_meets_its_rules(tmp_path, g, w, l):
    result = prim.capacitor(g, w=w, l=l, out=tmp_path)
    path = result["files"][0]
    device = result["record"]["device"]
    (mim,) = boxes(path, "MIM")
    (metal5,) = boxes(path, "Metal5")
    (plate,) = boxes(path, "TopMetal1")
    cuts = boxes(path, "Vmim")
    assert (mim.width(), mim.height()) == (device["w_nm"], device["l_nm"])
    assert len(cuts) == device["vias"] > 0

    # MIM.c, TM1.a
    assert metal5.enlarged(-rules.MIM_C, -rules.MIM_C) == mim
    assert min(plate.width(), plate.height()) >= rules.TM1_A

    # every cut TV1.a square, MIM.d inside the MIM, TV1.d inside the plate, TV1.b apart
    assert {(cut.width(), cut.height()) for cut in cuts} == {(rules.TV1_A, rules.TV1_A)}
    assert all(mim.enlarged(-rules.MIM_D, -rules.MIM_D).contains(cut.p1) and
               mim.enlarged(-rules.MIM_D, -rules.MIM_D).contains(cut.p2) for cut in cuts)
    assert all(plate.enlarged(-rules.TV1_D, -rules.TV1_D).contains(cut.p1) and
               plate.enlarged(-rules.TV1_D, -rules.TV1_D).contains(cut.p2) for cut in cuts)
    xs = sorted({(cut.left, cut.right) for cut in cuts})
    ys = sorted({(cut.bottom, cut.top) for cut in cuts})
    assert len(xs) * len(ys) == len(cuts)
    for spans in (xs, ys):
        assert space_of(spans) is None or space_of(spans) >= rules.TV1_B


def test_mim_pins_are_on_their_plates(tmp_path, g):
    result = prim.capacitor(g, out=tmp_path)
    layout = kdb.Layout()
    layout.read(str(result["files"][0]))
    top = layout.top_cell()
    labels = {}
    for layer, purpose in (("TopMetal1", "text"), ("Metal5", "text")):
        for shape in top.shapes(layout.layer(*export.LAYERS[(layer, purpose)])).each():
            labels[shape.text.string] = (layer, shape.text.trans.disp)
    assert sorted(labels) == ["MINUS", "PLUS"]
    plus_layer, plus_at = labels["PLUS"]
    minus_layer, minus_at = labels["MINUS"]
    assert plus_layer == "TopMetal1" and minus_layer == "Metal5"
    (plate,) = boxes(result["files"][0], "TopMetal1")
    (mim,) = boxes(result["files"][0], "MIM")
    assert plate.contains(plus_at)

    # MINUS on the bare rim of the bottom plate, under no other metal of the cell
    assert not mim.contains(minus_at) and not plate.contains(minus_at)
    assert read_layer(result["files"][0], *GDS["Metal5"]).bbox().contains(minus_at)
    assert json.loads(result["files"][2].read_text())["pins"]["MINUS"]["layer"] == "Metal5"


# ROUTING GRIDS

GRID_RULES = {
    # grid: (lower metal, upper metal, cut, cut size, least widths, side and end enclosures of the cut)
    "m3m4": ("Metal3", "Metal4", "Via3", rules.VN_A, {"Metal3": rules.M3_A, "Metal4": rules.MN_A},
             {"Metal3": (rules.VN_C, rules.VN_C1), "Metal4": (rules.MN_C, rules.MN_C1)}),
    "m4m5": ("Metal4", "Metal5", "Via4", rules.VN_A, {"Metal4": rules.MN_A, "Metal5": rules.MN_A},
             {"Metal4": (rules.VN_C, rules.VN_C1), "Metal5": (rules.MN_C, rules.MN_C1)}),
    "m5tm1": ("Metal5", "TopMetal1", "TopVia1", rules.TV1_A, {"Metal5": rules.MN_A, "TopMetal1": rules.TM1_A},
              {"Metal5": (rules.TV1_C, rules.TV1_C), "TopMetal1": (rules.TV1_D, rules.TV1_D)}),
}


def drawn_regions(design):
    regions = {}
    for layer, _, (a, b), _ in export.flatten(design):
        regions.setdefault(layer, kdb.Region()).insert(kdb.Box(a[0], a[1], b[0], b[1]))
    return {layer: region.merged() for layer, region in regions.items()}


@pytest.mark.parametrize("name", sorted(GRID_RULES))
def test_route_and_via_meet_the_rules(g, name):
    lower, upper, cut_layer, size, widths, enclosures = GRID_RULES[name]
    grid = getattr(g, name)()
    design = Design(name=name, libname="test")
    design.route(grid=grid, mn=[[0, 2], [3, 2]])
    design.route(grid=grid, mn=[[2, 0], [2, 2]])
    design.via(grid=grid, mn=[2, 2])
    regions = drawn_regions(design)
    assert set(regions) == {lower, upper, cut_layer}

    (cut,) = [polygon.bbox() for polygon in regions[cut_layer].each()]
    assert (cut.width(), cut.height()) == (size, size)
    centre = tuple(int(v) for v in grid[2, 2])
    assert (cut.center().x, cut.center().y) == centre
    for metal in (lower, upper):
        assert regions[metal].count() == 1
        assert regions[metal].width_check(widths[metal]).is_empty(), metal
        assert regions[metal].area() >= (rules.MN_D if metal != "TopMetal1" else 0)
        # the metal around the cut: the side rule all round, the end rule on two opposite sides
        side, end = enclosures[metal]
        around = kdb.Region(cut.enlarged(size, size)) & regions[metal]
        (pad,) = [polygon.bbox() for polygon in around.merged().each()]
        left, right, bottom, top = (cut.left - pad.left, pad.right - cut.right, cut.bottom - pad.bottom,
                                    pad.top - cut.top)
        assert min(left, right, bottom, top) >= side, (metal, left, right, bottom, top)
        assert min(left, right) >= end or min(bottom, top) >= end, metal


def test_upper_grids_keep_their_tracks_apart(g):
    for name, lower, upper, spaces in (("m3m4", "Metal3", "Metal4", (rules.M3_B, rules.MN_B)),
                                       ("m4m5", "Metal5", "Metal4", (rules.MN_B, rules.MN_B)),
                                       ("m5tm1", "Metal5", "TopMetal1", (rules.MN_E, rules.TM1_B))):
        grid = getattr(g, name)()
        vertical = int(grid[1, 0][0] - grid[0, 0][0]) - int(grid.vwidth[0])
        horizontal = int(grid[0, 1][1] - grid[0, 0][1]) - int(grid.hwidth[0])
        assert vertical >= spaces[0] and horizontal >= spaces[1], name


def test_mim_plates_are_reached_on_the_grids(tmp_path, g):
    """A Metal4 wire lands on the MINUS rim through Via4, and a TopMetal1 wire runs onto the PLUS plate."""
    design = Design(name="reach", libname="test")
    inst = g.templates["cap_cmim"].generate(name="C0", params={"w": 32600, "l": 32600})
    design.append(inst)
    m4m5, m5tm1 = g.m4m5(), g.m5tm1()
    design.route(grid=m4m5, mn=[[0, 0], [10, 0]])
    design.via(grid=m4m5, mn=[4, 0])
    design.route(grid=m5tm1, mn=[[30, 4], [40, 4]])
    regions = drawn_regions(design)
    minus = kdb.Box(*np.asarray(inst.pins["MINUS"].xy).flatten().tolist())
    plus = kdb.Box(*np.asarray(inst.pins["PLUS"].xy).flatten().tolist())
    (via,) = [polygon.bbox() for polygon in regions["Via4"].each()]
    assert minus.enlarged(-rules.VN_C1, -rules.VN_C1).contains(via.p1)
    assert minus.enlarged(-rules.VN_C1, -rules.VN_C1).contains(via.p2)
    assert regions["TopMetal1"].count() == 1
    assert regions["TopMetal1"].bbox().right > plus.right
    assert regions["TopMetal1"].width_check(rules.TM1_A).is_empty()


def test_listed_passives_are_in_the_makefile():
    root = Path(__file__).resolve().parents[1]
    with open(root / "signoff" / "ia.toml", "rb") as config:
        listed = tomllib.load(config)["library"]["cells"]
    assert {"res_rppd_w1p4u_l20p2u", "cap_cmim_w32p6u_l32p6u"} <= set(listed)
    makefile = (root / "Makefile").read_text()
    assert "prim res --res rppd --w 1.4u --l 20.2u -o $(PRIM)" in makefile
    assert "prim mim --w 32.6u --l 32.6u -o $(PRIM)" in makefile


def test_cut_positions_are_centred_and_on_grid():
    for span in (1140, 1145, 1975, 1980, 32600, 75000):
        cuts = templates._cut_positions(span)
        assert cuts[0] >= rules.MIM_D
        assert cuts[-1] + rules.TV1_A <= span - rules.MIM_D
        assert abs(cuts[0] - (span - cuts[-1] - rules.TV1_A)) <= rules.GRID
        assert all(x % rules.GRID == 0 for x in cuts)
        # no room for one more cut
        used = cuts[-1] + rules.TV1_A - cuts[0]
        assert span - 2 * rules.MIM_D - used < templates.CAP_CUT_PITCH
    assert len(templates._cut_positions(1975)) == 1 and len(templates._cut_positions(1980)) == 2
