v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_hybrid.sch : -6 dB lumped coupled-inductor hybrid} -400 -320 0 0 0.4 0.4 {}
T {p1 is the RF input. The through port p2 drives the aux and the
coupled port p3 the main, and the fourth port ends in 50 ohm.
Cm across each end balances electric against magnetic coupling.} -400 -280 0 0 0.25 0.25 {}
C {iopin.sym} -380 -160 0 0 {name=p1 lab=p1 sim_pinnumber=1}
C {iopin.sym} -380 -120 0 0 {name=p2 lab=p2 sim_pinnumber=2}
C {iopin.sym} -380 -80 0 0 {name=p3 lab=p3 sim_pinnumber=3}
C {iopin.sym} -380 -40 0 0 {name=p4 lab=vss sim_pinnumber=4}
C {coupled_q10.sym} 0 -100 0 0 {name=L1 l=2.65n k=0.74 spiceprefix=X}
C {lab_pin.sym} -40 -120 0 0 {name=l1 lab=p1}
C {lab_pin.sym} 40 -120 0 1 {name=l2 lab=p2}
C {lab_pin.sym} -40 -80 0 0 {name=l3 lab=p3}
C {lab_pin.sym} 40 -80 0 1 {name=l4 lab=iso}
T {2.65 nH, k 0.74: coupled share 0.24 at 2.4 GHz,
0.32 dB loss at Q 10} -60 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 60 0 0 {name=C1 W=9.0 L=9.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -200 30 0 0 {name=l5 lab=p1}
C {lab_pin.sym} -200 90 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 60 0 0 {name=C2 W=9.0 L=9.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -120 30 0 0 {name=l7 lab=p2}
C {lab_pin.sym} -120 90 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 60 0 0 {name=C3 W=9.0 L=9.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -40 30 0 0 {name=l9 lab=p3}
C {lab_pin.sym} -40 90 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 60 0 0 {name=C4 W=9.0 L=9.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 40 30 0 0 {name=l11 lab=iso}
C {lab_pin.sym} 40 90 0 0 {name=l12 lab=vss}
T {Cg 0.167 pF a node, 9.0 um square,
matches the ports with L1} -200 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 60 0 0 {name=C5 W=14.4 L=14.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 140 30 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 140 90 0 0 {name=l14 lab=p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 60 0 0 {name=C6 W=14.4 L=14.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=p2}
C {lab_pin.sym} 220 90 0 0 {name=l16 lab=iso}
T {Cm 0.423 pF an end, 14.4 um square,
nulls the isolated port with k 0.74} 140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 320 60 0 0 {name=R1 W=14 L=13.45 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 30 0 0 {name=l17 lab=iso}
C {lab_pin.sym} 320 90 0 0 {name=l18 lab=vss}
T {Isolated-port load, 46.5 ohm at tt and 43.6 to 57.7 ohm
at the corners, centred on 50 ohm in reflection.
14 um wide for 6.7 mA rms at +12 dBm (sub-PA input
reflections at their worst phase), 0.48 mA/um
of the 0.5 allowed, 2.1 mW} 320 110 0 0 0.2 0.2 {}
C {code.sym} 420 -160 0 0 {name=s1 only_toplevel=false value=".include ../../spice/inductor_q10.spice"}
T {Wire estimates at 0.1 fF per um of route to vss, a 1 to 2 um line of metal1
to metal3 over substrate (area and edge capacitance of met1 to met3 in the
kit's nominal standard-cell technology LEF). The lengths are those of a
plausible floor plan, not a drawn one: the coupled pair about 200 um across,
with each MIM and the load resistor beside the terminal it serves. The routes
to the neighbouring blocks are in route_estimates at the top level.} -400 250 0 0 0.2 0.2 {}
C {capa.sym} -360 400 0 0 {name=Cwire_p1 m=1 value=4f}
C {lab_pin.sym} -360 370 0 0 {name=lwire_p1_p lab=p1}
C {lab_pin.sym} -360 430 0 0 {name=lwire_p1_m lab=vss}
T {p1, 40 um} -390 445 0 0 0.2 0.2 {}
C {capa.sym} -240 400 0 0 {name=Cwire_p2 m=1 value=4f}
C {lab_pin.sym} -240 370 0 0 {name=lwire_p2_p lab=p2}
C {lab_pin.sym} -240 430 0 0 {name=lwire_p2_m lab=vss}
T {p2, 40 um} -270 445 0 0 0.2 0.2 {}
C {capa.sym} -120 400 0 0 {name=Cwire_p3 m=1 value=4f}
C {lab_pin.sym} -120 370 0 0 {name=lwire_p3_p lab=p3}
C {lab_pin.sym} -120 430 0 0 {name=lwire_p3_m lab=vss}
T {p3, 40 um} -150 445 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cwire_iso m=1 value=5f}
C {lab_pin.sym} 0 370 0 0 {name=lwire_iso_p lab=iso}
C {lab_pin.sym} 0 430 0 0 {name=lwire_iso_m lab=vss}
T {iso, 50 um} -30 445 0 0 0.2 0.2 {}
