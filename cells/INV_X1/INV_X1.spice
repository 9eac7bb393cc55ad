* ------------------------------------------------------------------------------
* INV_X1.spice    always-on inverter on VDDH
* ------------------------------------------------------------------------------
.subckt INV_X1 A Y VDD VDDH VSS
XN0 Y A VSS  VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
XP0 Y A VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
.ends INV_X1
