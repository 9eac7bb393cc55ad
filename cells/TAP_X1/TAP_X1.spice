* ------------------------------------------------------------------------------
* TAP_X1.spice    substrate and NWell ties, no logic
* ------------------------------------------------------------------------------
.subckt TAP_X1 VDD VDDH VSS
.ends TAP_X1
