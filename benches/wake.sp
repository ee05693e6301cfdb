wake.sp : bias wake-up of the whole analog core, no RF
* =============================================================================
* wake.sp : gate-bias settling and quiescent current after wake
* =============================================================================

.include ../spice/unbalanced_pa.spice

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
* Enables follow the sequencer: a two-flop synchroniser that may take three
* clock edges, then en_main 4 and en_aux 8 cycles after en_ref.
.param clock  = 31.25n
.param t_wake = 100n
.param t_ref  = {t_wake + 3*clock}
.param t_main = {t_ref + 4*clock}
.param t_aux  = {t_ref + 8*clock}
.param edge   = 1n

* -----------------------------------------------------------------------------
* Force
* -----------------------------------------------------------------------------
Vpa       vdd_pa    0    {vdd}
Vbias     vdd_bias  0    {vdd_bias}
Vwake     wake      0    pwl(0 0 {t_wake} 0 {t_wake+edge} {vdd_bias})
Vref      ref_drive 0    pwl(0 0 {t_ref} 0 {t_ref+edge} {vdd_bias})
Vmain     main_drive 0   pwl(0 0 {t_main} 0 {t_main+edge} {vdd_bias})
Vaux      aux_drive 0    pwl(0 0 {t_aux} 0 {t_aux+edge} {vdd_bias})
Rref      ref_drive  en_ref  1k
Rmain     main_drive en_main 1k
Raux      aux_drive  en_aux  1k
Rsource   rf_in     0    50
Rload     rf_out    0    50

* -----------------------------------------------------------------------------
* DUT
* -----------------------------------------------------------------------------
Xdut rf_in rf_out vdd_pa vdd_bias 0 en_ref en_main en_aux unbalanced_pa_core

* -----------------------------------------------------------------------------
* Control
* -----------------------------------------------------------------------------
.control
set num_threads=1
save v(wake) v(xdut.main_g) v(xdut.aux_g) v(xdut.vcas) v(xdut.vcas_aux) i(vpa) i(vbias)

* Saturation margin: Vds - Vdsat of every mirror output and pass device of
* the bias. Diodes are left out (saturated by construction), and so are the
* switches and the vcas_aux clamp's mirror M35, which sit in triode by design.
save @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vds]       @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xm10.msky130_fd_pr__pfet_01v8[vds]      @m.xdut.xbias.xm10.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xm11.msky130_fd_pr__nfet_01v8_lvt[vds]  @m.xdut.xbias.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xm12.msky130_fd_pr__nfet_01v8[vds]      @m.xdut.xbias.xm12.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xm14.msky130_fd_pr__pfet_01v8[vds]      @m.xdut.xbias.xm14.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xm16.msky130_fd_pr__pfet_01v8[vds]      @m.xdut.xbias.xm16.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xm17.msky130_fd_pr__nfet_01v8_lvt[vds]  @m.xdut.xbias.xm17.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xm18.msky130_fd_pr__nfet_01v8_lvt[vds]  @m.xdut.xbias.xm18.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xm22.msky130_fd_pr__pfet_01v8_lvt[vds]  @m.xdut.xbias.xm22.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xm25.msky130_fd_pr__nfet_01v8_lvt[vds]  @m.xdut.xbias.xm25.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xm29.msky130_fd_pr__pfet_01v8_lvt[vds]  @m.xdut.xbias.xm29.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xm33.msky130_fd_pr__nfet_01v8[vds]      @m.xdut.xbias.xm33.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xm45.msky130_fd_pr__nfet_01v8_lvt[vds]  @m.xdut.xbias.xm45.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xreference.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]  @m.xdut.xreference.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xreference.xm6.msky130_fd_pr__nfet_01v8[vds]      @m.xdut.xreference.xm6.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xreference.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]  @m.xdut.xreference.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* Aux replica: threshold current, the shift current returned into it and
* the shift current sunk from its shift node
save @m.xdut.xbias.xm14.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xm29.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xbias.xm25.msky130_fd_pr__nfet_01v8_lvt[id]

* Reference: its output and the start-up keeper's last device, which
* carries the whole start-up branch once the core runs
save @m.xdut.xreference.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xreference.xm10.msky130_fd_pr__pfet_01v8[id]

tran 0.5n 2u 0 2n

let vg_main = v(xdut.main_g)
let vg_aux  = v(xdut.aux_g)
let vcas    = v(xdut.vcas)
let vcas_aux = v(xdut.vcas_aux)
let ipa     = -i(vpa)
let ibias   = -i(vbias)

let margin_bias_m7  = abs(@m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vds])      - abs(@m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m10 = abs(@m.xdut.xbias.xm10.msky130_fd_pr__pfet_01v8[vds])     - abs(@m.xdut.xbias.xm10.msky130_fd_pr__pfet_01v8[vdsat])
let margin_bias_m11 = abs(@m.xdut.xbias.xm11.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_bias_m12 = abs(@m.xdut.xbias.xm12.msky130_fd_pr__nfet_01v8[vds])     - abs(@m.xdut.xbias.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m14 = abs(@m.xdut.xbias.xm14.msky130_fd_pr__pfet_01v8[vds])     - abs(@m.xdut.xbias.xm14.msky130_fd_pr__pfet_01v8[vdsat])
let margin_bias_m16 = abs(@m.xdut.xbias.xm16.msky130_fd_pr__pfet_01v8[vds])     - abs(@m.xdut.xbias.xm16.msky130_fd_pr__pfet_01v8[vdsat])
let margin_bias_m17 = abs(@m.xdut.xbias.xm17.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xm17.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_bias_m18 = abs(@m.xdut.xbias.xm18.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xm18.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_bias_m22 = abs(@m.xdut.xbias.xm22.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xm22.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_bias_m25 = abs(@m.xdut.xbias.xm25.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xm25.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_bias_m29 = abs(@m.xdut.xbias.xm29.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xm29.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_bias_m33 = abs(@m.xdut.xbias.xm33.msky130_fd_pr__nfet_01v8[vds])     - abs(@m.xdut.xbias.xm33.msky130_fd_pr__nfet_01v8[vdsat])
let margin_bias_m45 = abs(@m.xdut.xbias.xm45.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xm45.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_reference_m4 = abs(@m.xdut.xreference.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreference.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_reference_m6 = abs(@m.xdut.xreference.xm6.msky130_fd_pr__nfet_01v8[vds])     - abs(@m.xdut.xreference.xm6.msky130_fd_pr__nfet_01v8[vdsat])
let margin_reference_m7 = abs(@m.xdut.xreference.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreference.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])

let i_threshold = abs(@m.xdut.xbias.xm14.msky130_fd_pr__pfet_01v8[id])
let i_return    = abs(@m.xdut.xbias.xm29.msky130_fd_pr__pfet_01v8_lvt[id])
let i_sink      = abs(@m.xdut.xbias.xm25.msky130_fd_pr__nfet_01v8_lvt[id])
let i_reference = abs(@m.xdut.xreference.xm7.msky130_fd_pr__pfet_01v8_lvt[id])
let i_keeper    = abs(@m.xdut.xreference.xm10.msky130_fd_pr__pfet_01v8[id])

set wr_singlescale
set wr_vecnames
wrdata wake.dat wake vg_main vg_aux vcas vcas_aux ipa ibias
+ margin_bias_m7 margin_bias_m10 margin_bias_m11 margin_bias_m12 margin_bias_m14
+ margin_bias_m16 margin_bias_m17 margin_bias_m18 margin_bias_m22 margin_bias_m25
+ margin_bias_m29 margin_bias_m33 margin_bias_m45 margin_reference_m4
+ margin_reference_m6 margin_reference_m7 i_threshold i_return i_sink
+ i_reference i_keeper
.endc
.end
