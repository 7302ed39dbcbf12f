#!/usr/bin/env tclsh
# LO drive review runs

source [file join [file dirname [file normalize [info script]]] review.tcl]

set result [review::result $argv]
set netlist [review::netlist]
set rows {}
set misses {}

# Run every case and check the drive, the phase and the common mode
foreach corner [dict keys $corners] {
    set vdd [dict get $corners $corner vdd]
    foreach hg {1 0} {
        foreach flo {2.4e9 2.44e9 2.4835e9} {
            set where "$corner hg=$hg flo=$flo"
            puts "review_lo: $where"
            set run [review::run build/review/lo_drive/${corner}_hg${hg}_$flo $netlist \
                         benches/review/lo_drive.sp $corner hg=$hg flo=$flo]
            set figures [review::figures lo_drive.tcl --flo $flo --dir $run]
            set drop [expr {$vdd - [dict get $figures lo_cm_v]}]
            set error [dict get $figures lo_error_deg]
            lappend rows [list $corner $hg $flo [dict get $figures lo_i_v] [dict get $figures lo_q_v] $error $drop]

            set floor [expr {$hg ? 0.5 : 0.4}]
            foreach phase {lo_i_v lo_q_v} {
                if {[dict get $figures $phase] < $floor} {
                    lappend misses "$where: $phase [format %.3f [dict get $figures $phase]] V is under $floor V"
                }
            }
            if {$corner in {ss_hot ff_hot} && $flo != 2.44e9 && abs($error) > 1.0} {
                lappend misses "$where: I/Q phase error [format %.2f $error] degrees is over 1"
            }
            if {$corner eq "ss_cold" && $hg && $drop > 0.25} {
                lappend misses "$where: LO common mode [format %.3f $drop] V below vdd is over 0.25 V"
            }
        }
    }
}

# Write the table
set fh [open $result w]
puts $fh "LO drive at the quad gates, iqcore extracted in the schematic mixer"
puts $fh "(make review-lo: benches/review/lo_drive.sp and scripts/lo_drive.tcl)"
puts $fh "Amplitudes are the differential LO fundamental, peak. The error is Q minus I, less 90 degrees."
puts $fh "Checks: at least 0.5 V (HG) and 0.4 V (LP) at every corner; at most 1 degree at ss_hot and ff_hot"
puts $fh "at 2.400 and 2.4835 GHz; common mode at most 0.25 V below vdd at ss_cold in HG."
puts $fh ""
puts $fh [format "%-8s %-3s %-10s %8s %8s %10s %9s" corner hg flo_hz lo_i_v lo_q_v error_deg cm_drop_v]
foreach row $rows {
    lassign $row corner hg flo ampI ampQ error drop
    puts $fh [format "%-8s %-3s %-10s %8.3f %8.3f %10.2f %9.3f" $corner $hg $flo $ampI $ampQ $error $drop]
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
