import math

# gds numbers of the kit's layers, as in sg13g2.map
LAYERS = {
    ("Activ", "drawing"): (1, 0),
    ("GatPoly", "drawing"): (5, 0),
    ("Cont", "drawing"): (6, 0),
    ("pSD", "drawing"): (14, 0),
    ("nSD", "drawing"): (7, 0),
    ("NWell", "drawing"): (31, 0),
    ("nBuLay", "drawing"): (32, 0),
    ("Metal1", "drawing"): (8, 0),
    ("Metal1", "pin"): (8, 2),
    ("Metal1", "text"): (8, 25),
    ("Via1", "drawing"): (19, 0),
    ("Metal2", "drawing"): (10, 0),
    ("Metal2", "pin"): (10, 2),
    ("Metal2", "text"): (10, 25),
    ("Via2", "drawing"): (29, 0),
    ("Metal3", "drawing"): (30, 0),
    ("Metal3", "pin"): (30, 2),
    ("Metal3", "text"): (30, 25),
}

DBU_UM = 0.001
GRID = 5

# design rules in nm, named after the kit's rule table
RULES = {
    "Act.b": 210,
    "Gat.a": 130, "Gat.b": 180, "Gat.c": 180, "Gat.d": 70,
    "Cnt.a": 160, "Cnt.b": 180, "Cnt.c": 70, "Cnt.d": 70, "Cnt.f": 110,
    "M1.a": 160, "M1.b": 180, "M1.c1": 50,
    "V1.a": 190, "V1.b": 220, "V1.c": 10, "V1.c1": 50,
    "Mn.a": 200, "Mn.b": 210, "M2.c": 5, "M2.c1": 50, "Mn.d": 144_000,
    "Vn.a": 190, "M3.c": 5, "M3.c1": 50,
    "pSD.c": 180, "pSD.c1": 30, "pSD.d1": 30, "pSD.i": 300, "pSD.j": 300,
    "NW.c": 310, "NW.e": 240, "NW.f": 240,
    "nmosi.b": 1240, "nmosi.c": 390,
}

# own choices on top of the rules
TAP_WIDTH = 360
TAP_METAL = 260
CONTACT_PITCH = RULES["Cnt.a"] + RULES["Cnt.b"]

# isolation as the kit's isolbox draws it: a 1.05 um NWell ring, with nBuLay reaching 0.65 um into it
RING_WIDTH = 1050
RING_BURIED = 650


def nm(microns):
    """Microns to nm on the 5 nm drawing grid."""
    value = round(microns * 1000)
    return GRID * round(value / GRID)


def snap_up(value, pitch=GRID):
    return pitch * math.ceil(value / pitch - 1e-9)


def snap_down(value, pitch=GRID):
    return pitch * math.floor(value / pitch + 1e-9)
