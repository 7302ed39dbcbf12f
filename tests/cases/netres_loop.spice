* Two capacitors between nets a and b, each on its own path, and a load resistor on a
X0 a.t0 b.t0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 b.t1 a.t1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 a.t2 vdd.t0 vdd.t1 sky130_fd_pr__res_high_po l=2 w=2
C0 a b 1f
R0 a a.n0 1.0
R1 a.n0 a.t0 1.0
R2 a a.t1 4.0
R3 b b.t0 2.0
R4 b b.t1 2.0
R5 a.n0 a.t2 10
R6 vdd vdd.t0 0.5
