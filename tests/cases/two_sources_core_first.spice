* ------------------------------------------------------------------------------
* two_sources_core_first.spice    node fed from VDD then from VDDH
* ------------------------------------------------------------------------------
.subckt TWO_SOURCES A SEL SELB Y VDD VDDH VSS
XP_CORE mid SEL  VDD  VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
XP_HIGH mid SELB VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
XN_THIN Y   A    mid  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends TWO_SOURCES
