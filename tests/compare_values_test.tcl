# Run comparison tests

source [file join $root scripts compare_values.tcl]

proc values_file {name lines} {
    global work
    set channel [open $work/$name w]
    puts $channel "row,where,value,unit,netlist"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
    return $work/$name
}

set before [values_file before.csv {
    "gain_hg,tt hg=1,-2.00,dB,schematic"
    "wake_up,tt hg=1,30.0,ns,schematic"
    "idd_hg,tt hg=1,10.0,mA,schematic"
}]
set small [values_file small.csv {
    "gain_hg,tt hg=1,-2.04,dB,schematic"
    "wake_up,tt hg=1,31.5,ns,schematic"
    "idd_hg,tt hg=1,11.0,mA,schematic"
}]
set large [values_file large.csv {
    "gain_hg,tt hg=1,-1.90,dB,schematic"
    "wake_up,tt hg=1,27.0,ns,schematic"
    "idd_hg,tt hg=1,10.0,mA,schematic"
}]

test "compare: moves inside the tolerance pass, with signed changes" {
    lassign [compare::table [compare::read $before] [compare::read $small]] rows moved
    expect_equal $moved {} "moved rows"
    expect_near [lindex $rows 0 4] -0.04 1e-9 "gain change"
    expect_near [lindex $rows 2 4] 1.5 1e-9 "wake change"
}

test "compare: a gain and a wake time past the tolerance are named, in either order" {
    lassign [compare::table [compare::read $before] [compare::read $large]] rows moved
    expect_equal $moved {{gain_hg at tt hg=1} {wake_up at tt hg=1}} "moved rows"
    lassign [compare::table [compare::read $large] [compare::read $before]] rows moved
    expect_equal $moved {{gain_hg at tt hg=1} {wake_up at tt hg=1}} "moved rows, runs swapped"
}

test "compare: a missing row, file, header or value fails" {
    set short [values_file short.csv {"gain_hg,tt hg=1,-2.00,dB,schematic"}]
    expect_error {compare::table [compare::read $before] [compare::read $short]} "*second run has no*"
    expect_error {compare::table [compare::read $short] [compare::read $before]} "*first run has no*"
    expect_error {compare::read $work/absent.csv} "*no such file*"
    set channel [open $work/noheader.csv w]
    puts $channel "gain_hg,tt hg=1,-2.00,dB,schematic"
    close $channel
    expect_error {compare::read $work/noheader.csv} "*header*"
    set garbled [values_file garbled.csv {"gain_hg,tt hg=1,high,dB,schematic"}]
    expect_error {compare::read $garbled} "*for a value*"
    set doubled [values_file doubled.csv {"gain_hg,tt hg=1,-2,dB,schematic" "gain_hg,tt hg=1,-2,dB,schematic"}]
    expect_error {compare::read $doubled} "*repeats*"
}
