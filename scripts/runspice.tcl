#!/usr/bin/env tclsh
# Plain ngspice run at one corner

source [file join [file dirname [file normalize [info script]]] corners.tcl]

proc usage {} {
    puts stderr "usage: runspice.tcl CORNER DECK RUNDIR ?NAME=VALUE ...?"
    exit 2
}

if {[llength $argv] < 3} usage
lassign $argv corner deck rundir
set overrides [lrange $argv 3 end]
if {![dict exists $corners $corner]} {
    puts stderr "runspice: unknown corner '$corner'"
    exit 2
}
if {![file readable $deck]} {
    puts stderr "runspice: no deck $deck"
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "runspice: PDK_ROOT is not set"
    exit 2
}

set root [pwd]
set c [dict get $corners $corner]
set header [list [corner_header $corner]]

# Put the overrides last, since the last .param of a name wins over the deck's own
set tail [list ".param vdd=[dict get $c vdd]"]
foreach o $overrides {
    lappend tail ".param $o"
}

# Make relative includes absolute, since ngspice runs in the run folder
set fh [open $deck]
set lines [split [read $fh] \n]
close $fh
set body [list [lindex $lines 0]]
set ended 0
foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\s*\.end\s*$} $line]} {
        set body [concat $body $tail]
        set ended 1
    }
    if {[regexp -nocase {^\s*\.(include|inc)\s+"?([^"\s]+)"?} $line -> kind path] && [file pathtype $path] eq "relative"} {
        set line ".include [file join $root $path]"
    }
    lappend body $line
}

if {!$ended} {
    puts stderr "runspice: $deck has no .end line"
    exit 2
}

file mkdir $rundir
set fh [open $rundir/.spiceinit w]
puts $fh "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
close $fh
set fh [open $rundir/run.sp w]
puts $fh [lindex $body 0]
puts $fh [join $header \n]
puts $fh [join [lrange $body 1 end] \n]
close $fh

# Run ngspice and pass its output on
puts "runspice: $deck at $corner in $rundir"
cd $rundir
set status [catch {exec ngspice -b -o run.log run.sp >@stdout 2>@stderr} message]
set fh [open run.log]
set output [read $fh]
close $fh
puts -nonewline $output
if {$status} {
    puts stderr "runspice: ngspice failed: $message"
    exit 1
}
if {[regexp -line {^\s*(Error|ERROR)\M} $output]} {
    puts stderr "runspice: ngspice reported an error"
    exit 1
}
