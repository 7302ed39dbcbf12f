# outbuf layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin outbuf

# Draw the device cells. The sink units get metal1 over the middle third of the drain strip
# only, which keeps the output's coupling to the grounded source strips down. A current sink
# does not mind the extra local-interconnect resistance on its drain.
device outbuf_sink nfet_01v8 {w 10 l 0.5 nf 2 guard 0 botc 0 viasrc 35}
device outbuf_follower nfet_01v8 {w 10 l 0.15 nf 4 guard 0}
device outbuf_dummy nfet_01v8 {w 10 l 0.5 nf 1 guard 0 botc 0}
load outbuf
box values 0 0 0 0

# Sink row of 20/0.5 units, two 10 um fingers each with the drain in the middle, 100 uA a unit.
# The table holds slots 3 to 17 right of the axis. Slot -k holds the unit of slot k with p and n
# exchanged, so the p side mirrors the n side. The slots of every group sum to zero, so all four
# sinks share the row's centre. One-finger dummies close both ends of each half, with the gate
# where a unit's neighbouring finger would be, and the followers sit between the inner ones.
set pitch 2.2
set right {nb pa nb pb na nb pb na pb nb pa nb pb nb pb}
set slots {}
for {set k 3} {$k <= 17} {incr k} {
    set code [lindex $right [expr {$k - 3}]]
    lappend slots $k $code [expr {-$k}] [string map {p n n p} [string index $code 0]][string index $code 1]
}

# Check the count and the centroid of every group before drawing
foreach code {pa na pb nb} {
    set count 0
    set sum 0
    foreach {k unit} $slots {
        if {$unit ne $code} continue
        incr count
        incr sum $k
    }
    if {$count != ([string index $code 1] eq "a" ? 4 : 11) || $sum} {
        puts "outbuf: sink group $code has $count units and offset sum $sum"
        quit -noprompt
    }
}
puts "outbuf: sink table checked, every group centred"

# Output tracks and gate lines. Left of the axis out_p takes the low track and out_n the high
# one, and right of it the other way round, so each output has one track of each kind.
set edge 40.7
set track {hi 0.945 lo -1.255}
set gatey {a 5.75 b 6.55}
set unit_track {-1 {p lo n hi} 1 {p hi n lo}}

# Run the output tracks and the gate lines along the row. A low track starts at its follower's
# source spine, a high one clear of it.
foreach side {-1 1} {
    foreach {name inner} {hi 4.7 lo 4.35} {
        set y [dict get $track $name]
        rect m3 [expr {$inner * $side}] [expr {$y - 0.3}] [expr {37.9 * $side}] [expr {$y + 0.3}]
    }
}
rect m2 [expr {-$edge}] 5.5 $edge 6.0
rect m2 [expr {-$edge}] 6.3 $edge 6.8

# Place the dummies with source and drain on the bottom rail and gate on the top one
foreach side {-1 1} {
    foreach x [list [expr {($pitch * 2 + 0.395) * $side}] [expr {($pitch * 18 - 0.395) * $side}]] {
        place outbuf_dummy $x 0
        foreach dx {-0.395 0.395} {
            rect m1 [expr {$x + $dx - 0.115}] -5.8 [expr {$x + $dx + 0.115}] -5.155
        }
        rect m1 [expr {$x - 0.2}] 5.005 [expr {$x + 0.2}] 7.1
    }
}

# Place the units, ground the sources on the bottom rail and take gates and drains to their lines
foreach {k code} $slots {
    set x [expr {$pitch * $k}]
    place outbuf_sink $x 0
    foreach dx {-0.79 0.79} {
        rect m1 [expr {$x + $dx - 0.115}] -5.8 [expr {$x + $dx + 0.115}] -5.155
    }
    rect m1 [expr {$x - 0.625}] 5.005 [expr {$x + 0.625}] 5.235
    set gate_y [dict get $gatey [string index $code 1]]
    rect m1 [expr {$x - 0.2}] 5.005 [expr {$x + 0.2}] [expr {$gate_y + 0.25}]
    stack 1 2 [expr {$x - 0.15}] [expr {$gate_y - 0.15}] [expr {$x + 0.15}] [expr {$gate_y + 0.15}]
    set side [expr {$k < 0 ? -1 : 1}]
    set drain_y [dict get $track [dict get $unit_track $side [string index $code 0]]]
    stack 1 3 [expr {$x - 0.14}] [expr {$drain_y - 0.25}] [expr {$x + 0.14}] [expr {$drain_y + 0.25}]
}

# Followers, MFp left of the axis mirroring MFn right of it. The outer strips and the middle one
# drain to vdd, the other two are sources. Five metal3 bands cross each follower, drain and
# source in turn, and every strip takes vias up to the bands of its own net only. No drain metal2
# runs beside source metal2, and no strip carries more than 0.17 mA in metal1.
set yf -0.155
set bands {vdd -5.155 -3.475 out -3.075 -1.395 vdd -0.995 0.685 out 1.085 2.765 vdd 3.165 4.845}
set strips {out {-0.48 0.48} vdd {-0.96 0 0.96}}
foreach side {-1 1} {
    set xf [expr {1.9 * $side}]
    place outbuf_follower $xf $yf [expr {$side < 0}]
    foreach {net y1 y2} $bands {
        set bottom [expr {max($y1 + 0.1, -5.0)}]
        set top [expr {min($y2 - 0.1, 4.7)}]
        foreach dx [dict get $strips $net] {
            set strip_x [expr {$xf + $dx}]
            rect m1 [expr {$strip_x - 0.14}] $bottom [expr {$strip_x + 0.14}] $top
            rect m2 [expr {$strip_x - 0.16}] $bottom [expr {$strip_x + 0.16}] $top
            foreach via {via1 via2} {
                lappend ::vias [list $via [expr {$strip_x - 0.14}] [expr {$bottom + 0.05}] [expr {$strip_x + 0.14}] [expr {$top - 0.05}]]
            }
        }
        if {$net eq "out"} {
            rect m3 [expr {1.2 * $side}] $y1 [expr {4.35 * $side}] $y2
        } else {
            rect m3 0 $y1 [expr {3.05 * $side}] $y2
        }
    }

    # Widen the source strips where they run past the end bands, for the current they collect there
    foreach dx [dict get $strips out] {
        set strip_x [expr {$xf + $dx}]
        rect m1 [expr {$strip_x - 0.15}] -5.0 [expr {$strip_x + 0.15}] -2.975
        rect m1 [expr {$strip_x - 0.15}] 2.665 [expr {$strip_x + 0.15}] 4.7
    }

    # Join the source bands in a spine on the outer side, which takes the output to the bottom edge
    rect m3 [expr {3.35 * $side}] -6.4 [expr {4.35 * $side}] 2.765

    # Join the gate pads, which the kit puts at both ends in turn at this length, and close the
    # loop on the side towards the axis
    set inner [expr {0.35 * $side}]
    set wrap [expr {0.63 * $side}]
    rect m1 $inner 5.005 [expr {2.765 * $side}] 5.235
    rect m1 $inner -5.545 [expr {2.285 * $side}] -5.315
    rect m1 $inner -5.545 $wrap 5.235

    # Take the gate up to the top edge
    rect m1 [expr {2.1 * $side}] 5.005 [expr {2.5 * $side}] 7.6
    stack 1 3 [expr {2.13 * $side}] 7.2 [expr {2.47 * $side}] 7.54
    rect m3 [expr {2.0 * $side}] 7.1 [expr {2.6 * $side}] 7.8
}

# Join the drain bands on the axis and take vdd up to the top edge
rect m3 -0.9 -5.155 0.9 4.845
rect m3 -1.45 4.845 1.45 7.8

# Bridge each source spine to the high track across the axis. Both bridges run inside the middle
# drain band and end in equal risers, so out_p and out_n see the same wiring. Each end takes
# five or six via3 cuts for the 0.7 mA that crosses.
foreach {side bridge_y pad_bottom pad_top} {-1 -0.605 -1.605 -0.305 1 0.295 -0.005 1.295} {
    set y [dict get $track hi]
    rect m4 [expr {4.35 * $side}] [expr {$bridge_y - 0.3}] [expr {-5.45 * $side}] [expr {$bridge_y + 0.3}]
    rect m4 [expr {4.35 * $side}] $pad_bottom [expr {3.35 * $side}] $pad_top
    rect m4 [expr {-4.75 * $side}] -0.905 [expr {-5.45 * $side}] [expr {$y + 0.3}]
    rect m4 [expr {-4.75 * $side}] [expr {$y - 0.3}] [expr {-7.15 * $side}] [expr {$y + 0.3}]
    stack 3 4 [expr {4.3 * $side}] [expr {$pad_bottom + 0.05}] [expr {3.4 * $side}] [expr {$pad_top - 0.05}]
    stack 3 4 [expr {-4.8 * $side}] [expr {$y - 0.25}] [expr {-7.1 * $side}] [expr {$y + 0.25}]
}

# Close the vss frame around the row. The top rail stops short of the followers to let the
# inputs and vdd out.
tap [expr {-$edge}] -6.4 $edge -5.8
foreach side {-1 1} {
    tap [expr {3.9 * $side}] 7.1 [expr {($edge - 0.6) * $side}] 7.7
    tap [expr {($edge - 0.6) * $side}] -6.4 [expr {$edge * $side}] 7.7
}

# Paint the queued vias over the wires
paint_vias

# Label the ports
set index 0
foreach {name layer x y} [list \
        in_p m3 -2.3 7.6 in_n m3 2.3 7.6 \
        out_p m3 -3.85 -6.2 out_n m3 3.85 -6.2 \
        vbn_a m2 [expr {0.2 - $edge}] 5.75 vbn_b m2 [expr {0.2 - $edge}] 6.55 \
        vdd m3 0 7.6 vss m1 [expr {0.3 - $edge}] 0] {
    pin $name $layer $x $y [incr index]
}

finish outbuf
