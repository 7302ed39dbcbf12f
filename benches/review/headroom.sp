upmixer Gm and tail headroom at the compression levels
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
save v(rf_p) v(rf_n) v(bbi_p) v(bbi_n)
tran 5p 140n 0 6.4p
let vout = v(rf_p) - v(rf_n)
let vin = v(bbi_p) - v(bbi_n)
wrdata compress30.dat vout vin

* Run 150 mV with the Gm and tail headroom
alterparam abb=0.075
reset
save v(rf_p) v(rf_n) v(bbi_p) v(bbi_n)
save @m.xdut.xcore.xmgip.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmgip.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmgin.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmgin.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmgqp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmgqp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmgqn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmgqn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmtaip.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmtaip.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmtain.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmtain.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmtaqp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmtaqp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmtaqn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmtaqn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmtbip.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmtbin.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmtbqp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmtbqn.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 140n 0 6.4p
let vout = v(rf_p) - v(rf_n)
let vin = v(bbi_p) - v(bbi_n)
let hgm_ip = @m.xdut.xcore.xmgip.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmgip.msky130_fd_pr__nfet_01v8[vdsat]
let hgm_in = @m.xdut.xcore.xmgin.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmgin.msky130_fd_pr__nfet_01v8[vdsat]
let hgm_qp = @m.xdut.xcore.xmgqp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmgqp.msky130_fd_pr__nfet_01v8[vdsat]
let hgm_qn = @m.xdut.xcore.xmgqn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmgqn.msky130_fd_pr__nfet_01v8[vdsat]

* Legs A and B of a tail share drain and source, so V_DS is taken once
let htail_ip_a = @m.xdut.xcore.xmtaip.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmtaip.msky130_fd_pr__nfet_01v8[vdsat]
let htail_in_a = @m.xdut.xcore.xmtain.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmtain.msky130_fd_pr__nfet_01v8[vdsat]
let htail_qp_a = @m.xdut.xcore.xmtaqp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmtaqp.msky130_fd_pr__nfet_01v8[vdsat]
let htail_qn_a = @m.xdut.xcore.xmtaqn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmtaqn.msky130_fd_pr__nfet_01v8[vdsat]
let htail_ip_b = @m.xdut.xcore.xmtaip.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmtbip.msky130_fd_pr__nfet_01v8[vdsat]
let htail_in_b = @m.xdut.xcore.xmtain.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmtbin.msky130_fd_pr__nfet_01v8[vdsat]
let htail_qp_b = @m.xdut.xcore.xmtaqp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmtbqp.msky130_fd_pr__nfet_01v8[vdsat]
let htail_qn_b = @m.xdut.xcore.xmtaqn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmtbqn.msky130_fd_pr__nfet_01v8[vdsat]
wrdata compress150.dat vout vin hgm_ip hgm_in hgm_qp hgm_qn htail_ip_a htail_in_a htail_qp_a htail_qn_a htail_ip_b htail_in_b htail_qp_b htail_qn_b
.endc
.end
