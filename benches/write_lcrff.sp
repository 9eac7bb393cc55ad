* ------------------------------------------------------------------------------
* write_lcrff    LCRFF_X1 write ratio and transient write
* ------------------------------------------------------------------------------
* Two copies hold the slave node sl at VDDH/2 and sr at 0 V, so that the
* stacked pull-up of sl is fully on. In xon CLK is high and the master holds
* D = 1, so the pass stack pulls sl down through the master's thin nMOS. In
* xoff CLK is low, so its holding source carries the pull-up alone. The
* pull-down is the difference of the two.
*
* The master of xon holds its state through the second transmission gate
* while CLK is high, and a DC operating point may settle it either way. Its
* node a is therefore held at VDD, which sets x high and xn low through the
* master inverters without taking the thin nMOS out of the path.
*
* A third copy is written at 20 MHz. CLK is high from 5 to 30 ns with D low,
* which sets Q low from any start. D rises at 40 ns and CLK is high from 55
* to 80 ns. D falls at 90 ns and CLK is high from 105 to 130 ns. Q must pass
* 90% of VDD within the second pulse and 10% within the third, and keep each
* value until the next rising edge.
* ------------------------------------------------------------------------------
.param ramp = 50p
.param load = 10f

xon  vdd  vdd qon  vdd vddh 0 LCRFF_X1
xoff vdd  0   qoff vdd vddh 0 LCRFF_X1
xw   d    clk q    vdd vddh 0 LCRFF_X1

* supplies
vvdd  vdd  0 {vdd}
vvddh vddh 0 {vddh}

* master and slave nodes held for the ratio
von_a   xon.a   0 {vdd}
von_sl  xon.sl  0 {vddh / 2}
von_sr  xon.sr  0 0
voff_sl xoff.sl 0 {vddh / 2}
voff_sr xoff.sr 0 0

* written copy
vclk clk 0 pwl(0 0 5n 0 {5n + ramp} {vdd} 30n {vdd} {30n + ramp} 0
+              55n 0 {55n + ramp} {vdd} 80n {vdd} {80n + ramp} 0
+              105n 0 {105n + ramp} {vdd} 130n {vdd} {130n + ramp} 0)
vd   d   0 pwl(0 0 40n 0 {40n + ramp} {vdd} 90n {vdd} {90n + ramp} 0)
cq   q   0 {load}

* The characteriser's solver options. With ngspice's own tolerances the
* extracted cell stalled at some clock edges with a time step too small.
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 trtol=0.15
.control
op
let pull_up   = i(voff_sl)
let pull_down = i(voff_sl) - i(von_sl)
let ratio     = pull_down / pull_up
let i_pd_ua   = pull_down * 1e6
let i_pu_ua   = pull_up * 1e6
let master    = v(xon.x) - v(xon.xn)
echo "ratio = $&ratio"
echo "i_pd_ua = $&i_pd_ua"
echo "i_pu_ua = $&i_pu_ua"
echo "master_v = $&master"

tran 10p 155n 0 20p

* Q at each phase
meas tran q_start  max v(q) from=30.05n to=55n
meas tran q_high   max v(q) from=55n to=80.05n
meas tran q_kept   min v(q) from=80.05n to=105n
meas tran q_low    min v(q) from=105n to=130.05n
meas tran q_after  max v(q) from=130.05n to=155n
meas tran v_core   find v(vdd) at=1n
meas tran v_end    find v(vdd) at=154n

* delays from CLK to the judged levels, for the record only
let clk_half = v_core / 2
let q_90     = 0.9 * v_core
let q_10     = 0.1 * v_core
meas tran rise_delay trig v(clk) val=$&clk_half rise=1 td=50n targ v(q) val=$&q_90 rise=1 td=50n
meas tran fall_delay trig v(clk) val=$&clk_half rise=1 td=100n targ v(q) val=$&q_10 fall=1 td=100n

* judged against a tenth of VDD from either rail
let started  = q_start lt 0.1 * v_core
let rose     = q_high gt 0.9 * v_core
let kept     = q_kept gt 0.9 * v_core
let fell     = q_low lt 0.1 * v_core
let stayed   = q_after lt 0.1 * v_core
let finished = v_end gt 0.5 * v_core
let written  = finished * started * rose * kept * fell * stayed
echo "written = $&written"
quit
.endc
.end
