v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_hybrid.sch : -6 dB lumped coupled-inductor hybrid} -720 -340 0 0 0.4 0.4 {}
T {p1 is the RF input. The through port p2 drives the aux and the
coupled port p3 the main, and the fourth port ends in 50 ohm.
Cm across each end balances electric against magnetic coupling.} -720 -290 0 0 0.25 0.25 {}
T {2.65 nH, k 0.74: coupled share 0.24 at 2.4 GHz,
0.32 dB loss at Q 10} -140 -170 0 0 0.2 0.2 {}
T {Cg 0.167 pF a node, 9.0 um square,
matches the ports with L1} -420 280 0 0 0.2 0.2 {}
T {Cm 0.423 pF an end, 14.4 um square,
nulls the isolated port with k 0.74} -560 -40 0 0 0.2 0.2 {}
T {Isolated-port load, 46.5 ohm at tt and 43.6 to 57.7 ohm
at the corners, centred on 50 ohm in reflection.
14 um wide for 6.7 mA rms at +12 dBm (sub-PA input
reflections at their worst phase), 0.48 mA/um
of the 0.5 allowed, 2.1 mW} 280 -70 0 0 0.2 0.2 {}
T {Wire estimates at 0.1 fF per um of route to vss, a 1 to 2 um line of metal1
to metal3 over substrate (area and edge capacitance of met1 to met3 in the
kit's nominal standard-cell technology LEF). The lengths are those of a
plausible floor plan, not a drawn one: the coupled pair about 200 um across,
with each MIM and the load resistor beside the terminal it serves. The routes
to the neighbouring blocks are in route_estimates at the top level.} -720 380 0 0 0.2 0.2 {}
T {p1, 40 um} -670 635 0 0 0.2 0.2 {}
T {p2, 40 um} -510 635 0 0 0.2 0.2 {}
T {p3, 40 um} -350 635 0 0 0.2 0.2 {}
T {iso, 50 um} -190 635 0 0 0.2 0.2 {}
N -80 -20 -40 -20 {lab=p1}
N -80 -100 -80 -20 {lab=p1}
N 40 -20 80 -20 {lab=p2}
N 80 -100 80 -20 {lab=p2}
N -80 20 -40 20 {lab=p3}
N -80 20 -80 100 {lab=p3}
N 40 20 80 20 {lab=iso}
N 80 20 80 100 {lab=iso}
N -720 -100 -80 -100 {lab=p1}
N -520 100 -80 100 {lab=p3}
N 80 -100 720 -100 {lab=p2}
N 80 100 440 100 {lab=iso}
N -200 -100 -200 -30 {lab=p1}
N -200 30 -200 100 {lab=p3}
N 200 -100 200 -30 {lab=p2}
N 200 30 200 100 {lab=iso}
N -640 -100 -640 150 {lab=p1}
N -640 210 -640 260 {lab=vss}
N -400 100 -400 150 {lab=p3}
N -400 210 -400 260 {lab=vss}
N 320 100 320 150 {lab=iso}
N 320 210 320 260 {lab=vss}
N 640 -100 640 150 {lab=p2}
N 640 210 640 260 {lab=vss}
N 440 100 440 150 {lab=iso}
N 440 210 440 260 {lab=vss}
N -720 260 640 260 {lab=vss}
N -640 510 -640 530 {lab=p1}
N -640 590 -640 620 {lab=vss}
N -480 510 -480 530 {lab=p2}
N -480 590 -480 620 {lab=vss}
N -320 510 -320 530 {lab=p3}
N -320 590 -320 620 {lab=vss}
N -160 510 -160 530 {lab=iso}
N -160 590 -160 620 {lab=vss}
N -640 620 -160 620 {lab=vss}
C {coupled_q10.sym} 0 0 0 0 {name=L1 l=2.65n k=0.74 spiceprefix=X}
C {iopin.sym} -720 -100 0 1 {name=p1 lab=p1 sim_pinnumber=1}
C {iopin.sym} -520 100 0 1 {name=p3 lab=p3 sim_pinnumber=3}
C {iopin.sym} 720 -100 0 0 {name=p2 lab=p2 sim_pinnumber=2}
C {lab_pin.sym} 440 100 0 1 {name=l1 sig_type=std_logic lab=iso}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=C5 W=14.4 L=14.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C6 W=14.4 L=14.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 180 0 0 {name=C1 W=9.0 L=9.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 180 0 0 {name=C3 W=9.0 L=9.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 180 0 0 {name=C4 W=9.0 L=9.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 180 0 0 {name=C2 W=9.0 L=9.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 440 180 0 0 {name=R1 W=14 L=13.45 model=res_generic_po spiceprefix=X mult=1}
C {iopin.sym} -720 260 0 1 {name=p4 lab=vss sim_pinnumber=4}
C {code.sym} 560 -320 0 0 {name=s1 only_toplevel=false value=".include ../../spice/inductor_q10.spice"}
C {capa.sym} -640 560 0 0 {name=Cwire_p1 m=1 value=4f}
C {lab_pin.sym} -640 510 0 0 {name=l2 sig_type=std_logic lab=p1}
C {capa.sym} -480 560 0 0 {name=Cwire_p2 m=1 value=4f}
C {lab_pin.sym} -480 510 0 0 {name=l3 sig_type=std_logic lab=p2}
C {capa.sym} -320 560 0 0 {name=Cwire_p3 m=1 value=4f}
C {lab_pin.sym} -320 510 0 0 {name=l4 sig_type=std_logic lab=p3}
C {capa.sym} -160 560 0 0 {name=Cwire_iso m=1 value=5f}
C {lab_pin.sym} -160 510 0 0 {name=l5 sig_type=std_logic lab=iso}
C {lab_pin.sym} -160 620 0 1 {name=l6 sig_type=std_logic lab=vss}
