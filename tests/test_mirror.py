import json
import subprocess
from fractions import Fraction

import klayout.db as kdb
import pytest

from kelpair import prim
from kelpair.check import check_edges
from kelpair.prim import currentmirror
from kelpair.tech.layers import gds

from conftest import gate_stripes, kelpair_command, shapes_by_layer

SPEC_COMMAND = ["prim", "mirror", "--dev", "sg13_lv_nmos", "--ratio", "1:4", "--order", "ABAB"]
SPEC_CELL = "cm_nlv_w4u_l2u_r1x4_abab_d2_none"

ORDERS = {
    (1, "ABAB"): "BAAB", (1, "ABBA"): "BAAB",
    (2, "ABAB"): "BAB", (2, "ABBA"): "BAB",
    (3, "ABAB"): "BBABBABB", (3, "ABBA"): "BBBAABBB",
    (4, "ABAB"): "BBABB", (4, "ABBA"): "BBABB",
    (5, "ABAB"): "BBBABBBBABBB", (5, "ABBA"): "BBBBBAABBBBB",
    (6, "ABAB"): "BBBABBB", (6, "ABBA"): "BBBABBB",
    (7, "ABAB"): "BBBBBABBBBABBBBB", (7, "ABBA"): "BBBBBBBAABBBBBBB",
    (8, "ABAB"): "BBBBABBBB", (8, "ABBA"): "BBBBABBBB",
}


def record_of(result):
    return json.loads(result["files"][2].read_text())


def exact_centroid(boxes):
    area = sum((b[2] - b[0]) * (b[3] - b[1]) for b in boxes)
    return (sum(Fraction(b[0] + b[2], 2) * (b[2] - b[0]) * (b[3] - b[1]) for b in boxes) / area,
            sum(Fraction(b[1] + b[3], 2) * (b[2] - b[0]) * (b[3] - b[1]) for b in boxes) / area)


@pytest.fixture(scope="module")
def drawn(g, tmp_path_factory):
    """Every order of 1:1 to 1:8 at a small size."""
    folder = tmp_path_factory.mktemp("orders")
    return {key: prim.mirror(g, w="1u", l="0.5u", ratio="1:%d" % key[0], order=key[1], out=folder)
            for key in ORDERS}


# THE SPECIFICATION'S COMMAND

def test_spec_command_as_written(g, tmp_path):
    run = subprocess.run(kelpair_command() + SPEC_COMMAND, cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    folder = tmp_path / "build" / "mirror"
    assert sorted(p.name for p in folder.iterdir()) == [SPEC_CELL + ext for ext in (".gds", ".json", ".spice")]
    assert run.stdout.split() == ["build/mirror/%s%s" % (SPEC_CELL, ext) for ext in (".gds", ".spice", ".json")]

    # the Python call with its defaults draws the same cell
    result = prim.mirror(g, out=tmp_path / "py")
    assert result["cell"] == SPEC_CELL
    assert shapes_by_layer(folder / (SPEC_CELL + ".gds")) == shapes_by_layer(result["files"][0])
    assert (folder / (SPEC_CELL + ".spice")).read_text() == result["files"][1].read_text()


# ORDERS AND CENTROIDS

@pytest.mark.parametrize("n,order", sorted(ORDERS))
def test_unit_order(n, order):
    sequence, k = currentmirror.unit_order(n, order)
    assert sequence == ORDERS[(n, order)]
    assert (sequence.count("A"), sequence.count("B")) == (k, k * n)


@pytest.mark.parametrize("n,order", sorted(ORDERS))
def test_drawn_order_and_exact_centroids(drawn, n, order):
    result = drawn[(n, order)]
    record = record_of(result)
    assert record["order"] == ORDERS[(n, order)]
    assert record["style"] == "islands"
    actives = [u for u in record["units"] if u["role"] != "dummy"]
    assert "".join(u["role"] for u in sorted(actives, key=lambda u: u["x_nm"])) == record["order"]
    assert all(u["fingers"] == 2 for u in actives)

    drawn_boxes = gate_stripes(result["files"][0])
    centroids = {}
    for role in ("A", "B"):
        boxes = [box for unit in actives if unit["role"] == role for box in unit["gates"]]
        assert all(box in drawn_boxes for box in boxes)
        centroids[role] = exact_centroid(boxes)
    assert centroids["A"] == centroids["B"]
    assert record["centroids"]["A"] == record["centroids"]["B"] == [float(v) for v in centroids["A"]]


@pytest.mark.parametrize("order", ["ABAB", "ABBA"])
def test_every_ratio_up_to_the_largest_is_common_centroid(order):
    for n in range(1, currentmirror.RATIO_MAX + 1):
        sequence, k = currentmirror.unit_order(n, order)
        assert (sequence.count("A"), sequence.count("B")) == (k, k * n)
        assert sequence == sequence[::-1], n
        position = {role: [i for i, unit in enumerate(sequence) if unit == role] for role in "AB"}
        assert Fraction(sum(position["A"]), k) == Fraction(sum(position["B"]), k * n), n


# NETLIST AND RECORD

def test_netlist_lines(g, tmp_path):
    odd = prim.mirror(g, dev="sg13_lv_pmos", w="6u", l="1u", ratio="1:3", order="ABBA", ring="ntap", out=tmp_path)
    lines = odd["files"][1].read_text().splitlines()
    assert lines[1:5] == [".subckt cm_plv_w6u_l1u_r1x3_abba_d2_ntap DA DB S B",
                          "XMA DA DA S B sg13_lv_pmos w=6u l=1u ng=4",
                          "XMB DB DA S B sg13_lv_pmos w=18u l=1u ng=12",
                          ".ends cm_plv_w6u_l1u_r1x3_abba_d2_ntap"]
    even = prim.mirror(g, out=tmp_path)
    text = even["files"][1].read_text()
    assert "XMA DA DA S B sg13_lv_nmos w=4u l=2u ng=2\nXMB DB DA S B sg13_lv_nmos w=16u l=2u ng=8\n" in text
    assert "m=" not in text and "m=" not in odd["files"][1].read_text()


def test_record_fields(g, tmp_path):
    result = prim.mirror(g, dev="sg13_lv_pmos", w="40u", l="4u", ratio="1:1", order="ABBA", dummies=2, ring="ntap",
                         out=tmp_path)
    record = record_of(result)
    assert record["kind"] == "mirror"
    assert record["cell"] == result["cell"] == "cm_plv_w40u_l4u_r1x1_abba_d2_ntap"
    assert record["generator"]["name"] == "kelpair"
    assert record["request"] == {"dev": "sg13_lv_pmos", "w": "40u", "l": "4u", "ratio": "1:1", "order": "ABBA",
                                 "dummies": 2, "ring": "ntap"}
    device = record["device"]
    assert {key: device[key] for key in ("dev", "w_nm", "l_nm", "ratio", "units", "nf", "finger_w_nm")} == {
        "dev": "sg13_lv_pmos", "w_nm": 40000, "l_nm": 4000, "ratio": [1, 1], "units": {"A": 2, "B": 2},
        "nf": {"A": 4, "B": 4}, "finger_w_nm": 10000}
    assert device["gate_pitch_nm"] > 4000 and device["row_height_nm"] > 10000
    assert (record["style"], record["order"]) == ("islands", "BAAB")
    assert set(record["units"][0]) == {"name", "role", "row", "column", "diffusion", "x_nm", "y_nm", "orientation",
                                       "fingers", "gate_side", "gates"}
    assert [u["name"] for u in record["units"] if u["role"] != "dummy"] == ["U0B", "U1A", "U2A", "U3B"]
    assert record["ring"]["kind"] == "ntap"
    assert {net: pin["layer"] for net, pin in record["pins"].items()} == {
        "DA": "Metal2", "DB": "Metal2", "S": "Metal5", "B": "Metal1"}
    assert [net for _, net in record["tracks"]].count("DA") >= 1
    for role in ("A", "B"):
        boxes = [box for unit in record["units"] if unit["role"] == role for box in unit["gates"]]
        assert sum(box[3] - box[1] for box in boxes) == 40000
        assert {box[2] - box[0] for box in boxes} == {4000}


def test_names_encode_every_parameter():
    base = dict(dev="sg13_lv_nmos", w_nm=4000, l_nm=2000, n=4, order="ABAB", dummies=2, ring="none")
    names = {currentmirror.cell_name(**base)}
    for key, value in (("dev", "sg13_lv_pmos"), ("w_nm", 4010), ("l_nm", 2010), ("n", 5), ("order", "ABBA"),
                       ("dummies", 1), ("ring", "ptap")):
        names.add(currentmirror.cell_name(**dict(base, **{key: value})))
    assert len(names) == 8
    assert currentmirror.cell_name(**base) == SPEC_CELL


# DRAWING

def channel_nets(path):
    """Nets of the diffusion left and right of every channel, through Activ, Cont, Metal1, Via1 and Metal2."""
    layout = kdb.Layout()
    layout.read(str(path))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*gds(name)), name)
              for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    diffusion = layers["Activ"] - layers["GatPoly"]
    l2n.register(diffusion, "diffusion")
    labels = l2n.make_text_layer(layout.layer(*gds("Metal2", "text")), "labels")
    chain = [diffusion, layers["Cont"], layers["Metal1"], layers["Via1"], layers["Metal2"]]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    for layer in chain:
        l2n.connect(layer)
    l2n.connect(layers["Metal2"], labels)
    l2n.extract_netlist()

    def net_at(x, y):
        net = l2n.probe_net(diffusion, kdb.Point(x, y))
        return net.expanded_name() if net is not None else None

    return {tuple(box): (net_at(box[0] - 1, (box[1] + box[3]) // 2), net_at(box[2] + 1, (box[1] + box[3]) // 2))
            for box in gate_stripes(path)}


@pytest.mark.parametrize("n,order", [(4, "ABAB"), (3, "ABAB"), (1, "ABBA")])
def test_roles_follow_from_the_drain_pins(drawn, n, order):
    result = drawn[(n, order)]
    nets = channel_nets(result["files"][0])
    found = {}
    for box, sides in nets.items():
        role = "A" if "DA" in sides else "B" if "DB" in sides else "dummy"
        assert not {"DA", "DB"} <= set(sides)
        found[box] = role
    recorded = {tuple(box): unit["role"] for unit in record_of(result)["units"] for box in unit["gates"]}
    assert found == recorded


@pytest.mark.parametrize("n,order", [(4, "ABAB"), (5, "ABAB"), (3, "ABBA")])
def test_edge_rule_holds(drawn, n, order):
    report = check_edges(drawn[(n, order)]["files"][2])
    assert report.passed, report.findings
    assert report.difference == 0


def test_one_strap_joined_to_the_drain_of_a(g, tmp_path):
    result = prim.mirror(g, out=tmp_path)
    record = record_of(result)
    layout = kdb.Layout()
    layout.read(str(result["files"][0]))
    metal2 = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*gds("Metal2")))).merged()
    da_pin = kdb.Box(*[v for point in record["pins"]["DA"]["box"] for v in point])
    db_pin = kdb.Box(*[v for point in record["pins"]["DB"]["box"] for v in point])
    (da,) = [p for p in metal2.each() if p.bbox().contains(da_pin.center())]
    (db,) = [p for p in metal2.each() if p.bbox().contains(db_pin.center())]
    assert da.bbox().top == record["device"]["row_height_nm"]
    assert da.bbox().left < db.bbox().left and da.bbox().right > db.bbox().right
    # mirror image about the centre of the row
    centre = da.bbox().center().x
    assert (kdb.Region(da) ^ kdb.Region(da).transformed(kdb.Trans(kdb.Trans.M90, kdb.Vector(2 * centre, 0)))).is_empty()


# REFUSALS

GOOD = dict(dev="sg13_lv_nmos", w="4u", l="2u", ratio="1:4", order="ABAB", dummies="2", ring="none")

REFUSED = [
    ("fractional N", dict(ratio="1:2.5"), "ratio=1:2.5 is not 1:N with N a whole number; use 1:2 or 1:3"),
    ("fractional N near the top", dict(ratio="1:63.5"),
     "ratio=1:63.5 is not 1:N with N a whole number; use 1:63 or 1:64"),
    ("N under 1", dict(ratio="1:0.5"), "ratio=1:0.5 is not 1:N with N a whole number; use 1:1"),
    ("A wider than B", dict(ratio="4:2"), "ratio=4:2 is not 1:N with N a whole number; use 1:1"),
    ("not reduced", dict(ratio="2:8"), "ratio=2:8 is not written as 1:N; give it as 1:4"),
    ("not reduced and fractional", dict(ratio="2:9"), "ratio=2:9 is not 1:N with N a whole number; use 1:4 or 1:5"),
    ("zero N", dict(ratio="1:0"), "ratio=1:0 must have two positive sides; use 1:1"),
    ("zero A", dict(ratio="0:4"), "ratio=0:4 must have two positive sides; use 1:1"),
    ("negative N", dict(ratio="1:-4"), "ratio=1:-4 must have two positive sides; use 1:1"),
    ("negative A", dict(ratio="-1:4"), "ratio=-1:4 must have two positive sides; use 1:1"),
    ("both negative", dict(ratio="-1:-4"), "ratio=-1:-4 must have two positive sides; use 1:1"),
    ("just over the largest", dict(ratio="1:65"), "ratio=1:65 is over the largest ratio of 1:64; use 1:64"),
    ("fraction over the largest", dict(ratio="1:64.5"), "ratio=1:64.5 is over the largest ratio of 1:64; use 1:64"),
    ("garbled ratio", dict(ratio="one to four"), "ratio='one to four' is not a ratio (give it as 1:N, as in 1:4)"),
    ("slash ratio", dict(ratio="1/4"), "ratio='1/4' is not a ratio"),
    ("three sides", dict(ratio="1:4:2"), "ratio='1:4:2' is not a ratio"),
    ("empty ratio", dict(ratio=""), "ratio='' is not a ratio"),
    ("both zero", dict(ratio="0:0"), "ratio=0:0 is not a ratio"),
    ("unknown order", dict(order="AABB"), "unknown order 'AABB' (known: ABBA, ABAB)"),
    ("unknown device", dict(dev="nokit_nmos"), "unknown device 'nokit_nmos'"),
    ("ring of the wrong kind", dict(ring="ntap"), "a ntap ring cannot tie the body of sg13_lv_nmos"),
    ("unknown ring", dict(ring="guard"), "unknown ring 'guard'"),
    ("garbled width", dict(w="four"), "w='four' is not a size"),
    ("off-grid length", dict(l="2.002u"), "l=2.002u is off the kit's 5 nm grid"),
    ("length under minimum", dict(l="0.125u"), "l=0.125u is under the kit's minimum length of 0.13u"),
    ("length over maximum", dict(l="10.005u"), "l=10.005u is over the model's maximum length of 10u"),
    ("no dummies", dict(dummies="0"), "dummies=0 must be at least 1"),
    ("finger over maximum, even N", dict(w="20.01u"),
     "finger width w/2=10.005u is over the kit's maximum of 10u; use w=20u or less"),
    ("finger over maximum, odd N", dict(w="40.02u", ratio="1:3"),
     "finger width w/4=10.005u is over the kit's maximum of 10u; use w=40u or less"),
    ("finger under minimum, even N", dict(w="0.29u"), "finger width w/2=0.145u is under the kit's minimum of 0.15u"),
    ("finger under minimum, odd N", dict(w="0.58u", ratio="1:1"),
     "finger width w/4=0.145u is under the kit's minimum of 0.15u"),
    ("finger off the grid", dict(w="4.01u", ratio="1:3"),
     "w=4.01u does not split into 4 equal fingers on whole nm; use w=4u or w=4.02u"),
    ("finger width off the grid", dict(w="8.02u", ratio="1:3", nf="20"),
     "finger width w/20=0.401u is off the kit's 5 nm grid; use w=8u or w=8.1u"),
    ("zero A of one", dict(ratio="0:1"), "ratio=0:1 must have two positive sides; use 1:1"),
    ("dummies past the bound", dict(dummies="17"), "dummies=17 is over the bound of 16 dummy gates a row end; "
                                                   "use dummies=16"),
    ("rows past the bound", dict(ratio="1:1", nf="20", rows="10"), "rows=10 is over the bound of 8 rows; use rows=8"),
    ("fingers past the bound at 1:1", dict(w="130u", ratio="1:1", nf="130"),
     "nf=130 draws 260 fingers of A and B at 1:1, over the bound of 256 a cell; use nf=128"),
    ("fingers past the bound at 1:64", dict(ratio="1:64", nf="4"),
     "nf=4 draws 260 fingers of A and B at 1:64, over the bound of 256 a cell; use nf=2"),
    ("fingers past the bound at 1:4 in 2 rows", dict(w="104u", ratio="1:4", nf="52", rows="2"),
     "nf=52 draws 260 fingers of A and B at 1:4, over the bound of 256 a cell; use nf=48"),
    ("1:63 in 2 rows", dict(w="8u", ratio="1:63", rows="2"),
     "ratio=1:63 in 2 rows draws at least 512 fingers, over the bound of 256 a cell; use rows=1"),
    ("1:21 in 4 rows", dict(w="16u", ratio="1:21", rows="4"),
     "ratio=1:21 in 4 rows draws at least 352 fingers, over the bound of 256 a cell; use rows=2"),
    ("nf offered within the bound", dict(w="100u", ratio="1:4", nf="50", rows="2"),
     "nf=50 fingers of A cannot be drawn as BBABB repeated in each of 2 rows; use nf=48"),
    ("Arabic-Indic digit in the ratio", dict(ratio="1:\u0664"), "ratio='1:\u0664' holds U+0664, which is not ASCII"),
    ("full-width digit in the ratio", dict(ratio="\uff11:4"), "ratio='\uff11:4' holds U+FF11, which is not ASCII"),
    ("full-width digit in w", dict(w="\uff18u"), "w='\uff18u' holds U+FF18, which is not ASCII"),
    ("Arabic-Indic dummies", dict(dummies="\u0662"), "dummies='\u0662' holds U+0662, which is not ASCII"),
]


def argv(request, out):
    return ["prim", "mirror"] + ["--%s=%s" % item for item in request.items()] + ["-o", str(out)]


@pytest.mark.parametrize("label,change,message", REFUSED, ids=[case[0] for case in REFUSED])
def test_python_refuses(g, tmp_path, label, change, message):
    out = tmp_path / "out"
    with pytest.raises(prim.Refused) as refusal:
        prim.mirror(g, out=out, **dict(GOOD, **change))
    assert str(refusal.value).startswith(message)
    assert "\n" not in str(refusal.value)
    assert not out.exists()


CLI_REFUSED = [case for case in REFUSED if case[0] in ("fractional N", "not reduced", "finger over maximum, even N",
                                                      "zero A of one", "Arabic-Indic digit in the ratio",
                                                      "fingers past the bound at 1:64", "1:63 in 2 rows")]


@pytest.mark.parametrize("label,change,message", CLI_REFUSED, ids=[case[0] for case in CLI_REFUSED])
def test_cli_refuses(tmp_path, label, change, message):
    out = tmp_path / "out"
    run = subprocess.run(kelpair_command() + argv(dict(GOOD, **change), out), capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr.startswith("kelpair: refused: " + message)
    assert run.stderr.count("\n") == 1
    assert run.stdout == ""
    assert not out.exists()


def test_ratio_given_as_a_number_is_refused(g, tmp_path):
    with pytest.raises(prim.Refused, match=r"^ratio=4 is not a ratio"):
        prim.mirror(g, ratio=4, out=tmp_path / "out")


INSIDE = [("20u", "10u", "1:2", "ABAB", 20000, 10000, 2, 10000),
          ("40u", "0.13u", "1:3", "ABAB", 40000, 130, 3, 10000),
          ("0.3u", "0.13u", "1:64", "ABAB", 300, 130, 64, 150),
          ("0.6u", "2u", " 1 : 1 ", "ABBA", 600, 2000, 1, 150)]


@pytest.mark.parametrize("w,l,ratio,order,w_nm,l_nm,n,finger", INSIDE, ids=[case[2].strip() for case in INSIDE])
def test_limits_just_inside_are_accepted(w, l, ratio, order, w_nm, l_nm, n, finger):
    checked = currentmirror.check_request("sg13_lv_nmos", w, l, ratio, order, 1, "none")
    assert (checked[0], checked[1], checked[2], checked[3], checked[-1]) == (w_nm, l_nm, n, 1, finger)


BOUNDS_INSIDE = [("1:63", None, 1, 4), ("1:64", None, 1, 2), ("1:64", 2, 1, 2), ("1:1", 128, 1, 128),
                 ("1:1", 128, 8, 128), ("1:4", 48, 2, 48), ("1:21", None, 2, 8), ("1:3", None, 8, 32)]


@pytest.mark.parametrize("ratio,nf,rows,fingers", BOUNDS_INSIDE)
def test_bounds_just_inside_are_accepted(ratio, nf, rows, fingers):
    checked = currentmirror.check_request("sg13_lv_nmos", "%du" % fingers, "2u", ratio, "ABAB", 16, "none", nf, rows)
    assert (checked[2], checked[3], checked[6], checked[7], checked[8]) == (int(ratio[2:]), 16, fingers, rows, 1000)
