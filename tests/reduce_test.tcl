# Finger merge tests

source [file join $root scripts reduce.tcl]

# The merged devices of a netlist's text, by name
proc merged_devices {text} {
    set devices {}
    foreach line [split $text \n] {
        set device [reduce::Transistor $line]
        if {[dict size $device]} {
            dict set devices [dict get $device name] $device
        }
    }
    return $devices
}

set result [reduce::merge [measure::read_text [file join $cases reduce_fingers.spice]]]
set devices [merged_devices [dict get $result text]]

test "reduce: three fingers become one device with their widths and fingers added" {
    expect_equal [dict get $result transistors] 6 "transistors read"
    expect_equal [dict get $result devices] 2 "devices written"
    expect_equal [dict get $result dropped] 1 "shorted dummies left out"
    set pair [dict get $devices X0]
    expect_near [dict get $pair params w] 9.0 1e-9 "w"
    expect_near [dict get $pair params nf] 3 0 "nf"
    expect_near [dict get $pair params l] 0.15 1e-12 "l"
}

test "reduce: junctions stay with their nets whichever way a finger is turned" {
    set pair [dict get $devices X0]
    expect_equal [list [dict get $pair drain] [dict get $pair source]] {out tail} "drain and source"
    expect_near [dict get $pair params ad] 1.5 1e-9 "drain area on out"
    expect_near [dict get $pair params as] 2.7 1e-9 "source area on tail"
    expect_near [dict get $pair params pd] 9.0 1e-9 "drain perimeter on out"
    expect_near [dict get $pair params ps] 18.0 1e-9 "source perimeter on tail"
}

test "reduce: a tail turned round merges, other lines pass unchanged" {
    set tail [dict get $devices X4]
    expect_near [dict get $tail params w] 20.0 1e-9 "w"
    expect_near [dict get $tail params ad] 2.9 1e-9 "area on tail"
    expect_near [dict get $tail params as] 2.9 1e-9 "area on vss"
    set text [dict get $result text]
    foreach line {"X6 tail vss sky130_fd_pr__cap_mim_m3_1 l=4.91 w=4.91" "C0 out vss 1.2f" ".ends"} {
        if {[lsearch -exact [split $text \n] $line] < 0} {
            error "line '$line' is missing"
        }
    }
}

test "reduce: a missing, garbled or multiplied netlist fails" {
    expect_error {measure::read_text [file join $cases no_such_file.spice]} "*no such file*"
    expect_error {reduce::merge ".subckt c a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=x\n.ends"} "*not a SPICE value*"
    expect_error {reduce::merge ".subckt c a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1\n.ends"} "*has no ps*"
    expect_error {reduce::merge ".subckt c a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1 m=2\n.ends"} "*merge would lose*"
    expect_error {reduce::merge ".subckt c a b\nC0 a b 1f\n.ends"} "*no transistors*"
}
