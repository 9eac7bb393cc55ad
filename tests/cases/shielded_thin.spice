* ------------------------------------------------------------------------------
* shielded_thin.spice    thin-oxide inverter behind a core-gated nMOS
* ------------------------------------------------------------------------------
.subckt SHIELDED_THIN A EN Y VDD VDDH VSS
XP0 high A    VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
XN0 high A    VSS  VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
XN1 core EN   high VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
XN2 Y    core VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XP2 Y    core VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u ng=1
.ends SHIELDED_THIN
