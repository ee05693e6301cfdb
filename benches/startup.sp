startup.sp : reference start-up after an enable edge and a slow supply ramp
* =============================================================================
* startup.sp : beta_reference start-up into its real next stage
* =============================================================================

* Two copies run in one transient. The edge copy holds vdd_bias and raises en
* at 0.5 us. The ramp copy ties en high and ramps vdd_bias from 0.5 to 10.5 us.

.include ../spice/unbalanced_pa.spice

.param t_edge = 0.5u
.param t_ramp = 10u

* -----------------------------------------------------------------------------
* Sub-PA load
* -----------------------------------------------------------------------------
* The reference's real next stage: tracking_bias with both sub-PAs, their
* matches and 50 ohm ports, with no RF.
.subckt reference_load vdd_pa vdd_bias vss en_main en_aux iref
Xbias      vdd_bias vss en_main en_aux iref ibias_main vbias_main ithr_aux
+          ishift_aux vcas vcas_aux tracking_bias
Xmain_net  main_in main_g main_d main_out vdd_pa vss main_match
Xmain      main_g main_d ibias_main vbias_main vcas en_main vdd_bias vss main_pa
Xaux_net   aux_in aux_g aux_d aux_out vdd_pa vss aux_match
Xaux       aux_g aux_d ithr_aux ishift_aux vcas_aux en_aux vdd_bias vss aux_pa
Rmain_in   main_in  vss 50
Rmain_out  main_out vss 50
Raux_in    aux_in   vss 50
Raux_out   aux_out  vss 50
Xlines     iref ibias_main vbias_main ithr_aux ishift_aux vcas vcas_aux vss bias_routes
.ends reference_load

* -----------------------------------------------------------------------------
* Edge copy
* -----------------------------------------------------------------------------
Vsupply_edge   supply_edge  0            dc {vdd}
Rsupply_edge   supply_edge  pa_edge      1
Vbias_edge     bias_src_edge 0           dc {vdd_bias}
Rbias_edge     bias_src_edge bias_edge   1
Venable_edge   enable_src   0            pulse(0 {vdd_bias} {t_edge} 1n 1n 1 2)
Renable_edge   enable_src   en_edge      1k
Rmain_edge     bias_edge    main_edge    1k
Raux_edge      bias_edge    aux_edge     1k

Xreference_edge  bias_edge 0 en_edge ref_edge  beta_reference
* ammeter on the reference output
Vprobe_edge      ref_edge   iref_edge  0
Xload_edge       pa_edge bias_edge 0 main_edge aux_edge iref_edge  reference_load

* -----------------------------------------------------------------------------
* Ramp copy
* -----------------------------------------------------------------------------
Vsupply_ramp   supply_ramp  0            dc {vdd}
Rsupply_ramp   supply_ramp  pa_ramp      1
Vbias_ramp     bias_src_ramp 0           pwl(0 0 {t_edge} 0 {t_edge+t_ramp} {vdd_bias})
Rbias_ramp     bias_src_ramp bias_ramp   1
Renable_ramp   bias_ramp    en_ramp      1k
Rmain_ramp     bias_ramp    main_ramp    1k
Raux_ramp      bias_ramp    aux_ramp     1k

Xreference_ramp  bias_ramp 0 en_ramp ref_ramp  beta_reference
Vprobe_ramp      ref_ramp   iref_ramp  0
Xload_ramp       pa_ramp bias_ramp 0 main_ramp aux_ramp iref_ramp  reference_load

* -----------------------------------------------------------------------------
* Control
* -----------------------------------------------------------------------------
* The default reltol lets the ammeter currents wander by about 1 %.
.option reltol=1e-4

.control
set num_threads=1
save v(en_edge) v(bias_edge) i(vprobe_edge) i(vprobe_ramp)
+ v(xload_edge.vbias_main) v(xload_ramp.vbias_main)
tran 0.5n 12u 0 1n

let edge_ua  = i(vprobe_edge)*1e6
let ramp_ua  = i(vprobe_ramp)*1e6
* Control lines cannot read .param values, so the ramp end and the settled
* window are written out here.
let ramp_end = 10.5u

* Vector arithmetic in place of meas, so that no stale value can survive.
let en_high    = v(en_edge) gt 0.5*vecmax(v(bias_edge))
let edge_50    = vecmin(time*en_high + 1*(1 - en_high))
let tail       = time ge 11.5u
let edge_final = mean(edge_ua*tail)/mean(tail)
let ramp_final = mean(ramp_ua*tail)/mean(tail)

if edge_50 > 0.5
  echo ERROR: the enable edge was not found
  quit 1
end
if edge_final < 1
  echo ERROR: the edge copy did not start
  quit 1
end
if ramp_final < 1
  echo ERROR: the ramp copy did not start
  quit 1
end

* settling: the last time the current lies outside 5 % of its final value
let edge_outside = abs(edge_ua - edge_final) gt 0.05*edge_final
let ramp_outside = abs(ramp_ua - ramp_final) gt 0.05*ramp_final
let edge_last    = vecmax(time*edge_outside)
let ramp_last    = vecmax(time*ramp_outside)

let ref_start_edge_ns = (edge_last - edge_50)*1e9
let ref_start_ramp_ns = (ramp_last - ramp_end)*1e9
if ref_start_ramp_ns < 0
  let ref_start_ramp_ns = 0
end
let ref_start_ns = ref_start_edge_ns
if ref_start_ramp_ns > ref_start_edge_ns
  let ref_start_ns = ref_start_ramp_ns
end
let iref_edge_ua = edge_final
let iref_ramp_ua = ramp_final

* main gate loop: the last time its gate line lies outside 1 % of final
let gate_edge  = v(xload_edge.vbias_main)
let gate_ramp  = v(xload_ramp.vbias_main)
let gate_edge_final = mean(gate_edge*tail)/mean(tail)
let gate_ramp_final = mean(gate_ramp*tail)/mean(tail)
if gate_edge_final < 0.3
  echo ERROR: the main gate loop of the edge copy did not start
  quit 1
end
if gate_ramp_final < 0.3
  echo ERROR: the main gate loop of the ramp copy did not start
  quit 1
end
let gate_edge_last = vecmax(time*(abs(gate_edge - gate_edge_final) gt 0.01*gate_edge_final))
let gate_ramp_last = vecmax(time*(abs(gate_ramp - gate_ramp_final) gt 0.01*gate_ramp_final))
let loop_start_edge_ns = (gate_edge_last - edge_50)*1e9
let loop_start_ramp_ns = (gate_ramp_last - ramp_end)*1e9
if loop_start_ramp_ns < 0
  let loop_start_ramp_ns = 0
end
let loop_start_ns = loop_start_edge_ns
if loop_start_ramp_ns > loop_start_edge_ns
  let loop_start_ns = loop_start_ramp_ns
end

print ref_start_edge_ns ref_start_ramp_ns ref_start_ns iref_edge_ua iref_ramp_ua
print loop_start_edge_ns loop_start_ramp_ns loop_start_ns gate_edge_final gate_ramp_final
.endc
.end
