#!/usr/bin/env tclsh
# Tank tuning review runs

source [file join [file dirname [file normalize [info script]]] review.tcl]

set folder build/review/tank
set sizes {12.0 12.5 13.0 13.5 14.0}
set cases {{tt 1} {ss_hot 1} {ff_hot 1} {ss_hot 0} {ff_hot 0}}
set workers 6

# The drawn MIM side, read from the extracted tank
proc drawn_size {netlist} {
    if {![regexp -line {^X\S+ out_\S+ out_\S+ sky130_fd_pr__cap_mim_m3_1 l=(\S+) w=(\S+)$} $netlist -> length width] || $length != $width} {
        error "no square tank MIM between out_p and out_n in the extracted netlist"
    }
    return $length
}

# One size at one corner and range, on the whole mixer with every block extracted
proc size_job {size corner hg} {
    global folder
    set netlist [review::netlist]
    set drawn [drawn_size $netlist]
    set copy [review::substitute $netlist "^(X\\S+ out_\\S+ out_\\S+ sky130_fd_pr__cap_mim_m3_1) l=$drawn w=$drawn\$" \
                  "\\1 l=$size w=$size"]
    review::run $folder/${size}_${corner}_hg$hg $copy benches/ssb.sp $corner hg=$hg
}

measure::run {
    set result [review::job_or_result $argv size_job]
    set jobs {}
    foreach size $sizes {
        foreach case $cases {
            lappend jobs [list job $size {*}$case]
        }
    }
    review::jobs $jobs $workers review_tank

    # Write the table of gains, with the worst of the hot corners in each range
    set fh [open $result w]
    puts $fh "Tank MIM size against gain, every drawn block extracted in the schematic mixer"
    puts $fh "(make review-tank: benches/ssb.sp on netlist copies from scripts/review_tank.tcl)"
    puts $fh "Each of the two tank MIMs is W x W um. The drawn tank has [drawn_size [review::netlist]] um."
    puts $fh ""
    puts $fh [format "%-8s %10s %10s %10s %10s %10s %12s %12s" size_um tt_hg ss_hot_hg ff_hot_hg ss_hot_lp ff_hot_lp worst_hg worst_lp]
    foreach size $sizes {
        set gains {}
        foreach case $cases {
            lassign $case corner hg
            set figures [review::figures ssb.tcl --flo 2.44e9 --fbb 10e6 --dir $folder/${size}_${corner}_hg$hg/run]
            lappend gains [dict get $figures gain_db]
        }
        lassign $gains tt_hg ss_hg ff_hg ss_lp ff_lp
        puts $fh [format "%-8s %10.2f %10.2f %10.2f %10.2f %10.2f %12.2f %12.2f" $size {*}$gains \
                      [expr {min($ss_hg, $ff_hg)}] [expr {min($ss_lp, $ff_lp)}]]
    }
    close $fh
    puts "review_tank: wrote $result"
}
