* ------------------------------------------------------------------------------
* garbled_device.spice    a device line that lost its bulk net
* ------------------------------------------------------------------------------
.subckt GARBLED_DEVICE A Y VDD VSS
XN0 Y A VSS     sg13_lv_nmos w=0.50u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
.ends GARBLED_DEVICE
