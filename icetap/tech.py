DBU_UM = 0.001
GRID = 5

# GDS LAYER, DATATYPE
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

PIN_DATATYPE = 2
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {                      # via between METALS[i] and METALS[i + 1]
    "Metal1": "Via1",
    "Metal2": "Via2",
    "Metal3": "Via3",
    "Metal4": "Via4",
    "Metal5": "TopVia1",
    "TopMetal1": "TopVia2",
}


def pin_layer(metal):
    return (LAYERS[metal][0], PIN_DATATYPE)


# RULES
# Names and values of the SG13G2 Layout Rules (sections 5 to 7), in nm, the database unit

# FRONT END
ACT_A = 150       # Activ width
ACT_B = 210       # Activ space
ACT_C = 230       # drain/source extension
GAT_A = 130       # GatPoly width, 1.2 V devices
GAT_B = 180       # GatPoly space
GAT_C = 180       # GatPoly end cap over Activ
GAT_D = 70        # GatPoly space to Activ
GAT_E = 90000     # GatPoly area, nm^2
CNT_A = 160       # Cont size
CNT_B = 180       # Cont space
CNT_C = 70        # Activ enclosure of Cont
CNT_D = 70        # GatPoly enclosure of Cont
CNT_E = 140       # Cont on GatPoly space to Activ
CNT_F = 110       # Cont on Activ space to GatPoly
CNT_G2 = 90       # pSD overlap of Cont on pSD-Activ
PSD_A = 310       # pSD width
PSD_C1 = 30       # pSD enclosure of P+Activ in PWell
PSD_C = 180       # pSD enclosure of P+Activ in NWell
PSD_D = 180       # pSD space to unrelated N+Activ in PWell
PSD_D1 = 30       # pSD space to N+Activ in NWell
PSD_I = 300       # pSD enclosure of PFET gate
PSD_J = 300       # pSD space to NFET gate
PSD_K = 250000    # pSD area, nm^2
NW_A = 620        # NWell width
NW_C = 310        # NWell enclosure of P+Activ
NW_D = 310        # NWell space to external N+Activ
NW_E = 240        # NWell enclosure of NWell tie
NW_F = 240        # NWell space to substrate tie
LU_B = 20000      # N+Activ in PWell to a substrate tie

# BACK END
M1_A = 160
M1_B = 180
M1_C1 = 50        # Metal1 end-cap enclosure of Cont
M1_D = 90000      # Metal1 area, nm^2
M1_E = 220        # wide-line space (one line over 300 nm, run over 1 um)
VIA_A = 190       # Via1 to Via4 size
VIA_B = 220
VIA_C = 10        # lower metal enclosure of Via1
VIA_C1 = 50       # end-cap enclosure of Via1 to Via4
MX_A = 200        # Metal2 to Metal5 width
MX_B = 210
MX_C = 5          # Metal2 to Metal5 enclosure of the via below
MX_D = 144000     # Metal2 to Metal5 area, nm^2
MX_E = 240        # wide-line space (one line over 390 nm, run over 1 um)
TV1_A = 420
TV1_B = 420
TV1_C = 100       # Metal5 enclosure of TopVia1
TV1_D = 420       # TopMetal1 enclosure of TopVia1
TM1_A = 1640
TM1_B = 1640

# MIM
MIM_A = 1140      # MIM width
MIM_B = 600       # MIM space
MIM_C = 600       # Metal5 enclosure of MIM
MIM_D = 360       # MIM enclosure of TopVia1
MIM_E = 600       # TopMetal1 space to MIM
MIM_F = 1.3e6     # MIM area per device, nm^2
MIM_G = 5625e6    # largest MIM area per device, nm^2
CMIM_AREA_F_PER_UM2 = 1.5e-15   # cap_cmim model card, typical
CMIM_PERIM_F_PER_UM = 40e-18
TM1_IN_MIM = 300  # TopMetal1 plate inset from the MIM edge, as the kit's cmim device draws it
VMIM_SPACE = 840  # Vmim pitch less width, as the kit's cmim device draws it

# LVS MODEL NAMES
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
CMIM = "cap_cmim"


def snap(value):
    """Round a length in nm to the manufacturing grid."""
    return int(round(value / GRID)) * GRID
