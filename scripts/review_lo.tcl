#!/usr/bin/env tclsh
# LO drive review runs

source [file join [file dirname [file normalize [info script]]] review.tcl]

set result [review::result $argv]
set netlist [review::netlist]
set rows {}
set misses {}

# One lodrive run and its figures, with the common-mode drop and the pole from the deck's log
proc lodrive {folder netlist corner hg flo} {
    set run [review::run $folder $netlist benches/blocks/lodrive.sp $corner hg=$hg flo=$flo]
    set figures [review::figures lo_drive.tcl --flo $flo --dir $run]
    set log [measure::read_text $run/run.log]
    foreach name {lo_cm_drop_v lo_pole_ghz} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "$run/run.log gives no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# Run every case and check the drive, the phase, the common mode and the pole
foreach corner [dict keys $corners] {
    foreach hg {1 0} {
        foreach flo {2.4e9 2.44e9 2.4835e9} {
            set where "$corner hg=$hg flo=$flo"
            puts "review_lo: $where"
            set figures [lodrive build/review/lo_drive/${corner}_hg${hg}_$flo $netlist $corner $hg $flo]
            dict with figures {}
            lappend rows [list $corner $hg $flo $lo_i_v $lo_q_v $lo_ratio_db $lo_error_deg $lo_cm_drop_v $lo_pole_ghz]

            set floor [expr {$hg ? 0.5 : 0.4}]
            if {$lo_min_v < $floor} {
                lappend misses "$where: LO [format %.3f $lo_min_v] V is under $floor V"
            }
            if {$corner in {ss_hot ff_hot} && $flo != 2.44e9 && abs($lo_error_deg) > 1.0} {
                lappend misses "$where: I/Q phase error [format %.2f $lo_error_deg] degrees is over 1"
            }
            if {$corner eq "ss_cold" && $hg && $lo_cm_drop_v > 0.25} {
                lappend misses "$where: LO common mode [format %.3f $lo_cm_drop_v] V below vdd is over 0.25 V"
            }
            if {$corner eq "ss_hot" && $hg && $lo_pole_ghz < 4.5} {
                lappend misses "$where: output pole [format %.2f $lo_pole_ghz] GHz is under 4.5 GHz"
            }
        }
    }
}

# Add the wiring between vdd and each limiter load, read from the drawn buffer
set ohms [review::load_ohm]
set wired [review::load_series $netlist $ohms]
set wired_rows {}
foreach corner {ss_cold ss_hot} {
    puts "review_lo: $corner hg=1 with $ohms ohm in series with each load"
    set figures [lodrive build/review/lo_drive/${corner}_hg1_wired $wired $corner 1 2.44e9]
    dict with figures {}
    lappend wired_rows [list $corner $lo_min_v $lo_cm_drop_v $lo_pole_ghz]
    if {$lo_cm_drop_v > 0.25} {
        lappend misses "$corner with the load wiring: LO common mode [format %.3f $lo_cm_drop_v] V below vdd is over 0.25 V"
    }
    if {$lo_pole_ghz < 4.5} {
        lappend misses "$corner with the load wiring: output pole [format %.2f $lo_pole_ghz] GHz is under 4.5 GHz"
    }
}

# Write the table
set fh [open $result w]
puts $fh "LO drive at the quad gates, every drawn block extracted in the schematic mixer"
puts $fh "(make review-lo: benches/blocks/lodrive.sp and scripts/lo_drive.tcl)"
puts $fh "Amplitudes are the differential LO fundamental, peak. The ratio is Q over I, the error is Q"
puts $fh "minus I less 90 degrees, the drop is the common mode below vdd, and the pole is that of the"
puts $fh "I output's impedance at the LO crossing. Checks: at least 0.5 V (HG) and 0.4 V (LP) at every"
puts $fh "corner; at most 1 degree at ss_hot and ff_hot at 2.400 and 2.4835 GHz; common mode at most"
puts $fh "0.25 V below vdd at ss_cold in HG; pole at least 4.5 GHz at ss_hot in HG."
puts $fh ""
puts $fh [format "%-8s %-3s %-10s %8s %8s %9s %10s %9s %8s" corner hg flo_hz lo_i_v lo_q_v ratio_db error_deg cm_drop_v pole_ghz]
foreach row $rows {
    puts $fh [format "%-8s %-3s %-10s %8.3f %8.3f %9.2f %10.2f %9.3f %8.2f" {*}$row]
}
puts $fh ""
puts $fh "With [format %.1f $ohms] ohm between vdd and each limiter load, the wiring that Magic's resistance"
puts $fh "extraction of the drawn buffer finds on the load's vdd side (make readings), HG at 2.44 GHz."
puts $fh "Checks: common mode at most 0.25 V below vdd, pole at least 4.5 GHz."
puts $fh ""
puts $fh [format "%-8s %8s %9s %8s" corner lo_min_v cm_drop_v pole_ghz]
foreach row $wired_rows {
    puts $fh [format "%-8s %8.3f %9.3f %8.2f" {*}$row]
}
puts $fh ""
foreach miss $misses {
    puts $fh "MISS $miss"
}
if {![llength $misses]} {
    puts $fh "All checks met."
}
close $fh
puts "review_lo: wrote $result with [llength $misses] misses"
