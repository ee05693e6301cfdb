loop.sp : loop gain of the main gate-bias loop, double injection
* =============================================================================
* loop.sp : phase margin of the follower loop that holds the main gate
* =============================================================================

.include ../spice/unbalanced_pa.spice

* -----------------------------------------------------------------------------
* Force
* -----------------------------------------------------------------------------
Vpa       vdd_pa    0    {vdd}
Vbias     vdd_bias  0    {vdd_bias}
Venable   enable    0    {vdd_bias}
Rref      enable    en_ref   1k
Rmain     enable    en_main  1k
Raux      enable    en_aux   1k
Rsrc_main in_main   0    50
Rld_main  out_main  0    50

* -----------------------------------------------------------------------------
* DUT
* -----------------------------------------------------------------------------
* The loop is broken where ibias_main leaves tracking_bias: Vinject in series
* and Iinject into the tracking_bias side, the side that feeds the follower.
Xreference vdd_bias 0 en_ref iref beta_reference
Xbias      vdd_bias 0 en_main en_aux iref bias_side vbias_main ithr_aux ishift_aux
+          vcas vcas_aux tracking_bias
Xmain_net  in_main main_g main_d out_main vdd_pa 0 main_match
Xmain      main_g main_d stack_side vbias_main vcas en_main vdd_bias 0 main_pa
Xstraps    main_g main_d 0 0 0 strap_estimates
Xlines     iref bias_side vbias_main ithr_aux ishift_aux vcas vcas_aux 0 bias_routes

Vinject   bias_side stack_side  dc 0 ac 1
Iinject   0         bias_side   dc 0 ac 0

* -----------------------------------------------------------------------------
* Control
* -----------------------------------------------------------------------------
* Middlebrook's general result from Tian's two runs: the voltage loop gain
* from the voltage injection, the current loop gain from the current one.
.control
set num_threads=1
save v(bias_side) v(stack_side) i(vinject)
ac dec 40 1k 10g
let v_forward = v(bias_side)
let v_return  = v(stack_side)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1k 10g
let i_return = i(vinject)

let t_voltage = -ac1.v_return/ac1.v_forward
let t_current = i_return/(1 - i_return)
let t_loop    = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let t_mag     = abs(t_loop)
let t_deg     = 180/pi*cph(t_loop)

let loop_gain_dc_db = 20*log10(t_mag[0])
if t_mag[0] < 10
  echo ERROR: the loop gain at 1 kHz is under 20 dB
  quit 1
end
if t_mag[length(t_mag)-1] > 1
  echo ERROR: the loop gain never falls below one
  quit 1
end

* first unity crossing, interpolated in log frequency
let above = t_mag ge 1
let k = 0
while above[k] > 0
  let k = k + 1
end
let f_low  = frequency[k-1]
let f_high = frequency[k]
let share  = log(t_mag[k-1])/(log(t_mag[k-1]) - log(t_mag[k]))
let loop_unity_mhz = real(exp(log(f_low) + share*(log(f_high) - log(f_low))))/1e6
let loop_phase_margin_deg = real(180 + t_deg[k-1] + share*(t_deg[k] - t_deg[k-1]))
let loop_gain_dc_db = real(loop_gain_dc_db)
print loop_gain_dc_db loop_unity_mhz loop_phase_margin_deg
.endc
.end
