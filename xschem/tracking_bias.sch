v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tracking_bias.sch : sub-PA bias currents and cascode gates} -160 -460 0 0 0.4 0.4 {}
T {The main replica current is 20 times iref, which the weak-inversion
reference makes PTAT over diffusion resistance, so the main gm holds
over the corners. M11 closes a loop that holds the replica under
its cascode replica in main_pa, so its drain sits at the main drain.} -160 -400 0 0 0.25 0.25 {}
T {enable inverter,
minimum size} 95 128 0 0 0.2 0.2 {}
T {enable inverter,
minimum size} 95 428 0 0 0.2 0.2 {}
T {enable inverter,
minimum size} 355 128 0 0 0.2 0.2 {}
T {enable inverter,
minimum size} 355 428 0 0 0.2 0.2 {}
T {Precharge: while en_main is high and en_aux low (4 clk cycles), M44
charges the 440 pF vcas_aux bypass from vdd_bias and M49, M50 clamp it,
so the line stops near the replica's own level at every corner (1.46 V
against a final 1.41 V at ff_hot, the rail at ss_cold). M51 opens with
en_aux, one gate before M44 turns off, so the clamp never pulls the
line below its precharged level.} 460 -160 0 0 0.25 0.25 {}
T {precharge NAND, 8 um:
drives M44's gate} 615 128 0 0 0.2 0.2 {}
T {precharge NAND} 895 128 0 0 0.2 0.2 {}
T {precharge NAND} 895 288 0 0 0.2 0.2 {}
T {precharge NAND} 895 428 0 0 0.2 0.2 {}
T {input diode,
10.6 uA at tt} 1525 428 0 1 0.2 0.2 {}
T {sleep pull-down,
minimum size} 1295 428 0 0 0.2 0.2 {}
T {4:1, 42 uA into M8} 1755 428 0 0 0.2 0.2 {}
T {pfet unit:
0.24 uA/um} 1725 128 0 1 0.2 0.2 {}
T {sleep pull-up,
minimum size} 1235 128 0 0 0.2 0.2 {}
T {10.6 uA into M17} 1520 128 0 0 0.2 0.2 {}
T {aux threshold current,
40 uA at tt} 1955 128 0 0 0.2 0.2 {}
T {main replica current, 20 times iref,
for 6.8 mA in the 31:1 stack (tt)} 2215 128 0 0 0.2 0.2 {}
T {series switch, under 10 mV drop} 1955 288 0 0 0.2 0.2 {}
T {Main loop: ibias_main is the high-impedance node and C1 its
dominant pole. M11 is an lvt follower, so ibias_main sits 1.15 to
1.43 V: above the main drain plus the cascode replica's saturation
at ff_hot, and under the M10 compliance at ss_cold.} 1960 -150 0 0 0.25 0.25 {}
T {sleep pull-down,
minimum size} 2215 428 0 0 0.2 0.2 {}
T {20 pF: loop crossover
near 10 MHz} 2355 360 0 0 0.2 0.2 {}
T {follower, weak inversion:
wide for a low Vgs, so M10
keeps 100 mV at ss_cold} 2575 288 0 0 0.2 0.2 {}
T {follower sink, 1:2 with iref:
half the current lowers M11's Vgs} 2575 428 0 0 0.2 0.2 {}
T {Shift current: an lvt gate voltage over a diffusion resistor. R_shift
in aux_pa is the same diffusion, so the shift is 0.76 times that
gate voltage whatever the sheet resistance, and it rises at cold.} -100 670 0 0 0.25 0.25 {}
T {sleep pull-down,
minimum size} -5 1228 0 0 0.2 0.2 {}
T {sets v_node at its
lvt gate voltage} 250 1250 0 0 0.2 0.2 {}
T {pass device, lvt for headroom at 1.62 V,
0.15 V beyond Vdsat at ss_cold} 455 1228 0 0 0.2 0.2 {}
T {11.6 kohm: 47 uA
at tt; same diffusion
as R_shift} 560 1255 0 0 0.2 0.2 {}
T {sleep pull-up,
minimum size} 235 928 0 0 0.2 0.2 {}
T {L 2 um: mirror holds
its ratio; wide, so v_copy
leaves M18 its headroom} 515 928 0 0 0.2 0.2 {}
T {1:1 with M19} 715 928 0 0 0.2 0.2 {}
T {series switch, wide
for M22's headroom} 715 1088 0 0 0.2 0.2 {}
T {shift diode, weak
inversion; L 1.5 um lifts
its Vgs for M45's headroom} 1385 1228 0 1 0.2 0.2 {}
T {1.6:1 sink,
78 uA at tt,
0.26 to 0.33 V
across it} 885 1228 0 1 0.2 0.2 {}
T {sleep pull-down,
minimum size} 1175 1228 0 0 0.2 0.2 {}
T {copy of the
shift diode} 1615 1228 0 0 0.2 0.2 {}
T {sleep pull-up,
minimum size} 1515 1088 0 0 0.2 0.2 {}
T {returns the shift current,
1.62:1 with M22 at the same
drain voltage; 1.5 % over the
sink's 1.6:1 for the sink's
higher drain voltage, so the
aux replica keeps its own 42 uA} 1855 928 0 0 0.2 0.2 {}
T {Cascode gates: every device with a terminal on vcas or vcas_aux is
a 5 V device, because both carry 2.4 GHz ripple on up to 1.98 V.} 2100 690 0 0 0.25 0.25 {}
T {vcas switch: on at a 1.62 V gate
with the 5 V threshold at ss_cold} 2295 928 0 0 0.2 0.2 {}
T {0.74 kohm: isolates the switch
from the bypass in main_pa} 2300 1086 0 0 0.2 0.2 {}
T {sleep pull-down} 2435 1228 0 0 0.2 0.2 {}
T {sleep pull-up,
minimum size} 2535 928 0 0 0.2 0.2 {}
T {2:1 with iref} 2795 1228 0 0 0.2 0.2 {}
T {5 V diode} 2765 928 0 1 0.2 0.2 {}
T {13:1 into the cascode replica, a
clamp: 302 uA at ff_hot, where the
replica sets the line; in triode at
ss_cold (14 uA, line on vdd_bias),
ss_hot (134 uA) and tt (192 uA)} 3035 928 0 0 0.2 0.2 {}
T {aux cascode replica,
2.3 uA/um at ff_hot} 3035 1088 0 0 0.2 0.2 {}
T {lvt offset: with M37 puts
vcas_aux near 1.6 V at tt} 3035 1228 0 0 0.2 0.2 {}
T {precharge switch: 440 pF
within 1 % of vdd_bias at ss_cold
in the 125 ns before en_aux} 3335 928 0 0 0.2 0.2 {}
T {sleep pull-down, held off
while the line precharges} 3335 1088 0 0 0.2 0.2 {}
T {Wire estimates: 0.1 fF per um of route, a 1 um line of metal1 to
metal3 over substrate (92 to 107 aF/um from the area and edge
capacitances of the kit's technology LEF). Lengths come from a floor
plan of about 200 by 150 um, not a drawn one. Routes to the sub-PAs
are estimated at the top level.} -100 1500 0 0 0.25 0.25 {}
T {pgate, 150 um} -70 1775 0 0 0.2 0.2 {}
T {iref, 60 um} 110 1775 0 0 0.2 0.2 {}
T {en_main_b, 100 um} 290 1775 0 0 0.2 0.2 {}
T {en_aux_b, 120 um} 470 1775 0 0 0.2 0.2 {}
T {ibias_main, 50 um} 650 1775 0 0 0.2 0.2 {}
T {vbias_main, 50 um} 830 1775 0 0 0.2 0.2 {}
T {threshold_source, 20 um} 1010 1775 0 0 0.2 0.2 {}
T {ithr_aux, 50 um} 1190 1775 0 0 0.2 0.2 {}
T {ishift_aux, 50 um} 1370 1775 0 0 0.2 0.2 {}
T {v_drive, 20 um} 1550 1775 0 0 0.2 0.2 {}
T {v_node, 30 um} 1730 1775 0 0 0.2 0.2 {}
T {v_copy, 40 um} 1910 1775 0 0 0.2 0.2 {}
T {cold_source, 20 um} 2090 1775 0 0 0.2 0.2 {}
T {shift_gate, 80 um} 2270 1775 0 0 0.2 0.2 {}
T {return_source, 20 um} 2450 1775 0 0 0.2 0.2 {}
T {vcas_feed, 20 um} 2630 1775 0 0 0.2 0.2 {}
T {vcas, 30 um} 2810 1775 0 0 0.2 0.2 {}
T {cas_pgate, 40 um} 2990 1775 0 0 0.2 0.2 {}
T {vcas_aux, 50 um} 3170 1775 0 0 0.2 0.2 {}
T {cas_offset, 20 um} 3350 1775 0 0 0.2 0.2 {}
T {pre_b, 40 um} 3530 1775 0 0 0.2 0.2 {}
T {pre_mid, 5 um} 3710 1775 0 0 0.2 0.2 {}
N -200 0 2660 0 {lab=vdd_bias}
N -200 520 2660 520 {lab=vss}
N 80 0 80 70 {lab=vdd_bias}
N 80 100 90 100 {lab=vdd_bias}
N 90 70 90 100 {lab=vdd_bias}
N 80 70 90 70 {lab=vdd_bias}
N 80 430 80 520 {lab=vss}
N 80 400 90 400 {lab=vss}
N 90 400 90 430 {lab=vss}
N 80 430 90 430 {lab=vss}
N 20 100 40 100 {lab=en_main}
N 20 100 20 400 {lab=en_main}
N 20 400 40 400 {lab=en_main}
N -100 180 20 180 {lab=en_main}
N 80 130 80 370 {lab=en_main_b}
N 80 260 140 260 {lab=en_main_b}
N 340 0 340 70 {lab=vdd_bias}
N 340 100 350 100 {lab=vdd_bias}
N 350 70 350 100 {lab=vdd_bias}
N 340 70 350 70 {lab=vdd_bias}
N 340 430 340 520 {lab=vss}
N 340 400 350 400 {lab=vss}
N 350 400 350 430 {lab=vss}
N 340 430 350 430 {lab=vss}
N 280 100 300 100 {lab=en_aux}
N 280 100 280 400 {lab=en_aux}
N 280 400 300 400 {lab=en_aux}
N 240 340 280 340 {lab=en_aux}
N 340 130 340 370 {lab=en_aux_b}
N 340 260 400 260 {lab=en_aux_b}
N 600 0 600 70 {lab=vdd_bias}
N 600 100 610 100 {lab=vdd_bias}
N 610 70 610 100 {lab=vdd_bias}
N 600 70 610 70 {lab=vdd_bias}
N 540 100 560 100 {lab=en_main}
N 880 0 880 70 {lab=vdd_bias}
N 880 100 890 100 {lab=vdd_bias}
N 890 70 890 100 {lab=vdd_bias}
N 880 70 890 70 {lab=vdd_bias}
N 820 100 840 100 {lab=en_aux_b}
N 820 260 840 260 {lab=en_main}
N 880 430 880 520 {lab=vss}
N 880 400 890 400 {lab=vss}
N 890 400 890 430 {lab=vss}
N 880 430 890 430 {lab=vss}
N 820 400 840 400 {lab=en_aux_b}
N 600 130 600 170 {lab=pre_b}
N 600 170 880 170 {lab=pre_b}
N 880 130 880 230 {lab=pre_b}
N 880 290 880 370 {lab=pre_mid}
N 880 260 890 260 {lab=vss}
N 890 260 890 400 {lab=vss}
N 880 170 980 170 {lab=pre_b}
N 1280 430 1280 520 {lab=vss}
N 1280 400 1290 400 {lab=vss}
N 1290 400 1290 430 {lab=vss}
N 1280 430 1290 430 {lab=vss}
N 1220 400 1240 400 {lab=en_main_b}
N 1540 430 1540 520 {lab=vss}
N 1530 400 1540 400 {lab=vss}
N 1530 400 1530 430 {lab=vss}
N 1530 430 1540 430 {lab=vss}
N 1740 430 1740 520 {lab=vss}
N 1740 400 1750 400 {lab=vss}
N 1750 400 1750 430 {lab=vss}
N 1740 430 1750 430 {lab=vss}
N 1140 260 1540 260 {lab=iref}
N 1540 260 1540 370 {lab=iref}
N 1280 260 1280 370 {lab=iref}
N 1540 340 1620 340 {lab=iref}
N 1620 340 1620 400 {lab=iref}
N 1580 400 1700 400 {lab=iref}
N 1740 0 1740 70 {lab=vdd_bias}
N 1730 100 1740 100 {lab=vdd_bias}
N 1730 70 1730 100 {lab=vdd_bias}
N 1730 70 1740 70 {lab=vdd_bias}
N 1740 130 1740 370 {lab=pgate}
N 1220 0 1220 70 {lab=vdd_bias}
N 1220 100 1230 100 {lab=vdd_bias}
N 1230 70 1230 100 {lab=vdd_bias}
N 1220 70 1230 70 {lab=vdd_bias}
N 1160 100 1180 100 {lab=en_main}
N 1440 0 1440 70 {lab=vdd_bias}
N 1430 100 1440 100 {lab=vdd_bias}
N 1430 70 1430 100 {lab=vdd_bias}
N 1430 70 1440 70 {lab=vdd_bias}
N 1500 170 1740 170 {lab=pgate}
N 1500 100 1500 170 {lab=pgate}
N 1480 100 1500 100 {lab=pgate}
N 1220 170 1500 170 {lab=pgate}
N 1740 170 1800 170 {lab=pgate}
N 1800 100 1800 170 {lab=pgate}
N 1220 130 1220 170 {lab=pgate}
N 1440 130 1440 150 {lab=v_drive}
N 1940 0 1940 70 {lab=vdd_bias}
N 1940 100 1950 100 {lab=vdd_bias}
N 1950 70 1950 100 {lab=vdd_bias}
N 1940 70 1950 70 {lab=vdd_bias}
N 1780 100 1900 100 {lab=pgate}
N 2200 0 2200 70 {lab=vdd_bias}
N 2200 100 2210 100 {lab=vdd_bias}
N 2210 70 2210 100 {lab=vdd_bias}
N 2200 70 2210 70 {lab=vdd_bias}
N 1840 40 1840 100 {lab=pgate}
N 1840 40 2120 40 {lab=pgate}
N 2120 40 2120 100 {lab=pgate}
N 2120 100 2160 100 {lab=pgate}
N 1940 130 1940 230 {lab=threshold_source}
N 1880 260 1900 260 {lab=en_aux_b}
N 1940 260 1990 260 {lab=vdd_bias}
N 1940 290 1940 330 {lab=ithr_aux}
N 2200 430 2200 520 {lab=vss}
N 2200 400 2210 400 {lab=vss}
N 2210 400 2210 430 {lab=vss}
N 2200 430 2210 430 {lab=vss}
N 2140 400 2160 400 {lab=en_main_b}
N 2200 130 2200 370 {lab=ibias_main}
N 2200 260 2520 260 {lab=ibias_main}
N 2340 260 2340 290 {lab=ibias_main}
N 2340 350 2340 520 {lab=vss}
N 2560 0 2560 230 {lab=vdd_bias}
N 2560 430 2560 520 {lab=vss}
N 2560 400 2570 400 {lab=vss}
N 2570 400 2570 430 {lab=vss}
N 2560 430 2570 430 {lab=vss}
N 2500 400 2520 400 {lab=iref}
N 2560 290 2560 370 {lab=vbias_main}
N 2560 260 2610 260 {lab=vss}
N 2260 200 2260 260 {lab=ibias_main}
N 2560 330 2700 330 {lab=vbias_main}
N -200 800 3500 800 {lab=vdd_bias}
N -200 1320 3500 1320 {lab=vss}
N -20 1230 -20 1320 {lab=vss}
N -20 1200 -10 1200 {lab=vss}
N -10 1200 -10 1230 {lab=vss}
N -20 1230 -10 1230 {lab=vss}
N -80 1200 -60 1200 {lab=en_main_b}
N 180 1230 180 1320 {lab=vss}
N 170 1200 180 1200 {lab=vss}
N 170 1200 170 1230 {lab=vss}
N 170 1230 180 1230 {lab=vss}
N 180 970 180 1170 {lab=v_drive}
N -20 1140 -20 1170 {lab=v_drive}
N -20 1140 180 1140 {lab=v_drive}
N 180 1140 380 1140 {lab=v_drive}
N 380 1140 380 1200 {lab=v_drive}
N 380 1200 400 1200 {lab=v_drive}
N 440 1230 440 1250 {lab=v_node}
N 240 1240 440 1240 {lab=v_node}
N 240 1200 240 1240 {lab=v_node}
N 220 1200 240 1200 {lab=v_node}
N 440 1310 440 1320 {lab=vss}
N 420 1280 420 1320 {lab=vss}
N 440 1200 490 1200 {lab=vss}
N 220 800 220 870 {lab=vdd_bias}
N 220 900 230 900 {lab=vdd_bias}
N 230 870 230 900 {lab=vdd_bias}
N 220 870 230 870 {lab=vdd_bias}
N 160 900 180 900 {lab=en_main}
N 440 800 440 870 {lab=vdd_bias}
N 430 900 440 900 {lab=vdd_bias}
N 430 870 430 900 {lab=vdd_bias}
N 430 870 440 870 {lab=vdd_bias}
N 700 800 700 870 {lab=vdd_bias}
N 700 900 710 900 {lab=vdd_bias}
N 710 870 710 900 {lab=vdd_bias}
N 700 870 710 870 {lab=vdd_bias}
N 440 930 440 1170 {lab=v_copy}
N 220 930 220 970 {lab=v_copy}
N 220 970 440 970 {lab=v_copy}
N 440 970 500 970 {lab=v_copy}
N 500 900 500 970 {lab=v_copy}
N 480 900 660 900 {lab=v_copy}
N 700 930 700 1030 {lab=cold_source}
N 640 1060 660 1060 {lab=en_aux_b}
N 700 1060 750 1060 {lab=vdd_bias}
N 900 1230 900 1320 {lab=vss}
N 890 1200 900 1200 {lab=vss}
N 890 1200 890 1230 {lab=vss}
N 890 1230 900 1230 {lab=vss}
N 1160 1230 1160 1320 {lab=vss}
N 1160 1200 1170 1200 {lab=vss}
N 1170 1200 1170 1230 {lab=vss}
N 1160 1230 1170 1230 {lab=vss}
N 1100 1200 1120 1200 {lab=en_aux_b}
N 1400 1230 1400 1320 {lab=vss}
N 1390 1200 1400 1200 {lab=vss}
N 1390 1200 1390 1230 {lab=vss}
N 1390 1230 1400 1230 {lab=vss}
N 980 1150 1400 1150 {lab=shift_gate}
N 980 1150 980 1200 {lab=shift_gate}
N 940 1200 980 1200 {lab=shift_gate}
N 1160 1150 1160 1170 {lab=shift_gate}
N 1400 1150 1460 1150 {lab=shift_gate}
N 1460 1150 1460 1200 {lab=shift_gate}
N 900 1130 900 1170 {lab=ishift_aux}
N 1500 800 1500 1030 {lab=vdd_bias}
N 1600 800 1600 870 {lab=vdd_bias}
N 1840 800 1840 870 {lab=vdd_bias}
N 1840 900 1850 900 {lab=vdd_bias}
N 1850 870 1850 900 {lab=vdd_bias}
N 1840 870 1850 870 {lab=vdd_bias}
N 2280 800 2280 870 {lab=vdd_bias}
N 2280 900 2290 900 {lab=vdd_bias}
N 2290 870 2290 900 {lab=vdd_bias}
N 2280 870 2290 870 {lab=vdd_bias}
N 2220 900 2240 900 {lab=en_main_b}
N 2280 930 2280 1030 {lab=vcas_feed}
N 2240 1060 2260 1060 {lab=vss}
N 2240 1060 2240 1320 {lab=vss}
N 2420 1230 2420 1320 {lab=vss}
N 2420 1200 2430 1200 {lab=vss}
N 2430 1200 2430 1230 {lab=vss}
N 2420 1230 2430 1230 {lab=vss}
N 2360 1200 2380 1200 {lab=en_main_b}
N 2280 1090 2280 1120 {lab=vcas}
N 2280 1120 2520 1120 {lab=vcas}
N 2420 1120 2420 1170 {lab=vcas}
N 2520 800 2520 870 {lab=vdd_bias}
N 2520 900 2530 900 {lab=vdd_bias}
N 2530 870 2530 900 {lab=vdd_bias}
N 2520 870 2530 870 {lab=vdd_bias}
N 2460 900 2480 900 {lab=en_aux}
N 2780 1230 2780 1320 {lab=vss}
N 2780 1200 2790 1200 {lab=vss}
N 2790 1200 2790 1230 {lab=vss}
N 2780 1230 2790 1230 {lab=vss}
N 2720 1200 2740 1200 {lab=iref}
N 2780 800 2780 870 {lab=vdd_bias}
N 2770 900 2780 900 {lab=vdd_bias}
N 2770 870 2770 900 {lab=vdd_bias}
N 2770 870 2780 870 {lab=vdd_bias}
N 3020 800 3020 870 {lab=vdd_bias}
N 3020 900 3030 900 {lab=vdd_bias}
N 3030 870 3030 900 {lab=vdd_bias}
N 3020 870 3030 870 {lab=vdd_bias}
N 2780 930 2780 1170 {lab=cas_pgate}
N 2520 930 2520 970 {lab=cas_pgate}
N 2520 970 2780 970 {lab=cas_pgate}
N 2780 970 2840 970 {lab=cas_pgate}
N 2840 900 2840 970 {lab=cas_pgate}
N 2820 900 2980 900 {lab=cas_pgate}
N 3020 1230 3020 1320 {lab=vss}
N 3020 1200 3030 1200 {lab=vss}
N 3030 1200 3030 1230 {lab=vss}
N 3020 1230 3030 1230 {lab=vss}
N 3020 930 3020 1030 {lab=vcas_aux}
N 2960 1000 3020 1000 {lab=vcas_aux}
N 2960 1000 2960 1060 {lab=vcas_aux}
N 2960 1060 2980 1060 {lab=vcas_aux}
N 3020 1090 3020 1170 {lab=cas_offset}
N 2960 1140 3020 1140 {lab=cas_offset}
N 2960 1140 2960 1200 {lab=cas_offset}
N 2960 1200 2980 1200 {lab=cas_offset}
N 3020 1060 3030 1060 {lab=vss}
N 3030 1060 3030 1200 {lab=vss}
N 3320 800 3320 870 {lab=vdd_bias}
N 3320 900 3330 900 {lab=vdd_bias}
N 3330 870 3330 900 {lab=vdd_bias}
N 3320 870 3330 870 {lab=vdd_bias}
N 3260 900 3280 900 {lab=pre_b}
N 3320 1090 3320 1320 {lab=vss}
N 3320 1060 3330 1060 {lab=vss}
N 3330 1060 3330 1090 {lab=vss}
N 3320 1090 3330 1090 {lab=vss}
N 3260 1060 3280 1060 {lab=en_main_b}
N 3320 930 3320 970 {lab=vcas_aux}
N 3320 970 3320 1030 {lab=vcas_aux}
N 3020 970 3460 970 {lab=vcas_aux}
N -40 1650 -40 1670 {lab=pgate}
N -40 1730 -40 1760 {lab=vss}
N 140 1650 140 1670 {lab=iref}
N 140 1730 140 1760 {lab=vss}
N 320 1650 320 1670 {lab=en_main_b}
N 320 1730 320 1760 {lab=vss}
N 500 1650 500 1670 {lab=en_aux_b}
N 500 1730 500 1760 {lab=vss}
N 680 1650 680 1670 {lab=ibias_main}
N 680 1730 680 1760 {lab=vss}
N 860 1650 860 1670 {lab=vbias_main}
N 860 1730 860 1760 {lab=vss}
N 1040 1650 1040 1670 {lab=threshold_source}
N 1040 1730 1040 1760 {lab=vss}
N 1220 1650 1220 1670 {lab=ithr_aux}
N 1220 1730 1220 1760 {lab=vss}
N 1400 1650 1400 1670 {lab=ishift_aux}
N 1400 1730 1400 1760 {lab=vss}
N 1580 1650 1580 1670 {lab=v_drive}
N 1580 1730 1580 1760 {lab=vss}
N 1760 1650 1760 1670 {lab=v_node}
N 1760 1730 1760 1760 {lab=vss}
N 1940 1650 1940 1670 {lab=v_copy}
N 1940 1730 1940 1760 {lab=vss}
N 2120 1650 2120 1670 {lab=cold_source}
N 2120 1730 2120 1760 {lab=vss}
N 2300 1650 2300 1670 {lab=shift_gate}
N 2300 1730 2300 1760 {lab=vss}
N 2480 1730 2480 1760 {lab=vss}
N 2660 1650 2660 1670 {lab=vcas_feed}
N 2660 1730 2660 1760 {lab=vss}
N 2840 1650 2840 1670 {lab=vcas}
N 2840 1730 2840 1760 {lab=vss}
N 3020 1650 3020 1670 {lab=cas_pgate}
N 3020 1730 3020 1760 {lab=vss}
N 3200 1650 3200 1670 {lab=vcas_aux}
N 3200 1730 3200 1760 {lab=vss}
N 3380 1650 3380 1670 {lab=cas_offset}
N 3380 1730 3380 1760 {lab=vss}
N 3560 1650 3560 1670 {lab=pre_b}
N 3560 1730 3560 1760 {lab=vss}
N 3740 1650 3740 1670 {lab=pre_mid}
N 3740 1730 3740 1760 {lab=vss}
N -40 1760 3800 1760 {lab=vss}
C {iopin.sym} -200 0 0 1 {name=p2 lab=vdd_bias sim_pinnumber=1}
C {iopin.sym} -200 520 0 1 {name=p3 lab=vss sim_pinnumber=2}
C {ipin.sym} -100 180 0 0 {name=p4 lab=en_main sim_pinnumber=3}
C {sky130_fd_pr/pfet_01v8.sym} 60 100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 400 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 260 0 1 {name=l1 sig_type=std_logic lab=en_main_b}
C {ipin.sym} 240 340 0 0 {name=p5 lab=en_aux sim_pinnumber=4}
C {sky130_fd_pr/pfet_01v8.sym} 320 100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 260 0 1 {name=l2 sig_type=std_logic lab=en_aux_b}
C {sky130_fd_pr/pfet_01v8.sym} 580 100 0 0 {name=M40 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 100 0 0 {name=l3 sig_type=std_logic lab=en_main}
C {sky130_fd_pr/pfet_01v8.sym} 860 100 0 0 {name=M41 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 100 0 0 {name=l4 sig_type=std_logic lab=en_aux_b}
C {sky130_fd_pr/nfet_01v8.sym} 860 260 0 0 {name=M42 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 260 0 0 {name=l5 sig_type=std_logic lab=en_main}
C {sky130_fd_pr/nfet_01v8.sym} 860 400 0 0 {name=M43 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 400 0 0 {name=l6 sig_type=std_logic lab=en_aux_b}
C {lab_wire.sym} 880 310 0 0 {name=l7 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 980 170 0 1 {name=l8 sig_type=std_logic lab=pre_b}
C {iopin.sym} 1140 260 0 1 {name=p6 lab=iref sim_pinnumber=5}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 400 0 0 {name=l9 sig_type=std_logic lab=en_main_b}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 1 {name=M5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 400 0 0 {name=M7 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 100 0 1 {name=M8 L=1 W=192 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 100 0 0 {name=l10 sig_type=std_logic lab=en_main}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 1 {name=M16 L=1 W=48 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 150 0 0 {name=l11 sig_type=std_logic lab=v_drive}
C {sky130_fd_pr/pfet_01v8.sym} 1920 100 0 0 {name=M14 L=1 W=180 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2180 100 0 0 {name=M10 L=1 W=960 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1890 100 0 0 {name=l12 sig_type=std_logic lab=pgate}
C {sky130_fd_pr/pfet_01v8.sym} 1920 260 0 0 {name=M15 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1940 215 0 1 {name=l13 sig_type=std_logic lab=threshold_source}
C {lab_pin.sym} 1880 260 0 0 {name=l14 sig_type=std_logic lab=en_aux_b}
C {lab_pin.sym} 1990 260 0 1 {name=l15 sig_type=std_logic lab=vdd_bias}
C {lab_pin.sym} 1940 330 0 1 {name=l16 sig_type=std_logic lab=ithr_aux}
C {sky130_fd_pr/nfet_01v8.sym} 2180 400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 400 0 0 {name=l17 sig_type=std_logic lab=en_main_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 320 0 0 {name=C1 W=70 L=70 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 260 0 0 {name=M11 L=0.5 W=800 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2540 400 0 0 {name=M12 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 400 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2610 260 0 1 {name=l19 sig_type=std_logic lab=vss}
C {iopin.sym} 2260 200 0 0 {name=p7 lab=ibias_main sim_pinnumber=6}
C {opin.sym} 2700 330 0 0 {name=p8 lab=vbias_main sim_pinnumber=7}
C {lab_pin.sym} -200 800 0 0 {name=l20 sig_type=std_logic lab=vdd_bias}
C {lab_pin.sym} -200 1320 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -40 1200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1200 0 0 {name=l22 sig_type=std_logic lab=en_main_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1200 0 1 {name=M17 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1200 0 0 {name=M18 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 440 1280 0 0 {name=R1 W=1 L=97 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 180 970 0 0 {name=l23 sig_type=std_logic lab=v_drive}
C {lab_wire.sym} 320 1240 0 1 {name=l24 sig_type=std_logic lab=v_node}
C {lab_pin.sym} 490 1200 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 900 0 0 {name=l26 sig_type=std_logic lab=en_main}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 900 0 1 {name=M19 L=2 W=192 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 900 0 0 {name=M22 L=2 W=192 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 440 1020 0 1 {name=l27 sig_type=std_logic lab=v_copy}
C {sky130_fd_pr/pfet_01v8.sym} 680 1060 0 0 {name=M23 L=0.15 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 700 1015 0 1 {name=l28 sig_type=std_logic lab=cold_source}
C {lab_pin.sym} 640 1060 0 0 {name=l29 sig_type=std_logic lab=en_aux_b}
C {lab_pin.sym} 750 1060 0 1 {name=l30 sig_type=std_logic lab=vdd_bias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1200 0 1 {name=M25 L=1.5 W=240 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1200 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1200 0 0 {name=l31 sig_type=std_logic lab=en_aux_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1200 0 1 {name=M24 L=1.5 W=150 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 1100 1150 0 0 {name=l32 sig_type=std_logic lab=shift_gate}
C {iopin.sym} 900 1130 0 0 {name=p10 lab=ishift_aux sim_pinnumber=9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 900 0 0 {name=M29 L=2 W=311.8 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {opin.sym} 1960 1080 0 0 {name=p9 lab=ithr_aux sim_pinnumber=8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2260 900 0 0 {name=M31 L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 900 0 0 {name=l35 sig_type=std_logic lab=en_main_b}
C {sky130_fd_pr/res_high_po.sym} 2280 1060 0 0 {name=R2 W=1.41 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} 2280 970 0 0 {name=l36 sig_type=std_logic lab=vcas_feed}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1200 0 0 {name=M32 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2360 1200 0 0 {name=l37 sig_type=std_logic lab=en_main_b}
C {opin.sym} 2520 1120 0 0 {name=p11 lab=vcas sim_pinnumber=10}
C {sky130_fd_pr/pfet_01v8.sym} 2500 900 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 900 0 0 {name=l38 sig_type=std_logic lab=en_aux}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1200 0 0 {name=M33 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1200 0 0 {name=l39 sig_type=std_logic lab=iref}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 900 0 1 {name=M34 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 900 0 0 {name=M35 L=0.5 W=130 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_wire.sym} 2780 1060 0 1 {name=l40 sig_type=std_logic lab=cas_pgate}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 1060 0 0 {name=M37 L=0.5 W=130 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1200 0 0 {name=M38 L=0.15 W=65 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 3020 1110 0 0 {name=l41 sig_type=std_logic lab=cas_offset}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 900 0 0 {name=M44 L=0.5 W=780 nf=78 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3260 900 0 0 {name=l42 sig_type=std_logic lab=pre_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 1060 0 0 {name=M39 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3260 1060 0 0 {name=l43 sig_type=std_logic lab=en_main_b}
C {opin.sym} 3460 970 0 0 {name=p12 lab=vcas_aux sim_pinnumber=11}
C {capa.sym} -40 1700 0 0 {name=C2 m=1 value=15f}
C {lab_pin.sym} -40 1650 0 0 {name=l44 sig_type=std_logic lab=pgate}
C {capa.sym} 140 1700 0 0 {name=C3 m=1 value=6f}
C {lab_pin.sym} 140 1650 0 0 {name=l45 sig_type=std_logic lab=iref}
C {capa.sym} 320 1700 0 0 {name=C4 m=1 value=10f}
C {lab_pin.sym} 320 1650 0 0 {name=l46 sig_type=std_logic lab=en_main_b}
C {capa.sym} 500 1700 0 0 {name=C5 m=1 value=12f}
C {lab_pin.sym} 500 1650 0 0 {name=l47 sig_type=std_logic lab=en_aux_b}
C {capa.sym} 680 1700 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 680 1650 0 0 {name=l48 sig_type=std_logic lab=ibias_main}
C {capa.sym} 860 1700 0 0 {name=C7 m=1 value=5f}
C {lab_pin.sym} 860 1650 0 0 {name=l49 sig_type=std_logic lab=vbias_main}
C {capa.sym} 1040 1700 0 0 {name=C8 m=1 value=2f}
C {lab_pin.sym} 1040 1650 0 0 {name=l50 sig_type=std_logic lab=threshold_source}
C {capa.sym} 1220 1700 0 0 {name=C9 m=1 value=5f}
C {lab_pin.sym} 1220 1650 0 0 {name=l51 sig_type=std_logic lab=ithr_aux}
C {capa.sym} 1400 1700 0 0 {name=C10 m=1 value=5f}
C {lab_pin.sym} 1400 1650 0 0 {name=l52 sig_type=std_logic lab=ishift_aux}
C {capa.sym} 1580 1700 0 0 {name=C11 m=1 value=2f}
C {lab_pin.sym} 1580 1650 0 0 {name=l53 sig_type=std_logic lab=v_drive}
C {capa.sym} 1760 1700 0 0 {name=C12 m=1 value=3f}
C {lab_pin.sym} 1760 1650 0 0 {name=l54 sig_type=std_logic lab=v_node}
C {capa.sym} 1940 1700 0 0 {name=C13 m=1 value=4f}
C {lab_pin.sym} 1940 1650 0 0 {name=l55 sig_type=std_logic lab=v_copy}
C {capa.sym} 2120 1700 0 0 {name=C14 m=1 value=2f}
C {lab_pin.sym} 2120 1650 0 0 {name=l56 sig_type=std_logic lab=cold_source}
C {capa.sym} 2300 1700 0 0 {name=C15 m=1 value=8f}
C {lab_pin.sym} 2300 1650 0 0 {name=l57 sig_type=std_logic lab=shift_gate}
C {capa.sym} 2480 1700 0 0 {name=C16 m=1 value=2f}
C {lab_pin.sym} 2480 1650 0 0 {name=l58 sig_type=std_logic lab=return_source}
C {capa.sym} 2660 1700 0 0 {name=C17 m=1 value=2f}
C {lab_pin.sym} 2660 1650 0 0 {name=l59 sig_type=std_logic lab=vcas_feed}
C {capa.sym} 2840 1700 0 0 {name=C18 m=1 value=3f}
C {lab_pin.sym} 2840 1650 0 0 {name=l60 sig_type=std_logic lab=vcas}
C {capa.sym} 3020 1700 0 0 {name=C19 m=1 value=4f}
C {lab_pin.sym} 3020 1650 0 0 {name=l61 sig_type=std_logic lab=cas_pgate}
C {capa.sym} 3200 1700 0 0 {name=C20 m=1 value=5f}
C {lab_pin.sym} 3200 1650 0 0 {name=l62 sig_type=std_logic lab=vcas_aux}
C {capa.sym} 3380 1700 0 0 {name=C21 m=1 value=2f}
C {lab_pin.sym} 3380 1650 0 0 {name=l63 sig_type=std_logic lab=cas_offset}
C {capa.sym} 3560 1700 0 0 {name=C22 m=1 value=4f}
C {lab_pin.sym} 3560 1650 0 0 {name=l64 sig_type=std_logic lab=pre_b}
C {capa.sym} 3740 1700 0 0 {name=C23 m=1 value=0.5f}
C {lab_pin.sym} 3740 1650 0 0 {name=l65 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 3800 1760 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1090 0 1 {name=l101 sig_type=std_logic lab=shift_input}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1140 0 1 {name=M45 L=1 W=150 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 1140 0 1 {name=l102 sig_type=std_logic lab=shift_input}
C {lab_pin.sym} 1400 1140 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1170 0 0 {name=l104 sig_type=std_logic lab=shift_tail}
N 1400 1110 1480 1110 {lab=shift_gate}
N 1480 1110 1480 1150 {lab=shift_gate}
N 1460 1150 1480 1150 {lab=shift_gate}
N 1440 1200 1460 1200 {lab=shift_gate}
C {sky130_fd_pr/res_generic_nd.sym} 1600 1060 0 0 {name=R3 W=1 L=45 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1030 0 1 {name=l105 sig_type=std_logic lab=shift_input}
C {lab_pin.sym} 1600 1090 0 1 {name=l106 sig_type=std_logic lab=shift_gate}
C {lab_pin.sym} 1580 1060 0 0 {name=l107 sig_type=std_logic lab=vss}
T {cascode of the shift diode:
M24 sits near the sink's
drain voltage} 1375 1020 0 1 0.2 0.2 {}
T {5.2 kohm: I R puts M24's
drain 0.23 to 0.25 V} 1635 1088 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 900 0 0 {name=l108 sig_type=std_logic lab=v_copy}
N 1840 930 1840 990 {lab=return_source}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1020 0 0 {name=M46 L=0.15 W=38 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1020 0 0 {name=l109 sig_type=std_logic lab=en_aux_b}
N 1840 1020 1860 1020 {lab=vdd_bias}
C {lab_pin.sym} 1860 1020 0 1 {name=l110 sig_type=std_logic lab=vdd_bias}
N 1840 1050 1840 1080 {lab=ithr_aux}
N 1840 1080 1960 1080 {lab=ithr_aux}
T {series switch, 1.6 times M23} 1875 1048 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3640 1060 0 0 {name=M49 L=0.5 W=9000 nf=900 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3660 1030 0 1 {name=l112 sig_type=std_logic lab=vcas_aux}
C {lab_pin.sym} 3660 1060 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3640 1200 0 0 {name=M50 L=0.15 W=4500 nf=1800 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3660 1200 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3640 1340 0 0 {name=M51 L=0.15 W=1000 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1340 0 0 {name=l119 sig_type=std_logic lab=en_aux_b}
C {lab_pin.sym} 3660 1340 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 1370 0 1 {name=l122 sig_type=std_logic lab=vss}
T {precharge clamp, 69 times
M37: holds the precharge at
the replica's level} 3695 1048 0 0 0.2 0.2 {}
T {69 times M38} 3695 1228 0 0 0.2 0.2 {}
T {on until en_aux rises,
so the clamp lets go
after M44} 3695 1368 0 0 0.2 0.2 {}
N 2480 1650 2480 1670 {lab=return_source}
C {capa.sym} 3920 1700 0 0 {name=C24 m=1 value=2f}
N 3920 1730 3920 1760 {lab=vss}
C {lab_pin.sym} 3920 1760 0 0 {name=l125 sig_type=std_logic lab=vss}
T {shift_input, 20 um} 3890 1775 0 0 0.2 0.2 {}
N 3920 1650 3920 1670 {lab=shift_input}
C {lab_pin.sym} 3920 1650 0 0 {name=l126 sig_type=std_logic lab=shift_input}
C {capa.sym} 4100 1700 0 0 {name=C25 m=1 value=2f}
N 4100 1730 4100 1760 {lab=vss}
C {lab_pin.sym} 4100 1760 0 0 {name=l128 sig_type=std_logic lab=vss}
T {shift_tail, 20 um} 4070 1775 0 0 0.2 0.2 {}
N 4100 1650 4100 1670 {lab=shift_tail}
C {lab_pin.sym} 4100 1650 0 0 {name=l129 sig_type=std_logic lab=shift_tail}
C {capa.sym} 4280 1700 0 0 {name=C26 m=1 value=4f}
N 4280 1730 4280 1760 {lab=vss}
C {lab_pin.sym} 4280 1760 0 0 {name=l131 sig_type=std_logic lab=vss}
T {pre_offset, 40 um} 4250 1775 0 0 0.2 0.2 {}
N 4280 1650 4280 1670 {lab=pre_offset}
C {lab_pin.sym} 4280 1650 0 0 {name=l132 sig_type=std_logic lab=pre_offset}
C {capa.sym} 4460 1700 0 0 {name=C27 m=1 value=4f}
N 4460 1730 4460 1760 {lab=vss}
C {lab_pin.sym} 4460 1760 0 0 {name=l134 sig_type=std_logic lab=vss}
T {pre_tail, 40 um} 4430 1775 0 0 0.2 0.2 {}
N 4460 1650 4460 1670 {lab=pre_tail}
C {lab_pin.sym} 4460 1650 0 0 {name=l135 sig_type=std_logic lab=pre_tail}
C {lab_wire.sym} 1840 960 0 1 {name=l200 sig_type=std_logic lab=return_source}

N 3620 1060 3620 1030 {lab=vcas_aux}
N 3620 1030 3660 1030 {lab=vcas_aux}
N 3660 1090 3660 1170 {lab=pre_offset}
N 3620 1200 3620 1170 {lab=pre_offset}
N 3620 1170 3660 1170 {lab=pre_offset}
N 3660 1230 3660 1310 {lab=pre_tail}
C {lab_wire.sym} 3660 1130 0 1 {name=l201 sig_type=std_logic lab=pre_offset}
C {lab_wire.sym} 3660 1270 0 1 {name=l202 sig_type=std_logic lab=pre_tail}
