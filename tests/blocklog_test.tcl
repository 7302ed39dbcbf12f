# Block bench log script

# Write a log with ngspice's own lines around the bench's
proc write_log {name lines} {
    global work
    set channel [open $work/$name w]
    puts $channel "Circuit: * run at ss, 1.62 v, 85 c, res low, cap low"
    puts $channel "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000"
    foreach line $lines {
        puts $channel $line
        puts $channel "Reference value :  1.00000e-09"
    }
    close $channel
}

set lopath {
    "lopath: transient at flo = 2.44E+09, hg = 1"
    "lopath: li 0.375392 lq 0.283593 lim_i 0.784173 lim_q 0.648245 quad_i 0.528786 quad_q 0.48891"
    "lopath: phase_l 89.9451 phase_lim 89.3685 phase_quad 89.6159 error -0.384116"
    "lopath: cm_i 1.40628 cm_q 1.40752 drop 0.21372 tl_min 0.323508 idd_i_ma 1.70693 idd_q_ma 1.69876"
    "lopath: output impedance"
    "lopath: pole_ghz 6.5962"
}
write_log lopath.log $lopath
write_log lopath_short.log [lrange $lopath 0 4]
write_log lopath_garbled.log [lreplace $lopath 2 2 "lopath: phase_l 89.9451 phase_lim 89.3.685 phase_quad 89.6159 error -0.384116"]
write_log lopath_twice.log [linsert $lopath 3 "lopath: pole_ghz 7.1"]

# Settle lines: EN rises at steps 0 and 3, HG rises with EN high at step 2
proc settle {step hg values} {
    lassign $values va vb lo ia ib
    return "settle step=$step at=${step}E-06 en=1 hg=$hg ns: vbn_a $va vbn_b $vb vb_lo $lo ia $ia ib $ib"
}
write_log bias_first.log [list \
    [settle 0 1 {93.8 94.3 151.5 123.3 131.0}] \
    [settle 1 0 {0 15.3 0 9.8 5.8}] \
    [settle 2 1 {61.3 62.3 92.8 51.8 47.0}] \
    [settle 3 1 {111.8 112.8 143.8 121.4 122.4}] \
    "bias: vb_lo target 1.1441 V, done"]
write_log bias_last.log [list \
    [settle 0 1 {93.8 94.3 88.0 123.3 101.0}] \
    [settle 1 0 {0 15.3 0 9.8 5.8}] \
    [settle 2 1 {61.3 62.3 92.8 44.0 47.5}] \
    [settle 3 1 {111.8 112.8 143.8 154.6 122.4}]]
write_log bias_missing.log [list [settle 0 1 {1 2 3 4 5}] [settle 1 0 {1 2 3 4 5}] [settle 3 1 {1 2 3 4 5}]]
write_log bias_swapped.log [list \
    [settle 0 1 {1 2 3 4 5}] [settle 1 0 {1 2 3 4 5}] [settle 2 1 {1 2 3 4 5}] \
    "settle step=3 at=5E-06 en=1 hg=1 ns: vbn_a 1 vbn_b 2 ia 4 vb_lo 3 ib 5"]
write_log bias_garbled.log [list [settle 0 1 {1 2 3 4 5}] "settle step=1 at=2E-06 en=1 hg=0 vbn_a 1"]

test "blocklog: LO path figures" {
    set figures [expect_figures blocklog.tcl --bench lopath --dir $work --file lopath.log]
    expect_equal [dict keys $figures] {lo_quad_i_v lo_quad_q_v lo_lim_i_v lo_lim_q_v lo_error_deg lo_cm_drop_v lo_pole_ghz} "figure names"
    expect_near [dict get $figures lo_quad_i_v] 0.528786 1e-6 lo_quad_i_v
    expect_near [dict get $figures lo_quad_q_v] 0.48891 1e-6 lo_quad_q_v
    expect_near [dict get $figures lo_lim_q_v] 0.648245 1e-6 lo_lim_q_v
    expect_near [dict get $figures lo_error_deg] -0.384116 1e-6 lo_error_deg
    expect_near [dict get $figures lo_cm_drop_v] 0.21372 1e-6 lo_cm_drop_v
    expect_near [dict get $figures lo_pole_ghz] 6.5962 1e-6 lo_pole_ghz
}

test "blocklog: worst bias settling, worst at the first EN step" {
    set figures [expect_figures blocklog.tcl --bench bias --dir $work --file bias_first.log]
    expect_equal [lsort [dict keys $figures]] {hg_settle_ns leg_settle_ns vb_lo_settle_ns} "figure names"
    expect_near [dict get $figures vb_lo_settle_ns] 151.5 1e-9 vb_lo_settle_ns
    expect_near [dict get $figures leg_settle_ns] 131.0 1e-9 leg_settle_ns
    expect_near [dict get $figures hg_settle_ns] 51.8 1e-9 hg_settle_ns
}

test "blocklog: worst bias settling, worst at the second EN step" {
    set figures [expect_figures blocklog.tcl --bench bias --dir $work --file bias_last.log]
    expect_near [dict get $figures vb_lo_settle_ns] 143.8 1e-9 vb_lo_settle_ns
    expect_near [dict get $figures leg_settle_ns] 154.6 1e-9 leg_settle_ns
    expect_near [dict get $figures hg_settle_ns] 47.5 1e-9 hg_settle_ns
}

test "blocklog: missing, short, garbled and doubled logs fail" {
    expect_failure blocklog.tcl "*no such file*" --bench lopath --dir $work --file absent.log
    expect_failure blocklog.tcl "*no lopath figure 'pole_ghz'*" --bench lopath --dir $work --file lopath_short.log
    expect_failure blocklog.tcl "*'89.3.685' is not a number*" --bench lopath --dir $work --file lopath_garbled.log
    expect_failure blocklog.tcl "*'pole_ghz' appears twice*" --bench lopath --dir $work --file lopath_twice.log
    expect_failure blocklog.tcl "*no settle line for step 2*" --bench bias --dir $work --file bias_missing.log
    expect_failure blocklog.tcl "*gives 'ia' where 'vb_lo' belongs*" --bench bias --dir $work --file bias_swapped.log
    expect_failure blocklog.tcl "*garbled settle line*" --bench bias --dir $work --file bias_garbled.log
    expect_failure blocklog.tcl "*no lopath figure*" --bench lopath --dir $work --file bias_first.log
    expect_failure blocklog.tcl "*unknown bench 'wake'*" --bench wake --dir $work --file lopath.log
}
