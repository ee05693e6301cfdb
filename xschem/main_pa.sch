v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {main_pa.sch : deep class-AB main sub-PA core} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=rf_in sim_pinnumber=1}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=rf_out sim_pinnumber=2}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=ibias sim_pinnumber=3}
C {iopin.sym} -400 -525 0 0 {name=p8 lab=vbias sim_pinnumber=4}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vcas sim_pinnumber=5}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=en sim_pinnumber=6}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vdd_bias sim_pinnumber=7}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vss sim_pinnumber=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=450 nf=180 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rf_in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W 450 um in 2.5 um fingers at about 15 uA/um quiescent (6.8 mA,
wake, tt): 41 mA of fundamental drain current at +12 dBm (path, tt, drawn)} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=M2 L=0.5 W=1299.8 nf=97 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=rf_out}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=vcas}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
T {W 1.3 mm: keeps its knee below the drain swing with vcas at
vdd_bias (1.62 V at ss); thick oxide takes the 3.5 V drain swing
about vdd_pa (path, tt, drawn)} 50 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=rep_mid}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vbias}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {replica, 1/30 of M1, drain held at the
main's drain voltage by M7 and the loop in tracking_bias} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=R1 W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 1 {name=l13 lab=vbias}
C {lab_pin.sym} 400 -170 0 1 {name=l14 lab=rf_in}
C {lab_pin.sym} 380 -200 0 0 {name=l15 lab=vss}
T {5.2 kohm feed: 22 times the 240 ohm stabiliser} 450 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l16 lab=vbias}
C {lab_pin.sym} 600 30 0 1 {name=l17 lab=vss}
T {1 pF keeps RF off the bias line} 650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=vbias}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=en_b}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l21 lab=vss}
T {sleep pull-down of the gate line} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l22 lab=en_b}
C {lab_pin.sym} 980 -100 0 0 {name=l23 lab=en}
C {lab_pin.sym} 1020 -130 0 1 {name=l24 lab=vdd_bias}
C {lab_pin.sym} 1020 -100 0 1 {name=l25 lab=vdd_bias}
T {enable inverter} 1050 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l26 lab=en_b}
C {lab_pin.sym} 980 100 0 0 {name=l27 lab=en}
C {lab_pin.sym} 1020 130 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -250 0 0 {name=C2 W=17.4 L=95.3 MF=5 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 1 {name=l30 lab=vcas}
C {lab_pin.sym} 600 -220 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 -250 2 0 {name=C3 W=17.0 L=95.3 MF=5 model=cap_mim_m3_2 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 1 {name=l36 lab=vcas}
C {lab_pin.sym} 800 -220 0 1 {name=l37 lab=vss}
T {cascode-gate bypass, 33 pF in two stacked MIM
layers along M2, five units at its gate bars,
C3 turned so that its top plate
is on vss: 0.09 dB of main power against an
ideal bypass at ss_hot (path)} 650 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -400 0 0 {name=M7 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l32 lab=ibias}
C {lab_pin.sym} 380 -400 0 0 {name=l33 lab=vcas}
C {lab_pin.sym} 420 -370 0 1 {name=l34 lab=rep_mid}
C {lab_pin.sym} 420 -400 0 1 {name=l35 lab=vss}
T {cascode replica, four 10 um fingers} 450 -420 0 0 0.2 0.2 {}
