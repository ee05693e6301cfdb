path.sp : each sub-PA path alone, with its match and choke
* =============================================================================
* path.sp : swing, choke drop, power and insertion phase of both paths
* =============================================================================

.include ../spice/unbalanced_pa.spice

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
* Each path sees the drive that its hybrid port gives it in the macro: the
* main 0.24 and the aux 0.67 of the available power at tt (hybrid bench).
.param freq       = 2.4e9
.param share_main = 0.24
.param share_aux  = 0.67
.param p0=-20 p1=-12 p2=-6  p3=-4  p4=-2  p5=0   p6=2   p7=4
.param p8=5   p9=6   p10=7  p11=8  p12=9  p13=10 p14=11 p15=12
.func  vpk(p) {sqrt(8*50*1e-3*pwr(10, p/10))}

* -----------------------------------------------------------------------------
* Force
* -----------------------------------------------------------------------------
Vpa       vdd_pa    0    {vdd}
Vbias     vdd_bias  0    {vdd_bias}
Venable   enable    0    {vdd_bias}
Rref      enable    en_ref   1k
Rmain     enable    en_main  1k
Raux      enable    en_aux   1k
Vamp      amp 0 pwl(0 0 1n {vpk(p0)}
+ 12n  {vpk(p0)}  12.5n {vpk(p1)}  24n  {vpk(p1)}  24.5n {vpk(p2)}
+ 36n  {vpk(p2)}  36.5n {vpk(p3)}  48n  {vpk(p3)}  48.5n {vpk(p4)}
+ 60n  {vpk(p4)}  60.5n {vpk(p5)}  72n  {vpk(p5)}  72.5n {vpk(p6)}
+ 84n  {vpk(p6)}  84.5n {vpk(p7)}  96n  {vpk(p7)}  96.5n {vpk(p8)}
+ 108n {vpk(p8)}  108.5n {vpk(p9)} 120n {vpk(p9)}  120.5n {vpk(p10)}
+ 132n {vpk(p10)} 132.5n {vpk(p11)} 144n {vpk(p11)} 144.5n {vpk(p12)}
+ 156n {vpk(p12)} 156.5n {vpk(p13)} 168n {vpk(p13)} 168.5n {vpk(p14)}
+ 180n {vpk(p14)} 180.5n {vpk(p15)} 192n {vpk(p15)})
Bmain     src_main 0 V = sqrt(share_main) * v(amp) * sin(2*pi*freq*time)
Baux      src_aux  0 V = sqrt(share_aux) * v(amp) * sin(2*pi*freq*time)
Rsrc_main src_main in_main 50
Rsrc_aux  src_aux  in_aux  50
Rld_main  out_main 0 50
Rld_aux   out_aux  0 50

* -----------------------------------------------------------------------------
* DUT
* -----------------------------------------------------------------------------
Xreference vdd_bias 0 en_ref iref beta_reference
Xbias      vdd_bias 0 en_main en_aux iref ibias_main vbias_main ithr_aux ishift_aux
+          vcas vcas_aux tracking_bias
Xmain_net  in_main main_g main_d out_main vdd_pa 0 main_match
Xmain      main_g main_dev ibias_main vbias_main vcas en_main vdd_bias 0 main_pa
Xaux_net   in_aux aux_g aux_d out_aux vdd_pa 0 aux_match
Xaux       aux_g aux_dev ithr_aux ishift_aux vcas_aux en_aux vdd_bias 0 aux_pa

Xstraps    main_g main_d aux_g aux_d 0 strap_estimates
Xroutes    0 in_main in_aux out_main out_aux 0 0 route_estimates
Xlines     iref ibias_main vbias_main ithr_aux ishift_aux vcas vcas_aux 0 bias_routes

* ammeters on the cascode drains
Vmain_drain main_dev main_d 0
Vaux_drain  aux_dev  aux_d  0

* -----------------------------------------------------------------------------
* Control
* -----------------------------------------------------------------------------
.control
set num_threads=1
save v(src_main) v(src_aux) v(out_main) v(out_aux) v(main_d) v(aux_d) v(vdd_pa)
+ v(main_g) v(aux_g) v(xmain.mid) v(xaux.mid) i(vmain_drain) i(vaux_drain) i(vpa)
tran 2p 192n 0 5p

let main_m  = v(xmain.mid)
let aux_m   = v(xaux.mid)
let main_id = i(vmain_drain)
let aux_id  = i(vaux_drain)
let vpa     = v(vdd_pa)
let ipa     = -i(vpa)
set wr_singlescale
set wr_vecnames
wrdata path.dat src_main out_main main_d main_id main_g main_m
+ src_aux out_aux aux_d aux_id aux_g aux_m vpa ipa
.endc
.end
