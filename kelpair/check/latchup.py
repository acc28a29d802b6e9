import klayout.db as kdb

LIMIT_NM = 20000    # LU.a and LU.b, any portion of the diffusion to the nearest tie


def tie_diffusion(layers, tie):
    """Activ of a ptap (with pSD, outside NWell) or an ntap (in NWell, without pSD)."""
    if tie == "ptap":
        return (layers["Activ"] & layers["pSD"]) - layers["NWell"]
    return (layers["Activ"] & layers["NWell"]) - layers["pSD"]


def regions(layers, kind):
    """Source/drain diffusion of the devices and the ties that hold their body, for n or p devices."""
    activ, psd, nwell = layers["Activ"], layers["pSD"], layers["NWell"]
    if kind == "n":
        return (activ - psd - nwell).merged(), tie_diffusion(layers, "ptap").merged()
    return (activ & psd & nwell).merged(), tie_diffusion(layers, "ntap").merged()


def latchup_findings(diffusion, ties, kind, limit=LIMIT_NM):
    """One line when some part of the diffusion lies farther than limit from every tie.

    The ties are grown with corners cut inside the circle, so a part near a tie's corner may be
    reported a little early, never late.
    """
    tie = "ptap" if kind == "n" else "ntap"
    if diffusion.is_empty():
        return ["latch-up: the cell has no %s+ diffusion to measure" % kind]
    if ties.is_empty():
        return ["latch-up: the cell has no %s tie, so its %s+ diffusion has no body tie within %.1f um"
                % (tie, kind, limit / 1000)]
    far = diffusion - ties.sized(limit, limit, 0)
    if far.is_empty():
        return []
    boxes = sorted((p.bbox() for p in far.each()), key=lambda b: (b.left, b.bottom))
    shown = ", ".join("[%d, %d, %d, %d]" % (b.left, b.bottom, b.right, b.top) for b in boxes[:3])
    return ["latch-up: %s+ diffusion farther than %.1f um from every %s at %s%s"
            % (kind, limit / 1000, tie, shown, " and %d more" % (len(boxes) - 3) if len(boxes) > 3 else "")]
