# GDS numbers from the kit's KLayout layer properties (sg13g2.lyp)
LAYERS = {
    ("Activ", "drawing"): (1, 0),
    ("GatPoly", "drawing"): (5, 0),
    ("Cont", "drawing"): (6, 0),
    ("nSD", "drawing"): (7, 0),
    ("Metal1", "drawing"): (8, 0),
    ("Metal1", "pin"): (8, 2),
    ("Metal1", "text"): (8, 25),
    ("Metal2", "drawing"): (10, 0),
    ("Metal2", "pin"): (10, 2),
    ("Metal2", "text"): (10, 25),
    ("pSD", "drawing"): (14, 0),
    ("Via1", "drawing"): (19, 0),
    ("Via2", "drawing"): (29, 0),
    ("Metal3", "drawing"): (30, 0),
    ("Metal3", "pin"): (30, 2),
    ("Metal3", "text"): (30, 25),
    ("NWell", "drawing"): (31, 0),
    ("Via3", "drawing"): (49, 0),
    ("Metal4", "drawing"): (50, 0),
    ("Metal4", "pin"): (50, 2),
    ("Metal4", "text"): (50, 25),
    ("Via4", "drawing"): (66, 0),
    ("Metal5", "drawing"): (67, 0),
    ("Metal5", "pin"): (67, 2),
    ("Metal5", "text"): (67, 25),
    ("SalBlock", "drawing"): (28, 0),
    ("MIM", "drawing"): (36, 0),
    ("EXTBlock", "drawing"): (111, 0),
    ("TopVia1", "drawing"): (125, 0),
    ("TopMetal1", "drawing"): (126, 0),
    ("TopMetal1", "pin"): (126, 2),
    ("TopMetal1", "text"): (126, 25),
    ("PolyRes", "drawing"): (128, 0),
    ("Vmim", "drawing"): (129, 0),
    ("TEXT", "drawing"): (63, 0),
    ("prBoundary", "drawing"): (189, 0),
}

# pin shapes carry their label on the metal's text purpose
TEXT_PURPOSE = {"Metal1": "text", "Metal2": "text", "Metal3": "text", "Metal4": "text", "Metal5": "text",
                "TopMetal1": "text"}


def gds(name, purpose="drawing"):
    return LAYERS[(name, purpose)]
