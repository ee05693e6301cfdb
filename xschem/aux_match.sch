v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aux_match.sch : auxiliary-path input and output networks} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=rf_in sim_pinnumber=1}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=gate sim_pinnumber=2}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=drain sim_pinnumber=3}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=rf_out sim_pinnumber=4}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vdd_pa sim_pinnumber=5}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=C1 W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 1 {name=l1 lab=rf_in}
C {lab_pin.sym} -200 30 0 1 {name=l2 lab=in_block}
T {input DC block, 3 pF} -150 -20 0 0 0.2 0.2 {}
C {inductor_q10.sym} 0 0 0 0 {name=L1 l=3.7n spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l3 lab=in_block}
C {lab_pin.sym} 0 30 0 1 {name=l4 lab=gate}
T {3.7 nH series: matches the drawn class-C gate,
whose wiring adds about 0.34 pF, and holds the
path phase spread under 15 degrees at ss, -40 C, 3.6 V} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 400 0 0 0 {name=R1 W=2 L=16.4 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=gate}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=stab}
T {400 ohm series-RC stabiliser: mu stays
above 1 with the larger gate swing} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C3 W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l7 lab=stab}
C {lab_pin.sym} 400 230 0 1 {name=l8 lab=vss}
T {stabiliser return, 2 pF, small for a
short bias wake-up} 450 180 0 0 0.2 0.2 {}
C {inductor_q10.sym} 0 -400 0 0 {name=L2 l=1.6n spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l9 lab=vdd_pa}
C {lab_pin.sym} 0 -370 0 1 {name=l10 lab=drain}
T {1.6 nH choke: resonates the drawn drain,
whose wiring adds about 0.6 pF} 50 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -400 0 0 {name=C4 W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -200 -430 0 1 {name=l11 lab=vdd_pa}
C {lab_pin.sym} -200 -370 0 1 {name=l12 lab=vss}
T {choke return, 10 pF} -150 -420 0 0 0.2 0.2 {}
C {inductor_q10.sym} 400 -400 0 0 {name=L3 l=3.5n spiceprefix=X}
C {lab_pin.sym} 400 -430 0 1 {name=l13 lab=drain}
C {lab_pin.sym} 400 -370 0 1 {name=l14 lab=out_match}
T {3.5 nH series arm: with the 0.6 pF shunt it sets the
aux load and holds the path within 14 degrees of the main} 450 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C6 W=16.8 L=16.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l15 lab=out_match}
C {lab_pin.sym} 600 -370 0 1 {name=l16 lab=vss}
T {0.6 pF shunt arm at the 50 ohm side} 650 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=C7 W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=l17 lab=out_match}
C {lab_pin.sym} 800 -370 0 1 {name=l18 lab=rf_out}
T {output DC block, 10 pF} 850 -420 0 0 0.2 0.2 {}
C {code.sym} 1000 -600 0 0 {name=s1000-600 only_toplevel=false value=".include ../../spice/inductor_q10.spice"}
T {Wire estimates at 0.1 fF per um of route to vss, a 1 to 2 um line of metal1
to metal3 over substrate (area and edge capacitance of met1 to met3 in the
kit's nominal standard-cell technology LEF). The lengths are those of a
plausible floor plan, not a drawn one: spirals 150 to 300 um across, each MIM
and resistor beside the inductor port it serves, and the choke and the series
arm meeting at the drain port. vdd_pa takes none, because the 10 pF choke
return holds it at RF ground. The straps to the sub-PA and the routes to the
hybrids are estimated at the top level.} -400 330 0 0 0.2 0.2 {}
C {capa.sym} -360 520 0 0 {name=Cwire_rf_in m=1 value=4f}
C {lab_pin.sym} -360 490 0 0 {name=lwire_rf_in_p lab=rf_in}
C {lab_pin.sym} -360 550 0 0 {name=lwire_rf_in_m lab=vss}
T {rf_in, 40 um} -390 565 0 0 0.2 0.2 {}
C {capa.sym} -180 520 0 0 {name=Cwire_in_block m=1 value=6f}
C {lab_pin.sym} -180 490 0 0 {name=lwire_in_block_p lab=in_block}
C {lab_pin.sym} -180 550 0 0 {name=lwire_in_block_m lab=vss}
T {in_block, 60 um} -210 565 0 0 0.2 0.2 {}
C {capa.sym} 0 520 0 0 {name=Cwire_gate m=1 value=10f}
C {lab_pin.sym} 0 490 0 0 {name=lwire_gate_p lab=gate}
C {lab_pin.sym} 0 550 0 0 {name=lwire_gate_m lab=vss}
T {gate, 100 um} -30 565 0 0 0.2 0.2 {}
C {capa.sym} 180 520 0 0 {name=Cwire_stab m=1 value=4f}
C {lab_pin.sym} 180 490 0 0 {name=lwire_stab_p lab=stab}
C {lab_pin.sym} 180 550 0 0 {name=lwire_stab_m lab=vss}
T {stab, 40 um} 150 565 0 0 0.2 0.2 {}
C {capa.sym} 360 520 0 0 {name=Cwire_drain m=1 value=12f}
C {lab_pin.sym} 360 490 0 0 {name=lwire_drain_p lab=drain}
C {lab_pin.sym} 360 550 0 0 {name=lwire_drain_m lab=vss}
T {drain, 120 um} 330 565 0 0 0.2 0.2 {}
C {capa.sym} 540 520 0 0 {name=Cwire_out_match m=1 value=8f}
C {lab_pin.sym} 540 490 0 0 {name=lwire_out_match_p lab=out_match}
C {lab_pin.sym} 540 550 0 0 {name=lwire_out_match_m lab=vss}
T {out_match, 80 um} 510 565 0 0 0.2 0.2 {}
C {capa.sym} 720 520 0 0 {name=Cwire_rf_out m=1 value=4f}
C {lab_pin.sym} 720 490 0 0 {name=lwire_rf_out_p lab=rf_out}
C {lab_pin.sym} 720 550 0 0 {name=lwire_rf_out_m lab=vss}
T {rf_out, 40 um} 690 565 0 0 0.2 0.2 {}
