v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 -120 170 120 170 {}
L 4 -120 -130 -120 170 {}
L 4 120 -130 120 170 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=vdd_bias dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vss dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=en_main dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=en_aux dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=iref dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=ibias_main dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=vbias_main dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=ithr_aux dir=out}
B 5 137.5 17.5 142.5 22.5 {name=ishift_aux dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=vcas dir=out}
B 5 137.5 97.5 142.5 102.5 {name=vcas_aux dir=out}
L 4 -140 -60 -120 -60 {}
T {vdd_bias} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {vss} -115 -26 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {en_main} -115 14 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {en_aux} -115 54 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
T {iref} -115 94 0 0 0.2 0.2 {}
L 4 140 -100 120 -100 {}
T {ibias_main} 115 -106 0 1 0.2 0.2 {}
L 4 140 -60 120 -60 {}
T {vbias_main} 115 -66 0 1 0.2 0.2 {}
L 4 140 -20 120 -20 {}
T {ithr_aux} 115 -26 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
T {ishift_aux} 115 14 0 1 0.2 0.2 {}
L 4 140 60 120 60 {}
T {vcas} 115 54 0 1 0.2 0.2 {}
L 4 120 100 140 100 {}
T {vcas_aux} 115 94 0 1 0.2 0.2 {}
T {@symname} -120 -160 0 0 0.25 0.25 {}
T {@name} -120 175 0 0 0.2 0.2 {}
