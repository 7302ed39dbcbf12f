#!/usr/bin/env tclsh
# Tank resonance against the whole mixer's gain peak, HG

source [file join [file dirname [file normalize [info script]]] model.tcl]

measure::run {
    set ctx [model::context $argv 1]
    set dir [dict get $ctx dir]
    set fbb 10e6

    # Tank with the core's outputs, the followers and their load, from the model's AC run
    puts "# tank AC run at [dict get $ctx corner]"
    model::Write $dir/variants.spice [model::Variants [measure::read_text [dict get $ctx top]]]
    model::Spiceinit $dir
    model::Write $dir/blocks_ac.sp [model::AcDeck $ctx $model::flo_nominal]
    model::Run $ctx blocks_ac.sp
    set ac [measure::read_table $dir/blocks_ac.dat {f yt_re yt_im}]
    set tank [fit::tank [measure::column $ac f] [measure::column $ac yt_re] [measure::column $ac yt_im] $model::flo_nominal]
    set f0 [dict get $tank f0]

    # Whole mixer's gain at four LO frequencies, as the plan's check of the tank takes it. With
    # only the tank drawn, the other blocks carry no wiring and the peak sits near 2.55 GHz.
    set los {2.44e9 2.52e9 2.60e9 2.68e9}
    set gains {}
    foreach flo $los {
        puts "# ssb at $flo Hz"
        set sub [dict replace $ctx dir $dir/lo_$flo]
        lappend gains [dict get [model::Transistors $sub $flo $fbb] gain_db]
    }
    foreach flo $los gain $gains {
        puts [format "# LO %.4f GHz: gain %.3f dB" [expr {$flo / 1e9}] $gain]
    }
    set peak [fit::peak $los $gains]

    measure::report [list \
        tank_f0_ghz [expr {$f0 / 1e9}] \
        gain_peak_ghz [expr {$peak / 1e9}] \
        tank_shift_pct [expr {100.0 * ($f0 - $peak) / $peak}]]
}
