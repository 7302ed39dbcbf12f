v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO quadrature generator} 0 -440 0 0 0.4 0.4 {}
T {Each side has a one-stage RC-CR. The RC branch feeds I and the CR branch feeds Q.} 0 -390 0 0 0.25 0.25 {}
T {R*C = 650 ohm * 100 fF = 65 ps, so |Q/I| = 1 at 2.449 GHz. Q leads I by 90 degrees as long as li and lq} 0 -360 0 0 0.25 0.25 {}
T {carry equal load, so both branches face the same way and the li and lq routes must be drawn alike.} 0 -330 0 0 0.25 0.25 {}
T {vb_lo is a virtual ground for the differential LO and sets the preamplifier DC through RB, RI and RQ.} 0 -300 0 0 0.25 0.25 {}
T {MIM pin c1 is the met3 bottom plate. It goes to lop, lon, vb_lo or a_p and never to li or lq.} 0 -270 0 0 0.25 0.25 {}
T {At power-up vb_lo must deliver about 5 pC into the couplers, with 1 mA peak from an ideal step.} 0 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC1 model=cap_mim_m3_1 W=24.22 L=18.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=lop}
T {1.82 pF coupler, 36 ohm at 2.44 GHz, as two 24.22 x 18.5 units that fit the height of one drawn half.} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RB1
W=0.69
L=4.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=vss}
T {2.5 kohm, settles in 31 ns at ss_hot} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RI1
W=1.41
L=3.9
model=res_high_po
spiceprefix=X
mult=2}
C {lab_pin.sym} 600 -30 0 0 {name=l6 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 600 30 0 0 {name=l7 sig_type=std_logic lab=li_p}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {RC branch, 588 ohm as two parallel 1.41 x 3.9 units, interleaved with the other branch in the layout.} 630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CI1 model=cap_mim_m3_1 W=2.85 L=8.18 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l9 sig_type=std_logic lab=li_p}
C {lab_pin.sym} 900 30 0 0 {name=l10 sig_type=std_logic lab=vb_lo}
T {RC branch, 100 fF as two 2.85 x 8.18 units. Equal units keep 90 degrees with the drawn loads.} 930 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CQ1 model=cap_mim_m3_1 W=2.85 L=8.18 MF=2 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=lq_p}
C {lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=a_p}
T {CR branch, 100 fF as two 2.85 x 8.18 units. Equal units keep 90 degrees with the drawn loads.} 1230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RQ1
W=1.41
L=3.9
model=res_high_po
spiceprefix=X
mult=2}
C {lab_pin.sym} 1500 -30 0 0 {name=l13 sig_type=std_logic lab=lq_p}
C {lab_pin.sym} 1500 30 0 0 {name=l14 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 1480 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {CR branch, 588 ohm. The drawn lq track couples 10.8 fF to a, which adds to CQ, so R (C + 10.8 fF) = 65 ps centres Q/I at tt.} 1530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=CC2 model=cap_mim_m3_1 W=24.22 L=18.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l22 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 0 390 0 0 {name=l23 sig_type=std_logic lab=lon}
T {1.82 pF coupler, 36 ohm at 2.44 GHz, as two 24.22 x 18.5 units that fit the height of one drawn half.} 30 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 360 0 0 {name=RB2
W=0.69
L=4.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 330 0 0 {name=l24 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 300 390 0 0 {name=l25 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 280 360 0 0 {name=l26 sig_type=std_logic lab=vss}
T {2.5 kohm, settles in 31 ns at ss_hot} 330 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 360 0 0 {name=RI2
W=1.41
L=3.9
model=res_high_po
spiceprefix=X
mult=2}
C {lab_pin.sym} 600 330 0 0 {name=l27 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 600 390 0 0 {name=l28 sig_type=std_logic lab=li_n}
C {lab_pin.sym} 580 360 0 0 {name=l29 sig_type=std_logic lab=vss}
T {RC branch, 588 ohm as two parallel 1.41 x 3.9 units, interleaved with the other branch in the layout.} 630 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 360 0 0 {name=CI2 model=cap_mim_m3_1 W=2.85 L=8.18 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 330 0 0 {name=l30 sig_type=std_logic lab=li_n}
C {lab_pin.sym} 900 390 0 0 {name=l31 sig_type=std_logic lab=vb_lo}
T {RC branch, 100 fF as two 2.85 x 8.18 units. Equal units keep 90 degrees with the drawn loads.} 930 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 360 0 0 {name=CQ2 model=cap_mim_m3_1 W=2.85 L=8.18 MF=2 spiceprefix=X}
C {lab_pin.sym} 1200 330 0 0 {name=l32 sig_type=std_logic lab=lq_n}
C {lab_pin.sym} 1200 390 0 0 {name=l33 sig_type=std_logic lab=a_n}
T {CR branch, 100 fF as two 2.85 x 8.18 units. Equal units keep 90 degrees with the drawn loads.} 1230 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 360 0 0 {name=RQ2
W=1.41
L=3.9
model=res_high_po
spiceprefix=X
mult=2}
C {lab_pin.sym} 1500 330 0 0 {name=l34 sig_type=std_logic lab=lq_n}
C {lab_pin.sym} 1500 390 0 0 {name=l35 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 1480 360 0 0 {name=l36 sig_type=std_logic lab=vss}
T {CR branch, 588 ohm. The drawn lq track couples 10.8 fF to a, which adds to CQ, so R (C + 10.8 fF) = 65 ps centres Q/I at tt.} 1530 400 0 0 0.2 0.2 {}
C {ipin.sym} 1900 0 0 0 {name=p1 lab=lop}
C {ipin.sym} 1900 30 0 0 {name=p2 lab=lon}
C {opin.sym} 1900 60 0 0 {name=p3 lab=li_p}
C {opin.sym} 1900 90 0 0 {name=p4 lab=li_n}
C {opin.sym} 1900 120 0 0 {name=p5 lab=lq_p}
C {opin.sym} 1900 150 0 0 {name=p6 lab=lq_n}
C {iopin.sym} 1900 180 0 0 {name=p7 lab=vb_lo}
C {iopin.sym} 1900 210 0 0 {name=p8 lab=vss}
