v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shared tank: tuning MIM and poly loads} 0 -300 0 0 0.5 0.5 {}
T {The coil (off-core, block coil) sits in parallel at the top level with its centre tap on vdd.} 0 -250 0 0 0.25 0.25 {}
T {The MIM is tuned on the whole mixer, since switch drains, follower gates and wires add to it.} 0 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RLp W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {510 ohm: with the coil, loaded Q near 5 (R_t about 383 ohm)} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RLn W=2.85 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l5 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {Poly bodies sit over n-well tied to vdd.} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CTa model=cap_mim_m3_1 W=13.0 L=13.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l7 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 0 230 0 0 {name=l8 sig_type=std_logic lab=out_n}
T {0.35 pF each, tuned on the whole mixer with every block extracted, for the worse of ss_hot and ff_hot. The halves face opposite ways, so each node sees one top and one bottom plate} 20 190 0 0 0.2 0.2 {}
T {W and L equal the unit side set at the top of layout/tank.tcl, so change both together} 20 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CTb model=cap_mim_m3_1 W=13.0 L=13.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l9 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 400 230 0 0 {name=l10 sig_type=std_logic lab=out_p}
C {iopin.sym} 1300 -100 0 0 {name=p15 lab=out_p}
C {iopin.sym} 1300 -60 0 0 {name=p16 lab=out_n}
C {iopin.sym} 1300 -20 0 0 {name=p17 lab=vdd}
