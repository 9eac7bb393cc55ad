* ------------------------------------------------------------------------------
* compare_inverter_only.spice    INV_X1 alone, with no LSUP_XC_X1
* ------------------------------------------------------------------------------
.subckt INV_X1 A Y VDD VDDH VSS
X0 Y A VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
X1 Y A VDDH VDDH sg13_hv_pmos w=1u   l=0.4u
.ends INV_X1
