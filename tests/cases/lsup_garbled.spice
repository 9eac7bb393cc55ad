* ------------------------------------------------------------------------------
* lsup_garbled.spice    LSUP_XC_X1 with a latch device that lost its bulk
* ------------------------------------------------------------------------------
.subckt LSUP_XC_X1 A Y VDD VDDH VSS

* core inverter
XNI an A VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XPI an A VDD  VDD  sg13_lv_pmos w=0.50u l=0.13u ng=1

* core-level pull-downs
XN0 xb A  VSS VSS  sg13_hv_nmos w=2.00u l=0.45u ng=2
XN1 x  an VSS VSS  sg13_hv_nmos w=2.00u l=0.45u ng=2

* latch on VDDH
XN2 xb x  VSS  sg13_hv_nmos w=0.30u l=0.45u ng=1
XP2 xb x  VDDH VDDH sg13_hv_pmos w=0.30u l=0.80u ng=1
XN3 x  xb VSS  VSS  sg13_hv_nmos w=0.30u l=0.45u ng=1
XP3 x  xb VDDH VDDH sg13_hv_pmos w=0.30u l=0.80u ng=1

* output inverter
XN4 Y  xb VSS  VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
XP4 Y  xb VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
.ends LSUP_XC_X1
