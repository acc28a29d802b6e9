import klayout.db as kdb

from ..prim import common
from ..tech import templates
from . import latchup
from .records import CheckError
from .records import whole as _whole

RING_KINDS = ("ptap", "ntap", "none")
BAR_WORDS = {"bottom": "below", "top": "above"}


def contact_findings(record, layers, ties=None, tie=None):
    """The contacts of every ring side, ring-none tie bar and inner tie row against what the generator draws.

    ties is the validated list of the record's inner tie rows, or None. tie names the ring's tie of a cell
    without a transistor device. Raises CheckError when the ring record is missing or garbled.
    """
    if record["kind"] == "transistor":
        return []
    tie, sides = ring_sides(record, tie)
    found = []
    for name, box, axis in sides:
        count, length = contacted(layers, tie, box, axis)
        drawn = drawn_contacts(tie, box[axis + 2] - box[axis])
        if (count, length) != drawn:
            if record["ring"]["kind"] == "none":
                subject = "ring: the %s tie bar %s the devices" % (tie, BAR_WORDS[name])
            else:
                subject = "ring: the %s ring's %s side" % (tie, name)
            found.append(_differ(subject, (count, length), drawn))
    for row in ties or []:
        box = row["box"]
        count, length = contacted(layers, row["tie"], box, 0)
        drawn = drawn_contacts(row["tie"], box[2] - box[0])
        if (count, length) != drawn:
            found.append(_differ("ties: the recorded %s tie row %s" % (row["tie"], _show(box)), (count, length),
                                 drawn))
    return found


def ring_sides(record, tie=None):
    """The tie of the ring and its sides as (name, box, axis along the side).

    A closed ring has four sides: the bottom and top run across the whole outline and the left and right
    between them, as the generator draws its segments. A ring none has only its bottom and top tie bars.
    """

    cell = record["cell"]
    ring = record.get("ring")
    if not isinstance(ring, dict):
        raise CheckError("%s: the record has no ring, so the contacts of its ties cannot be checked" % cell)
    corners = [ring.get("outline"), ring.get("inner")]
    if not all(isinstance(pair, list) and len(pair) == 2 and all(
            isinstance(point, list) and len(point) == 2 and all(_whole(v) for v in point) for point in pair)
            for pair in corners):
        raise CheckError("%s: the record's ring outline %r and inner box %r are not [[x0, y0], [x1, y1]] in whole nm"
                         % (cell, ring.get("outline"), ring.get("inner")))
    (ox0, oy0), (ox1, oy1) = corners[0]
    (ix0, iy0), (ix1, iy1) = corners[1]
    if not (ox0 < ix0 < ix1 < ox1 and oy0 < iy0 < iy1 < oy1):
        raise CheckError("%s: the record's ring inner box %r does not lie inside its outline %r"
                         % (cell, corners[1], corners[0]))
    if ring.get("kind") not in RING_KINDS:
        raise CheckError("%s: the record's ring kind %r is not one of %s" % (cell, ring.get("kind"),
                                                                          ", ".join(RING_KINDS)))
    owner = "the cell"
    if tie is None:
        device = templates.DEVICES.get(record["device"].get("dev"))
        if device is None:
            raise CheckError("%s: the record's device %r is not one the checker knows, so its body tie cannot be "
                             "told" % (cell, record["device"].get("dev")))
        tie = common.RING_FOR[device["kind"]]
        owner = record["device"]["dev"]
    if ring.get("tie") != tie:
        raise CheckError("%s: the record's ring has the tie %r, not %s, the body tie of %s"
                         % (cell, ring.get("tie"), tie, owner))

    sides = [("bottom", [ox0, oy0, ox1, iy0], 0), ("top", [ox0, iy1, ox1, oy1], 0)]
    if ring["kind"] != "none":
        sides += [("left", [ox0, iy0, ix0, iy1], 1), ("right", [ix1, iy0, ox1, iy1], 1)]
    return tie, sides


def contacted(layers, tie, box, axis):
    """Count and added-up length along the side of the contacts inside both its tie diffusion and its Metal1.

    box is the side [x0, y0, x1, y1] and axis 0 for a side along x, 1 along y. A contact that leaves
    the side, its diffusion or its Metal1 by any part does not count.
    """
    side = kdb.Region(kdb.Box(*box))
    cover = (latchup.tie_diffusion(layers, tie) & layers["Metal1"] & side).merged()
    found = [polygon.bbox() for polygon in layers["Cont"].inside(cover).each()]
    return len(found), sum(b.width() if axis == 0 else b.height() for b in found)


def drawn_contacts(tie, length):
    """Count and added-up length of the contacts that the generator draws on a tie segment of length nm."""
    rects, _, _ = templates.tap_geometry({"kind": tie, "length": length, "margin": templates.TIE_CONTACT_MARGIN})
    boxes = [xy for layer, xy, _ in rects if layer == "Cont"]
    return len(boxes), sum(b[0] - a[0] for a, b in boxes)


def _differ(subject, found, drawn):
    measured = "has no contact" if found[0] == 0 else "is contacted over %s um (%s)" % (_um(found[1]), _count(found[0]))
    return "%s %s, but the generator draws %s um (%s)" % (subject, measured, _um(drawn[1]), _count(drawn[0]))


def _count(contacts):
    return "%d contact%s" % (contacts, "" if contacts == 1 else "s")


def _um(nm):
    """nm in um with two decimals, or three when the last is not zero."""
    text = "%.3f" % (nm / 1000)
    return text[:-1] if text.endswith("0") else text


def _show(box):
    return "[%d, %d, %d, %d]" % tuple(box)
