* ------------------------------------------------------------------------------
* lsup_lo_broken_keeper.spice    LSUP_LO_X1 whose sl pull-up hangs on VDD
* ------------------------------------------------------------------------------
* Stands in for LSUP_LO_X1. XP6 has its source on VDD in place of VDDH, so
* with VDD at 0 V nothing keeps sl high and a held low is lost.
.subckt LSUP_LO_X1 D CLK Q VDD VDDH VSS

* data and complement on VDD
XN0 xn D  VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XP0 xn D  VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN1 x  xn VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XP1 x  xn VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1

* pass stacks, CLK above and data below
XN2 sl CLK ml VSS sg13_hv_nmos w=3.90u l=0.45u ng=4
XN3 ml x   xn VSS sg13_hv_nmos w=3.90u l=0.45u ng=4
XN4 sr CLK mr VSS sg13_hv_nmos w=3.90u l=0.45u ng=4
XN5 mr xn  x  VSS sg13_hv_nmos w=3.90u l=0.45u ng=4

* slave inverter driving sl
XP6 pl sr VDD  VDDH sg13_hv_pmos w=0.30u l=4.00u ng=1
XP7 sl sr pl   VDDH sg13_hv_pmos w=0.30u l=4.00u ng=1
XN6 sl sr nl   VSS  sg13_hv_nmos w=0.30u l=0.45u ng=1
XN7 nl sr VSS  VSS  sg13_hv_nmos w=0.30u l=0.45u ng=1

* slave inverter driving sr
XP8 pr sl VDDH VDDH sg13_hv_pmos w=0.30u l=4.00u ng=1
XP9 sr sl pr   VDDH sg13_hv_pmos w=0.30u l=4.00u ng=1
XN8 sr sl nr   VSS  sg13_hv_nmos w=0.30u l=0.45u ng=1
XN9 nr sl VSS  VSS  sg13_hv_nmos w=0.30u l=0.45u ng=1

* output inverter
XN10 Q sl VSS  VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
XP10 Q sl VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
.ends LSUP_LO_X1
