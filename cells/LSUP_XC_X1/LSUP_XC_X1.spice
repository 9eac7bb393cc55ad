* ------------------------------------------------------------------------------
* LSUP_XC_X1.spice    level-up shifter that holds Y while VDD is off
* ------------------------------------------------------------------------------
* A thin-oxide inverter on VDD makes the complement of A. The two core-level
* pull-downs write a full latch on VDDH, so that both latch nodes stay driven
* with VDD at 0 V, and the output inverter keeps the load off the latch.
*
* The pull-downs are sized against a latch pMOS that is fully on until the
* written node falls past the trip point of the inverter it drives. The sizing
* study is in the cell's record of the Ocels Characterisation.
.subckt LSUP_XC_X1 A Y VDD VDDH VSS

* core inverter
XNI an A VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XPI an A VDD  VDD  sg13_lv_pmos w=0.50u l=0.13u ng=1

* core-level pull-downs
XN0 xb A  VSS VSS  sg13_hv_nmos w=2.00u l=0.45u ng=2
XN1 x  an VSS VSS  sg13_hv_nmos w=2.00u l=0.45u ng=2

* latch on VDDH
XN2 xb x  VSS  VSS  sg13_hv_nmos w=0.30u l=0.45u ng=1
XP2 xb x  VDDH VDDH sg13_hv_pmos w=0.30u l=0.80u ng=1
XN3 x  xb VSS  VSS  sg13_hv_nmos w=0.30u l=0.45u ng=1
XP3 x  xb VDDH VDDH sg13_hv_pmos w=0.30u l=0.80u ng=1

* output inverter
XN4 Y  xb VSS  VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
XP4 Y  xb VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
.ends LSUP_XC_X1
