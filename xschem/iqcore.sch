v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gilbert cells I and Q} 0 -520 0 0 0.5 0.5 {}
T {Each Gm device has its own split tail (groups A and B) and the degeneration resistor sits between the sources.} 0 -470 0 0 0.25 0.25 {}
T {Both quads drive the same outputs, so the I and Q currents sum in the shared tank.} 0 -440 0 0 0.25 0.25 {}
T {I cell} 0 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=MSi1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l1 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 20 -220 0 0 {name=l2 sig_type=std_logic lab=ci_p}
C {lab_pin.sym} -20 -250 0 0 {name=l3 sig_type=std_logic lab=loi_p}
C {lab_pin.sym} 20 -250 0 0 {name=l4 sig_type=std_logic lab=vss}
T {lvt 20/0.15: sized for eta and LO load, not matching} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -250 0 0 {name=MSi2 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l5 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 320 -220 0 0 {name=l6 sig_type=std_logic lab=ci_p}
C {lab_pin.sym} 280 -250 0 0 {name=l7 sig_type=std_logic lab=loi_n}
C {lab_pin.sym} 320 -250 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -250 0 0 {name=MSi3 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l9 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 620 -220 0 0 {name=l10 sig_type=std_logic lab=ci_n}
C {lab_pin.sym} 580 -250 0 0 {name=l11 sig_type=std_logic lab=loi_p}
C {lab_pin.sym} 620 -250 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -250 0 0 {name=MSi4 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=l13 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 920 -220 0 0 {name=l14 sig_type=std_logic lab=ci_n}
C {lab_pin.sym} 880 -250 0 0 {name=l15 sig_type=std_logic lab=loi_n}
C {lab_pin.sym} 920 -250 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -50 0 0 {name=MGip L=0.3 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -80 0 0 {name=l17 sig_type=std_logic lab=ci_p}
C {lab_pin.sym} 170 -20 0 0 {name=l18 sig_type=std_logic lab=si_p}
C {lab_pin.sym} 130 -50 0 0 {name=l19 sig_type=std_logic lab=bbi_p}
C {lab_pin.sym} 170 -50 0 0 {name=l20 sig_type=std_logic lab=vss}
T {120/0.3, 1 mA: regular Vt leaves the Gm and tail about 90 mV each above Vdsat at ss_hot} 210 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -50 0 0 {name=MGin L=0.3 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -80 0 0 {name=l21 sig_type=std_logic lab=ci_n}
C {lab_pin.sym} 770 -20 0 0 {name=l22 sig_type=std_logic lab=si_n}
C {lab_pin.sym} 730 -50 0 0 {name=l23 sig_type=std_logic lab=bbi_n}
C {lab_pin.sym} 770 -50 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 50 0 0 {name=RSi W=5.73 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 20 0 0 {name=l25 sig_type=std_logic lab=si_p}
C {lab_pin.sym} 450 80 0 0 {name=l26 sig_type=std_logic lab=si_n}
C {lab_pin.sym} 430 50 0 0 {name=l27 sig_type=std_logic lab=vss}
T {R_S 190 ohm: Gm = 1/(R_S + 2/gm) near 2.6 mS, for 2 dB of gain margin with every block drawn} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MTAip L=0.5 W=70 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l28 sig_type=std_logic lab=si_p}
C {lab_pin.sym} 120 230 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 200 0 0 {name=l30 sig_type=std_logic lab=vbn_a}
C {lab_pin.sym} 120 200 0 0 {name=l31 sig_type=std_logic lab=vss}
T {7 units, 0.35 mA, group A} 160 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MTBip L=0.5 W=130 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l32 sig_type=std_logic lab=si_p}
C {lab_pin.sym} 320 230 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l34 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 320 200 0 0 {name=l35 sig_type=std_logic lab=vss}
T {13 units, 0.65 mA, group B} 360 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MTAin L=0.5 W=70 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l36 sig_type=std_logic lab=si_n}
C {lab_pin.sym} 720 230 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 200 0 0 {name=l38 sig_type=std_logic lab=vbn_a}
C {lab_pin.sym} 720 200 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MTBin L=0.5 W=130 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l40 sig_type=std_logic lab=si_n}
C {lab_pin.sym} 920 230 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l42 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 920 200 0 0 {name=l43 sig_type=std_logic lab=vss}
T {Q cell} 1400 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -250 0 0 {name=MSq1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 0 {name=l56 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1420 -220 0 0 {name=l57 sig_type=std_logic lab=cq_p}
C {lab_pin.sym} 1380 -250 0 0 {name=l58 sig_type=std_logic lab=loq_p}
C {lab_pin.sym} 1420 -250 0 0 {name=l59 sig_type=std_logic lab=vss}
T {lvt 20/0.15: sized for eta and LO load, not matching} 1460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -250 0 0 {name=MSq2 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -280 0 0 {name=l60 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1720 -220 0 0 {name=l61 sig_type=std_logic lab=cq_p}
C {lab_pin.sym} 1680 -250 0 0 {name=l62 sig_type=std_logic lab=loq_n}
C {lab_pin.sym} 1720 -250 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -250 0 0 {name=MSq3 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 0 {name=l64 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2020 -220 0 0 {name=l65 sig_type=std_logic lab=cq_n}
C {lab_pin.sym} 1980 -250 0 0 {name=l66 sig_type=std_logic lab=loq_p}
C {lab_pin.sym} 2020 -250 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -250 0 0 {name=MSq4 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -280 0 0 {name=l68 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2320 -220 0 0 {name=l69 sig_type=std_logic lab=cq_n}
C {lab_pin.sym} 2280 -250 0 0 {name=l70 sig_type=std_logic lab=loq_n}
C {lab_pin.sym} 2320 -250 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -50 0 0 {name=MGqp L=0.3 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -80 0 0 {name=l72 sig_type=std_logic lab=cq_p}
C {lab_pin.sym} 1570 -20 0 0 {name=l73 sig_type=std_logic lab=sq_p}
C {lab_pin.sym} 1530 -50 0 0 {name=l74 sig_type=std_logic lab=bbq_p}
C {lab_pin.sym} 1570 -50 0 0 {name=l75 sig_type=std_logic lab=vss}
T {120/0.3, 1 mA: regular Vt leaves the Gm and tail about 90 mV each above Vdsat at ss_hot} 1610 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -50 0 0 {name=MGqn L=0.3 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -80 0 0 {name=l76 sig_type=std_logic lab=cq_n}
C {lab_pin.sym} 2170 -20 0 0 {name=l77 sig_type=std_logic lab=sq_n}
C {lab_pin.sym} 2130 -50 0 0 {name=l78 sig_type=std_logic lab=bbq_n}
C {lab_pin.sym} 2170 -50 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1850 50 0 0 {name=RSq W=5.73 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1850 20 0 0 {name=l80 sig_type=std_logic lab=sq_p}
C {lab_pin.sym} 1850 80 0 0 {name=l81 sig_type=std_logic lab=sq_n}
C {lab_pin.sym} 1830 50 0 0 {name=l82 sig_type=std_logic lab=vss}
T {R_S 190 ohm: Gm = 1/(R_S + 2/gm) near 2.6 mS, for 2 dB of gain margin with every block drawn} 1870 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MTAqp L=0.5 W=70 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l83 sig_type=std_logic lab=sq_p}
C {lab_pin.sym} 1520 230 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l85 sig_type=std_logic lab=vbn_a}
C {lab_pin.sym} 1520 200 0 0 {name=l86 sig_type=std_logic lab=vss}
T {7 units, 0.35 mA, group A} 1560 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MTBqp L=0.5 W=130 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l87 sig_type=std_logic lab=sq_p}
C {lab_pin.sym} 1720 230 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 200 0 0 {name=l89 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 1720 200 0 0 {name=l90 sig_type=std_logic lab=vss}
T {13 units, 0.65 mA, group B} 1760 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MTAqn L=0.5 W=70 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l91 sig_type=std_logic lab=sq_n}
C {lab_pin.sym} 2120 230 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 200 0 0 {name=l93 sig_type=std_logic lab=vbn_a}
C {lab_pin.sym} 2120 200 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MTBqn L=0.5 W=130 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l95 sig_type=std_logic lab=sq_n}
C {lab_pin.sym} 2320 230 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 200 0 0 {name=l97 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 2320 200 0 0 {name=l98 sig_type=std_logic lab=vss}
C {iopin.sym} 2700 -400 0 0 {name=p115 lab=bbi_p}
C {iopin.sym} 2700 -360 0 0 {name=p116 lab=bbi_n}
C {iopin.sym} 2700 -320 0 0 {name=p117 lab=bbq_p}
C {iopin.sym} 2700 -280 0 0 {name=p118 lab=bbq_n}
C {iopin.sym} 2700 -240 0 0 {name=p119 lab=loi_p}
C {iopin.sym} 2700 -200 0 0 {name=p120 lab=loi_n}
C {iopin.sym} 2700 -160 0 0 {name=p121 lab=loq_p}
C {iopin.sym} 2700 -120 0 0 {name=p122 lab=loq_n}
C {iopin.sym} 2700 -80 0 0 {name=p123 lab=out_p}
C {iopin.sym} 2700 -40 0 0 {name=p124 lab=out_n}
C {iopin.sym} 2700 0 0 0 {name=p125 lab=vbn_a}
C {iopin.sym} 2700 40 0 0 {name=p126 lab=vbn_b}
C {iopin.sym} 2700 80 0 0 {name=p127 lab=vss}
