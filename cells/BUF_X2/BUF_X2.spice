* ------------------------------------------------------------------------------
* BUF_X2.spice    always-on buffer on VDDH, double drive
* ------------------------------------------------------------------------------
* The output stage uses the widest fingers that bands P1 and N33 allow with
* the two gates stacked in one column, 0.84 um and 1.18 um.
.subckt BUF_X2 A Y VDD VDDH VSS
XN0 inner A     VSS  VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
XP0 inner A     VDDH VDDH sg13_hv_pmos w=1.00u l=0.40u ng=1
XN1 Y     inner VSS  VSS  sg13_hv_nmos w=1.68u l=0.45u ng=2
XP1 Y     inner VDDH VDDH sg13_hv_pmos w=2.36u l=0.40u ng=2
.ends BUF_X2
