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
# The substrate strip's pSD is 0.42 um tall, so that FILL1 alone holds the
# 0.25 um2 of pSD.k and does not lean on its neighbours.
RAIL_HALF_WIDTH     = 0.22
TIE_ACTIV_HALF      = 0.15
TIE_IMPLANT_HALF    = 0.21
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
# thick gate oxide band
# ------------------------------------------------------------------------------
# Every cell draws one ThickGateOx band over P1 and N33 that runs past its
# sides, so that abutting cells merge it into one region per row. Its bottom
# keeps TGO.e to the band of the mirrored row across the VSS rail, and its top
# is the highest N33 pMOS gate plus TGO.c.
TGO_BAND_BOTTOM    = 0.43
TGO_BAND_TOP       = 3.93
TGO_BAND_OVERHANG  = 0.19
TGO_ACTIV_ENCLOSE  = 0.27
TGO_GATE_ENCLOSE   = 0.34
TGO_SPACE          = 0.86

# ------------------------------------------------------------------------------
# widest hv fingers
# ------------------------------------------------------------------------------
# NW.c1 and NW.d1 take their digital value of 0.31 um inside DigiBnd.
NWELL_HV_ENCLOSE   = 0.31
P1_NMOS_BOTTOM     = TGO_BAND_BOTTOM + TGO_GATE_ENCLOSE
P1_NMOS_TOP        = BAND["N33"].bottom - NWELL_HV_ENCLOSE
N33_PMOS_BOTTOM    = BAND["N33"].bottom + NWELL_HV_ENCLOSE
N33_PMOS_TOP       = min(BAND["N33"].top - NWELL_HV_ENCLOSE, TGO_BAND_TOP - TGO_GATE_ENCLOSE)

# ------------------------------------------------------------------------------
# thick pMOS on VDD
# ------------------------------------------------------------------------------
# A thick pMOS on VDD sits in N12 under its own ThickGateOx region, which keeps
# TGO.e to the band and to the next cell, and TGO.b to the thin VDD tie strip.
N12_TGO_INSET      = TGO_SPACE / 2
N12_TGO_BOTTOM     = TGO_BAND_TOP + TGO_SPACE
N12_TGO_TOP        = 7.13
N12_HV_PMOS_BOTTOM = BAND["N12"].bottom + NWELL_HV_ENCLOSE
N12_HV_PMOS_TOP    = N12_TGO_TOP - TGO_GATE_ENCLOSE

# ------------------------------------------------------------------------------
# implants and butted ties
# ------------------------------------------------------------------------------
# pSD.i1 and pSD.j1 keep 0.40 um of pSD around an hv pMOS gate and away from an
# hv nMOS gate, so gates stacked in one column stand 0.80 um apart.
PSD_ACTIV_ENCLOSE  = 0.18
PSD_HV_GATE_REACH  = 0.40
PSD_LV_GATE_REACH  = 0.30
HV_GATE_STACK_GAP  = 2 * PSD_HV_GATE_REACH
BUTTED_TIE_LENGTH  = 0.30
CONTACT_TO_PSD     = 0.09
ACTIV_CONTACT_ENCLOSE = 0.05

GATE_CONTACT_Y     = 5 * METAL1_PITCH

# ------------------------------------------------------------------------------
# thin-oxide windows
# ------------------------------------------------------------------------------
# A thin nMOS channel in P2 keeps TGO.d to the band and NW.d to the N12 NWell.
# Under a full-height N33 pMOS its gate also keeps pSD.j from that pMOS's pSD.
# A thin pMOS in N12 keeps NW.c and leaves pSD.i plus pSD.d1 to the VDD tie.
P2_NMOS_BOTTOM         = TGO_BAND_TOP + TGO_GATE_ENCLOSE
P2_NMOS_BOTTOM_UNDER_P = N33_PMOS_TOP + PSD_HV_GATE_REACH + PSD_LV_GATE_REACH
P2_NMOS_TOP            = BAND["N12"].bottom - 0.31
N12_PMOS_BOTTOM        = BAND["N12"].bottom + 0.31
N12_PMOS_TOP           = 7.08


def snap(value):
    """value on the manufacturing grid"""
    return round(round(value / GRID) * GRID, 3)


def cell_width(sites):
    return snap(sites * SITE_WIDTH)
