main_quiescent.sp : drawn main sub-PA core biased by its replica loop
* =============================================================================
* main_quiescent.sp : drain current of the main core at its replica ratio
* =============================================================================

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
* tracking_bias feeds the replica 210 uA at tt; the drain sits at the supply
* as it does through the choke.
.param ibias = 210u

* -----------------------------------------------------------------------------
* Force
* -----------------------------------------------------------------------------
Vpa     vdd_pa    0      {vdd}
Vbias   vdd_bias  0      {vdd_bias}
Ibias   vdd_bias  ibias  {ibias}
Vdrain  vdd_pa    drain  0

* -----------------------------------------------------------------------------
* Gate-line loop
* -----------------------------------------------------------------------------
* The follower sets vbias so that the cascoded replica sinks the whole
* input current, which holds the replica's drain at the main's. The MIM on
* ibias sets the loop's dominant pole.
Xfollow  vdd_bias ibias vbias 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2
+        ad=1.45 as=2.9 pd=10.58 ps=21.16
Isink    vbias    0      20u
Xpole    ibias    0      sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* -----------------------------------------------------------------------------
* DUT
* -----------------------------------------------------------------------------
Xdut    gate drain ibias vbias vdd_bias vdd_bias vdd_bias 0 main_pa

* -----------------------------------------------------------------------------
* Control
* -----------------------------------------------------------------------------
.control
set num_threads=1
save i(vdrain)
tran 1n 300n 0 5n

* Mean over the last 100 ns on a uniform grid
linearize i(vdrain)
let tail = time ge 200n
let main_iq_ma = mean(i(vdrain)*tail)/mean(tail)*1e3
print main_iq_ma
.endc
.end
