# Model fit and model run measurement tests

source [file join $root scripts model.tcl]
set pi [expr {acos(-1.0)}]

# Admittance of a parallel tank over the fit's band
proc tank_admittance {r l c freqs} {
    global pi
    set yre {}
    set yim {}
    foreach f $freqs {
        set w [expr {2 * $pi * $f}]
        lappend yre [expr {1.0 / $r}]
        lappend yim [expr {$w * $c - 1.0 / ($w * $l)}]
    }
    return [list $yre $yim]
}

set band {}
for {set k -8} {$k <= 8} {incr k} {
    lappend band [expr {2.44e9 + $k * 10e6}]
}

test "model: tank fit returns R, L, C and f0 of a known tank" {
    lassign [tank_admittance 300.0 5.1e-9 0.8e-12 $band] yre yim
    set tank [fit::tank $band $yre $yim 2.44e9]
    expect_near [dict get $tank r] 300.0 1e-6 "r"
    expect_near [expr {[dict get $tank l] / 5.1e-9}] 1.0 1e-9 "l"
    expect_near [expr {[dict get $tank c] / 0.8e-12}] 1.0 1e-9 "c"
    expect_near [expr {[dict get $tank f0] / (1.0 / (2 * $pi * sqrt(5.1e-9 * 0.8e-12)))}] 1.0 1e-9 "f0"
}

test "model: tank fit reads the conductance at the asked frequency" {
    set yre [lmap f $band {expr {1.0 / 300 + ($f - 2.44e9) * 1e-13}}]
    lassign [tank_admittance 300.0 5.1e-9 0.8e-12 $band] - yim
    set tank [fit::tank $band $yre $yim 2.45e9]
    expect_near [dict get $tank r] [expr {1.0 / (1.0 / 300 + 1e-6)}] 1e-6 "r at 2.45 GHz"
}

test "model: tank fit refuses a load that is no tank" {
    lassign [tank_admittance 300.0 5.1e-9 0.8e-12 $band] yre yim
    expect_error {fit::tank $band $yre [lmap b $yim {expr {-$b}}] 2.44e9} "*does not look like a parallel tank*"
    expect_error {fit::tank $band [lmap g $yre {expr {-$g}}] $yim 2.44e9} "*not positive*"
    expect_error {fit::tank [lrange $band 0 1] [lrange $yre 0 1] [lrange $yim 0 1] 2.44e9} "*at least 3*"
    expect_error {fit::tank $band [lrange $yre 1 end] $yim 2.44e9} "*differ in length*"
    expect_error {fit::tank $band [lreplace $yre 3 3 nan?] $yim 2.44e9} "*not a number*"
    expect_error {fit::tank $band $yre $yim 3e9} "*outside the swept range*"
}

# A sweep of a tanh law
proc tanh_sweep {gain sat step} {
    set xs {}
    set ys {}
    for {set k -30} {$k <= 30} {incr k} {
        set x [expr {$k * $step}]
        lappend xs $x
        lappend ys [expr {$sat * tanh($gain * $x / $sat)}]
    }
    return [list $xs $ys]
}

test "model: limiter law of a known tanh" {
    lassign [tanh_sweep 4.0 0.5 0.01] xs ys
    set law [fit::limiter $xs $ys]
    expect_near [dict get $law gain] 4.0 0.02 "gain"
    expect_near [dict get $law sat] [expr {0.5 * tanh(4.0 * 0.3 / 0.5)}] 1e-9 "sat"
}

test "model: an inverted or flat limiter fails" {
    lassign [tanh_sweep 4.0 0.5 0.01] xs ys
    expect_error {fit::limiter $xs [lmap y $ys {expr {-$y}}]} "*inverts*"
    expect_error {fit::limiter $xs [lmap y $ys {expr {0.0}}]} "*no limiting law*"
}

test "model: transconductor law of a known tanh" {
    lassign [tanh_sweep 2.3e-3 [expr {2.3e-3 * 0.7}] 0.01] xs ys
    set law [fit::transconductor $xs $ys 0.3]
    expect_near [expr {[dict get $law gm] / 2.3e-3}] 1.0 2e-4 "gm"
    expect_near [dict get $law vsat] 0.7 0.002 "vsat"
}

test "model: a linear transconductor has a large vsat, a falling one fails" {
    set xs {-0.3 -0.2 -0.1 0 0.1 0.2 0.3}
    set law [fit::transconductor $xs [lmap x $xs {expr {2e-3 * $x}}] 0.3]
    expect_near [dict get $law vsat] 100.0 1e-9 "vsat"
    expect_error {fit::transconductor $xs [lmap x $xs {expr {-2e-3 * $x}}] 0.3} "*must rise*"
}

test "model: LO fundamental, hard-limited and small-signal" {
    expect_near [fit::lo_fundamental 1e6 0.5 0.3] 1.0 2e-3 "hard-limited"
    expect_near [fit::lo_fundamental 1.0 0.5 0.001] [expr {$pi / 4 * 0.002}] 1e-8 "small signal"
}

test "model: I/Q error of ideal, leading and lagging Q" {
    set i {1e-4 2e-5}
    set q [fit::cmul $i {0 1}]
    set ideal [fit::iq_error $i $q 1.0]
    expect_near [dict get $ideal eps] 0.0 1e-12 "ideal eps"
    expect_near [dict get $ideal phi] 0.0 1e-9 "ideal phi"
    set lead [fit::cmul $q [list [expr {1.05 * cos(2 * $pi / 180)}] [expr {1.05 * sin(2 * $pi / 180)}]]]
    set error [fit::iq_error $i $lead 1.0]
    expect_near [dict get $error eps] 0.05 1e-9 "eps"
    expect_near [dict get $error phi] 2.0 1e-9 "leading phi"
    set lag [fit::cmul $q [list [expr {cos(-2 * $pi / 180)}] [expr {sin(-2 * $pi / 180)}]]]
    expect_near [dict get [fit::iq_error $i $lag 1.0] phi] -2.0 1e-9 "lagging phi"
    expect_near [dict get [fit::iq_error $i $q 0.8] eps] 0.25 1e-9 "eps against the expected ratio"
    expect_near [dict get [fit::iq_error $q $i 1.0] phi] 180.0 1e-9 "Q behind I reads as 180 degrees"
    expect_error {fit::iq_error $i $q 0} "*must be positive*"
    expect_error {fit::iq_error {0 0} $q 1.0} "*zero phasor*"
}

test "model: the worst point, in either order" {
    set rows {{2.4e9 1e6 0.05 35.5 -4.0} {2.44e9 10e6 0.05 36.5 -3.5}}
    expect_equal [lindex [model::Worst $rows 3] 3] 35.5 "first"
    expect_equal [lindex [model::Worst [lreverse $rows] 3] 3] 35.5 "last"
    expect_equal [lindex [model::Worst $rows 4] 4] -4.0 "by gain"
    expect_error {model::Worst {} 3} "*no points*"
}

# A model record: wanted and image of two points, each with its own input
proc model_record {upper lower input} {
    global pi
    set times [sample_times 215e-9 [expr {1.0 / (64 * 2.44e9)}] 5]
    set columns [list $times]
    foreach flo {2.44e9 2.4e9} a $upper b $lower {
        lappend columns [lmap t $times {expr {
            $a * cos(2 * $pi * ($flo + 10e6) * $t + 0.4) + $b * cos(2 * $pi * ($flo - 10e6) * $t - 1.0)}}]
        lappend columns [lmap t $times {expr {$input * cos(2 * $pi * 10e6 * $t)}}]
    }
    return [measure::read_table [write_table $::work/model.dat {time vout0 vin0 vout1 vin1} $columns]]
}

test "model: figures of each point of a known record" {
    set table [model_record {0.08 0.04} {0.0008 0.004} 0.1]
    set rows [model::Measure $table {{2.44e9 10e6 0.05} {2.4e9 10e6 0.05}}]
    expect_near [lindex $rows 0 3] 40.0 0.05 "irr of the first"
    expect_near [lindex $rows 0 4] [expr {20 * log10(0.8)}] 0.01 "gain of the first"
    expect_near [lindex $rows 1 3] 20.0 0.05 "irr of the second"
    expect_near [lindex $rows 1 4] [expr {20 * log10(0.4)}] 0.01 "gain of the second"
}

test "model: swapped sidebands read negative, a short record fails" {
    set table [model_record {0.0008 0.04} {0.08 0.004} 0.1]
    set rows [model::Measure $table {{2.44e9 10e6 0.05} {2.4e9 10e6 0.05}}]
    expect_near [lindex $rows 0 3] -40.0 0.05 "swapped irr"
    expect_error {model::Measure $table {{2.44e9 1e6 0.05}}} "*shorter than one baseband period*"
    expect_error {model::Measure $table {{2.44e9 10e6 0.05} {2.4e9 10e6 0.05} {2.4e9 10e6 0.05}}} "*no column 'vout2'*"
}

test "model: folded noise scales with the conversion gain" {
    set noise [measure::read_table [write_table $work/noise.dat {frequency inoise} {{1e6 1e7 1e8} {8e-9 4e-9 2e-9}}]]
    set runs [dict create noise $noise]
    expect_near [model::Folded $runs 1e7 0.0] 4e-9 1e-15 "0 dB"
    expect_near [model::Folded $runs 1e7 [expr {20 * log10(2)}]] 8e-9 1e-15 "6 dB"
    expect_error {model::Folded $runs 1e9 0.0} "*outside the swept range*"
}

set top {.subckt upmixer vdd vss en hg iref lop lon bbi_p bbi_n bbq_p bbq_n rf_p rf_n
xqgen lop lon li_p li_n lq_p lq_n vb_lo vss qgen
xcore bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n tank_p tank_n vbn_a vbn_b vss iqcore
xtank tank_p tank_n vdd tank
.ends
}

test "model: top-level variants bring the core's outputs out" {
    set variants [model::Variants $top]
    expect_equal [regexp -all {(?n)^\.subckt upmixer_probe .* core_p core_n tank_p tank_n } $variants] 1 "probe ports"
    expect_equal [regexp -all {(?n)^xcore .* core_p core_n vbn_a vbn_b vss iqcore$} $variants] 2 "core outputs"
    expect_equal [regexp -all {(?n)^xqgen } $variants] 1 "qgen only in the probe"
    expect_equal [regexp -all {(?n)^xtank tank_p tank_n vdd tank$} $variants] 2 "tank on tank_p and tank_n"
}

test "model: a top level without its core or qgen fails" {
    expect_error {model::Variants [string map {"xcore " "xother "} $top]} "*no core instance*"
    expect_error {model::Variants [string map {"xqgen " "xother "} $top]} "*no qgen instance*"
    expect_error {model::Variants [string map {"upmixer vdd" "upmixer vcc"} $top]} "*ports*"
    expect_error {model::Top "$top$top"} "*exactly one upmixer*"
}

test "model: the context needs signoff or a corner, a range and a folder" {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HG} {
        unset -nocomplain ::env($name)
    }
    expect_error {model::context {} {}} "*SIGNOFF_HEADER is not set*"
    expect_error {model::context {--corner tt} {}} "*--corner needs --dir*"
    expect_error {model::context {--dir x --corner tt} {}} "*--hg is required*"
    expect_error {model::context {--hg 1} 1} "*one range only*"
    expect_error {model::context {--range 1} {}} "*unknown option*"
    expect_error {model::Range 2} "*must be 0 or 1*"
}

test "model: peak finds the top of a parabola from its highest three points" {
    set freqs {2.41e9 2.45e9 2.49e9 2.53e9}
    set values [lmap f $freqs {expr {-3.0 - 1e-18 * ($f - 2.4637e9) ** 2}}]
    expect_near [fit::peak $freqs $values] 2.4637e9 1e3 "peak"
}

test "model: peak follows the top whichever neighbour is higher" {
    set freqs {2.41e9 2.45e9 2.49e9 2.53e9}
    set low [lmap f $freqs {expr {-1e-18 * ($f - 2.44e9) ** 2}}]
    set high [lmap f $freqs {expr {-1e-18 * ($f - 2.47e9) ** 2}}]
    expect_near [fit::peak $freqs $low] 2.44e9 1e3 "peak below the middle point"
    expect_near [fit::peak $freqs $high] 2.47e9 1e3 "peak above the middle point"
}

test "model: peak refuses a sweep that does not bracket the top" {
    expect_error {fit::peak {2.40e9 2.44e9 2.48e9} {-4.0 -3.0 -2.0}} "*end of the sweep*"
    expect_error {fit::peak {2.40e9 2.44e9 2.48e9} {-2.0 -3.0 -4.0}} "*end of the sweep*"
}

test "model: peak refuses garbled or mismatched input" {
    expect_error {fit::peak {2.40e9 2.44e9 x} {-4.0 -3.0 -2.0}} "*not a number*"
    expect_error {fit::peak {2.40e9 2.44e9} {-4.0 -3.0 -2.0}} "*at least 3*"
    expect_error {fit::peak {2.40e9 2.44e9 2.48e9 2.5e9} {-4.0 -3.0 -2.0}} "*differ in length*"
    expect_error {fit::peak {2.44e9 2.40e9 2.48e9} {-4.0 -3.0 -4.0}} "*do not rise*"
}
