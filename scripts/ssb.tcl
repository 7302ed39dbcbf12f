#!/usr/bin/env tclsh
# Single-sideband figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::run {
    set options [measure::options $argv {flo fbb} {periods 1 file ssb.dat}]
    set flo [measure::positive $options flo]
    set fbb [measure::positive $options fbb]
    set periods [measure::count $options periods]
    set path [measure::path $options file]

    # Keep the counter-IM3 above zero
    if {!($flo > 3 * $fbb)} {
        error "--fbb must be below a third of --flo, so that the counter-IM3 at fLO - 3 fBB lies above zero"
    }

    # Load the record
    puts "# reading $path"
    set table [measure::read_table $path {time vout vin idd}]
    set times [measure::column $table time]
    set vout [measure::column $table vout]
    set vin [measure::column $table vin]

    # Take the last whole baseband periods
    set t1 [lindex $times end]
    set t0 [expr {$t1 - $periods / $fbb}]
    puts [format "# window %.6g to %.6g s" $t0 $t1]

    # Refuse a record too coarse for 3 fLO - fBB. Uneven steps leak the wanted
    # sideband into that bin, to about -80 dBc at 16 points a period and -65 dBc at 8.
    set highest [expr {3 * $flo - $fbb}]
    set limit [expr {1.0 / (16 * $highest)}]
    set first [lsearch -sorted -increasing -real -bisect $times $t0]
    set widest 0.0
    set previous [lindex $times [expr {max($first, 0)}]]
    foreach t [lrange $times $first+1 end] {
        set widest [expr {max($widest, $t - $previous)}]
        set previous $t
    }
    if {$widest > $limit} {
        error [format "the record steps up to %.3g ps in the window, and the tone at 3 fLO - fBB (%.4g GHz) needs at most %.3g ps" \
            [expr {$widest * 1e12}] [expr {$highest * 1e-9}] [expr {$limit * 1e12}]]
    }

    # Measure the tones
    set wanted [lindex [measure::tone $times $vout [expr {$flo + $fbb}] $t0 $t1] 0]
    set image [lindex [measure::tone $times $vout [expr {$flo - $fbb}] $t0 $t1] 0]
    set carrier [lindex [measure::tone $times $vout $flo $t0 $t1] 0]
    set counter [lindex [measure::tone $times $vout [expr {$flo - 3 * $fbb}] $t0 $t1] 0]
    set harmonic [lindex [measure::tone $times $vout $highest $t0 $t1] 0]
    set input [lindex [measure::tone $times $vin $fbb $t0 $t1] 0]
    set idd [measure::mean $times [measure::column $table idd] $t0 $t1]

    # A current that leaves the mixer means the deck measures it with the wrong
    # sign, and a negative figure would pass its upper limit.
    if {$idd <= 0} {
        error "mean idd is [format %.4g $idd] A; idd must be the current into the mixer's VDD pin"
    }

    measure::report [list \
        irr_db [measure::db $wanted $image] \
        gain_db [measure::db $wanted $input] \
        carrier_dbc [measure::db $wanted $carrier] \
        cim3_dbc [measure::db $wanted $counter] \
        lo3_dbc [measure::db $wanted $harmonic] \
        idd_ma [expr {$idd * 1e3}]]
}
