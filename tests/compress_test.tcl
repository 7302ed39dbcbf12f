# Compression script

set pi [expr {acos(-1.0)}]
set flo 2.44e9
set fbb 10e6
set step [expr {1.0 / (64 * $flo)}]
set times [sample_times 120e-9 $step 29]

# Margin of 0.2 V with one dip of the given depth at the given time
proc margin {depth at} {
    global times
    lmap t $times {expr {0.2 - $depth * exp(-((($t - $at) / 3e-9) ** 2))}}
}

# Write a record at one input level and gain, with headroom columns in the given order
proc compress_record {name input gain {headroom {}}} {
    global pi flo fbb times work
    set vin [lmap t $times {expr {$input * cos(2 * $pi * $fbb * $t)}}]
    set vout [lmap t $times {expr {
        $gain * $input * cos(2 * $pi * ($flo + $fbb) * $t + 1.0)
        + 0.01 * $gain * $input * cos(2 * $pi * ($flo - $fbb) * $t)
    }}]
    set names {time vout vin}
    set columns [list $times $vout $vin]
    foreach {column law} $headroom {
        lappend names $column
        lappend columns [margin {*}$law]
    }
    write_table $work/$name $names $columns
}

# The early dips lie before the window and are deeper than any inside it
set worstFirst {
    hgm_ip {0.10 60e-9} hgm_in {0.05 70e-9} hgm_qp {0.19 5e-9} hgm_qn {0.08 90e-9}
    htail_ip {0.06 50e-9} htail_in {0.19 8e-9} htail_qp {0.04 80e-9} htail_qn {0.12 100e-9}
}
set worstLast {
    hgm_ip {0.08 90e-9} hgm_in {0.19 5e-9} hgm_qp {0.05 70e-9} hgm_qn {0.10 60e-9}
    htail_ip {0.12 100e-9} htail_in {0.06 50e-9} htail_qp {0.19 8e-9} htail_qn {0.04 80e-9}
}
compress_record compress30.dat 0.03 0.5
compress_record compress150.dat 0.15 0.45 $worstFirst
compress_record reversed150.dat 0.15 0.45 $worstLast
compress_record notail150.dat 0.15 0.45 {hgm_ip {0.1 50e-9}}

# Node voltages in place of device probes, worst in the middle of each group
set nodeWorst {
    vds_gm_ip {0.02 60e-9} vds_gm_in {0.07 70e-9} vds_gm_qp {0.03 90e-9} vds_gm_qn {0.01 100e-9}
    vds_tail_ip {0.05 50e-9} vds_tail_in {0.01 75e-9} vds_tail_qp {0.13 85e-9} vds_tail_qn {0.04 95e-9}
}
compress_record nodes150.dat 0.15 0.45 $nodeWorst

# Check that a comment names the column of each least value
proc expect_named {output columns} {
    foreach column $columns {
        if {![regexp -line "^# least .* in $column\$" $output]} {
            error "no comment names $column"
        }
    }
}

test "compress: gains, delta and headroom" {
    set figures [expect_figures compress.tcl --flo $flo --fbb $fbb --dir $work]
    expect_equal [lsort [dict keys $figures]] {delta_db gain_high_db gain_low_db headroom_gm_mv headroom_tail_mv} "figure names"
    expect_near [dict get $figures gain_low_db] -6.021 0.01 "gain_low_db"
    expect_near [dict get $figures gain_high_db] -6.936 0.01 "gain_high_db"
    expect_near [dict get $figures delta_db] 0.915 0.005 "delta_db"
    expect_near [dict get $figures headroom_gm_mv] 100.0 0.5 "headroom_gm_mv"
    expect_near [dict get $figures headroom_tail_mv] 80.0 0.5 "headroom_tail_mv"
}

test "compress: least Gm column first, least tail column last" {
    set result [run_script compress.tcl --flo $flo --fbb $fbb --dir $work]
    expect_equal [dict get $result status] 0 "status"
    expect_named [dict get $result output] {hgm_ip htail_qn}
}

test "compress: least Gm column last, least tail column first" {
    set result [run_script compress.tcl --flo $flo --fbb $fbb --dir $work --high reversed150.dat]
    expect_equal [dict get $result status] 0 "status"
    expect_named [dict get $result output] {hgm_qn htail_ip}
    set figures [figures [dict get $result output]]
    expect_near [dict get $figures headroom_gm_mv] 100.0 0.5 "headroom_gm_mv"
    expect_near [dict get $figures headroom_tail_mv] 80.0 0.5 "headroom_tail_mv"
}

test "compress: no tail columns fails" {
    expect_failure compress.tcl "*no column matches 'htail_\*'*" --flo $flo --fbb $fbb --dir $work --high notail150.dat
}

test "compress: missing low file fails" {
    expect_failure compress.tcl "*compress30.dat: no such file*" --flo $flo --fbb $fbb --dir $cases
}

test "compress: missing column fails" {
    expect_failure compress.tcl "*no column 'vin'*" --flo $flo --fbb $fbb --dir $work --low [file join $root tests cases no_vin.dat]
}

test "compress: non-numeric field fails" {
    expect_failure compress.tcl "*is not a number*" --flo $flo --fbb $fbb --dir $work --high [file join $cases garbled.dat]
}

test "compress: unknown option fails" {
    expect_failure compress.tcl "*unknown option '--level'*" --flo $flo --fbb $fbb --dir $work --level 0.15
}

test "compress: V_DS margins from node voltages" {
    set result [run_script compress.tcl --flo $flo --fbb $fbb --dir $work --high nodes150.dat --margin vds]
    expect_equal [dict get $result status] 0 "status"
    expect_named [dict get $result output] {vds_gm_in vds_tail_qp}
    set figures [figures [dict get $result output]]
    expect_equal [lsort [dict keys $figures]] {delta_db gain_high_db gain_low_db vds_gm_min_mv vds_tail_min_mv} "figure names"
    expect_near [dict get $figures vds_gm_min_mv] 130.0 0.5 "vds_gm_min_mv"
    expect_near [dict get $figures vds_tail_min_mv] 70.0 0.5 "vds_tail_min_mv"
}

test "compress: device probes asked of a node record, and an unknown margin, fail" {
    expect_failure compress.tcl "*no column matches 'hgm_\*'*" --flo $flo --fbb $fbb --dir $work --high nodes150.dat
    expect_failure compress.tcl "*no column matches 'vds_gm_\*'*" --flo $flo --fbb $fbb --dir $work --margin vds
    expect_failure compress.tcl "*unknown margin 'vdsat'*" --flo $flo --fbb $fbb --dir $work --margin vdsat
}

