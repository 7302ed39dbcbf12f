# Model parameter fits

namespace eval fit {
    variable pi [expr {acos(-1.0)}]
}

# Complex numbers as {re im}

proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {!($d > 0)} {
        error "division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc fit::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc fit::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc fit::cabs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

proc fit::carg {a} {
    lassign $a ar ai
    return [expr {atan2($ai, $ar)}]
}

# Phasor from amplitude and phase, as measure::tone returns them
proc fit::polar {tone} {
    lassign $tone amplitude phase
    return [list [expr {$amplitude * cos($phase)}] [expr {$amplitude * sin($phase)}]]
}

# Wrap an angle in degrees into (-180, 180]
proc fit::wrap {degrees} {
    set d [expr {fmod($degrees, 360.0)}]
    if {$d > 180} {
        set d [expr {$d - 360}]
    } elseif {$d <= -180} {
        set d [expr {$d + 360}]
    }
    return $d
}

proc fit::Numbers {what values {least 1}} {
    if {[llength $values] < $least} {
        error "$what: need at least $least values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what: '$value' is not a number"
        }
    }
}

# Parallel R, L and C from the admittance of a tank over a band. The susceptance
# is fitted by least squares to wC - 1/(wL), the conductance is read at f.
proc fit::tank {freqs yre yim f} {
    variable pi
    Numbers frequencies $freqs 3
    Numbers conductance $yre 3
    Numbers susceptance $yim 3
    if {[llength $yre] != [llength $freqs] || [llength $yim] != [llength $freqs]} {
        error "tank: frequency and admittance columns differ in length"
    }

    # Normal equations for B = w C - (1/w) (1/L)
    set saa 0.0; set sab 0.0; set sbb 0.0; set sya 0.0; set syb 0.0
    foreach fr $freqs b $yim {
        set w [expr {2 * $pi * $fr}]
        set a1 $w
        set a2 [expr {-1.0 / $w}]
        set saa [expr {$saa + $a1 * $a1}]
        set sab [expr {$sab + $a1 * $a2}]
        set sbb [expr {$sbb + $a2 * $a2}]
        set sya [expr {$sya + $b * $a1}]
        set syb [expr {$syb + $b * $a2}]
    }
    set det [expr {$saa * $sbb - $sab * $sab}]
    if {!(abs($det) > 0)} {
        error "tank: the frequencies do not fix L and C"
    }
    set c [expr {($sya * $sbb - $syb * $sab) / $det}]
    set invl [expr {($saa * $syb - $sab * $sya) / $det}]
    if {!($c > 0) || !($invl > 0)} {
        error "tank: the admittance does not look like a parallel tank (C $c, 1/L $invl)"
    }
    set l [expr {1.0 / $invl}]

    set g [Interpolate $freqs $yre $f]
    if {!($g > 0)} {
        error "tank: conductance $g at $f Hz is not positive"
    }
    return [dict create r [expr {1.0 / $g}] l $l c $c f0 [expr {1.0 / (2 * $pi * sqrt($l * $c))}]]
}

# Frequency of the highest value, from a parabola through it and its two neighbours.
# The highest point must lie inside the sweep, or the peak is not bracketed.
proc fit::peak {freqs values} {
    Numbers frequencies $freqs 3
    Numbers values $values 3
    if {[llength $values] != [llength $freqs]} {
        error "peak: frequency and value columns differ in length"
    }
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        if {!([lindex $freqs $k] > [lindex $freqs $k-1])} {
            error "peak: the frequencies do not rise"
        }
    }
    set best 0
    for {set k 1} {$k < [llength $values]} {incr k} {
        if {[lindex $values $k] > [lindex $values $best]} {
            set best $k
        }
    }
    if {$best == 0 || $best == [llength $values] - 1} {
        error "peak: the highest value lies at the end of the sweep ([lindex $freqs $best] Hz)"
    }
    lassign [lrange $freqs $best-1 $best+1] fa fb fc
    lassign [lrange $values $best-1 $best+1] ga gb gc
    return [expr {$fb - 0.5 * (($fb - $fa) ** 2 * ($gb - $gc) - ($fb - $fc) ** 2 * ($gb - $ga)) /
                  (($fb - $fa) * ($gb - $gc) - ($fb - $fc) * ($gb - $ga))}]
}

proc fit::Interpolate {xs ys x} {
    set n [llength $xs]
    for {set k 0} {$k < $n - 1} {incr k} {
        set xa [lindex $xs $k]
        set xb [lindex $xs $k+1]
        if {($x - $xa) * ($x - $xb) <= 0 && $xa != $xb} {
            set ya [lindex $ys $k]
            set yb [lindex $ys $k+1]
            return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
        }
    }
    error "$x lies outside the swept range [lindex $xs 0] to [lindex $xs end]"
}

# Slope of a swept transfer at x by the chord over x - h to x + h
proc fit::slope {xs ys x h} {
    Numbers sweep $xs 3
    Numbers transfer $ys 3
    if {[llength $xs] != [llength $ys]} {
        error "slope: sweep and transfer differ in length"
    }
    set ya [Interpolate $xs $ys [expr {$x - $h}]]
    set yb [Interpolate $xs $ys [expr {$x + $h}]]
    return [expr {($yb - $ya) / (2.0 * $h)}]
}

# Limiter law out = sat tanh(gain in / sat): gain from the slope at zero, sat
# from the mean of both ends of the sweep
proc fit::limiter {vin vout} {
    set gain [slope $vin $vout 0.0 0.005]
    set sat [expr {0.5 * (abs([lindex $vout 0]) + abs([lindex $vout end]))}]
    if {$gain < 0} {
        error "limiter: the law inverts (slope $gain); sweep the input the other way round"
    }
    if {!($sat > 0) || !($gain > 0)} {
        error "limiter: no limiting law (gain $gain, saturation $sat)"
    }
    return [dict create gain $gain sat $sat]
}

# Transconductor law i = gm vsat tanh(v / vsat): gm from the slope at zero, vsat
# so that the law meets the sweep's mean at +-v
proc fit::transconductor {vin iout v} {
    set gm [slope $vin $iout 0.0 0.01]
    if {!($gm > 0)} {
        error "transconductor: slope $gm at zero; the output current must rise with the input"
    }
    set ip [Interpolate $vin $iout $v]
    set in [Interpolate $vin $iout [expr {-$v}]]
    set ratio [expr {0.5 * ($ip - $in) / ($gm * $v)}]
    return [dict create gm $gm vsat [Vsat $ratio $v]]
}

# Solve tanh(x)/x = ratio with x = v / vsat. A law that does not compress is
# taken as linear, with vsat 100 V.
proc fit::Vsat {ratio v} {
    if {$ratio >= 0.9999} {
        return 100.0
    }
    if {!($ratio > 0.05)} {
        error "transconductor: compression ratio $ratio is out of reach of the law"
    }
    set lo 1e-6
    set hi 30.0
    for {set k 0} {$k < 100} {incr k} {
        set x [expr {0.5 * ($lo + $hi)}]
        if {tanh($x) / $x > $ratio} {
            set lo $x
        } else {
            set hi $x
        }
    }
    return [expr {$v / (0.5 * ($lo + $hi))}]
}

# Fundamental of the model's LO, pi/4 tanh(gain x cos t / sat), for input amplitude x
proc fit::lo_fundamental {gain sat x} {
    variable pi
    set n 512
    set sum 0.0
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {2 * $pi * $k / $n}]
        set sum [expr {$sum + $pi / 4 * tanh($gain * $x * cos($t) / $sat) * cos($t)}]
    }
    return [expr {2.0 * $sum / $n}]
}

# Law value i = gm vsat tanh(v / vsat)
proc fit::law {gm vsat v} {
    return [expr {$gm * $vsat * tanh($v / $vsat)}]
}

# I/Q error left for the model's Q path. The phasors are each channel's output
# current at the LO with the other channel off; expected is what the model's own
# LO path and transconductors give Q over I in magnitude. The model's Q LO leads
# its I LO by 90 degrees.
proc fit::iq_error {phasor_i phasor_q expected} {
    if {!($expected > 0)} {
        error "iq_error: expected ratio $expected must be positive"
    }
    set ratio [cdiv $phasor_q $phasor_i]
    set eps [expr {[cabs $ratio] / $expected - 1.0}]
    set phi [wrap [expr {[carg $ratio] * 180.0 / acos(-1.0) - 90.0}]]
    return [dict create eps $eps phi $phi]
}
