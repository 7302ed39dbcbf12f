#!/usr/bin/env tclsh
# Wiring capacitance and resistance of the drawn blocks against their budgets

source [file join [file dirname [file normalize [info script]]] netres.tcl]
source [file join [file dirname [file normalize [info script]]] review.tcl]

set result [review::result $argv]
set rows {}
set misses {}

# Record one reading against its budget
proc reading {block what value unit budget} {
    global rows misses
    set met [expr {$budget eq "" || $value <= $budget}]
    lappend rows [list $block $what $value $unit $budget]
    if {!$met} {
        lappend misses "$block: $what [format %.3f $value] $unit is over $budget"
    }
}

# Capacitance of each net, coupling included, and the mismatch of a pair in percent
proc capacitance {block nets pairs} {
    set total [netcap::sums build/extracted/$block.spice]
    foreach net $nets {
        if {![dict exists $total $net]} {
            error "build/extracted/$block.spice: no capacitor on net $net"
        }
        reading $block "C($net)" [expr {[dict get $total $net] * 1e15}] fF ""
    }
    foreach {first second} $pairs {
        set a [dict get $total $first]
        set b [dict get $total $second]
        reading $block "C($first) against C($second)" [expr {100.0 * abs($a - $b) / min($a, $b)}] % 1.0
    }
}

# Resistance extraction of one block in Magic
proc extract_resistance {block} {
    global env
    set out build/resistance/$block
    file delete -force $out
    set env(NETRES_GDS) build/layout/$block.gds
    set env(NETRES_CELL) $block
    set env(NETRES_OUT) $out
    puts "readings: resistance extraction of $block"
    exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        [file join $review::here extresist.tcl] < /dev/null > $out.log 2>@1
    return [netres::read $out/${block}_res.spice]
}

if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}

# qgen: li against lq, each capacitor array, and the return to vb_lo
capacitance qgen {li_p li_n lq_p lq_n} {li_p lq_p li_n lq_n}
set qgen [extract_resistance qgen]
foreach side {p n} {
    set ci [netres::devices $qgen cap_mim [list li_$side vb_lo]]
    set cq [netres::devices $qgen cap_mim [list lq_$side a_$side]]
    set ri [netres::devices $qgen res_high_po [list a_$side li_$side vss]]
    set rq [netres::devices $qgen res_high_po [list lq_$side vb_lo vss]]
    set cc [netres::devices $qgen cap_mim [list lo$side a_$side]]
    foreach {name devices count} [list CI $ci 2 CQ $cq 2 RI $ri 2 RQ $rq 2 coupler $cc 2] {
        if {[llength $devices] != $count} {
            error "qgen: expected $count $name units on side $side, found [llength $devices]"
        }
    }

    # Each array's straps, from its joined units to the pin of each of its nets. The a net
    # carries no resistor network, so CQ's strap on that side reads zero.
    reading qgen "R(CI straps, li_$side pin and vb_lo pin to the joined units)" \
        [expr {[netres::between $qgen li_$side [netres::terminals $ci li_$side]] +
               [netres::between $qgen vb_lo [netres::terminals $ci vb_lo]]}] ohm 1.0
    reading qgen "R(CQ straps, lq_$side pin to the joined units)" \
        [netres::between $qgen lq_$side [netres::terminals $cq lq_$side]] ohm 1.0

    # The capacitor's return to the vb_lo pin from the farthest unit
    set returns {}
    foreach terminal [netres::terminals $ci vb_lo] {
        lappend returns $terminal [netres::between $qgen vb_lo [list $terminal]]
    }
    lassign [netres::worst $returns] terminal ohms
    reading qgen "R(vb_lo pin to the farthest CI unit, side $side)" $ohms ohm 1.0

    # Resistor taps, in series with 588 ohm in each branch, I against Q
    reading qgen "R(li_$side pin to the joined RI taps)" [netres::between $qgen li_$side [netres::terminals $ri li_$side]] ohm ""
    reading qgen "R(lq_$side pin to the joined RQ taps)" [netres::between $qgen lq_$side [netres::terminals $rq lq_$side]] ohm ""
    reading qgen "R(vb_lo pin to the joined RQ taps)" [netres::between $qgen vb_lo [netres::terminals $rq vb_lo]] ohm ""
}

# lobuf: outputs and inner nets, and the wiring around each limiter load. Only the vdd side
# carries the load's current to the quad gates' common mode; the drains draw it through their
# own side, and the output pin carries none.
capacitance lobuf {out_p out_n pa_p pa_n tl} {out_p out_n pa_p pa_n}
set lobuf [extract_resistance lobuf]
set supply_ohms {}
foreach output {out_p out_n} {
    set load [netres::devices $lobuf res_high_po [list $output vdd vss]]
    if {[llength $load] != 1} {
        error "lobuf: expected one load resistor on $output, found [llength $load]"
    }
    set limiter {}
    foreach device [dict get $lobuf devices] {
        if {[string match *nfet_01v8_lvt* [lindex $device 1]] && [llength [netres::terminals [list $device] $output]]} {
            lappend limiter $device
        }
    }
    set drains [netres::terminals $limiter $output]
    if {![llength $drains]} {
        error "lobuf: no limiter drain on $output"
    }
    set supply [netres::between $lobuf vdd [netres::terminals $load vdd]]
    reading lobuf "R(vdd pin to the load on $output, in series with it)" $supply ohm ""
    reading lobuf "R($output pin to its load)" [netres::between $lobuf $output [netres::terminals $load $output]] ohm ""
    reading lobuf "R(load on $output to the joined limiter drains)" \
        [netres::between $lobuf [netres::terminals $load $output] $drains] ohm ""
    lappend supply_ohms $supply
}

# Keep the larger series resistance for the review runs that add it to the loads
file mkdir build/readings
set fh [open build/readings/lobuf_load_ohm w]
puts $fh [tcl::mathfunc::max {*}$supply_ohms]
close $fh

# tank: out_p against out_n, and the coil-MIM loop with every MIM unit as a short
capacitance tank {out_p out_n} {out_p out_n}
set tank [extract_resistance tank]
set mims [netres::devices $tank cap_mim {out_p out_n}]
if {![llength $mims]} {
    error "tank: no MIM between out_p and out_n"
}
reading tank "R(coil-MIM loop, out_p to out_n)" [netres::between $tank out_p out_n $mims] ohm 0.3

# outbuf: inputs and outputs
capacitance outbuf {in_p in_n out_p out_n} {in_p in_n out_p out_n}

# Write the table
set fh [open $result w]
puts $fh "Readings of the drawn blocks against their budgets"
puts $fh "(make readings: scripts/readings.tcl. Capacitance from build/extracted/BLOCK.spice, every"
puts $fh "capacitor that touches the net, coupling included. Resistance from Magic's resistance"
puts $fh "extraction of each block's GDS at the kit's typical sheet values, between the named points"
puts $fh "with the named capacitors taken as shorts. The a_p and a_n nets of qgen get no resistor"
puts $fh "network from Magic, so their wiring counts as one point.)"
puts $fh ""
puts $fh [format "%-7s %-62s %10s %-4s %s" block reading value unit budget]
foreach row $rows {
    lassign $row block what value unit budget
    puts $fh [format "%-7s %-62s %10.3f %-4s %s" $block $what $value $unit [expr {$budget eq "" ? "-" : "$budget or less"}]]
}
puts $fh ""
foreach miss $misses {
    puts $fh "MISS $miss"
}
if {![llength $misses]} {
    puts $fh "Every budget met."
}
close $fh
puts "readings: wrote $result with [llength $misses] misses"
