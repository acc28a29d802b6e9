from fractions import Fraction


def centroid_findings(report, items, pitch, kind, missing):
    """Area-weighted centroids of the A and B boxes of items, exact, into report.centroids, and a finding for
    each axis on which they lie more than a quarter of the pitch apart.

    kind names the pitch in a finding ("gate", "unit"), and missing(role) words a role without any box.
    """
    for role in ("A", "B"):
        boxes = [item.box for item in items if item.role == role]
        area = sum((b[2] - b[0]) * (b[3] - b[1]) for b in boxes)
        if not area:
            return [missing(role)]
        report.centroids[role] = tuple(
            Fraction(sum((b[axis] + b[axis + 2]) * (b[2] - b[0]) * (b[3] - b[1]) for b in boxes), 2 * area)
            for axis in (0, 1))
    limit = Fraction(pitch, 4)
    found = []
    for axis, name, words in ((0, "x", ("left of", "right of")), (1, "y", ("below", "above"))):
        offset = report.centroids["A"][axis] - report.centroids["B"][axis]
        if abs(offset) > limit:
            found.append("centroids: A lies %.2f nm %s B in %s (%.3f %s pitches), over the quarter-pitch limit "
                         "of %.2f nm" % (abs(offset), words[offset > 0], name, abs(offset) / pitch, kind, limit))
    return found
