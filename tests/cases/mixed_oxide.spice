* ------------------------------------------------------------------------------
* mixed_oxide.spice    thin and thick devices for the oxide refusals
* ------------------------------------------------------------------------------
.subckt MIXED_OXIDE A Y VDD VDDH VSS
XN_THIN  Y A VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XP_THIN  Y A VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u ng=1
XN_THICK Y A VSS  VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
XP_THICK Y A VDD  VDD  sg13_hv_pmos w=0.78u l=0.40u ng=1
.ends MIXED_OXIDE
