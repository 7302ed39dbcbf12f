#!/usr/bin/env tclsh
# Datasheet plots and characteristics

namespace eval datasheet {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable limits signoff/upmixer.limits.toml
    variable config signoff/upmixer.toml
    variable edges doc/results/model_vs_transistors.txt
    variable command "signoff run signoff/upmixer.toml"

    # Rows whose figure does not come from their bench's usual source
    variable row_sources {
        output_noise_folded "estimate from a block run and the whole mixer, every drawn block extracted"
    }

    # Bench conditions of the ssb and wake decks
    variable flo 2.44e9
    variable fbb 10e6
    variable enable 20e-9

    # Grid steps of fBB drawn each side of fLO and 3 fLO in the spectrum
    variable span 6

    variable width 640
    variable height 400
    variable largest 61440
}
source [file join $datasheet::here measure.tcl]

# Configuration files

# Index and character of each character outside strings
proc datasheet::Unquoted {text} {
    set pairs {}
    set quoted 0
    set escaped 0
    set index 0
    foreach char [split $text ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $char eq "\\"} {
            set escaped 1
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted} {
            lappend pairs $index $char
        }
        incr index
    }
    return $pairs
}

# Cut a comment off a line, leaving any # inside a string
proc datasheet::StripComment {line} {
    foreach {index char} [Unquoted $line] {
        if {$char eq "#"} {
            return [string range $line 0 $index-1]
        }
    }
    return $line
}

# Count open brackets outside strings
proc datasheet::Depth {text} {
    set depth 0
    foreach {index char} [Unquoted $text] {
        if {$char in {[ \{}} {
            incr depth
        } elseif {$char in {] \}}} {
            incr depth -1
        }
    }
    return $depth
}

# Parse one TOML value from the start of text and return it with the rest
proc datasheet::TomlValue {text} {
    set text [string trimleft $text]
    switch -- [string index $text 0] {
        "\"" {
            if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
                error "unterminated string"
            }
            return [list [subst -nocommands -novariables $body] $rest]
        }
        "\[" - "\{" {
            set table [expr {[string index $text 0] eq "\{"}]
            set close [expr {$table ? "\}" : "\]"}]
            set items {}
            set text [string trimleft [string range $text 1 end]]
            while {[string index $text 0] ne $close} {
                if {$text eq ""} {
                    error "unclosed [expr {$table ? {inline table} : {array}}]"
                }
                if {$table} {
                    if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text -> key text]} {
                        error "expected key = value in an inline table near '[string range $text 0 20]'"
                    }
                    lappend items $key
                }
                lassign [TomlValue $text] item text
                lappend items $item
                set text [string trimleft $text]
                if {[string index $text 0] eq ","} {
                    set text [string trimleft [string range $text 1 end]]
                } elseif {[string index $text 0] ne $close} {
                    error "expected , or $close near '[string range $text 0 20]'"
                }
            }
            return [list $items [string range $text 1 end]]
        }
        default {
            if {![regexp {^([^\s,\]\}]+)(.*)$} $text -> word rest]} {
                error "no value"
            }
            if {$word ni {true false} && ![string is double -strict $word]} {
                error "unreadable value '$word'"
            }
            return [list $word $rest]
        }
    }
}

# Read the TOML that the sign-off configurations use into a list of sections, each a
# header ("" before the first, "spec" for [[spec]]) and a dict of its keys
proc datasheet::read_toml {path} {
    set lines [split [measure::read_text $path] \n]
    set sections {}
    set header ""
    set keys {}
    set pending ""
    set start 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [StripComment $line]]
        if {$pending eq ""} {
            if {$line eq ""} {
                continue
            }
            if {[regexp {^\[\[?\s*([A-Za-z0-9_.-]+)\s*\]\]?$} $line -> name]} {
                lappend sections [list $header $keys]
                set header $name
                set keys {}
                continue
            }
            set start $number
        }
        append pending " " $line
        if {[Depth $pending] > 0} {
            continue
        }
        if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=(.*)$} $pending -> key text]} {
            error "$path: line $start is not key = value"
        }
        if {[catch {TomlValue $text} result]} {
            error "$path: line $start: $result"
        }
        lassign $result value rest
        if {[string trim $rest] ne ""} {
            error "$path: line $start: stray text '[string trim $rest]' after the value"
        }
        dict set keys $key $value
        set pending ""
    }
    if {$pending ne ""} {
        error "$path: the value at line $start is never closed"
    }
    lappend sections [list $header $keys]
    return $sections
}

# Read the rows, corners and benches of the sign-off
proc datasheet::read_rules {} {
    variable root
    variable limits
    variable config

    # Take the corners in the order of the limits
    set sections [read_toml [file join $root $limits]]
    set corners {}
    foreach section $sections {
        lassign $section header keys
        if {$header eq "corner"} {
            lappend corners [dict get $keys name]
        }
    }
    if {![llength $corners]} {
        error "$limits names no corner"
    }

    # Collect each row's bench, limits and corners, the project's own rows after the locked ones
    set rows [dict create]
    foreach section [concat $sections [read_toml [file join $root $config]]] {
        lassign $section header keys
        if {$header ne "spec"} {
            continue
        }
        set name [dict get $keys name]
        if {![dict exists $keys figure] || ![regexp {^([A-Za-z0-9_]+)\.} [dict get $keys figure] -> bench]} {
            error "$limits: row $name has no BENCH.NAME figure"
        }
        set row [dict create name $name bench $bench corners $corners ranges {} samples 0 stretch false \
                     unit "" about $name min "" max ""]
        if {[dict exists $keys at hg]} {
            dict set row ranges [dict get $keys at hg]
        }
        foreach key {corners samples stretch unit about min max} {
            if {[dict exists $keys $key]} {
                dict set row $key [dict get $keys $key]
            }
        }
        dict set rows $name $row
    }

    # Find the benches and the cells that are simulated from their layout
    set benches [dict create]
    set drawn {}
    foreach section [read_toml [file join $root $config]] {
        lassign $section header keys
        if {$header eq "bench"} {
            dict set benches [dict get $keys name] [expr {[dict exists $keys deck] ? "deck" : "command"}]
        } elseif {$header eq "cell" && [dict exists $keys layout]} {
            lappend drawn [dict get $keys name]
        }
    }
    return [dict create corners $corners rows $rows benches $benches drawn $drawn]
}

# Name the source of a bench's figures
proc datasheet::source_of {rules bench} {
    set benches [dict get $rules benches]
    if {![dict exists $benches $bench]} {
        error "bench $bench is not in the sign-off configuration"
    }
    if {$bench eq "model"} {
        return "Verilog-A model against the whole mixer, [join [dict get $rules drawn] {, }] extracted"
    }
    if {[dict get $benches $bench] eq "command"} {
        return "Verilog-A model"
    }
    set drawn [dict get $rules drawn]
    if {![llength $drawn]} {
        return "whole mixer, schematic"
    }
    return "whole mixer, [join $drawn {, }] extracted"
}

# Values file

# Split one CSV line, quotes allowed
proc datasheet::CsvFields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line $index+1] eq "\""} {
                    append field "\""
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unclosed quote"
    }
    lappend fields $field
    return $fields
}

# Read a where field such as "ss_hot hg=1" or "tt hg=0 sample 4"
proc datasheet::parse_where {text} {
    set words [regexp -all -inline {\S+} $text]
    set corner [lindex $words 0]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $corner]} {
        error "no corner in '$text'"
    }
    set conditions [dict create]
    set sample ""
    for {set index 1} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> name value] && [string is double -strict $value]} {
            dict set conditions $name $value
        } elseif {$word eq "sample" && [string is digit -strict [lindex $words $index+1]]} {
            incr index
            set sample [lindex $words $index]
        } else {
            error "unreadable condition '$word' in '$text'"
        }
    }
    set hg [expr {[dict exists $conditions hg] ? [dict get $conditions hg] : ""}]
    return [dict create corner $corner conditions $conditions hg $hg sample $sample]
}

proc datasheet::read_values {path} {
    if {![file exists $path]} {
        error "$path: no such file (it is left by signoff run signoff/upmixer.toml)"
    }
    set lines [split [string map {\r\n \n} [measure::read_text $path]] \n]
    while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![llength $lines]} {
        error "$path: empty file"
    }

    # Find the columns by name
    set header [lmap name [CsvFields [lindex $lines 0]] {string trim $name}]
    set columns [dict create]
    foreach name {row where value unit netlist} {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path: no column '$name' (the header has: [join $header {, }])"
        }
        dict set columns $name $index
    }

    # Read every line, refusing any that does not parse
    set entries {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {CsvFields $line} fields]} {
            error "$path: line $number: $fields"
        }
        if {[llength $fields] != [llength $header]} {
            error "$path: line $number has [llength $fields] fields, the header has [llength $header]: '$line'"
        }
        set entry [dict create line $number]
        dict for {name index} $columns {
            dict set entry $name [string trim [lindex $fields $index]]
        }
        if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.+-]*$} [dict get $entry row]]} {
            error "$path: line $number: '[dict get $entry row]' is not a row name"
        }
        set value [dict get $entry value]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path: line $number: value '$value' is not a finite number"
        }
        if {[catch {parse_where [dict get $entry where]} conditions]} {
            error "$path: line $number: $conditions"
        }
        lappend entries [dict merge $entry $conditions]
    }
    if {![llength $entries]} {
        error "$path: no values below the header"
    }
    return $entries
}

proc datasheet::entries_of {entries row} {
    set found {}
    foreach entry $entries {
        if {[dict get $entry row] eq $row} {
            lappend found $entry
        }
    }
    return $found
}

# Pick the entry with the least or greatest value, the first of equals
proc datasheet::worst {entries direction} {
    if {$direction ni {least greatest}} {
        error "direction must be least or greatest, got '$direction'"
    }
    if {![llength $entries]} {
        error "no values to choose from"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        set value [dict get $entry value]
        set chosen [dict get $best value]
        if {($direction eq "least" && $value < $chosen) || ($direction eq "greatest" && $value > $chosen)} {
            set best $entry
        }
    }
    return $best
}

proc datasheet::range_name {hg} {
    if {$hg eq ""} {
        return ""
    }
    return [expr {$hg == 1 ? "HG" : $hg == 0 ? "LP" : "hg=$hg"}]
}

proc datasheet::describe {entry} {
    set words [list [dict get $entry corner]]
    set range [range_name [dict get $entry hg]]
    if {$range ne ""} {
        lappend words $range
    }
    if {[dict get $entry sample] ne ""} {
        lappend words "sample [dict get $entry sample]"
    }
    return [join $words " "]
}

# Refuse a value that its row does not state, such as a range that signoff sim --at
# forced on every row
proc datasheet::check_entry {rules entry path} {
    set name [dict get $entry row]
    set where "$path: line [dict get $entry line]"
    if {![dict exists $rules rows $name]} {
        error "$where: row $name is not in the limits"
    }
    set row [dict get $rules rows $name]
    if {[dict get $entry corner] ni [dict get $row corners]} {
        error "$where: row $name is not stated at [dict get $entry corner]"
    }
    set ranges [dict get $row ranges]
    set hg [dict get $entry hg]
    if {[llength $ranges] && ($hg eq "" || ![tcl::mathfunc::max 0 {*}[lmap range $ranges {expr {$range == $hg}}]])} {
        error "$where: row $name is stated at hg=[join $ranges { or }], not at '[dict get $entry where]'"
    }
}

# Run folders

# Find the run folder of a bench at a corner and range. Folders are named after the
# conditions, so hg=1 may appear as _hg_1 or _hg_1.0.
proc datasheet::run_folder {spec bench corner {hg ""}} {
    set base [file join $spec $bench]
    set wanted [expr {$hg eq "" ? $corner : "$corner hg=$hg"}]
    if {![file isdirectory $base]} {
        error "no run folder for $bench at $wanted: $base does not exist"
    }
    foreach folder [lsort [glob -nocomplain -types d -directory $base *]] {
        set name [file tail $folder]
        if {$hg eq ""} {
            if {$name eq $corner} {
                return $folder
            }
        } elseif {[regexp {^(.+)_hg_([0-9.eE+-]+)$} $name -> found level] && $found eq $corner
                  && [string is double -strict $level] && $level == $hg} {
            return $folder
        }
    }
    error "no run folder for $bench at $wanted under $base"
}

# Collect the figures printed as name = value in a run's log
proc datasheet::printed {path} {
    set figures [dict create]
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc datasheet::figure {path name} {
    set figures [printed $path]
    if {![dict exists $figures $name]} {
        error "$path prints no $name"
    }
    return [dict get $figures $name]
}

# Read the band-edge transistor points of one corner, as flo and irr_tr pairs
proc datasheet::edge_points {path corner} {
    set points {}
    set header 0
    foreach line [split [measure::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 3] eq {corner flo_ghz irr_model irr_tr}} {
            set header 1
            continue
        }
        if {!$header || ![llength $words]} {
            continue
        }
        if {[llength $words] != 7 || ![string is double -strict [lindex $words 1]] || ![string is double -strict [lindex $words 3]]} {
            break
        }
        if {[lindex $words 0] eq $corner} {
            lappend points [list [expr {[lindex $words 1] * 1e9}] [lindex $words 3]]
        }
    }
    if {!$header} {
        error "$path: no table with corner, flo_ghz, irr_model and irr_tr"
    }
    return $points
}

# Spectrum

# Measure tones relative to the wanted sideband over the last baseband period. The named
# products come first, and span adds that many fBB steps of grid each side of fLO and 3 fLO.
proc datasheet::spectrum {times values flo fbb {span 0}} {
    set t1 [lindex $times end]
    set t0 [expr {$t1 - 1.0 / $fbb}]
    set named [list \
        "wanted" [expr {$flo + $fbb}] \
        "image" [expr {$flo - $fbb}] \
        "carrier" $flo \
        "counter-IM3" [expr {$flo - 3 * $fbb}] \
        "fLO+3fBB" [expr {$flo + 3 * $fbb}] \
        "3fLO-fBB" [expr {3 * $flo - $fbb}] \
        "3fLO+fBB" [expr {3 * $flo + $fbb}]]
    set reference [lindex [measure::tone $times $values [expr {$flo + $fbb}] $t0 $t1] 0]
    if {!($reference > 0)} {
        error "no wanted sideband at [expr {($flo + $fbb) / 1e9}] GHz"
    }

    set tones {}
    set taken {}
    foreach {name frequency} $named {
        lassign [measure::tone $times $values $frequency $t0 $t1] amplitude
        lappend tones [list $name $frequency [Dbc $amplitude $reference]]
        lappend taken [expr {round($frequency / $fbb)}]
    }

    set grid {}
    foreach centre [list $flo [expr {3 * $flo}]] {
        for {set step -$span} {$step <= $span} {incr step} {
            set frequency [expr {$centre + $step * $fbb}]
            if {[expr {round($frequency / $fbb)}] in $taken} {
                continue
            }
            lassign [measure::tone $times $values $frequency $t0 $t1] amplitude
            lappend grid [list "" $frequency [Dbc $amplitude $reference]]
        }
    }
    return [dict create named $tones grid $grid start $t0 end $t1]
}

# Give dBc with a floor, since a tone that cancels exactly has no logarithm
proc datasheet::Dbc {amplitude reference} {
    return [measure::db [expr {max($amplitude, $reference * 1e-9)}] $reference]
}

# Characteristics

proc datasheet::number {value} {
    if {abs($value) >= 1 || $value == 0} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

# Print an LO frequency as the band is written (2.400 to 2.4835 GHz)
proc datasheet::ghz {frequency} {
    regsub {(\.\d{3})0$} [format %.4f [expr {$frequency / 1e9}]] {\1} text
    return $text
}

proc datasheet::limit_text {row} {
    set min [dict get $row min]
    set max [dict get $row max]
    if {$min ne "" && $max ne ""} {
        set text "$min to $max"
    } elseif {$min ne ""} {
        set text "at least $min"
    } elseif {$max ne ""} {
        set text "at most $max"
    } else {
        return "reported"
    }
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

# Measure the distance inside the limits, negative outside
proc datasheet::margin {row value} {
    set margins {}
    if {[dict get $row min] ne ""} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict get $row max] ne ""} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {![llength $margins]} {
        return 0.0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Fill the min, typical and max cells of one row. The typical value is the one at tt, in each
# range. Sampled rows give the worst sample on the side that its limit bounds.
proc datasheet::characteristic {row entries} {
    set least [worst $entries least]
    set greatest [worst $entries greatest]
    set min [number [dict get $least value]]
    set max [number [dict get $greatest value]]

    # Average the tt values in each range, HG first
    set ranges [dict create]
    foreach entry $entries {
        if {[dict get $entry corner] eq "tt"} {
            dict lappend ranges [dict get $entry hg] [dict get $entry value]
        }
    }
    set sampled [expr {[dict get $row samples] > 0}]
    set typical {}
    foreach hg [lsort -decreasing [dict keys $ranges]] {
        set group [dict get $ranges $hg]
        set text [number [expr {[tcl::mathop::+ {*}$group] / double([llength $group])}]]
        if {[dict size $ranges] > 1} {
            append text " [range_name $hg]"
        }
        lappend typical $text
    }
    if {![llength $typical]} {
        set typical "n/a"
    } elseif {$sampled} {
        set typical "[join $typical {, }] (mean of samples)"
    } else {
        set typical [join $typical {, }]
    }

    # Mark the worst sample
    if {$sampled} {
        set worst [lindex $entries 0]
        foreach entry $entries {
            if {[margin $row [dict get $entry value]] < [margin $row [dict get $worst value]]} {
                set worst $entry
            }
        }
        set note "[number [dict get $worst value]] (worst of [llength $entries] samples, [describe $worst])"
        set min_side [expr {[dict get $row min] ne "" && ([dict get $row max] eq ""
                            || [dict get $worst value] - [dict get $row min] <= [dict get $row max] - [dict get $worst value])}]
        if {$min_side} {
            set min $note
        } else {
            set max $note
        }
    }
    return [list $min $typical $max]
}

# Lay out one row of an RST list-table
proc datasheet::TableRow {cells} {
    set lines [list "   * - [lindex $cells 0]"]
    foreach cell [lrange $cells 1 end] {
        lappend lines "     - $cell"
    }
    return $lines
}

proc datasheet::write_characteristics {path rules entries values_path} {
    variable command
    variable row_sources
    set rows [dict get $rules rows]

    # Keep the order of the values file
    set names {}
    foreach entry $entries {
        set name [dict get $entry row]
        if {$name ni $names} {
            lappend names $name
        }
    }
    set lines [list \
        ".. Generated by make datasheet (scripts/datasheet.tcl) from $values_path." \
        "   It must not be edited by hand. Run make datasheet again instead." \
        "" \
        ".. list-table:: Characteristics" \
        "   :header-rows: 1" \
        "   :widths: 14 30 12 12 12 6 10 14 14" \
        ""]
    lappend lines {*}[TableRow {Row Parameter Min Typ Max Unit Limit Source Run}]
    foreach name $names {
        set row [dict get $rows $name]
        set group [entries_of $entries $name]
        set units [lsort -unique [lmap entry $group {dict get $entry unit}]]
        if {[llength $units] != 1} {
            error "row $name has more than one unit in $values_path: [join $units {, }]"
        }
        lassign [characteristic $row $group] min typical max
        set bench [dict get $row bench]
        if {[dict exists $row_sources $name]} {
            set source [dict get $row_sources $name]
        } else {
            set source [source_of $rules $bench]
        }
        lappend lines {*}[TableRow [list "``$name``" [dict get $row about] $min $typical $max [lindex $units 0] \
                                        [limit_text $row] $source "``$command``, $bench"]]
    }
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
}

# Plots

proc datasheet::write_data {path rows} {
    set fh [open $path w]
    foreach row $rows {
        puts $fh [join $row " "]
    }
    close $fh
    return $path
}

# Write a gnuplot script with the common settings ahead of its own lines
proc datasheet::write_plot {work name lines} {
    variable width
    variable height
    variable out
    set path [file join $work $name.gp]
    set fh [open $path w]
    puts $fh [join [list \
        "set terminal pngcairo size $width,$height font 'DejaVu Sans,9' noenhanced" \
        "set output '[file join $out $name.png]'" \
        "set grid" \
        "set key box opaque" \
        {*}$lines] \n]
    close $fh
    return $path
}

proc datasheet::quote {text} {
    return "\"[string map {\" \\\" \\ \\\\} $text]\""
}

proc datasheet::plot_irr_band {spec work rules entries} {
    variable root
    variable edges
    set band [entries_of $entries irr_band]
    if {![llength $band]} {
        error "the values hold no irr_band row, so there is no band plot"
    }
    set chosen [worst $band least]
    set corner [dict get $chosen corner]
    puts "# irr_band: least at $corner ([number [dict get $chosen value]] dB)"

    # Draw the model over the band, one block per LO frequency
    set palette {#9400d3 #009e73 #56b4e9 #e69f00}
    set folder [run_folder $spec band $corner]
    set table [measure::read_table [file join $folder band.dat] {flo fbb irr_db}]
    set blocks [dict create]
    foreach flo [measure::column $table flo] fbb [measure::column $table fbb] irr [measure::column $table irr_db] {
        dict lappend blocks $flo [list [expr {$fbb / 1e6}] $irr]
    }
    set rows {}
    set plots {}
    set colors {}
    set index 0
    foreach flo [lsort -real [dict keys $blocks]] {
        set color [lindex $palette [expr {$index % [llength $palette]}]]
        dict set colors $flo $color
        lappend rows {*}[lsort -real -index 0 [dict get $blocks $flo]] {} {}
        lappend plots "data index $index with linespoints lw 2 pt 7 ps 0.6 lc rgb '$color' title [quote "model, LO [ghz $flo] GHz"]"
        incr index
    }
    write_data [file join $work irr_band_model.dat] $rows

    # Add the ssb bench's transistor point at that corner (2.44 GHz, 10 MHz)
    set points {}
    foreach name {image_rejection function} {
        foreach entry [entries_of $entries $name] {
            if {[dict get $entry corner] eq $corner && [dict get $entry hg] ne "" && [dict get $entry hg] == 1
                && [dict get $entry sample] eq "" && ![llength $points]} {
                lappend points [list 10 [dict get $entry value]]
            }
        }
    }
    if {[llength $points]} {
        set data [write_data [file join $work irr_band_ssb.dat] $points]
        lappend plots "'$data' using 1:2 with points pt 5 ps 1.5 lc rgb 'black' title 'transistors, ssb at 2.440 GHz'"
    } else {
        puts "# irr_band: no ssb value at $corner in HG, so no transistor point at 10 MHz"
    }

    # Add the band-edge transistor points at 20 MHz, each in the colour of its LO
    set path [file join $root $edges]
    if {[file exists $path]} {
        set first 1
        foreach point [edge_points $path $corner] {
            lassign $point flo irr
            set color black
            dict for {band shade} $colors {
                if {abs($band - $flo) < 1e6} {
                    set color $shade
                }
            }
            set data [write_data [file join $work irr_band_edge_$flo.dat] [list [list 20 $irr]]]
            set title [expr {$first ? "title 'transistors, band edges'" : "notitle"}]
            lappend plots "'$data' using 1:2 with points pt 9 ps 1.8 lc rgb '$color' $title"
            lappend points [list 20 $irr]
            set first 0
        }
        puts "# irr_band: band-edge points from $edges"
    } else {
        puts "# irr_band: no $edges, so no band-edge transistor points"
    }
    set limit [dict get $rules rows irr_band min]
    set highest [tcl::mathfunc::max {*}[measure::column $table irr_db] {*}[lmap point $points {lindex $point 1}]]
    lappend plots "$limit with lines dt 2 lw 2 lc rgb 'red' title 'limit $limit dB'"

    return [write_plot $work irr_band [list \
        "set title 'Image rejection at $corner, HG: model (lines) and transistors (markers)'" \
        "set logscale x" \
        "set xrange \[0.8:25\]" \
        "set xtics (1, 2, 5, 10, 20)" \
        "set xlabel 'Baseband frequency (MHz)'" \
        "set ylabel 'Image rejection (dB)'" \
        "set yrange \[[expr {5 * floor($limit / 5.0) - 5}]:[expr {5 * ceil($highest / 5.0) + 10}]\]" \
        "set key top right" \
        "data = '[file join $work irr_band_model.dat]'" \
        "plot [join $plots ", \\\n     "]"]]
}

proc datasheet::plot_gain_corners {work rules entries} {
    set corners [dict get $rules corners]
    set rows {}
    set index 0
    foreach corner $corners {
        set row [list $index $corner]
        foreach name {gain_hg gain_lp} {
            set found ""
            foreach entry [entries_of $entries $name] {
                if {[dict get $entry corner] eq $corner && [dict get $entry sample] eq ""} {
                    set found [dict get $entry value]
                }
            }
            if {$found eq ""} {
                error "the values hold no $name at $corner, so the gain plot is incomplete"
            }
            lappend row $found
        }
        lappend rows $row
        incr index
    }
    set data [write_data [file join $work gain_corners.dat] $rows]
    set high [dict get $rules rows gain_hg min]
    set low [dict get $rules rows gain_lp min]
    return [write_plot $work gain_corners [list \
        "set title [quote "Conversion gain at each corner ([source_of $rules ssb])"]" \
        "set xrange \[-0.5:[expr {[llength $corners] - 0.5}]\]" \
        "set yrange \[[expr {$low - 6}]:0\]" \
        "set xlabel 'Corner'" \
        "set ylabel 'Conversion gain (dB)'" \
        "set key bottom right" \
        "plot '$data' using (\$1-0.1):3:xtic(2) with points pt 7 ps 1.6 lc rgb '#1f77b4' title 'HG', \\" \
        "     '' using (\$1-0.1):3:(sprintf('%.2f', \$3)) with labels right offset -1,0 notitle, \\" \
        "     '' using (\$1+0.1):4 with points pt 5 ps 1.6 lc rgb '#d62728' title 'LP', \\" \
        "     '' using (\$1+0.1):4:(sprintf('%.2f', \$4)) with labels left offset 1,0 notitle, \\" \
        "     $high with lines dt 2 lw 2 lc rgb '#1f77b4' title 'HG limit $high dB', \\" \
        "     $low with lines dt 2 lw 2 lc rgb '#d62728' title 'LP limit $low dB'"]]
}

proc datasheet::plot_gain_level {spec work rules entries} {
    set palette {#1f77b4 #2ca02c #d62728 #9467bd #ff7f0e #8c564b}
    set band [entries_of $entries irr_band]
    if {![llength $band]} {
        error "the values hold no irr_band row, so there is no level plot"
    }
    set found [lsort -unique [lmap entry $band {dict get $entry corner}]]
    set corners [lmap corner [dict get $rules corners] {expr {$corner in $found ? $corner : [continue]}}]

    set plots {}
    set index 0
    foreach corner $corners {
        set color [lindex $palette [expr {$index % [llength $palette]}]]
        set table [measure::read_table [file join [run_folder $spec band $corner] level.dat] {abb gain_db}]
        set rows [lmap abb [measure::column $table abb] gain [measure::column $table gain_db] {
            list [expr {2000.0 * $abb}] $gain
        }]
        set data [write_data [file join $work gain_level_$corner.dat] $rows]
        lappend plots "'$data' using 1:2 with linespoints lw 2 pt 7 ps 0.6 lc rgb '$color' title 'model, $corner'"

        # Add the compress bench's transistor points where it ran at this corner
        foreach entry [entries_of $entries compression] {
            if {[dict get $entry corner] ne $corner || [dict get $entry sample] ne ""} {
                continue
            }
            set log [file join [run_folder $spec compress $corner [dict get $entry hg]] post.log]
            set points [list [list 30 [figure $log gain_low_db]] [list 150 [figure $log gain_high_db]]]
            set data [write_data [file join $work gain_level_${corner}_compress.dat] $points]
            lappend plots "'$data' using 1:2 with points pt 5 ps 1.4 lc rgb '$color' title 'transistors, $corner'"
            puts "# gain_level: compress points at $corner"
            break
        }
        incr index
    }
    return [write_plot $work gain_level [list \
        "set title 'HG gain against baseband level at 10 MHz: model (lines), transistors (squares)'" \
        "set logscale x" \
        "set xrange \[8:400\]" \
        "set xtics (10, 20, 30, 50, 100, 150, 300)" \
        "set xlabel 'Differential baseband peak (mV)'" \
        "set ylabel 'Conversion gain (dB)'" \
        "set key outside right top font ',8'" \
        "plot [join $plots ", \\\n     "]"]]
}

proc datasheet::plot_spectrum {spec work rules} {
    variable flo
    variable fbb
    variable span
    set source [source_of $rules ssb]
    set path [file join [run_folder $spec ssb tt 1] ssb.dat]
    puts "# spectrum: reading $path"
    set table [measure::read_table $path {time vout}]
    set tones [spectrum [measure::scale $table] [measure::column $table vout] $flo $fbb $span]

    set named [dict get $tones named]
    set grid [dict get $tones grid]
    set lowest [tcl::mathfunc::min {*}[lmap tone $named {lindex $tone 2}]]
    set floor [expr {10.0 * floor(($lowest - 10.0) / 10.0)}]
    set rows {}
    foreach tone $named {
        lassign $tone name frequency level
        lappend rows [list [format %.6f [expr {$frequency / 1e9}]] [format %.3f $level] [quote $name]]
        puts [format "# spectrum: %-12s %.4f GHz %8.2f dBc" $name [expr {$frequency / 1e9}] $level]
    }
    set named_data [write_data [file join $work spectrum_named.dat] $rows]
    set rows [lmap tone $grid {
        lassign $tone - frequency level
        list [format %.6f [expr {$frequency / 1e9}]] [format %.3f [expr {max($level, $floor)}]]
    }]
    set grid_data [write_data [file join $work spectrum_grid.dat] $rows]

    set low [expr {($flo - ($span + 1) * $fbb) / 1e9}]
    set high [expr {($flo + ($span + 1) * $fbb) / 1e9}]
    set panels {}
    set shift [expr {2 * $flo / 1e9}]
    foreach {from to} [list $low $high [expr {$low + $shift}] [expr {$high + $shift}]] origin {0.0 0.5} \
        key {"unset key" "set key top right font ',8'"} {
        lappend panels \
            $key \
            "set origin $origin,0" \
            "set size 0.5,0.93" \
            "set xrange \[$from:$to\]" \
            "set xtics [format %.2f $from],0.04" \
            "plot '$grid_data' using 1:($floor):(0):(\$2-$floor) with vectors nohead lw 2 lc rgb 'gray60' title 'other fBB multiples', \\" \
            "     '$named_data' using 1:($floor):(0):(\$2-$floor) with vectors nohead lw 3 lc rgb '#1f77b4' title 'named products', \\" \
            "     '' using 1:2:3 with labels rotate left offset 0,0.5 font ',8' notitle"
    }
    return [write_plot $work spectrum [list \
        "set multiplot title [quote "Output spectrum at tt, HG, fLO [ghz $flo] GHz, fBB [format %g [expr {$fbb / 1e6}]] MHz ($source)"]" \
        "set yrange \[$floor:30\]" \
        "set xlabel 'Frequency (GHz)'" \
        "set ylabel 'Level (dBc)'" \
        "set format x '%.2f'" \
        {*}$panels \
        "unset multiplot"]]
}

proc datasheet::plot_wake {spec work rules entries} {
    set source [source_of $rules wake]
    variable flo
    variable fbb
    variable enable
    set rows [entries_of $entries wake_up]
    if {![llength $rows]} {
        error "the values hold no wake_up row, so there is no wake-up plot"
    }
    set slowest [worst $rows greatest]
    set where [describe $slowest]
    set path [file join [run_folder $spec wake [dict get $slowest corner] [dict get $slowest hg]] wake.dat]
    puts "# wake: slowest at $where ([number [dict get $slowest value]] ns), reading $path"

    # Find the envelope and settling time as the wake script does
    set table [measure::read_table $path {time vout}]
    set times [measure::scale $table]
    set envelope [measure::envelope $times [measure::column $table vout] [expr {$flo + $fbb}]]
    set end [lindex $times end]
    set final [measure::envelope_mean $envelope [expr {$end - 1.0 / $fbb}] $end]
    set settled [measure::settle $envelope $enable 1 [expr {$end - 1.0 / $fbb}] $end]
    set wake [expr {($settled - $enable) * 1e9}]
    if {abs($wake - [dict get $slowest value]) > 0.5} {
        error [format "the envelope of %s settles in %.2f ns, but the values give %s ns" $path $wake [dict get $slowest value]]
    }

    set data [write_data [file join $work wake.dat] [lmap point $envelope {
        lassign $point t amplitude
        list [format %.4f [expr {$t * 1e9}]] [format %.5f [expr {$amplitude * 1e3}]]
    }]]
    set high [expr {$final * 1e3 * 10 ** (1 / 20.0)}]
    set low [expr {$final * 1e3 * 10 ** (-1 / 20.0)}]
    set edge [expr {$enable * 1e9}]
    set done [expr {$settled * 1e9}]
    return [write_plot $work wake [list \
        "set title [quote "Wake-up at $where: output envelope at fLO+fBB ($source)"]" \
        "set xlabel 'Time (ns)'" \
        "set ylabel 'Output amplitude, differential peak (mV)'" \
        "set xrange \[0:[expr {$end * 1e9}]\]" \
        "set yrange \[0:[expr {1.3 * $high}]\]" \
        "set key bottom right" \
        "set arrow from $edge, graph 0 to $edge, graph 1 nohead dt 2 lw 2 lc rgb 'black'" \
        "set label 'EN' at $edge, graph 0.95 left offset 0.4,0" \
        "set arrow from $done, graph 0 to $done, graph 1 nohead dt 3 lw 2 lc rgb '#2ca02c'" \
        "set label [quote [format {settled, %.1f ns after EN} $wake]] at $done, graph 0.87 left offset 0.5,0" \
        "plot '$data' using 1:2 with lines lw 2 lc rgb '#1f77b4' title 'envelope', \\" \
        "     $high with lines dt 2 lw 1.5 lc rgb 'red' title '1 dB band about the final value', \\" \
        "     $low with lines dt 2 lw 1.5 lc rgb 'red' notitle"]]
}

# Run every script, then check each picture
proc datasheet::draw {scripts out} {
    variable largest
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian: gnuplot-nox)"
    }
    foreach script $scripts {
        set name [file rootname [file tail $script]]
        set png [file join $out $name.png]
        file delete $png
        if {[catch {exec gnuplot $script 2>@1} message]} {
            file delete $png
            error "gnuplot failed on $script:\n$message"
        }
        if {[string trim $message] ne ""} {
            puts "# gnuplot, $name: [string trim $message]"
        }
        if {![file exists $png]} {
            error "gnuplot wrote no $png"
        }
        set size [file size $png]
        if {$size > $largest} {
            error "$png is $size bytes, over $largest"
        }
        puts "# wrote $png ($size bytes)"
    }
}

proc datasheet::main {arguments} {
    variable root
    variable out
    if {[llength $arguments] != 2} {
        error "usage: datasheet.tcl SPEC_FOLDER OUT_FOLDER"
    }
    lassign $arguments spec out
    set values_path [file join $spec values.csv]
    set spec [file normalize $spec]
    set out [file normalize $out]
    set work [file join $root build datasheet]

    # Read everything before drawing anything
    puts "# reading $values_path"
    set rules [read_rules]
    set entries [read_values [file join $spec values.csv]]
    set rows [dict get $rules rows]
    foreach entry $entries {
        check_entry $rules $entry $values_path
    }
    set present [lsort -unique [lmap entry $entries {dict get $entry row}]]
    set absent [lmap name [dict keys $rows] {expr {$name in $present ? [continue] : $name}}]
    if {[llength $absent]} {
        puts "# rows with no values, left out of the table: [join $absent {, }]"
    }

    file mkdir $work $out
    set scripts [list \
        [plot_irr_band $spec $work $rules $entries] \
        [plot_gain_corners $work $rules $entries] \
        [plot_gain_level $spec $work $rules $entries] \
        [plot_spectrum $spec $work $rules] \
        [plot_wake $spec $work $rules $entries]]
    draw $scripts $out

    set table [file join $out characteristics.rst]
    write_characteristics $table $rules $entries $values_path
    puts "# wrote $table"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    measure::run {
        datasheet::main $argv
    }
}
