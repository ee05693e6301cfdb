sweep.sp : 2.4 GHz drive sweep of the whole analog core
* =============================================================================
* sweep.sp : output power and drain efficiency against drive
* =============================================================================

.include ../spice/unbalanced_pa.spice

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
.param freq   = 2.4e9
.param step   = 12n
.param rsrc   = 50

* Available power of each 12 ns step, in dBm: two small-signal points, then
* dense from 18 dB below the top of the range.
.param p0=-20 p1=-12 p2=-6  p3=-4  p4=-2  p5=0   p6=2   p7=4
.param p8=5   p9=6   p10=7  p11=8  p12=9  p13=10 p14=11 p15=12
.func  vpk(p) {sqrt(8*rsrc*1e-3*pwr(10, p/10))}

* Held drives in place of the staircase where holds is 1 to 4, each its
* available power in dBm, in rising order
.param holds  = 0
.param hold   = 300n
.param h1     = 12
.param h2     = 12
.param h3     = 12
.param h4     = 12
.param stop   = {holds > 0 ? holds*hold : 16*step}

* -----------------------------------------------------------------------------
* Force
* -----------------------------------------------------------------------------
Vpa       vdd_pa    0    {vdd}
Vbias     vdd_bias  0    {vdd_bias}
Venable   enable    0    {vdd_bias}
Rref      enable    en_ref   1k
Rmain     enable    en_main  1k
Raux      enable    en_aux   1k

* Open-circuit amplitude steps with 0.5 ns ramps between them
Vamp      amp 0 pwl(0 0 1n {vpk(p0)}
+ 12n  {vpk(p0)}  12.5n {vpk(p1)}  24n  {vpk(p1)}  24.5n {vpk(p2)}
+ 36n  {vpk(p2)}  36.5n {vpk(p3)}  48n  {vpk(p3)}  48.5n {vpk(p4)}
+ 60n  {vpk(p4)}  60.5n {vpk(p5)}  72n  {vpk(p5)}  72.5n {vpk(p6)}
+ 84n  {vpk(p6)}  84.5n {vpk(p7)}  96n  {vpk(p7)}  96.5n {vpk(p8)}
+ 108n {vpk(p8)}  108.5n {vpk(p9)} 120n {vpk(p9)}  120.5n {vpk(p10)}
+ 132n {vpk(p10)} 132.5n {vpk(p11)} 144n {vpk(p11)} 144.5n {vpk(p12)}
+ 156n {vpk(p12)} 156.5n {vpk(p13)} 168n {vpk(p13)} 168.5n {vpk(p14)}
+ 180n {vpk(p14)} 180.5n {vpk(p15)} 192n {vpk(p15)})
Vheld     held 0 pwl(0 0 1n {vpk(h1)}
+ {hold}   {vpk(h1)} {hold+0.5n}   {vpk(h2)} {2*hold} {vpk(h2)} {2*hold+0.5n} {vpk(h3)}
+ {3*hold} {vpk(h3)} {3*hold+0.5n} {vpk(h4)} {4*hold} {vpk(h4)})
Bsource   src 0 V = (holds > 0 ? v(held) : v(amp)) * sin(2*pi*freq*time)
Rsource   src rf_in {rsrc}
Rload     rf_out 0 50

* -----------------------------------------------------------------------------
* DUT
* -----------------------------------------------------------------------------
Xdut rf_in rf_out vdd_pa vdd_bias 0 en_ref en_main en_aux unbalanced_pa_core

* -----------------------------------------------------------------------------
* Control
* -----------------------------------------------------------------------------
.tran 2p {stop} 0 5p

.control
set num_threads=1
save v(src) v(rf_out) v(vdd_pa) i(vpa) l.xdut.xaux_net.xl2.l1#branch
+ v(xdut.ithr_aux) v(xdut.ishift_aux)

* Every thin-oxide device with a terminal on a node that carries RF: both
* common-source devices, the replicas and switches on the gate lines, the
* main loop's follower and the shift sink and return. Each takes its nodes
* here, three tox lines below and its names in wrdata, which takes no pattern.
save v(xdut.main_g) v(xdut.xmain.mid) v(xdut.vbias_main) v(xdut.xmain.rep_mid)
save v(xdut.xmain.en_b) v(xdut.aux_g) v(xdut.xaux.mid) v(xdut.ithr_aux)
save v(xdut.xaux.en_b) v(xdut.ibias_main) v(vdd_bias) v(xdut.iref)
save v(xdut.xbias.shift_gate) v(xdut.ishift_aux) v(xdut.xbias.return_source)
save v(xdut.xbias.en_aux_b) v(xdut.xbias.threshold_source)
run

let out    = v(rf_out)
let vpa    = v(vdd_pa)
let ipa    = -i(vpa)
let iaux   = l.xdut.xaux_net.xl2.l1#branch
let ithr   = v(xdut.ithr_aux)
let ishift = v(xdut.ishift_aux)

* Gate, drain and source of each thin-oxide device, a source at vss as zeros
let tox_main_cs_g = v(xdut.main_g)
let tox_main_cs_d = v(xdut.xmain.mid)
let tox_main_cs_s = 0*v(rf_out)
let tox_main_rep_g = v(xdut.vbias_main)
let tox_main_rep_d = v(xdut.xmain.rep_mid)
let tox_main_rep_s = 0*v(rf_out)
let tox_main_off_g = v(xdut.xmain.en_b)
let tox_main_off_d = v(xdut.vbias_main)
let tox_main_off_s = 0*v(rf_out)
let tox_aux_cs_g = v(xdut.aux_g)
let tox_aux_cs_d = v(xdut.xaux.mid)
let tox_aux_cs_s = 0*v(rf_out)
let tox_aux_rep_g = v(xdut.ithr_aux)
let tox_aux_rep_d = v(xdut.ithr_aux)
let tox_aux_rep_s = 0*v(rf_out)
let tox_aux_off_g = v(xdut.xaux.en_b)
let tox_aux_off_d = v(xdut.ithr_aux)
let tox_aux_off_s = 0*v(rf_out)
let tox_follower_g = v(xdut.ibias_main)
let tox_follower_d = v(vdd_bias)
let tox_follower_s = v(xdut.vbias_main)
let tox_follower_sink_g = v(xdut.iref)
let tox_follower_sink_d = v(xdut.vbias_main)
let tox_follower_sink_s = 0*v(rf_out)
let tox_shift_sink_g = v(xdut.xbias.shift_gate)
let tox_shift_sink_d = v(xdut.ishift_aux)
let tox_shift_sink_s = 0*v(rf_out)
let tox_return_switch_g = v(xdut.xbias.en_aux_b)
let tox_return_switch_d = v(xdut.ithr_aux)
let tox_return_switch_s = v(xdut.xbias.return_source)
let tox_threshold_switch_g = v(xdut.xbias.en_aux_b)
let tox_threshold_switch_d = v(xdut.ithr_aux)
let tox_threshold_switch_s = v(xdut.xbias.threshold_source)

set wr_singlescale
set wr_vecnames
wrdata sweep.dat src out vpa ipa iaux ithr ishift
+ tox_main_cs_g tox_main_cs_d tox_main_cs_s
+ tox_main_rep_g tox_main_rep_d tox_main_rep_s
+ tox_main_off_g tox_main_off_d tox_main_off_s
+ tox_aux_cs_g tox_aux_cs_d tox_aux_cs_s
+ tox_aux_rep_g tox_aux_rep_d tox_aux_rep_s
+ tox_aux_off_g tox_aux_off_d tox_aux_off_s
+ tox_follower_g tox_follower_d tox_follower_s
+ tox_follower_sink_g tox_follower_sink_d tox_follower_sink_s
+ tox_shift_sink_g tox_shift_sink_d tox_shift_sink_s
+ tox_return_switch_g tox_return_switch_d tox_return_switch_s
+ tox_threshold_switch_g tox_threshold_switch_d tox_threshold_switch_s
.endc
.end
