hybrid.sp : each hybrid alone, three-port S-parameters over the band
* =============================================================================
* hybrid.sp : through, coupled and lost power of both hybrids
* =============================================================================

.include ../spice/unbalanced_pa.spice

* -----------------------------------------------------------------------------
* Force
* -----------------------------------------------------------------------------
Vin1    in1    0    dc 0 ac 1 portnum 1 z0 50
Vin2    in2    0    dc 0 ac 1 portnum 2 z0 50
Vin3    in3    0    dc 0 ac 1 portnum 3 z0 50
Vout1   out1   0    dc 0 ac 1 portnum 4 z0 50
Vout2   out2   0    dc 0 ac 1 portnum 5 z0 50
Vout3   out3   0    dc 0 ac 1 portnum 6 z0 50

* -----------------------------------------------------------------------------
* DUT
* -----------------------------------------------------------------------------
Xinput  in1  in2  in3  0  input_hybrid
Xoutput out1 out2 out3 0  output_hybrid

* routes to the neighbouring blocks, as in the top level
Xroutes in1  in3  in2  out2 out3 out1 0 route_estimates

* -----------------------------------------------------------------------------
* Control
* -----------------------------------------------------------------------------
.control
set num_threads=1
sp lin 21 2.3g 2.5g

* input hybrid: p1 feeds the aux through p2 and the main through p3
let in_through   = mag(S_2_1)^2
let in_coupled   = mag(S_3_1)^2
let in_lost      = 1 - mag(S_1_1)^2 - in_through - in_coupled
let in_phase     = 180/pi*cph(S_2_1) - 180/pi*cph(S_3_1)
let in_through_min    = vecmin(in_through)
let in_coupled_min    = vecmin(in_coupled)
let in_coupled_max    = vecmax(in_coupled)
let in_loss_max_db    = -10*log10(1 - vecmax(in_lost))
let in_s11_max_db     = vecmax(db(S_1_1))
let in_isolation_db   = -vecmax(db(S_3_2))
let in_phase_min_deg  = vecmin(in_phase)
let in_phase_max_deg  = vecmax(in_phase)

* output hybrid: the main enters p5, the aux p6, both leave at p4
let out_through  = mag(S_4_5)^2
let out_coupled  = mag(S_4_6)^2
let out_lost     = 1 - mag(S_4_4)^2 - mag(S_5_4)^2 - mag(S_6_4)^2
let out_through_min   = vecmin(out_through)
let out_coupled_min   = vecmin(out_coupled)
let out_coupled_max   = vecmax(out_coupled)
let out_loss_max_db   = -10*log10(1 - vecmax(out_lost))
let out_s11_max_db    = vecmax(db(S_4_4))
let out_isolation_db  = -vecmax(db(S_6_5))

print in_through_min in_coupled_min in_coupled_max in_loss_max_db in_s11_max_db in_isolation_db in_phase_min_deg in_phase_max_deg
print out_through_min out_coupled_min out_coupled_max out_loss_max_db out_s11_max_db out_isolation_db
.endc
.end
