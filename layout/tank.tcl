# tank layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin tank

# Set the side of each MIM unit in um. W and L of CTa and CTb in xschem/tank.sch must match.
set side 13.0

# Draw an n-tap strip up to metal1
proc ntap {x1 y1 x2 y2} {
    foreach layer {nsd li m1} {rect $layer $x1 $y1 $x2 $y2}
    rect nsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    lappend ::vias [list mcon [expr {$x1 + 0.09}] [expr {$y1 + 0.09}] [expr {$x2 - 0.09}] [expr {$y2 - 0.09}]]
}

# Draw the device cells
device tank_mim cap_mim_m3_1 [list w $side l $side]
device tank_load res_high_po_2p85 {w 2.85 l 3.2 guard 0}
load tank
box values 0 0 0 0

# Derive the unit geometry. The kit cell centres its bounding box, so the MIM sits 0.73 um left
# of the cell origin and the bottom plate contact column lies on its right.
set half [expr {$side / 2.0}]
set pad_width 4.6
set gap 0.9
set unit_x [expr {$half + 0.43 + $pad_width + $gap}]
set top_y [expr {$half + 3.2}]
set plate_y [expr {$half + 0.2}]
set band_y 0.8

# Place the MIM units mirrored about the axis, CTa (top plate out_p) on the left and CTb (top
# plate out_n) on the right, so that each node sees one top and one bottom plate alike
place tank_mim [expr {-$unit_x}] 0
place tank_mim $unit_x 0 1

foreach side_sign {-1 1} {
    set inner [expr {$side_sign * $gap}]
    set outer [expr {$side_sign * ($unit_x - $half - 0.43)}]

    # Widen each bottom plate contact into a pad towards the axis. The pad's via3 keeps clear of
    # the kit's contact column, because the cuts of two overlapping arrays merge into bars.
    rect m3 $inner [expr {-$plate_y}] $outer $plate_y
    rect m4 $inner [expr {-$half - 0.14}] $outer [expr {$half + 0.14}]
    lappend ::vias [list via3 [expr {$inner + $side_sign * 0.08}] [expr {-$half - 0.06}] \
        [expr {$outer - $side_sign * 0.6}] [expr {$half + 0.06}]]

    # Carry the top plate up to the edge on metal4 and metal5. Magic cannot hold via4 over the
    # MIM contact (both sit on its metal4 plane), so the via4 rows lie above the MIM.
    set plate_outer [expr {$side_sign * ($unit_x + $half + 0.535)}]
    set column_inner [expr {$side_sign * ($unit_x - $half + 1.17)}]
    rect m4 $plate_outer [expr {$half - 0.195}] [expr {$side_sign * ($unit_x - $half + 0.925)}] $top_y
    rect m5 $plate_outer [expr {-$plate_y}] $column_inner $top_y
    lappend ::vias [list via4 [expr {$plate_outer - $side_sign * 0.12}] $plate_y \
        [expr {$column_inner + $side_sign * 0.12}] [expr {$top_y - 0.12}]]
}

# Cross each top plate over to the far bottom plate on a metal5 band. The out_p band runs above
# the centre line and the out_n band below it, so the two are images of each other under a half
# turn and see the same pads and plates beneath.
foreach side_sign {-1 1} {
    set band_low [expr {$side_sign < 0 ? $band_y : -$plate_y}]
    set band_high [expr {$side_sign < 0 ? $plate_y : -$band_y}]
    set column_inner [expr {$side_sign * ($unit_x - $half + 1.17)}]
    set far_outer [expr {-$side_sign * ($unit_x - $half - 0.43)}]
    rect m5 $column_inner $band_low $far_outer $band_high
    lappend ::vias [list via4 [expr {-$side_sign * $gap}] [expr {$band_low + 0.12}] \
        [expr {$far_outer + $side_sign * 0.12}] [expr {min($band_high - 0.12, $half + 0.14)}]]
}

# Place the loads side by side between dummies at the kit's array pitch, RLn under the out_n
# pad and RLp under the out_p pad, mirrored about the axis
set load_pitch 3.33
set load_y [expr {-$plate_y - 0.6 - 3.68}]
set rail_y [expr {$load_y - 5.2}]
foreach {code x} [list dummy [expr {-1.5 * $load_pitch}] RLn [expr {-0.5 * $load_pitch}] \
        RLp [expr {0.5 * $load_pitch}] dummy [expr {1.5 * $load_pitch}]] {
    place tank_load $x $load_y
    set sign [expr {$x < 0 ? -1 : 1}]

    # Tie the bottom end down to the vdd rail
    rect m1 [expr {$x - 1.405}] [expr {$rail_y + 0.8}] [expr {$x + 1.405}] [expr {$load_y - 3.0}]
    if {$code eq "dummy"} {
        # Tie the top end to the rail as well, down the outside of the row
        rect m1 [expr {$x + $sign * 1.2}] [expr {$load_y + 2.0}] [expr {$x + $sign * 2.0}] [expr {$load_y + 3.2}]
        rect m1 [expr {$x + $sign * 1.6}] [expr {$rail_y + 0.8}] [expr {$x + $sign * 2.0}] [expr {$load_y + 3.2}]
        continue
    }

    # Take the top end up to the pad of its own node
    rect m3 [expr {$sign * $gap}] [expr {$load_y + 1.8}] [expr {$sign * ($gap + 2.2)}] [expr {-$plate_y + 0.01}]
    stack 1 3 [expr {$sign * ($gap + 0.05)}] [expr {$load_y + 2.0}] [expr {$sign * ($gap + 2.05)}] [expr {$load_y + 3.2}]
}

# Tie the well to vdd and run vdd up the axis to the edge
set block_x [expr {$unit_x + $half + 0.93}]
ntap [expr {-$block_x}] $rail_y $block_x [expr {$rail_y + 0.8}]
rect m4 -0.5 [expr {$rail_y + 0.05}] 0.5 $top_y
stack 1 4 -0.4 [expr {$rail_y + 0.15}] 0.4 [expr {$rail_y + 0.65}]
rect nwell [expr {-$block_x - 0.4}] [expr {$rail_y - 0.4}] [expr {$block_x + 0.4}] [expr {$top_y + 0.4}]

# Paint the queued vias over the wires
paint_vias

# Label the ports
set index 0
set pin_x [expr {$unit_x + 0.5}]
foreach {name layer x y} [list out_p m5 [expr {-$pin_x}] [expr {$top_y - 0.3}] \
        out_n m5 $pin_x [expr {$top_y - 0.3}] vdd m4 0 [expr {$top_y - 0.3}]] {
    pin $name $layer $x $y [incr index]
}

finish tank
