model_hybrids.sp : both hybrids at the carrier, for the behavioural model
* =============================================================================
* model_hybrids.sp : hybrid waves at 2.4 GHz for the behavioural model
* =============================================================================

.include ../spice/unbalanced_pa.spice

* -----------------------------------------------------------------------------
* Force
* -----------------------------------------------------------------------------
* Each source launches a 1 V wave into its 50 ohm port, and every other port
* ends in 50 ohm, with the ports wired as in the top level.
Vsplit     split_src    0  dc 0 ac 2
Rsplit     split_src    split_in     50
Rsplit_aux split_aux    0  50
Rsplit_mn  split_main   0  50

Vmain      main_src     0  dc 0 ac 2
Rmain      main_src     main_main    50
Rmain_out  main_out     0  50
Rmain_aux  main_aux     0  50

Vaux       aux_src      0  dc 0 ac 2
Raux       aux_src      aux_aux      50
Raux_out   aux_out      0  50
Raux_main  aux_main     0  50

* -----------------------------------------------------------------------------
* DUT
* -----------------------------------------------------------------------------
Xsplit        split_in split_aux split_main 0  input_hybrid
Xcombine_main main_out main_main main_aux   0  output_hybrid
Xcombine_aux  aux_out  aux_main  aux_aux    0  output_hybrid

* Routes to the neighbouring blocks, as in the top level. Each copy takes only
* the routes at its own hybrid's ports, and the others are shorted to ground.
Xroutes_split split_in split_main split_aux 0 0 0 0        route_estimates
Xroutes_main  0 0 0 main_main main_aux main_out 0          route_estimates
Xroutes_aux   0 0 0 aux_main  aux_aux  aux_out  0          route_estimates

* -----------------------------------------------------------------------------
* Control
* -----------------------------------------------------------------------------
.control
set num_threads=1
op
let r_iso = @r.xcombine_main.xr1.rsky130_fd_pr__res_generic_po[resistance]
print r_iso

ac lin 1 2.4g 2.4g
let main_iso = v(xcombine_main.iso)
let aux_iso  = v(xcombine_aux.iso)
set wr_singlescale
set wr_vecnames
wrdata model_hybrids.dat split_in split_main split_aux main_main main_out main_iso
+ aux_aux aux_out aux_iso
.endc
.end
