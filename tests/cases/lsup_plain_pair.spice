* ------------------------------------------------------------------------------
* lsup_plain_pair.spice    cross-coupled pull-ups without latch pull-downs
* ------------------------------------------------------------------------------
* Stands in for LSUP_XC_X1. With VDD at 0 V both pull-downs are off, so the
* low latch node is left to the leakage of its pull-up.
.subckt LSUP_XC_X1 A Y VDD VDDH VSS

* core inverter
XNI an A VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XPI an A VDD  VDD  sg13_lv_pmos w=0.50u l=0.13u ng=1

* core-level pull-downs
XN0 xb A  VSS VSS  sg13_hv_nmos w=1.00u l=0.45u ng=1
XN1 x  an VSS VSS  sg13_hv_nmos w=1.00u l=0.45u ng=1

* cross-coupled pull-ups
XP2 xb x  VDDH VDDH sg13_hv_pmos w=0.30u l=2.00u ng=1
XP3 x  xb VDDH VDDH sg13_hv_pmos w=0.30u l=2.00u ng=1

* output inverter
XN4 Y  xb VSS  VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
XP4 Y  xb VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
.ends LSUP_XC_X1
