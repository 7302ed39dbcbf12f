#!/usr/bin/env tclsh
# Compression and headroom figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Measure the conversion gain over the last whole baseband periods of one record
proc gain {table flo fbb periods} {
    set times [measure::column $table time]
    set t1 [lindex $times end]
    set t0 [expr {$t1 - $periods / $fbb}]
    set output [lindex [measure::tone $times [measure::column $table vout] [expr {$flo + $fbb}] $t0 $t1] 0]
    set input [lindex [measure::tone $times [measure::column $table vin] $fbb $t0 $t1] 0]
    return [list [measure::db $output $input] $t0 $t1]
}

measure::run {
    set options [measure::options $argv {flo fbb} {periods 1 low compress30.dat high compress150.dat margin dsat}]
    set flo [measure::positive $options flo]
    set fbb [measure::positive $options fbb]
    set periods [measure::count $options periods]

    # Load both records
    set lowPath [measure::path $options low]
    set highPath [measure::path $options high]
    puts "# reading $lowPath and $highPath"
    set low [measure::read_table $lowPath {time vout vin}]
    set high [measure::read_table $highPath]

    # Compare the gains
    set gainLow [lindex [gain $low $flo $fbb $periods] 0]
    lassign [gain $high $flo $fbb $periods] gainHigh t0 t1

    # Take V_DS - V_dsat from device probes, or plain V_DS from node voltages
    switch -- [dict get $options margin] {
        dsat {lassign {hgm_* htail_* headroom_gm_mv headroom_tail_mv headroom} gmPattern tailPattern gmName tailName what}
        vds {lassign {vds_gm_* vds_tail_* vds_gm_min_mv vds_tail_min_mv V_DS} gmPattern tailPattern gmName tailName what}
        default {error "unknown margin '[dict get $options margin]' (known: dsat, vds)"}
    }

    # Find the least margin at the high level
    lassign [measure::least $high [measure::matching $high $gmPattern] $t0 $t1] gm gmColumn
    lassign [measure::least $high [measure::matching $high $tailPattern] $t0 $t1] tail tailColumn
    puts "# least Gm $what in $gmColumn"
    puts "# least tail $what in $tailColumn"

    measure::report [list \
        gain_low_db $gainLow \
        gain_high_db $gainHigh \
        delta_db [expr {$gainLow - $gainHigh}] \
        $gmName [expr {$gm * 1e3}] \
        $tailName [expr {$tail * 1e3}]]
}
