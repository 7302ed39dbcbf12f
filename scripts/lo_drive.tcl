#!/usr/bin/env tclsh
# LO drive at the quad gates

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::run {
    set options [measure::options $argv {flo} {periods 20 file lo.dat}]
    set flo [measure::positive $options flo]
    set periods [measure::count $options periods]
    set path [measure::path $options file]

    # Load the record
    puts "# reading $path"
    set table [measure::read_table $path {time loi loq lo_cm}]
    set times [measure::column $table time]

    # Take the last whole LO periods
    set t1 [lindex $times end]
    set t0 [expr {$t1 - $periods / $flo}]
    puts [format "# window %.6g to %.6g s" $t0 $t1]

    # Measure both phases and the common mode
    lassign [measure::tone $times [measure::column $table loi] $flo $t0 $t1] ampI phaseI
    lassign [measure::tone $times [measure::column $table loq] $flo $t0 $t1] ampQ phaseQ
    set common [measure::mean $times [measure::column $table lo_cm] $t0 $t1]

    # Wrap Q minus I into (-180, 180], so that a Q that lags reads negative
    set pi [expr {acos(-1.0)}]
    set lead [expr {($phaseQ - $phaseI) * 180.0 / $pi}]
    while {$lead > 180.0} {
        set lead [expr {$lead - 360.0}]
    }
    while {$lead <= -180.0} {
        set lead [expr {$lead + 360.0}]
    }

    measure::report [list \
        lo_i_v $ampI \
        lo_q_v $ampQ \
        lo_min_v [expr {min($ampI, $ampQ)}] \
        lo_ratio_db [measure::db $ampQ $ampI] \
        lo_imbalance_db [expr {abs([measure::db $ampQ $ampI])}] \
        lo_phase_deg $lead \
        lo_error_deg [expr {$lead - 90.0}] \
        lo_cm_v $common]
}
