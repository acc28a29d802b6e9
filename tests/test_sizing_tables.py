import math
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from kelpair.sizing import SizingError, lookup, spice, tables, verify

NMOS, PMOS = spice.DEVICES
BOLTZMANN, CHARGE = 1.380649e-23, 1.602176634e-19
GRID_POINT = (4.0, 0.35, 0.3, 0.0)      # l (um), vgs, vds, vsb on the grid
PAIR_POINT = (3.0, 0.37, 0.27, 0.3)     # off the grid, where the input pair sits at ss and 125 C


def table_file(device, corner, temp):
    return tables.DATA / tables.table_name(device, corner, temp)


def written(tmp_path, text, name="table.tbl"):
    path = tmp_path / name
    path.write_text(text)
    return path


def scaled(text, column, factor):
    """The table text with one column multiplied by factor, written back in its own format."""
    lines = text.split("\n")
    start = lines.index("data") + 1
    end = lines.index("end")
    position = tables.COLUMNS.index(column)
    for number in range(start, end):
        words = lines[number].split()
        words[position] = tables.FORMATS[position] % (float(words[position]) * factor)
        lines[number] = " ".join(words)
    return "\n".join(lines)


# TABLE AGAINST A DIRECT OPERATING POINT
@pytest.mark.parametrize("device", spice.DEVICES)
@pytest.mark.parametrize("corner, temp", [("mos_tt", 27), ("mos_ss", 125)])
def test_grid_point_agrees_with_direct_operating_point(device, corner, temp):
    errors = verify.compare_point(device, corner, temp, *GRID_POINT)
    assert set(errors) == set(verify.QUANTITIES)


def test_input_pair_point_off_the_grid_agrees_with_direct_operating_point():
    verify.compare_point(NMOS, "mos_ss", 125, *PAIR_POINT)


@pytest.mark.parametrize("device", spice.DEVICES)
def test_noise_agrees_with_dot_noise(device):
    errors = verify.compare_noise(device, "mos_tt", 27, *GRID_POINT)
    assert set(errors) == set(verify.NOISE_QUANTITIES)


def test_current_twice_too_high_is_refused(tmp_path):
    path = written(tmp_path, scaled(table_file(NMOS, "mos_tt", 27).read_text(), "id_w", 2))
    table = lookup.read(path, NMOS, "mos_tt", 27)
    with pytest.raises(SizingError, match="id_w"):
        verify.compare_point(NMOS, "mos_tt", 27, *GRID_POINT, table=table)


@pytest.mark.parametrize("device, other", [(NMOS, PMOS), (PMOS, NMOS)])
def test_swapped_device_is_refused(tmp_path, device, other):
    text = table_file(other, "mos_tt", 27).read_text().replace("device %s" % other, "device %s" % device)
    table = lookup.read(written(tmp_path, text), device, "mos_tt", 27)
    with pytest.raises(SizingError, match="off by more than 2 %"):
        verify.compare_point(device, "mos_tt", 27, *GRID_POINT, table=table)


@pytest.mark.parametrize("column", ["sid_w", "sfl10k_w"])
def test_noise_twice_too_high_is_refused(tmp_path, column):
    path = written(tmp_path, scaled(table_file(NMOS, "mos_tt", 27).read_text(), column, 2))
    table = lookup.read(path, NMOS, "mos_tt", 27)
    with pytest.raises(SizingError, match=column):
        verify.compare_noise(NMOS, "mos_tt", 27, *GRID_POINT, table=table)


def test_table_of_another_corner_is_not_compared():
    with pytest.raises(SizingError, match="is not the table of"):
        verify.compare_point(NMOS, "mos_ss", 27, *GRID_POINT, table=lookup.load(NMOS, "mos_tt", 27))


# THE COMPARISON ITSELF
def direct_values(quantities):
    return {name: 1.0 + index for index, name in enumerate(quantities)}


@pytest.mark.parametrize("name", verify.QUANTITIES)
@pytest.mark.parametrize("factor, passes", [(1.021, False), (0.979, False), (1.019, True), (0.981, True),
                                            (2.0, False), (0.5, False)])
def test_comparison_limit_in_both_senses(name, factor, passes):
    direct = direct_values(verify.QUANTITIES)
    table = dict(direct, **{name: direct[name] * factor})
    if passes:
        errors = verify.compare(table, direct, verify.LIMIT)
        assert errors[name] == pytest.approx(factor - 1)
    else:
        with pytest.raises(SizingError, match=name):
            verify.compare(table, direct, verify.LIMIT)


@pytest.mark.parametrize("name", verify.NOISE_QUANTITIES)
@pytest.mark.parametrize("factor, passes", [(1.051, False), (0.949, False), (1.049, True), (0.951, True),
                                            (2.0, False), (0.5, False)])
def test_noise_comparison_limit_in_both_senses(name, factor, passes):
    direct = direct_values(verify.NOISE_QUANTITIES)
    table = dict(direct, **{name: direct[name] * factor})
    if passes:
        verify.compare(table, direct, verify.NOISE_LIMIT, verify.NOISE_QUANTITIES)
    else:
        with pytest.raises(SizingError, match=name):
            verify.compare(table, direct, verify.NOISE_LIMIT, verify.NOISE_QUANTITIES)


@pytest.mark.parametrize("damage", ["missing", "nan", "zero"])
def test_comparison_without_a_value_fails(damage):
    direct = direct_values(verify.QUANTITIES)
    table = dict(direct)
    if damage == "missing":
        del direct["ft"]
    else:
        direct["ft"] = math.nan if damage == "nan" else 0.0
    with pytest.raises(SizingError, match="ft"):
        verify.compare(table, direct, verify.LIMIT)


# TABLE FILES
@pytest.mark.parametrize("device", spice.DEVICES)
@pytest.mark.parametrize("corner", spice.CORNERS)
@pytest.mark.parametrize("temp", spice.TEMPS)
def test_every_committed_table_loads(device, corner, temp):
    path = table_file(device, corner, temp)
    assert path.read_text().startswith("# generated by python -m kelpair.sizing.tables")
    table = lookup.load(device, corner, temp)
    assert (table.device, table.corner, table.temp) == (device, corner, temp)
    assert lookup.load(device, corner, temp) is table


def test_tables_are_package_data():
    with open(ROOT / "pyproject.toml", "rb") as project:
        patterns = tomllib.load(project)["tool"]["setuptools"]["package-data"]["kelpair.sizing"]
    committed = sorted(tables.DATA.glob("*.tbl"))
    assert len(committed) == len(spice.DEVICES) * len(spice.CORNERS) * len(spice.TEMPS)
    assert all(any(path.relative_to(tables.DATA.parent).match(pattern) for pattern in patterns)
               for path in committed)


def test_regenerated_table_is_identical(tmp_path):
    status = tables.main(["--device", NMOS, "--corner", "mos_tt", "--temp", "27", "-o", str(tmp_path)])
    assert status == 0
    name = tables.table_name(NMOS, "mos_tt", 27)
    assert (tmp_path / name).read_bytes() == table_file(NMOS, "mos_tt", 27).read_bytes()


def damaged(text, damage):
    lines = text.split("\n")
    data = lines.index("data")
    if damage == "truncated":
        return "\n".join(lines[:data + 100])
    if damage == "no end":
        return "\n".join(lines[:-2])
    if damage == "after end":
        return text + "1 2 3\n"
    if damage == "not a number":
        lines[data + 7] = lines[data + 7].replace(lines[data + 7].split()[2], "abc", 1)
    elif damage == "not finite":
        lines[data + 7] = lines[data + 7].replace(lines[data + 7].split()[2], "nan", 1)
    elif damage == "short row":
        lines[data + 7] = " ".join(lines[data + 7].split()[:-1])
    elif damage == "long row":
        lines[data + 7] += " 0.1"
    elif damage == "negative current":
        lines[data + 7] = "-" + lines[data + 7]
    elif damage == "first line":
        lines[0] = "# table"
    elif damage == "other device":
        lines[1] = "device %s" % PMOS
    elif damage == "other corner":
        lines[2] = "corner mos_ss"
    elif damage == "other temp":
        lines[3] = "temp 125"
    elif damage == "grid not increasing":
        lines[9] = lines[9].replace("0.15 0.2", "0.2 0.15")
    elif damage == "grid not a number":
        lines[6] = lines[6].replace("0.25", "0.2.5")
    elif damage == "wrong rows":
        lines[data - 1] = "rows 7199"
    elif damage == "columns":
        lines[data - 3] = lines[data - 3].replace("sid_w sfl10k_w", "sfl10k_w sid_w")
    elif damage == "no header line":
        del lines[4]
    return "\n".join(lines)


@pytest.mark.parametrize("damage", ["truncated", "no end", "after end", "not a number", "not finite", "short row",
                                    "long row", "negative current", "first line", "other device", "other corner",
                                    "other temp", "grid not increasing", "grid not a number", "wrong rows",
                                    "columns", "no header line"])
def test_damaged_table_is_refused(tmp_path, damage):
    text = damaged(table_file(NMOS, "mos_tt", 27).read_text(), damage)
    with pytest.raises(SizingError, match="line"):
        lookup.read(written(tmp_path, text), NMOS, "mos_tt", 27)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        lookup.read(tmp_path / "none.tbl", NMOS, "mos_tt", 27)


def test_empty_table_is_refused(tmp_path):
    with pytest.raises(SizingError, match="line 1"):
        lookup.read(written(tmp_path, ""), NMOS, "mos_tt", 27)


@pytest.mark.parametrize("device, corner, temp", [("sg13_hv_nmos", "mos_tt", 27), (NMOS, "mos_sf", 27),
                                                  (NMOS, "mos_tt", 25), (NMOS, "mos_tt", 27.0),
                                                  (NMOS, "mos_tt", "27"), (NMOS, "mos_tt", True)])
def test_untabled_device_corner_or_temperature_is_refused(device, corner, temp):
    with pytest.raises(SizingError, match="not tabled"):
        lookup.load(device, corner, temp)


# SWEEP FILES
@pytest.fixture(scope="module")
def sweep_text(tmp_path_factory):
    folder = spice.prepare(tmp_path_factory.mktemp("sweep"))
    spice.run(folder, tables.sweep_deck(NMOS, "mos_tt", 27, 1.0, 0.0), "sweep.sp")
    return (folder / "sweep.dat").read_text()


def test_sweep_gives_every_grid_point(tmp_path, sweep_text):
    found = tables.read_sweep(written(tmp_path, sweep_text, "sweep.dat"), NMOS)
    assert sorted(found) == [(j, i) for j in range(len(tables.VDS)) for i in range(len(tables.VGS))]


@pytest.mark.parametrize("damage", ["truncated", "not a number", "out of order", "negative current", "short row"])
def test_damaged_sweep_is_refused(tmp_path, sweep_text, damage):
    lines = sweep_text.split("\n")
    row = lines[30].split()
    if damage == "truncated":
        lines = lines[:-10]
    elif damage == "not a number":
        row[5] = "abc"
    elif damage == "out of order":
        lines[30], lines[31] = lines[31], lines[30]
    elif damage == "negative current":
        row[3] = "-" + row[3]
    elif damage == "short row":
        row = row[:-1]
    if damage in ("not a number", "negative current", "short row"):
        lines[30] = " ".join(row)
    with pytest.raises(SizingError):
        tables.read_sweep(written(tmp_path, "\n".join(lines), "sweep.dat"), NMOS)


def test_failed_ngspice_run_is_an_error(tmp_path):
    deck = tables.sweep_deck(NMOS, "mos_tt", 27, 1.0, 0.0).replace("cornerMOSlv.lib", "cornerMOSnone.lib")
    with pytest.raises(SizingError, match="ngspice failed"):
        spice.run(spice.prepare(tmp_path), deck, "sweep.sp")


# INTERPOLATION
@pytest.fixture(scope="module")
def nmos():
    return lookup.load(NMOS, "mos_tt", 27)


def test_grid_point_gives_the_stored_row(nmos):
    text = table_file(NMOS, "mos_tt", 27).read_text().split("\n")
    l, vgs, vds, vsb = GRID_POINT
    index = np.ravel_multi_index(
        [list(axis).index(value) for axis, value in zip((tables.LENGTHS, tables.VSB, tables.VDS, tables.VGS),
                                                         (l, vsb, vds, vgs))],
        (len(tables.LENGTHS), len(tables.VSB), len(tables.VDS), len(tables.VGS)))
    row = [float(word) for word in text[text.index("data") + 1 + index].split()]
    values = nmos.at(l, vgs, vds, vsb)
    for name, stored in zip(tables.COLUMNS, row):
        assert values[name] == pytest.approx(stored, rel=1e-12)


@pytest.mark.parametrize("axis, low, high, rising", [("vgs", 0.3, 0.35, True), ("vds", 0.2, 0.25, True),
                                                     ("l", 2.0, 4.0, False), ("vsb", 0.0, 0.25, False)])
def test_point_between_grid_points_lies_between_them(nmos, axis, low, high, rising):
    point = {"l": 3.0, "vgs": 0.325, "vds": 0.225, "vsb": 0.1}

    def current(value):
        return nmos.at(**dict(point, **{axis: value}))["id_w"]

    middle = current(0.5 * (low + high) if axis != "l" else math.sqrt(low * high))
    assert (current(low) < middle < current(high)) == rising
    assert min(current(low), current(high)) < middle < max(current(low), current(high))


@pytest.mark.parametrize("gm_id", [28.0, 20.0, 12.0, 6.0])
def test_vgs_for_inverts_at(nmos, gm_id):
    vgs = nmos.vgs_for(3.0, gm_id, 0.27, 0.3)
    assert nmos.at(3.0, vgs, 0.27, 0.3)["gm_id"] == pytest.approx(gm_id, rel=1e-6)
    values = nmos.by_gm_id(3.0, gm_id, 0.27, 0.3)
    assert values["vgs"] == vgs and values["gm_id"] == pytest.approx(gm_id, rel=1e-6)


@pytest.mark.parametrize("id_w", [1e-9, 1e-7, 1e-5])
def test_vgs_for_current_inverts_at(nmos, id_w):
    vgs = nmos.vgs_for_current(3.0, id_w, 0.27, 0.3)
    assert nmos.at(3.0, vgs, 0.27, 0.3)["id_w"] == pytest.approx(id_w, rel=1e-6)


def test_gm_id_above_the_peak_is_refused(nmos):
    with pytest.raises(SizingError, match="above the largest gm/ID"):
        nmos.vgs_for(3.0, 40.0, 0.27, 0.3)


def test_gm_id_below_the_smallest_is_refused(nmos):
    with pytest.raises(SizingError, match="below the smallest gm/ID"):
        nmos.vgs_for(3.0, 0.5, 0.27, 0.3)


@pytest.mark.parametrize("id_w", [1.0, 0.0, -1e-6])
def test_current_outside_the_table_is_refused(nmos, id_w):
    with pytest.raises(SizingError, match="outside the table's currents"):
        nmos.vgs_for_current(3.0, id_w, 0.27, 0.3)


@pytest.mark.parametrize("point, axis", [((0.12, 0.3, 0.3, 0.0), "l"), ((16.5, 0.3, 0.3, 0.0), "l"),
                                         ((4e-6, 0.3, 0.3, 0.0), "l"), ((1.0, -0.01, 0.3, 0.0), "vgs"),
                                         ((1.0, 1.21, 0.3, 0.0), "vgs"), ((1.0, 0.3, 0.04, 0.0), "vds"),
                                         ((1.0, 0.3, 1.3, 0.0), "vds"), ((1.0, 0.3, 0.3, -0.1), "vsb"),
                                         ((1.0, 0.3, 0.3, 0.6), "vsb"), ((1.0, math.nan, 0.3, 0.0), "vgs")])
def test_point_outside_the_grid_is_refused(nmos, point, axis):
    with pytest.raises(SizingError, match="%s = .* outside the table's %s range" % (axis, axis)):
        nmos.at(*point)


def test_search_outside_the_grid_is_refused(nmos):
    with pytest.raises(SizingError, match="vds = 1.5 is outside"):
        nmos.vgs_for(1.0, 15.0, 1.5)
    with pytest.raises(SizingError, match="l = 17 is outside"):
        nmos.vgs_for_current(17, 1e-6, 0.3)


# PHYSICAL SANITY
@pytest.mark.parametrize("device", spice.DEVICES)
def test_fast_corner_carries_more_current_than_slow(device):
    currents = [lookup.load(device, corner, 27).at(1.0, 0.5, 0.6)["id_w"] for corner in ("mos_ss", "mos_tt", "mos_ff")]
    assert currents[0] < currents[1] < currents[2]


@pytest.mark.parametrize("device", spice.DEVICES)
@pytest.mark.parametrize("temp", spice.TEMPS)
def test_weak_inversion_gm_id_is_under_one_over_thermal_voltage(device, temp):
    thermal = BOLTZMANN * (temp + 273.15) / CHARGE
    for corner in spice.CORNERS:
        largest = lookup.load(device, corner, temp).columns["gm_id"].max()
        assert 1 / (2 * thermal) < largest < 1 / thermal
