* extracted_fingers.spice : four fingers, one of them reversed, and wiring
.subckt core in out vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.7 ps=5.6 w=2.5 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X5 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=400m ps=2.8 w=2.5 l=0.15
X3 out vss vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X4 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw1 out vss 1.5e-14
Cw2 in vss 2e-15
.ends core
