* ------------------------------------------------------------------------------
* mixed_units.spice    sizes in every unit form the reader takes
* ------------------------------------------------------------------------------
.subckt OTHER A Y VSS
XN9 Y A VSS VSS sg13_lv_nmos w=9u l=9u
.ends OTHER

.subckt MIXED A B Y
+ VDD VDDH VSS
* pull-down stack
XN0 mid A VSS VSS sg13_lv_nmos w=0.60U l=130n ng=1 ; same device as XN1
XN1 Y B mid VSS sg13_lv_nmos
+ w=6e-1u
* comment inside a continued line
+ l=1.3e-7 m=1

* pull-up pair
XP0 Y A VDD VDD sg13_lv_pmos w=2u l=0.13 ng=2
XP1 Y B VDD VDD sg13_lv_pmos w=2000n l=0.00013m ng=2

* thick-oxide pair
XH0 Y A VSS  VSS  sg13_hv_nmos w=600000p l=0.45u
XH1 Y A VDDH VDDH sg13_hv_pmos w=1.0e-6 l=4E-7 ng=1
.ends MIXED
