* ------------------------------------------------------------------------------
* two_sources_high_first.spice    node fed from VDDH then from VDD
* ------------------------------------------------------------------------------
.subckt TWO_SOURCES A SEL SELB Y VDD VDDH VSS
XN_THIN Y   A    mid  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XP_HIGH mid SELB VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
XP_CORE mid SEL  VDD  VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
.ends TWO_SOURCES
