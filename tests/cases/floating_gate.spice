* ------------------------------------------------------------------------------
* floating_gate.spice    a gate net that nothing drives
* ------------------------------------------------------------------------------
.subckt FLOATING_GATE A Y VDD VDDH VSS
XN0 Y bias VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP0 Y A    VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
.ends FLOATING_GATE
