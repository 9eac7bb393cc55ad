* ------------------------------------------------------------------------------
* FILL2.spice    filler with ties, rails and the VDDH track
* ------------------------------------------------------------------------------
.subckt FILL2 VDD VDDH VSS
.ends FILL2
