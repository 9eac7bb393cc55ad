* ------------------------------------------------------------------------------
* unknown_device.spice    a device type the kit does not have
* ------------------------------------------------------------------------------
.subckt UNKNOWN_DEVICE A Y VSS
XN0 Y A VSS VSS sg13_xv_nmos w=0.60u l=0.45u ng=1
.ends UNKNOWN_DEVICE
