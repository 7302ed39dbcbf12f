# Waveform measurements

namespace eval measure {
    # One decimal number as ngspice writes it. A bare integer with a leading zero
    # is refused because Tcl 8.6 would read it as octal.
    variable number {[-+]?(?:(?:[0-9]+\.[0-9]*|\.[0-9]+|[0-9]+(?=[eE]))(?:[eE][-+]?[0-9]+)?|0|[1-9][0-9]*)}

    variable pi [expr {acos(-1.0)}]
}

# Read a whole text file
proc measure::read_text {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Tables

proc measure::read_table {path {names {}}} {
    variable number

    # Read the whole file
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path]} {
        error "$path: not a file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot read: $channel"
    }
    set text [read $channel]
    close $channel
    set lines [split $text \n]

    # Trim blank lines around the table
    set first 0
    set last [expr {[llength $lines] - 1}]
    while {$first <= $last && [string trim [lindex $lines $first]] eq ""} {
        incr first
    }
    while {$last >= $first && [string trim [lindex $lines $last]] eq ""} {
        incr last -1
    }
    if {$first > $last} {
        error "$path: empty file"
    }

    # Check the header
    set header [regexp -all -inline {\S+} [lindex $lines $first]]
    foreach name $header {
        if {[regexp "^$number\$" $name]} {
            error "$path: no header row (line [expr {$first + 1}] holds numbers)"
        }
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        error "$path: a column name appears twice in the header"
    }
    set count [llength $header]
    if {$names eq ""} {
        set names $header
    }
    foreach name $names {
        if {$name ni $header} {
            error "$path: no column '$name' (the file has: [join $header {, }])"
        }
    }

    # Check the rows
    set rows [lrange $lines $first+1 $last]
    if {[llength $rows] == 0} {
        error "$path: no data rows below the header"
    }
    set body [join $rows \n]
    if {[regexp {[^-+.0-9eE\s]} $body] || [regexp {(?:^|\s)[-+]?0[0-9]+(?:\s|$)} $body]} {
        FindBadField $path $first $rows
    }
    set line [expr {$first + 1}]
    foreach row $rows {
        incr line
        if {[llength $row] != $count} {
            error "$path: line $line has [llength $row] fields, the header has $count"
        }
        if {[catch {tcl::mathop::+ {*}$row}]} {
            FindBadField $path $first [list $row] [expr {$line - $first - 2}]
        }
    }

    # Pick the columns
    set columns [dict create]
    set wanted [list [lindex $header 0]]
    foreach name $names {
        if {$name ni $wanted} {
            lappend wanted $name
        }
    }
    foreach name $wanted {
        set index [lsearch -exact $header $name]
        dict set columns $name [lmap row $rows {lindex $row $index}]
    }

    # Check that the scale never decreases
    set scale [lindex $header 0]
    set previous -Inf
    set line [expr {$first + 1}]
    foreach value [dict get $columns $scale] {
        incr line
        if {$value < $previous} {
            error "$path: $scale decreases at line $line ($previous to $value)"
        }
        set previous $value
    }

    return [dict create file $path names $header scale $scale columns $columns]
}

# Name the first field that is not a plain decimal number
proc measure::FindBadField {path first rows {offset 0}} {
    variable number
    set line [expr {$first + 1 + $offset}]
    foreach row $rows {
        incr line
        set position 0
        foreach field [regexp -all -inline {\S+} $row] {
            incr position
            if {![regexp "^$number\$" $field]} {
                error "$path: line $line field $position '$field' is not a number"
            }
        }
    }
    error "$path: a field is not a number"
}

proc measure::column {table name} {
    set columns [dict get $table columns]
    if {![dict exists $columns $name]} {
        error "[dict get $table file]: no column '$name'"
    }
    return [dict get $columns $name]
}

proc measure::scale {table} {
    return [dict get $table columns [dict get $table scale]]
}

proc measure::matching {table pattern} {
    set found [lsearch -all -inline -glob [dict keys [dict get $table columns]] $pattern]
    if {[llength $found] == 0} {
        error "[dict get $table file]: no column matches '$pattern'"
    }
    return $found
}

# Windows and integrals

# Cut [t0, t1] out of a record, adding interpolated points at both edges
proc measure::Window {times values t0 t1} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "scale and column differ in length ($count and [llength $values])"
    }
    if {$count < 2} {
        error "the record has fewer than two points"
    }
    if {!($t0 < $t1)} {
        error "empty window \[$t0, $t1\]"
    }
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$t0 < $start || $t1 > $end} {
        error "the record \[$start, $end\] does not cover the window \[$t0, $t1\]"
    }

    set first [lsearch -sorted -increasing -real -bisect $times $t0]
    set last [lsearch -sorted -increasing -real -bisect $times $t1]
    set windowTimes [list $t0]
    set windowValues [list [Between $times $values $first $t0]]
    lappend windowTimes {*}[lrange $times $first+1 $last]
    lappend windowValues {*}[lrange $values $first+1 $last]
    if {[lindex $times $last] < $t1} {
        lappend windowTimes $t1
        lappend windowValues [Between $times $values $last $t1]
    }
    return [list $windowTimes $windowValues]
}

# Interpolate between point index and the next one
proc measure::Between {times values index t} {
    set ta [lindex $times $index]
    set va [lindex $values $index]
    if {$t == $ta || $index + 1 >= [llength $times]} {
        return [expr {double($va)}]
    }
    set tb [lindex $times $index+1]
    set vb [lindex $values $index+1]
    if {$tb == $ta} {
        return [expr {double($vb)}]
    }
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# Integrate v(t) exp(-j w t) by trapezoids over points already cut to a window
proc measure::Fourier {times values omega} {
    set tp [lindex $times 0]
    set phase [expr {$omega * $tp}]
    set vp [lindex $values 0]
    set cp [expr {$vp * cos($phase)}]
    set sp [expr {$vp * sin($phase)}]
    set real 0.0
    set imag 0.0
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set phase [expr {$omega * $t}]
        set c [expr {$v * cos($phase)}]
        set s [expr {$v * sin($phase)}]
        set half [expr {0.5 * ($t - $tp)}]
        set real [expr {$real + $half * ($c + $cp)}]
        set imag [expr {$imag - $half * ($s + $sp)}]
        set tp $t
        set cp $c
        set sp $s
    }
    return [list $real $imag]
}

proc measure::tone {times values frequency t0 t1} {
    variable pi
    if {!($frequency >= 0)} {
        error "negative frequency $frequency"
    }
    lassign [Window $times $values $t0 $t1] windowTimes windowValues
    lassign [Fourier $windowTimes $windowValues [expr {2.0 * $pi * $frequency}]] real imag

    # The DC term has no negative-frequency twin, so it takes 1/T, not 2/T
    set scale [expr {$frequency == 0 ? 1.0 : 2.0}]
    set real [expr {$scale * $real / ($t1 - $t0)}]
    set imag [expr {$scale * $imag / ($t1 - $t0)}]
    return [list [expr {hypot($real, $imag)}] [expr {atan2($imag, $real)}]]
}

proc measure::mean {times values t0 t1} {
    lassign [Window $times $values $t0 $t1] windowTimes windowValues
    set tp [lindex $windowTimes 0]
    set vp [lindex $windowValues 0]
    set sum 0.0
    foreach t [lrange $windowTimes 1 end] v [lrange $windowValues 1 end] {
        set sum [expr {$sum + 0.5 * ($t - $tp) * ($v + $vp)}]
        set tp $t
        set vp $v
    }
    return [expr {$sum / ($t1 - $t0)}]
}

proc measure::least {table names t0 t1} {
    set times [scale $table]
    set best ""
    foreach name $names {
        lassign [Window $times [column $table $name] $t0 $t1] -> values
        set value [tcl::mathfunc::min {*}$values]
        if {$best eq "" || $value < [lindex $best 0]} {
            set best [list $value $name]
        }
    }
    if {$best eq ""} {
        error "no columns to search"
    }
    return $best
}

proc measure::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] == 0} {
        error "scale and column differ in length or are empty"
    }
    set low [lindex $xs 0]
    set high [lindex $xs end]
    if {$x < $low || $x > $high} {
        error "$x lies outside the swept range \[$low, $high\]"
    }
    set index [lsearch -sorted -increasing -real -bisect $xs $x]
    return [Between $xs $ys $index $x]
}

# Envelope and settling

proc measure::envelope {times values frequency} {
    variable pi
    if {!($frequency > 0)} {
        error "envelope frequency must be positive, got $frequency"
    }
    set period [expr {1.0 / $frequency}]
    set omega [expr {2.0 * $pi * $frequency}]
    set start [lindex $times 0]
    set end [lindex $times end]
    set result {}

    # Step whole periods from the start of the record, computing each edge
    # afresh so that rounding does not accumulate over thousands of windows
    for {set k 1} {1} {incr k} {
        set t1 [expr {$start + $k * $period}]
        if {$t1 > $end} {
            break
        }
        set t0 [expr {$start + ($k - 1) * $period}]
        lassign [Window $times $values $t0 $t1] windowTimes windowValues
        lassign [Fourier $windowTimes $windowValues $omega] real imag
        lappend result [list $t1 [expr {2.0 * hypot($real, $imag) / ($t1 - $t0)}]]
    }
    if {[llength $result] == 0} {
        error "the record is shorter than one period of $frequency Hz"
    }
    return $result
}

proc measure::envelope_mean {envelope t0 t1} {
    set sum 0.0
    set count 0
    foreach point $envelope {
        lassign $point t amplitude
        if {$t >= $t0 && $t <= $t1} {
            set sum [expr {$sum + $amplitude}]
            incr count
        }
    }
    if {$count == 0} {
        error "no envelope point lies in \[$t0, $t1\]"
    }
    return [expr {$sum / $count}]
}

proc measure::settle {envelope event tolerance final_start final_end {floor 1e-3}} {
    set final [envelope_mean $envelope $final_start $final_end]
    if {$final < $floor} {
        error "final amplitude [format %.3g $final] V is below [format %.3g $floor] V: no output"
    }
    if {$event >= $final_start} {
        error "the event at $event s is not before the final window at $final_start s"
    }
    set low [expr {$final * 10.0 ** (-$tolerance / 20.0)}]
    set high [expr {$final * 10.0 ** ($tolerance / 20.0)}]

    # Refuse an event that left the output where it was, since a wake bench
    # whose EN never switched the mixer would otherwise read zero
    set before {}
    foreach point $envelope {
        if {[lindex $point 0] > $event} {
            break
        }
        set before [lindex $point 1]
    }
    if {$before eq ""} {
        error "the envelope has no point before the event at $event s"
    }
    if {$before >= $low && $before <= $high} {
        error "the output was already within the band before the event at $event s"
    }

    # Find the last point outside the band after the event
    set outside -1
    set points {}
    foreach point $envelope {
        lassign $point t amplitude
        if {$t <= $event} {
            continue
        }
        lappend points $point
        if {$amplitude < $low || $amplitude > $high} {
            set outside [expr {[llength $points] - 1}]
        }
    }
    if {$outside < 0} {
        return $event
    }
    if {$outside == [llength $points] - 1} {
        return [lindex $points end 0]
    }

    # Interpolate to the band edge it crossed last
    lassign [lindex $points $outside] ta aa
    lassign [lindex $points $outside+1] tb ab
    set edge [expr {$aa < $low ? $low : $high}]
    return [expr {$ta + ($tb - $ta) * ($edge - $aa) / ($ab - $aa)}]
}

# Units

proc measure::db {amplitude {reference 1.0}} {
    if {!($amplitude > 0) || !($reference > 0)} {
        error "cannot take dB of $amplitude over $reference: both must be positive"
    }
    return [expr {20.0 * log10(double($amplitude) / $reference)}]
}

# Command line

# Parse --name value pairs. Every option needs a default except those in required.
proc measure::options {arguments required defaults} {
    global env
    set known [concat $required [dict keys $defaults] dir]
    set options $defaults
    if {[info exists env(SIGNOFF_DIR)]} {
        dict set options dir $env(SIGNOFF_DIR)
    }
    if {[llength $arguments] % 2} {
        error "options come in --name value pairs: $arguments"
    }
    set given {}
    foreach {key value} $arguments {
        if {![regexp {^--([a-z_]+)$} $key -> name] || $name ni $known} {
            error "unknown option '$key' (known: --[join $known {, --}])"
        }
        if {$name in $given} {
            error "option --$name given twice"
        }
        lappend given $name
        dict set options $name $value
    }
    foreach name $required {
        if {$name ni $given} {
            error "option --$name is required"
        }
    }
    if {![dict exists $options dir]} {
        error "no run folder: set SIGNOFF_DIR or pass --dir"
    }
    return $options
}

proc measure::positive {options name} {
    set value [real $options $name]
    if {!($value > 0)} {
        error "--$name must be positive, got '$value'"
    }
    return $value
}

proc measure::real {options name} {
    variable number
    set value [dict get $options $name]
    if {![regexp "^$number\$" $value]} {
        error "--$name must be a number, got '$value'"
    }
    return [expr {double($value)}]
}

proc measure::count {options name} {
    set value [dict get $options $name]
    if {![string is integer -strict $value] || $value < 1} {
        error "--$name must be a whole number of at least 1, got '$value'"
    }
    return [expr {int($value)}]
}

proc measure::path {options name} {
    return [file join [dict get $options dir] [dict get $options $name]]
}

# Print figures only once all of them are known
proc measure::report {figures} {
    foreach {name value} $figures {
        if {![string is double -strict $value] || abs($value) > 1e300} {
            error "figure $name is not a finite number ($value)"
        }
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Run a script's main body, turning any error into a message and exit 1
proc measure::run {body} {
    global argv0
    set script [file rootname [file tail $argv0]]
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
    exit 0
}
