#!/usr/bin/env tclsh
# Band edge review runs

source [file join [file dirname [file normalize [info script]]] review.tcl]

set result [review::result $argv]
set netlist [review::netlist]
set rows {}

# Run the ssb bench in HG at both LO band edges with 20 MHz baseband, where tank tilt is largest
foreach corner [dict keys $corners] {
    foreach flo {2.4e9 2.4835e9} {
        puts "review_band_edge: $corner flo=$flo"
        set run [review::run build/review/band_edge/${corner}_$flo $netlist benches/ssb.sp $corner \
                     hg=1 flo=$flo fbb=20e6]
        set figures [review::figures ssb.tcl --flo $flo --fbb 20e6 --dir $run]
        lappend rows [list $corner $flo [dict get $figures irr_db] [dict get $figures gain_db]]
    }
}

# Write the table
set fh [open $result w]
puts $fh "Image rejection at the band edges, iqcore extracted in the schematic mixer, HG, fBB = 20 MHz"
puts $fh "(make review-band-edge: benches/ssb.sp, window of the last baseband period)"
puts $fh "These transistor figures are kept for the model's band run to be checked against."
puts $fh ""
puts $fh [format "%-8s %-10s %8s %8s" corner flo_hz irr_db gain_db]
foreach row $rows {
    puts $fh [format "%-8s %-10s %8.2f %8.2f" {*}$row]
}

# Check each run against the limit
set misses {}
foreach row $rows {
    if {[lindex $row 2] < 30} {
        lappend misses "[lindex $row 0] [lindex $row 1]"
    }
}
puts $fh ""
puts $fh [expr {[llength $misses] ? "MISS below 30 dB at: [join $misses {, }]" : "Every run meets 30 dB."}]
close $fh
puts "review_band_edge: wrote $result"
