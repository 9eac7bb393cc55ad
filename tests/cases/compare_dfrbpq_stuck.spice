* ------------------------------------------------------------------------------
* compare_dfrbpq_stuck.spice    LCRFF_X1 whose Q never leaves VSS
* ------------------------------------------------------------------------------
* The ports are those of the cell, and an nMOS gated by VDD holds Q low, so
* no CLK to Q measure finds its crossing.
.subckt LCRFF_X1 D CLK Q VDD VDDH VSS
XN0  Q   VDD VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
.ends LCRFF_X1
