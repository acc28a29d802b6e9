import json
import os
import shutil
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from kelpair import grid

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"
MISS = "kelpair:miss:"
sys.path.insert(0, str(ROOT / "benches"))
MISSES_USED = set()     # names given to listed_miss by the test modules imported so far


@pytest.fixture(scope="session")
def g():
    return grid.sg13g2()


def kelpair_command():
    """The console script of the environment that runs the tests."""
    beside = Path(sys.executable).with_name("kelpair")
    if beside.exists():
        return [str(beside)]
    found = shutil.which("kelpair")
    if found is None:
        pytest.fail("the kelpair console script is not installed")
    return [found]


def read_layer(path, layer, datatype=0):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


def gate_stripes(path):
    """Channel boxes (GatPoly over Activ) of a GDS, as sorted [x0, y0, x1, y1] lists in nm."""
    channels = read_layer(path, 5) & read_layer(path, 1)
    boxes = [[p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top] for p in channels.each()]
    return sorted(boxes)


def shapes_by_layer(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region(top.begin_shapes_rec(index)).merged()
        result[(info.layer, info.datatype)] = sorted(str(p) for p in region.each())
    return result


def corners():
    """The corners of the locked limits, by name."""
    with open(ROOT / "signoff" / "ia.limits.toml", "rb") as limits:
        return {corner["name"]: corner for corner in tomllib.load(limits)["corner"]}


def signoff_config(folder, name, cells, files, parasitics=None):
    """signoff/NAME.toml in folder, with the locked corners and the cells in folder/FILES; returns its path."""
    lines = ['kind = "analog"', 'kit = "ihp-sg13g2"', ""]
    for corner in corners().values():
        lines += ["[[corner]]"] + ["%s = %s" % (key, json.dumps(value)) for key, value in corner.items()] + [""]
    lines += ["[library]", "cells = %s" % json.dumps(sorted(cells)), 'layout = "%s/{cell}.gds"' % files,
              'schematic = "%s/{cell}.spice"' % files]
    if parasitics:
        lines.append('parasitics = "%s"' % parasitics)
    (Path(folder) / "signoff").mkdir(exist_ok=True)
    (Path(folder) / "signoff" / (name + ".toml")).write_text("\n".join(lines + [""]))
    return "signoff/%s.toml" % name


def corner_header(folder, name):
    """The models, temperature and supply of one corner, as signoff gives them to a bench."""
    corner = corners()[name]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = Path(folder) / ("header_%s.spice" % name)
    header.write_text("* %s\n.lib %s mos_%s\n.temp %g\n.param vdd=%g\n"
                      % (name, models / "cornerMOSlv.lib", corner["process"], corner["temp"], corner["vdd"]))
    return header


def damaged_header(folder, damage):
    """A tt header with no supply parameter or with a model library that does not exist."""
    header = corner_header(folder, "tt")
    text = header.read_text()
    if damage == "no supply":
        text = text.replace(".param vdd", "* .param vdd")
    else:
        text = text.replace("cornerMOSlv.lib", "cornerMOSnone.lib")
    header.write_text(text)
    return header


# LISTED MISSES

def pending_rows(path=PENDING):
    """Key -> reason of every row of signoff/pending."""
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise ValueError("%s line %d: row %s has no reason" % (path, number, key))
        if key in rows:
            raise ValueError("%s line %d: row %s is there twice" % (path, number, key))
        rows[key] = reason.strip()
    return rows


def listed_miss(name, **options):
    """The strict xfail of a listed miss, with the reason of its row kelpair:miss:NAME in signoff/pending.

    A miss without its row fails the collection, so that every expected failure is printed by CI.
    """
    reason = pending_rows().get(MISS + name)
    if reason is None:
        raise LookupError("listed miss %s has no row %s%s in signoff/pending" % (name, MISS, name))
    MISSES_USED.add(name)
    return pytest.mark.xfail(strict=True, reason=reason, **options)
