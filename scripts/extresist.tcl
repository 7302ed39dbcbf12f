# Resistance extraction of one drawn block, for Magic in batch

foreach name {NETRES_GDS NETRES_CELL NETRES_OUT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "extresist: $name is not set"
        quit -noprompt
    }
}
set cell $env(NETRES_CELL)
set gds [file normalize $env(NETRES_GDS)]
set out [file normalize $env(NETRES_OUT)]
file mkdir $out
cd $out

# Read and flatten the block, so that every wire lands in one cell
drc off
gds read $gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat

# Extract with a resistor network on every net, down to the smallest segment
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 0.001
extresist threshold 0
extresist all
ext2spice extresist on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice format ngspice
ext2spice -o ${cell}_res.spice
puts "extresist: wrote [file join $out ${cell}_res.spice]"
quit -noprompt
