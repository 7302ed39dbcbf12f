#!/usr/bin/env tclsh
# Band edge review runs

source [file join [file dirname [file normalize [info script]]] review.tcl]

set folder build/review/band_edge
set edges {2.4e9 2.4835e9}
set workers 8

# One run in HG at one band edge with 20 MHz baseband, where tank tilt is largest
proc edge_job {corner flo} {
    global folder
    review::run $folder/${corner}_$flo [review::netlist] benches/ssb.sp $corner hg=1 flo=$flo fbb=20e6
}

measure::run {
    set result [review::job_or_result $argv edge_job]
    set jobs {}
    foreach corner [dict keys $corners] {
        foreach flo $edges {
            lappend jobs [list job $corner $flo]
        }
    }
    review::jobs $jobs $workers review_band_edge

    # Write the table and check each run against the limit
    set misses {}
    set fh [open $result w]
    puts $fh "Image rejection at the band edges, every drawn block extracted in the schematic mixer, HG, fBB = 20 MHz"
    puts $fh "(make review-band-edge: benches/ssb.sp, window of the last baseband period)"
    puts $fh "These transistor figures are kept for the model's band run to be checked against."
    puts $fh ""
    puts $fh [format "%-8s %-10s %8s %8s" corner flo_hz irr_db gain_db]
    foreach corner [dict keys $corners] {
        foreach flo $edges {
            set figures [review::figures ssb.tcl --flo $flo --fbb 20e6 --dir $folder/${corner}_$flo/run]
            set irr [dict get $figures irr_db]
            puts $fh [format "%-8s %-10s %8.2f %8.2f" $corner $flo $irr [dict get $figures gain_db]]
            if {$irr < 30} {
                lappend misses "$corner $flo"
            }
        }
    }
    puts $fh ""
    puts $fh [expr {[llength $misses] ? "MISS below 30 dB at: [join $misses {, }]" : "Every run meets 30 dB."}]
    close $fh
    puts "review_band_edge: wrote $result"
}
