#!/usr/bin/env tclsh
# LO drive sweep review runs

source [file join [file dirname [file normalize [info script]]] review.tcl]

set folder build/review/lo_drive_sweep
set levels {-2 -1 0 1 2 3}
set workers 6

# One ssb run at one corner, range and LO level in dB against 300 mV per side
proc level_job {corner hg level} {
    global folder
    set alo [expr {0.3 * 10 ** ($level / 20.0)}]
    set run [review::run $folder/${corner}_hg${hg}_$level [review::netlist] benches/ssb.sp $corner \
                 hg=$hg alo=$alo]
    set figures [review::figures ssb.tcl --flo 2.44e9 --fbb 10e6 --dir $run]
    puts "level_job: irr_db [dict get $figures irr_db] gain_db [dict get $figures gain_db]"
}

# Read a finished run's figures again from its record
proc level_figures {corner hg level} {
    global folder
    return [review::figures ssb.tcl --flo 2.44e9 --fbb 10e6 --dir $folder/${corner}_hg${hg}_$level/run]
}

measure::run {
    set result [review::job_or_result $argv level_job]
    set jobs {}
    foreach corner [dict keys $corners] {
        foreach hg {1 0} {
            foreach level $levels {
                lappend jobs [list job $corner $hg $level]
            }
        }
    }
    review::jobs $jobs $workers review_lo_drive

    # Write the table, with the least image rejection at 2 dB under at every corner checked
    set misses {}
    set fh [open $result w]
    puts $fh "Image rejection and gain against LO drive, every drawn block extracted in the schematic mixer"
    puts $fh "(make review-lo-drive: benches/ssb.sp with the LO at alo = 300 mV per side times the level)"
    puts $fh "Check: image rejection at least 35 dB with the LO 2 dB under, at every corner and in both ranges."
    puts $fh ""
    puts $fh [format "%-8s %-3s %8s %8s %8s" corner hg level_db irr_db gain_db]
    foreach corner [dict keys $corners] {
        foreach hg {1 0} {
            foreach level $levels {
                set figures [level_figures $corner $hg $level]
                set irr [dict get $figures irr_db]
                puts $fh [format "%-8s %-3s %+8d %8.2f %8.2f" $corner $hg $level $irr [dict get $figures gain_db]]
                if {$level == -2 && $irr < 35} {
                    lappend misses "$corner hg=$hg: [format %.2f $irr] dB at 2 dB under"
                }
            }
        }
    }
    puts $fh ""
    foreach miss $misses {
        puts $fh "MISS $miss"
    }
    if {![llength $misses]} {
        puts $fh "Every corner keeps 35 dB with the LO 2 dB under."
    }
    close $fh
    puts "review_lo_drive: wrote $result with [llength $misses] misses"
}
