#!/usr/bin/env tclsh
# Model against the transistors at one corner and range

source [file join [file dirname [file normalize [info script]]] model.tcl]

measure::run {
    set ctx [model::context $argv {}]
    set flo $model::flo_nominal
    set fbb 10e6

    # Block runs and parameters
    puts "# block runs at [dict get $ctx corner], hg=[dict get $ctx hg]"
    set runs [model::Blocks $ctx $flo]
    set params [model::Fit $runs $flo]
    model::Save $ctx $params
    dict for {key value} $params {
        puts [format "# %-14s %.6g" $key $value]
    }

    # Model and transistors in the ssb bench's conditions
    lassign [lindex [model::Simulate $ctx $params [list [list $flo $fbb $model::abb]] 200e-9] 0] - - - irr_model gain_model
    set transistors [model::Transistors $ctx $flo $fbb]
    set gain_tr [dict get $transistors gain_db]

    measure::report [list \
        gain_err_db [expr {$gain_model - $gain_tr}] \
        gain_model_db $gain_model \
        gain_tr_db $gain_tr \
        irr_model_db $irr_model \
        irr_tr_db [dict get $transistors irr_db] \
        tank_f0_ghz [expr {[dict get $params _f0] / 1e9}] \
        vn_fold_nv [expr {[model::Folded $runs $fbb $gain_tr] * 1e9}]]
}
