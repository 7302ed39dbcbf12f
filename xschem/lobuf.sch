v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Limiting LO buffer} 0 -440 0 0 0.4 0.4 {}
T {A preamplifier pair with poly loads drives a limiting pair with n+ diffusion loads directly.} 0 -390 0 0 0.25 0.25 {}
T {The bias block copies MP1 and MP2 for vb_lo, so their size and bias must not change.} 0 -360 0 0 0.25 0.25 {}
T {The preamplifier drop sets the limiter tail headroom, which is smallest at ss (about 0.2 V).} 0 -330 0 0 0.25 0.25 {}
T {CT sets the second-harmonic ripple on tl. Without it the I/Q amplitude imbalance of qgen} 0 -300 0 0 0.25 0.25 {}
T {turns into up to 1.1 degrees of phase error at ss_hot.} 0 -270 0 0 0.25 0.25 {}
T {Tail legs are n units of W = 10 um, L = 0.5 um on vbn_a or vbn_b.} 0 -240 0 0 0.25 0.25 {}
T {The limiter loads are n+ diffusion, not poly. Their smaller spread and larger positive temperature} 0 -210 0 0 0.25 0.25 {}
T {coefficient put the lowest load at ss_cold and the highest at ss_hot, so the LO common mode keeps} 0 -180 0 0 0.25 0.25 {}
T {VDD - 0.25 V at ss_cold while ff_hot keeps its swing. Poly of the same value at tt dropped 0.262 V there.} 0 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RP1
W=1.41
L=5.75
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {1.6 kohm, limiter drive at ff_hot} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RP2
W=1.41
L=5.75
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=pa_p}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {1.6 kohm, 0.5 V drop at ss_cold} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MP1
W=8
L=0.15
nf=2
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
T {fixed, bias replica for vb_lo} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MP2
W=8
L=0.15
nf=2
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
T {fixed, bias replica for vb_lo} 360 240 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_generic_nd.sym} 700 0 0 0 {name=RL1
W=1
L=3.55
model=res_generic_nd
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 30 0 0 {name=l20 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 680 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {419 ohm at tt, output pole 5.1 GHz at ss_hot} 730 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1000 0 0 0 {name=RL2
W=1
L=3.55
model=res_generic_nd
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 30 0 0 {name=l23 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 980 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {419 ohm, 0.222 V drop at ss_cold, 0.248 V at ff_rc_high} 1030 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=ML1
W=8
L=0.15
nf=2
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
T {W 8, input load vs tail headroom} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=ML2
W=8
L=0.15
nf=2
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
T {W 8, input load vs tail headroom} 1060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MTA
W=180
L=0.5
nf=18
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
T {18 units A, 0.9 mA} 760 440 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=CT model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l41 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1300 430 0 0 {name=l42 sig_type=std_logic lab=vss}
T {100 fF, tail ripple at 2 fLO, AM-to-PM} 1330 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=CwP1
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 0 {name=l43 sig_type=std_logic lab=pa_p}
C {lab_pin.sym} 0 630 0 0 {name=l44 sig_type=std_logic lab=vss}
T {wire estimate, preamplifier to limiter} 30 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 600 0 0 {name=CwP2
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 570 0 0 {name=l45 sig_type=std_logic lab=pa_n}
C {lab_pin.sym} 200 630 0 0 {name=l46 sig_type=std_logic lab=vss}
T {wire estimate, preamplifier to limiter} 230 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 600 0 0 {name=CwT1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 570 0 0 {name=l47 sig_type=std_logic lab=tp}
C {lab_pin.sym} 400 630 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wire estimate, tail} 430 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 600 0 0 {name=CwT2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 570 0 0 {name=l49 sig_type=std_logic lab=tl}
C {lab_pin.sym} 600 630 0 0 {name=l50 sig_type=std_logic lab=vss}
T {wire estimate, tail} 630 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 600 0 0 {name=CwO1
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 570 0 0 {name=l51 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 800 630 0 0 {name=l52 sig_type=std_logic lab=vss}
T {wire estimate, load to output pin} 830 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 600 0 0 {name=CwO2
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1000 570 0 0 {name=l53 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1000 630 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire estimate, load to output pin} 1030 640 0 0 0.2 0.2 {}
C {ipin.sym} 1700 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} 1700 30 0 0 {name=p2 lab=in_n}
C {opin.sym} 1700 60 0 0 {name=p3 lab=out_p}
C {opin.sym} 1700 90 0 0 {name=p4 lab=out_n}
C {iopin.sym} 1700 120 0 0 {name=p5 lab=vbn_a}
C {iopin.sym} 1700 150 0 0 {name=p6 lab=vbn_b}
C {iopin.sym} 1700 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} 1700 210 0 0 {name=p8 lab=vss}
