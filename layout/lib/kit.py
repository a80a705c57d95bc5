try:
    import pya as db
except ImportError:
    import klayout.db as db

TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# RULES
# Lengths are in nm, the layout's database unit.
CONT = 160
CONT_IN_POLY = 70
VIA = 190
VIA1_IN_METAL1 = 10
VIA_END = 50
METAL1_SPACE = 180
METAL_SPACE = 210
METAL1_AREA = 90000
METAL_AREA = 144000
WIDE_METAL_SPACE = 600
TOP_VIA = 420
TOP_VIA_IN_METAL5 = 100
TOP_VIA_IN_TOP_METAL = 420
TOP_METAL_WIDTH = 1640
GRID = 5


def snap(value):
    return int(round(value / GRID)) * GRID
