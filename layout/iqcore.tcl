# iqcore layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin iqcore

# Draw the device cells
device iqcore_tail nfet_01v8 {w 10 l 0.5 nf 1 guard 0 botc 0}
device iqcore_gm nfet_01v8 {w 15 l 0.3 nf 2 guard 0 topc 0}
device iqcore_sw nfet_01v8_lvt {w 5 l 0.15 nf 8 guard 0}
set rs_length 2.1
device iqcore_rsi res_high_po_5p73 [list w 5.73 l $rs_length guard 0]
device iqcore_rsq res_high_po_5p73 [list w 5.73 l $rs_length guard 0]
device iqcore_rsd res_high_po_5p73 [list w 5.73 l $rs_length guard 0]
load iqcore
box values 0 0 0 0

# Tail array. The 80 units of 10/0.5, each one finger on its own diffusion like the reference
# diode, fill a 3 x 27 grid whose centre unit is a dummy, inside a ring of dummy units. Table row
# r and column u sit 1 - r and u - 13 units from the centre. P and N drain to si_p and si_n, p and
# n to sq_p and sq_n, and a and b take vbn_a and vbn_b. In the outer rows the four cells at x
# offsets +c and -c hold one unit of every side in one leg, for six offsets in A and six in B.
# The outer cells at +1 hold two N b units and those at -1 two n b units. The middle row holds one
# unit of each A group, five of each B group, and the two p b units at -3 and +3 that balance the
# two P b units of the centre column. Apart from these four units the Q units mirror the I units
# about the vertical axis. The offsets of every group sum to zero in x and in y, so each leg of
# each side has its centroid on the centre. The grid has three rows because a 9 x 9 grid would
# stack eleven rows of 10 um fingers.
set tails {
    {pb Pa nb Na Pb Na pa na pb nb Nb Pa nb Pb Nb pa nb Nb Pb Na Pa na pb na Nb pa Pb}
    {Nb pb Nb Pb pb Nb nb Pb Na Pb pb nb Pa -- pa Nb pb pb na pb Nb nb Pb pb nb Pb nb}
    {nb na Pb pa Nb Pa na pa nb pb Pb Na nb Pb Nb na pb Pb Nb Pa Na pa nb Pa pb Na Nb}
}
set slots {-1.05 -0.35 0.35 1.05}
set bus {P 3.445 N 1.045 n -1.355 p -3.755}
set collector {P 60.4 p 61.8 N 63.2 n 64.6}
set gatey {a 5.625 b 6.375}

# Check the centroid of every group before drawing
foreach code {Pa Na pa na Pb Nb pb nb} {
    set count 0
    set sum_x 0
    set sum_y 0
    for {set r 0} {$r < 3} {incr r} {
        for {set u 0} {$u < 27} {incr u} {
            if {[lindex $tails $r $u] ne $code} continue
            incr count
            incr sum_x [expr {$u - 13}]
            incr sum_y [expr {1 - $r}]
        }
    }
    if {$count != ([string index $code 1] eq "a" ? 7 : 13) || $sum_x || $sum_y} {
        puts "iqcore: tail group $code has $count units and offset sums $sum_x $sum_y"
        quit -noprompt
    }
}
puts "iqcore: tail table checked, every group centred"

# Place the tail rows with their rails. Every unit drains on its left and sources on its right,
# so all of them carry current the same way.
for {set k 0} {$k <= 4} {incr k} {
    set y [expr {13.1 * $k - 0.15}]
    tap -21.15 [expr {$y - 6.1}] 21.15 [expr {$y - 5.5}]
    for {set j 0} {$j <= 28} {incr j} {
        set x [expr {1.35 * ($j - 14)}]
        place iqcore_tail $x $y
        set code --
        if {$k >= 1 && $k <= 3 && $j >= 1 && $j <= 27} {
            set code [lindex $tails [expr {3 - $k}] [expr {$j - 1}]]
        }
        rect m1 [expr {$x + 0.28}] [expr {$y - 5.5}] [expr {$x + 0.51}] [expr {$y - 5.155}]
        if {$code eq "--"} {
            # Tie the dummy drain down to the rail and its gate up to the next one
            rect m1 [expr {$x - 0.51}] [expr {$y - 5.5}] [expr {$x - 0.28}] [expr {$y - 5.155}]
            rect m1 [expr {$x - 0.23}] [expr {$y + 5.005}] [expr {$x + 0.23}] [expr {$y + 7.0}]
            continue
        }
        # Take the gate up to its line and the drain to the bus of its side
        set gate_y [expr {$y + [dict get $gatey [string index $code 1]]}]
        rect m1 [expr {$x - 0.23}] [expr {$y + 5.005}] [expr {$x + 0.23}] [expr {$y + 6.65}]
        stack 1 2 [expr {$x - 0.15}] [expr {$gate_y - 0.17}] [expr {$x + 0.15}] [expr {$gate_y + 0.17}]
        set bus_y [expr {$y + [dict get $bus [string index $code 0]]}]
        stack 1 2 [expr {$x - 0.525}] [expr {$bus_y - 0.3}] [expr {$x - 0.265}] [expr {$bus_y + 0.3}]
    }
    if {$k < 1 || $k > 3} continue

    # Run the drain buses over the fingers and both gate lines out to spines on both sides
    foreach {net offset} $bus {
        rect m2 -18.2 [expr {$y + $offset - 0.4}] 18.2 [expr {$y + $offset + 0.4}]
    }
    rect m2 -20.9 [expr {$y + 5.4}] 20.9 [expr {$y + 5.85}]
    rect m2 -20.15 [expr {$y + 6.15}] 20.15 [expr {$y + 6.6}]
    foreach side {-1 1} {
        stack 2 3 [expr {20.45 * $side}] [expr {$y + 5.425}] [expr {20.85 * $side}] [expr {$y + 5.825}]
        stack 2 3 [expr {19.65 * $side}] [expr {$y + 6.175}] [expr {20.05 * $side}] [expr {$y + 6.575}]
    }
}
tap -21.15 59.25 21.15 59.85

# Take the drain buses up to the collectors at four points along the rows. Every point carries
# the same four tracks. The inner points swap P with N and p with n, which gives si_p and si_n
# (and sq_p and sq_n) the same number of neighbouring tracks and about equal capacitance. An
# outer track carries up to 0.45 mA, so it lands on its collector with two via3 cuts.
foreach {point order} {-9.375 {P N n p} -3.125 {N P p n} 3.125 {N P p n} 9.375 {P N n p}} {
    foreach net $order dx $slots {
        set track_x [expr {$point + $dx}]
        set collector_y [dict get $collector $net]
        rect m3 [expr {$track_x - 0.2}] 8.6 [expr {$track_x + 0.2}] [expr {$collector_y + 1.0}]
        stack 3 4 [expr {$track_x - 0.18}] [expr {$collector_y + 0.1}] [expr {$track_x + 0.18}] [expr {$collector_y + 0.9}]
        for {set k 1} {$k <= 3} {incr k} {
            set bus_y [expr {13.1 * $k - 0.15 + [dict get $bus $net]}]
            stack 2 3 [expr {$track_x - 0.17}] [expr {$bus_y - 0.3}] [expr {$track_x + 0.17}] [expr {$bus_y + 0.3}]
        }
    }
}

# Join the gate spines over the bottom dummy row
foreach side {-1 1} {
    rect m3 [expr {20.4 * $side}] -1.75 [expr {20.9 * $side}] 45.0
    rect m3 [expr {19.6 * $side}] -0.75 [expr {20.1 * $side}] 45.75
}
rect m3 -20.9 -1.75 20.9 -1.25
rect m3 -20.1 -0.75 20.1 -0.25

# Place the degeneration resistors side by side between dummies, RSq mirroring RSi. Each
# schematic resistor has its own cell at the pitch of the kit's own resistor array.
set yres 71.5
foreach {cell x} {iqcore_rsd -9.315 iqcore_rsi -3.105 iqcore_rsq 3.105 iqcore_rsd 9.315} {
    place $cell $x $yres
}
tap -18.8 66.3 18.8 66.9
tap -18.8 76.1 18.8 76.7
foreach x {-9.315 9.315} {
    set head [expr {$rs_length / 2 + 2.0}]
    rect m1 [expr {$x - 2.0}] [expr {$yres + $head}] [expr {$x + 2.0}] 76.1
    rect m1 [expr {$x - 2.0}] 66.9 [expr {$x + 2.0}] [expr {$yres - $head}]
}

# Gm row of 2-finger units with dummies at both ends. The I and Q units interleave and mirror
# each other about the axis, and the four unit positions of every device sum to four times the
# row centre (Ip at 1 8 12 13, In at 3 6 10 15, Qp at 4 5 9 16, Qn at 2 7 11 14).
set ygm 89.0
set gmrow {-- Ip Qn In Qp Qp In Qn Ip Qp In Qn Ip Ip Qn In Qp --}
set gmnets {Ip {bbi_p ci_p si_p} In {bbi_n ci_n si_n} Qp {bbq_p cq_p sq_p} Qn {bbq_n cq_n sq_n}}
set track {
    si_p -0.745 sq_p -2.545 si_n -4.345 sq_n -6.145
    ci_p 1.055 cq_p 2.855 ci_n 4.655 cq_n 6.455
    bbi_p -8.45 bbq_p -9.25 bbi_n -10.05 bbq_n -10.85
}
# Run every source and drain track over the whole row, so each net crosses all units alike
foreach net {si_p sq_p si_n sq_n ci_p cq_p ci_n cq_n} {
    set track_y [expr {$ygm + [dict get $track $net]}]
    rect m2 -17.8 [expr {$track_y - 0.6}] 17.8 [expr {$track_y + 0.6}]
}
# Run the gate tracks under the row, the I ones out to the left and the Q ones to the right
foreach {net x1 x2} {bbi_p -21.5 17.8 bbi_n -21.5 17.8 bbq_p -17.8 21.5 bbq_n -17.8 21.5} {
    set track_y [expr {$ygm + [dict get $track $net]}]
    rect m2 $x1 [expr {$track_y - 0.25}] $x2 [expr {$track_y + 0.25}]
}
tap -18.8 [expr {$ygm + 8.3}] 18.8 [expr {$ygm + 8.9}]
for {set k 0} {$k < 18} {incr k} {
    set x [expr {2.0 * ($k - 8.5)}]
    place iqcore_gm $x $ygm
    set code [lindex $gmrow $k]
    if {$code eq "--"} {
        # Short the dummy and tie it to the tap above
        rect m1 [expr {$x - 0.705}] [expr {$ygm - 7.735}] [expr {$x + 0.705}] [expr {$ygm - 7.345}]
        rect m1 [expr {$x - 0.705}] [expr {$ygm + 7.655}] [expr {$x + 0.705}] [expr {$ygm + 8.3}]
        continue
    }
    # Strap both gate pads down to the baseband track, strips to their tracks
    lassign [dict get $gmnets $code] gate drain source
    rect m1 [expr {$x - 0.44}] [expr {$ygm - 11.1}] [expr {$x + 0.44}] [expr {$ygm - 7.505}]
    set track_y [expr {$ygm + [dict get $track $gate]}]
    stack 1 2 [expr {$x - 0.2}] [expr {$track_y - 0.17}] [expr {$x + 0.2}] [expr {$track_y + 0.17}]
    foreach {dx net} [list -0.59 $source 0 $drain 0.59 $source] {
        set track_y [expr {$ygm + [dict get $track $net]}]
        stack 1 2 [expr {$x + $dx - 0.13}] [expr {$track_y - 0.45}] [expr {$x + $dx + 0.13}] [expr {$track_y + 0.45}]
    }
}

# Join each source to its collector and resistor end; the Q side mirrors the I side. The
# source lines are 1 um of metal3 with 4-cut vias, for 1.3 mA at the 150 mV crest.
foreach {side source_p source_n} {-1 si_p si_n 1 sq_p sq_n} {
    foreach {net code inner outer jog_bottom jog_top} [list $source_p P 16.2 17.2 73.4 74.4 $source_n N 14.8 15.8 68.6 69.6] {
        set x1 [expr {$inner * $side}]
        set x2 [expr {$outer * $side}]
        set via_left [expr {min($x1, $x2) + 0.1}]
        set via_right [expr {max($x1, $x2) - 0.1}]
        set collector_y [dict get $collector [expr {$side < 0 ? $code : [string tolower $code]}]]
        set track_y [expr {$ygm + [dict get $track $net]}]
        rect m4 [expr {17.2 * $side}] $collector_y [expr {-12.6 * $side}] [expr {$collector_y + 1.0}]
        rect m3 $x1 $collector_y $x2 [expr {$track_y + 0.6}]
        stack 3 4 $via_left [expr {$collector_y + 0.1}] $via_right [expr {$collector_y + 0.9}]
        stack 2 3 $via_left [expr {$track_y - 0.45}] $via_right [expr {$track_y + 0.45}]
        rect m4 $x2 $jog_bottom [expr {2.2 * $side}] $jog_top
        stack 3 4 $via_left [expr {$jog_bottom + 0.1}] $via_right [expr {$jog_top - 0.1}]
        stack 1 4 [expr {2.2 * $side}] [expr {$jog_bottom + 0.05}] [expr {4.4 * $side}] [expr {$jog_top - 0.05}]
    }
}

# Switch quads, mirrored about the axis. Within a quad the ci_p pair (outer) and the ci_n pair
# (inner) mirror each other about the LO feed between them. In each pair the outer device takes
# fingers 0, 1, 6 and 7 and the inner device fingers 2 to 5, so both share the pair's centroid.
# The outer devices drain to out_p and the inner ones to out_n. loi_p drives the outer device
# of one pair and the inner device of the other and takes one inner and one outer LO track, so
# both LO lines see the same gates, drains and route.
set yq 103.5
set ytop [expr {$yq + 7.0}]
set lotrack {T1 3.3 T2 4.6 B1 -3.3 B2 -4.6}
foreach {side lo_p lo_n common_p common_n} {-1 loi_p loi_n ci_p ci_n 1 loq_p loq_n cq_p cq_n} {
    set quad_x [expr {8.5 * $side}]
    foreach {pair_x flip outer inner common} [list \
            [expr {$quad_x + 3.5 * $side}] [expr {$side > 0}] $lo_p $lo_n $common_p \
            [expr {$quad_x - 3.5 * $side}] [expr {$side < 0}] $lo_n $lo_p $common_n] {
        place iqcore_sw $pair_x $yq $flip
        set mirror [expr {$flip ? -1 : 1}]

        # Take each gate pad to its own LO track only; top and bottom contacts alternate along
        # the pair, and each LO line crosses the other at four pads per pair
        for {set j 0} {$j < 8} {incr j} {
            set finger_x [expr {$pair_x + $mirror * (-1.68 + 0.48 * $j)}]
            set net [expr {$j in {0 1 6 7} ? $outer : $inner}]
            if {$j % 2} {
                set track_y [expr {$yq + [dict get $lotrack [expr {$net eq $lo_p ? "T2" : "T1"}]]}]
                rect m1 [expr {$finger_x - 0.145}] [expr {$yq + 2.66}] [expr {$finger_x + 0.145}] [expr {$track_y + 0.25}]
            } else {
                set track_y [expr {$yq + [dict get $lotrack [expr {$net eq $lo_p ? "B1" : "B2"}]]}]
                rect m1 [expr {$finger_x - 0.145}] [expr {$track_y - 0.25}] [expr {$finger_x + 0.145}] [expr {$yq - 2.66}]
            }
            stack 1 2 [expr {$finger_x - 0.13}] [expr {$track_y - 0.17}] [expr {$finger_x + 0.13}] [expr {$track_y + 0.17}]
        }

        # Tie the sources to the ci tracks and the drains up to the output tracks
        foreach offset {1.825 -1.825} {
            rect m2 [expr {$pair_x - 2.1}] [expr {$yq + $offset - 0.475}] [expr {$pair_x + 2.1}] [expr {$yq + $offset + 0.475}]
            foreach dx {-1.92 -0.96 0 0.96 1.92} {
                stack 1 2 [expr {$pair_x + $dx - 0.13}] [expr {$yq + $offset - 0.4}] [expr {$pair_x + $dx + 0.13}] [expr {$yq + $offset + 0.4}]
            }
        }
        foreach {dx y1 y2} {-1.44 0.25 1.05 1.44 0.25 1.05 -0.48 -1.05 -0.25 0.48 -1.05 -0.25} {
            stack 1 4 [expr {$pair_x + $dx - 0.16}] [expr {$yq + $y1}] [expr {$pair_x + $dx + 0.16}] [expr {$yq + $y2}]
        }

        # Take the ci line down to its Gm track; all four reach the lowest ci track, so are equal
        set track_y [expr {$ygm + [dict get $track $common]}]
        rect m3 [expr {$pair_x - 0.6}] [expr {$ygm + 0.455}] [expr {$pair_x + 0.6}] [expr {$yq - 1.55}]
        stack 2 3 [expr {$pair_x - 0.55}] [expr {$yq - 2.25}] [expr {$pair_x + 0.55}] [expr {$yq - 1.6}]
        stack 2 3 [expr {$pair_x - 0.55}] [expr {$track_y - 0.45}] [expr {$pair_x + 0.55}] [expr {$track_y + 0.45}]
    }

    # Draw the LO tracks and the feed between the pairs; both feeds span the same height
    foreach {name offset} $lotrack {
        rect m2 [expr {$quad_x - 5.7}] [expr {$yq + $offset - 0.25}] [expr {$quad_x + 5.7}] [expr {$yq + $offset + 0.25}]
    }
    foreach {net feed_x track1 track2} [list $lo_p [expr {$quad_x + 0.9 * $side}] T2 B1 $lo_n [expr {$quad_x - 0.9 * $side}] T1 B2] {
        rect m3 [expr {$feed_x - 0.25}] [expr {$yq - 4.85}] [expr {$feed_x + 0.25}] $ytop
        foreach t [list $track1 $track2] {
            set track_y [expr {$yq + [dict get $lotrack $t]}]
            stack 2 3 [expr {$feed_x - 0.2}] [expr {$track_y - 0.2}] [expr {$feed_x + 0.2}] [expr {$track_y + 0.2}]
        }
    }
}

# Run the output tracks across both quads and up at the axis, with equal risers
rect m4 -14.3 [expr {$yq + 0.15}] 14.3 [expr {$yq + 1.15}]
rect m4 -14.3 [expr {$yq - 1.15}] 14.3 [expr {$yq - 0.15}]
rect m3 -1.6 [expr {$yq - 1.15}] -0.3 $ytop
rect m3 0.3 [expr {$yq - 1.15}] 1.6 $ytop
stack 3 4 -1.55 [expr {$yq + 0.25}] -0.35 [expr {$yq + 1.05}]
stack 3 4 0.35 [expr {$yq - 1.05}] 1.55 [expr {$yq - 0.25}]

# Close the vss frame. The top strip sits as far above the LO tracks as the Gm tap sits below
# them. The sides are widened along the tail array, which returns all 4 to 5.2 mA.
tap -18.8 [expr {$yq + 5.6}] 18.8 [expr {$yq + 6.2}]
foreach side {-1 1} {
    tap [expr {18.2 * $side}] 59.25 [expr {18.8 * $side}] [expr {$yq + 6.2}]
    tap [expr {19.75 * $side}] -6.25 [expr {21.15 * $side}] 59.85
}

# Paint the queued vias over the wires
paint_vias

# Label the ports
set index 0
foreach {name layer x y} [list \
        bbi_p m2 -21.3 [expr {$ygm - 8.45}] bbi_n m2 -21.3 [expr {$ygm - 10.05}] \
        bbq_p m2 21.3 [expr {$ygm - 9.25}] bbq_n m2 21.3 [expr {$ygm - 10.85}] \
        loi_p m3 -9.4 [expr {$ytop - 0.2}] loi_n m3 -7.6 [expr {$ytop - 0.2}] \
        loq_p m3 9.4 [expr {$ytop - 0.2}] loq_n m3 7.6 [expr {$ytop - 0.2}] \
        out_p m3 -0.95 [expr {$ytop - 0.2}] out_n m3 0.95 [expr {$ytop - 0.2}] \
        vbn_a m3 0 -1.5 vbn_b m3 0 -0.5 vss m1 -20.45 0] {
    pin $name $layer $x $y [incr index]
}

finish iqcore
