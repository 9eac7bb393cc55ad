* ------------------------------------------------------------------------------
* iso_control.spice    thin-oxide clamp gated by the ISO pin
* ------------------------------------------------------------------------------
.subckt ISO_CONTROL A ISO Y VDD VDDH VSS
XP0 Y A   VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XN0 Y A   VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XN1 Y ISO VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends ISO_CONTROL
