* ------------------------------------------------------------------------------
* TIELO_X1.spice    tie to VSS through a thick-oxide nMOS
* ------------------------------------------------------------------------------
.subckt TIELO_X1 Y VDD VDDH VSS
XN0 Y    gate VSS  VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
XP0 gate gate VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
.ends TIELO_X1
