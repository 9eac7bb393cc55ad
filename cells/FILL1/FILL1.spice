* ------------------------------------------------------------------------------
* FILL1.spice    filler with ties, rails and the VDDH track
* ------------------------------------------------------------------------------
.subckt FILL1 VDD VDDH VSS
.ends FILL1
