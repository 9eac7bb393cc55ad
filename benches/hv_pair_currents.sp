hv_pair_currents: thick-oxide pass nMOS and slave pMOS drain currents
* ------------------------------------------------------------------------------
* hv_pair_currents.sp    single thick-oxide nMOS and pMOS DC currents
* ------------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.temp 25

* ------------------------------------------------------------------------------
* pass nMOS, gate at core level
* ------------------------------------------------------------------------------
vgn  gn  0  1.08
vdn  dn  0  1.65
xn   dn  gn  0  0  sg13_hv_nmos  w=1u  l=0.45u  ng=1

* ------------------------------------------------------------------------------
* slave pMOS, gate at VSS
* ------------------------------------------------------------------------------
vsp  sp  0  3.6
vgp  gp  0  0
vdp  dp  0  1.8
xp   dp  gp  sp  sp  sg13_hv_pmos  w=1u  l=2u  ng=1

.control
set num_threads=1
op
let hv_nmos_id_ua = -i(vdn)*1e6
let hv_pmos_id_ua = i(vdp)*1e6
echo "hv_nmos_id_ua = $&hv_nmos_id_ua"
echo "hv_pmos_id_ua = $&hv_pmos_id_ua"
quit
.endc

.end
