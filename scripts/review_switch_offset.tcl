#!/usr/bin/env tclsh
# Switch offset review run

# Both disturbances below are ideal sources placed in copies of the netlist under build/, never
# in the product. The 4 mV Gm offset sets a carrier near the worst mismatch draw, so that a leak
# from the switch shift would show against it.

source [file join [file dirname [file normalize [info script]]] review.tcl]

set result [review::result $argv]

# Move a device's gate onto a node that a source offsets from the old one
proc offset_gate {netlist device gate volts} {
    set netlist [review::substitute $netlist "^(X$device \\S+) $gate " "\\1 ${gate}_offset "]
    return [review::substitute $netlist {^(\.subckt iqcore .*)$} "\\1\nVoffset_$device ${gate}_offset $gate $volts"]
}

# Offset the schematic core, whose devices keep their schematic names
set netlist [review::netlist schematic]
set gm [offset_gate $netlist MGip bbi_p 4m]
set cases [dict create gm_offset $gm gm_and_switch_offset [offset_gate $gm MSi1 loi_p -3.3m]]

# Run each case and read its carrier
set carriers {}
dict for {name copy} $cases {
    puts "review_switch_offset: $name"
    set run [review::run build/review/switch_offset/$name $copy benches/ssb.sp tt hg=1]
    dict set carriers $name [dict get [review::figures ssb.tcl --flo 2.44e9 --fbb 10e6 --dir $run] carrier_dbc]
}

# Write the result
set change [expr {[dict get $carriers gm_and_switch_offset] - [dict get $carriers gm_offset]}]
set fh [open $result w]
puts $fh "Switch threshold shift against carrier, whole mixer as schematic at tt, HG"
puts $fh "(make review-switch-offset: benches/ssb.sp on netlist copies from scripts/review_switch_offset.tcl)"
puts $fh ""
puts $fh [format "%-24s %8.2f dBc" "4 mV on MGip" [dict get $carriers gm_offset]]
puts $fh [format "%-24s %8.2f dBc" "plus 3.3 mV on MSi1" [dict get $carriers gm_and_switch_offset]]
puts $fh [format "%-24s %8.2f dB (limit 1 dB either way)" "change" $change]
puts $fh ""
puts $fh [expr {abs($change) <= 1.0 ? "Met." : "MISS: the switch shift moved the carrier by more than 1 dB."}]
close $fh
puts "review_switch_offset: wrote $result, change [format %.2f $change] dB"
