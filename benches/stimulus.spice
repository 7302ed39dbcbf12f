* Bench conditions shared by the mixer benches

* Reference from its own supply
Iref 0 iref 50u
Rref iref 0 1meg
Cref iref 0 50f

* LO, cos(wLO t) across lop and lon, alo peak per side through 50 ohm
.param alo=0.3
Vlop lop_src 0 dc 0.9 sin(0.9 {alo} {flo} 0 0 90)
Vlon lon_src 0 dc 0.9 sin(0.9 {-alo} {flo} 0 0 90)
Rlop lop_src lop 50
Rlon lon_src lon 50

* Baseband, I = cos and Q = sin, abb peak per side at 1.1 V through 200 ohm. The DC values
* serve .op and .noise, and Vbip's AC value names the input of .noise.
Vbip bip_src 0 dc 1.1 ac 1 sin(1.1 {abb} {fbb} 0 0 90)
Vbin bin_src 0 dc 1.1 sin(1.1 {-abb} {fbb} 0 0 90)
Vbqp bqp_src 0 dc 1.1 sin(1.1 {abb} {fbb} 0 0 0)
Vbqn bqn_src 0 dc 1.1 sin(1.1 {-abb} {fbb} 0 0 0)
Rbip bip_src bbi_p 200
Rbin bin_src bbi_n 200
Rbqp bqp_src bbq_p 200
Rbqn bqn_src bbq_n 200

* Mixer and its loads
Xdut vdd 0 en hg iref lop lon bbi_p bbi_n bbq_p bbq_n rf_p rf_n upmixer
Clp rf_p 0 300f
Cln rf_n 0 300f
