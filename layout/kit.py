# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
NSD = (7, 0)
SAL_BLOCK = (28, 0)
MIM = (36, 0)
EXT_BLOCK = (111, 0)
TOPMETAL1 = (126, 0)
TOPVIA1 = (125, 0)
POLY_RES = (128, 0)
VMIM = (129, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
TEXT = 25  # label datatype on every metal

METALS = {
    "metal1": METAL1,
    "metal2": METAL2,
    "metal3": METAL3,
    "metal4": METAL4,
    "metal5": METAL5,
    "topmetal1": TOPMETAL1,
    "topmetal2": TOPMETAL2,
}

# routing metals from the bottom up, each with the cut that joins it to the one above
ROUTING = [(METAL1, VIA1), (METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4), (METAL5, None)]

# DESIGN RULES (SG13G2 layout rules), um
CUT = 0.16  # Cnt.a
VIA = 0.19  # V1.a
WELL_SPACE = 1.8  # NW.b1, wells on different nets
WELL_MARGIN = 0.62  # NW.c1 and NW.e1, inside ThickGateOx
GATE_SELECT = 0.4  # pSD.i1
GATE_SPACE = 0.25  # Gat.b1, between hv gates
END_CAP = 0.18  # Gat.c

# Wide-line spacing as (width above, parallel run above, space), sections 5.16, 5.17 and 5.25
METAL_WIDE = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]  # Mn.e, Mn.f
WIDE_RULES = {
    "metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],  # M1.e, M1.f
    "metal2": METAL_WIDE,
    "metal3": METAL_WIDE,
    "metal4": METAL_WIDE,
    "metal5": METAL_WIDE,
    "topmetal1": [],  # no wide-line rule on TopMetal1 (section 5.22)
    "topmetal2": [(5.0, 50.0, 5.0)],  # TM2.bR
}
