# Single-sideband script

set pi [expr {acos(-1.0)}]
set flo 2.44e9
set fbb 10e6
set step [expr {1.0 / (64 * $flo)}]
set times [sample_times 120e-9 $step 17]

# Spur frequencies and their mirrors
set counter [expr {$flo - 3 * $fbb}]
set harmonic [expr {3 * $flo - $fbb}]
set counter_mirror [expr {$flo + 3 * $fbb}]
set harmonic_mirror [expr {3 * $flo + $fbb}]

# Write an ssb record from tone amplitudes and optional spurs, given as
# frequency and amplitude pairs. The current and the spurs surge before the
# measured window, so that a window at the wrong end of the record shows.
proc ssb_record {name upper lower carrier input idd {spurs {}} {grid {}}} {
    global pi flo fbb times work
    if {$grid eq ""} {
        set grid $times
    }
    set vout [lmap t $grid {
        set value [expr {
            $upper * cos(2 * $pi * ($flo + $fbb) * $t + 0.3)
            + $lower * cos(2 * $pi * ($flo - $fbb) * $t + 2.1)
            + $carrier * cos(2 * $pi * $flo * $t - 0.8)
        }]
        set surge [expr {$t < 15e-9 ? 4.0 : 1.0}]
        set phase 0.5
        foreach {frequency amplitude} $spurs {
            set value [expr {$value + $surge * $amplitude * cos(2 * $pi * $frequency * $t + $phase)}]
            set phase [expr {$phase + 1.3}]
        }
        set value
    }]
    set vin [lmap t $grid {expr {$input * cos(2 * $pi * $fbb * $t)}}]
    set current [lmap t $grid {expr {$t < 15e-9 ? 5 * $idd : $idd + 0.1 * $idd * sin(2 * $pi * $flo * $t)}}]
    write_table $work/$name {time vout vin idd} [list $grid $vout $vin $current]
}

# Amplitude of a tone the given number of dB below the wanted sideband
proc below {dbc} {
    expr {0.0631 / 10 ** ($dbc / 20.0)}
}

# Even steps from zero to stop, as the deck's largest step leaves them
proc even_times {stop step} {
    set grid {}
    for {set i 0} {$i * $step < $stop} {incr i} {
        lappend grid [expr {$i * $step}]
    }
    lappend grid [expr {double($stop)}]
    return $grid
}

ssb_record ssb.dat 0.0631 [expr {0.0631 / 31.6}] [expr {0.0631 / 10 ** (25 / 20.0)}] 0.1 12e-3 \
    [list $counter [below 45] $harmonic [below 35]]
ssb_record swapped.dat [expr {0.0631 / 31.6}] 0.0631 0.001 0.1 12e-3

test "ssb: figures of a known record" {
    set figures [expect_figures ssb.tcl --flo $flo --fbb $fbb --dir $work]
    expect_equal [lsort [dict keys $figures]] {carrier_dbc cim3_dbc gain_db idd_ma irr_db lo3_dbc} "figure names"
    expect_near [dict get $figures irr_db] 30.0 0.1 "irr_db"
    expect_near [dict get $figures gain_db] -4.0 0.01 "gain_db"
    expect_near [dict get $figures carrier_dbc] 25.0 0.05 "carrier_dbc"
    expect_near [dict get $figures idd_ma] 12.0 0.01 "idd_ma"
}

test "ssb: spurs of a known record" {
    set figures [expect_figures ssb.tcl --flo $flo --fbb $fbb --dir $work]
    expect_near [dict get $figures cim3_dbc] 45.0 0.05 "cim3_dbc"
    expect_near [dict get $figures lo3_dbc] 35.0 0.05 "lo3_dbc"
}

test "ssb: spurs at the mirror frequencies are not read" {
    ssb_record mirrored.dat 0.0631 0.002 0.001 0.1 12e-3 \
        [list $counter [below 60] $harmonic [below 55] $counter_mirror [below 20] $harmonic_mirror [below 15]]
    set figures [expect_figures ssb.tcl --flo $flo --fbb $fbb --dir $work --file mirrored.dat]
    expect_near [dict get $figures cim3_dbc] 60.0 0.1 "cim3_dbc"
    expect_near [dict get $figures lo3_dbc] 55.0 0.1 "lo3_dbc"
}

test "ssb: spurs above the wanted sideband read negative" {
    ssb_record loud.dat 0.0631 0.002 0.001 0.1 12e-3 [list $counter [below -6] $harmonic [below -12]]
    set figures [expect_figures ssb.tcl --flo $flo --fbb $fbb --dir $work --file loud.dat]
    expect_near [dict get $figures cim3_dbc] -6.0 0.05 "cim3_dbc"
    expect_near [dict get $figures lo3_dbc] -12.0 0.05 "lo3_dbc"
}

test "ssb: spurs on the deck's even 6.4 ps step" {
    ssb_record even.dat 0.0631 0.002 0.001 0.1 12e-3 [list $counter [below 50] $harmonic [below 40]] [even_times 120e-9 6.4e-12]
    set figures [expect_figures ssb.tcl --flo $flo --fbb $fbb --dir $work --file even.dat]
    expect_near [dict get $figures cim3_dbc] 50.0 0.01 "cim3_dbc"
    expect_near [dict get $figures lo3_dbc] 40.0 0.01 "lo3_dbc"
}

test "ssb: a step too coarse for 3 fLO - fBB fails" {
    ssb_record coarse.dat 0.0631 0.002 0.001 0.1 12e-3 [list $counter [below 50] $harmonic [below 40]] [even_times 120e-9 12e-12]
    expect_failure ssb.tcl "*steps up to 12 ps*needs at most 8.55 ps*" --flo $flo --fbb $fbb --dir $work --file coarse.dat
}

test "ssb: swapped sidebands give negative rejection" {
    set figures [expect_figures ssb.tcl --flo $flo --fbb $fbb --dir $work --file swapped.dat]
    expect_near [dict get $figures irr_db] -30.0 0.1 "irr_db"
}

test "ssb: SIGNOFF_DIR names the run folder" {
    set ::env(SIGNOFF_DIR) $work
    set figures [expect_figures ssb.tcl --flo $flo --fbb $fbb]
    unset ::env(SIGNOFF_DIR)
    expect_near [dict get $figures irr_db] 30.0 0.1 "irr_db"
}

test "ssb: no run folder fails" {
    unset -nocomplain ::env(SIGNOFF_DIR)
    expect_failure ssb.tcl "*SIGNOFF_DIR*" --flo $flo --fbb $fbb
}

test "ssb: missing file fails" {
    expect_failure ssb.tcl "*no such file*" --flo $flo --fbb $fbb --dir $work --file absent.dat
}

test "ssb: missing column fails" {
    expect_failure ssb.tcl "*no column 'idd'*" --flo $flo --fbb $fbb --dir $cases --file missing_column.dat
}

test "ssb: non-numeric field fails" {
    expect_failure ssb.tcl "*'nan' is not a number*" --flo $flo --fbb $fbb --dir $cases --file garbled.dat
}

test "ssb: short row fails" {
    expect_failure ssb.tcl "*has 3 fields*" --flo $flo --fbb $fbb --dir $cases --file truncated.dat
}

test "ssb: time going back fails" {
    expect_failure ssb.tcl "*decreases*" --flo $flo --fbb $fbb --dir $cases --file decreasing.dat
}

test "ssb: record shorter than the window fails" {
    expect_failure ssb.tcl "*does not cover*" --flo $flo --fbb $fbb --dir $work --periods 2
}

test "ssb: unknown option fails" {
    expect_failure ssb.tcl "*unknown option '--lo'*" --lo $flo --fbb $fbb --dir $work
}

test "ssb: missing and malformed options fail" {
    expect_failure ssb.tcl "*--flo is required*" --fbb $fbb --dir $work
    expect_failure ssb.tcl "*--flo must be a number*" --flo 2.44G --fbb $fbb --dir $work
    expect_failure ssb.tcl "*pairs*" --flo $flo --fbb
    expect_failure ssb.tcl "*--periods must be a whole number*" --flo $flo --fbb $fbb --dir $work --periods 0.5
}

test "ssb: baseband at or above a third of the LO fails" {
    expect_failure ssb.tcl "*--fbb must be below a third of --flo*" --flo $flo --fbb 1e9 --dir $work
    expect_failure ssb.tcl "*--fbb must be below a third of --flo*" --flo 3e9 --fbb 1e9 --dir $work
}

test "ssb: current out of the mixer fails" {
    ssb_record negative.dat 0.0631 0.002 0.001 0.1 -12e-3
    expect_failure ssb.tcl "*idd must be the current into*" --flo $flo --fbb $fbb --dir $work --file negative.dat
}

test "ssb: a dead output fails" {
    ssb_record dead.dat 0.0 0.0 0.0 0.1 12e-3
    expect_failure ssb.tcl "*cannot take dB*" --flo $flo --fbb $fbb --dir $work --file dead.dat
}
