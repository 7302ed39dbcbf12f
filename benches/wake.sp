upmixer wake-up bench
.include build/netlist/upmixer.spice
.include benches/stimulus.spice

.param hg=1 flo=2.44e9 fbb=10e6 abb=0.05
.param run=1 tstep=20n

* Run 1: EN rises with HG set; run 2: HG steps to its value with EN high;
* run 3: EN rises, then HG steps to its value 50 ns later
.param en_before={run == 2 ? 1 : 0}
.param hg_before={run == 1 ? hg : 1 - hg}
.param thg={run == 3 ? tstep + 50n : tstep}

* Supply and pins, 100 ps edges through 1 kohm
Vdd vdd 0 {vdd}
Ven en_src 0 pwl(0 {en_before*vdd} {tstep} {en_before*vdd} {tstep + 100p} {vdd})
Ren en_src en 1k
Vhg hg_src 0 pwl(0 {hg_before*vdd} {thg} {hg_before*vdd} {thg + 100p} {hg*vdd})
Rhg hg_src hg 1k

.control
set wr_singlescale
set wr_vecnames

* Wake from EN. Only the wanted tone's envelope is read, so steps up to 10 ps, about 40 a
* period of the wanted tone, are enough. Every event settles within 110 ns of EN, so 280 ns
* leaves a whole baseband period of final amplitude after it.
save v(rf_p) v(rf_n)
tran 5p 280n 0 10p
let vout = v(rf_p) - v(rf_n)
wrdata wake.dat vout

* Step HG with EN high
alterparam run=2
reset
save v(rf_p) v(rf_n)
tran 5p 280n 0 10p
let vout = v(rf_p) - v(rf_n)
wrdata hgstep.dat vout

* Step HG 50 ns after EN
alterparam run=3
reset
save v(rf_p) v(rf_n)
tran 5p 280n 0 10p
let vout = v(rf_p) - v(rf_n)
wrdata hglate.dat vout
.endc
.end
