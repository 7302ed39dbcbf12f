#!/usr/bin/env tclsh
# Parallel fingers of an extracted block merged into one device each

source [file join [file dirname [file normalize [info script]]] netcap.tcl]

namespace eval reduce {}

# Read one transistor line as a dict, or return an empty dict for any other line
proc reduce::Transistor {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 7 || ![string match -nocase x* [lindex $fields 0]] ||
        ![regexp {^sky130_fd_pr__[np]fet_} [lindex $fields 5]]} {
        return {}
    }
    lassign $fields name drain gate source bulk model
    set params [dict create nf 1]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
            error "transistor $name: '$field' is not a parameter"
        }
        dict set params [string tolower $key] [netcap::value $value]
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} {
            error "transistor $name has no $key"
        }
    }
    foreach key {m mult} {
        if {[dict exists $params $key] && [dict get $params $key] != 1} {
            error "transistor $name has $key = [dict get $params $key], which a merge would lose"
        }
    }
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model params $params]
}

# Merge the transistors of one netlist's text. A transistor whose four terminals are one net
# carries nothing and is left out. Transistors that share gate, bulk, model and length and
# join the same two nets are one device with the widths and fingers added, and each
# junction's area and perimeter stay with the net that it lies on.
proc reduce::merge {text} {
    set lines [netcap::lines $text]
    set kept {}
    set groups [dict create]
    set order {}
    set dropped 0
    set count 0
    foreach line $lines {
        set device [Transistor $line]
        if {![dict size $device]} {
            lappend kept $line
            continue
        }
        incr count
        dict with device {}
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            incr dropped
            continue
        }
        set pair [lsort [list $drain $source]]
        set key [list $gate $bulk $model [dict get $params l] {*}$pair]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name drain $drain source $source w 0.0 nf 0 area {} perimeter {}]
        }
        set group [dict get $groups $key]
        dict set group w [expr {[dict get $group w] + [dict get $params w]}]
        dict set group nf [expr {[dict get $group nf] + [dict get $params nf]}]
        foreach {node area perimeter} [list $drain [dict get $params ad] [dict get $params pd] \
                                           $source [dict get $params as] [dict get $params ps]] {
            dict set group area $node [expr {([dict exists $group area $node] ? [dict get $group area $node] : 0.0) + $area}]
            dict set group perimeter $node [expr {([dict exists $group perimeter $node] ? [dict get $group perimeter $node] : 0.0) + $perimeter}]
        }
        dict set groups $key $group
    }
    if {!$count} {
        error "no transistors to merge"
    }

    # Write each merged device after the subcircuit line; a device between one net and
    # itself splits that net's junction between its two ends
    set merged {}
    foreach key $order {
        set group [dict get $groups $key]
        lassign $key gate bulk model length
        set drain [dict get $group drain]
        set source [dict get $group source]
        set share [expr {$drain eq $source ? 0.5 : 1.0}]
        set ad [expr {$share * [dict get $group area $drain]}]
        set pd [expr {$share * [dict get $group perimeter $drain]}]
        set as [expr {$share * [dict get $group area $source]}]
        set ps [expr {$share * [dict get $group perimeter $source]}]
        lappend merged [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g nf=%d" \
                            [dict get $group name] $drain $gate $source $bulk $model $ad $pd $as $ps \
                            [dict get $group w] $length [dict get $group nf]]
    }
    set at [lsearch -regexp $kept {^\.subckt\s}]
    if {$at < 0} {
        error "no .subckt line"
    }
    set out [concat [lrange $kept 0 $at] $merged [lrange $kept $at+1 end]]
    return [dict create text [join $out \n] transistors $count devices [llength $order] dropped $dropped]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    measure::run {
        if {[llength $argv] != 2} {
            error "usage: reduce.tcl EXTRACTED REDUCED"
        }
        lassign $argv input output
        puts "# reading $input"
        set result [reduce::merge [measure::read_text $input]]
        file mkdir [file dirname $output]
        set channel [open $output w]
        puts -nonewline $channel [dict get $result text]
        close $channel
        puts "# [dict get $result transistors] transistors: [dict get $result devices] devices, [dict get $result dropped] with every terminal on one net left out"
        puts "# wrote $output"
    }
}
