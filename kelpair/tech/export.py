import numpy as np
import klayout.db as kdb
import laygo2.object.physical as phy
import laygo2.util.transform as tf

from .layers import LAYERS, TEXT_PURPOSE

DBU = 0.001             # um per database unit, so one unit is 1 nm
LABEL_SIZE = 100


def _rect_box(rect, offset=np.array([0, 0]), transform="R0"):
    xy = np.sort(np.asarray(rect.xy), axis=0)
    hext, vext = getattr(rect, "hextension", 0), getattr(rect, "vextension", 0)
    xy = xy + np.array([[-hext, -vext], [hext, vext]])
    xy = offset + np.dot(xy, tf.Mt(transform).T)
    xy = np.sort(xy, axis=0)
    return tuple(int(v) for v in xy[0]), tuple(int(v) for v in xy[1])


def flatten(design):
    """Every drawn shape of a laygo2 design as (layer, purpose, box, net)."""
    shapes = []

    def walk(obj, offset=np.array([0, 0]), transform="R0"):
        if isinstance(obj, phy.VirtualInstance):
            xy = offset + np.dot(np.asarray(obj.xy), tf.Mt(transform).T)
            inner = tf.combine(obj.transform, transform) if transform != "R0" else obj.transform
            for element in obj.native_elements.values():
                walk(element, xy, inner)
        elif isinstance(obj, phy.Pin):
            pass
        elif isinstance(obj, phy.Rect):
            shapes.append((obj.layer[0], obj.layer[1], _rect_box(obj, offset, transform), obj.netname))

    for _, obj in design.items():
        walk(obj)
    return shapes


def pins(design):
    """Cell pins of a laygo2 design as (net, layer, box)."""
    found = []
    for _, obj in design.items():
        if isinstance(obj, phy.Pin):
            found.append((obj.netname, obj.layer[0], _rect_box(obj)))
    return found


def write_gds(design, path, cellname, extra=()):
    """Write the design flat into one cell; extra holds (layer, purpose, box) from klayout.db code."""
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(cellname)
    index = {}

    def layer(name, purpose):
        key = (name, purpose)
        if key not in index:
            number, datatype = LAYERS[key]
            index[key] = layout.layer(number, datatype)
        return index[key]

    for name, purpose, (a, b), _net in list(flatten(design)) + [(n, p, box, None) for n, p, box in extra]:
        cell.shapes(layer(name, purpose)).insert(kdb.Box(a[0], a[1], b[0], b[1]))

    for net, metal, (a, b) in pins(design):
        cell.shapes(layer(metal, "pin")).insert(kdb.Box(a[0], a[1], b[0], b[1]))
        text = kdb.Text(net, kdb.Trans(kdb.Point((a[0] + b[0]) // 2, (a[1] + b[1]) // 2)))
        text.size = LABEL_SIZE
        cell.shapes(layer(metal, TEXT_PURPOSE[metal])).insert(text)

    # KLayout stamps BGNLIB and BGNSTR with the clock unless told not to, and then writes zeros. A cell
    # must depend only on its request and the kelpair version, so the stamps are left out.
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return layout
