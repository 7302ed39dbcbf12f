#!/usr/bin/env tclsh
# Wiring capacitance of the core's LO and output nets

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval netcap {
    variable nets {loi_p loi_n loq_p loq_n out_p out_n}

    # SPICE scale suffixes, longest first so that meg is not read as m
    variable suffixes {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# Read a SPICE value such as 1.5f, 2.3e-15 or 0.4fF, in farads
proc netcap::value {text} {
    variable suffixes
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $lower -> mantissa unit]} {
        error "'$text' is not a SPICE value"
    }
    set scale 1.0
    foreach {suffix factor} $suffixes {
        if {[string match $suffix* $unit]} {
            set scale $factor
            set unit [string range $unit [string length $suffix] end]
            break
        }
    }
    if {$unit ni {"" f}} {
        error "'$text' has an unknown unit"
    }
    return [expr {$mantissa * $scale}]
}

# Lines of a netlist, each with its continuation lines joined on
proc netcap::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Sum, for every net, the capacitors that touch it, to ground and to other nets
proc netcap::sums {path} {
    set text [measure::read_text $path]

    set lines [lines $text]

    set total [dict create]
    set count 0
    foreach line $lines {
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "$path: capacitor line '$line' has too few fields"
        }
        lassign $fields name first second text
        if {[catch {value $text} farads]} {
            error "$path: capacitor $name: $farads"
        }
        if {$first eq $second} {
            continue
        }
        foreach net [list $first $second] {
            if {![dict exists $total $net]} {
                dict set total $net 0.0
            }
            dict set total $net [expr {[dict get $total $net] + $farads}]
        }
        incr count
    }
    if {$count == 0} {
        error "$path: no capacitors"
    }
    return $total
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    measure::run {
        set options [measure::options $argv {} {file iqcore.spice}]
        set path [measure::path $options file]
        puts "# reading $path"
        set total [netcap::sums $path]

        # Every net must carry wiring
        set figures {}
        foreach net $netcap::nets {
            if {![dict exists $total $net]} {
                error "$path: no capacitor on net $net"
            }
            set femto($net) [expr {[dict get $total $net] * 1e15}]
            lappend figures c_${net}_ff $femto($net)
        }

        # Differences: Q less I on each LO side, p less n on each LO phase and on the output
        lappend figures \
            lo_q_less_i_p_ff [expr {$femto(loq_p) - $femto(loi_p)}] \
            lo_q_less_i_n_ff [expr {$femto(loq_n) - $femto(loi_n)}] \
            lo_i_p_less_n_ff [expr {$femto(loi_p) - $femto(loi_n)}] \
            lo_q_p_less_n_ff [expr {$femto(loq_p) - $femto(loq_n)}] \
            out_p_less_n_ff [expr {$femto(out_p) - $femto(out_n)}]
        measure::report $figures
    }
}
