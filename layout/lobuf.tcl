# lobuf layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin lobuf

# Draw the device cells. The kit calls the middle strip of a pair unit its source; here it is
# the drain, with metal1 only over its top fifth where the drain leaves, and the outer strips
# carry metal1 only over their middle 60 %. This keeps the drain metal away from the tail node,
# at the price of 50 to 75 ohm of local interconnect in each unit's drain, which costs only
# headroom. The tail strips on tp and tl likewise carry metal1 only around their bar.
device lobuf_pre nfet_01v8_lvt {w 4 l 0.15 nf 2 guard 0 viasrc -20 viadrn 60}
device lobuf_pre_dummy nfet_01v8_lvt {w 4 l 0.15 nf 1 guard 0 topc 0 viasrc 25 viadrn 25}
device lobuf_lim nfet_01v8_lvt {w 3 l 0.15 nf 2 guard 0 viasrc -20 viadrn 60}
device lobuf_lim_dummy nfet_01v8_lvt {w 3 l 0.15 nf 1 guard 0 topc 0 viasrc 25 viadrn 25}
device lobuf_tp nfet_01v8 {w 10 l 0.5 nf 6 guard 0 topc 0 viasrc 20}
set ta_fingers 11
set rl_length 1.65
device lobuf_ta nfet_01v8 [list w 10 l 0.5 nf $ta_fingers guard 0 topc 0 viasrc 20]
device lobuf_tb nfet_01v8 {w 10 l 0.5 nf 3 guard 0 topc 0 viasrc 20}
device lobuf_rp res_high_po_1p41 {w 1.41 l 5 guard 0}
device lobuf_rl res_high_po_2p85 [list w 2.85 l $rl_length guard 0]
device lobuf_ct cap_mim_m3_1 {w 4.91 l 4.91}
load lobuf
box values 0 0 0 0

# Rows, from the inputs at the bottom edge to the outputs at the top edge
set y_pre 0.0
set h_pre 2.0
set y_rp 8.35
set y_lim 16.75
set h_lim 1.5
set y_rl [expr {$y_lim + 5.97}]

# The load's heads sit this much nearer its centre than those of a 2 um load
set rl_in [expr {(2.0 - $rl_length) / 2}]
set y_bottom -7.6
set riser 1.89

# Tail columns right of the axis, mirrored on the left. The column keeps 0.48 um from the
# limiter load dummies (poly.9).
set x_col 7.0
set x_tp [expr {$x_col + 2.515}]
set x_ta [expr {$x_col + 3.7 + 0.395 * ($ta_fingers - 9)}]
set x_tb [expr {$x_ta + 0.79 * ($ta_fingers / 2.0 + 1.5)}]
set x_edge [expr {$x_tb + 2.36}]
set y_tail $y_lim
set x_ct [expr {$x_ta + 0.5}]
set y_ct [expr {$y_lim + 4.2}]

# Place one pair unit of half-width h, mirrored right of the axis. At L = 0.15 the kit puts the
# gate contacts of the two fingers at opposite ends, so a poly bar under the drain joins the
# second finger to the lower contact. The unused upper pad is widened, away from the drain, to
# the minimum metal1 area.
proc unit {cell x y h sign} {
    place $cell $x $y [expr {$sign < 0}]
    rect poly [expr {$x - 0.2 * $sign}] [expr {$y - $h - 0.44}] [expr {$x + 0.315 * $sign}] [expr {$y - $h - 0.11}]
    rect m1 [expr {$x + 0.095 * $sign}] [expr {$y + $h + 0.16}] [expr {$x + 0.5 * $sign}] [expr {$y + $h + 0.39}]
}

# Take a unit's gate pad to the near track on metal1, or over it to the far track on metal2
proc gate_to {x y h sign track near} {
    set pad [expr {$x - 0.24 * $sign}]
    set pad_y [expr {$y - $h - 0.16}]
    if {$near} {
        rect m1 [expr {$pad - 0.145}] [expr {$track - 0.15}] [expr {$pad + 0.145}] $pad_y
        return
    }
    stack 1 2 [expr {$pad - 0.13}] [expr {$pad_y - 0.32}] [expr {$pad + 0.13}] [expr {$pad_y - 0.06}]
    rect m2 [expr {$pad - 0.16}] [expr {$track - 0.13}] [expr {$pad + 0.16}] [expr {$pad_y - 0.06}]
    stack 1 2 [expr {$pad - 0.13}] [expr {$track - 0.13}] [expr {$pad + 0.13}] [expr {$track + 0.13}]
}

# Take a unit's drain up on metal2, clear of the upper gate pad, to a via at y_end
proc drain_to {x y h sign y_end {via 1}} {
    lassign [lsort -real [list [expr {$x - 0.195 * $sign}] [expr {$x + 0.065 * $sign}]]] x1 x2
    set y_via [expr {$y + $h - 0.45}]
    stack 1 2 $x1 $y_via $x2 [expr {$y_via + 0.26}]
    rect m2 [expr {$x1 - 0.03}] $y_via [expr {$x2 + 0.03}] [expr {$y_end + 0.13}]
    if {$via} {
        stack 1 2 $x1 [expr {$y_end - 0.13}] $x2 [expr {$y_end + 0.13}]
    }
}

# Tie both source strips of a unit to the source bar
proc sources {x y} {
    foreach dx {-0.48 0.48} {
        stack 1 2 [expr {$x + $dx - 0.13}] [expr {$y - 0.2}] [expr {$x + $dx + 0.13}] [expr {$y + 0.2}]
    }
}

# Draw a pair of metal1 tracks that swap at the axis. The net of the low track on the left
# bridges on metal2 to the high track on the right, and the other net jogs down on metal1.
# The extents give how far each of the four halves runs from the axis.
proc tracks {y_low y_high low_left high_left low_right high_right} {
    rect m1 [expr {-$low_left}] [expr {$y_low - 0.15}] -0.45 [expr {$y_low + 0.15}]
    rect m1 [expr {-$high_left}] [expr {$y_high - 0.15}] 0.15 [expr {$y_high + 0.15}]
    rect m1 -0.15 [expr {$y_low - 0.15}] $low_right [expr {$y_low + 0.15}]
    rect m1 0.45 [expr {$y_high - 0.15}] $high_right [expr {$y_high + 0.15}]
    rect m1 -0.15 [expr {$y_low - 0.15}] 0.15 [expr {$y_high + 0.15}]
    set y_mid [expr {($y_low + $y_high) / 2.0}]
    stack 1 2 -0.71 [expr {$y_low - 0.13}] -0.45 [expr {$y_low + 0.13}]
    stack 1 2 0.45 [expr {$y_high - 0.13}] 0.71 [expr {$y_high + 0.13}]
    rect m2 -0.74 [expr {$y_low - 0.13}] -0.42 [expr {$y_mid + 0.13}]
    rect m2 -0.74 [expr {$y_mid - 0.13}] 0.74 [expr {$y_mid + 0.13}]
    rect m2 0.42 [expr {$y_mid - 0.13}] 0.74 [expr {$y_high + 0.13}]
}

# Pair rows, D A B B A D, so that both devices of a pair share the axis as centroid. MP1 and
# ML1 take the outer slots (A), MP2 and ML2 the inner ones (B), so that pa_n has the outer
# units in one row and pa_p in the other. Each unit has its own diffusion and sees the same
# edges. One-finger dummies close both ends, with metal1 like a unit's source strip.
set slots {-3.82 D 1 -2.54 A 1 -1.02 B 1 1.02 B -1 2.54 A -1 3.82 D -1}
foreach {y h cell bar left_far} [list $y_pre $h_pre lobuf_pre 11.0 A $y_lim $h_lim lobuf_lim [expr {$x_tb + 0.36}] B] {
    foreach {x code sign} $slots {
        if {$code eq "D"} {
            # Short the dummy and tie it to the tap strip beside the row, the gate round the outside
            place ${cell}_dummy $x $y [expr {$sign < 0}]
            rect m1 [expr {$x + 0.335 * $sign}] [expr {$y - 0.3}] [expr {-5.5 * $sign}] [expr {$y + 0.3}]
            rect m1 [expr {$x + 0.145 * $sign}] [expr {$y - $h - 0.39}] [expr {-4.7 * $sign}] [expr {$y - $h - 0.16}]
            rect m1 [expr {-4.4 * $sign}] [expr {$y - $h - 0.39}] [expr {-4.7 * $sign}] $y
            continue
        }
        unit $cell $x $y $h $sign
        sources $x $y

        # The units on in_p and pa_n take the far track left of the axis, the others right of it
        set far [expr {($code eq $left_far) == ($sign > 0)}]
        gate_to $x $y $h $sign [expr {$y - $h - ($far ? 1.6 : 0.9)}] [expr {!$far}]
        if {$y == $y_pre} {
            drain_to $x $y $h $sign [expr {$y + $h + ($far ? 1.45 : 0.75)}]
        }
    }
    rect m2 [expr {-$bar}] [expr {$y - 0.3}] $bar [expr {$y + 0.3}]
}

# Input tracks under the preamplifier. The near in_n track runs on past its last unit as far as
# the in_p one does, which balances the two inputs.
set y_in [expr {$y_pre - $h_pre - 1.6}]
tracks $y_in [expr {$y_in + 0.7}] 2.94 2.925 2.94 2.925

# Preamplifier drain tracks, pa_n on the far track left of the axis and pa_p right of it. The
# near pa_p track runs on to 2.3 um, which brings pa_p to the capacitance of pa_n.
set y_pa [expr {$y_pre + $h_pre + 1.45}]
tracks [expr {$y_pa - 0.7}] $y_pa 2.3 2.735 2.735 2.02

# Limiter gate tracks
set y_gate [expr {$y_lim - $h_lim - 1.6}]
tracks $y_gate [expr {$y_gate + 0.7}] 2.02 2.925 2.925 1.405

# Take pa_n up between RP1 and its dummy and pa_p up between RP2 and its dummy
foreach side {-1 1} {
    set x [expr {$riser * $side}]
    rect m2 [expr {$x - 0.16}] [expr {$y_pa - 0.13}] [expr {$x + 0.16}] [expr {$y_gate + 0.13}]
    stack 1 2 [expr {$x - 0.13}] [expr {$y_pa - 0.13}] [expr {$x + 0.13}] [expr {$y_pa + 0.13}]
    stack 1 2 [expr {$x - 0.13}] [expr {$y_gate - 0.13}] [expr {$x + 0.13}] [expr {$y_gate + 0.13}]
}

# Preamplifier loads side by side between dummies at the kit's array pitch, RP1 (pa_n) left of
# the axis and RP2 (pa_p) right of it, lower heads on the far drain tracks
foreach {code x} {dummy -2.835 RP1 -0.945 RP2 0.945 dummy 2.835} {
    place lobuf_rp $x $y_rp [expr {$x > 0}]
    if {$code eq "dummy"} {
        # Short the dummy over its body; it hangs on the vdd rail
        rect m1 [expr {$x - 0.4}] [expr {$y_rp - 2.5}] [expr {$x + 0.4}] [expr {$y_rp + 2.5}]
        continue
    }
    rect m1 [expr {$x - 0.5}] [expr {$y_pa + 0.15}] [expr {$x + 0.5}] [expr {$y_rp - 4.5}]
}

# Join the upper heads into the vdd rail
rect m1 -6.0 [expr {$y_rp + 3.15}] 6.0 [expr {$y_rp + 3.95}]

# Limiter drains. The left ML2 unit and the right ML1 unit land straight on the lower heads of
# RL2 and RL1. The left ML1 unit reaches RL1 on a metal1 track and jog, and the right ML2 unit
# bridges over that jog to RL2 on metal2.
set y_head [expr {$y_rl - 2.9 + $rl_in}]
set y_track [expr {$y_lim + $h_lim + 0.75}]
set y_bridge [expr {$y_lim + $h_lim + 1.15}]
drain_to -1.02 $y_lim $h_lim 1 [expr {$y_head + 0.13}]
drain_to 2.54 $y_lim $h_lim -1 [expr {$y_head + 0.13}]
drain_to -2.54 $y_lim $h_lim 1 $y_track
drain_to 1.02 $y_lim $h_lim -1 $y_bridge 0
rect m1 -2.765 [expr {$y_track - 0.1}] 0.40 [expr {$y_track + 0.1}]
rect m1 0.20 [expr {$y_track - 0.1}] 0.40 [expr {$y_rl - 2.97 + $rl_in}]
rect m2 -0.59 [expr {$y_bridge - 0.13}] 1.245 [expr {$y_bridge + 0.13}]
rect m2 -0.59 [expr {$y_bridge - 0.13}] -0.27 [expr {$y_head + 0.26}]
stack 1 2 -0.56 $y_head -0.30 [expr {$y_head + 0.26}]

# Limiter loads side by side between dummies, RL2 (out_p) left of the axis and RL1 (out_n)
# right of it, lower heads on the outputs and upper heads on vdd
foreach {code x} {dummy -4.995 RL2 -1.665 RL1 1.665 dummy 4.995} {
    place lobuf_rl $x $y_rl [expr {$x > 0}]
    if {$code eq "dummy"} {
        # Tie the lower head up to the upper one over the body
        rect m1 [expr {$x - 0.6}] [expr {$y_rl - 1.0}] [expr {$x + 0.6}] [expr {$y_rl + 1.0}]
    }
}

# Join the upper heads into the vdd rail. The joints beside RL2 and RL1 are narrow, because the
# output risers cross them.
rect m1 -0.3 [expr {$y_rl + 2.1 - $rl_in}] 0.3 [expr {$y_rl + 2.98}]
foreach side {-1 1} {
    rect m1 [expr {3.6 * $side}] [expr {$y_rl + 2.68 - $rl_in}] [expr {3.05 * $side}] [expr {$y_rl + 2.98}]
}

# Take each output up the gap between its load and the dummy to the top edge
set y_top [expr {$y_rl + 3.3}]
foreach side {-1 1} {
    set via_x [expr {2.85 * $side}]
    stack 1 2 [expr {$via_x - 0.13}] [expr {$y_rl - 2.22 + $rl_in}] [expr {$via_x + 0.13}] [expr {$y_rl - 1.64 + $rl_in}]
    rect m2 [expr {3.46 * $side}] [expr {$y_rl - 2.25 + $rl_in}] [expr {$via_x - 0.16 * $side}] [expr {$y_rl - 1.61 + $rl_in}]
    rect m2 [expr {3.46 * $side}] [expr {$y_rl - 2.25 + $rl_in}] [expr {3.2 * $side}] $y_top
}

# Balance the outputs. The out_n track and jog hold more metal than the out_p bridge, so out_p
# gets a stub along the top edge, clear of out_n and the pa nets.
rect m2 -6.6 [expr {$y_top - 0.26}] -3.2 $y_top

# Carry vdd from the limiter load dummies down to the preamplifier load rail on metal3
foreach side {-1 1} {
    rect m3 [expr {5.2 * $side}] [expr {$y_rp + 3.15}] [expr {6.0 * $side}] [expr {$y_rl + 2.2}]
    lassign [lsort -real [list [expr {5.25 * $side}] [expr {5.95 * $side}]]] x1 x2
    stack 1 3 $x1 [expr {$y_rp + 3.2}] $x2 [expr {$y_rp + 3.9}]
    stack 1 3 $x1 [expr {$y_rl + 1.45 - $rl_in}] $x2 [expr {$y_rl + 2.15 - $rl_in}]
}

# Tail halves mirrored about the axis, MTP beside the preamplifier row and MTA with MTB beside
# the limiter row. MTA and MTB share the tl strip where they meet, so each side has six tl
# strips as a single 12-finger device would. MTB is turned round so that the shared strip is
# the kit's source strip in both cells.
foreach side {-1 1} {
    set flip [expr {$side < 0}]
    place lobuf_tp [expr {$x_tp * $side}] $y_pre $flip
    place lobuf_ta [expr {$x_ta * $side}] $y_tail $flip
    place lobuf_tb [expr {$x_tb * $side}] $y_tail [expr {!$flip}]

    # Tie the MTP drains to tp and its sources up to the tap rail above
    for {set k 0} {$k <= 6} {incr k} {
        set x [expr {($x_tp + 0.79 * ($k - 3)) * $side}]
        if {$k % 2} {
            stack 1 2 [expr {$x - 0.13}] [expr {$y_pre - 0.2}] [expr {$x + 0.13}] [expr {$y_pre + 0.2}]
        } else {
            rect m1 [expr {$x - 0.115}] [expr {$y_pre + 5.1}] [expr {$x + 0.115}] [expr {$y_pre + 5.5}]
        }
    }

    # Tie the MTA and MTB drains to tl and their sources up to the tap rail above
    for {set k 0} {$k <= $ta_fingers + 3} {incr k} {
        set x [expr {($x_ta + 0.79 * ($k - $ta_fingers / 2.0)) * $side}]
        if {$k % 2} {
            stack 1 2 [expr {$x - 0.13}] [expr {$y_lim - 0.2}] [expr {$x + 0.13}] [expr {$y_lim + 0.2}]
        } else {
            rect m1 [expr {$x - 0.115}] [expr {$y_tail + 5.1}] [expr {$x + 0.115}] [expr {$y_tail + 5.5}]
        }
    }

    # Strap the gates under each half and take them to the bias spines, vbn_a inside vbn_b
    set x_a [expr {$x_col + 5.9}]
    set x_b [expr {$x_tb + 0.16}]
    set strap_y [expr {$y_pre - 5.235}]
    rect m1 [expr {($x_tp - 2.205) * $side}] $strap_y [expr {($x_a + 0.2) * $side}] [expr {$strap_y + 0.23}]
    set strap_y [expr {$y_tail - 5.235}]
    rect m1 [expr {($x_ta - 0.395 * $ta_fingers + 0.165) * $side}] $strap_y [expr {($x_ta + 0.395 * $ta_fingers - 0.165) * $side}] [expr {$strap_y + 0.23}]
    rect m1 [expr {($x_tb - 1.02) * $side}] $strap_y [expr {($x_tb + 1.02) * $side}] [expr {$strap_y + 0.23}]
    foreach {x y_stack y_strap y_spine} [list $x_a [expr {$y_pre - 5.2}] [expr {$y_pre - 4.8}] -6.55 \
            $x_a [expr {$y_tail - 5.95}] [expr {$y_tail - 5.0}] -6.55 \
            $x_b [expr {$y_tail - 6.65}] [expr {$y_tail - 5.0}] -7.45] {
        lassign [lsort -real [list [expr {($x - 0.2) * $side}] [expr {($x + 0.2) * $side}]]] x1 x2
        rect m1 $x1 $y_stack $x2 $y_strap
        stack 1 3 $x1 $y_stack $x2 [expr {$y_stack + 0.4}]
        rect m3 [expr {$x1 - 0.05}] $y_spine [expr {$x2 + 0.05}] [expr {$y_stack + 0.4}]
    }

    # Tap strips beside the pair rows and tap rails under and over the tails, joined outside by
    # a strip doubled on metal2, which returns the tail current to the bottom rail
    tap [expr {5.4 * $side}] -6.5 [expr {6.0 * $side}] [expr {$y_pre + 6.1}]
    tap [expr {5.4 * $side}] [expr {$y_pre + 5.5}] [expr {$x_edge * $side}] [expr {$y_pre + 6.1}]
    tap [expr {5.4 * $side}] [expr {$y_lim - 2.5}] [expr {6.0 * $side}] [expr {$y_lim + 2.0}]
    tap [expr {($x_col - 0.05) * $side}] [expr {$y_tail + 5.5}] [expr {$x_edge * $side}] [expr {$y_tail + 6.1}]
    tap [expr {($x_edge - 0.6) * $side}] -6.5 [expr {$x_edge * $side}] [expr {$y_tail + 6.1}]
    lassign [lsort -real [list [expr {($x_edge - 0.6) * $side}] [expr {$x_edge * $side}]]] x1 x2
    rect m2 $x1 -6.5 $x2 [expr {$y_tail + 6.1}]
    stack 1 2 [expr {$x1 + 0.05}] -6.4 [expr {$x2 - 0.05}] [expr {$y_tail + 6.0}]
    rect m1 [expr {6.0 * $side}] [expr {$y_lim + 1.0}] [expr {($x_col + 0.2) * $side}] [expr {$y_lim + 1.6}]

    # Half of CT over each limiter tail, fed from the tl bar through a metal3 island that keeps
    # 1.2 um from the bottom plate (capm.2b)
    place lobuf_ct [expr {$x_ct * $side}] $y_ct $flip
    lassign [lsort -real [list [expr {($x_col - 0.2) * $side}] [expr {($x_col + 0.4) * $side}]]] x1 x2
    rect m3 $x1 [expr {$y_lim - 0.3}] $x2 [expr {$y_lim + 0.3}]
    stack 2 4 [expr {$x1 + 0.05}] [expr {$y_lim - 0.25}] [expr {$x2 - 0.05}] [expr {$y_lim + 0.25}]
    rect m4 [expr {($x_col - 0.2) * $side}] [expr {$y_lim - 0.3}] [expr {($x_ct - 2.8) * $side}] [expr {$y_ct - 2.0}]
    lassign [lsort -real [list [expr {($x_ct + 2.1) * $side}] [expr {($x_ct + 2.6) * $side}]]] x1 x2
    stack 1 3 $x1 [expr {$y_tail + 5.55}] $x2 [expr {$y_tail + 6.05}]
}

# Ground rail and bias lines along the bottom edge
tap [expr {-$x_edge}] -6.5 $x_edge -5.5
rect m3 -13.15 -6.55 13.15 -6.05
rect m3 [expr {-$x_tb - 0.41}] -7.45 [expr {$x_tb + 0.41}] -6.95

# Take the inputs down from the ends of their far tracks to the bottom edge
foreach side {-1 1} {
    set x [expr {2.78 * $side}]
    rect m2 [expr {$x - 0.16}] $y_bottom [expr {$x + 0.16}] [expr {$y_in + 0.13}]
    stack 1 2 [expr {$x - 0.13}] [expr {$y_in - 0.13}] [expr {$x + 0.13}] [expr {$y_in + 0.13}]
}

# Paint the queued vias over the wires
paint_vias

# Label the ports
set index 0
foreach {name layer x y} [list \
        in_p m2 -2.78 [expr {$y_bottom + 0.1}] in_n m2 2.78 [expr {$y_bottom + 0.1}] \
        out_p m2 -3.33 [expr {$y_top - 0.1}] out_n m2 3.33 [expr {$y_top - 0.1}] \
        vbn_a m3 -13.0 -6.3 vbn_b m3 [expr {-$x_tb - 0.26}] -7.2 \
        vdd m1 0 [expr {$y_rl + 2.7}] vss m1 0 -6.0] {
    pin $name $layer $x $y [incr index]
}

finish lobuf
