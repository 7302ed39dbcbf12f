upmixer LO drive at the quad gates, with the output pole
.include build/netlist/upmixer.spice
.include benches/stimulus.spice

.param hg=1 flo=2.44e9 fbb=10e6 abb=0.05
.csparam vsup={vdd}

* Supply and static pins
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhg hg_src 0 {hg*vdd}
Rhg hg_src hg 1k

* Probe the I output's pole with a differential current, silent in the transient
Iacp 0 xdut.loi_p dc 0 ac 0.5
Iacn 0 xdut.loi_n dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)

* Take the pole from the output impedance, 3 dB under its low-frequency value. The AC run
* comes first, from the operating point alone: after the transient the operating point
* started from its last state, and the pole moved between 4.0 and 4.5 GHz with the LO.
ac dec 100 1e8 2e10
let zdb = db(v(xdut.loi_p) - v(xdut.loi_n))
meas ac z_low find zdb at=1e8
let z_pole = z_low - 3
meas ac f_pole when zdb=z_pole
let lo_pole_ghz = f_pole / 1e9
print lo_pole_ghz

* The step fits 64 points in a period at the top of the band
tran 2p 30n 0 6.2p
let loi = v(xdut.loi_p) - v(xdut.loi_n)
let loq = v(xdut.loq_p) - v(xdut.loq_n)
let lo_cm = (v(xdut.loi_p) + v(xdut.loi_n) + v(xdut.loq_p) + v(xdut.loq_n)) / 4
wrdata lo.dat loi loq lo_cm

* Take the common-mode drop over the last 20 LO periods
meas tran lo_cm_avg avg lo_cm from=21.8n to=30n
let lo_cm_drop_v = vsup - lo_cm_avg
print lo_cm_drop_v

.endc
.end
