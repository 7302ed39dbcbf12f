# Block runs, parameter fits and runs of the behavioural model

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable pi [expr {acos(-1.0)}]

    # Bench conditions of the locked rows
    variable abb 0.05
    variable flo_nominal 2.44e9
    variable ports {vdd vss en hg iref lop lon bbi_p bbi_n bbq_p bbq_n rf_p rf_n}
    variable probes {core_p core_n tank_p tank_n li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n vb_lo}
}
source [file join $model::here measure.tcl]
source [file join $model::here modelfit.tcl]
source [file join $model::here corners.tcl]
source [file join $model::here review.tcl]

# Run context

# Under signoff, the header, the cells and the run folder come from the environment
proc model::from_signoff {hg} {
    global env
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; run this bench through signoff"
        }
    }
    if {$hg eq ""} {
        if {![info exists env(SIGNOFF_HG)] || $env(SIGNOFF_HG) eq ""} {
            error "SIGNOFF_HG is not set; the row must name the range"
        }
        set hg $env(SIGNOFF_HG)
    }
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
        if {![file readable $path]} {
            error "$path is not readable"
        }
    }
    set netlist [measure::read_text [file join $root build/netlist/upmixer.spice]]
    set top [Top $netlist]
    set dir $env(SIGNOFF_DIR)
    file mkdir $dir
    Write $dir/top.spice $top
    Write $dir/blocks.spice [Schematic [measure::read_text $env(SIGNOFF_NETLIST)] $netlist]
    return [dict create dir $dir corner $env(SIGNOFF_CORNER) hg [Range $hg] \
                header $env(SIGNOFF_HEADER) cells $dir/blocks.spice top $dir/top.spice]
}

# Cells that signoff gives, with every other block below the top level as its schematic.
# A configuration that lists one block leaves the rest schematic, as its decks do.
proc model::Schematic {cells netlist} {
    set given [regexp -all -inline -line {^\.subckt\s+(\S+)} $cells]
    set names [lmap {- name} $given {string tolower $name}]
    set text $cells
    foreach subckt [regexp -all -inline {(?w)^\.subckt .*?^\.ends[^\n]*\n} $netlist] {
        regexp {^\.subckt (\S+)} $subckt -> name
        if {[string tolower $name] ni [concat $names upmixer]} {
            append text "\n" $subckt
        }
    }
    return $text
}

# Outside signoff, the corner's header is written here and the drawn blocks' extractions
# takes the place of its schematic
proc model::standalone {corner hg dir} {
    file mkdir $dir
    set dir [file normalize $dir]
    set netlist [review::netlist extracted]
    set top [Top $netlist]
    set cells [string map [list $top ""] $netlist]
    Write $dir/header.spice [corner_header $corner]
    Write $dir/cells.spice $cells
    Write $dir/top.spice $top
    return [dict create dir $dir corner $corner hg [Range $hg] \
                header $dir/header.spice cells $dir/cells.spice top $dir/top.spice]
}

proc model::Range {hg} {
    if {![string is double -strict $hg] || ($hg != 0 && $hg != 1)} {
        error "range must be 0 or 1, got '$hg'"
    }
    return [expr {int($hg)}]
}

proc model::Write {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Cut the upmixer subcircuit out of a netlist
proc model::Top {netlist} {
    set pattern {(?w)^\.subckt upmixer .*?^\.ends[^\n]*\n}
    if {[regexp -all $pattern $netlist] != 1} {
        error "the netlist does not hold exactly one upmixer subcircuit"
    }
    regexp $pattern $netlist top
    return $top
}

# Variants of the top level for the block runs. Both bring the core's outputs out
# through ports, so that the fixture can measure their current, and bring out the
# LO nets. The static one leaves qgen out, so that the fixture drives the lobufs.
proc model::Variants {top} {
    variable ports
    variable probes
    set head ".subckt upmixer [join $ports]"
    if {[string first $head $top] != 0} {
        error "the upmixer subcircuit's ports are not [join $ports]"
    }
    set core {(?n)^(xcore(?: \S+){8}) tank_p tank_n (vbn_a vbn_b vss iqcore)$}
    if {[regexp -all $core $top] != 1} {
        error "no core instance with outputs on tank_p and tank_n in the upmixer subcircuit"
    }
    regsub $core $top {\1 core_p core_n \2} probe
    set probe [string replace $probe 0 [string length $head]-1 \
                   ".subckt upmixer_probe [join $ports] [join $probes]"]

    set qgen {(?n)^xqgen .*\n}
    if {[regexp -all $qgen $probe] != 1} {
        error "no qgen instance in the upmixer subcircuit"
    }
    regsub $qgen $probe "" static
    set static [string map {".subckt upmixer_probe " ".subckt upmixer_static "} $static]
    return "$probe\n$static"
}

# One fixture of the top level's variant, with its own reference, pins and loads
proc model::Fixture {name variant lo} {
    variable ports
    variable probes
    set p ${name}_
    set nodes [list vdd 0 en hg]
    foreach port [lrange $ports 4 end] {
        lappend nodes $p$port
    }
    foreach probe $probes {
        lappend nodes $p$probe
    }
    set lines [list "* Fixture $name" \
                   "I${p}ref 0 ${p}iref 50u" "R${p}ref ${p}iref 0 1meg" "C${p}ref ${p}iref 0 50f" \
                   "X$name [join $nodes] $variant" \
                   "V${p}sp ${p}core_p ${p}tank_p 0" "V${p}sn ${p}core_n ${p}tank_n 0" \
                   "C${p}lp ${p}rf_p 0 300f" "C${p}ln ${p}rf_n 0 300f" \
                   "R${p}lop ${p}lop_s ${p}lop 50" "R${p}lon ${p}lon_s ${p}lon 50" \
                   "V${p}lop ${p}lop_s 0 $lo" "V${p}lon ${p}lon_s 0 [string map {{0.9 0.3} {0.9 -0.3} {ac 0.5} {ac 0.5 180}} $lo]"]
    return [join $lines \n]
}

# Baseband pins at 1.1 V through 200 ohm per side, with a floating source across
# the pins of each channel for the sweeps
proc model::Baseband {name channel value} {
    set p ${name}_
    set b ${p}bb${channel}
    return [join [list "V${b}cm ${b}_cm 0 1.1" "R${b}p ${b}_cm ${b}_p 200" "R${b}n ${b}_cm ${b}_n 200" \
                      "V${b} ${b}_p ${b}_n $value"] \n]
}

# Both lobuf inputs held 0.3 V apart about vb_lo, by a floating source across two
# equal resistors
proc model::Static {name} {
    set p ${name}_
    set lines {}
    foreach channel {i q} {
        lappend lines "V${p}l$channel ${p}l${channel}_p ${p}l${channel}_n dc 0.3" \
            "R${p}l${channel}p ${p}l${channel}_p ${p}vb_lo 10k" "R${p}l${channel}n ${p}l${channel}_n ${p}vb_lo 10k"
    }
    return [join $lines \n]
}

# Deck lines every run starts with
proc model::Head {ctx title params} {
    set lines [list $title ".include [dict get $ctx header]" ".include [dict get $ctx cells]" \
                   ".include [dict get $ctx dir]/variants.spice"]
    foreach {name value} $params {
        lappend lines ".param $name=$value"
    }
    lappend lines "Vdd vdd 0 {vdd}" "Ven en_s 0 {vdd}" "Ren en_s en 1k" "Vhg hg_s 0 {hg*vdd}" "Rhg hg_s hg 1k"
    return [join $lines \n]
}

# Start-up file of every run: one thread, the kit's compatibility mode
proc model::Spiceinit {dir {osdi ""}} {
    set lines [list "set num_threads=1" "set ng_nomodcheck" "set ngbehavior=hsa" "set numdgt=10"]
    if {$osdi ne ""} {
        lappend lines "osdi $osdi"
    }
    Write $dir/.spiceinit "[join $lines \n]\n"
}

# Run one deck in the run folder; any error voids the run
proc model::Ngspice {ctx deck} {
    set dir [dict get $ctx dir]
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b -o $dir/$log $dir/$deck 2>@1} message]
    set output [expr {[file exists $dir/$log] ? [measure::read_text $dir/$log] : ""}]
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    if {[regexp -line {^\s*(Error|ERROR)\M.*$} $output line]} {
        error "ngspice reported an error in $deck: $line"
    }
}

# Run ngspice from the run folder, so that the start-up file is read
proc model::Run {ctx deck} {
    set here [pwd]
    cd [dict get $ctx dir]
    set status [catch {Ngspice $ctx $deck} message]
    cd $here
    if {$status} {
        error $message
    }
}

# Block runs

# AC runs on two fixtures:
#   l  the LO path, from the LO pins to the lobuf inputs, LO at rest
#   t  the tank, a current across the core's outputs, whose share into the core
#      gives the core's own output admittance. The lobufs are held static, so
#      that the quads sit where a limited LO keeps them for most of its period.
proc model::AcDeck {ctx flo} {
    set lines [list [Head $ctx "upmixer model block runs, AC" [list hg [dict get $ctx hg] flo $flo]]]
    lappend lines [Fixture l upmixer_probe "dc 0.9 ac 0.5"] [Baseband l i "dc 0"] [Baseband l q "dc 0"]
    lappend lines [Fixture t upmixer_static "dc 0.9"] [Baseband t i "dc 0"] [Baseband t q "dc 0"] \
        [Static t] "It_tank t_tank_n t_tank_p dc 0 ac 1"
    lappend lines {.control} {set wr_singlescale} {set wr_vecnames} \
        {op} \
        {let rf_cm = 0.5 * (v(t_rf_p) + v(t_rf_n))} \
        {wrdata blocks_op.dat rf_cm} \
        "ac lin 17 [expr {$flo - 80e6}] [expr {$flo + 80e6}]" \
        {let vpin = v(l_lop) - v(l_lon)} \
        {let hi = (v(l_li_p) - v(l_li_n)) / vpin} \
        {let hq = (v(l_lq_p) - v(l_lq_n)) / vpin} \
        {let yin = ((v(l_lop_s) - v(l_lop)) / 50) / vpin} \
        {let zt = v(t_tank_p) - v(t_tank_n)} \
        {let ycore = -0.5 * (i(Vt_sp) - i(Vt_sn)) / zt} \
        {let asf = (v(t_rf_p) - v(t_rf_n)) / zt} \
        {let f = real(frequency)} \
        {let hi_re = real(hi)} {let hi_im = imag(hi)} {let hq_re = real(hq)} {let hq_im = imag(hq)} \
        {let yin_re = real(yin)} {let yin_im = imag(yin)} \
        {let yt_re = real(1 / zt)} {let yt_im = imag(1 / zt)} \
        {let ycore_re = real(ycore)} {let ycore_im = imag(ycore)} {let asf_mag = mag(asf)} \
        {wrdata blocks_ac.dat f hi_re hi_im hq_re hq_im yin_re yin_im yt_re yt_im ycore_re ycore_im asf_mag} \
        {.endc} {.end}
    return [join $lines \n]
}

# DC and noise runs with both lobufs held static from DC sources: each
# transconductor's law, the lobuf law, and the transconductors' input noise.
# Currents are the differential output current over two, the current that
# the tank sees.
proc model::DcDeck {ctx flo} {
    set lines [list [Head $ctx "upmixer model block runs, DC" [list hg [dict get $ctx hg] flo $flo]]]
    lappend lines [Fixture g upmixer_static "dc 0.9"] [Baseband g i "dc 0 ac 1"] [Baseband g q "dc 0"] \
        [Static g] \
        "Hg_np g_np 0 Vg_sp 0.5" "Hg_nn g_nn 0 Vg_sn 0.5"
    lappend lines {.control} {set wr_singlescale} {set wr_vecnames} \
        {op} \
        {noise v(g_np, g_nn) Vg_bbi dec 10 1e6 1e8} \
        {setplot noise1} \
        {let inoise = inoise_spectrum} \
        {wrdata gm_noise.dat inoise} \
        {dc Vg_bbi -0.3 0.3 0.025} \
        {let vin = v(g_bbi_p) - v(g_bbi_n)} \
        {let iout = 0.5 * (i(Vg_sp) - i(Vg_sn))} \
        {wrdata gm_i.dat vin iout} \
        {dc Vg_bbq -0.3 0.3 0.025} \
        {let vin = v(g_bbq_p) - v(g_bbq_n)} \
        {let iout = 0.5 * (i(Vg_sp) - i(Vg_sn))} \
        {wrdata gm_q.dat vin iout} \
        {dc Vg_li -0.3 0.3 0.01} \
        {let vin = v(g_li_p) - v(g_li_n)} \
        {let vout = v(g_loi_p) - v(g_loi_n)} \
        {wrdata lobuf.dat vin vout} \
        {.endc} {.end}
    return [join $lines \n]
}

# Transient of the whole mixer with the core's current measured, the baseband
# held at rest, then I alone, then Q alone, each at 100 mV differential
proc model::TranDeck {ctx flo} {
    variable abb
    set hg [dict get $ctx hg]
    set lo "dc 0.9 sin(0.9 0.3 {flo} 0 0 90)"
    set high [expr {1.1 + $abb}]
    set low [expr {1.1 - $abb}]
    set lines [list [Head $ctx "upmixer model block runs, transient" [list hg $hg flo $flo]]]
    lappend lines [Fixture a upmixer_probe $lo] \
        "Va_bbip a_bbip_s 0 pwl(0 1.1 60n 1.1 60.2n $high 70n $high 70.2n 1.1)" "Ra_bbip a_bbip_s a_bbi_p 200" \
        "Va_bbin a_bbin_s 0 pwl(0 1.1 60n 1.1 60.2n $low 70n $low 70.2n 1.1)" "Ra_bbin a_bbin_s a_bbi_n 200" \
        "Va_bbqp a_bbqp_s 0 pwl(0 1.1 70n 1.1 70.2n $high)" "Ra_bbqp a_bbqp_s a_bbq_p 200" \
        "Va_bbqn a_bbqn_s 0 pwl(0 1.1 70n 1.1 70.2n $low)" "Ra_bbqn a_bbqn_s a_bbq_n 200"
    lappend lines {.control} {set wr_singlescale} {set wr_vecnames} \
        {save v(a_lop) v(a_lon) v(a_bbi_p) v(a_bbi_n) v(a_bbq_p) v(a_bbq_n) i(Va_sp) i(Va_sn) v(a_tank_p) v(a_tank_n) v(a_rf_p) v(a_rf_n)} \
        {tran 5p 80n 0 6.4p} \
        {let iout = 0.5 * (i(Va_sp) - i(Va_sn))} \
        {let vlo = v(a_lop) - v(a_lon)} \
        {let vi = v(a_bbi_p) - v(a_bbi_n)} \
        {let vq = v(a_bbq_p) - v(a_bbq_n)} \
        {let vtank = v(a_tank_p) - v(a_tank_n)} \
        {let vrf = v(a_rf_p) - v(a_rf_n)} \
        {wrdata tran.dat iout vlo vi vq vtank vrf} \
        {.endc} {.end}
    return [join $lines \n]
}

# Run both decks and read what they wrote
proc model::Blocks {ctx flo} {
    set dir [dict get $ctx dir]
    Write $dir/variants.spice [Variants [measure::read_text [dict get $ctx top]]]
    Spiceinit $dir
    Write $dir/blocks_ac.sp [AcDeck $ctx $flo]
    Run $ctx blocks_ac.sp
    Write $dir/blocks_dc.sp [DcDeck $ctx $flo]
    Run $ctx blocks_dc.sp
    Write $dir/blocks_tran.sp [TranDeck $ctx $flo]
    Run $ctx blocks_tran.sp

    set ac [measure::read_table $dir/blocks_ac.dat {f hi_re hi_im hq_re hq_im yin_re yin_im yt_re yt_im ycore_re ycore_im asf_mag}]
    set op [measure::read_table $dir/blocks_op.dat {rf_cm}]
    return [dict create ac $ac op $op \
                gm_i [measure::read_table $dir/gm_i.dat {vin iout}] \
                gm_q [measure::read_table $dir/gm_q.dat {vin iout}] \
                lobuf [measure::read_table $dir/lobuf.dat {vin vout}] \
                noise [measure::read_table $dir/gm_noise.dat {frequency inoise}] \
                tran [measure::read_table $dir/tran.dat {time iout vlo vi vq vtank vrf}]]
}

# Value of an AC column at one frequency
proc model::AcAt {ac name f} {
    return [fit::Interpolate [measure::column $ac f] [measure::column $ac $name] $f]
}

# A static LO of either polarity serves the sweeps, so take each transfer as rising
proc model::Rising {xs ys} {
    if {[fit::slope $xs $ys 0.0 0.01] < 0} {
        return [lmap y $ys {expr {-$y}}]
    }
    return $ys
}

# Fit every model parameter from the block runs
proc model::Fit {runs flo} {
    variable pi
    set w [expr {2 * $pi * $flo}]
    set ac [dict get $runs ac]

    # LO input and RC-CR
    set yin [list [AcAt $ac yin_re $flo] [AcAt $ac yin_im $flo]]
    set hi [list [AcAt $ac hi_re $flo] [AcAt $ac hi_im $flo]]
    set hq [list [AcAt $ac hq_re $flo] [AcAt $ac hq_im $flo]]
    set g_in [lindex $yin 0]
    set c_in [expr {[lindex $yin 1] / $w}]
    if {!($g_in > 0) || !($c_in > 0)} {
        error "LO input admittance ($g_in S, $c_in F) is not a lossy capacitance"
    }
    set tau [expr {[fit::cabs $hq] / [fit::cabs $hi] / $w}]
    set a_lo [expr {[fit::cabs $hi] * sqrt(1 + ($w * $tau) ** 2)}]

    # Lobuf law
    set lobuf [dict get $runs lobuf]
    set limiter [fit::limiter [measure::column $lobuf vin] [Rising [measure::column $lobuf vin] [measure::column $lobuf vout]]]

    # Transconductors
    foreach channel {i q} {
        set sweep [dict get $runs gm_$channel]
        set vin [measure::column $sweep vin]
        set law($channel) [fit::transconductor $vin [Rising $vin [measure::column $sweep iout]] 0.3]
    }

    # Tank and followers
    set tank [fit::tank [measure::column $ac f] [measure::column $ac yt_re] [measure::column $ac yt_im] $flo]
    set a_sf [AcAt $ac asf_mag $flo]
    set v_out [lindex [measure::column [dict get $runs op] rf_cm] 0]

    # Core current at the LO in each segment: rest, I alone, Q alone
    set tran [dict get $runs tran]
    set times [measure::column $tran time]
    set window [expr {10.0 / $flo}]
    foreach {segment end} {rest 60e-9 i 70e-9 q 80e-9} {
        set t0 [expr {$end - $window}]
        set phasor($segment) [fit::polar [measure::tone $times [measure::column $tran iout] $flo $t0 $end]]
        set lo($segment) [lindex [measure::tone $times [measure::column $tran vlo] $flo $t0 $end] 0]
        set vi($segment) [measure::mean $times [measure::column $tran vi] $t0 $end]
        set vq($segment) [measure::mean $times [measure::column $tran vq] $t0 $end]
        set tank_v($segment) [fit::polar [measure::tone $times [measure::column $tran vtank] $flo $t0 $end]]
    }
    # Add back what the core's own output admittance draws, to get its source current
    set ycore [list [AcAt $ac ycore_re $flo] [AcAt $ac ycore_im $flo]]
    foreach segment {rest i q} {
        set source($segment) [fit::cadd $phasor($segment) [fit::cmul $ycore $tank_v($segment)]]
    }
    set delta_i [fit::csub $source(i) $source(rest)]
    set delta_q [fit::csub $source(q) $source(rest)]

    # The model's own LO drive of each limiter
    set x_i [expr {$lo(i) * $a_lo / sqrt(1 + ($w * $tau) ** 2)}]
    set x_q [expr {$lo(q) * $a_lo * $w * $tau / sqrt(1 + ($w * $tau) ** 2)}]
    set c1_i [fit::lo_fundamental [dict get $limiter gain] [dict get $limiter sat] $x_i]
    set c1_q [fit::lo_fundamental [dict get $limiter gain] [dict get $limiter sat] $x_q]
    set idc_i [fit::law [dict get $law(i) gm] [dict get $law(i) vsat] [expr {$vi(i) - $vi(rest)}]]
    set idc_q [fit::law [dict get $law(q) gm] [dict get $law(q) vsat] [expr {$vq(q) - $vq(rest)}]]

    # Switching efficiency from the I channel, then what Q adds
    set eta [expr {[fit::cabs $delta_i] / (4 / $pi * $c1_i * abs($idc_i))}]
    set error [fit::iq_error $delta_i $delta_q [expr {($c1_q * abs($idc_q)) / ($c1_i * abs($idc_i))}]]

    # Tank voltage that the fitted tank gives for the source current, against the run's
    set w0 [expr {2 * $pi * $flo}]
    set ytank [list [expr {1.0 / [dict get $tank r]}] [expr {$w0 * [dict get $tank c] - 1.0 / ($w0 * [dict get $tank l])}]]
    set tank_check [expr {[fit::cabs [fit::cdiv $delta_i $ytank]] / [fit::cabs [fit::csub $tank_v(i) $tank_v(rest)]]}]

    return [dict create \
                g_in $g_in c_in $c_in a_lo $a_lo tau_lo $tau \
                lim_gain [dict get $limiter gain] lim_sat [dict get $limiter sat] \
                eps [dict get $error eps] phi [dict get $error phi] f_cal $flo \
                gm_i [dict get $law(i) gm] gm_q [dict get $law(q) gm] \
                vsat_i [dict get $law(i) vsat] vsat_q [dict get $law(q) vsat] eta $eta \
                r_t [dict get $tank r] l_t [dict get $tank l] c_t [dict get $tank c] \
                a_sf $a_sf v_out $v_out \
                _f0 [dict get $tank f0] _tank_check $tank_check _c1_i $c1_i _c1_q $c1_q]
}

# Model parameters as the model card, leaving out the fit's own figures
proc model::Card {params} {
    set words [list .model umx upmixer]
    dict for {key value} $params {
        if {[string index $key 0] ne "_"} {
            lappend words "$key=[format %.8g $value]"
        }
    }
    return [join $words]
}

# Model runs

# The ssb bench's conditions around one or more model instances, each with its own
# LO, baseband and loads. Points are lists of {flo fbb abb}.
proc model::ModelDeck {ctx params points stop} {
    set lines [list "upmixer behavioural model" [Card $params] \
                   "Vdd vdd 0 [Vdd $ctx]" "Ven en 0 [Vdd $ctx]" "Vhg hg 0 [expr {[dict get $ctx hg] * [Vdd $ctx]}]"]
    set outputs {}
    set index 0
    foreach point $points {
        lassign $point flo fbb abb
        set p p${index}_
        foreach {side sign phase} {p 0.3 90 n -0.3 90} {
            lappend lines "V${p}lo$side ${p}lo${side}_s 0 dc 0.9 sin(0.9 $sign $flo 0 0 $phase)" \
                "R${p}lo$side ${p}lo${side}_s ${p}lo$side 50"
        }
        foreach {pin sign phase} {bi_p 1 90 bi_n -1 90 bq_p 1 0 bq_n -1 0} {
            lappend lines "V${p}$pin ${p}${pin}_s 0 dc 1.1 sin(1.1 [expr {$sign * $abb}] $fbb 0 0 $phase)" \
                "R${p}$pin ${p}${pin}_s ${p}b$pin 200"
        }
        lappend lines "N$index vdd 0 en hg 0 ${p}lop ${p}lon ${p}bbi_p ${p}bbi_n ${p}bbq_p ${p}bbq_n ${p}rf_p ${p}rf_n umx" \
            "C${p}rfp ${p}rf_p 0 300f" "C${p}rfn ${p}rf_n 0 300f"
        lappend outputs "let vout$index = v(${p}rf_p) - v(${p}rf_n)" "let vin$index = v(${p}bbi_p) - v(${p}bbi_n)"
        incr index
    }
    set saves {}
    set names {}
    for {set k 0} {$k < $index} {incr k} {
        lappend saves "v(p${k}_rf_p)" "v(p${k}_rf_n)" "v(p${k}_bbi_p)" "v(p${k}_bbi_n)"
        lappend names vout$k vin$k
    }
    lappend lines {.control} {set wr_singlescale} {set wr_vecnames} "save [join $saves]" \
        "tran 5p $stop 0 6.4p" {*}$outputs "wrdata model.dat [join $names]" {.endc} {.end}
    return [join $lines \n]
}

proc model::Vdd {ctx} {
    foreach line [split [measure::read_text [dict get $ctx header]] \n] {
        if {[regexp {^\.param vdd=(\S+)$} $line -> vdd]} {
            return $vdd
        }
    }
    error "the header holds no .param vdd"
}

# Compile the model if the build has not
proc model::Osdi {} {
    variable root
    set osdi [file join $root build/model/upmixer.osdi]
    if {![file exists $osdi]} {
        error "no $osdi; run make model"
    }
    return $osdi
}

# Simulate the model at each point and measure it as the ssb bench does. Each
# point's figures are taken over the last stop-less-settle of the record.
proc model::Simulate {ctx params points stop} {
    set dir [dict get $ctx dir]/model
    file mkdir $dir
    set sub [dict replace $ctx dir [file normalize $dir]]
    Spiceinit $dir [Osdi]
    Write $dir/model.sp [ModelDeck $sub $params $points $stop]
    Run $sub model.sp
    return [Measure [measure::read_table $dir/model.dat] $points]
}

# Image rejection and gain of each point, over the last whole baseband periods
# after 15 ns of settling, with columns vout0, vin0, vout1 and so on
proc model::Measure {table points} {
    set times [measure::column $table time]
    set t1 [lindex $times end]
    set results {}
    set index 0
    foreach point $points {
        lassign $point flo fbb abb
        set vout [measure::column $table vout$index]
        set vin [measure::column $table vin$index]
        set periods [expr {int(floor(($t1 - [lindex $times 0] - 15e-9) * $fbb))}]
        if {$periods < 1} {
            error "the record is shorter than one baseband period of $fbb Hz after settling"
        }
        set t0 [expr {$t1 - $periods / $fbb}]
        set wanted [lindex [measure::tone $times $vout [expr {$flo + $fbb}] $t0 $t1] 0]
        set image [lindex [measure::tone $times $vout [expr {$flo - $fbb}] $t0 $t1] 0]
        set input [lindex [measure::tone $times $vin $fbb $t0 $t1] 0]
        lappend results [list $flo $fbb $abb [measure::db $wanted $image] [measure::db $wanted $input]]
        incr index
    }
    return $results
}

# The whole mixer as transistors in the ssb bench's deck
proc model::Transistors {ctx flo fbb} {
    variable root
    set dir [dict get $ctx dir]/ssb
    file mkdir $dir
    set deck [measure::read_text [file join $root benches/ssb.sp]]
    set include ".include build/netlist/upmixer.spice"
    if {[string first $include $deck] < 0} {
        error "benches/ssb.sp does not include build/netlist/upmixer.spice"
    }
    set own [join [list ".include [dict get $ctx header]" ".include [dict get $ctx cells]" \
                       ".include [dict get $ctx top]"] \n]
    set deck [string map [list $include $own "benches/stimulus.spice" [file join $root benches/stimulus.spice]] $deck]
    if {![regsub {\n\.end\s*$} $deck "\n.param hg=[dict get $ctx hg] flo=$flo fbb=$fbb\n.end\n" deck]} {
        error "benches/ssb.sp does not end with .end"
    }
    set sub [dict replace $ctx dir $dir]
    Spiceinit $dir
    Write $dir/ssb.sp $deck
    Run $sub ssb.sp
    set figures [review::figures ssb.tcl --flo $flo --fbb $fbb --dir $dir]
    foreach name {irr_db gain_db} {
        if {![dict exists $figures $name]} {
            error "scripts/ssb.tcl printed no $name"
        }
    }
    return $figures
}

# Folded baseband noise of the transconductors: their input-referred density at
# fbb, taken to the wanted sideband by the conversion gain
proc model::Folded {runs fbb gain_db} {
    set noise [dict get $runs noise]
    set density [fit::Interpolate [measure::column $noise frequency] [measure::column $noise inoise] $fbb]
    if {!($density > 0)} {
        error "the transconductors' input noise at $fbb Hz is $density"
    }
    return [expr {$density * 10 ** ($gain_db / 20.0)}]
}

# Parameters as a file for the datasheet
proc model::Save {ctx params} {
    set lines {}
    dict for {key value} $params {
        lappend lines [format "%-14s %.8g" $key $value]
    }
    Write [dict get $ctx dir]/model.params "[join $lines \n]\n"
}

# Context from signoff's environment, or from --corner, --hg and --dir outside it.
# A fixed range (the band bench's HG) overrides the row's.
proc model::context {arguments fixed} {
    global env
    set options [dict create corner "" hg $fixed dir ""]
    if {[llength $arguments] % 2} {
        error "options come in --name value pairs: $arguments"
    }
    foreach {key value} $arguments {
        if {![regexp {^--(corner|hg|dir)$} $key -> name]} {
            error "unknown option '$key' (known: --corner, --hg, --dir)"
        }
        if {$fixed ne "" && $name eq "hg"} {
            error "this bench runs in one range only"
        }
        dict set options $name $value
    }
    if {[dict get $options dir] eq ""} {
        if {[dict get $options corner] ne ""} {
            error "--corner needs --dir"
        }
        return [from_signoff $fixed]
    }
    foreach name {corner hg} {
        if {[dict get $options $name] eq ""} {
            error "--$name is required outside signoff"
        }
    }
    return [standalone [dict get $options corner] [dict get $options hg] [dict get $options dir]]
}

# The row with the least value in one column
proc model::Worst {rows column} {
    if {![llength $rows]} {
        error "no points to pick the worst of"
    }
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row $column] < [lindex $worst $column]} {
            set worst $row
        }
    }
    return $worst
}

# Rows as a table with a header, in the wrdata layout
proc model::Table {path names rows} {
    set lines [list [join $names]]
    foreach row $rows {
        set words {}
        foreach value $row {
            if {[string is double -strict $value]} {
                set value [format %.8g $value]
            }
            lappend words $value
        }
        lappend lines [join $words]
    }
    Write $path "[join $lines \n]\n"
}
