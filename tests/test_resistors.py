import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from conftest import signoff_config
from kelpair import grid, prim
from kelpair.cli import main
from kelpair.prim import gain, resarray
from kelpair.tech.layers import gds


@pytest.fixture(scope="module")
def g():
    return grid.sg13g2()


def units_of(spice_path):
    """(label, a, b) of every rppd line of a cell netlist, and its ports."""
    lines = Path(spice_path).read_text().splitlines()
    ports = next(line.split()[2:] for line in lines if line.startswith(".subckt"))
    units = []
    for line in lines:
        if line.startswith("X"):
            label, a, b, body, model = line.split()[:5]
            assert body == "SUB" and model == "rppd", line
            units.append((label, a, b))
    return ports, units


def solve(units, driven):
    """Node voltages of a network of equal unit resistors with the nets in `driven` held at their values."""
    nets = sorted({n for _, a, b in units for n in (a, b)} - set(driven))
    index = {net: k for k, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    rhs = np.zeros(len(nets))
    for _, a, b in units:
        for here, there in ((a, b), (b, a)):
            if here in driven:
                continue
            matrix[index[here], index[here]] += 1
            if there in driven:
                rhs[index[here]] += driven[there]
            else:
                matrix[index[here], index[there]] -= 1
    voltages = np.linalg.solve(matrix, rhs)
    return {net: voltages[index[net]] for net in nets}


def resistance(units, a, b):
    """Resistance in units between two nets, the others left open."""
    voltages = solve(units, {a: 1.0, b: 0.0})
    current = sum((1.0 - voltages[y if x == a else x]) for _, x, y in units if a in (x, y))
    return 1.0 / current


# LADDER

@pytest.fixture(scope="module")
def drawn_ladder(g, tmp_path_factory):
    return prim.ladder(g, res="rppd", bits=8, dummies=1, out=tmp_path_factory.mktemp("ladder"))


def test_ladder_ports_and_units(drawn_ladder):
    ports, units = units_of(drawn_ladder["files"][1])
    assert drawn_ladder["cell"] == "lad_rppd_w1p4u_l20p2u_b8_d1"
    assert ports == ["B%d" % bit for bit in range(8)] + ["OUT", "TERM", "SUB"]
    assert len(units) == 25


@pytest.mark.parametrize("code", [0, 1, 2, 85, 127, 128, 170, 254, 255])
def test_ladder_divides_by_its_code(drawn_ladder, code):
    _, units = units_of(drawn_ladder["files"][1])
    driven = {"B%d" % bit: float(code >> bit & 1) for bit in range(8)}
    driven["TERM"] = 0.0
    assert solve(units, driven)["OUT"] == pytest.approx(code / 256, abs=1e-12)


def test_ladder_output_resistance_is_one_unit(drawn_ladder):
    _, units = units_of(drawn_ladder["files"][1])
    def ground(net):
        return "GND" if net.startswith("B") or net == "TERM" else net

    grounded = [(label, ground(a), ground(b)) for label, a, b in units]
    assert resistance(grounded, "OUT", "GND") == pytest.approx(1.0, abs=1e-12)


def test_ladder_legs_stand_mirrored_about_the_centre(drawn_ladder):
    record = drawn_ladder["record"]
    row = record["rows"][0]
    assert row[0] == row[-1] == "dummy" and row[1] != "dummy" and row[-2] != "dummy"
    active = row[1:-1]
    centre = (len(active) - 1) / 2
    for role in set(active) - {"series", "dummy"}:
        columns = [k for k, item in enumerate(active) if item == role]
        assert len(columns) == 2 and sum(columns) / 2 == centre, role
    distance = {role: abs(next(k for k, item in enumerate(active) if item == role) - centre)
                for role in set(active) - {"series", "dummy"}}
    assert sorted(distance, key=distance.get) == ["leg%d" % bit for bit in range(7, -1, -1)] + ["term"]

    # the series units stand between the legs on the right, and dummies in their mirror places on the left
    series = [k for k, item in enumerate(active) if item == "series"]
    fillers = [k for k, item in enumerate(active) if item == "dummy"]
    assert len(series) == 7 and min(series) > centre
    assert sorted(len(active) - 1 - k for k in series) == fillers


def test_ladder_series_units_join_neighbouring_nodes(drawn_ladder):
    """Every node is on heads one pitch apart at most, so no node wire crosses the row."""
    units = [u for u in drawn_ladder["record"]["units"] if u["role"] != "dummy"]
    for node in ["N%d" % bit for bit in range(7)] + ["OUT"]:
        heads = [(u["column"], head) for u in units for head in ("bottom", "top") if u[head] == node]
        assert len({head for _, head in heads}) == 1, node
        columns = sorted(column for column, _ in heads)
        assert columns[-1] - columns[0] <= 2 and len(columns) == (2 if node == "OUT" else 3), node


def test_ladder_record_holds_every_unit_with_its_nets(drawn_ladder):
    record = drawn_ladder["record"]
    _, units = units_of(drawn_ladder["files"][1])
    drawn = {u["name"]: u for u in record["units"] if u["role"] != "dummy"}
    assert sorted(drawn) == sorted(label[1:] for label, _, _ in units)
    for label, a, b in units:
        assert {drawn[label[1:]]["top"], drawn[label[1:]]["bottom"]} == {a, b}
    assert record["device"] == {"res": "rppd", "w_nm": 1400, "l_nm": 20200, "pitch_nm": 2000,
                                "unit_height_nm": 21060, "dummies": 1}
    assert all(u["body"][2] - u["body"][0] == 1400 and u["body"][3] - u["body"][1] == 20200
               for u in record["units"])


@pytest.mark.parametrize("bits", [1, 2, 3, 7, 10])
def test_ladders_of_other_sizes_divide_by_their_code(g, tmp_path, bits):
    result = prim.ladder(g, bits=bits, dummies=2, out=tmp_path)
    _, units = units_of(result["files"][1])
    assert len(units) == 3 * bits + 1
    assert result["record"]["rows"][0][:2] == ["dummy"] * 2 and result["record"]["rows"][0][-2:] == ["dummy"] * 2
    for code in (0, 1, 2 ** bits - 1, 2 ** (bits - 1)):
        driven = {"B%d" % bit: float(code >> bit & 1) for bit in range(bits)}
        driven["TERM"] = 0.0
        assert solve(units, driven)["OUT"] == pytest.approx(code / 2 ** bits, abs=1e-12)


@pytest.mark.parametrize("request_, message", [
    ({"bits": 0}, "bits=0 must be at least 1"),
    ({"bits": 11}, "bits=11 is over the bound of 10 bits; use bits=10"),
    ({"bits": "x"}, "bits='x' is not a whole number"),
    ({"bits": "٨"}, "holds U+0668, which is not ASCII"),
    ({"res": "nokit_res"}, "unknown resistor 'nokit_res' (known: rppd)"),
    ({"dummies": -1}, "dummies=-1 must be at least 1"),
    ({"dummies": 0}, "dummies=0 must be at least 1"),
    ({"dummies": 17}, "dummies=17 is over the bound of 16 dummy units a row end; use dummies=16"),
    ({"w": "0.495u"}, "w=0.495u is under the kit's minimum rppd width of 0.5u (Rppd.a)"),
    ({"l": "0.495u"}, "l=0.495u is under the kit's minimum rppd length of 0.5u (Rppd.e)"),
    ({"l": "200.005u"}, "l=200.005u is over the bound of 200u a unit"),
    ({"w": "20.005u"}, "w=20.005u is over the bound of 20u a unit"),
])
def test_ladder_refusals_write_nothing(g, tmp_path, request_, message):
    out = tmp_path / "out"
    with pytest.raises(prim.Refused, match=re.escape(message)):
        prim.ladder(g, out=out, **request_)
    assert not out.exists()


@pytest.mark.parametrize("request_", [{"bits": 10}, {"bits": 1}, {"dummies": 16}, {"w": "0.5u", "l": "0.5u"},
                                      {"bits": 1, "w": "20u", "l": "200u"}])
def test_ladder_bounds_are_drawn(g, tmp_path, request_):
    assert prim.ladder(g, out=tmp_path, **request_)["files"][0].exists()


@pytest.mark.parametrize("argv, message", [
    (["--bits", "0"], "bits=0 must be at least 1"),
    (["--bits", "eight"], "bits='eight' is not a whole number"),
    (["--res", "nokit_res"], "unknown resistor 'nokit_res'"),
    (["--dummies=-1"], "dummies=-1 must be at least 1"),
])
def test_ladder_command_refusals(tmp_path, capsys, argv, message):
    out = tmp_path / "out"
    assert main(["prim", "ladder"] + argv + ["-o", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_ladder_command_writes_the_cell(tmp_path, capsys):
    assert main(["prim", "ladder", "--res", "rppd", "--bits", "8", "--dummies", "1", "-o", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.split()
    assert [Path(p).name for p in printed] == ["lad_rppd_w1p4u_l20p2u_b8_d1" + ext for ext in (".gds", ".spice",
                                                                                            ".json")]


def test_the_same_request_writes_the_same_bytes(g, tmp_path):
    first = prim.ladder(g, out=tmp_path / "a")
    second = prim.ladder(g, out=tmp_path / "b")
    for one, two in zip(first["files"], second["files"]):
        assert one.read_bytes() == two.read_bytes()


# GAIN STRING

@pytest.fixture(scope="module")
def drawn_string(g, tmp_path_factory):
    return prim.resistor_string(g, units=118, taps=(4, 8, 16, 32), dummies=1, out=tmp_path_factory.mktemp("s"))


def test_string_taps_stand_symmetric_about_the_centre(drawn_string):
    ports, units = units_of(drawn_string["files"][1])
    assert ports == ["E1", "E2", "T4A", "T4B", "T8A", "T8B", "T16A", "T16B", "T32A", "T32B", "SUB"]
    assert len(units) == 118
    assert resistance(units, "E1", "E2") == pytest.approx(118)
    for span in (4, 8, 16, 32):
        assert resistance(units, "T%dA" % span, "T%dB" % span) == pytest.approx(span)
        assert resistance(units, "E1", "T%dA" % span) == pytest.approx((118 - span) / 2)
        assert resistance(units, "T%dB" % span, "E2") == pytest.approx((118 - span) / 2)


def test_string_gains_of_the_four_codes(drawn_string):
    """1 + 2 R2 / R1 with the taps 4, 8, 16 and 32 units apart."""
    _, units = units_of(drawn_string["files"][1])
    for span, expected in ((4, 29.5), (8, 14.75), (16, 7.375), (32, 3.6875)):
        half = solve(units, {"E1": 1.0, "E2": -1.0})
        across_taps = half["T%dA" % span] - half["T%dB" % span]
        assert 2.0 / across_taps == pytest.approx(expected)


def test_string_is_one_row_with_dummies_at_both_ends(drawn_string):
    row, = drawn_string["record"]["rows"]
    assert row == ["dummy"] + ["unit"] * 118 + ["dummy"]
    assert drawn_string["record"]["taps"]["4"] == {"nodes": [57, 61], "pins": ["T4A", "T4B"]}


@pytest.mark.parametrize("request_, message", [
    ({"units": 117}, "units=117 is odd, so the string has no centre node for its taps; use units=116 or units=118"),
    ({"taps": (3,)}, "tap span 3 is odd"),
    ({"taps": (4, 4)}, "taps=4,4 holds a span twice"),
    ({"taps": ()}, "taps is empty"),
    ({"taps": "4"}, "taps='4' is not a list of tap spans"),
    ({"units": 32, "taps": (32,)}, "tap span 32 needs more than its 32 units; the string has 32"),
    ({"units": 514}, "units=514 is over the bound of 512 units a cell; use units=512"),
    ({"units": 0}, "units=0 must be at least 2"),
])
def test_string_refusals(g, tmp_path, request_, message):
    with pytest.raises(prim.Refused, match=re.escape(message)):
        prim.resistor_string(g, out=tmp_path / "out", **request_)
    assert not (tmp_path / "out").exists()


# R3 AND R4

@pytest.fixture(scope="module")
def drawn_ratio(g, tmp_path_factory):
    return prim.resistor_ratio(g, a=32, b=256, dummies=1, out=tmp_path_factory.mktemp("r"))


def test_ratio_strings_and_their_ratio(drawn_ratio):
    ports, units = units_of(drawn_ratio["files"][1])
    assert ports == ["A1", "A2", "B1", "B2", "SUB"]
    a_units = [u for u in units if u[0].startswith("XRA")]
    b_units = [u for u in units if u[0].startswith("XRB")]
    assert resistance(a_units, "A1", "A2") == pytest.approx(32)
    assert resistance(b_units, "B1", "B2") == pytest.approx(256)


def test_ratio_centroids_coincide(drawn_ratio):
    record = drawn_ratio["record"]
    assert drawn_ratio["cell"] == "rr_rppd_w1p4u_l20p2u_a32_b256_rows4_d1"
    assert record["centroids"]["A"] == record["centroids"]["B"]
    assert resarray.centroids(record["units"], ("A", "B")) == record["centroids"]
    for row in record["rows"]:
        assert row.count("A") == 8 and row.count("B") == 64 and row[0] == row[-1] == "dummy"
        active = row[1:-1]
        assert active == active[::-1]


def test_ratio_rows_spread_a_evenly():
    assert "".join(gain.ratio_rows(32, 256, 8)[0]) == "BBBBABBBBBBBBABBBBBBBBABBBBBBBBABBBB"
    assert "".join(gain.ratio_rows(3, 8, 1)[0]) == "BABBBABBBAB"
    assert gain.auto_rows(32, 256) == 4


@pytest.mark.parametrize("request_, message", [
    ({"rows": 3}, "a=32 cannot be split into 3 rows of equal units; use rows=1 or rows=2 or rows=4 or rows=8"),
    ({"a": 3, "b": 8, "rows": 2}, "a=3 cannot be split into 2 rows of equal units; use rows=1"),
    ({"a": 3, "b": 8, "rows": 1, "w": "1.4u"}, None),
    ({"a": 6, "b": 10, "rows": 2}, "3 A units a row cannot stand symmetric about the centre of a row of 8; "
                                   "use rows=1"),
    ({"a": 3, "b": 9, "rows": 1}, "a=3 and b=9 give no row count up to 8 with the A units symmetric"),
    ({"a": 3, "b": 9}, "a=3 and b=9 give no row count up to 8 with the A units symmetric"),
    ({"a": 0}, "a=0 must be at least 1"),
    ({"a": 32, "b": 481}, "a+b=513 is over the bound of 512 units a cell; use a+b=512"),
    ({"rows": 16}, "rows=16 is over the bound of 8 rows; use rows=8"),
])
def test_ratio_refusals(g, tmp_path, request_, message):
    if message is None:
        assert prim.resistor_ratio(g, out=tmp_path / "out", **request_)["files"][0].exists()
        return
    with pytest.raises(prim.Refused, match=re.escape(message)):
        prim.resistor_ratio(g, out=tmp_path / "out", **request_)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("drawn", ["drawn_ladder", "drawn_string", "drawn_ratio"])
def test_no_metal_lies_over_a_body(request, drawn):
    """Links run in the gaps between units, so every unit of a matched set has the same metal above it."""
    result = request.getfixturevalue(drawn)
    layout = kdb.Layout()
    layout.read(str(result["files"][0]))
    top = layout.top_cell()
    metals = kdb.Region()
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        index = layout.find_layer(*gds(layer))
        if index is not None:
            metals += kdb.Region(top.begin_shapes_rec(index))
    covered = [u["name"] for u in result["record"]["units"] if not (kdb.Region(kdb.Box(*u["body"])) & metals).is_empty()]
    assert covered == []


def test_nets_that_differ_in_case_only_are_refused(g):
    rows = [[{"name": "R0", "role": "A", "bottom": "a1", "top": "A1"}]]
    with pytest.raises(ValueError, match="differ in case only"):
        resarray.draw(g, "nokit_case", 1400, 20200, rows, ["A1"])


# SIGN-OFF OF CELLS THAT ARE NOT LISTED

def test_other_sizes_pass_drc_and_lvs(g, tmp_path):
    cells = [prim.ladder(g, bits=3, dummies=2, w="0.5u", l="5u", out=tmp_path / "now"),
             prim.resistor_string(g, units=12, taps=(2, 6), dummies=2, out=tmp_path / "now"),
             prim.resistor_ratio(g, a=3, b=8, rows=1, out=tmp_path / "now"),
             prim.resistor_ratio(g, a=4, b=12, rows=2, dummies=2, out=tmp_path / "now")]
    config = signoff_config(tmp_path, "other", [result["cell"] for result in cells], "now")
    run = subprocess.run(["signoff", "run", config, "--only", "drc,lvs"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    for check in ("lvs", "drc"):
        assert re.search(r"^PASS +%s +4 of 4 items passed" % check, run.stdout, re.M), run.stdout
