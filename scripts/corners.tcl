# Corners of the locked limits

# Repeated here for runs outside signoff; the locked limits file is the reference.
set corners {
    tt      {process tt vdd 1.8  temp 27  res typical cap typical}
    ss_cold {process ss vdd 1.62 temp -40 res high    cap high}
    ss_hot  {process ss vdd 1.62 temp 85  res high    cap high}
    ff_hot  {process ff vdd 1.98 temp 85  res low     cap low}
}

# Model and corner lines for a deck at one corner, as signoff writes them
proc corner_header {corner} {
    global corners env
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner'"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set combined $env(PDK_ROOT)/sky130A/libs.tech/combined
    set c [dict get $corners $corner]
    set process [dict get $c process]
    set res [dict get $c res]
    set cap [dict get $c cap]
    set resfile [expr {$res eq "typical" ? "nom" : $res}]
    set capfile [expr {$cap eq "typical" ? "nom" : $cap}]

    set header [list "* $corner: $process, [dict get $c vdd] V, [dict get $c temp] C, res $res, cap $cap"]
    foreach p {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend header ".param $p"
    }
    foreach f [list continuous/parameters_fet_$process.spice continuous/parameters_res_$resfile.spice \
                   continuous/parameters_cap_$capfile.spice continuous/models_global.spice \
                   continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
                   continuous/models_resistors.spice continuous/models_capacitors.spice \
                   corners/$process.spice corners/$process/specialized_cells.spice \
                   rescap/res_${res}__cap_$cap.spice rescap/res_${res}__cap_${cap}__lin.spice] {
        lappend header ".include $combined/$f"
    }
    lappend header ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]"
    return [join $header \n]
}
