#!/usr/bin/env tclsh
# Block bench log figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval blocklog {
    # Pairs that the LO path bench prints on its lopath: lines
    variable lopath_names {li lq lim_i lim_q quad_i quad_q phase_l phase_lim phase_quad error
        cm_i cm_q drop tl_min idd_i_ma idd_q_ma pole_ghz}

    # Settle figures of one bias bench step, in ns
    variable settle_names {vbn_a vbn_b vb_lo ia ib}
}

# Read a run log, which must hold at least one line
proc blocklog::read_log {path} {
    set text [measure::read_text $path]
    if {[string trim $text] eq ""} {
        error "$path: empty log"
    }
    return $text
}

# Take one number, refusing anything Tcl or ngspice would not read as one
proc blocklog::Number {path line value} {
    set value [string map {E e} $value]
    if {![regexp "^$measure::number\$" $value]} {
        error "$path: '$value' is not a number in line '$line'"
    }
    return [expr {double($value)}]
}

# Collect the name value pairs of the lopath: lines
proc blocklog::lopath {path text} {
    variable lopath_names
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^lopath: (.*)$} $line -> rest]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]

        # Skip the headings, whose words are not all names known here
        if {[lindex $fields 0] ni $lopath_names} {
            continue
        }
        if {[llength $fields] % 2} {
            error "$path: odd number of fields in line '$line'"
        }
        foreach {name value} $fields {
            if {$name ni $lopath_names} {
                error "$path: unknown figure '$name' in line '$line'"
            }
            if {[dict exists $figures $name]} {
                error "$path: figure '$name' appears twice"
            }
            dict set figures $name [Number $path $line $value]
        }
    }
    foreach name $lopath_names {
        if {![dict exists $figures $name]} {
            error "$path: no lopath figure '$name'"
        }
    }
    return $figures
}

# Collect the settle lines of the bias bench, one dict for each step
proc blocklog::bias {path text} {
    variable settle_names
    set steps [dict create]
    foreach line [split $text \n] {
        if {![string match "settle *" $line]} {
            continue
        }
        set pattern {^settle step=(\d+) at=(\S+) en=(\d) hg=(\d) ns: (.*)$}
        if {![regexp $pattern $line -> step at en hg rest]} {
            error "$path: garbled settle line '$line'"
        }
        if {[dict exists $steps $step]} {
            error "$path: step $step appears twice"
        }
        set fields [regexp -all -inline {\S+} $rest]
        if {[llength $fields] != 2 * [llength $settle_names]} {
            error "$path: step $step has [llength $fields] fields, expected [expr {2 * [llength $settle_names]}]"
        }
        set record [dict create at [Number $path $line $at] hg $hg]
        foreach {name value} $fields expected $settle_names {
            if {$name ne $expected} {
                error "$path: step $step gives '$name' where '$expected' belongs"
            }
            dict set record $name [Number $path $line $value]
        }
        dict set steps $step $record
    }
    foreach step {0 1 2 3} {
        if {![dict exists $steps $step]} {
            error "$path: no settle line for step $step"
        }
    }
    return $steps
}

# Worst settling after EN rises (steps 0 and 3) and after HG rises with EN high (step 2)
proc blocklog::bias_figures {steps} {
    set worst {}
    foreach step {0 3} {
        set record [dict get $steps $step]
        foreach {figure names} {vb_lo_settle_ns vb_lo leg_settle_ns {ia ib}} {
            foreach name $names {
                set value [dict get $record $name]
                if {![dict exists $worst $figure] || $value > [dict get $worst $figure]} {
                    dict set worst $figure $value
                }
            }
        }
    }
    set record [dict get $steps 2]
    dict set worst hg_settle_ns [expr {max([dict get $record ia], [dict get $record ib])}]
    return $worst
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    measure::run {
        set options [measure::options $argv {bench} {file run.log}]
        set path [measure::path $options file]
        set bench [dict get $options bench]
        puts "# reading $path"
        set text [blocklog::read_log $path]
        switch -- $bench {
            lopath {
                set figures [blocklog::lopath $path $text]
                measure::report [list \
                    lo_quad_i_v [dict get $figures quad_i] \
                    lo_quad_q_v [dict get $figures quad_q] \
                    lo_lim_i_v [dict get $figures lim_i] \
                    lo_lim_q_v [dict get $figures lim_q] \
                    lo_error_deg [dict get $figures error] \
                    lo_cm_drop_v [dict get $figures drop] \
                    lo_pole_ghz [dict get $figures pole_ghz]]
            }
            bias {
                measure::report [blocklog::bias_figures [blocklog::bias $path $text]]
            }
            default {
                error "unknown bench '$bench' (known: lopath, bias)"
            }
        }
    }
}
