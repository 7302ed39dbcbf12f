#!/usr/bin/env tclsh
# Two sign-off runs' figures side by side, row by row

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval compare {
    # Largest move allowed for a unit; rows in other units are listed without a check
    variable tolerance {dB 0.05 dBc 0.05 ns 2.0}
}

# Read a values.csv as a dict from "row|where" to {value unit}
proc compare::read {path} {
    set lines [split [string trim [measure::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: the header is not row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value]} {
            error "$path: line $number has '$value' for a value"
        }
        set key "$row|$where"
        if {[dict exists $values $key]} {
            error "$path: line $number repeats $row at $where"
        }
        dict set values $key [list $value $unit]
    }
    if {![dict size $values]} {
        error "$path: no rows"
    }
    return $values
}

# Rows of both runs with their difference, and the rows that moved past their tolerance
proc compare::table {before after} {
    variable tolerance
    set rows {}
    set moved {}
    foreach key [lsort -dictionary [dict keys $before]] {
        if {![dict exists $after $key]} {
            error "the second run has no [string map {| " at "} $key]"
        }
        lassign [dict get $before $key] old unit
        lassign [dict get $after $key] new unit_after
        if {$unit ne $unit_after} {
            error "[string map {| " at "} $key] is in $unit before and $unit_after after"
        }
        set delta [expr {$new - $old}]
        lappend rows [list {*}[split $key |] $old $new $delta $unit]
        if {[dict exists $tolerance $unit] && abs($delta) > [dict get $tolerance $unit]} {
            lappend moved [string map {| " at "} $key]
        }
    }
    foreach key [dict keys $after] {
        if {![dict exists $before $key]} {
            error "the first run has no [string map {| " at "} $key]"
        }
    }
    return [list $rows $moved]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    measure::run {
        if {[llength $argv] != 2} {
            error "usage: compare_values.tcl BEFORE.csv AFTER.csv"
        }
        lassign [compare::table [compare::read [lindex $argv 0]] [compare::read [lindex $argv 1]]] rows moved
        puts [format "%-22s %-24s %12s %12s %10s %s" row where before after change unit]
        foreach row $rows {
            lassign $row name where old new delta unit
            puts [format "%-22s %-24s %12.6g %12.6g %+10.4f %s" $name $where $old $new $delta $unit]
        }
        puts ""
        if {[llength $moved]} {
            puts "Moved past the tolerance ([dict get $compare::tolerance dB] dB, [dict get $compare::tolerance ns] ns): [join $moved {; }]"
        } else {
            puts "No figure moved past the tolerance ([dict get $compare::tolerance dB] dB, [dict get $compare::tolerance ns] ns)."
        }
    }
}
