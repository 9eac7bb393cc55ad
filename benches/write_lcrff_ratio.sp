* ------------------------------------------------------------------------------
* write_lcrff_ratio    LCRFF_X1 pull-down over stacked pull-up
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
* ------------------------------------------------------------------------------
xon  vdd  vdd qon  vdd vddh 0 LCRFF_X1
xoff vdd  0   qoff vdd vddh 0 LCRFF_X1

* supplies
vvdd  vdd  0 {vdd}
vvddh vddh 0 {vddh}

* master and slave nodes held
von_a   xon.a   0 {vdd}
von_sl  xon.sl  0 {vddh / 2}
von_sr  xon.sr  0 0
voff_sl xoff.sl 0 {vddh / 2}
voff_sr xoff.sr 0 0

.option method=gear reltol=1e-4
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
quit
.endc
.end
