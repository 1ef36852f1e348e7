# SG13G2 layers and rules

KIT = "ihp-sg13g2"

# manufacturing grid, um
GRID = 0.005

# GDS layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
SUBSTRATE = (40, 0)
THICKGATEOX = (44, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

PIN_LAYERS = {METAL1: (METAL1_PIN, METAL1_TEXT), METAL2: (METAL2_PIN, METAL2_TEXT)}

# SG13G2 Layout Rules values, um (areas um2)
ACT_A = 0.15    # Activ width
ACT_B = 0.21    # Activ space
GAT_A3 = 0.45   # GatPoly width, 3.3 V NFET channel length
GAT_A4 = 0.40   # GatPoly width, 3.3 V PFET channel length
GAT_B = 0.18    # GatPoly space
GAT_B1 = 0.25   # unrelated 3.3 V GatPoly over Activ space
GAT_C = 0.18    # GatPoly end cap over Activ
GAT_D = 0.07    # GatPoly space to Activ
GAT_E = 0.09    # GatPoly area
CNT_A = 0.16    # Cont size
CNT_B = 0.18    # Cont space
CNT_C = 0.07    # Activ enclosure of Cont
CNT_D = 0.07    # GatPoly enclosure of Cont
CNT_E = 0.14    # Cont on GatPoly space to Activ
CNT_F = 0.11    # Cont on Activ space to GatPoly
CNT_G2 = 0.09   # pSD overlap of Cont on pSD-Activ
M1_A = 0.16     # Metal1 width
M1_B = 0.18     # Metal1 space
M1_C1 = 0.05    # Metal1 endcap enclosure of Cont
M1_D = 0.09     # Metal1 area
M1_E = 0.22     # Metal1 space beside a line wider than M1_E_WIDTH over a run above M1_E_RUN
M1_E_WIDTH = 0.30
M1_E_RUN = 1.0
M1_F = 0.60     # Metal1 space beside a line wider than M1_F_WIDTH over a run above M1_F_RUN
M1_F_WIDTH = 10.0
M1_F_RUN = 10.0
MN_A = 0.20     # Metal2 width
MN_B = 0.21     # Metal2 space
MN_C1 = 0.05    # Metal2 endcap enclosure of Via1
MN_D = 0.144    # Metal2 area
MN_E = 0.24     # Metal2 to Metal5 space beside a line wider than MN_E_WIDTH over a run above MN_E_RUN
MN_E_WIDTH = 0.39
MN_E_RUN = 1.0
MN_F = 0.60     # Metal2 to Metal5 space beside a line wider than MN_F_WIDTH over a run above MN_F_RUN
MN_F_WIDTH = 10.0
MN_F_RUN = 10.0
V1_A = 0.19     # Via1 size
V1_B = 0.22     # Via1 space
V1_C1 = 0.05    # Metal1 endcap enclosure of Via1
PSD_C1 = 0.03   # pSD enclosure of P+Activ in PWell
PSD_D = 0.18    # pSD space to unrelated N+Activ in PWell
PSD_J1 = 0.40   # pSD space to NFET gate inside ThickGateOx
TGO_A = 0.27    # ThickGateOx extension over Activ
TGO_B = 0.27    # ThickGateOx space to Activ outside it
TGO_C = 0.34    # ThickGateOx extension over GatPoly over Activ
TGO_F = 0.86    # ThickGateOx width
TM2_BR = 5.00   # TopMetal2 space beside a line wider than TM2_BR_WIDTH over a run above TM2_BR_RUN, outside IND
TM2_BR_WIDTH = 5.0
TM2_BR_RUN = 50.0
LU_B = 20.0     # N+Activ in PWell to substrate tie


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def dbu(value):
    """Convert um to database units of 1 nm."""
    return int(round(value * 1000))


def grid_nm(value):
    """Round a length in nm down to the manufacturing grid."""
    step = dbu(GRID)
    return int(value // step * step)
