v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta_reference.sch : beta-multiplier current reference with start-up} -400 -420 0 0 0.4 0.4 {}
T {M5 and M6 run in weak inversion, so the core's voltage is n Vt ln 8
and iref is PTAT. The start-up pulls pgate down into ngate while
ngate sits near vss. Once the core conducts, M11 takes kick low and
M12 turns off, leaving M10 as the only extra load.} -400 -380 0 0 0.25 0.25 {}
C {iopin.sym} -380 -260 0 0 {name=p1 lab=vdd_bias sim_pinnumber=1}
C {iopin.sym} -380 -220 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -380 -180 0 0 {name=p3 lab=en sim_pinnumber=3}
C {opin.sym} -380 -140 0 0 {name=p4 lab=iref_out sim_pinnumber=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l_M1_D lab=en_b}
C {lab_pin.sym} -20 -260 0 0 {name=l_M1_G lab=en}
C {lab_pin.sym} 20 -290 0 1 {name=l_M1_S lab=vdd_bias}
C {lab_pin.sym} 20 -260 0 1 {name=l_M1_B lab=vdd_bias}
T {enable inverter, minimum size} -60 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -260 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -290 0 1 {name=l_M2_D lab=en_b}
C {lab_pin.sym} 300 -260 0 0 {name=l_M2_G lab=en}
C {lab_pin.sym} 340 -230 0 1 {name=l_M2_S lab=vss}
C {lab_pin.sym} 340 -260 0 1 {name=l_M2_B lab=vss}
T {enable inverter, minimum size} 260 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -260 0 0 {name=M3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -230 0 1 {name=l_M3_D lab=pgate}
C {lab_pin.sym} 620 -260 0 0 {name=l_M3_G lab=pgate}
C {lab_pin.sym} 660 -290 0 1 {name=l_M3_S lab=vdd_bias}
C {lab_pin.sym} 660 -260 0 1 {name=l_M3_B lab=vdd_bias}
T {lvt leaves headroom at 1.62 V,
L 2 um for supply rejection} 580 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -260 0 0 {name=M4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -230 0 1 {name=l_M4_D lab=ngate}
C {lab_pin.sym} 940 -260 0 0 {name=l_M4_G lab=pgate}
C {lab_pin.sym} 980 -290 0 1 {name=l_M4_S lab=vdd_bias}
C {lab_pin.sym} 980 -260 0 1 {name=l_M4_B lab=vdd_bias}
T {matches M3} 900 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -260 0 0 {name=M5 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -290 0 1 {name=l_M5_D lab=ngate}
C {lab_pin.sym} 1260 -260 0 0 {name=l_M5_G lab=ngate}
C {lab_pin.sym} 1300 -230 0 1 {name=l_M5_S lab=vss}
C {lab_pin.sym} 1300 -260 0 1 {name=l_M5_B lab=vss}
T {unit device, weak inversion
at 0.13 uA/um} 1220 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M6 L=1 W=640 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l_M6_D lab=pgate}
C {lab_pin.sym} -20 -40 0 0 {name=l_M6_G lab=ngate}
C {lab_pin.sym} 20 -10 0 1 {name=l_M6_S lab=degen}
C {lab_pin.sym} 20 -40 0 1 {name=l_M6_B lab=vss}
T {eight units (K = 8)} -60 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 320 -40 0 0 {name=R1 W=1 L=60 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 320 -70 0 0 {name=l_R1_P lab=degen}
C {lab_pin.sym} 320 -10 0 0 {name=l_R1_M lab=vss}
C {lab_pin.sym} 300 -40 0 0 {name=l_R1_B lab=vss}
T {7.2 kohm, 10.6 uA at tt: n-diffusion
spreads 7 % over the corners where poly
spreads 14 %, so iref is PTAT over a
near-fixed resistance (8.7 to 12.8 uA)} 260 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -40 0 0 {name=M7 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -10 0 1 {name=l_M7_D lab=iref_out}
C {lab_pin.sym} 620 -40 0 0 {name=l_M7_G lab=pgate}
C {lab_pin.sym} 660 -70 0 1 {name=l_M7_S lab=vdd_bias}
C {lab_pin.sym} 660 -40 0 1 {name=l_M7_B lab=vdd_bias}
T {output, 1:1 with M3} 580 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -40 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -10 0 1 {name=l_M8_D lab=pgate}
C {lab_pin.sym} 940 -40 0 0 {name=l_M8_G lab=en}
C {lab_pin.sym} 980 -70 0 1 {name=l_M8_S lab=vdd_bias}
C {lab_pin.sym} 980 -40 0 1 {name=l_M8_B lab=vdd_bias}
T {sleep pull-up, minimum size} 900 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -40 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -70 0 1 {name=l_M9_D lab=ngate}
C {lab_pin.sym} 1260 -40 0 0 {name=l_M9_G lab=en_b}
C {lab_pin.sym} 1300 -10 0 1 {name=l_M9_S lab=vss}
C {lab_pin.sym} 1300 -40 0 1 {name=l_M9_B lab=vss}
T {sleep pull-down, minimum size} 1220 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=M10 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l_M10_D lab=kick}
C {lab_pin.sym} -20 180 0 0 {name=l_M10_G lab=en_b}
C {lab_pin.sym} 20 150 0 1 {name=l_M10_S lab=vdd_bias}
C {lab_pin.sym} 20 180 0 1 {name=l_M10_B lab=vdd_bias}
T {weak start-up pull-up,
under 1 uA while running} -60 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 180 0 0 {name=M11 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 150 0 1 {name=l_M11_D lab=kick}
C {lab_pin.sym} 300 180 0 0 {name=l_M11_G lab=ngate}
C {lab_pin.sym} 340 210 0 1 {name=l_M11_S lab=vss}
C {lab_pin.sym} 340 180 0 1 {name=l_M11_B lab=vss}
T {half of M5, outweighs M10
once the core runs} 260 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 180 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 150 0 1 {name=l_M12_D lab=pgate}
C {lab_pin.sym} 620 180 0 0 {name=l_M12_G lab=kick}
C {lab_pin.sym} 660 210 0 1 {name=l_M12_S lab=ngate}
C {lab_pin.sym} 660 180 0 1 {name=l_M12_B lab=vss}
T {start-up injector,
L 0.5 um limits the kick} 580 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 180 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 150 0 1 {name=l_M13_D lab=kick}
C {lab_pin.sym} 940 180 0 0 {name=l_M13_G lab=en_b}
C {lab_pin.sym} 980 210 0 1 {name=l_M13_S lab=vss}
C {lab_pin.sym} 980 180 0 1 {name=l_M13_B lab=vss}
T {holds kick low in sleep} 900 225 0 0 0.2 0.2 {}
T {Wire estimates: 0.1 fF per um of route, a 1 um line of metal1 to
metal3 over substrate (92 to 107 aF/um from the area and edge
capacitances of the kit's technology LEF). Lengths come from a floor
plan of about 120 by 60 um, not a drawn one.} 0 400 0 0 0.25 0.25 {}
C {capa.sym} 0 560 0 0 {name=C1 m=1 value=4f}
C {lab_pin.sym} 0 530 0 0 {name=l900 lab=en_b}
C {lab_pin.sym} 0 590 0 0 {name=l901 lab=vss}
T {en_b, 40 um} -60 605 0 0 0.2 0.2 {}
C {capa.sym} 320 560 0 0 {name=C2 m=1 value=6f}
C {lab_pin.sym} 320 530 0 0 {name=l902 lab=pgate}
C {lab_pin.sym} 320 590 0 0 {name=l903 lab=vss}
T {pgate, 60 um} 260 605 0 0 0.2 0.2 {}
C {capa.sym} 640 560 0 0 {name=C3 m=1 value=6f}
C {lab_pin.sym} 640 530 0 0 {name=l904 lab=ngate}
C {lab_pin.sym} 640 590 0 0 {name=l905 lab=vss}
T {ngate, 60 um} 580 605 0 0 0.2 0.2 {}
C {capa.sym} 960 560 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 960 530 0 0 {name=l906 lab=degen}
C {lab_pin.sym} 960 590 0 0 {name=l907 lab=vss}
T {degen, 30 um} 900 605 0 0 0.2 0.2 {}
C {capa.sym} 1280 560 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 1280 530 0 0 {name=l908 lab=kick}
C {lab_pin.sym} 1280 590 0 0 {name=l909 lab=vss}
T {kick, 20 um} 1220 605 0 0 0.2 0.2 {}
C {capa.sym} 1600 560 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 1600 530 0 0 {name=l910 lab=iref_out}
C {lab_pin.sym} 1600 590 0 0 {name=l911 lab=vss}
T {iref_out, 20 um} 1540 605 0 0 0.2 0.2 {}
