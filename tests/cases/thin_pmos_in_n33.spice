* ------------------------------------------------------------------------------
* thin_pmos_in_n33.spice    thin-oxide pMOS drawn in the VDDH NWell
* ------------------------------------------------------------------------------
.subckt THIN_PMOS_IN_N33 A Y VDD VDDH VSS
XN0 Y A VSS VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XP0 Y A VDD VDDH sg13_lv_pmos w=0.80u l=0.13u ng=1
.ends THIN_PMOS_IN_N33
