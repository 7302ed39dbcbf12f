#!/usr/bin/env tclsh
# Gm and tail headroom review runs

source [file join [file dirname [file normalize [info script]]] review.tcl]

set result [review::result $argv]

# Probe the devices of the schematic core, since the extracted core's devices are renumbered
set netlist [review::netlist schematic]
set rows {}

# Run both levels in HG at every corner and take the least V_DS - V_dsat at 150 mV
foreach corner [dict keys $corners] {
    puts "review_headroom: $corner"
    set run [review::run build/review/headroom/$corner $netlist benches/review/headroom.sp $corner hg=1]
    set figures [review::figures compress.tcl --flo 2.44e9 --fbb 10e6 --dir $run]
    lappend rows [list $corner [dict get $figures delta_db] [dict get $figures headroom_gm_mv] [dict get $figures headroom_tail_mv]]
}

# Add the wiring between vdd and each limiter load at ss_hot, read from the drawn buffer
set ohms [review::load_ohm]
puts "review_headroom: ss_hot with $ohms ohm in series with each load"
set run [review::run build/review/headroom/ss_hot_wired [review::load_series $netlist $ohms] \
             benches/review/headroom.sp ss_hot hg=1]
set figures [review::figures compress.tcl --flo 2.44e9 --fbb 10e6 --dir $run]
lappend rows [list ss_hot+wiring [dict get $figures delta_db] [dict get $figures headroom_gm_mv] [dict get $figures headroom_tail_mv]]

# Write the table
set fh [open $result w]
puts $fh "Gm and tail headroom at 150 mV differential peak, HG, schematic core"
puts $fh "(make review-headroom: benches/review/headroom.sp and scripts/compress.tcl)"
puts $fh "Headroom is the least V_DS - V_dsat over the last baseband period, of the four Gm devices"
puts $fh "and of the four tail legs. The signed-off compress bench gives V_DS alone on the extracted core."
puts $fh "ss_hot+wiring adds [format %.1f $ohms] ohm between vdd and each limiter load, the wiring that"
puts $fh "Magic's resistance extraction of the drawn buffer finds on the load's vdd side (make readings)."
puts $fh ""
puts $fh [format "%-14s %9s %12s %14s" corner delta_db gm_mv tail_mv]
foreach row $rows {
    puts $fh [format "%-14s %9.3f %12.1f %14.1f" {*}$row]
}

# Check each corner against a margin above V_dsat
set misses {}
foreach row $rows {
    if {[lindex $row 2] <= 0 || [lindex $row 3] <= 0} {
        lappend misses [lindex $row 0]
    }
}
puts $fh ""
puts $fh [expr {[llength $misses] ? "MISS no headroom at: [join $misses {, }]" : "Every Gm device and tail keeps V_DS above V_dsat."}]
close $fh
puts "review_headroom: wrote $result"
