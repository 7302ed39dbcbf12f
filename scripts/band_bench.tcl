#!/usr/bin/env tclsh
# Image rejection of the model across the band, HG

source [file join [file dirname [file normalize [info script]]] model.tcl]

measure::run {
    set ctx [model::context $argv 1]
    set flo $model::flo_nominal

    # Block runs and parameters at the band's centre
    puts "# block runs at [dict get $ctx corner], hg=1"
    set runs [model::Blocks $ctx $flo]
    set params [model::Fit $runs $flo]
    model::Save $ctx $params

    # Model over the band, each point with its own LO and baseband
    set points {}
    foreach f {2.4e9 2.44e9 2.4835e9} {
        foreach fbb {1e6 5e6 10e6 20e6} {
            lappend points [list $f $fbb $model::abb]
        }
    }
    set rows [model::Simulate $ctx $params $points 1.015e-6]
    model::Table [dict get $ctx dir]/band.dat {flo fbb abb irr_db gain_db} $rows
    foreach row $rows {
        puts [format "# flo %.4f GHz, fbb %4.1f MHz: irr %.2f dB, gain %.2f dB" \
                  [expr {[lindex $row 0] / 1e9}] [expr {[lindex $row 1] / 1e6}] [lindex $row 3] [lindex $row 4]]
    }
    lassign [model::Worst $rows 3] flo_min fbb_min - irr_min

    # Gain against baseband level for the datasheet, 10 to 300 mV differential peak
    set levels {}
    foreach peak {0.01 0.02 0.03 0.05 0.1 0.15 0.2 0.3} {
        lappend levels [list $flo 10e6 [expr {$peak / 2}]]
    }
    set sub [dict replace $ctx dir [dict get $ctx dir]/level]
    model::Table [dict get $ctx dir]/level.dat {flo fbb abb irr_db gain_db} [model::Simulate $sub $params $levels 200e-9]

    measure::report [list \
        irr_min_db $irr_min \
        irr_min_flo_ghz [expr {$flo_min / 1e9}] \
        irr_min_fbb_mhz [expr {$fbb_min / 1e6}]]
}
