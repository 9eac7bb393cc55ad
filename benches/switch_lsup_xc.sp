* switch_lsup_xc    LSUP_XC_X1 switching within half a 20 MHz period
* ------------------------------------------------------------------------------
* A rises at 5 ns and falls 25 ns later. Y must pass 90% of VDDH before A
* falls and 10% of VDDH before the next half period ends. The operating point
* with A low sets the latch, so Y must also start below 10% of VDDH.
* ------------------------------------------------------------------------------
.param rise_at = 5n
.param fall_at = 30n
.param stop_at = 55n
.param ramp    = 50p
.param load    = 10f

xdut a y vdd vddh 0 LSUP_XC_X1

* supplies and input
vvdd  vdd  0 {vdd}
vvddh vddh 0 {vddh}
va    a    0 pwl(0 0 {rise_at} 0 {rise_at + ramp} {vdd} {fall_at} {vdd} {fall_at + ramp} 0)
cy    y    0 {load}

.option method=gear reltol=1e-4
.control
tran 10p 55n 0 20p

* Y at each phase
meas tran y_start max v(y) from=0 to=5n
meas tran y_high  max v(y) from=5n to=30n
meas tran y_low   min v(y) from=30n to=55n
meas tran v_high  find v(vddh) at=1n
meas tran v_core  find v(vdd) at=1n

* delays to the judged levels, for the record only
let a_half = v_core / 2
let y_90   = 0.9 * v_high
let y_10   = 0.1 * v_high
meas tran rise_delay trig v(a) val=$&a_half rise=1 targ v(y) val=$&y_90 rise=1
meas tran fall_delay trig v(a) val=$&a_half fall=1 targ v(y) val=$&y_10 fall=1

* judged against a tenth of VDDH from either rail
let started  = y_start lt 0.1 * v_high
let rose     = y_high gt 0.9 * v_high
let fell     = y_low lt 0.1 * v_high
let switched   = started * rose * fell
let high_ratio = y_high / v_high
let low_ratio  = y_low / v_high
echo "switched = $&switched"
echo "high_ratio = $&high_ratio"
echo "low_ratio = $&low_ratio"
quit
.endc
.end
