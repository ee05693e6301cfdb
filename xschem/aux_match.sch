v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aux_match.sch : auxiliary-path input and output networks} -760 -440 0 0 0.4 0.4 {}
T {input DC block, 3 pF} -580 -160 0 0 0.2 0.2 {}
T {3.7 nH series: matches the drawn class-C gate,
whose wiring adds about 0.34 pF, and holds the
path phase spread to 12.4 degrees at the four corners} -340 -130 0 0 0.2 0.2 {}
T {400 ohm series-RC stabiliser: mu stays
above 1 with the larger gate swing} -80 50 0 0 0.2 0.2 {}
T {stabiliser return, 2 pF, small for a
short bias wake-up} -160 195 0 0 0.2 0.2 {}
T {choke return, 10 pF} 300 200 0 0 0.2 0.2 {}
T {1.6 nH choke: resonates the drawn drain,
whose wiring adds about 0.6 pF} 580 -225 0 0 0.2 0.2 {}
T {3.5 nH series arm: with the 0.6 pF shunt it sets the
aux load and holds the path within 14 degrees of the main} 780 -165 0 0 0.2 0.2 {}
T {output DC block, 10 pF} 1000 -90 0 0 0.2 0.2 {}
T {0.6 pF shunt arm at the 50 ohm side} 900 200 0 0 0.2 0.2 {}
T {Wire estimates at 0.1 fF per um of route to vss, a 1 to 2 um line of metal1
to metal3 over substrate (area and edge capacitance of met1 to met3 in the
kit's nominal standard-cell technology LEF). The lengths are those of a
plausible floor plan, not a drawn one: spirals 150 to 300 um across, each MIM
and resistor beside the inductor port it serves, and the choke and the series
arm meeting at the drain port. vdd_pa takes none, because the 10 pF choke
return holds it at RF ground. The straps to the sub-PA and the routes to the
hybrids are estimated at the top level.} -760 400 0 0 0.2 0.2 {}
T {rf_in, 40 um} -730 675 0 0 0.2 0.2 {}
T {in_block, 60 um} -550 675 0 0 0.2 0.2 {}
T {gate, 100 um} -370 675 0 0 0.2 0.2 {}
T {stab, 40 um} -190 675 0 0 0.2 0.2 {}
T {drain, 120 um} -10 675 0 0 0.2 0.2 {}
T {out_match, 80 um} 170 675 0 0 0.2 0.2 {}
T {rf_out, 40 um} 350 675 0 0 0.2 0.2 {}
N -760 -120 -600 -120 {lab=rf_in}
N -600 -60 -360 -60 {lab=in_block}
N -360 0 40 0 {lab=gate}
N -180 0 -180 30 {lab=gate}
N -180 90 -180 120 {lab=stab}
N -180 180 -180 240 {lab=vss}
N 200 -240 520 -240 {lab=vdd_pa}
N 280 -240 280 120 {lab=vdd_pa}
N 280 180 280 240 {lab=vss}
N 520 -240 520 -210 {lab=vdd_pa}
N 520 -150 520 -120 {lab=drain}
N 400 -120 760 -120 {lab=drain}
N 760 -60 980 -60 {lab=out_match}
N 880 -60 880 120 {lab=out_match}
N 880 180 880 240 {lab=vss}
N 980 0 1140 0 {lab=rf_out}
N -760 240 880 240 {lab=vss}
N -700 550 -700 570 {lab=rf_in}
N -700 630 -700 660 {lab=vss}
N -520 550 -520 570 {lab=in_block}
N -520 630 -520 660 {lab=vss}
N -340 550 -340 570 {lab=gate}
N -340 630 -340 660 {lab=vss}
N -160 550 -160 570 {lab=stab}
N -160 630 -160 660 {lab=vss}
N 20 550 20 570 {lab=drain}
N 20 630 20 660 {lab=vss}
N 200 550 200 570 {lab=out_match}
N 200 630 200 660 {lab=vss}
N 380 550 380 570 {lab=rf_out}
N 380 630 380 660 {lab=vss}
N -700 660 380 660 {lab=vss}
C {iopin.sym} -760 -120 0 1 {name=p1 lab=rf_in sim_pinnumber=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -90 0 0 {name=C1 W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {inductor_q10.sym} -360 -30 0 0 {name=L1 l=3.7n spiceprefix=X}
C {lab_wire.sym} -560 -60 2 0 {name=l1 sig_type=std_logic lab=in_block}
C {iopin.sym} 40 0 0 0 {name=p2 lab=gate sim_pinnumber=2}
C {sky130_fd_pr/res_generic_po.sym} -180 60 0 0 {name=R1 W=2 L=16.4 model=res_generic_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -180 150 0 0 {name=C3 W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_wire.sym} -180 105 0 1 {name=l2 sig_type=std_logic lab=stab}
C {iopin.sym} 200 -240 0 1 {name=p5 lab=vdd_pa sim_pinnumber=5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 150 0 0 {name=C4 W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {iopin.sym} 400 -120 0 1 {name=p3 lab=drain sim_pinnumber=3}
C {inductor_q10.sym} 520 -180 0 0 {name=L2 l=1.6n spiceprefix=X}
C {inductor_q10.sym} 760 -90 0 0 {name=L3 l=3.5n spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -30 0 0 {name=C7 W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_wire.sym} 780 -60 2 0 {name=l3 sig_type=std_logic lab=out_match}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 150 0 0 {name=C6 W=16.8 L=16.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {iopin.sym} 1140 0 0 0 {name=p4 lab=rf_out sim_pinnumber=4}
C {iopin.sym} -760 240 0 1 {name=p6 lab=vss sim_pinnumber=6}
C {code.sym} 1000 -440 0 0 {name=s1000-600 only_toplevel=false value=".include ../../spice/inductor_q10.spice"}
C {capa.sym} -700 600 0 0 {name=Cwire_rf_in m=1 value=4f}
C {lab_pin.sym} -700 550 0 0 {name=l4 sig_type=std_logic lab=rf_in}
C {capa.sym} -520 600 0 0 {name=Cwire_in_block m=1 value=6f}
C {lab_pin.sym} -520 550 0 0 {name=l5 sig_type=std_logic lab=in_block}
C {capa.sym} -340 600 0 0 {name=Cwire_gate m=1 value=10f}
C {lab_pin.sym} -340 550 0 0 {name=l6 sig_type=std_logic lab=gate}
C {capa.sym} -160 600 0 0 {name=Cwire_stab m=1 value=4f}
C {lab_pin.sym} -160 550 0 0 {name=l7 sig_type=std_logic lab=stab}
C {capa.sym} 20 600 0 0 {name=Cwire_drain m=1 value=12f}
C {lab_pin.sym} 20 550 0 0 {name=l8 sig_type=std_logic lab=drain}
C {capa.sym} 200 600 0 0 {name=Cwire_out_match m=1 value=8f}
C {lab_pin.sym} 200 550 0 0 {name=l9 sig_type=std_logic lab=out_match}
C {capa.sym} 380 600 0 0 {name=Cwire_rf_out m=1 value=4f}
C {lab_pin.sym} 380 550 0 0 {name=l10 sig_type=std_logic lab=rf_out}
C {lab_pin.sym} 380 660 0 1 {name=l11 sig_type=std_logic lab=vss}
