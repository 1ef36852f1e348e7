# SG13G2 layers and rules

KIT = "ihp-sg13g2"

# manufacturing grid, um
GRID = 0.005

# GDS layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
GATPOLY_PIN = (5, 2)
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
VIA2 = (29, 0)
VIA3 = (49, 0)
SALBLOCK = (28, 0)
IND = (27, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
NWELL_PIN = (31, 2)
NBULAY = (32, 0)
SUBSTRATE = (40, 0)
THICKGATEOX = (44, 0)
HEATTRANS = (51, 0)
HEATRES = (52, 0)
TEXT = (63, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

PIN_LAYERS = {METAL1: (METAL1_PIN, METAL1_TEXT), METAL2: (METAL2_PIN, METAL2_TEXT),
              METAL3: (METAL3_PIN, METAL3_TEXT), METAL4: (METAL4_PIN, METAL4_TEXT)}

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
CNT_B1 = 0.20   # Cont space in an array of more than 4 rows and columns
CNT_C = 0.07    # Activ enclosure of Cont
CNT_D = 0.07    # GatPoly enclosure of Cont
CNT_E = 0.14    # Cont on GatPoly space to Activ
CNT_F = 0.11    # Cont on Activ space to GatPoly
CNT_G2 = 0.09   # pSD overlap of Cont on pSD-Activ
CNTB_D = 0.07   # GatPoly enclosure of ContBar
CNTB_H1 = 0.05  # Metal1 enclosure of ContBar
M1_A = 0.16     # Metal1 width
M1_B = 0.18     # Metal1 space
M1_C1 = 0.05    # Metal1 endcap enclosure of Cont
M1_D = 0.09     # Metal1 area
M1_E = 0.22     # Metal1 space beside a line wider than 0.3
M1_E_WIDTH = 0.30   # Metal1 line width above which M1.e applies
M1_E_RUN = 1.0      # Metal1 parallel run above which M1.e applies
M1_F = 0.60     # Metal1 space beside a line wider than 10
M1_F_WIDTH = 10.0   # Metal1 line width above which M1.f applies
M1_F_RUN = 10.0     # Metal1 parallel run above which M1.f applies
MN_A = 0.20     # Metal2 width
MN_B = 0.21     # Metal2 space
MN_C1 = 0.05    # Metal2 endcap enclosure of Via1
MN_D = 0.144    # Metal2 area
MN_E = 0.24     # Metal2 space beside a line wider than 0.39 over 1 um
MN_E_WIDTH = 0.39   # Metal2 line width above which Mn.e applies
MN_E_RUN = 1.0      # Metal2 parallel run above which Mn.e applies
MN_F = 0.60     # Metal2 space beside a line wider than 10 over 10 um
MN_F_WIDTH = 10.0   # Metal2 line width above which Mn.f applies
MN_F_RUN = 10.0     # Metal2 parallel run above which Mn.f applies
V1_A = 0.19     # Via1 size
V1_B = 0.22     # Via1 space
V1_C1 = 0.05    # Metal1 endcap enclosure of Via1
VN_A = 0.19     # Via2 and Via3 size
VN_B = 0.22     # Via2 and Via3 space
VN_C1 = 0.05    # Metal2 to Metal4 endcap enclosure of Via2 and Via3
PSD_B = 0.31    # pSD space or notch
NW_C1 = 0.62    # NWell enclosure of P+Activ inside ThickGateOx
NW_E = 0.24     # NWell enclosure of an NWell tie, outside ThickGateOx
PSD_C = 0.18    # pSD enclosure of P+Activ in NWell
PSD_C1 = 0.03   # pSD enclosure of P+Activ in PWell
PSD_D = 0.18    # pSD space to unrelated N+Activ in PWell
PSD_I1 = 0.40   # pSD enclosure of PFET gate inside ThickGateOx
PSD_J1 = 0.40   # pSD space to NFET gate inside ThickGateOx
EXTB_B = 0.31   # EXTBlock space or notch
SAL_B = 0.42    # SalBlock space or notch
SAL_D = 0.20    # SalBlock space to unrelated Activ or GatPoly
SAL_C = 0.20    # SalBlock extension over Activ or GatPoly
TGO_A = 0.27    # ThickGateOx extension over Activ
TGO_B = 0.27    # ThickGateOx space to Activ outside it
TGO_C = 0.34    # ThickGateOx extension over GatPoly over Activ
TGO_F = 0.86    # ThickGateOx width
RPPD_A = 0.50   # Rppd GatPoly width
RPPD_B = 0.18   # Rppd pSD enclosure of GatPoly
RPPD_C = 0.20   # Rppd SalBlock space to Cont
RPPD_D = 0.18   # Rppd EXTBlock enclosure of GatPoly
RPPD_E = 0.50   # Rppd SalBlock length
NW_E1 = 0.62    # NWell enclosure of an N+Activ tie inside ThickGateOx
NBL_A = 1.00    # nBuLay width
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
