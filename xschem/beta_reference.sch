v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta_reference.sch : beta-multiplier current reference with start-up} -1440 -460 0 0 0.4 0.4 {}
T {M5 and M6 run in weak inversion, so the core's voltage is n Vt ln 8
and iref is PTAT. The start-up pulls pgate down into ngate while
ngate sits near vss. Once the core conducts, M11 takes kick low and
M12 turns off, leaving the keeper's 1 to 24 nA as the only extra load.} -1440 -410 0 0 0.25 0.25 {}
T {enable inverter, minimum size} -1285 -112 0 0 0.2 0.2 {}
T {enable inverter, minimum size} -1285 108 0 0 0.2 0.2 {}
T {holds kick high in sleep} -1085 -62 0 0 0.2 0.2 {}
T {130 fF: carries kick
up with the supply} -865 -112 0 0 0.2 0.2 {}
T {takes kick low once
the core runs} -810 108 0 0 0.2 0.2 {}
T {start-up injector,
L 0.5 um limits the kick} -665 20 0 0 0.2 0.2 {}
T {sleep pull-down, minimum size} -485 108 0 0 0.2 0.2 {}
T {lvt leaves headroom at 1.62 V,
L 2 um for supply rejection} -5 -112 0 0 0.2 0.2 {}
T {matches M3} -315 -112 0 1 0.2 0.2 {}
T {unit device, weak inversion
at 0.13 uA/um} -250 108 0 0 0.2 0.2 {}
T {eight units (K = 8)} -5 108 0 0 0.2 0.2 {}
T {7.2 kohm, 10.6 uA at tt: n-diffusion
spreads 7 % over the corners where poly
spreads 14 %, so iref is PTAT over a
near-fixed resistance (8.7 to 12.8 uA)} 20 150 0 0 0.2 0.2 {}
T {sleep pull-up,
minimum size} 215 -112 0 0 0.2 0.2 {}
T {output, 1:1 with M3} 415 -112 0 0 0.2 0.2 {}
T {Wire estimates: 0.1 fF per um of route, a 1 um line of metal1 to
metal3 over substrate (92 to 107 aF/um from the area and edge
capacitances of the kit's technology LEF). Lengths come from a floor
plan of about 120 by 60 um, not a drawn one.} -1440 360 0 0 0.25 0.25 {}
T {en_b, 40 um} -1410 635 0 0 0.2 0.2 {}
T {pgate, 60 um} -1230 635 0 0 0.2 0.2 {}
T {ngate, 60 um} -1050 635 0 0 0.2 0.2 {}
T {degen, 30 um} -870 635 0 0 0.2 0.2 {}
T {kick, 20 um} -690 635 0 0 0.2 0.2 {}
T {iref_out, 20 um} -510 635 0 0 0.2 0.2 {}
N -1300 -240 -1300 -170 {lab=vdd_bias}
N -1300 -140 -1290 -140 {lab=vdd_bias}
N -1290 -170 -1290 -140 {lab=vdd_bias}
N -1300 -170 -1290 -170 {lab=vdd_bias}
N -1300 110 -1300 240 {lab=vss}
N -1300 80 -1290 80 {lab=vss}
N -1290 80 -1290 110 {lab=vss}
N -1300 110 -1290 110 {lab=vss}
N -1360 -140 -1340 -140 {lab=en}
N -1360 -140 -1360 80 {lab=en}
N -1360 80 -1340 80 {lab=en}
N -1460 -30 -1360 -30 {lab=en}
N -1300 -110 -1300 50 {lab=en_b}
N -1300 -30 -1240 -30 {lab=en_b}
N -880 110 -880 240 {lab=vss}
N -890 80 -880 80 {lab=vss}
N -890 80 -890 110 {lab=vss}
N -890 110 -880 110 {lab=vss}
N -1100 -60 -880 -60 {lab=kick}
N -880 -30 -720 -30 {lab=kick}
N -680 -80 -680 -60 {lab=pgate}
N -680 -30 -630 -30 {lab=vss}
N -500 110 -500 240 {lab=vss}
N -500 80 -490 80 {lab=vss}
N -490 80 -490 110 {lab=vss}
N -500 110 -490 110 {lab=vss}
N -560 80 -540 80 {lab=en_b}
N -300 -240 -300 -170 {lab=vdd_bias}
N -310 -140 -300 -140 {lab=vdd_bias}
N -310 -170 -310 -140 {lab=vdd_bias}
N -310 -170 -300 -170 {lab=vdd_bias}
N -300 110 -300 240 {lab=vss}
N -310 80 -300 80 {lab=vss}
N -310 80 -310 110 {lab=vss}
N -310 110 -300 110 {lab=vss}
N -20 -240 -20 -170 {lab=vdd_bias}
N -20 -140 -10 -140 {lab=vdd_bias}
N -10 -170 -10 -140 {lab=vdd_bias}
N -20 -170 -10 -170 {lab=vdd_bias}
N -260 -140 -60 -140 {lab=pgate}
N -260 80 -60 80 {lab=ngate}
N -300 -110 -300 50 {lab=ngate}
N -20 -110 -20 50 {lab=pgate}
N -300 0 -200 0 {lab=ngate}
N -200 0 -200 80 {lab=ngate}
N -80 -60 -20 -60 {lab=pgate}
N -80 -140 -80 -60 {lab=pgate}
N -500 0 -300 0 {lab=ngate}
N -500 0 -500 50 {lab=ngate}
C {lab_pin.sym} -820 0 0 1 {name=l350 sig_type=std_logic lab=ngate}
N -820 0 -820 80 {lab=ngate}
N -840 80 -820 80 {lab=ngate}
N -20 110 -20 150 {lab=degen}
N -20 210 -20 240 {lab=vss}
N -20 80 -10 80 {lab=vss}
N -10 80 -10 180 {lab=vss}
N -10 180 0 180 {lab=vss}
N 0 180 0 240 {lab=vss}
N 200 -240 200 -170 {lab=vdd_bias}
N 200 -140 210 -140 {lab=vdd_bias}
N 210 -170 210 -140 {lab=vdd_bias}
N 200 -170 210 -170 {lab=vdd_bias}
N 140 -140 160 -140 {lab=en}
N 200 -110 200 -60 {lab=pgate}
N 400 -240 400 -170 {lab=vdd_bias}
N 400 -140 410 -140 {lab=vdd_bias}
N 410 -170 410 -140 {lab=vdd_bias}
N 400 -170 410 -170 {lab=vdd_bias}
N -20 -60 340 -60 {lab=pgate}
N 340 -140 340 -60 {lab=pgate}
N 340 -140 360 -140 {lab=pgate}
N 400 -110 400 -30 {lab=iref_out}
N 400 -30 540 -30 {lab=iref_out}
N -1460 -240 400 -240 {lab=vdd_bias}
N -1460 240 0 240 {lab=vss}
N -1380 510 -1380 530 {lab=en_b}
N -1380 590 -1380 620 {lab=vss}
N -1200 510 -1200 530 {lab=pgate}
N -1200 590 -1200 620 {lab=vss}
N -1020 510 -1020 530 {lab=ngate}
N -1020 590 -1020 620 {lab=vss}
N -840 510 -840 530 {lab=degen}
N -840 590 -840 620 {lab=vss}
N -660 510 -660 530 {lab=kick}
N -660 590 -660 620 {lab=vss}
N -480 510 -480 530 {lab=iref_out}
N -480 590 -480 620 {lab=vss}
N -1380 620 -380 620 {lab=vss}
C {ipin.sym} -1460 -30 0 0 {name=p3 lab=en sim_pinnumber=3}
C {sky130_fd_pr/pfet_01v8.sym} -1320 -140 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1320 80 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1240 -30 0 1 {name=l1 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} -860 80 0 1 {name=M11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 -30 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -800 -30 0 0 {name=l4 sig_type=std_logic lab=kick}
C {lab_pin.sym} -680 -80 0 1 {name=l5 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -630 -30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -520 80 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 80 0 0 {name=l7 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 -140 0 1 {name=M4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 80 0 1 {name=M5 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -140 0 0 {name=M3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -40 80 0 0 {name=M6 L=1 W=640 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -80 80 0 0 {name=l8 sig_type=std_logic lab=ngate}
C {lab_wire.sym} -200 -140 0 0 {name=l9 sig_type=std_logic lab=pgate}
C {sky130_fd_pr/res_generic_nd.sym} -20 180 0 1 {name=R1 W=1 L=60 model=res_generic_nd spiceprefix=X mult=1}
C {lab_wire.sym} -20 130 0 0 {name=l10 sig_type=std_logic lab=degen}
C {sky130_fd_pr/pfet_01v8.sym} 180 -140 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -140 0 0 {name=l11 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -140 0 0 {name=M7 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {opin.sym} 540 -30 0 0 {name=p4 lab=iref_out sim_pinnumber=4}
C {iopin.sym} -1460 -240 0 1 {name=p1 lab=vdd_bias sim_pinnumber=1}
C {iopin.sym} -1460 240 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {capa.sym} -1380 560 0 0 {name=C1 m=1 value=4f}
C {lab_pin.sym} -1380 510 0 0 {name=l12 sig_type=std_logic lab=en_b}
C {capa.sym} -1200 560 0 0 {name=C2 m=1 value=6f}
C {lab_pin.sym} -1200 510 0 0 {name=l13 sig_type=std_logic lab=pgate}
C {capa.sym} -1020 560 0 0 {name=C3 m=1 value=6f}
C {lab_pin.sym} -1020 510 0 0 {name=l14 sig_type=std_logic lab=ngate}
C {capa.sym} -840 560 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} -840 510 0 0 {name=l15 sig_type=std_logic lab=degen}
C {capa.sym} -660 560 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} -660 510 0 0 {name=l16 sig_type=std_logic lab=kick}
C {capa.sym} -480 560 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} -480 510 0 0 {name=l17 sig_type=std_logic lab=iref_out}
C {lab_pin.sym} -380 620 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1120 -90 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1160 -90 0 0 {name=l301 sig_type=std_logic lab=en}
N -1140 -90 -1160 -90 {lab=en}
C {lab_pin.sym} -1100 -120 0 1 {name=l302 sig_type=std_logic lab=vdd_bias}
N -1100 -90 -1080 -90 {lab=vdd_bias}
C {lab_pin.sym} -1080 -90 0 1 {name=l303 sig_type=std_logic lab=vdd_bias}
C {sky130_fd_pr/cap_mim_m3_1.sym} -960 -120 0 0 {name=C8 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -960 -150 0 1 {name=l304 sig_type=std_logic lab=vdd_bias}
N -960 -90 -960 -60 {lab=kick}
N -880 -60 -880 50 {lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} -580 -150 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -680 0 -620 0 {lab=kick_source}
C {lab_pin.sym} -620 0 0 0 {name=l305 sig_type=std_logic lab=kick_source}
C {lab_pin.sym} -600 -150 0 0 {name=l306 sig_type=std_logic lab=en}
C {lab_pin.sym} -560 -120 0 1 {name=l307 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -560 -180 0 1 {name=l309 sig_type=std_logic lab=kick_source}
C {lab_pin.sym} -560 -150 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1400 360 0 0 {name=M15 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 360 0 0 {name=l309 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -1380 330 0 1 {name=l310 sig_type=std_logic lab=vdd_bias}
N -1380 360 -1360 360 {lab=vdd_bias}
C {lab_pin.sym} -1360 360 0 1 {name=l312 sig_type=std_logic lab=vdd_bias}
C {sky130_fd_pr/pfet_01v8.sym} -1300 360 0 0 {name=M16 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1320 360 0 0 {name=l313 sig_type=std_logic lab=en_b}
N -1280 360 -1260 360 {lab=vdd_bias}
C {lab_pin.sym} -1260 360 0 1 {name=l316 sig_type=std_logic lab=vdd_bias}
C {sky130_fd_pr/pfet_01v8.sym} -1200 360 0 0 {name=M17 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1220 360 0 0 {name=l317 sig_type=std_logic lab=en_b}
N -1180 360 -1160 360 {lab=vdd_bias}
C {lab_pin.sym} -1160 360 0 1 {name=l320 sig_type=std_logic lab=vdd_bias}
C {sky130_fd_pr/pfet_01v8.sym} -1100 360 0 0 {name=M18 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 360 0 0 {name=l321 sig_type=std_logic lab=en_b}
N -1080 360 -1060 360 {lab=vdd_bias}
C {lab_pin.sym} -1060 360 0 1 {name=l324 sig_type=std_logic lab=vdd_bias}
C {sky130_fd_pr/pfet_01v8.sym} -1000 360 0 0 {name=M19 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1020 360 0 0 {name=l325 sig_type=std_logic lab=en_b}
N -980 360 -960 360 {lab=vdd_bias}
C {lab_pin.sym} -960 360 0 1 {name=l328 sig_type=std_logic lab=vdd_bias}
C {sky130_fd_pr/pfet_01v8.sym} -900 360 0 0 {name=M20 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -920 360 0 0 {name=l329 sig_type=std_logic lab=en_b}
N -880 360 -860 360 {lab=vdd_bias}
C {lab_pin.sym} -860 360 0 1 {name=l332 sig_type=std_logic lab=vdd_bias}
C {sky130_fd_pr/pfet_01v8.sym} -800 360 0 0 {name=M21 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 360 0 0 {name=l333 sig_type=std_logic lab=en_b}
N -780 360 -760 360 {lab=vdd_bias}
C {lab_pin.sym} -760 360 0 1 {name=l336 sig_type=std_logic lab=vdd_bias}
C {sky130_fd_pr/pfet_01v8.sym} -500 360 0 0 {name=M10 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 360 0 0 {name=l337 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -480 390 0 1 {name=l339 sig_type=std_logic lab=kick}
N -480 360 -460 360 {lab=vdd_bias}
C {lab_pin.sym} -460 360 0 1 {name=l340 sig_type=std_logic lab=vdd_bias}
T {start-up keeper: ten pfets of L 20 um in series hold kick up
through a slow supply ramp, 0.008 % (ss_hot) to 0.16 % (ff_hot) of iref} -1420 420 0 0 0.2 0.2 {}
C {capa.sym} -300 560 0 0 {name=C7 m=1 value=1f}
N -300 590 -300 620 {lab=vss}
C {lab_pin.sym} -300 620 0 0 {name=l341 sig_type=std_logic lab=vss}
N -300 510 -300 530 {lab=kick_source}
C {lab_pin.sym} -300 510 0 0 {name=l342 sig_type=std_logic lab=kick_source}
T {kick_source, 10 um} -330 635 0 0 0.2 0.2 {}
T {injector switch, open in sleep} -545 -178 0 0 0.2 0.2 {}

N -1380 390 -1340 390 {lab=keep1}
N -1340 390 -1340 330 {lab=keep1}
N -1340 330 -1280 330 {lab=keep1}
N -1280 390 -1240 390 {lab=keep2}
N -1240 390 -1240 330 {lab=keep2}
N -1240 330 -1180 330 {lab=keep2}
N -1180 390 -1140 390 {lab=keep3}
N -1140 390 -1140 330 {lab=keep3}
N -1140 330 -1080 330 {lab=keep3}
N -1080 390 -1040 390 {lab=keep4}
N -1040 390 -1040 330 {lab=keep4}
N -1040 330 -980 330 {lab=keep4}
N -980 390 -940 390 {lab=keep5}
N -940 390 -940 330 {lab=keep5}
N -940 330 -880 330 {lab=keep5}
N -880 390 -840 390 {lab=keep6}
N -840 390 -840 330 {lab=keep6}
N -840 330 -780 330 {lab=keep6}
N -780 390 -740 390 {lab=keep7}
N -740 390 -740 330 {lab=keep7}
N -740 330 -680 330 {lab=keep7}
C {sky130_fd_pr/pfet_01v8.sym} -700 360 0 0 {name=M22 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 360 0 0 {name=l700g sig_type=std_logic lab=en_b}
N -680 360 -660 360 {lab=vdd_bias}
C {lab_pin.sym} -660 360 0 1 {name=l700b sig_type=std_logic lab=vdd_bias}
C {sky130_fd_pr/pfet_01v8.sym} -600 360 0 0 {name=M23 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 360 0 0 {name=l600g sig_type=std_logic lab=en_b}
N -580 360 -560 360 {lab=vdd_bias}
C {lab_pin.sym} -560 360 0 1 {name=l600b sig_type=std_logic lab=vdd_bias}
N -680 390 -640 390 {lab=keep8}
N -640 390 -640 330 {lab=keep8}
N -640 330 -580 330 {lab=keep8}
N -580 390 -540 390 {lab=keep9}
N -540 390 -540 330 {lab=keep9}
N -540 330 -480 330 {lab=keep9}
