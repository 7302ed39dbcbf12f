# Wiring resistance reader tests

source [file join $root scripts netres.tcl]

# Paths in the case: a to b is 4 ohm through X0 and 6 ohm through X1
set loop [netres::read [file join $cases netres_loop.spice]]
set mims [netres::devices $loop cap_mim {a b}]

test "netres: reads resistors and devices with their nets" {
    expect_equal [llength [dict get $loop resistors]] 7 "resistors"
    expect_equal [lsort [lmap device $mims {lindex $device 0}]] {X0 X1} "capacitors between a and b"
    expect_equal [netres::terminals $mims a] {a.t0 a.t1} "terminals on a"
}

test "netres: two shorted capacitors give their paths in parallel" {
    expect_near [netres::between $loop a b $mims] 2.4 1e-9 "a to b"
    expect_near [netres::between $loop b a $mims] 2.4 1e-9 "b to a"
}

test "netres: each path alone gives its own resistance" {
    expect_near [netres::between $loop a b [lrange [lsort -index 0 $mims] 0 0]] 4.0 1e-9 "through X0"
    expect_near [netres::between $loop a b [lrange [lsort -index 0 $mims] 1 1]] 6.0 1e-9 "through X1"
}

test "netres: a device terminal is reached along the wiring" {
    set load [netres::devices $loop res_high_po {a vdd}]
    expect_near [netres::between $loop a [netres::terminals $load a]] 11.0 1e-9 "a to the load"
    expect_near [netres::between $loop vdd [netres::terminals $load vdd]] 0.5 1e-9 "vdd to the load"
}

test "netres: ends that the wiring does not join fail" {
    expect_error {netres::between $loop a b} "*does not reach*"
    expect_error {netres::between $loop a a.n0 [list {X9 m {a a.n0}}]} "*joined by a shorted device*"
    expect_error {netres::between $loop {} b $mims} "*at least one node*"
}

test "netres: a missing, empty or garbled netlist fails" {
    expect_error {netres::read [file join $cases no_such_file.spice]} "*no such file*"
    set path [file join $work garbled.spice]
    set channel [open $path w]
    puts $channel "R0 a b abc"
    close $channel
    expect_error {netres::read $path} "*not a SPICE value*"
    set channel [open $path w]
    puts $channel "X0 a b sky130_fd_pr__cap_mim_m3_1 l=1 w=1"
    close $channel
    expect_error {netres::read $path} "*no resistors*"
    set channel [open $path w]
    puts $channel "R0 a b 1\nX0 a b somecap l=1"
    close $channel
    expect_error {netres::read $path} "*names no kit model*"
}

test "netres: worst picks the largest reading in either order" {
    expect_equal [netres::worst {a.t0 0.4 a.t1 0.9}] {a.t1 0.9} "larger last"
    expect_equal [netres::worst {a.t1 0.9 a.t0 0.4}] {a.t1 0.9} "larger first"
}

test "netres: worst refuses no readings or a garbled one" {
    expect_error {netres::worst {}} "*name and value pairs*"
    expect_error {netres::worst {a.t0 0.4 a.t1}} "*name and value pairs*"
    expect_error {netres::worst {a.t0 0.4 a.t1 high}} "*not a number*"
}
