* ------------------------------------------------------------------------------
* thin_on_vddh.spice    thin-oxide pull-down on a VDDH output
* ------------------------------------------------------------------------------
.subckt THIN_ON_VDDH A Y VDD VDDH VSS
XP0 Y A VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
XN0 Y A VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends THIN_ON_VDDH
