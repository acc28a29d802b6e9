class CheckError(Exception):
    """A cell that the checker cannot judge: its record or GDS is missing, unreadable or of an unknown kind."""


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def box(value):
    """[x0, y0, x1, y1] in whole nm with x0 < x1 and y0 < y1."""
    return isinstance(value, list) and len(value) == 4 and all(whole(v) for v in value) \
        and value[0] < value[2] and value[1] < value[3]
