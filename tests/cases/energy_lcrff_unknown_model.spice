* ------------------------------------------------------------------------------
* energy_lcrff_unknown_model.spice    LCRFF_X1 with a device of no known model
* ------------------------------------------------------------------------------
.subckt LCRFF_X1 D CLK Q VDD VDDH VSS
XN0 ckn CLK VSS VSS sg13_lv_nfet w=0.50u l=0.13u ng=1
XP0 ckn CLK VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
R0  D   Q   1k
.ends LCRFF_X1
