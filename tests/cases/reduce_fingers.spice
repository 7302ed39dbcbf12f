* Three fingers of one device, one of them turned round, a shorted dummy, a second gate and a capacitor
.subckt cell out in vb vss
X0 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.9 ps=6 w=3 l=0.15
X1 tail in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=6 as=0.5 ps=3 w=3 l=0.15
X2 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.9 ps=6 w=3 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=70 pd=500 as=0.9 ps=6 w=3 l=0.15
X4 tail vb vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45
+ ps=10.29 w=10 l=0.5
X5 vss vb tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X6 tail vss sky130_fd_pr__cap_mim_m3_1 l=4.91 w=4.91
C0 out vss 1.2f
.ends
