* ------------------------------------------------------------------------------
* repeated_device.spice    one device name in two cases
* ------------------------------------------------------------------------------
.subckt REPEATED_DEVICE A Y VDDH VSS
XN0 Y A VSS  VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
xn0 Y A VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
.ends REPEATED_DEVICE
