* compare_lsup    LSUP_LO_X1 beside LSUP_XC_X1, delay and energy per edge
* ------------------------------------------------------------------------------
* Each cell has its own supplies, so that each energy is its own. The latch
* is transparent, with CLK held high, and its D takes the same 50 ps ramps as
* the shifter's A, rising at 2 ns and falling at 42 ns. Both outputs drive
* 10 fF. The energy of an edge is what VDD and VDDH deliver over the 40 ns
* that follow it, the load's charge included.
* ------------------------------------------------------------------------------
.param ramp = 50p
.param load = 10f

xlo d   vdd   q lo_vdd lo_vddh 0 LSUP_LO_X1
xxc a   y     xc_vdd xc_vddh 0 LSUP_XC_X1

* supplies
vlo_vdd  lo_vdd  0 {vdd}
vlo_vddh lo_vddh 0 {vddh}
vxc_vdd  xc_vdd  0 {vdd}
vxc_vddh xc_vddh 0 {vddh}
vvdd     vdd     0 {vdd}

* inputs and loads
vd d 0 pwl(0 0 2n 0 {2n + ramp} {vdd} 42n {vdd} {42n + ramp} 0)
va a 0 pwl(0 0 2n 0 {2n + ramp} {vdd} 42n {vdd} {42n + ramp} 0)
cq q 0 {load}
cy y 0 {load}

.option method=gear reltol=1e-4
.control
tran 5p 82n 0 20p

* delays at half of each swing
meas tran v_core find v(vdd) at=1n
meas tran v_high find v(lo_vddh) at=1n
let in_half  = v_core / 2
let out_half = v_high / 2
meas tran lo_rise_s trig v(d) val=$&in_half rise=1 targ v(q) val=$&out_half rise=1
meas tran lo_fall_s trig v(d) val=$&in_half fall=1 targ v(q) val=$&out_half fall=1
meas tran xc_rise_s trig v(a) val=$&in_half rise=1 targ v(y) val=$&out_half rise=1
meas tran xc_fall_s trig v(a) val=$&in_half fall=1 targ v(y) val=$&out_half fall=1

* charge from each supply over each edge
meas tran lo_vdd_rise_c  integ i(vlo_vdd)  from=2n  to=42n
meas tran lo_vddh_rise_c integ i(vlo_vddh) from=2n  to=42n
meas tran lo_vdd_fall_c  integ i(vlo_vdd)  from=42n to=82n
meas tran lo_vddh_fall_c integ i(vlo_vddh) from=42n to=82n
meas tran xc_vdd_rise_c  integ i(vxc_vdd)  from=2n  to=42n
meas tran xc_vddh_rise_c integ i(vxc_vddh) from=2n  to=42n
meas tran xc_vdd_fall_c  integ i(vxc_vdd)  from=42n to=82n
meas tran xc_vddh_fall_c integ i(vxc_vddh) from=42n to=82n

let lo_rise_ns = lo_rise_s * 1e9
let lo_fall_ns = lo_fall_s * 1e9
let xc_rise_ns = xc_rise_s * 1e9
let xc_fall_ns = xc_fall_s * 1e9
let lo_rise_fj = -(v_core * lo_vdd_rise_c + v_high * lo_vddh_rise_c) * 1e15
let lo_fall_fj = -(v_core * lo_vdd_fall_c + v_high * lo_vddh_fall_c) * 1e15
let xc_rise_fj = -(v_core * xc_vdd_rise_c + v_high * xc_vddh_rise_c) * 1e15
let xc_fall_fj = -(v_core * xc_vdd_fall_c + v_high * xc_vddh_fall_c) * 1e15
let fall_ratio = lo_fall_ns / xc_fall_ns
echo "lo_rise_ns = $&lo_rise_ns"
echo "lo_fall_ns = $&lo_fall_ns"
echo "xc_rise_ns = $&xc_rise_ns"
echo "xc_fall_ns = $&xc_fall_ns"
echo "lo_rise_fj = $&lo_rise_fj"
echo "lo_fall_fj = $&lo_fall_fj"
echo "xc_rise_fj = $&xc_rise_fj"
echo "xc_fall_fj = $&xc_fall_fj"
echo "fall_ratio = $&fall_ratio"
quit
.endc
.end
