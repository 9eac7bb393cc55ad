* ------------------------------------------------------------------------------
* fmax_lcrff_stuck_high.spice    LCRFF_X1 with Q held at VDD
* ------------------------------------------------------------------------------
.subckt LCRFF_X1 D CLK Q VDD VDDH VSS
R0 Q VDD 1k
.ends LCRFF_X1
