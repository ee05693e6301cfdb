v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tracking_bias.sch : sub-PA bias currents and cascode gates} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -380 -260 0 0 {name=p1 lab=vdd_pa sim_pinnumber=1}
C {iopin.sym} -380 -220 0 0 {name=p2 lab=vdd_bias sim_pinnumber=2}
C {iopin.sym} -380 -180 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {ipin.sym} -380 -140 0 0 {name=p4 lab=en_main sim_pinnumber=4}
C {ipin.sym} -380 -100 0 0 {name=p5 lab=en_aux sim_pinnumber=5}
C {iopin.sym} -380 -60 0 0 {name=p6 lab=iref sim_pinnumber=6}
C {iopin.sym} -380 -20 0 0 {name=p7 lab=ibias_main sim_pinnumber=7}
C {opin.sym} -380 20 0 0 {name=p8 lab=vbias_main sim_pinnumber=8}
C {opin.sym} -380 60 0 0 {name=p9 lab=ithr_aux sim_pinnumber=9}
C {iopin.sym} -380 100 0 0 {name=p10 lab=ishift_aux sim_pinnumber=10}
C {opin.sym} -380 140 0 0 {name=p11 lab=vcas sim_pinnumber=11}
C {opin.sym} -380 180 0 0 {name=p12 lab=vcas_aux sim_pinnumber=12}
T {The main replica current is 18 times iref, which the weak-inversion
reference makes PTAT over diffusion resistance, so the main gm holds
over the corners. M11 closes a loop that holds the replica under
its cascode replica in main_pa, so its drain sits at the main drain.} -400 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=en_main_b}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=en_main}
C {lab_pin.sym} 20 -290 0 1 {name=l3 lab=vdd_bias}
C {lab_pin.sym} 20 -260 0 1 {name=l4 lab=vdd_bias}
T {enable inverter, minimum size} -60 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -260 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -290 0 1 {name=l5 lab=en_main_b}
C {lab_pin.sym} 300 -260 0 0 {name=l6 lab=en_main}
C {lab_pin.sym} 340 -230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 -260 0 1 {name=l8 lab=vss}
T {enable inverter, minimum size} 260 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -260 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -230 0 1 {name=l9 lab=en_aux_b}
C {lab_pin.sym} 620 -260 0 0 {name=l10 lab=en_aux}
C {lab_pin.sym} 660 -290 0 1 {name=l11 lab=vdd_bias}
C {lab_pin.sym} 660 -260 0 1 {name=l12 lab=vdd_bias}
T {enable inverter, minimum size} 580 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -260 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -290 0 1 {name=l13 lab=en_aux_b}
C {lab_pin.sym} 940 -260 0 0 {name=l14 lab=en_aux}
C {lab_pin.sym} 980 -230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 980 -260 0 1 {name=l16 lab=vss}
T {enable inverter, minimum size} 900 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -260 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -290 0 1 {name=l17 lab=iref}
C {lab_pin.sym} 1260 -260 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 1300 -230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1300 -260 0 1 {name=l20 lab=vss}
T {input diode, 10.6 uA at tt} 1220 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l21 lab=iref}
C {lab_pin.sym} -20 -40 0 0 {name=l22 lab=en_main_b}
C {lab_pin.sym} 20 -10 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l24 lab=vss}
T {sleep pull-down, minimum size} -60 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -40 0 0 {name=M7 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -70 0 1 {name=l25 lab=pgate}
C {lab_pin.sym} 300 -40 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 340 -10 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 340 -40 0 1 {name=l28 lab=vss}
T {4:1, 42 uA into M8} 260 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -40 0 0 {name=M8 L=1 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -10 0 1 {name=l29 lab=pgate}
C {lab_pin.sym} 620 -40 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 660 -70 0 1 {name=l31 lab=vdd_bias}
C {lab_pin.sym} 660 -40 0 1 {name=l32 lab=vdd_bias}
T {pfet unit: 0.66 uA/um} 580 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -40 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -10 0 1 {name=l33 lab=pgate}
C {lab_pin.sym} 940 -40 0 0 {name=l34 lab=en_main}
C {lab_pin.sym} 980 -70 0 1 {name=l35 lab=vdd_bias}
C {lab_pin.sym} 980 -40 0 1 {name=l36 lab=vdd_bias}
T {sleep pull-up, minimum size} 900 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -40 0 0 {name=M10 L=1 W=288 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -10 0 1 {name=l37 lab=ibias_main}
C {lab_pin.sym} 1260 -40 0 0 {name=l38 lab=pgate}
C {lab_pin.sym} 1300 -70 0 1 {name=l39 lab=vdd_bias}
C {lab_pin.sym} 1300 -40 0 1 {name=l40 lab=vdd_bias}
T {main replica current, 190 uA at tt
for 6.3 mA in the 31.7:1 stack} 1220 5 0 0 0.2 0.2 {}
T {Main loop: ibias_main is the high-impedance node and C1 its
dominant pole. M11 is an lvt follower, so ibias_main sits 1.2 to
1.45 V: above the main drain plus the cascode replica's saturation
at ff_hot, and under the M10 compliance at ss_cold.} 0 85 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 180 0 0 {name=M11 L=0.5 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l41 lab=vdd_bias}
C {lab_pin.sym} -20 180 0 0 {name=l42 lab=ibias_main}
C {lab_pin.sym} 20 210 0 1 {name=l43 lab=vbias_main}
C {lab_pin.sym} 20 180 0 1 {name=l44 lab=vss}
T {follower, weak inversion
to keep its Vgs low} -60 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 180 0 0 {name=M12 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 150 0 1 {name=l45 lab=vbias_main}
C {lab_pin.sym} 300 180 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 340 210 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 340 180 0 1 {name=l48 lab=vss}
T {follower sink, 1:1 with iref} 260 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 180 0 0 {name=C1 W=70 L=70 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 150 0 0 {name=l49 lab=ibias_main}
C {lab_pin.sym} 640 210 0 0 {name=l50 lab=vss}
T {20 pF: loop crossover
near 10 MHz} 580 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 180 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 150 0 1 {name=l51 lab=ibias_main}
C {lab_pin.sym} 940 180 0 0 {name=l52 lab=en_main_b}
C {lab_pin.sym} 980 210 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 980 180 0 1 {name=l54 lab=vss}
T {sleep pull-down, minimum size} 900 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M14 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l55 lab=threshold_source}
C {lab_pin.sym} -20 400 0 0 {name=l56 lab=pgate}
C {lab_pin.sym} 20 370 0 1 {name=l57 lab=vdd_bias}
C {lab_pin.sym} 20 400 0 1 {name=l58 lab=vdd_bias}
T {aux threshold current,
40 uA at tt} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=M15 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 430 0 1 {name=l59 lab=ithr_aux}
C {lab_pin.sym} 300 400 0 0 {name=l60 lab=en_aux_b}
C {lab_pin.sym} 340 370 0 1 {name=l61 lab=threshold_source}
C {lab_pin.sym} 340 400 0 1 {name=l62 lab=vdd_bias}
T {series switch, under 10 mV drop} 260 445 0 0 0.2 0.2 {}
T {Shift current: an lvt gate voltage over a diffusion resistor. R_shift
in aux_pa is the same diffusion, so the shift is 1.03 times that
gate voltage whatever the sheet resistance, and it rises at cold.} 0 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=M16 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l63 lab=v_drive}
C {lab_pin.sym} -20 620 0 0 {name=l64 lab=pgate}
C {lab_pin.sym} 20 590 0 1 {name=l65 lab=vdd_bias}
C {lab_pin.sym} 20 620 0 1 {name=l66 lab=vdd_bias}
T {10.6 uA into M17} -60 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 620 0 0 {name=M17 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 590 0 1 {name=l67 lab=v_drive}
C {lab_pin.sym} 300 620 0 0 {name=l68 lab=v_node}
C {lab_pin.sym} 340 650 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 340 620 0 1 {name=l70 lab=vss}
T {sets v_node at its
lvt gate voltage} 260 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 620 0 0 {name=M18 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 590 0 1 {name=l71 lab=v_copy}
C {lab_pin.sym} 620 620 0 0 {name=l72 lab=v_drive}
C {lab_pin.sym} 660 650 0 1 {name=l73 lab=v_node}
C {lab_pin.sym} 660 620 0 1 {name=l74 lab=vss}
T {pass device, lvt
for headroom at 1.62 V} 580 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 960 620 0 0 {name=R1 W=1 L=90 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 960 590 0 0 {name=l75 lab=v_node}
C {lab_pin.sym} 960 650 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 940 620 0 0 {name=l77 lab=vss}
T {10.8 kohm: 50 uA at tt;
same diffusion as R_shift} 900 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 620 0 0 {name=M19 L=2 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 650 0 1 {name=l78 lab=v_copy}
C {lab_pin.sym} 1260 620 0 0 {name=l79 lab=v_copy}
C {lab_pin.sym} 1300 590 0 1 {name=l80 lab=vdd_bias}
C {lab_pin.sym} 1300 620 0 1 {name=l81 lab=vdd_bias}
T {L 2 um: mirror holds
its ratio at 1.62 V} 1220 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l82 lab=v_drive}
C {lab_pin.sym} -20 840 0 0 {name=l83 lab=en_main_b}
C {lab_pin.sym} 20 870 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 20 840 0 1 {name=l85 lab=vss}
T {sleep pull-down, minimum size} -60 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 840 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 870 0 1 {name=l86 lab=v_copy}
C {lab_pin.sym} 300 840 0 0 {name=l87 lab=en_main}
C {lab_pin.sym} 340 810 0 1 {name=l88 lab=vdd_bias}
C {lab_pin.sym} 340 840 0 1 {name=l89 lab=vdd_bias}
T {sleep pull-up, minimum size} 260 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 840 0 0 {name=M22 L=2 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 870 0 1 {name=l90 lab=cold_source}
C {lab_pin.sym} 620 840 0 0 {name=l91 lab=v_copy}
C {lab_pin.sym} 660 810 0 1 {name=l92 lab=vdd_bias}
C {lab_pin.sym} 660 840 0 1 {name=l93 lab=vdd_bias}
T {1:1 with M19} 580 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 840 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=l94 lab=shift_gate}
C {lab_pin.sym} 940 840 0 0 {name=l95 lab=en_aux_b}
C {lab_pin.sym} 980 810 0 1 {name=l96 lab=cold_source}
C {lab_pin.sym} 980 840 0 1 {name=l97 lab=vdd_bias}
T {series switch} 900 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1060 0 0 {name=M24 L=1 W=150 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l98 lab=shift_gate}
C {lab_pin.sym} -20 1060 0 0 {name=l99 lab=shift_gate}
C {lab_pin.sym} 20 1090 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 20 1060 0 1 {name=l101 lab=vss}
T {shift diode, weak inversion} -60 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1060 0 0 {name=M25 L=1 W=480 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 1030 0 1 {name=l102 lab=ishift_aux}
C {lab_pin.sym} 300 1060 0 0 {name=l103 lab=shift_gate}
C {lab_pin.sym} 340 1090 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 340 1060 0 1 {name=l105 lab=vss}
T {3.2:1 sink, 160 uA at tt,
saturated down to 0.12 V} 260 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1060 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1030 0 1 {name=l106 lab=shift_gate}
C {lab_pin.sym} 620 1060 0 0 {name=l107 lab=en_aux_b}
C {lab_pin.sym} 660 1090 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 660 1060 0 1 {name=l109 lab=vss}
T {sleep pull-down, minimum size} 580 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1060 0 0 {name=M27 L=1 W=150 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1030 0 1 {name=l110 lab=shift_copy}
C {lab_pin.sym} 940 1060 0 0 {name=l111 lab=shift_gate}
C {lab_pin.sym} 980 1090 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 980 1060 0 1 {name=l113 lab=vss}
T {copy of the shift diode} 900 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1060 0 0 {name=M28 L=2 W=150 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1090 0 1 {name=l114 lab=shift_copy}
C {lab_pin.sym} 1260 1060 0 0 {name=l115 lab=shift_copy}
C {lab_pin.sym} 1300 1030 0 1 {name=l116 lab=vdd_bias}
C {lab_pin.sym} 1300 1060 0 1 {name=l117 lab=vdd_bias}
T {returns the shift current
into ithr_aux through M29} 1220 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=M29 L=2 W=480 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l118 lab=ithr_aux}
C {lab_pin.sym} -20 1280 0 0 {name=l119 lab=shift_copy}
C {lab_pin.sym} 20 1250 0 1 {name=l120 lab=vdd_bias}
C {lab_pin.sym} 20 1280 0 1 {name=l121 lab=vdd_bias}
T {3.2:1 with M28, so the aux
replica keeps its own 40 uA} -60 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1280 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1310 0 1 {name=l122 lab=shift_copy}
C {lab_pin.sym} 300 1280 0 0 {name=l123 lab=en_aux}
C {lab_pin.sym} 340 1250 0 1 {name=l124 lab=vdd_bias}
C {lab_pin.sym} 340 1280 0 1 {name=l125 lab=vdd_bias}
T {sleep pull-up, minimum size} 260 1325 0 0 0.2 0.2 {}
T {Cascode gates: every device with a terminal on vcas or vcas_aux is
a 5 V device, because both carry 2.4 GHz ripple on up to 1.98 V.} 0 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=M31 L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l126 lab=vcas_feed}
C {lab_pin.sym} -20 1500 0 0 {name=l127 lab=en_main_b}
C {lab_pin.sym} 20 1470 0 1 {name=l128 lab=vdd_bias}
C {lab_pin.sym} 20 1500 0 1 {name=l129 lab=vdd_bias}
T {vcas switch: on at a 1.62 V gate
with the 5 V threshold at ss_cold} -60 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 1500 0 0 {name=R2 W=1.41 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 1470 0 0 {name=l130 lab=vcas_feed}
C {lab_pin.sym} 320 1530 0 0 {name=l131 lab=vcas}
C {lab_pin.sym} 300 1500 0 0 {name=l132 lab=vss}
T {0.74 kohm: isolates the switch
from the bypass in main_pa} 260 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1500 0 0 {name=M32 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1470 0 1 {name=l133 lab=vcas}
C {lab_pin.sym} 620 1500 0 0 {name=l134 lab=en_main_b}
C {lab_pin.sym} 660 1530 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 660 1500 0 1 {name=l136 lab=vss}
T {sleep pull-down} 580 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1500 0 0 {name=M33 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1470 0 1 {name=l137 lab=cas_pgate}
C {lab_pin.sym} 940 1500 0 0 {name=l138 lab=iref}
C {lab_pin.sym} 980 1530 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 980 1500 0 1 {name=l140 lab=vss}
T {2:1 with iref} 900 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 1500 0 0 {name=M34 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 1 {name=l141 lab=cas_pgate}
C {lab_pin.sym} 1260 1500 0 0 {name=l142 lab=cas_pgate}
C {lab_pin.sym} 1300 1470 0 1 {name=l143 lab=vdd_bias}
C {lab_pin.sym} 1300 1500 0 1 {name=l144 lab=vdd_bias}
T {5 V diode} 1220 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1720 0 0 {name=M35 L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l145 lab=vcas_aux}
C {lab_pin.sym} -20 1720 0 0 {name=l146 lab=cas_pgate}
C {lab_pin.sym} 20 1690 0 1 {name=l147 lab=vdd_bias}
C {lab_pin.sym} 20 1720 0 1 {name=l148 lab=vdd_bias}
T {10:1, 210 uA into
the cascode replica} -60 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1720 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1750 0 1 {name=l149 lab=cas_pgate}
C {lab_pin.sym} 300 1720 0 0 {name=l150 lab=en_aux}
C {lab_pin.sym} 340 1690 0 1 {name=l151 lab=vdd_bias}
C {lab_pin.sym} 340 1720 0 1 {name=l152 lab=vdd_bias}
T {sleep pull-up, minimum size} 260 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1720 0 0 {name=M37 L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1690 0 1 {name=l153 lab=vcas_aux}
C {lab_pin.sym} 620 1720 0 0 {name=l154 lab=vcas_aux}
C {lab_pin.sym} 660 1750 0 1 {name=l155 lab=cas_offset}
C {lab_pin.sym} 660 1720 0 1 {name=l156 lab=vss}
T {aux cascode replica,
2.1 uA/um} 580 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1720 0 0 {name=M38 L=0.15 W=50 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1690 0 1 {name=l157 lab=cas_offset}
C {lab_pin.sym} 940 1720 0 0 {name=l158 lab=cas_offset}
C {lab_pin.sym} 980 1750 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 980 1720 0 1 {name=l160 lab=vss}
T {lvt offset: with M37 puts
vcas_aux near 1.6 V at tt} 900 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 1720 0 0 {name=M39 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 1690 0 1 {name=l161 lab=vcas_aux}
C {lab_pin.sym} 1260 1720 0 0 {name=l162 lab=en_main_b}
C {lab_pin.sym} 1300 1750 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1300 1720 0 1 {name=l164 lab=vss}
T {sleep pull-down, held off
while the line precharges} 1220 1765 0 0 0.2 0.2 {}
T {Precharge: while en_main is high and en_aux low (4 clk cycles), M44
charges the 200 pF vcas_aux bypass from vdd_bias, so only the
small-signal tail is left to the replica after en_aux.} 0 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1940 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l165 lab=pre_b}
C {lab_pin.sym} -20 1940 0 0 {name=l166 lab=en_main}
C {lab_pin.sym} 20 1910 0 1 {name=l167 lab=vdd_bias}
C {lab_pin.sym} 20 1940 0 1 {name=l168 lab=vdd_bias}
T {precharge NAND} -60 1985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1940 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1970 0 1 {name=l169 lab=pre_b}
C {lab_pin.sym} 300 1940 0 0 {name=l170 lab=en_aux_b}
C {lab_pin.sym} 340 1910 0 1 {name=l171 lab=vdd_bias}
C {lab_pin.sym} 340 1940 0 1 {name=l172 lab=vdd_bias}
T {precharge NAND} 260 1985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1940 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1910 0 1 {name=l173 lab=pre_b}
C {lab_pin.sym} 620 1940 0 0 {name=l174 lab=en_main}
C {lab_pin.sym} 660 1970 0 1 {name=l175 lab=pre_mid}
C {lab_pin.sym} 660 1940 0 1 {name=l176 lab=vss}
T {precharge NAND} 580 1985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1940 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1910 0 1 {name=l177 lab=pre_mid}
C {lab_pin.sym} 940 1940 0 0 {name=l178 lab=en_aux_b}
C {lab_pin.sym} 980 1970 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 980 1940 0 1 {name=l180 lab=vss}
T {precharge NAND} 900 1985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 1940 0 0 {name=M44 L=0.5 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 1970 0 1 {name=l181 lab=vcas_aux}
C {lab_pin.sym} 1260 1940 0 0 {name=l182 lab=pre_b}
C {lab_pin.sym} 1300 1910 0 1 {name=l183 lab=vdd_bias}
C {lab_pin.sym} 1300 1940 0 1 {name=l184 lab=vdd_bias}
T {precharge switch,
about 0.2 kohm at ss_cold} 1220 1985 0 0 0.2 0.2 {}
T {Wire estimates: 0.1 fF per um of route, a 1 um line of metal1 to
metal3 over substrate (92 to 107 aF/um from the area and edge
capacitances of the kit's technology LEF). Lengths come from a floor
plan of about 200 by 150 um, not a drawn one. Routes to the sub-PAs
are estimated at the top level.} 0 2060 0 0 0.25 0.25 {}
C {capa.sym} 0 2160 0 0 {name=C2 m=1 value=15f}
C {lab_pin.sym} 0 2130 0 0 {name=l185 lab=pgate}
C {lab_pin.sym} 0 2190 0 0 {name=l186 lab=vss}
T {pgate, 150 um} -60 2205 0 0 0.2 0.2 {}
C {capa.sym} 320 2160 0 0 {name=C3 m=1 value=6f}
C {lab_pin.sym} 320 2130 0 0 {name=l187 lab=iref}
C {lab_pin.sym} 320 2190 0 0 {name=l188 lab=vss}
T {iref, 60 um} 260 2205 0 0 0.2 0.2 {}
C {capa.sym} 640 2160 0 0 {name=C4 m=1 value=10f}
C {lab_pin.sym} 640 2130 0 0 {name=l189 lab=en_main_b}
C {lab_pin.sym} 640 2190 0 0 {name=l190 lab=vss}
T {en_main_b, 100 um} 580 2205 0 0 0.2 0.2 {}
C {capa.sym} 960 2160 0 0 {name=C5 m=1 value=12f}
C {lab_pin.sym} 960 2130 0 0 {name=l191 lab=en_aux_b}
C {lab_pin.sym} 960 2190 0 0 {name=l192 lab=vss}
T {en_aux_b, 120 um} 900 2205 0 0 0.2 0.2 {}
C {capa.sym} 1280 2160 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1280 2130 0 0 {name=l193 lab=ibias_main}
C {lab_pin.sym} 1280 2190 0 0 {name=l194 lab=vss}
T {ibias_main, 50 um} 1220 2205 0 0 0.2 0.2 {}
C {capa.sym} 0 2380 0 0 {name=C7 m=1 value=5f}
C {lab_pin.sym} 0 2350 0 0 {name=l195 lab=vbias_main}
C {lab_pin.sym} 0 2410 0 0 {name=l196 lab=vss}
T {vbias_main, 50 um} -60 2425 0 0 0.2 0.2 {}
C {capa.sym} 320 2380 0 0 {name=C8 m=1 value=2f}
C {lab_pin.sym} 320 2350 0 0 {name=l197 lab=threshold_source}
C {lab_pin.sym} 320 2410 0 0 {name=l198 lab=vss}
T {threshold_source, 20 um} 260 2425 0 0 0.2 0.2 {}
C {capa.sym} 640 2380 0 0 {name=C9 m=1 value=5f}
C {lab_pin.sym} 640 2350 0 0 {name=l199 lab=ithr_aux}
C {lab_pin.sym} 640 2410 0 0 {name=l200 lab=vss}
T {ithr_aux, 50 um} 580 2425 0 0 0.2 0.2 {}
C {capa.sym} 960 2380 0 0 {name=C10 m=1 value=5f}
C {lab_pin.sym} 960 2350 0 0 {name=l201 lab=ishift_aux}
C {lab_pin.sym} 960 2410 0 0 {name=l202 lab=vss}
T {ishift_aux, 50 um} 900 2425 0 0 0.2 0.2 {}
C {capa.sym} 1280 2380 0 0 {name=C11 m=1 value=2f}
C {lab_pin.sym} 1280 2350 0 0 {name=l203 lab=v_drive}
C {lab_pin.sym} 1280 2410 0 0 {name=l204 lab=vss}
T {v_drive, 20 um} 1220 2425 0 0 0.2 0.2 {}
C {capa.sym} 0 2600 0 0 {name=C12 m=1 value=3f}
C {lab_pin.sym} 0 2570 0 0 {name=l205 lab=v_node}
C {lab_pin.sym} 0 2630 0 0 {name=l206 lab=vss}
T {v_node, 30 um} -60 2645 0 0 0.2 0.2 {}
C {capa.sym} 320 2600 0 0 {name=C13 m=1 value=4f}
C {lab_pin.sym} 320 2570 0 0 {name=l207 lab=v_copy}
C {lab_pin.sym} 320 2630 0 0 {name=l208 lab=vss}
T {v_copy, 40 um} 260 2645 0 0 0.2 0.2 {}
C {capa.sym} 640 2600 0 0 {name=C14 m=1 value=2f}
C {lab_pin.sym} 640 2570 0 0 {name=l209 lab=cold_source}
C {lab_pin.sym} 640 2630 0 0 {name=l210 lab=vss}
T {cold_source, 20 um} 580 2645 0 0 0.2 0.2 {}
C {capa.sym} 960 2600 0 0 {name=C15 m=1 value=8f}
C {lab_pin.sym} 960 2570 0 0 {name=l211 lab=shift_gate}
C {lab_pin.sym} 960 2630 0 0 {name=l212 lab=vss}
T {shift_gate, 80 um} 900 2645 0 0 0.2 0.2 {}
C {capa.sym} 1280 2600 0 0 {name=C16 m=1 value=6f}
C {lab_pin.sym} 1280 2570 0 0 {name=l213 lab=shift_copy}
C {lab_pin.sym} 1280 2630 0 0 {name=l214 lab=vss}
T {shift_copy, 60 um} 1220 2645 0 0 0.2 0.2 {}
C {capa.sym} 0 2820 0 0 {name=C17 m=1 value=2f}
C {lab_pin.sym} 0 2790 0 0 {name=l215 lab=vcas_feed}
C {lab_pin.sym} 0 2850 0 0 {name=l216 lab=vss}
T {vcas_feed, 20 um} -60 2865 0 0 0.2 0.2 {}
C {capa.sym} 320 2820 0 0 {name=C18 m=1 value=3f}
C {lab_pin.sym} 320 2790 0 0 {name=l217 lab=vcas}
C {lab_pin.sym} 320 2850 0 0 {name=l218 lab=vss}
T {vcas, 30 um} 260 2865 0 0 0.2 0.2 {}
C {capa.sym} 640 2820 0 0 {name=C19 m=1 value=4f}
C {lab_pin.sym} 640 2790 0 0 {name=l219 lab=cas_pgate}
C {lab_pin.sym} 640 2850 0 0 {name=l220 lab=vss}
T {cas_pgate, 40 um} 580 2865 0 0 0.2 0.2 {}
C {capa.sym} 960 2820 0 0 {name=C20 m=1 value=5f}
C {lab_pin.sym} 960 2790 0 0 {name=l221 lab=vcas_aux}
C {lab_pin.sym} 960 2850 0 0 {name=l222 lab=vss}
T {vcas_aux, 50 um} 900 2865 0 0 0.2 0.2 {}
C {capa.sym} 1280 2820 0 0 {name=C21 m=1 value=2f}
C {lab_pin.sym} 1280 2790 0 0 {name=l223 lab=cas_offset}
C {lab_pin.sym} 1280 2850 0 0 {name=l224 lab=vss}
T {cas_offset, 20 um} 1220 2865 0 0 0.2 0.2 {}
C {capa.sym} 0 3040 0 0 {name=C22 m=1 value=4f}
C {lab_pin.sym} 0 3010 0 0 {name=l225 lab=pre_b}
C {lab_pin.sym} 0 3070 0 0 {name=l226 lab=vss}
T {pre_b, 40 um} -60 3085 0 0 0.2 0.2 {}
C {capa.sym} 320 3040 0 0 {name=C23 m=1 value=0.5f}
C {lab_pin.sym} 320 3010 0 0 {name=l227 lab=pre_mid}
C {lab_pin.sym} 320 3070 0 0 {name=l228 lab=vss}
T {pre_mid, 5 um} 260 3085 0 0 0.2 0.2 {}
