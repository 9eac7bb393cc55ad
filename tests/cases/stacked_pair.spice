* ------------------------------------------------------------------------------
* stacked_pair.spice    thick-oxide fingers at and just past the band limits
* ------------------------------------------------------------------------------
.subckt STACKED_PAIR A Y VDD VDDH VSS
XN_STACK Y A VSS  VSS  sg13_hv_nmos w=0.84u  l=0.45u ng=1
XN_WIDE  Y A VSS  VSS  sg13_hv_nmos w=1.02u  l=0.45u ng=1
XN_OVER  Y A VSS  VSS  sg13_hv_nmos w=1.025u l=0.45u ng=1
XP_WIDE  Y A VDDH VDDH sg13_hv_pmos w=1.18u  l=0.40u ng=1
XP_OVER  Y A VDDH VDDH sg13_hv_pmos w=1.185u l=0.40u ng=1
XP_SHORT Y A VDDH VDDH sg13_hv_pmos w=1.00u  l=0.40u ng=1
.ends STACKED_PAIR
