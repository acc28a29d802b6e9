class SizingError(Exception):
    pass


def __getattr__(name):
    # lookup is imported on first use, so that python -m kelpair.sizing.tables does not import it twice
    if name in ("Table", "load", "read"):
        from . import lookup
        return getattr(lookup, name)
    raise AttributeError("module %r has no attribute %r" % (__name__, name))
