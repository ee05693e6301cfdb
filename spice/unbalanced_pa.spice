* =============================================================================
* unbalanced_pa.spice : top level of the unbalanced PA macro
* =============================================================================

* -----------------------------------------------------------------------------
* Undrawn straps
* -----------------------------------------------------------------------------
* Wire estimates of the straps between the matches and the drawn sub-PAs,
* whose own wiring comes with their extracted netlists.

.subckt strap_estimates main_g main_d aux_g aux_d vss
Cmain_g  main_g  vss  60f
Cmain_d  main_d  vss  80f
Caux_g   aux_g   vss  150f
Caux_d   aux_d   vss  200f
.ends strap_estimates

* -----------------------------------------------------------------------------
* Routes between blocks
* -----------------------------------------------------------------------------
* Wire estimates of the routes from rf_in to the input hybrid, from its ports
* to the matches, from the matches to the output hybrid and from there to
* rf_out. Each carries 0.1 fF per um, a 1 to 2 um line of metal1 to metal3
* over substrate (area and edge capacitance of met1 to met3 in the kit's
* nominal standard-cell technology LEF). The lengths come from a plausible
* floor plan with the main row above the aux row, not from a drawing: 100 um
* to each macro port, 200 um for the aux input and the main output, and
* 300 um for the main input and the aux output. These two run round a hybrid,
* because its coupled port sits beside p1 on the side that faces the macro pin.

.subckt route_estimates rf_in main_in aux_in main_out aux_out rf_out vss
Crf_in     rf_in     vss  10f
Cmain_in   main_in   vss  30f
Caux_in    aux_in    vss  20f
Cmain_out  main_out  vss  20f
Caux_out   aux_out   vss  30f
Crf_out    rf_out    vss  10f
.ends route_estimates

* -----------------------------------------------------------------------------
* Bias lines between blocks
* -----------------------------------------------------------------------------
* Wire estimates of the bias lines from tracking_bias to the sub-PAs and of
* iref from the reference, at 0.1 fF per um as above. The bias block sits
* beside the main row: 300 um to main_pa, 400 um to aux_pa and 100 um from the
* reference.

.subckt bias_routes iref ibias_main vbias_main ithr_aux ishift_aux vcas vcas_aux vss
Ciref        iref        vss  10f
Cibias_main  ibias_main  vss  30f
Cvbias_main  vbias_main  vss  30f
Cithr_aux    ithr_aux    vss  40f
Cishift_aux  ishift_aux  vss  40f
Cvcas        vcas        vss  30f
Cvcas_aux    vcas_aux    vss  40f
.ends bias_routes

* -----------------------------------------------------------------------------
* Analog core: bias, hybrids, matches and both sub-PAs
* -----------------------------------------------------------------------------
* The main takes the input hybrid's coupled port and the output hybrid's
* through port, the aux the other two, so both paths hold one coupled and one
* through section and add in phase at rf_out. The main runs in deep class AB
* for its small-signal gain, with a PTAT replica current that holds its gm
* over the corners, the aux in class C, and each cascode has its own gate
* line (vcas, vcas_aux).

.subckt unbalanced_pa_core rf_in rf_out vdd_pa vdd_bias vss en_ref en_main en_aux
Xreference  vdd_bias vss en_ref iref                         beta_reference
Xbias       vdd_bias vss en_main en_aux iref ibias_main vbias_main
+           ithr_aux ishift_aux vcas vcas_aux                tracking_bias
Xsplit      rf_in aux_in main_in vss                         input_hybrid
Xmain_net   main_in main_g main_d main_out vdd_pa vss        main_match
Xmain       main_g main_d ibias_main vbias_main vcas en_main
+           vdd_bias vss                                     main_pa
Xaux_net    aux_in aux_g aux_d aux_out vdd_pa vss            aux_match
Xaux        aux_g aux_d ithr_aux ishift_aux vcas_aux en_aux
+           vdd_bias vss                                     aux_pa
Xcombine    rf_out main_out aux_out vss                      output_hybrid
Xstraps     main_g main_d aux_g aux_d vss                    strap_estimates
Xroutes     rf_in main_in aux_in main_out aux_out rf_out vss route_estimates
Xlines      iref ibias_main vbias_main ithr_aux ishift_aux vcas vcas_aux vss
+                                                            bias_routes
.ends unbalanced_pa_core

* -----------------------------------------------------------------------------
* Whole macro: core under the gate-level wake-up sequencer
* -----------------------------------------------------------------------------

.subckt unbalanced_pa rf_in rf_out vdd_pa vdd_bias vss clk rst_n wake ready
Xsequencer  clk rst_n wake en_ref en_main en_aux ready vdd_bias vss wake_sequencer
Xcore       rf_in rf_out vdd_pa vdd_bias vss en_ref en_main en_aux unbalanced_pa_core
.ends unbalanced_pa
