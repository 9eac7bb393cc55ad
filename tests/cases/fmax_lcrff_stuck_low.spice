* ------------------------------------------------------------------------------
* fmax_lcrff_stuck_low.spice    LCRFF_X1 with Q held at VSS
* ------------------------------------------------------------------------------
.subckt LCRFF_X1 D CLK Q VDD VDDH VSS
R0 Q VSS 1k
.ends LCRFF_X1
