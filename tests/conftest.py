import os
import shutil
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from kelpair import grid

ROOT = Path(__file__).resolve().parents[1]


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


def env_with_pdk():
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.setdefault("PDK", "ihp-sg13g2")
    return env
