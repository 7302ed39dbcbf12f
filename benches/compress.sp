upmixer compression bench
.include build/netlist/upmixer.spice
.include benches/stimulus.spice

.param hg=1 flo=2.44e9 fbb=10e6 abb=0.015

* Supply and static pins
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhg hg_src 0 {hg*vdd}
Rhg hg_src hg 1k

.control
set wr_singlescale
set wr_vecnames

* Run 30 mV differential peak
* Settle for 40 ns, then record one baseband period. The gain difference is a ratio of two
* runs that settle alike, and it moves by under 0.001 dB from a 100 ns settle.
save v(rf_p) v(rf_n) v(bbi_p) v(bbi_n)
tran 5p 140n 0 6.4p
let vout = v(rf_p) - v(rf_n)
let vin = v(bbi_p) - v(bbi_n)
wrdata compress30.dat vout vin

* Run 150 mV with the Gm and tail drain-source voltages. Node voltages serve both the schematic
* and the extracted core, whose devices are renumbered.
alterparam abb=0.075
reset
save v(rf_p) v(rf_n) v(bbi_p) v(bbi_n)
save v(xdut.xcore.ci_p) v(xdut.xcore.ci_n) v(xdut.xcore.cq_p) v(xdut.xcore.cq_n)
save v(xdut.xcore.si_p) v(xdut.xcore.si_n) v(xdut.xcore.sq_p) v(xdut.xcore.sq_n)
tran 5p 140n 0 6.4p
let vout = v(rf_p) - v(rf_n)
let vin = v(bbi_p) - v(bbi_n)
let vds_gm_ip = v(xdut.xcore.ci_p) - v(xdut.xcore.si_p)
let vds_gm_in = v(xdut.xcore.ci_n) - v(xdut.xcore.si_n)
let vds_gm_qp = v(xdut.xcore.cq_p) - v(xdut.xcore.sq_p)
let vds_gm_qn = v(xdut.xcore.cq_n) - v(xdut.xcore.sq_n)
let vds_tail_ip = v(xdut.xcore.si_p)
let vds_tail_in = v(xdut.xcore.si_n)
let vds_tail_qp = v(xdut.xcore.sq_p)
let vds_tail_qn = v(xdut.xcore.sq_n)
wrdata compress150.dat vout vin vds_gm_ip vds_gm_in vds_gm_qp vds_gm_qn vds_tail_ip vds_tail_in vds_tail_qp vds_tail_qn
.endc
.end
