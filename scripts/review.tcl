# Review run helpers

namespace eval review {
    variable here [file dirname [file normalize [info script]]]

    # Blocks with a layout, extracted in the review runs, and those taken with their
    # fingers merged, as the whole-mixer sign-off takes them
    variable drawn {qgen lobuf iqcore tank outbuf}
    variable reduced {lobuf iqcore outbuf}
}
source [file join $review::here corners.tcl]
source [file join $review::here measure.tcl]

# Read a netlist that make wrote
proc review::Read {path target} {
    if {![file readable $path]} {
        error "no $path; run make $target"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Read the top-level netlist, with every drawn block extracted in place of its schematic
# unless the schematic is asked for
proc review::netlist {{view extracted}} {
    variable drawn
    variable reduced
    set text [Read build/netlist/upmixer.spice netlist]
    if {$view eq "schematic"} {
        return $text
    }
    if {$view ne "extracted"} {
        error "unknown view '$view' (known: extracted, schematic)"
    }
    foreach block $drawn {
        set pattern "(?w)^\\.subckt $block .*?^\\.ends\[^\\n\]*\\n"
        if {[regexp -all $pattern $text] != 1} {
            error "build/netlist/upmixer.spice does not hold one $block subcircuit"
        }
        set path [expr {$block in $reduced ? "build/reduced/$block.spice" : "build/extracted/$block.spice"}]
        set cell [Read $path [expr {$block in $reduced ? "reduced" : "extract"}]]
        if {![regexp $pattern "$cell\n" extracted]} {
            error "$path holds no $block subcircuit"
        }
        regsub $pattern $text [string map {\\ \\\\ & \\&} $extracted] text
    }
    return $text
}

# Run a deck at one corner on a copy of the netlist, and return the run folder
proc review::run {folder netlist deck corner args} {
    variable here
    file mkdir $folder
    set fh [open $folder/upmixer.spice w]
    puts -nonewline $fh $netlist
    close $fh
    set fh [open $deck]
    set text [read $fh]
    close $fh

    # Refuse a deck that would quietly simulate the unmodified netlist
    if {[string first build/netlist/upmixer.spice $text] < 0} {
        error "$deck does not include build/netlist/upmixer.spice"
    }
    set fh [open $folder/[file tail $deck] w]
    puts -nonewline $fh [string map [list build/netlist/upmixer.spice $folder/upmixer.spice] $text]
    close $fh
    if {[catch {exec tclsh $here/runspice.tcl $corner $folder/[file tail $deck] $folder/run {*}$args} message]} {
        error "the run in $folder failed:\n$message"
    }
    return $folder/run
}

# Run a measurement script and return its figures as a dict
proc review::figures {script args} {
    variable here
    set figures {}
    foreach line [split [exec tclsh $here/$script {*}$args] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {![dict size $figures]} {
        error "$script printed no figures"
    }
    return $figures
}

# Replace one pattern in a netlist, failing if it is absent
proc review::substitute {netlist pattern replacement} {
    if {![regexp -line -- $pattern $netlist]} {
        error "no line matches '$pattern' in the netlist"
    }
    regsub -all -line -- $pattern $netlist $replacement netlist
    return $netlist
}

# Take the result file from the command line
proc review::result {arguments} {
    global argv0
    if {[llength $arguments] != 1} {
        puts stderr "usage: [file tail $argv0] RESULT"
        exit 2
    }
    set result [lindex $arguments 0]
    file mkdir [file dirname $result]
    return $result
}

# Inside a job's own process, run the job and leave; otherwise take the result file
proc review::job_or_result {arguments job} {
    if {[lindex $arguments 0] eq "job"} {
        $job {*}[lrange $arguments 1 end]
        exit 0
    }
    return [result $arguments]
}

# Run every job as its own process of the calling script, a fixed number at a time
proc review::jobs {jobs workers name} {
    global argv0
    set pending $jobs
    set running {}
    set results {}
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $workers} {
            set job [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set channel [open "|[list [info nameofexecutable] $argv0 {*}$job] 2>@1" r]
            fconfigure $channel -blocking 1
            dict set running $channel $job
            puts "$name: started $job"
        }
        set channel [lindex [dict keys $running] 0]
        set output [read $channel]
        set job [dict get $running $channel]
        dict unset running $channel
        if {[catch {close $channel} message]} {
            error "job $job failed:\n$output$message"
        }
        dict set results $job $output
        puts "$name: finished $job"
    }
    return $results
}

# The wiring resistance in series with each limiter load, as make readings left it
proc review::load_ohm {} {
    set path build/readings/lobuf_load_ohm
    if {![file readable $path]} {
        error "no $path; run make readings"
    }
    set ohms [string trim [Read $path readings]]
    if {![string is double -strict $ohms] || $ohms < 0} {
        error "$path holds '$ohms', not a resistance"
    }
    return $ohms
}

# Put a resistor in series with each limiter load of lobuf, at its vdd end
proc review::load_series {netlist ohms} {
    set pattern {(?w)^\.subckt lobuf .*?^\.ends[^\n]*\n}
    if {![regexp $pattern $netlist block]} {
        error "the netlist holds no lobuf subcircuit"
    }
    set lines {}
    set count 0
    foreach line [split $block \n] {
        set fields [regexp -all -inline {\S+} $line]
        set model [lsearch -glob $fields *res_high_po*]
        if {[string match -nocase x* [lindex $fields 0]] && $model > 0} {
            set nodes [lrange $fields 1 $model-1]
            set output [lsearch -inline -regexp $nodes {^out_[pn]$}]
            set supply [lsearch -exact $nodes vdd]
            if {$output ne "" && $supply >= 0} {
                lset fields [expr {$supply + 1}] vdd_$output
                lappend lines [join $fields] "Rwire_$output vdd vdd_$output $ohms"
                incr count
                continue
            }
        }
        lappend lines $line
    }
    if {$count != 2} {
        error "found $count limiter loads on out_p and out_n in lobuf, not 2"
    }
    regsub $pattern $netlist [string map {\\ \\\\ & \\&} [join $lines \n]] netlist
    return $netlist
}
