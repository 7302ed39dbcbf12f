#!/usr/bin/env tclsh
# Crossing-corner runs

set here [file dirname [file normalize [info script]]]
source [file join $here review.tcl]

set result [review::result $argv]
set config crossings/upmixer.toml
set corners {ss_cold_typ ff_hot_low ff_rc_high ss_rc_low}
set mixer_benches {ssb compress wake}
set jobs_at_once 4

# Rows that the specification states at the typical corner alone
set typical_rows {function_tt idd_hg idd_lp}

# Plan targets of the block benches: bench, figure, bound with its limit (or a limit for
# each range), and the corner and range where it applies
set targets {
    lopath lo_quad_i_v    {min {0 0.4 1 0.5}}  all
    lopath lo_quad_q_v    {min {0 0.4 1 0.5}}  all
    lopath lo_lim_i_v     {min 0.6}             all
    lopath lo_lim_q_v     {min 0.6}             all
    lopath lo_error_deg   {abs 1.0}             all
    lopath lo_pole_ghz    {min 4.5}             all
    lopath lo_cm_drop_v   {max 0.25}            {ff_rc_high 1}
    bias   vb_lo_settle_ns {max 50}             all
    bias   leg_settle_ns   {max 200}            all
    bias   hg_settle_ns    {max 200}            all
}

# List every run. The mixer benches run every range that their rows name, so that signoff
# judges each row in its own range, and the block benches run each range in turn.
set queue {}
foreach corner $corners {
    foreach bench $mixer_benches {
        lappend queue [list $corner $bench both]
    }
    foreach bench {bias lopath} {
        foreach hg {0 1} {
            lappend queue [list $corner $bench $hg]
        }
    }
}

# Start one run of signoff sim in its own folder
proc start {job} {
    global config running output
    lassign $job corner bench hg
    set folder build/crossings/$corner/${bench}_$hg
    file delete -force $folder
    puts "crossings: $bench at $corner, hg $hg"
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $folder]
    if {$hg ne "both"} {
        lappend command --at hg=$hg
    }
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    set output($job) ""
    fileevent $channel readable [list collect $channel $job]
    incr running
}

# Gather a run's output and start the next one
proc collect {channel job} {
    global running output status queue finished
    append output($job) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($job) [catch {close $channel}]
    incr running -1
    if {[llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    } elseif {$running == 0} {
        set finished 1
    }
}

set running 0
set all $queue
while {$running < $jobs_at_once && [llength $queue]} {
    start [lindex $queue 0]
    set queue [lrange $queue 1 end]
}
vwait finished

# Read the figures of one block bench run
proc block_figures {job} {
    global here
    lassign $job corner bench hg
    set logs [glob -nocomplain build/crossings/$corner/${bench}_$hg/spec/$bench/*/run.log]
    if {[llength $logs] != 1} {
        error "$bench at $corner hg=$hg: expected one run log, found [llength $logs]"
    }
    set figures {}
    foreach line [split [exec tclsh $here/blocklog.tcl --bench $bench --dir [file dirname [lindex $logs 0]]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Hold a figure to its plan target
proc judge {value bound hg} {
    lassign $bound kind limit
    if {[llength $limit] > 1} {
        set limit [dict get $limit $hg]
    }
    switch -- $kind {
        min {return [list "at least $limit" [expr {$value >= $limit}]]}
        max {return [list "at most $limit" [expr {$value <= $limit}]]}
        abs {return [list "within +-$limit" [expr {abs($value) <= $limit}]]}
    }
    error "unknown bound '$kind'"
}

set rows {}
set plan {}
set misses {}
foreach job $all {
    lassign $job corner bench hg
    set where "$corner hg $hg"
    if {$bench in $mixer_benches} {

        # Keep signoff's own figure and row lines
        set kept 0
        foreach line [split $output($job) \n] {
            if {[regexp "^$bench $corner " $line]} {
                lappend rows $line
                incr kept
            } elseif {[regexp {^row (\w+), (met|measured|missed|MISSED|failed|FAILED)?} $line -> row verdict]} {
                if {$row ni $typical_rows} {
                    lappend rows "  $line"

                    # A row without a limit is only measured
                    if {$verdict ni {met measured}} {
                        lappend misses "$where: $line"
                    }
                }
                incr kept
            }
        }
        if {$kept < 2} {
            error "$bench at $where printed no figures and rows:\n$output($job)"
        }
        continue
    }

    # Hold the block bench figures to the plan targets
    if {$status($job)} {
        error "$bench at $where failed:\n$output($job)"
    }
    set figures [block_figures $job]
    foreach {target figure bound applies} $targets {
        if {$target ne $bench} {
            continue
        }
        if {$applies ne "all" && !([lindex $applies 0] eq $corner && [lindex $applies 1] == $hg)} {
            continue
        }
        set value [dict get $figures $figure]
        lassign [judge $value $bound $hg] text met
        lappend plan [format "%-12s %-3s %-7s %-16s %10.4g  %-14s %s" $corner $hg $bench $figure $value $text [expr {$met ? "met" : "MISS"}]]
        if {!$met} {
            lappend misses "$where: $bench $figure [format %.4g $value], $text"
        }
    }
}

# Write the table
set fh [open $result w]
puts $fh "Crossing corners, whole mixer and block benches"
puts $fh "(make crossings: signoff sim $config, scripts/crossings.tcl, scripts/blocklog.tcl)"
puts $fh "The whole mixer and the block benches run with the blocks that signoff/upmixer.toml names,"
puts $fh "so every drawn block is extracted and the bias block and the coil are schematic. Rows that"
puts $fh "the specification states at the typical corner alone are left out. signoff sim words each"
puts $fh "row \"on the schematic\" even with blocks extracted. Block benches are held to the plan targets."
puts $fh ""
puts $fh "Corners (crossings/upmixer.toml):"
puts $fh "  ss_cold_typ  ss, 1.62 V, -40 C, typical res and cap"
puts $fh "  ff_hot_low   ff, 1.62 V, 85 C, res and cap low"
puts $fh "  ff_rc_high   ff, 1.62 V, -40 C, res and cap high"
puts $fh "  ss_rc_low    ss, 1.62 V, 85 C, res and cap low"
puts $fh ""
puts $fh "Whole mixer, figures and rows as signoff sim prints them:"
foreach line $rows {
    puts $fh $line
}
puts $fh ""
puts $fh "Block benches against plan targets:"
puts $fh [format "%-12s %-3s %-7s %-16s %10s  %-14s %s" corner hg bench figure value target result]
foreach line $plan {
    puts $fh $line
}
puts $fh ""
foreach miss $misses {
    puts $fh "MISS $miss"
}
if {![llength $misses]} {
    puts $fh "All rows and targets met."
}
close $fh
puts "crossings: wrote $result with [llength $misses] misses"
