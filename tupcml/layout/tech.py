"""SG13G2 layers and the rules the generators draw to"""

import math

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT_DATATYPE = 25
PIN_DATATYPE = 2

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}

# via cut size, spacing kept to the array rule, and metal enclosure on every side
VIA_SIZE = 0.19
VIA_SPACE = 0.29
VIA_ENCLOSURE = 0.05
CONT_SIZE = 0.16
CONT_SPACE = 0.20
CONT_ENCLOSURE = 0.07

MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2}
MIN_SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}
# spacing next to metal wider than 10 um (M1.f, Mn.f)
WIDE_SPACE = 0.6

# electromigration limits: mA per um of width, and mA per via cut
EM_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "rppd": 1.2}
EM_MA_PER_VIA = 0.4

# TopVia1 from Metal5 to TopMetal1 (TV1.a to TV1.d, TM1.a, TM1.b)
TOP_VIA_SIZE = 0.42
TOP_VIA_SPACE = 0.42
TOP_VIA_ENCLOSURE = {"Metal5": 0.10, "TopMetal1": 0.42}
TOP_METAL_WIDTH = 1.64
TOP_METAL_SPACE = 1.64

# cap_cmim: Metal5 around the MIM (MIM.c), MIM to MIM (MIM.b) and TopMetal1 outside a MIM to it (MIM.e)
MIM_METAL5_ENCLOSURE = 0.60
MIM_SPACE = 0.60
MIM_TOP_METAL_SPACE = 0.60

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def cut_count(extent, size=VIA_SIZE, space=VIA_SPACE, enclosure=VIA_ENCLOSURE):
    """Cuts in one line of a centred array across a metal extent in um."""
    return math.floor((extent - 2 * enclosure + space) / (size + space) + 1e-9)


def em_width(metal, current_ma, margin=1.1):
    """Least width in um that carries current_ma on a metal, with a margin, on the grid."""
    need = current_ma * margin / EM_MA_PER_UM[metal]
    width = max(need, MIN_WIDTH[metal])
    # whole multiples of two grid steps, so that a centred wire's edges stay on the grid
    step = 2 * GRID
    return round(math.ceil(width / step - 1e-6) * step, 4)
