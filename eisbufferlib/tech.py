"""SKY130 layers and the design rules our generators draw to, in micrometres."""

import math

from .errors import DesignRuleError

KIT = "sky130"
KITS = (KIT,)
DBU = 0.001
GRID = 0.005
GRID_NM = round(GRID / DBU)

# GDS layer, datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON1 = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
PR_BOUNDARY = (235, 4)

# diffusion and tap
DIFFTAP_1_WIDTH = 0.15
DIFFTAP_2_FET_WIDTH = 0.42
DIFFTAP_3_SPACE = 0.27
DIFFTAP_8_NWELL_ENCLOSE_PDIFF = 0.18
DIFFTAP_9_NDIFF_NWELL_SPACE = 0.34
DIFFTAP_10_NWELL_ENCLOSE_NTAP = 0.18
DIFFTAP_11_PTAP_NWELL_SPACE = 0.13

# well
NWELL_1_WIDTH = 0.84
NWELL_2A_SPACE = 1.27

# poly
POLY_1A_WIDTH = 0.15
POLY_2_SPACE = 0.21
POLY_4_DIFF_SPACE = 0.075
POLY_7_DIFF_EXTENSION = 0.25
POLY_8_ENDCAP = 0.13

# licon
LICON_1_SIZE = 0.17
LICON_2_SPACE = 0.17
LICON_5A_DIFF_ENCLOSE = 0.04
LICON_5C_DIFF_ENCLOSE_ONE_WAY = 0.06
LICON_7_TAP_ENCLOSE_ONE_WAY = 0.12
LICON_8_POLY_ENCLOSE = 0.05
LICON_8A_POLY_ENCLOSE_ONE_WAY = 0.08
LICON_9_PC_PSDM_SPACE = 0.235
LICON_11_GATE_SPACE = 0.055
LICON_14_PC_DIFF_SPACE = 0.19
LICON_15_NPC_ENCLOSE = 0.10

# implants and threshold adjust
NSD_PSD_1_WIDTH = 0.38
NSD_PSD_5A_ENCLOSE = 0.125
NPC_1_WIDTH = 0.27
LVTN_1A_WIDTH = 0.38
LVTN_4B_ENCLOSE_GATE = 0.18

# local interconnect
LI_1_WIDTH = 0.17
LI_3_SPACE = 0.17
LI_5_ENCLOSE_ONE_WAY = 0.08
LI_6_AREA = 0.0561

# mcon and met1
CT_1_SIZE = 0.17
CT_2_SPACE = 0.19
MET1_1_WIDTH = 0.14
MET1_2_SPACE = 0.14
MET1_4_ENCLOSE = 0.03
MET1_5_ENCLOSE_ONE_WAY = 0.06
MET1_6_AREA = 0.083

# via and met2
VIA_1A_SIZE = 0.15
VIA_2_SPACE = 0.17
VIA_4A_MET1_ENCLOSE = 0.055
VIA_5A_MET1_ENCLOSE_ONE_WAY = 0.085
MET2_1_WIDTH = 0.14
MET2_2_SPACE = 0.14
MET2_4_ENCLOSE = 0.055
MET2_5_ENCLOSE_ONE_WAY = 0.085
MET2_6_AREA = 0.0676

# device kinds: model, polarity, minimum W and L, threshold implant
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "polarity": "n", "min_w": 0.42, "min_l": 0.15, "vt": None},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "polarity": "p", "min_w": 0.42, "min_l": 0.15, "vt": None},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": "p", "min_w": 0.42, "min_l": 0.35, "vt": LVTN},
}


def check_kit(kit):
    if kit not in KITS:
        raise DesignRuleError("kit", kit, f"unknown kit, this library draws for {', '.join(KITS)}")


def device(name):
    if name not in DEVICES:
        raise DesignRuleError("device", name, f"unknown device, known are {', '.join(sorted(DEVICES))}")
    return DEVICES[name]


def dbu(micrometres):
    """A rule value in database units (nm)."""
    return round(micrometres / DBU)


def nm(value, rule="grid"):
    """Micrometres to integer nanometres, refusing values off the manufacturing grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignRuleError("value", value, f"{rule} must be a finite number of micrometres")
    scaled = round(value * 1000)
    if abs(value * 1000 - scaled) > 1e-6 or scaled % GRID_NM:
        raise DesignRuleError("grid", value, f"{rule} is off the {GRID} um grid")
    return scaled


def check_min(rule, value, minimum, what):
    nm(value, what)
    if round(value * 1000) < round(minimum * 1000):
        raise DesignRuleError(rule, value, f"{what} is below the minimum of {minimum} um")


# pnp
PNPID = (82, 44)
# Magic names the device by emitter area, and the kit models these two square emitters (um).
PNP_05V5_EMITTERS = {
    0.68: "sky130_fd_pr__pnp_05v5_W0p68L0p68",
    3.40: "sky130_fd_pr__pnp_05v5_W3p40L3p40",
}
PNP_EMITTER_BASE_SPACE = DIFFTAP_3_SPACE
PNP_BASE_COLLECTOR_SPACE = DIFFTAP_10_NWELL_ENCLOSE_NTAP + DIFFTAP_11_PTAP_NWELL_SPACE


# mim
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
CAPM = (89, 44)
CAPM_2A_SPACE = 0.84
CAPM_3_MET3_ENCLOSE = 0.14
CAPM_4_VIA3_ENCLOSE = 0.14
CAPM_5_VIA3_SPACE = 0.14
VIA3_1_SIZE = 0.2
VIA3_2_SPACE = 0.2
VIA3_5_MET3_ENCLOSE_ADJACENT = 0.09
MET4_1_WIDTH = 0.3
MET4_3_VIA3_ENCLOSE = 0.065
# The kit's device limits for cap_mim_m3_1 are tighter than capm.1 (1 um): its Magic
# generator takes 2 to 30 um a side.
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_MIN_SIDE = 2.0
MIM_MAX_SIDE = 30.0


# poly resistor
POLY_RES = (66, 13)  # poly.res, the marker over the body, licon edge to licon edge
URPM = (79, 20)
# res_xhigh_po comes in these widths only (rpm.1b to rpm.1f), with this many licon slots
# in each head (rpm.1g to rpm.1k).
XHIGH_PO_LICONS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}
XHIGH_PO_MIN_L = 0.5  # lmin of the kit's Magic generator
# Magic reads the body as the marker less 0.08 um at each end and holds it to P+ poly.1a
# in both directions, so below 0.51 um even the kit's own generator fails Magic's DRC.
P_POLY_1A_WIDTH = 0.35
XHIGH_PO_BODY_MIN_L = round(P_POLY_1A_WIDTH + 2 * LICON_8A_POLY_ENCLOSE_ONE_WAY, 3)
XHIGH_PO_DRAWN_MIN_L = max(XHIGH_PO_MIN_L, XHIGH_PO_BODY_MIN_L)
RPM_1A_WIDTH = 1.27
RPM_3_ENCLOSE = 0.2
RPM_4_PSDM_ENCLOSE = 0.11
RPM_5_NPC_ENCLOSE = 0.095
LICON_1B_SLOT_WIDTH = 0.19
LICON_1C_SLOT_LENGTH = 2.0
LICON_2C_SLOT_SPACE = 0.51
POLY_9_RES_SPACE = 0.48


# upper routing
VIA2 = (69, 44)
VIA2_1A_SIZE = 0.2
VIA2_2_SPACE = 0.2
VIA2_4_MET2_ENCLOSE = 0.04
VIA2_4A_MET2_ENCLOSE_ONE_WAY = 0.085
VIA2_5_MET3_ENCLOSE = 0.065
MET3_1_WIDTH = 0.3
MET3_2_SPACE = 0.3
MET3_6_AREA = 0.24
VIA3_4_MET3_ENCLOSE = 0.06
MET4_4A_AREA = 0.24
CAPM_8_VIA2_SPACE = 0.14
CAPM_11_MET3_SPACE = 1.34  # capm to met3 of another net
