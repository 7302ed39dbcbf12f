* bias block testbench

.include build/netlist/bias.spice
.include build/netlist/qgen.spice

* supplies
Vdd vdd 0 {vdd}
Vleg vleg 0 0.5

* reference, from its own supply
Iref 0 iref 50u
Rref iref 0 1meg
Cref iref 0 50f

* EN: up at 1 us, down at 4 us, up again at 5 us
Ven en_src 0 pwl(0 0 1u 0 1.0001u {vdd} 4u {vdd} 4.0001u 0 5u 0 5.0001u {vdd})
Ren en_src en 1k

* HG: hg until 2 us, inverted to 3 us, hg to 4 us, low to 5.05 us, then high
* The deck defines no hg, so give hg=0 or hg=1 on the runspice command line.
.param hg_v={hg*vdd} hg_x={(1-hg)*vdd}
Vhg hg_src 0 pwl(0 {hg_v} 2u {hg_v} 2.0001u {hg_x} 3u {hg_x} 3.0001u {hg_v}
+ 4u {hg_v} 4.0001u 0 5.05u 0 5.0501u {vdd})
Rhg hg_src hg 1k

Xbias iref en hg vbn_a vbn_b vb_lo vdd 0 bias

* group A and group B legs of the whole mixer
Vsa vleg drain_a 0
Xlega drain_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1040 nf=104
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
Vsb vleg drain_b 0
Xlegb drain_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1080 nf=108
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1

* vb_lo load: qgen with the LO pins at their common mode through 50 ohm, and the four
* preamplifier gates of both lobufs. The couplers take most of the 4 pC that vb_lo must
* deliver after EN rises, so a lumped capacitor does not stand in for them.
Vlocm lo_cm 0 0.9
Rlop lo_cm lop 50
Rlon lo_cm lon 50
Xqgen lop lon li_p li_n lq_p lq_n vb_lo 0 qgen
Vpred pre_d 0 1.4
Xpi1 pre_d li_p psrc 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
Xpi2 pre_d li_n psrc 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
Xpq1 pre_d lq_p psrc 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
Xpq2 pre_d lq_n psrc 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1

* preamplifier device at 0.3 mA with its source at 0.3 V, whose gate is the vb_lo target
Vpsrc psrc 0 0.3
Ipre 0 vb_lo_target 0.3m
Xpre vb_lo_target vb_lo_target psrc 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1

* Gear integration, because trapezoidal ringing on the supply current hides nA levels
.options method=gear

.control
echo "bias: transient 6 us"
tran 0.1n 6u 0 0.5n

let ia = i(vsa)
let ib = i(vsb)
let idd = -i(vdd)

* power-down current, EN low
meas tran ipd_1 avg idd from=0.5u to=1u
meas tran ipd_2 avg idd from=4.5u to=5u
meas tran ipd_max max idd from=4.5u to=5u
meas tran vtarget find v(vb_lo_target) at=1.99u

* step windows, the last one starting at EN with HG 50 ns later
compose t_start values 1u 2u 3u 5u
compose t_end values 2u 3u 4u 6u

* HG before the steps
meas tran hg_pd find v(hg) at=0.99u
let hg0 = floor(hg_pd / v(vdd)[0] + 0.5)
echo "bias: power-down with HG=$&hg0: idd $&ipd_1 A, after HG=0 idd $&ipd_2 A (peak $&ipd_max A)"

* truth table in power-down
meas tran pd_va avg v(vbn_a) from=0.5u to=1u
meas tran pd_vb avg v(vbn_b) from=0.5u to=1u
meas tran pd_vlo avg v(vb_lo) from=0.5u to=1u
meas tran pd_ia avg ia from=0.5u to=1u
meas tran pd_ib avg ib from=0.5u to=1u
echo "row en=0 hg=$&hg0 vbn_a=$&pd_va vbn_b=$&pd_vb vb_lo=$&pd_vlo ia=$&pd_ia ib=$&pd_ib idd=$&ipd_1"
meas tran pd2_va avg v(vbn_a) from=4.5u to=5u
meas tran pd2_vb avg v(vbn_b) from=4.5u to=5u
meas tran pd2_vlo avg v(vb_lo) from=4.5u to=5u
meas tran pd2_ia avg ia from=4.5u to=5u
meas tran pd2_ib avg ib from=4.5u to=5u
echo "row en=0 hg=0 vbn_a=$&pd2_va vbn_b=$&pd2_vb vb_lo=$&pd2_vlo ia=$&pd2_ia ib=$&pd2_ib idd=$&ipd_2"

* truth table and settling after each step with EN high
let k = 0
while k < 4
  let t0 = t_start[k]
  let t1 = t_end[k]
  let tf = t1 - 50n
  meas tran hg_f find v(hg) at=$&t1
  let hs = floor(hg_f / v(vdd)[0] + 0.5)
  meas tran va_f avg v(vbn_a) from=$&tf to=$&t1
  meas tran vb_f avg v(vbn_b) from=$&tf to=$&t1
  meas tran vlo_f avg v(vb_lo) from=$&tf to=$&t1
  meas tran ia_f avg ia from=$&tf to=$&t1
  meas tran ib_f avg ib from=$&tf to=$&t1
  meas tran idd_f avg idd from=$&tf to=$&t1
  let dlo = vlo_f - vtarget
  echo "row en=1 hg=$&hs vbn_a=$&va_f vbn_b=$&vb_f vb_lo=$&vlo_f ia=$&ia_f ib=$&ib_f idd=$&idd_f vb_lo-target=$&dlo"

  * last time outside 1 % of the final line voltage or leg current
  let tol_v = 0.01 * va_f
  let tol_i = 0.01 * ia_f
  let late = time - t0
  let out_va = late * (abs(v(vbn_a) - va_f) gt tol_v)
  let out_vb = late * (abs(v(vbn_b) - vb_f) gt tol_v)
  let out_lo = late * (abs(v(vb_lo) - vlo_f) gt 0.01 * vlo_f)
  let out_ia = late * (abs(ia - ia_f) gt tol_i)
  let out_ib = late * (abs(ib - ib_f) gt tol_i * 108 / 104)
  meas tran ts_va max out_va from=$&t0 to=$&t1
  meas tran ts_vb max out_vb from=$&t0 to=$&t1
  meas tran ts_lo max out_lo from=$&t0 to=$&t1
  meas tran ts_ia max out_ia from=$&t0 to=$&t1
  meas tran ts_ib max out_ib from=$&t0 to=$&t1
  let s_va = ts_va * 1e9
  let s_vb = ts_vb * 1e9
  let s_lo = ts_lo * 1e9
  let s_ia = ts_ia * 1e9
  let s_ib = ts_ib * 1e9
  echo "settle step=$&k at=$&t0 en=1 hg=$&hs ns: vbn_a $&s_va vbn_b $&s_vb vb_lo $&s_lo ia $&s_ia ib $&s_ib"
  let k = k + 1
end
echo "bias: vb_lo target $&vtarget V, done"
.endc

.end
