* ------------------------------------------------------------------------------
* compare_garbled.spice    LSUP_XC_X1 with a device line cut short
* ------------------------------------------------------------------------------
* The output pMOS stops after "l=", as a copy broken off mid-line leaves it,
* while the subcircuit still closes.
.subckt LSUP_XC_X1 A Y VDD VDDH VSS
X0  an A  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u
X1  x  xb VDDH VDDH sg13_hv_pmos w=0.3u l=0.8u
X2  Y  xb VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
X3  x  an VSS  VSS  sg13_hv_nmos w=1u   l=0.45u
X4  xb x  VDDH VDDH sg13_hv_pmos w=0.3u l=0.8u
X5  Y  xb VDDH VDDH sg13_hv_pmos w=1u   l=
X6  xb A  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u
X7  an A  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
X8  x  xb VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u
X9  x  an VSS  VSS  sg13_hv_nmos w=1u   l=0.45u
X10 xb x  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u
X11 xb A  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u
.ends LSUP_XC_X1
