#!/usr/bin/env tclsh
# Tank tuning review runs

source [file join [file dirname [file normalize [info script]]] review.tcl]

set result [review::result $argv]
set netlist [review::netlist]
if {![regexp -line {^XCTa \S+ \S+ \S+ W=(\S+) L=} $netlist -> drawn]} {
    error "no tank MIM XCTa in the netlist"
}
set sizes {12.5 13.0 13.5 14.0 14.5}
set corners {tt ss_hot ff_hot}
set gains {}

# Run every size at tt and both cap corners, on the whole mixer, since switch drains,
# follower gates and wires add to the MIM
foreach size $sizes {
    set copy [review::substitute $netlist {^(XCT[ab] \S+ \S+ \S+) W=\S+ L=\S+} "\\1 W=$size L=$size"]
    foreach corner $corners {
        puts "review_tank: $size um at $corner"
        set run [review::run build/review/tank/${size}_$corner $copy benches/ssb.sp $corner hg=1]
        set figures [review::figures ssb.tcl --flo 2.44e9 --fbb 10e6 --dir $run]
        dict set gains $size $corner [dict get $figures gain_db]
    }
}

# Write the table
set fh [open $result w]
puts $fh "Tank MIM size against HG gain, iqcore extracted in the schematic mixer"
puts $fh "(make review-tank: benches/ssb.sp on netlist copies from scripts/review_tank.tcl)"
puts $fh "Each of the two tank MIMs is W x W um. The schematic draws $drawn um."
puts $fh ""
puts $fh [format "%-8s %10s %10s %10s" size_um {*}[lmap c $corners {string cat $c _db}]]
foreach size $sizes {
    puts $fh [format "%-8s %10.2f %10.2f %10.2f" $size {*}[lmap c $corners {dict get $gains $size $c}]]
}
close $fh
puts "review_tank: wrote $result"
