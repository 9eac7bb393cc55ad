* ------------------------------------------------------------------------------
* write_lcrff_pulse    LCRFF_X1 written at 20 MHz
* ------------------------------------------------------------------------------
* CLK is high from 5 to 30 ns with D low, which sets Q low from any start. D
* rises at 40 ns and CLK is high from 55 to 80 ns. D falls at 90 ns and CLK is
* high from 105 to 130 ns. Q must pass 90% of VDD within the second pulse and
* 10% within the third, and keep each value until the next rising edge.
* ------------------------------------------------------------------------------
.param ramp = 50p
.param load = 10f

xw   d    clk q    vdd vddh 0 LCRFF_X1

* supplies
vvdd  vdd  0 {vdd}
vvddh vddh 0 {vddh}

* inputs and load
vclk clk 0 pwl(0 0 5n 0 {5n + ramp} {vdd} 30n {vdd} {30n + ramp} 0
+              55n 0 {55n + ramp} {vdd} 80n {vdd} {80n + ramp} 0
+              105n 0 {105n + ramp} {vdd} 130n {vdd} {130n + ramp} 0)
vd   d   0 pwl(0 0 40n 0 {40n + ramp} {vdd} 90n {vdd} {90n + ramp} 0)
cq   q   0 {load}

* The characteriser's solver options and latch step. With ngspice's own
* tolerances the extracted cell stalled at some clock edges with a time step
* too small.
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 trtol=0.15
.control
tran 10p 155n 0 50p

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
