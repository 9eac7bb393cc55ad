* ------------------------------------------------------------------------------
* fmax_lcrff_inverter.spice    LCRFF_X1 as an ideal inverter from D to Q
* ------------------------------------------------------------------------------
* D moves a quarter period after each rising edge of CLK and toggles every
* cycle, so over the last quarter of a cycle it holds the opposite of the
* value written at the edge. The inverse of D therefore follows at any
* frequency.
.subckt LCRFF_X1 D CLK Q VDD VDDH VSS
B0 Q VSS v = v(VDD) - v(D)
.ends LCRFF_X1
