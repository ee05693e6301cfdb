burst.sp : wake from sleep through the sequencer, then a +12 dBm burst
* =============================================================================
* burst.sp : main function of the macro at one corner
* =============================================================================

.include ../spice/unbalanced_pa.spice
.include ../spice/wake_sequencer_cosim.spice

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
.param freq    = 2.4e9
.param clock   = 31.25n
.param edge    = 0.5n
.param t_wake  = 100n
.param t_burst = 1.6u
.param p_burst = 12
.param vpk     = {sqrt(8*50*1e-3*pwr(10, p_burst/10))}

* -----------------------------------------------------------------------------
* Force
* -----------------------------------------------------------------------------
Vpa       vdd_pa      0  {vdd}
Vbias     vdd_bias    0  {vdd_bias}
Vclock    clock_drive 0  pulse(0 {vdd_bias} 10n {edge} {edge} {clock/2-edge} {clock})
Rclock    clock_drive clk    100
Vreset    reset_drive 0  pwl(0 0 40n 0 {40n+edge} {vdd_bias})
Rreset    reset_drive rst_n  1k
Vwake     wake_drive  0  pwl(0 0 {t_wake} 0 {t_wake+edge} {vdd_bias})
Rwake     wake_drive  wake   1k
Vamp      amp         0  pwl(0 0 {t_burst} 0 {t_burst+1n} {vpk})
Bsource   src 0 V = v(amp) * sin(2*pi*freq*time)
Rsource   src rf_in 50
Rload     rf_out 0 50

* -----------------------------------------------------------------------------
* DUT
* -----------------------------------------------------------------------------
Xsequencer clk rst_n wake en_ref en_main en_aux ready vdd_bias 0 wake_sequencer_cosim
Xdut       rf_in rf_out vdd_pa vdd_bias 0 en_ref en_main en_aux unbalanced_pa_core

* -----------------------------------------------------------------------------
* Control
* -----------------------------------------------------------------------------
.control
set num_threads=1
save v(wake) v(ready) v(xdut.main_g) v(xdut.aux_g) v(xdut.vcas) v(xdut.vcas_aux)
+ v(src) v(rf_out)
tran 1n 1.63u 0 1n

let vg_main  = v(xdut.main_g)
let vg_aux   = v(xdut.aux_g)
let vcas     = v(xdut.vcas)
let vcas_aux = v(xdut.vcas_aux)
let out      = v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata burst.dat wake ready vg_main vg_aux vcas vcas_aux src out
.endc
.end
