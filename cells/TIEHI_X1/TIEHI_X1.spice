* ------------------------------------------------------------------------------
* TIEHI_X1.spice    tie to VDDH through a thick-oxide pMOS
* ------------------------------------------------------------------------------
.subckt TIEHI_X1 Y VDD VDDH VSS
XN0 gate gate VSS  VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
XP0 Y    gate VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
.ends TIEHI_X1
