v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {upmixer: transmit I/Q upconversion mixer} 0 -700 0 0 0.6 0.6 {}
T {RC-CR quadrature, two limiting LO buffers, two Gilbert cells summing into one tank, source followers.} 0 -640 0 0 0.25 0.25 {}
T {The coil is a lumped model of the off-core 5 nH centre-tapped coil with its tap on vdd.} 0 -610 0 0 0.25 0.25 {}
C {bias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} -100 -40 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=hg}
C {lab_pin.sym} 100 -40 0 0 {name=l4 sig_type=std_logic lab=vbn_a}
C {lab_pin.sym} 100 0 0 0 {name=l5 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 100 40 0 0 {name=l6 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 0 -100 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {qgen.sym} 0 -400 0 0 {name=xqgen}
C {lab_pin.sym} -80 -430 0 0 {name=l9 sig_type=std_logic lab=lop}
C {lab_pin.sym} -80 -410 0 0 {name=l10 sig_type=std_logic lab=lon}
C {lab_pin.sym} 80 -430 0 0 {name=l11 sig_type=std_logic lab=li_p}
C {lab_pin.sym} 80 -410 0 0 {name=l12 sig_type=std_logic lab=li_n}
C {lab_pin.sym} 80 -390 0 0 {name=l13 sig_type=std_logic lab=lq_p}
C {lab_pin.sym} 80 -370 0 0 {name=l14 sig_type=std_logic lab=lq_n}
C {lab_pin.sym} -80 -390 0 0 {name=l15 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} -80 -370 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lobuf.sym} 500 -500 0 0 {name=xlobi}
C {lab_pin.sym} 420 -550 0 0 {name=l17 sig_type=std_logic lab=li_p}
C {lab_pin.sym} 420 -530 0 0 {name=l18 sig_type=std_logic lab=li_n}
C {lab_pin.sym} 580 -550 0 0 {name=l19 sig_type=std_logic lab=loi_p}
C {lab_pin.sym} 580 -530 0 0 {name=l20 sig_type=std_logic lab=loi_n}
C {lab_pin.sym} 420 -510 0 0 {name=l21 sig_type=std_logic lab=vbn_a}
C {lab_pin.sym} 420 -490 0 0 {name=l22 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 420 -470 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -450 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lobuf.sym} 500 -150 0 0 {name=xlobq}
C {lab_pin.sym} 420 -200 0 0 {name=l25 sig_type=std_logic lab=lq_p}
C {lab_pin.sym} 420 -180 0 0 {name=l26 sig_type=std_logic lab=lq_n}
C {lab_pin.sym} 580 -200 0 0 {name=l27 sig_type=std_logic lab=loq_p}
C {lab_pin.sym} 580 -180 0 0 {name=l28 sig_type=std_logic lab=loq_n}
C {lab_pin.sym} 420 -160 0 0 {name=l29 sig_type=std_logic lab=vbn_a}
C {lab_pin.sym} 420 -140 0 0 {name=l30 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 420 -120 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -100 0 0 {name=l32 sig_type=std_logic lab=vss}
C {iqcore.sym} 1000 -300 0 0 {name=xcore}
C {lab_pin.sym} 900 -520 0 0 {name=l33 sig_type=std_logic lab=bbi_p}
C {lab_pin.sym} 900 -500 0 0 {name=l34 sig_type=std_logic lab=bbi_n}
C {lab_pin.sym} 900 -480 0 0 {name=l35 sig_type=std_logic lab=bbq_p}
C {lab_pin.sym} 900 -460 0 0 {name=l36 sig_type=std_logic lab=bbq_n}
C {lab_pin.sym} 900 -440 0 0 {name=l37 sig_type=std_logic lab=loi_p}
C {lab_pin.sym} 900 -420 0 0 {name=l38 sig_type=std_logic lab=loi_n}
C {lab_pin.sym} 900 -400 0 0 {name=l39 sig_type=std_logic lab=loq_p}
C {lab_pin.sym} 900 -380 0 0 {name=l40 sig_type=std_logic lab=loq_n}
C {lab_pin.sym} 1100 -520 0 0 {name=l41 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1100 -500 0 0 {name=l42 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 900 -360 0 0 {name=l43 sig_type=std_logic lab=vbn_a}
C {lab_pin.sym} 900 -340 0 0 {name=l44 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 900 -320 0 0 {name=l45 sig_type=std_logic lab=vss}
C {tank.sym} 1500 -500 0 0 {name=xtank}
C {lab_pin.sym} 1400 -540 0 0 {name=l46 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1400 -520 0 0 {name=l47 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1600 -540 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {coil.sym} 1500 -250 0 0 {name=xcoil}
C {lab_pin.sym} 1420 -270 0 0 {name=l49 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1420 -230 0 0 {name=l50 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1580 -250 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {outbuf.sym} 1500 0 0 0 {name=xout}
C {lab_pin.sym} 1400 -120 0 0 {name=l52 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1400 -100 0 0 {name=l53 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1600 -120 0 0 {name=l54 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} 1600 -100 0 0 {name=l55 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} 1400 -80 0 0 {name=l56 sig_type=std_logic lab=vbn_a}
C {lab_pin.sym} 1400 -60 0 0 {name=l57 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 1400 -40 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -20 0 0 {name=l59 sig_type=std_logic lab=vss}
C {capa.sym} 2000 -500 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 2000 -530 0 0 {name=l60 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 2000 -470 0 0 {name=l61 sig_type=std_logic lab=vss}
T {wire estimate, tank route joining core, tank, coil and followers} 2020 -510 0 0 0.2 0.2 {}
C {capa.sym} 2200 -500 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} 2200 -530 0 0 {name=l62 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 2200 -470 0 0 {name=l63 sig_type=std_logic lab=vss}
T {wire estimate} 2220 -510 0 0 0.2 0.2 {}
C {capa.sym} 2000 -300 0 0 {name=Cw3 m=1 value=50f}
C {lab_pin.sym} 2000 -330 0 0 {name=l64 sig_type=std_logic lab=vbn_a}
C {lab_pin.sym} 2000 -270 0 0 {name=l65 sig_type=std_logic lab=vss}
T {wire estimate, gate line across the die} 2020 -310 0 0 0.2 0.2 {}
C {capa.sym} 2200 -300 0 0 {name=Cw4 m=1 value=50f}
C {lab_pin.sym} 2200 -330 0 0 {name=l66 sig_type=std_logic lab=vbn_b}
C {lab_pin.sym} 2200 -270 0 0 {name=l67 sig_type=std_logic lab=vss}
T {wire estimate} 2220 -310 0 0 0.2 0.2 {}
C {capa.sym} 2000 -100 0 0 {name=Cw5 m=1 value=15f}
C {lab_pin.sym} 2000 -130 0 0 {name=l68 sig_type=std_logic lab=lop}
C {lab_pin.sym} 2000 -70 0 0 {name=l69 sig_type=std_logic lab=vss}
T {wire estimate, LO input route} 2020 -110 0 0 0.2 0.2 {}
C {capa.sym} 2200 -100 0 0 {name=Cw6 m=1 value=15f}
C {lab_pin.sym} 2200 -130 0 0 {name=l70 sig_type=std_logic lab=lon}
C {lab_pin.sym} 2200 -70 0 0 {name=l71 sig_type=std_logic lab=vss}
T {wire estimate} 2220 -110 0 0 0.2 0.2 {}
C {iopin.sym} 2600 -600 0 0 {name=p72 lab=vdd}
C {iopin.sym} 2600 -560 0 0 {name=p73 lab=vss}
C {iopin.sym} 2600 -520 0 0 {name=p74 lab=en}
C {iopin.sym} 2600 -480 0 0 {name=p75 lab=hg}
C {iopin.sym} 2600 -440 0 0 {name=p76 lab=iref}
C {iopin.sym} 2600 -400 0 0 {name=p77 lab=lop}
C {iopin.sym} 2600 -360 0 0 {name=p78 lab=lon}
C {iopin.sym} 2600 -320 0 0 {name=p79 lab=bbi_p}
C {iopin.sym} 2600 -280 0 0 {name=p80 lab=bbi_n}
C {iopin.sym} 2600 -240 0 0 {name=p81 lab=bbq_p}
C {iopin.sym} 2600 -200 0 0 {name=p82 lab=bbq_n}
C {iopin.sym} 2600 -160 0 0 {name=p83 lab=rf_p}
C {iopin.sym} 2600 -120 0 0 {name=p84 lab=rf_n}
C {capa.sym} 2000 100 0 0 {name=Cw7 m=1 value=4f}
C {lab_pin.sym} 2000 70 0 0 {name=l200 sig_type=std_logic lab=li_p}
C {lab_pin.sym} 2000 130 0 0 {name=l201 sig_type=std_logic lab=vss}
T {route estimate, qgen to lobuf, about 30 um of metal2} 2020 90 0 0 0.2 0.2 {}
C {capa.sym} 2200 100 0 0 {name=Cw8 m=1 value=4f}
C {lab_pin.sym} 2200 70 0 0 {name=l202 sig_type=std_logic lab=li_n}
C {lab_pin.sym} 2200 130 0 0 {name=l203 sig_type=std_logic lab=vss}
C {capa.sym} 2400 100 0 0 {name=Cw9 m=1 value=4f}
C {lab_pin.sym} 2400 70 0 0 {name=l204 sig_type=std_logic lab=lq_p}
C {lab_pin.sym} 2400 130 0 0 {name=l205 sig_type=std_logic lab=vss}
C {capa.sym} 2600 100 0 0 {name=Cw10 m=1 value=4f}
C {lab_pin.sym} 2600 70 0 0 {name=l206 sig_type=std_logic lab=lq_n}
C {lab_pin.sym} 2600 130 0 0 {name=l207 sig_type=std_logic lab=vss}
C {capa.sym} 2000 300 0 0 {name=Cw11 m=1 value=8f}
C {lab_pin.sym} 2000 270 0 0 {name=l208 sig_type=std_logic lab=loi_p}
C {lab_pin.sym} 2000 330 0 0 {name=l209 sig_type=std_logic lab=vss}
T {route estimate, lobuf to the core's LO pins, about 60 um of metal2} 2020 290 0 0 0.2 0.2 {}
C {capa.sym} 2200 300 0 0 {name=Cw12 m=1 value=8f}
C {lab_pin.sym} 2200 270 0 0 {name=l210 sig_type=std_logic lab=loi_n}
C {lab_pin.sym} 2200 330 0 0 {name=l211 sig_type=std_logic lab=vss}
C {capa.sym} 2400 300 0 0 {name=Cw13 m=1 value=8f}
C {lab_pin.sym} 2400 270 0 0 {name=l212 sig_type=std_logic lab=loq_p}
C {lab_pin.sym} 2400 330 0 0 {name=l213 sig_type=std_logic lab=vss}
C {capa.sym} 2600 300 0 0 {name=Cw14 m=1 value=8f}
C {lab_pin.sym} 2600 270 0 0 {name=l214 sig_type=std_logic lab=loq_n}
C {lab_pin.sym} 2600 330 0 0 {name=l215 sig_type=std_logic lab=vss}
C {capa.sym} 2800 100 0 0 {name=Cw15 m=1 value=20f}
C {lab_pin.sym} 2800 70 0 0 {name=l216 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} 2800 130 0 0 {name=l217 sig_type=std_logic lab=vss}
C {capa.sym} 3000 100 0 0 {name=Cw16 m=1 value=20f}
C {lab_pin.sym} 3000 70 0 0 {name=l218 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} 3000 130 0 0 {name=l219 sig_type=std_logic lab=vss}
T {route estimate, followers to the output pins} 2820 90 0 0 0.2 0.2 {}
