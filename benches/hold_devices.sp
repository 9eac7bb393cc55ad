* hold_devices    single off devices of the LCRFF_X1 hold paths
* ------------------------------------------------------------------------------
* hold_devices.sp    single off devices of the LCRFF_X1 hold paths
* ------------------------------------------------------------------------------
* Each device is 1 um wide on one finger, at the length of its place in the
* cell, with its gate and bulk where the hold puts them. The upper device of
* a pair has one end at VDDH and the lower one end at 0 V, and each is swept
* against the inner node of its pair from 0 V to 3.6 V, the top of the VDDH
* range. The tables go to the run folder for benches/hold_current.py.
*
* The VDDH current of a pMOS is that of its source, gate and bulk, so the
* lower pMOS, whose source is the inner node, writes the current of its gate
* and bulk as well. At ss and 125 C the junction of its drain to the N-well
* leaks about twelve times the channel current of the pair.
*
* The kit's thick-oxide models carry no gate current, so the gate tables read
* zero. They stay, so that a model with gate leakage adds it to the sum.

* ------------------------------------------------------------------------------
* slave and pass nMOS, gates and bulks at VSS
* ------------------------------------------------------------------------------
* upper, drain at VDDH
vhnu   hnu   0  {vddh}
vmnu   mnu   0  0
xnu    hnu   0     mnu  0    sg13_hv_nmos  w=1u  l=0.45u  ng=1

* lower, source at VSS
vmnl   mnl   0  0
xnl    mnl   0     0    0    sg13_hv_nmos  w=1u  l=0.45u  ng=1

* ------------------------------------------------------------------------------
* slave pMOS, gates and bulks at VDDH
* ------------------------------------------------------------------------------
* upper, source at VDDH
vhpu   hpu   0  {vddh}
vmpu   mpu   0  0
xpu    mpu   hpu   hpu  hpu  sg13_hv_pmos  w=1u  l=4.00u  ng=1

* lower, drain at VSS
vhpl   hpl   0  {vddh}
vmpl   mpl   0  0
xpl    0     hpl   mpl  hpl  sg13_hv_pmos  w=1u  l=4.00u  ng=1

* ------------------------------------------------------------------------------
* gates on the high slave node, channel and bulk at 0 V
* ------------------------------------------------------------------------------
* slave pull-down and level-down nMOS
vgn    gn    0  0
xgn    0     gn    0    0    sg13_hv_nmos  w=1u  l=0.45u  ng=1

* level-down pMOS, whose N-well is VDD
vgp    gp    0  0
xgp    0     gp    0    0    sg13_hv_pmos  w=1u  l=0.40u  ng=1

* ------------------------------------------------------------------------------
* sweeps
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

dc vmnu 0 3.6 0.001
let v_mid  = v(mnu)
let i_mid  = i(vmnu)
let i_high = -i(vhnu)
wrdata n_upper.dat v_mid i_mid i_high

dc vmnl 0 3.6 0.001
let v_mid  = v(mnl)
let i_mid  = -i(vmnl)
wrdata n_lower.dat v_mid i_mid

dc vmpu 0 3.6 0.001
let v_mid  = v(mpu)
let i_mid  = i(vmpu)
let i_high = -i(vhpu)
wrdata p_upper.dat v_mid i_mid i_high

dc vmpl 0 3.6 0.001
let v_mid  = v(mpl)
let i_mid  = -i(vmpl)
let i_high = -i(vhpl)
wrdata p_lower.dat v_mid i_mid i_high

dc vgn 0 3.6 0.01
let v_gate = v(gn)
let i_gate = -i(vgn)
wrdata n_gate.dat v_gate i_gate

dc vgp 0 3.6 0.01
let v_gate = v(gp)
let i_gate = -i(vgp)
wrdata p_gate.dat v_gate i_gate
quit
.endc
.end
