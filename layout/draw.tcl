# Drawing procedures shared by the block scripts

set ::draw_build [file normalize [file join [file dirname [file normalize [info script]]] .. build layout]]

# Open the block's top cell for drawing
proc begin {name} {
    file mkdir $::draw_build
    drc off
    set ::vias {}
    puts "$name: drawing into $::draw_build"
}

# Paint one layer over a box in um, on the 5 nm grid
proc rect {layer x1 y1 x2 y2} {
    set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    box values {*}[lmap v $corners {format %.3fum [expr {round($v * 200) / 200.0}]}]
    paint $layer
}

# Queue a via stack from metal lo to metal hi over one box. The end metals are wires that
# already enclose the box, except that a metal1 strip is narrower than a via1 and gets a pad
# along y. The metals between get pads all round.
proc stack {lo hi x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    if {$lo == 1} {
        rect m1 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    }
    for {set m [expr {$lo + 1}]} {$m < $hi} {incr m} {
        rect m$m [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        lappend ::vias [list via$m $x1 $y1 $x2 $y2]
    }
}

# Draw a substrate tap strip up to metal1
proc tap {x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    foreach layer {psd li m1} {rect $layer $x1 $y1 $x2 $y2}
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    lappend ::vias [list mcon [expr {$x1 + 0.09}] [expr {$y1 + 0.09}] [expr {$x2 - 0.09}] [expr {$y2 - 0.09}]]
}

# Draw one kit device into its own cell
proc device {cell kind params} {
    load $cell
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
}

# Place a device cell at x y, mirrored left to right if asked
proc place {cell x y {flip 0}} {
    box position [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    if {$flip} {sideways}
}

# Paint the queued vias over the wires
proc paint_vias {} {
    foreach v $::vias {rect {*}$v}
    set ::vias {}
}

# Label a port on metal
proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}

# Write the top cell's GDS and leave Magic
proc finish {name} {
    select top cell
    puts "$name: bounding box [lmap v [box values] {expr {$v / 200.0}}] um"
    gds write [file join $::draw_build $name.gds]
    puts "$name: wrote [file join $::draw_build $name.gds]"
    quit -noprompt
}
