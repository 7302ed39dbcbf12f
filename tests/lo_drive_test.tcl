# LO drive script

set pi [expr {acos(-1.0)}]
set flo 2.4835e9
set times [sample_times 12e-9 [expr {1.0 / (64 * $flo)}] 23]

# Write a record of two LO phases with a start-up step before the window
proc lo_record {name ampI ampQ lead common} {
    global pi flo times work
    set shift [expr {$lead * $pi / 180.0}]
    set loi [lmap t $times {expr {($t < 2e-9 ? 0.3 : 1.0) * $ampI * cos(2 * $pi * $flo * $t + 0.7)}}]
    set loq [lmap t $times {expr {$ampQ * cos(2 * $pi * $flo * $t + 0.7 + $shift)}}]
    set cm [lmap t $times {expr {$common + 0.01 * cos(4 * $pi * $flo * $t)}}]
    write_table $work/$name {time loi loq lo_cm} [list $times $loi $loq $cm]
}

lo_record lo.dat 0.60 0.55 91.3 1.55
lo_record lagging.dat 0.60 0.55 -91.3 1.55
lo_record wrapped.dat 0.30 0.60 179.0 1.40

test "lo_drive: amplitudes, phase and common mode of a known record" {
    set figures [expect_figures lo_drive.tcl --flo $flo --dir $work]
    expect_near [dict get $figures lo_i_v] 0.60 0.002 "lo_i_v"
    expect_near [dict get $figures lo_q_v] 0.55 0.002 "lo_q_v"
    expect_near [dict get $figures lo_ratio_db] [expr {20 * log10(0.55 / 0.60)}] 0.02 "lo_ratio_db"
    expect_near [dict get $figures lo_phase_deg] 91.3 0.05 "lo_phase_deg"
    expect_near [dict get $figures lo_error_deg] 1.3 0.05 "lo_error_deg"
    expect_near [dict get $figures lo_cm_v] 1.55 0.002 "lo_cm_v"
    expect_near [dict get $figures lo_min_v] 0.55 0.002 "lo_min_v, Q the smaller"
    expect_near [dict get $figures lo_imbalance_db] [expr {20 * log10(0.60 / 0.55)}] 0.02 "lo_imbalance_db, Q the smaller"
}

test "lo_drive: a lagging Q reads negative" {
    set figures [expect_figures lo_drive.tcl --flo $flo --dir $work --file lagging.dat]
    expect_near [dict get $figures lo_phase_deg] -91.3 0.05 "lo_phase_deg"
    expect_near [dict get $figures lo_error_deg] -181.3 0.05 "lo_error_deg"
}

test "lo_drive: phase near 180 degrees stays wrapped" {
    set figures [expect_figures lo_drive.tcl --flo $flo --dir $work --file wrapped.dat]
    expect_near [dict get $figures lo_phase_deg] 179.0 0.05 "lo_phase_deg"
    expect_near [dict get $figures lo_ratio_db] [expr {20 * log10(2.0)}] 0.02 "lo_ratio_db"
    expect_near [dict get $figures lo_min_v] 0.30 0.002 "lo_min_v, I the smaller"
    expect_near [dict get $figures lo_imbalance_db] [expr {20 * log10(2.0)}] 0.02 "lo_imbalance_db, I the smaller"
}

test "lo_drive: a window longer than the record fails" {
    expect_failure lo_drive.tcl "*cover*" --flo $flo --dir $work --periods 100
}

test "lo_drive: missing file, missing column and garbled input fail" {
    expect_failure lo_drive.tcl "*no such file*" --flo $flo --dir $work --file absent.dat
    expect_failure lo_drive.tcl "*no column 'loi'*" --flo $flo --dir $cases --file missing_column.dat
    expect_failure lo_drive.tcl "*" --flo $flo --dir $cases --file garbled.dat
    expect_failure lo_drive.tcl "*unknown option*" --flo $flo --dir $work --fbb 10e6
}
