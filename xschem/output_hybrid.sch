v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_hybrid.sch : -7 dB lumped coupled-inductor hybrid} -720 -340 0 0 0.4 0.4 {}
T {p1 is the combined output. The main enters the through port p2,
the aux the coupled port p3, and the fourth port ends in 50 ohm.
Cm across each end balances electric against magnetic coupling.} -720 -290 0 0 0.25 0.25 {}
T {2.3 nH, k 0.74: coupling -7.2 dB at 2.4 GHz} -120 -150 0 0 0.2 0.2 {}
T {Cg 0.10 pF a node: 7 um square} 320 280 0 0 0.2 0.2 {}
T {Cm 0.35 pF an end: 13 um square} 300 -40 0 0 0.2 0.2 {}
T {Isolated-port load, 46.4 ohm at tt and 43.6 to 57.6 ohm
at the corners, centred on 50 ohm in reflection.
48 um wide for 24 mA rms. At +12 dBm it takes 17 mW,
19.2 mA rms at tt (model bench), 0.40 mA/um
of the 0.5 allowed.
Its 0.24 pF of poly to substrate is not modelled, so
take it out of C4 once the hybrid is extracted.} -610 -88 0 0 0.2 0.2 {}
T {Wire estimates at 0.1 fF per um of route to vss, a 1 to 2 um line of metal1
to metal3 over substrate (area and edge capacitance of met1 to met3 in the
kit's nominal standard-cell technology LEF). The lengths are those of a
plausible floor plan, not a drawn one: the coupled pair about 200 um across,
with each MIM and the load resistor beside the terminal it serves. The routes
to the neighbouring blocks are in route_estimates at the top level.} -720 380 0 0 0.2 0.2 {}
T {p1, 40 um} -670 635 0 0 0.2 0.2 {}
T {p2, 40 um} -510 635 0 0 0.2 0.2 {}
T {p3, 40 um} -350 635 0 0 0.2 0.2 {}
T {iso, 60 um} -190 635 0 0 0.2 0.2 {}
N -80 -20 -40 -20 {lab=p2}
N -80 -100 -80 -20 {lab=p2}
N 40 -20 80 -20 {lab=p1}
N 80 -100 80 -20 {lab=p1}
N -80 20 -40 20 {lab=iso}
N -80 20 -80 100 {lab=iso}
N 40 20 80 20 {lab=p3}
N 80 20 80 100 {lab=p3}
N -720 -100 -80 -100 {lab=p2}
N 80 -100 720 -100 {lab=p1}
N 80 100 520 100 {lab=p3}
N -440 100 -80 100 {lab=iso}
N -200 -100 -200 -30 {lab=p2}
N -200 30 -200 100 {lab=iso}
N 200 -100 200 -30 {lab=p1}
N 200 30 200 100 {lab=p3}
N -640 -100 -640 150 {lab=p2}
N -640 210 -640 260 {lab=vss}
N -440 100 -440 150 {lab=iso}
N -440 210 -440 260 {lab=vss}
N 400 100 400 150 {lab=p3}
N 400 210 400 260 {lab=vss}
N 640 -100 640 150 {lab=p1}
N 640 210 640 260 {lab=vss}
N -320 100 -320 150 {lab=iso}
N -320 210 -320 260 {lab=vss}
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
C {coupled_q10.sym} 0 0 0 1 {name=L1 l=2.3n k=0.74 spiceprefix=X}
C {iopin.sym} -720 -100 0 1 {name=p2 lab=p2 sim_pinnumber=2}
C {iopin.sym} 720 -100 0 0 {name=p1 lab=p1 sim_pinnumber=1}
C {iopin.sym} 520 100 0 0 {name=p3 lab=p3 sim_pinnumber=3}
C {lab_pin.sym} -440 100 0 0 {name=l1 sig_type=std_logic lab=iso}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=C6 W=13.0 L=13.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C5 W=13.0 L=13.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 180 0 0 {name=C2 W=7.0 L=7.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 180 0 0 {name=C4 W=7.0 L=7.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 180 0 0 {name=C3 W=7.0 L=7.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 180 0 0 {name=C1 W=7.0 L=7.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} -320 180 0 0 {name=R1 W=48 L=46.2 model=res_generic_po spiceprefix=X mult=1}
C {iopin.sym} -720 260 0 1 {name=p4 lab=vss sim_pinnumber=4}
C {code.sym} 560 -320 0 0 {name=s1 only_toplevel=false value=".include ../../spice/inductor_q10.spice"}
C {capa.sym} -640 560 0 0 {name=Cwire_p1 m=1 value=4f}
C {lab_pin.sym} -640 510 0 0 {name=l2 sig_type=std_logic lab=p1}
C {capa.sym} -480 560 0 0 {name=Cwire_p2 m=1 value=4f}
C {lab_pin.sym} -480 510 0 0 {name=l3 sig_type=std_logic lab=p2}
C {capa.sym} -320 560 0 0 {name=Cwire_p3 m=1 value=4f}
C {lab_pin.sym} -320 510 0 0 {name=l4 sig_type=std_logic lab=p3}
C {capa.sym} -160 560 0 0 {name=Cwire_iso m=1 value=6f}
C {lab_pin.sym} -160 510 0 0 {name=l5 sig_type=std_logic lab=iso}
C {lab_pin.sym} -160 620 0 1 {name=l6 sig_type=std_logic lab=vss}
