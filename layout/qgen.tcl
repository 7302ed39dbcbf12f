# qgen layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin qgen

# Erase one layer over a box in um
proc clear {layer x1 y1 x2 y2} {
    set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    box values {*}[lmap v $corners {format %.3fum [expr {round($v * 200) / 200.0}]}]
    erase $layer
}

# Map y in half coordinates, measured from the half's row and positive towards its I side
proc hy {y} {
    return [expr {$::row_y + $::toward_i * $y}]
}

# Paint, erase and stack in half coordinates
proc hrect {layer x1 y1 x2 y2} {
    rect $layer $x1 [hy $y1] $x2 [hy $y2]
}

proc hclear {layer x1 y1 x2 y2} {
    clear $layer $x1 [hy $y1] $x2 [hy $y2]
}

proc hstack {lo hi x1 y1 x2 y2} {
    set ya [hy $y1]
    set yb [hy $y2]
    stack $lo $hi $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

# Draw the device cells
device qgen_cu cap_mim_m3_1 {w 2.85 l 8.18}
set cc_w 24.22
set cc_l 18.5
device qgen_cc cap_mim_m3_1 [list w $cc_w l $cc_l]
device qgen_r res_high_po_1p41 {w 1.41 l 3.9 guard 0}
device qgen_rb res_high_po_0p69 {w 0.69 l 4.2 guard 0}
load qgen
box values 0 0 0 0

# Floor plan. The p half lies above the axis y = 0 and the n half below it as its mirror
# image, with the couplers on the right. In each half the branch units form one row; the
# I side faces the axis and the Q side faces away, and the two sides are mirror images
# about the row, so li and lq meet the same shields, neighbours and track lengths.
set row_offset 10.7
set shield {4.6 6.2}
set track {7.0 8.0}
set spine {9.2 12.2}
set row_end 24.475
set left -25.5
set lid_end 29.0
set rb_x 26.2

# Coupler units: cell origins, and the capm centre in half coordinates, 0.8 um off the axis
set cc_y [expr {$row_offset - $cc_l / 2 - 0.8}]
set cc_x [list [expr {30.2 + $cc_w / 2 + 0.93}] [expr {30.2 + 1.5 * $cc_w + 3.99}]]
set cc_end [expr {[lindex $cc_x 1] + $cc_w / 2 + 0.93}]

# Resistor units, centre out. RI and RQ share the row centre (common centroid). Each RI
# sits between a dummy and an RQ and each RQ between an RI and a dummy, so the li and lq
# ends see the same kind of neighbours.
set runits {-3 D -2 I -1 Q 0 D 1 Q 2 I 3 D}
set rpitch 1.89
set tap_in [expr {3 * $rpitch + 0.705 + 0.5}]

# Capacitor units, capm centres, in the order D I Q | R | Q I D about the same centre, so
# CI and CQ share it and the ends hold dummies. The strips face the resistor group on the
# left and away from it on the right, so a bottom plate on a never borders an li plate.
# The first Q strip starts 0.47 um past the tap.
set cq [expr {$tap_in + 0.6 + 0.47 + 2.355 + 0.73}]
set cunits [list \
    [expr {-$cq - 11.82}] 0 D [expr {-$cq - 5.91}] 0 I [expr {-$cq}] 0 Q \
    $cq 1 Q [expr {$cq + 5.91}] 1 I [expr {$cq + 11.82}] 1 D]

# Draw the vb_lo spine on the axis, shared by both halves, metal3 and metal4 in parallel
set spine_w [expr {([lindex $spine 1] - [lindex $spine 0]) / 2.0}]
rect m3 $left -$spine_w [expr {$rb_x + 0.6}] $spine_w
rect m4 $left -$spine_w [expr {$rb_x + 0.6}] $spine_w
stack 3 4 [expr {$left + 0.2}] [expr {0.2 - $spine_w}] [expr {$rb_x + 0.4}] [expr {$spine_w - 0.2}]

foreach {side row_y toward_i} [list p $row_offset -1 n -$row_offset 1] {
    # Draw the a spine on the far side, like the vb_lo spine but in metal4 alone over the
    # couplers, whose top plates it joins
    hrect m3 $left [expr {-[lindex $spine 1]}] 28.0 [expr {-[lindex $spine 0]}]
    hrect m4 $left [expr {-[lindex $spine 1]}] [expr {[lindex $cc_x 1] + $cc_w / 2 - 0.925}] [expr {-[lindex $spine 0]}]
    hstack 3 4 [expr {$left + 0.2}] [expr {0.2 - [lindex $spine 1]}] 27.8 [expr {-0.2 - [lindex $spine 0]}]

    # Name the spine's net, so that the resistance extraction reaches it
    set label_y [hy [expr {-([lindex $spine 0] + [lindex $spine 1]) / 2.0}]]
    box values [format %.3fum 27.0] [format %.3fum $label_y] [format %.3fum 27.0] [format %.3fum $label_y]
    label a_$side c m4

    # Draw the vss shields between the row and the tracks; the exits cut gaps below
    foreach sign {1 -1} {
        hrect m4 -$row_end [expr {$sign * [lindex $shield 0]}] $lid_end [expr {$sign * [lindex $shield 1]}]
        set gaps($sign) {}
    }

    # Draw the tracks to the ports on the left
    hrect m4 $left [lindex $track 0] [expr {$row_end + 0.5}] [lindex $track 1]
    hrect m4 $left [expr {-[lindex $track 1]}] [expr {$row_end + 0.5}] [expr {-[lindex $track 0]}]

    # Place the capacitor units. Each top plate leaves straight to the track of its side
    # through a gap in the shield, so no li or lq wire crosses another unit.
    foreach {u flip kind} $cunits {
        place qgen_cu [expr {$flip ? $u - 0.73 : $u + 0.73}] $row_y $flip
        set sx1 [expr {$flip ? $u - 3.085 : $u + 1.625}]
        set sx2 [expr {$flip ? $u - 1.625 : $u + 3.085}]
        switch $kind {
            I - Q {
                set sign [expr {$kind eq "I" ? 1 : -1}]
                hclear m4 [expr {$u - 1.53}] [expr {$sign * [lindex $shield 0]}] [expr {$u + 1.53}] [expr {$sign * [lindex $shield 1]}]
                lappend gaps($sign) [expr {$u - 1.53}] [expr {$u + 1.53}]
                hrect m4 [expr {$u - 1.23}] [expr {$sign * 3.5}] [expr {$u + 1.23}] [expr {$sign * ([lindex $track 0] + 0.2)}]
                hrect m3 $sx1 [expr {$sign * 4.0}] $sx2 [expr {$sign * ([lindex $spine 0] + 0.3)}]
            }
            D {
                # Tie both dummy plates into both shields, like an I and a Q unit at once
                hrect m4 [expr {$u - 1.23}] [expr {-[lindex $shield 0] - 0.2}] [expr {$u + 1.23}] [expr {[lindex $shield 0] + 0.2}]
                hrect m3 $sx1 -6.0 $sx2 6.0
                hstack 3 4 [expr {$sx1 + 0.1}] 4.8 [expr {$sx2 - 0.1}] 5.9
                hstack 3 4 [expr {$sx1 + 0.1}] -5.9 [expr {$sx2 - 0.1}] -4.8
            }
        }
    }

    # Place the resistor units. RI runs from a to li and RQ from lq to vb_lo, so an I unit
    # and a Q unit are mirror images about the row.
    foreach {k kind} $runits {
        set x [expr {$k * $rpitch}]
        place qgen_r $x $row_y
        switch $kind {
            I - Q {
                set sign [expr {$kind eq "I" ? 1 : -1}]
                hrect m1 [expr {$x - 0.5}] [expr {$sign * 4.0}] [expr {$x + 0.5}] [expr {$sign * 7.9}]
                hstack 1 4 [expr {$x - 0.5}] [expr {$sign * 7.1}] [expr {$x + 0.5}] [expr {$sign * 7.9}]
                hrect m1 [expr {$x - 0.5}] [expr {-$sign * 4.0}] [expr {$x + 0.5}] [expr {-$sign * 12.0}]
                hstack 1 3 [expr {$x - 0.5}] [expr {-$sign * 9.4}] [expr {$x + 0.5}] [expr {-$sign * 12.0}]
            }
            D {
                # Short the dummy over its body; the middle one ties to the shields
                hrect m1 [expr {$x - 0.5}] -4.27 [expr {$x + 0.5}] 4.27
                if {$k == 0} {
                    hrect m1 [expr {$x - 0.2}] -6.06 [expr {$x + 0.2}] 6.06
                    hstack 1 4 [expr {$x - 0.2}] 4.8 [expr {$x + 0.2}] 6.0
                    hstack 1 4 [expr {$x - 0.2}] -6.0 [expr {$x + 0.2}] -4.8
                } else {
                    hrect m1 $x -1.0 [expr {$x + ($k < 0 ? -1.3 : 1.3)}] 1.0
                }
            }
        }
    }

    # Draw the taps at both ends of the resistor group, tied to both shields
    foreach sign {-1 1} {
        set x1 [expr {min($sign * $tap_in, $sign * ($tap_in + 0.6))}]
        set x2 [expr {$x1 + 0.6}]
        tap $x1 [expr {$row_y - 4.3}] $x2 [expr {$row_y + 4.3}]
        hrect m1 $x1 -6.06 $x2 6.06
        hstack 1 4 [expr {$x1 + 0.1}] 4.8 [expr {$x2 - 0.1}] 6.0
        hstack 1 4 [expr {$x1 + 0.1}] -6.0 [expr {$x2 - 0.1}] -4.8
    }

    # The exits cut each shield into pieces, so a metal5 lid joins them all
    foreach sign {1 -1} {
        set y1 [expr {$sign * [lindex $shield 0]}]
        set y2 [expr {$sign * [lindex $shield 1]}]
        hrect m5 -$row_end $y1 $lid_end $y2
        set start -$row_end
        foreach {x1 x2} [concat [lsort -real $gaps($sign)] $lid_end $lid_end] {
            hstack 4 5 [expr {$start + 0.2}] [expr {$y1 + $sign * 0.21}] [expr {min($start + 1.38, $x1 - 0.1)}] [expr {$y2 - $sign * 0.21}]
            set start $x2
        }
    }

    # Place the bias resistor beside the row, from a to vb_lo; the two are mirrored about
    # the axis
    place qgen_rb $rb_x $row_y
    hrect m1 [expr {$rb_x - 0.25}] 4.0 [expr {$rb_x + 0.25}] 11.0
    hstack 1 3 [expr {$rb_x - 0.25}] 9.4 [expr {$rb_x + 0.25}] 11.0
    hrect m1 [expr {$rb_x - 0.25}] -4.0 [expr {$rb_x + 0.25}] -11.0
    hstack 1 3 [expr {$rb_x - 0.25}] -9.4 [expr {$rb_x + 0.25}] -11.0

    # Place the coupler, mirrored about the axis like the bias resistor. Its two units have
    # their bottom plates joined in metal3 between them, the a spine runs over both top
    # plates, and LOP or LON enters at the outer strip.
    foreach ox $cc_x {
        place qgen_cc $ox [hy $cc_y] 0
        hrect m4 [expr {$ox - $cc_w / 2 - 0.535}] [expr {$cc_y - $cc_l / 2 + 0.6}] [expr {$ox + $cc_w / 2 - 0.925}] [expr {-[lindex $spine 0] - 0.3}]
    }
    hrect m3 [expr {[lindex $cc_x 0] + $cc_w / 2 + 0.93}] [expr {$cc_y + $cc_l / 2 + 0.2}] [expr {[lindex $cc_x 1] - $cc_w / 2 - 0.93}] [expr {$cc_y - $cc_l / 2 - 0.2}]
}

# Join the four lids at the right end of the rows
rect m5 27.4 [expr {-$row_offset - [lindex $shield 1]}] $lid_end [expr {$row_offset + [lindex $shield 1]}]

# Paint the queued vias over the wires
paint_vias

# Label the ports
set index 0
foreach {name layer x y} [list \
        lop m4 [expr {$cc_end - 0.24}] [expr {$row_offset - $cc_y}] lon m4 [expr {$cc_end - 0.24}] [expr {$cc_y - $row_offset}] \
        li_p m4 [expr {$left + 0.2}] [expr {$row_offset - 7.45}] li_n m4 [expr {$left + 0.2}] [expr {7.45 - $row_offset}] \
        lq_p m4 [expr {$left + 0.2}] [expr {$row_offset + 7.45}] lq_n m4 [expr {$left + 0.2}] [expr {-$row_offset - 7.45}] \
        vb_lo m4 [expr {$left + 0.2}] 0 vss m5 28.2 0] {
    pin $name $layer $x $y [incr index]
}

finish qgen
