# Datasheet generator

source [file join $root scripts datasheet.tcl]

set pi [expr {acos(-1.0)}]
set flo 2.44e9
set fbb 10e6

# Make one line of a values file as the generator reads it
proc entry {row where value} {
    dict merge [dict create row $row where $where value $value unit dB line 0] [datasheet::parse_where $where]
}

test "datasheet: the corner of least irr_band, in either order" {
    set entries [list [entry irr_band ff_hot 35.54] [entry irr_band tt 56.36] [entry irr_band ss_hot 39.33]]
    expect_equal [dict get [datasheet::worst $entries least] corner] ff_hot "listed first"
    expect_equal [dict get [datasheet::worst [lreverse $entries] least] corner] ff_hot "listed last"
}

test "datasheet: the slowest wake-up, in either order" {
    set entries [list [entry wake_up "ss_hot hg=1" 32.31] [entry wake_up "ss_hot hg=0" 12.84]]
    expect_equal [datasheet::describe [datasheet::worst $entries greatest]] "ss_hot HG" "listed first"
    expect_equal [datasheet::describe [datasheet::worst [lreverse $entries] greatest]] "ss_hot HG" "listed last"
}

# Build an output record with the wanted sideband, its image and two spurs
set step [expr {1.0 / (64 * $flo)}]
set times [sample_times 120e-9 $step 23]
proc output {wanted image} {
    global pi flo fbb times
    lmap t $times {expr {
        $wanted * cos(2 * $pi * ($flo + $fbb) * $t + 0.4)
        + $image * cos(2 * $pi * ($flo - $fbb) * $t - 1.1)
        + 0.003 * sin(2 * $pi * $flo * $t)
        + 0.002 * cos(2 * $pi * (3 * $flo - $fbb) * $t)
    }}
}

# Look up the level of a named tone
proc level {spectrum name} {
    foreach tone [dict get $spectrum named] {
        if {[lindex $tone 0] eq $name} {
            return [lindex $tone 2]
        }
    }
    error "no tone $name"
}

test "datasheet: tones of known amplitude" {
    set spectrum [datasheet::spectrum $times [output 0.2 0.002] $flo $fbb]
    expect_near [level $spectrum wanted] 0.0 1e-9 "wanted"
    expect_near [level $spectrum image] -40.0 0.1 "image"
    expect_near [level $spectrum carrier] [expr {20 * log10(0.003 / 0.2)}] 0.1 "carrier"
    expect_near [level $spectrum 3fLO-fBB] [expr {20 * log10(0.002 / 0.2)}] 0.1 "3fLO-fBB"
    if {[level $spectrum counter-IM3] > -80} {
        error "counter-IM3 reads [level $spectrum counter-IM3] dBc in a record that has none"
    }
}

test "datasheet: an image louder than the wanted sideband reads above 0 dBc" {
    set spectrum [datasheet::spectrum $times [output 0.002 0.2] $flo $fbb]
    expect_near [level $spectrum image] 40.0 0.1 "image"
}

test "datasheet: the worst sample is marked on the side of its limit" {
    set row [dict get [datasheet::read_rules] rows carrier_suppression]
    set entries [list [entry carrier_suppression "tt hg=1 sample 1" 30.0] [entry carrier_suppression "tt hg=1 sample 2" 28.7] \
                     [entry carrier_suppression "tt hg=0 sample 1" 41.0] [entry carrier_suppression "tt hg=0 sample 2" 40.0]]
    lassign [datasheet::characteristic $row $entries] min typical max
    expect_equal $min "28.70 (worst of 4 samples, tt HG sample 2)" "min"
    expect_equal $typical "29.35 HG, 40.50 LP (mean of samples)" "typical"
    expect_equal $max "41.00" "max"
}

test "datasheet: a plain row gives min, the tt value and max" {
    set row [dict get [datasheet::read_rules] rows gain_hg]
    set entries [list [entry gain_hg "tt hg=1" -1.89953] [entry gain_hg "ss_hot hg=1" -4.22754] [entry gain_hg "ff_hot hg=1" -1.5]]
    expect_equal [datasheet::characteristic $row $entries] {-4.23 -1.90 -1.50} "cells"
}

test "datasheet: band-edge transistor points of one corner" {
    set path [file join $work edges.txt]
    set fh [open $path w]
    puts $fh "Model against transistors at the band edges, HG, fBB = 20 MHz\n"
    puts $fh "corner    flo_ghz  irr_model   irr_tr  gain_model  gain_tr  gain_err"
    puts $fh "tt         2.4000      57.92    62.62       -2.04    -2.14      0.10"
    puts $fh "ff_hot     2.4000      35.96    36.26       -3.83    -3.94      0.11"
    puts $fh "ff_hot     2.4835      37.49    36.72       -3.04    -2.72     -0.32"
    close $fh
    set points [datasheet::edge_points $path ff_hot]
    expect_equal [llength $points] 2 "count"
    expect_near [lindex $points 0 0] 2.4e9 1 "first LO"
    expect_near [lindex $points 0 1] 36.26 1e-9 "first rejection"
    expect_near [lindex $points 1 0] 2.4835e9 1 "second LO"
    expect_near [lindex $points 1 1] 36.72 1e-9 "second rejection"
}

# Write a values file under a spec folder of its own
proc values_file {name lines} {
    global work
    file mkdir $work/$name
    set fh [open $work/$name/values.csv w]
    puts -nonewline $fh "[join $lines \r\n]\r\n"
    close $fh
    return $work/$name
}

set header "row,where,value,unit,netlist"

test "datasheet: a missing values file fails" {
    file mkdir $work/empty
    expect_failure datasheet.tcl "*values.csv: no such file*" $work/empty $work/out
}

test "datasheet: a garbled line fails with its number" {
    set spec [values_file garbled [list $header "irr_band,ff_hot,35.5,dB,schematic" "gain_hg,tt hg=1,-1.9dB,schematic"]]
    expect_failure datasheet.tcl "*line 3 has 4 fields*" $spec $work/out
    set spec [values_file garbled_value [list $header "irr_band,ff_hot,35.5x,dB,schematic"]]
    expect_failure datasheet.tcl "*line 2: value '35.5x' is not*" $spec $work/out
    set spec [values_file garbled_where [list $header "gain_hg,tt hg=one,-1.9,dB,schematic"]]
    expect_failure datasheet.tcl "*line 2: unreadable condition 'hg=one'*" $spec $work/out
}

test "datasheet: a missing column fails" {
    set spec [values_file no_unit [list "row,where,value,netlist" "irr_band,ff_hot,35.5,schematic"]]
    expect_failure datasheet.tcl "*no column 'unit'*" $spec $work/out
}

test "datasheet: a row that is not in the limits fails" {
    set spec [values_file unknown [list $header "irr_bands,ff_hot,35.5,dB,schematic"]]
    expect_failure datasheet.tcl "*row irr_bands is not in the limits*" $spec $work/out
}

test "datasheet: a value at a corner or range that its row does not state fails" {
    set spec [values_file forced_range [list $header "gain_lp,tt hg=1.0,-1.9,dB,schematic"]]
    expect_failure datasheet.tcl "*row gain_lp is stated at hg=0, not at 'tt hg=1.0'*" $spec $work/out
    set spec [values_file wrong_corner [list $header "idd_hg,ss_hot hg=1,10.1,mA,schematic"]]
    expect_failure datasheet.tcl "*row idd_hg is not stated at ss_hot*" $spec $work/out
}

test "datasheet: a missing run folder or plot input fails" {
    set spec [values_file no_band [list $header "irr_band,tt,56.4,dB,schematic" "irr_band,ff_hot,35.5,dB,schematic"]]
    expect_failure datasheet.tcl "*no run folder for band at ff_hot*" $spec $work/out
    file mkdir $spec/band/ff_hot
    expect_failure datasheet.tcl "*band.dat: no such file*" $spec $work/out
}
