* ------------------------------------------------------------------------------
* chained_widths.spice    nMOS of two widths for one diffusion chain
* ------------------------------------------------------------------------------
.subckt CHAINED_WIDTHS A B C D VSS
XNARROW  A B VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XWIDE    C D VSS VSS sg13_hv_nmos w=2.00u l=0.45u ng=2
XSAME    C A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1
.ends CHAINED_WIDTHS
