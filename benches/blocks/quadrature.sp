upmixer quadrature of the drawn qgen against its schematic
.include build/netlist/bias.spice
.include build/netlist/qgen.spice
.include build/netlist/qgen_schematic.spice
.include build/netlist/lobuf.spice

.param hg=1

* Supply and static pins
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhg hg_src 0 {hg*vdd}
Rhg hg_src hg 1k

* The top level's route estimates load both fixtures alike. Each lobuf output also carries
* 60 fF for the gates of its two quad switches.

* Fixture x: the drawn qgen, with its own reference, LO and lobufs
Ixref 0 x_iref 50u
Rxref x_iref 0 1meg
Cxref x_iref 0 50f
Xxbias x_iref en hg x_vbn_a x_vbn_b x_vb_lo vdd 0 bias
Vxlop x_lop_s 0 dc 0.9 ac 0.5
Vxlon x_lon_s 0 dc 0.9 ac 0.5 180
Rxlop x_lop_s x_lop 50
Rxlon x_lon_s x_lon 50
Xxq x_lop x_lon x_li_p x_li_n x_lq_p x_lq_n x_vb_lo 0 qgen
Xxbi x_li_p x_li_n x_loi_p x_loi_n x_vbn_a x_vbn_b vdd 0 lobuf
Xxbq x_lq_p x_lq_n x_loq_p x_loq_n x_vbn_a x_vbn_b vdd 0 lobuf
Cxlop x_lop 0 15f
Cxlon x_lon 0 15f
Cxli_p x_li_p 0 4f
Cxli_n x_li_n 0 4f
Cxlq_p x_lq_p 0 4f
Cxlq_n x_lq_n 0 4f
Cxloi_p x_loi_p 0 68f
Cxloi_n x_loi_n 0 68f
Cxloq_p x_loq_p 0 68f
Cxloq_n x_loq_n 0 68f

* Fixture s: the qgen's schematic, with its own reference, LO and lobufs
Isref 0 s_iref 50u
Rsref s_iref 0 1meg
Csref s_iref 0 50f
Xsbias s_iref en hg s_vbn_a s_vbn_b s_vb_lo vdd 0 bias
Vslop s_lop_s 0 dc 0.9 ac 0.5
Vslon s_lon_s 0 dc 0.9 ac 0.5 180
Rslop s_lop_s s_lop 50
Rslon s_lon_s s_lon 50
Xsq s_lop s_lon s_li_p s_li_n s_lq_p s_lq_n s_vb_lo 0 qgen_schematic
Xsbi s_li_p s_li_n s_loi_p s_loi_n s_vbn_a s_vbn_b vdd 0 lobuf
Xsbq s_lq_p s_lq_n s_loq_p s_loq_n s_vbn_a s_vbn_b vdd 0 lobuf
Cslop s_lop 0 15f
Cslon s_lon 0 15f
Csli_p s_li_p 0 4f
Csli_n s_li_n 0 4f
Cslq_p s_lq_p 0 4f
Cslq_n s_lq_n 0 4f
Csloi_p s_loi_p 0 68f
Csloi_n s_loi_n 0 68f
Csloq_p s_loq_p 0 68f
Csloq_n s_loq_n 0 68f


.control
ac lin 2 2.4e9 2.4835e9
let pi = 3.14159265358979
let dx = ph(v(x_lq_p) - v(x_lq_n)) - ph(v(x_li_p) - v(x_li_n)) - pi / 2
let ds = ph(v(s_lq_p) - v(s_lq_n)) - ph(v(s_li_p) - v(s_li_n)) - pi / 2
let ex = (dx - 2 * pi * floor((dx + pi) / (2 * pi))) * 180 / pi
let es = (ds - 2 * pi * floor((ds + pi) / (2 * pi))) * 180 / pi
let quad_err_drawn_deg = vecmax(abs(ex))
let quad_err_schematic_deg = vecmax(abs(es))
let quad_delta_deg = vecmax(abs(ex - es))
let ratio_drawn = db(v(x_lq_p) - v(x_lq_n)) - db(v(x_li_p) - v(x_li_n))
let quad_ratio_drawn_db = mean(ratio_drawn)
print quad_err_drawn_deg quad_err_schematic_deg quad_delta_deg quad_ratio_drawn_db
.endc
.end
