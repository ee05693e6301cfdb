v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aux_pa.sch : class-C auxiliary sub-PA core} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=rf_in sim_pinnumber=1}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=rf_out sim_pinnumber=2}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=ithr sim_pinnumber=3}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=ishift sim_pinnumber=4}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vcas_aux sim_pinnumber=5}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=en sim_pinnumber=6}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vdd_bias sim_pinnumber=7}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vss sim_pinnumber=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1620 nf=648 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rf_in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W 1.62 mm, 1.8 times the first cut: 128 mA of fundamental
drain current at +12 dBm (path, tt, drawn)} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=M2 L=0.5 W=4784 nf=368 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=rf_out}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=vcas_aux}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
T {W 4.78 mm in 13 um fingers, which keeps the drawn row within the
CS row: knee at ss_hot with vcas_aux at 1.53 V (wake)} 50 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=ithr}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ithr}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {threshold replica: four 2.5 um fingers near 4 uA/um} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 400 -200 0 0 {name=R1 W=1 L=46 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 1 {name=l13 lab=ithr}
C {lab_pin.sym} 400 -170 0 1 {name=l14 lab=ishift}
C {lab_pin.sym} 380 -200 0 0 {name=l15 lab=vss}
T {shift resistor, the n-diffusion of the shift current's own
resistor in tracking_bias: 5.4 kohm with 1.6 times the shift
diode's current takes the gate 0.45 V below the replica (sweep, tt)} 450 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=R2 W=0.69 L=3.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -230 0 1 {name=l16 lab=ishift}
C {lab_pin.sym} 600 -170 0 1 {name=l17 lab=rf_in}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=vss}
T {2 kohm feed: five times the 400 ohm stabiliser,
and a short wake-up time constant} 650 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l19 lab=ishift}
C {lab_pin.sym} 600 30 0 1 {name=l20 lab=vss}
T {0.2 pF keeps RF off the shift node} 650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=ithr}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=vss}
T {sleep pull-down of the gate line} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l25 lab=en_b}
C {lab_pin.sym} 980 -100 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1020 -130 0 1 {name=l27 lab=vdd_bias}
C {lab_pin.sym} 1020 -100 0 1 {name=l28 lab=vdd_bias}
T {enable inverter} 1050 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l29 lab=en_b}
C {lab_pin.sym} 980 100 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1020 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -450 0 0 {name=C2 W=23.8 L=421 MF=11 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -480 0 1 {name=l33 lab=vcas_aux}
C {lab_pin.sym} 600 -420 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 -450 2 0 {name=C3 W=23.4 L=421 MF=11 model=cap_mim_m3_2 spiceprefix=X}
C {lab_pin.sym} 800 -480 0 1 {name=l35 lab=vcas_aux}
C {lab_pin.sym} 800 -420 0 1 {name=l36 lab=vss}
T {cascode-gate bypass, 440 pF in two stacked MIM layers
along the vss bus, one unit under each of M2's 11 gate bars,
C3 turned so that its top plate is on vss.
The 4.8 mm cascode's source impedance is under 1 ohm at peak,
so 200 pF cost 0.25 dB of aux power against an ideal bypass
and 440 pF costs 0.075 dB (ss_hot, scratch path runs)} 650 -580 0 0 0.2 0.2 {}
