# Table reading

# Write a record with its columns out of the usual order
set times [sample_times 1e-9 6.4e-12 11]
set ramp [lmap t $times {expr {2.0 * $t / 1e-9}}]
set level [lrepeat [llength $times] 0.5]
set reordered [write_table $work/reordered.dat {time idd vout} [list $times $level $ramp]]

test "read: columns are found by name, not by position" {
    set table [measure::read_table $reordered {vout idd}]
    expect_equal [dict get $table scale] time "scale name"
    expect_equal [llength [measure::scale $table]] [llength $times] "row count"
    expect_near [lindex [measure::column $table vout] end] 2.0 1e-9 "last vout"
    expect_near [lindex [measure::column $table idd] 0] 0.5 1e-12 "first idd"
}

test "read: all columns when none are named" {
    set table [measure::read_table $reordered]
    expect_equal [dict keys [dict get $table columns]] {time idd vout} "columns"
}

test "read: repeated times are accepted" {
    set repeats 0
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {$a == $b} {
            incr repeats
        }
    }
    if {$repeats == 0} {
        error "the record holds no repeated time"
    }
    measure::read_table $reordered {vout}
}

test "read: a column that was not read is refused" {
    set table [measure::read_table $reordered {vout}]
    expect_error {measure::column $table idd} "*no column 'idd'*"
}

test "read: glob selects columns and fails when nothing matches" {
    set table [measure::read_table $reordered]
    expect_equal [measure::matching $table v*] vout "match"
    expect_error {measure::matching $table hgm_*} "*no column matches 'hgm_\*'*"
}

test "read: missing file" {
    expect_error {measure::read_table $work/absent.dat} "*no such file*"
}

test "read: a folder is not a file" {
    expect_error {measure::read_table $work} "*not a file*"
}

test "read: empty file" {
    expect_error {measure::read_table $cases/empty.dat} "*empty file*"
}

test "read: no header" {
    expect_error {measure::read_table $cases/no_header.dat} "*no header*"
}

test "read: header without rows" {
    expect_error {measure::read_table $cases/header_only.dat} "*no data rows*"
}

test "read: a word where a number belongs" {
    expect_error {measure::read_table $cases/garbled.dat} "*line 4 field 3 'nan' is not a number*"
}

test "read: a malformed number" {
    expect_error {measure::read_table $cases/malformed.dat} "*line 4 field 2 '1.2565.400e-03' is not a number*"
}

test "read: a short row" {
    expect_error {measure::read_table $cases/truncated.dat} "*line 4 has 3 fields, the header has 4*"
}

test "read: time going back" {
    expect_error {measure::read_table $cases/decreasing.dat} "*time decreases at line 4*"
}

test "read: a requested column is absent" {
    expect_error {measure::read_table $cases/missing_column.dat {vout idd}} "*no column 'idd'*"
}

test "read: a blank line inside the table" {
    set channel [open $work/gap.dat w]
    puts $channel " time  vout\n 0.0e+00  1.0e+00\n\n 1.0e+00  2.0e+00"
    close $channel
    expect_error {measure::read_table $work/gap.dat} "*line 3 has 0 fields*"
}

test "read: 100000 rows of 12 columns" {
    set count 100000
    set names [list time {*}[lmap k {1 2 3 4 5 6 7 8 9 10 11} {string cat v$k}]]
    set format " [join [lrepeat 12 %.8e] {  }]"
    set channel [open $work/large.dat w]
    puts $channel " [join $names {  }]"
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * 5e-12}]
        puts $channel [format $format $t $t $t $t $t $t $t $t $t $t $t [expr {-$t}]]
    }
    close $channel
    set start [clock milliseconds]
    set table [measure::read_table $work/large.dat]
    puts "      read in [expr {([clock milliseconds] - $start) / 1000.0}] s"
    expect_equal [llength [measure::column $table v11]] $count "rows"
    expect_near [lindex [measure::column $table v11] end] [expr {-($count - 1) * 5e-12}] 1e-18 "last value"
}
