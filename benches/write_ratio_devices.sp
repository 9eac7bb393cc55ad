* write_ratio_devices    single devices of the LSUP_LO_X1 and LCRFF_X1 write stacks
* ------------------------------------------------------------------------------
* write_ratio_devices.sp    single devices of the LSUP_LO_X1 and LCRFF_X1 write stacks
* ------------------------------------------------------------------------------
* Each device of the pull-down and the pull-up of sl stands alone, with its
* gate and bulk where the cell puts them, and its current is swept against the
* inner nodes of its stack. The tables go to the run folder for
* benches/series_stack.py. The pMOS sweeps step VDDH less the inner node, so
* their range needs no expression.
*
* The thin master nMOS XN3 of LCRFF_X1 and its slave pMOS XP10 and XP11 have
* the sizes, gates and bulks of XN0, XP6 and XP7, so both cells read those
* tables. The pass devices of LCRFF_X1 are 3.92 um wide against 3.90 um and
* have sweeps of their own.

* ------------------------------------------------------------------------------
* pull-down of sl, gates at VDD and bulks at VSS
* ------------------------------------------------------------------------------
vgate  gate  0  {vdd}

* XN2, CLK device from sl to ml
vsl2   sl2   0  {vddh / 2}
vml2   ml2   0  0
xn2    sl2   gate  ml2  0  sg13_hv_nmos  w=3.90u  l=0.45u  ng=4

* XN3, data device from ml to xn
vml3   ml3   0  0
vdn3   dn3   0  0
xn3    ml3   gate  dn3  0  sg13_hv_nmos  w=3.90u  l=0.45u  ng=4

* XN0, thin nMOS of the D stage from xn to VSS
vdn0   dn0   0  0
xn0    dn0   gate  0    0  sg13_lv_nmos  w=2.00u  l=0.13u  ng=2

* XN6 of LCRFF_X1, ckp device from sl to ml
vsl6   sl6   0  {vddh / 2}
vml6   ml6   0  0
xn6    sl6   gate  ml6  0  sg13_hv_nmos  w=3.92u  l=0.45u  ng=4

* XN7 of LCRFF_X1, master device from ml to xn
vml7   ml7   0  0
vdn7   dn7   0  0
xn7    ml7   gate  dn7  0  sg13_hv_nmos  w=3.92u  l=0.45u  ng=4

* ------------------------------------------------------------------------------
* pull-up of sl, gates at VSS and bulks at VDDH
* ------------------------------------------------------------------------------
vhigh  high  0  {vddh}

* XP6 from VDDH to pl
vsd6   high  pl6  0
xp6    pl6   0  high  high  sg13_hv_pmos  w=0.30u  l=4.00u  ng=1

* XP7 from pl to sl
vsd7   high  pl7  0
vsl7   sl7   0  {vddh / 2}
xp7    sl7   0  pl7   high  sg13_hv_pmos  w=0.30u  l=4.00u  ng=1

* ------------------------------------------------------------------------------
* sweeps
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

dc vml2 0 1.2 0.001
let v_ml   = v(ml2)
let i_xn2  = -i(vsl2)
wrdata xn2.dat v_ml i_xn2

dc vml3 0 1.2 0.005 vdn3 0 0.4 0.002
let v_ml   = v(ml3)
let v_xn   = v(dn3)
let i_xn3  = -i(vml3)
wrdata xn3.dat v_ml v_xn i_xn3

dc vdn0 0 0.4 0.001
let v_xn   = v(dn0)
let i_xn0  = -i(vdn0)
wrdata xn0.dat v_xn i_xn0

dc vml6 0 1.2 0.001
let v_ml   = v(ml6)
let i_xn6  = -i(vsl6)
wrdata xn6.dat v_ml i_xn6

dc vml7 0 1.2 0.005 vdn7 0 0.4 0.002
let v_ml   = v(ml7)
let v_xn   = v(dn7)
let i_xn7  = -i(vml7)
wrdata xn7.dat v_ml v_xn i_xn7

dc vsd6 0 1.8 0.001
let v_pl   = v(pl6)
let i_xp6  = -i(vsd6)
wrdata xp6.dat v_pl i_xp6

dc vsd7 0 1.8 0.001
let v_pl   = v(pl7)
let i_xp7  = i(vsl7)
wrdata xp7.dat v_pl i_xp7
quit
.endc
.end
