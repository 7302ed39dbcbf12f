upmixer single-sideband bench
.include build/netlist/upmixer.spice
.include benches/stimulus.spice

.param hg=1 flo=2.44e9 fbb=10e6 abb=0.05

* Supply and static pins
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhg hg_src 0 {hg*vdd}
Rhg hg_src hg 1k

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(bbi_p) v(bbi_n) i(vdd)

* Settle for 85 ns, then record one baseband period. The bias lines settle with about
* 18 ns after the LO starts, and by 85 ns no figure is 0.03 dB from a 100 ns settle.
tran 5p 185n 0 6.4p
let vout = v(rf_p) - v(rf_n)
let vin = v(bbi_p) - v(bbi_n)
let idd = -i(vdd)
wrdata ssb.dat vout vin idd
.endc
.end
