v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output source followers} 0 -300 0 0 0.5 0.5 {}
T {Each output sits near vdd - 0.9 V and drives 300 fF. The next stage AC-couples.} 0 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MFp L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {40/0.15: gm near 15 mS at 1.5 mA against 217 ohm of load} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MFn L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MKAp L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 20 230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l11 sig_type=std_logic lab=vbn_a}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {8 units, 0.4 mA, group A} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MKBp L=0.5 W=220 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 220 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l15 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 220 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {22 units, 1.1 mA, group B} 260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MKAn L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 420 230 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l19 sig_type=std_logic lab=vbn_a}
C {lab_pin.sym} 420 200 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MKBn L=0.5 W=220 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l21 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 620 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l23 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 620 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {iopin.sym} 1100 -100 0 0 {name=p33 lab=in_p}
C {iopin.sym} 1100 -60 0 0 {name=p34 lab=in_n}
C {iopin.sym} 1100 -20 0 0 {name=p35 lab=out_p}
C {iopin.sym} 1100 20 0 0 {name=p36 lab=out_n}
C {iopin.sym} 1100 60 0 0 {name=p37 lab=vbn_a}
C {iopin.sym} 1100 100 0 0 {name=p38 lab=vbn_b}
C {iopin.sym} 1100 140 0 0 {name=p39 lab=vdd}
C {iopin.sym} 1100 180 0 0 {name=p40 lab=vss}
