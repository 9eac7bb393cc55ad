# ------------------------------------------------------------------------------
# template.py    row template constants of the Ocels18T site
# ------------------------------------------------------------------------------
from dataclasses import dataclass

# ------------------------------------------------------------------------------
# site and grids
# ------------------------------------------------------------------------------
SITE_NAME    = "Ocels18T"
SITE_WIDTH   = 0.48
ROW_HEIGHT   = 7.56
METAL1_PITCH = 0.42
METAL2_PITCH = 0.48
GRID         = 0.005


@dataclass(frozen=True)
class Band:
    name:   str
    bottom: float
    top:    float
    holds:  str


# ------------------------------------------------------------------------------
# bands
# ------------------------------------------------------------------------------
BANDS = (
    Band("P1",  0.00, 2.10, "VSS rail over the substrate tie strip, nMOS"),
    Band("N33", 2.10, 3.90, "NWell on VDDH, hv pMOS, the N33 tie, the VDDH track"),
    Band("P2",  3.90, 5.70, "PWell gap between the two NWells"),
    Band("N12", 5.70, ROW_HEIGHT, "NWell on VDD, pMOS on VDD, VDD rail over the NWell tie strip"),
)
BAND = {band.name: band for band in BANDS}

# ------------------------------------------------------------------------------
# rails and tie strips
# ------------------------------------------------------------------------------
RAIL_HALF_WIDTH     = 0.22
TIE_ACTIV_HALF      = 0.15
TIE_IMPLANT_HALF    = 0.18
TIE_IMPLANT_OVERHANG = 0.07
CONTACT_SIZE        = 0.16
CONTACT_SPACE       = 0.18

# ------------------------------------------------------------------------------
# wells
# ------------------------------------------------------------------------------
# The NWells reach 0.24 past the cell sides, as in the kit's cells, so that a
# full-width tie strip keeps NW.e at the ends of a lone cell.
NWELL_SIDE_OVERHANG = 0.24
N12_NWELL_TOP       = ROW_HEIGHT + TIE_ACTIV_HALF + 0.24

# ------------------------------------------------------------------------------
# VDDH track
# ------------------------------------------------------------------------------
VDDH_TRACK_CENTRE     = 3.36
VDDH_TRACK_HALF_WIDTH = 0.22

# ------------------------------------------------------------------------------
# thick gate oxide
# ------------------------------------------------------------------------------
# Half of TGO.e, so that two cells in any order and flip leave 0.86 um between
# their regions, a FILL1 between them included.
TGO_INSET          = 0.43
TGO_ACTIV_ENCLOSE  = 0.27
TGO_GATE_ENCLOSE   = 0.34
HV_ACTIV_INSET     = TGO_INSET + TGO_ACTIV_ENCLOSE
HV_CHANNEL_INSET   = TGO_INSET + TGO_GATE_ENCLOSE

# ------------------------------------------------------------------------------
# widest hv fingers
# ------------------------------------------------------------------------------
# NW.c1 and NW.d1 take their digital value of 0.31 um inside DigiBnd.
NWELL_HV_ENCLOSE   = 0.31
P1_NMOS_BOTTOM     = HV_CHANNEL_INSET
P1_NMOS_TOP        = BAND["N33"].bottom - NWELL_HV_ENCLOSE
N33_PMOS_BOTTOM    = BAND["N33"].bottom + NWELL_HV_ENCLOSE
N33_PMOS_TOP       = BAND["N33"].top - NWELL_HV_ENCLOSE

# ------------------------------------------------------------------------------
# implants and butted ties
# ------------------------------------------------------------------------------
# pSD.i1 and pSD.j1 keep 0.40 um of pSD around an hv pMOS gate and away from an
# hv nMOS gate, so gates stacked in one column stand 0.80 um apart.
PSD_ACTIV_ENCLOSE  = 0.18
PSD_HV_GATE_REACH  = 0.40
HV_GATE_STACK_GAP  = 2 * PSD_HV_GATE_REACH
BUTTED_TIE_LENGTH  = 0.30
CONTACT_TO_PSD     = 0.09
ACTIV_CONTACT_ENCLOSE = 0.05

GATE_CONTACT_Y     = 5 * METAL1_PITCH


def snap(value):
    """value on the manufacturing grid"""
    return round(round(value / GRID) * GRID, 3)


def cell_width(sites):
    return snap(sites * SITE_WIDTH)
