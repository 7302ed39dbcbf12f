#!/usr/bin/env tclsh
# Wiring resistance between points of a drawn block, from Magic's resistance extraction

source [file join [file dirname [file normalize [info script]]] netcap.tcl]

namespace eval netres {}

# Read resistors and devices from an extracted netlist. A node such as out_p.t2 or
# out_p.n0 is a point on net out_p.
proc netres::read {path} {
    set lines [netcap::lines [measure::read_text $path]]
    set resistors {}
    set devices {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string match {[*.]*} [lindex $fields 0]]} {
            continue
        }
        switch -regexp -- [string tolower [lindex $fields 0]] {
            {^r} {
                if {[llength $fields] < 4} {
                    error "$path: resistor line '$line' has too few fields"
                }
                lassign $fields name first second text
                set ohms [netcap::value [string map {ohm ""} [string tolower $text]]]
                if {!($ohms > 0)} {
                    error "$path: resistor $name is $text"
                }
                lappend resistors [list $first $second $ohms]
            }
            {^x} {
                set model [lsearch -inline -regexp [lrange $fields 1 end] {^sky130_fd_pr__}]
                if {$model eq ""} {
                    error "$path: device line '$line' names no kit model"
                }
                set nodes [lrange $fields 1 [lsearch -exact $fields $model]-1]
                lappend devices [list [lindex $fields 0] $model $nodes]
            }
        }
    }
    if {![llength $resistors]} {
        error "$path: no resistors; was it extracted with resistance?"
    }
    return [dict create resistors $resistors devices $devices]
}

proc netres::net {node} {
    return [lindex [split $node .] 0]
}

# Devices whose model contains kind and whose terminals lie on exactly the given nets
proc netres::devices {netlist kind nets} {
    set found {}
    foreach device [dict get $netlist devices] {
        lassign $device name model nodes
        if {[string first $kind $model] < 0} {
            continue
        }
        if {[lsort -unique [lmap node $nodes {net $node}]] eq [lsort -unique $nets]} {
            lappend found $device
        }
    }
    return $found
}

# Terminals of the given devices that lie on one net
proc netres::terminals {devices net} {
    set found {}
    foreach device $devices {
        foreach node [lindex $device 2] {
            if {[net $node] eq $net} {
                lappend found $node
            }
        }
    }
    return [lsort -unique $found]
}

# The largest of several named readings, as its name and value
proc netres::worst {readings} {
    if {![llength $readings] || [llength $readings] % 2} {
        error "worst: need name and value pairs, got '$readings'"
    }
    set best ""
    foreach {name value} $readings {
        if {![string is double -strict $value]} {
            error "worst: reading $name is '$value', not a number"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# Representative of the point that a node belongs to
proc netres::Find {parent node} {
    while {[dict exists $parent $node] && [dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

proc netres::Join {parentVar a b} {
    upvar 1 $parentVar parent
    set a [Find $parent $a]
    set b [Find $parent $b]
    if {$a ne $b} {
        dict set parent $a $b
    }
}

# Resistance between two groups of nodes, each group joined into one point, with the
# terminals of every shorted device joined too. Devices that are not shorted conduct nothing.
proc netres::between {netlist from to {shorted {}}} {
    if {![llength $from] || ![llength $to]} {
        error "between: both ends need at least one node"
    }

    # Join the nodes that are one point
    set parent [dict create]
    foreach group [list $from $to {*}[lmap device $shorted {lindex $device 2}]] {
        foreach node [lrange $group 1 end] {
            Join parent [lindex $group 0] $node
        }
    }
    set source [Find $parent [lindex $from 0]]
    set sink [Find $parent [lindex $to 0]]
    if {$source eq $sink} {
        error "between: the two ends are joined by a shorted device"
    }

    # Keep the resistors of the piece of wiring that holds the source
    set branches {}
    set links [dict create]
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b ohms
        set a [Find $parent $a]
        set b [Find $parent $b]
        if {$a ne $b} {
            lappend branches [list $a $b [expr {1.0 / $ohms}]]
            dict lappend links $a $b
            dict lappend links $b $a
        }
    }
    set reached [dict create $source 1]
    set queue [list $source]
    while {[llength $queue]} {
        set node [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[dict exists $links $node]} {
            foreach next [dict get $links $node] {
                if {![dict exists $reached $next]} {
                    dict set reached $next 1
                    lappend queue $next
                }
            }
        }
    }
    if {![dict exists $reached $sink]} {
        error "between: [lindex $from 0] does not reach [lindex $to 0] through the wiring"
    }

    # Conductance matrix over every reached node but the sink, one ampere into the source
    set index [dict create]
    foreach node [dict keys $reached] {
        if {$node ne $sink} {
            dict set index $node [dict size $index]
        }
    }
    set branches [lmap branch $branches {
        if {![dict exists $reached [lindex $branch 0]]} continue
        set branch
    }]
    set n [dict size $index]
    set matrix [lrepeat $n [lrepeat [expr {$n + 1}] 0.0]]
    foreach branch $branches {
        lassign $branch a b g
        set ia [expr {$a eq $sink ? -1 : [dict get $index $a]}]
        set ib [expr {$b eq $sink ? -1 : [dict get $index $b]}]
        if {$ia >= 0} {
            lset matrix $ia $ia [expr {[lindex $matrix $ia $ia] + $g}]
        }
        if {$ib >= 0} {
            lset matrix $ib $ib [expr {[lindex $matrix $ib $ib] + $g}]
        }
        if {$ia >= 0 && $ib >= 0} {
            lset matrix $ia $ib [expr {[lindex $matrix $ia $ib] - $g}]
            lset matrix $ib $ia [expr {[lindex $matrix $ib $ia] - $g}]
        }
    }
    lset matrix [dict get $index $source] $n 1.0

    # Gaussian elimination with partial pivoting
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {!(abs([lindex $matrix $pivot $col]) > 0)} {
            error "between: [lindex $from 0] does not reach [lindex $to 0] through the wiring"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        set head [lindex $matrix $col]
        set lead [lindex $head $col]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / $lead}]
            if {$factor == 0} {
                continue
            }
            set current [lindex $matrix $row]
            for {set k $col} {$k <= $n} {incr k} {
                lset current $k [expr {[lindex $current $k] - $factor * [lindex $head $k]}]
            }
            lset matrix $row $current
        }
    }
    set volts [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $n]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $volts $k]}]
        }
        lset volts $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return [lindex $volts [dict get $index $source]]
}
