v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Limiting LO buffer} 0 -440 0 0 0.4 0.4 {}
T {A preamplifier pair with poly loads drives a limiting pair with poly loads directly.} 0 -390 0 0 0.25 0.25 {}
T {The bias block's vb_lo replica runs at the 37.5 uA/um of an 8 um pair, so the 16 um pair sits about 40 mV higher on its tail.} 0 -360 0 0 0.25 0.25 {}
T {The preamplifier drop sets the limiter tail headroom, which is smallest at ss_hot (about 0.36 V).} 0 -330 0 0 0.25 0.25 {}
T {CT1 and CT2 set the second-harmonic ripple on tl. Without them the I/Q amplitude imbalance of qgen} 0 -300 0 0 0.25 0.25 {}
T {turns into up to 1.1 degrees of phase error at ss_hot.} 0 -270 0 0 0.25 0.25 {}
T {Tail legs are n units of W = 10 um, L = 0.5 um on vbn_a or vbn_b.} 0 -240 0 0 0.25 0.25 {}
T {The limiter loads are poly, whose model carries the contact heads. An n+ diffusion load with} 0 -210 0 0 0.25 0.25 {}
T {heads under 5 % of its value must be over 6 um wide, and its junction would pull the output} 0 -180 0 0 0.25 0.25 {}
T {pole under 3.5 GHz. The load value balances the drop at ss_cold against the swing at ff_hot.} 0 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RP1
W=1.41
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {1.4 kohm, gain against the pole of the limiter gates} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RP2
W=1.41
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=pa_p}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {1.4 kohm, 0.42 V drop at tt} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MP1
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} -20 200 0 0 {name=l8 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 230 0 1 {name=l9 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 200 0 1 {name=l10 sig_type=std_logic lab=vss}
T {W 16, preamplifier gain and limiting} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MP2
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 170 0 1 {name=l11 sig_type=std_logic lab=pa_p}
C {lab_pin.sym} 280 200 0 0 {name=l12 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 320 230 0 1 {name=l13 sig_type=std_logic lab=tp}
C {lab_pin.sym} 320 200 0 1 {name=l14 sig_type=std_logic lab=vss}
T {W 16, preamplifier gain and limiting} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 400 0 0 {name=MTP
W=120
L=0.5
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 370 0 1 {name=l15 sig_type=std_logic lab=tp}
C {lab_pin.sym} 130 400 0 0 {name=l16 sig_type=std_logic lab=vbn_a}
C {lab_pin.sym} 170 430 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 400 0 1 {name=l18 sig_type=std_logic lab=vss}
T {12 units A, 0.6 mA} 210 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RL1
W=2.85
L=1.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 30 0 0 {name=l20 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 680 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {poly, heads in the model, output pole 4.9 GHz at ss_hot with the route} 730 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RL2
W=2.85
L=1.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 30 0 0 {name=l23 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 980 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {0.242 V drop at ss_cold, 0.506 V of LO at ff_hot, every block drawn} 1030 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=ML1
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 170 0 1 {name=l25 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 680 200 0 0 {name=l26 sig_type=std_logic lab=pa_p}
C {lab_pin.sym} 720 230 0 1 {name=l27 sig_type=std_logic lab=tl}
C {lab_pin.sym} 720 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W 12, limiting against the output pole} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=ML2
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 1 {name=l29 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 980 200 0 0 {name=l30 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 1020 230 0 1 {name=l31 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1020 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {W 12, limiting against the output pole} 1060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MTA
W=220
L=0.5
nf=22
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 370 0 1 {name=l33 sig_type=std_logic lab=tl}
C {lab_pin.sym} 680 400 0 0 {name=l34 sig_type=std_logic lab=vbn_a}
C {lab_pin.sym} 720 430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {22 units A, 1.1 mA: with the 1.65 um loads, the pole and the ff_hot swing} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MTB
W=60
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 1 {name=l37 sig_type=std_logic lab=tl}
C {lab_pin.sym} 980 400 0 0 {name=l38 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 1020 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {6 units B, 0.3 mA in HG} 1060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=CT1 model=cap_mim_m3_1 W=4.91 L=4.91 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l41 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1300 430 0 0 {name=l42 sig_type=std_logic lab=vss}
T {100 fF with CT2, tail ripple at 2 fLO, AM-to-PM} 1330 440 0 0 0.2 0.2 {}
T {one unit over each tail half; 4.91 um on the kit grid gives 102.4 fF a pair (7 x 7 gave 102.2 fF)} 1330 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CT2 model=cap_mim_m3_1 W=4.91 L=4.91 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l43 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1600 430 0 0 {name=l44 sig_type=std_logic lab=vss}
C {ipin.sym} 1700 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} 1700 30 0 0 {name=p2 lab=in_n}
C {opin.sym} 1700 60 0 0 {name=p3 lab=out_p}
C {opin.sym} 1700 90 0 0 {name=p4 lab=out_n}
C {iopin.sym} 1700 120 0 0 {name=p5 lab=vbn_a}
C {iopin.sym} 1700 150 0 0 {name=p6 lab=vbn_b}
C {iopin.sym} 1700 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} 1700 210 0 0 {name=p8 lab=vss}
