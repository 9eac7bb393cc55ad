* ------------------------------------------------------------------------------
* LCRFF_X1.spice    level-converting retention flip-flop
* ------------------------------------------------------------------------------
* The circuit follows the written description of the reference flip-flop
* (Ocels Library Architecture, section 1.4). The choices that the text leaves
* open are these.
*
* Two thin inverters give ckn and ckp from CLK. Internal nodes avoid the names
* of the ports because SPICE does not tell case apart.
*
* The master is a transmission gate from D onto node a, open while CLK is
* low, an inverter from a to xn, an inverter from xn to x and a second
* transmission gate from x back onto a, open while CLK is high. The two
* inverters are the cross-coupled pair, and their nMOS sink the write current
* of the slave, so they are 2 um wide.
*
* The stack on sl is gated by x with its source on xn, and the stack on sr by
* xn with its source on x. The ckp device sits at the slave node in each stack.
* D = 1 thus pulls sl low at the rising edge of CLK.
*
* The slave inverters have two pMOS and two nMOS in series each. The pass
* stacks and the slave take the sizing of the Ocels Sizing Study. Its pass
* width of 3.90 um on four fingers is drawn by the kit's generator as fingers
* of 0.98 um, so the schematic gives the drawn 3.92 um.
*
* The level-down inverter from sl gives Q, so Q = D after the edge. A second
* inverter of the same size on sr drives the unused node qn, so that both
* slave nodes carry the same load. Both are thick oxide on VDD, because their
* gates swing to VDDH.
.subckt LCRFF_X1 D CLK Q VDD VDDH VSS

* clock
XN0  ckn CLK VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XP0  ckn CLK VDD  VDD  sg13_lv_pmos w=0.75u l=0.13u ng=1
XN1  ckp ckn VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XP1  ckp ckn VDD  VDD  sg13_lv_pmos w=1.50u l=0.13u ng=1

* master, transparent while CLK is low
XN2  a   ckn D    VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XP2  a   ckp D    VDD  sg13_lv_pmos w=0.75u l=0.13u ng=1
XN3  xn  a   VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=2
XP3  xn  a   VDD  VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1
XN4  x   xn  VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=2
XP4  x   xn  VDD  VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1
XN5  a   ckp x    VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XP5  a   ckn x    VDD  sg13_lv_pmos w=0.75u l=0.13u ng=1

* pass stacks, ckp above and the master node below
XN6  sl  ckp ml   VSS  sg13_hv_nmos w=3.92u l=0.45u ng=4
XN7  ml  x   xn   VSS  sg13_hv_nmos w=3.92u l=0.45u ng=4
XN8  sr  ckp mr   VSS  sg13_hv_nmos w=3.92u l=0.45u ng=4
XN9  mr  xn  x    VSS  sg13_hv_nmos w=3.92u l=0.45u ng=4

* slave inverter driving sl
XP10 pl  sr  VDDH VDDH sg13_hv_pmos w=0.30u l=4.00u ng=1
XP11 sl  sr  pl   VDDH sg13_hv_pmos w=0.30u l=4.00u ng=1
XN10 sl  sr  nl   VSS  sg13_hv_nmos w=0.30u l=0.45u ng=1
XN11 nl  sr  VSS  VSS  sg13_hv_nmos w=0.30u l=0.45u ng=1

* slave inverter driving sr
XP12 pr  sl  VDDH VDDH sg13_hv_pmos w=0.30u l=4.00u ng=1
XP13 sr  sl  pr   VDDH sg13_hv_pmos w=0.30u l=4.00u ng=1
XN12 sr  sl  nr   VSS  sg13_hv_nmos w=0.30u l=0.45u ng=1
XN13 nr  sl  VSS  VSS  sg13_hv_nmos w=0.30u l=0.45u ng=1

* level-down inverters on VDD
XN14 Q   sl  VSS  VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
XP14 Q   sl  VDD  VDD  sg13_hv_pmos w=1.56u l=0.40u ng=2
XN15 qn  sr  VSS  VSS  sg13_hv_nmos w=0.60u l=0.45u ng=1
XP15 qn  sr  VDD  VDD  sg13_hv_pmos w=1.56u l=0.40u ng=2
.ends LCRFF_X1
