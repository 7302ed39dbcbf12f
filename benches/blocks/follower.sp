upmixer output follower gain bench
.include build/netlist/bias.spice
.include build/netlist/outbuf.spice

.param hg=1

* Supply, reference and static pins
Vdd vdd 0 {vdd}
Iref 0 iref 50u
Rref iref 0 1meg
Cref iref 0 50f
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhg hg_src 0 {hg*vdd}
Rhg hg_src hg 1k
Xbias iref en hg vbn_a vbn_b vb_lo vdd 0 bias

* Drive the followers from the tank's DC level, which the coil's centre tap holds at vdd
Vinp in_p vdd dc 0 ac 0.5
Vinn in_n vdd dc 0 ac 0.5 180
Xdut in_p in_n rf_p rf_n vbn_a vbn_b vdd 0 outbuf
Clp rf_p 0 300f
Cln rf_n 0 300f

.control
op
let rf_cm = 0.5 * (v(rf_p) + v(rf_n))
print rf_cm
ac lin 1 2.44e9 2.44e9
let follower_gain_db = db(v(rf_p) - v(rf_n))
print follower_gain_db
.endc
.end
