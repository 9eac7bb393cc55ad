* write_lsup_lo    LSUP_LO_X1 write ratio and transient write
* ------------------------------------------------------------------------------
* Two copies hold the slave node sl at VDDH/2 and sr at 0 V with D high, so
* that the stacked pull-up of sl is fully on. In xon CLK is high and the pass
* stack pulls sl down. In xoff CLK is low, so its holding source carries the
* pull-up alone. The pull-down is the difference of the two.
*
* A third copy is written. The operating point with CLK high and D low sets
* Q low. CLK closes at 5 ns, D rises at 10 ns and CLK is high from 15 to
* 40 ns, half a 20 MHz period. D falls at 45 ns and CLK is high again from 50
* to 75 ns. Q must pass 90% of VDDH within the first pulse and 10% within the
* second, and keep each value after CLK closes.
* ------------------------------------------------------------------------------
.param ramp = 50p
.param load = 10f

xon  vdd  vdd qon  vdd vddh 0 LSUP_LO_X1
xoff vdd  0   qoff vdd vddh 0 LSUP_LO_X1
xw   d    clk q    vdd vddh 0 LSUP_LO_X1

* supplies
vvdd  vdd  0 {vdd}
vvddh vddh 0 {vddh}

* slave nodes held for the ratio
von_sl  xon.sl  0 {vddh / 2}
von_sr  xon.sr  0 0
voff_sl xoff.sl 0 {vddh / 2}
voff_sr xoff.sr 0 0

* written copy
vclk clk 0 pwl(0 {vdd} 5n {vdd} {5n + ramp} 0 15n 0 {15n + ramp} {vdd} 40n {vdd} {40n + ramp} 0
+              50n 0 {50n + ramp} {vdd} 75n {vdd} {75n + ramp} 0)
vd   d   0 pwl(0 0 10n 0 {10n + ramp} {vdd} 45n {vdd} {45n + ramp} 0)
cq   q   0 {load}

.option method=gear reltol=1e-4
.control
op
let pull_up   = i(voff_sl)
let pull_down = i(voff_sl) - i(von_sl)
let ratio     = pull_down / pull_up
let i_pd_ua   = pull_down * 1e6
let i_pu_ua   = pull_up * 1e6
echo "ratio = $&ratio"
echo "i_pd_ua = $&i_pd_ua"
echo "i_pu_ua = $&i_pu_ua"

tran 10p 100n 0 20p

* Q at each phase
meas tran q_start  max v(q) from=0 to=15n
meas tran q_high   max v(q) from=15n to=40.05n
meas tran q_kept   min v(q) from=40.05n to=50n
meas tran q_low    min v(q) from=50n to=75.05n
meas tran q_after  max v(q) from=75.05n to=100n
meas tran v_high   find v(vddh) at=1n
meas tran v_core   find v(vdd) at=1n

* delays from CLK to the judged levels, for the record only
let clk_half = v_core / 2
let q_90     = 0.9 * v_high
let q_10     = 0.1 * v_high
meas tran rise_delay trig v(clk) val=$&clk_half rise=1 targ v(q) val=$&q_90 rise=1
meas tran fall_delay trig v(clk) val=$&clk_half rise=2 targ v(q) val=$&q_10 fall=1

* judged against a tenth of VDDH from either rail
let started = q_start lt 0.1 * v_high
let rose    = q_high gt 0.9 * v_high
let kept    = q_kept gt 0.9 * v_high
let fell    = q_low lt 0.1 * v_high
let stayed  = q_after lt 0.1 * v_high
let written = started * rose * kept * fell * stayed
echo "written = $&written"
quit
.endc
.end
