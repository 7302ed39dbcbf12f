#!/usr/bin/env tclsh
# Model against transistors at the band edges

source [file join [file dirname [file normalize [info script]]] model.tcl]

set folder build/review/model_vs_transistors
set edges {{2.4e9 20e6} {2.4835e9 20e6}}
set peak_los {2.40e9 2.44e9 2.48e9 2.52e9 2.56e9}
set workers 4

# One corner: block runs, the model and the transistors at both band edges, HG
proc corner_job {corner} {
    global folder edges
    set ctx [model::standalone $corner 1 $folder/$corner]
    set params [model::Fit [model::Blocks $ctx $model::flo_nominal] $model::flo_nominal]
    model::Save $ctx $params
    set points [lmap edge $edges {list {*}$edge $model::abb}]
    set rows {}
    foreach point $points model [model::Simulate $ctx $params $points 215e-9] {
        lassign $point flo fbb
        set sub [dict replace $ctx dir [file normalize $folder/$corner/edge_$flo]]
        file mkdir [dict get $sub dir]
        set transistors [model::Transistors $sub $flo $fbb]
        lappend rows [list $flo $fbb [lindex $model 3] [dict get $transistors irr_db] \
                          [lindex $model 4] [dict get $transistors gain_db]]
    }
    model::Table $folder/$corner/edges.dat {flo fbb irr_model irr_tr gain_model gain_tr} $rows
}

# One LO frequency at tt for the whole mixer's gain peak
proc peak_job {flo} {
    global folder
    set ctx [model::standalone tt 1 $folder/peak_$flo]
    model::Transistors $ctx $flo 10e6
}

# Value of a name in a model.params file
proc parameter {path name} {
    foreach line [split [measure::read_text $path] \n] {
        if {[lindex $line 0] eq $name} {
            return [lindex $line 1]
        }
    }
    error "$path holds no $name"
}

# Gain of a finished peak run, measured again from its record
proc peak_gain {flo} {
    global folder
    return [dict get [review::figures ssb.tcl --flo $flo --fbb 10e6 --dir $folder/peak_$flo/ssb] gain_db]
}

# Write the table from the finished runs
proc write_table {result} {
    global folder peak_los corners
    set gains [lmap flo $peak_los {peak_gain $flo}]

    # Gain peak of the whole mixer against the LO frequency
    set peak [fit::peak $peak_los $gains]
    set f0 [parameter $folder/tt/model.params _f0]
    set shift [expr {100.0 * ($f0 - $peak) / $peak}]

    set fh [open $result w]
    puts $fh "Model against transistors at the band edges, HG, fBB = 20 MHz"
    puts $fh "(make model-vs-transistors: scripts/model_vs_transistors.tcl; model parameters from block"
    puts $fh "runs at 2.44 GHz and each corner, transistors are the whole mixer with every drawn block extracted)"
    puts $fh ""
    puts $fh [format "%-8s %8s %10s %8s %11s %8s %9s" corner flo_ghz irr_model irr_tr gain_model gain_tr gain_err]
    foreach corner [dict keys $corners] {
        set table [measure::read_table $folder/$corner/edges.dat {flo irr_model irr_tr gain_model gain_tr}]
        foreach flo [measure::column $table flo] irr_model [measure::column $table irr_model] \
            irr_tr [measure::column $table irr_tr] gain_model [measure::column $table gain_model] \
            gain_tr [measure::column $table gain_tr] {
            puts $fh [format "%-8s %8.4f %10.2f %8.2f %11.2f %8.2f %9.2f" $corner [expr {$flo / 1e9}] \
                          $irr_model $irr_tr $gain_model $gain_tr [expr {$gain_model - $gain_tr}]]
        }
    }
    puts $fh ""
    puts $fh "Tank block against the whole mixer's gain peak at tt (design review F1), fBB = 10 MHz"
    foreach flo $peak_los gain $gains {
        puts $fh [format "  ssb gain at %.2f GHz: %6.2f dB" [expr {$flo / 1e9}] $gain]
    }
    puts $fh [format "  gain peak %.4f GHz (parabola through the highest three), tank block f0 %.4f GHz" \
                  [expr {$peak / 1e9}] [expr {$f0 / 1e9}]]
    puts $fh [format "  f0 less the peak: %+.2f %% (%s the 1 %% target)" $shift \
                  [expr {abs($shift) <= 1 ? "within" : "OUTSIDE"}]]
    close $fh
    puts "model_vs_transistors: wrote $result"
}

measure::run {
    switch -- [lindex $argv 0] {
        corner {
            corner_job [lindex $argv 1]
        }
        peak {
            peak_job [lindex $argv 1]
        }
        table {
            write_table [review::result [lrange $argv 1 end]]
        }
        default {
            set result [review::result $argv]
            set jobs {}
            foreach corner [dict keys $corners] {
                lappend jobs [list corner $corner]
            }
            foreach flo $peak_los {
                lappend jobs [list peak $flo]
            }
            review::jobs $jobs $workers model_vs_transistors
            write_table $result
        }
    }
}
