# Review run helpers

namespace eval review {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $review::here corners.tcl]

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

# Read the top-level netlist, with the extracted core in place of the core's schematic
# unless the schematic core is asked for
proc review::netlist {{core extracted}} {
    set text [Read build/netlist/upmixer.spice netlist]
    if {$core eq "schematic"} {
        return $text
    }
    if {$core ne "extracted"} {
        error "unknown core view '$core' (known: extracted, schematic)"
    }
    set core [Read build/extracted/iqcore.spice extract]
    set pattern {(?w)^\.subckt iqcore .*?^\.ends[^\n]*\n}
    if {[regexp -all $pattern $text] != 1} {
        error "build/netlist/upmixer.spice does not hold one iqcore subcircuit"
    }
    if {![regexp $pattern "$core\n" extracted]} {
        error "build/extracted/iqcore.spice holds no iqcore subcircuit"
    }
    regsub $pattern $text [string map {\\ \\\\ & \\&} $extracted] text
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
