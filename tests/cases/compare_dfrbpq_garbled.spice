* ------------------------------------------------------------------------------
* compare_dfrbpq_garbled.spice    LCRFF_X1 with a device line cut short
* ------------------------------------------------------------------------------
* The level-down pMOS stops after "l=", as a copy broken off mid-line leaves it,
* while the ports are those of the cell and the subcircuit still closes.
.subckt LCRFF_X1 D CLK Q VDD VDDH VSS
XN0  ckn CLK VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XP0  ckn CLK VDD  VDD  sg13_lv_pmos w=0.75u l=0.13u ng=1
XN14 Q   sl  VSS  VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
XP14 Q   sl  VDD  VDD  sg13_hv_pmos w=1.56u l=
.ends LCRFF_X1
