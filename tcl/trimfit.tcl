# Trim fit of the band-to-bias word: each end band's code for a target KVCO, then offset and slope
# (needs freq.tcl)

namespace eval trimfit {
    # centre KVCO that a trim aims both end bands at, MHz/V, and how near it must come
    variable target 100.0
    variable tolerance 0.02
    # first step of a band, LSB
    variable probe 6
    variable rounds 6
}

proc trimfit::clamp {value low high} {
    expr {min($high, max($low, $value))}
}

# Code at which a band reaches the target, on the secant through two measured codes
proc trimfit::code {code1 kvco1 code2 kvco2 target} {
    if {$code1 == $code2 || $kvco1 == $kvco2} {
        error "trimfit: no KVCO slope between codes $code1 and $code2 ($kvco1, $kvco2 MHz/V)"
    }
    set code [expr {$code1 + ($target - $kvco1) * double($code2 - $code1) / ($kvco2 - $kvco1)}]
    clamp [expr {round($code)}] 0 63
}

# The map's word for codes at band 0 and band 15: slope in eighths of an LSB per band
proc trimfit::word {code0 code15} {
    set slope [clamp [expr {round(8.0 * ($code15 - $code0) / 15)}] -32 31]
    list [clamp $code0 0 63] $slope
}

# A word written as OFFSET/SLOPE, as make trim START=56/-8 gives it
proc trimfit::parse_word {text} {
    if {![regexp {^([0-9]+)/(-?[0-9]+)$} $text -> offset slope]
            || [scan $offset %d offset] != 1 || [scan $slope %d slope] != 1
            || $offset > 63 || $slope < -32 || $slope > 31} {
        error "trimfit: word '$text' is not OFFSET/SLOPE with an offset of 0 to 63 and a slope of -32 to 31"
    }
    list $offset $slope
}

# Centre KVCO of each band, MHz/V, from runs at 0.45 and 0.65 V. Each band needs both.
proc trimfit::kvco {measured} {
    set points [dict create]
    foreach run $measured {
        dict set points [dict get $run band] [dict get $run vtune] [dict get $run f_hz]
    }
    set result [dict create]
    dict for {band byVtune} $points {
        foreach vtune {0.45 0.65} {
            if {![dict exists $byVtune $vtune]} {
                error "trimfit: band $band has no run at $vtune V"
            }
        }
        dict set result $band [freq::kvco [dict get $byVtune 0.45] 0.45 [dict get $byVtune 0.65] 0.65]
    }
    return $result
}

# Search for the word that puts the centre KVCO of bands 0 and 15 on the target.
# measure is a command prefix called with an offset and a slope. It returns, for bands 0 and
# 15, the code that the map gave and the KVCO measured there, as {0 {code kvco} 15 {code kvco}}.
# Each band moves on its own branch of KVCO against code (see NextCode), and the word is formed
# from the two codes. One code moves KVCO by several percent, so the search also ends when it
# comes back to a word it has measured. The result is the best word measured (the least worst
# error of the two bands), whether it is within the tolerance, the rounds taken, every point,
# and why the search stopped short when it did. -gain gives each end band's rise of KVCO per
# code near the target (a dict of band and MHz/V), which sizes a band's first step; without it
# the first step is the probe.
proc trimfit::search {measure offset slope target args} {
    set options [dict create -tolerance 0.02 -rounds 6 -probe 6 -gain {}]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "trimfit: unknown option $option"
        }
        dict set options $option $value
    }
    set tolerance [dict get $options -tolerance]
    set rounds [dict get $options -rounds]
    set probe [dict get $options -probe]
    set gains [dict get $options -gain]

    set points [dict create 0 {} 15 {}]
    set words [dict create]
    set round 0
    set reason ""
    while 1 {
        set measured [{*}$measure $offset $slope]
        set worst 0.0
        foreach band {0 15} {
            lassign [dict get $measured $band] code kvco
            dict lappend points $band [list $code $kvco]
            set worst [expr {max($worst, [Error $kvco $target])}]
        }
        dict set words [list $offset $slope] [list $worst $measured]
        if {$worst <= $tolerance} {
            break
        }
        if {$round >= $rounds} {
            set reason "no word within [expr {100.0 * $tolerance}]% of $target MHz/V after $rounds rounds"
            break
        }
        incr round

        # next code for each end band
        set next [dict create]
        set notes {}
        foreach band {0 15} {
            set gain [expr {[dict exists $gains $band] ? [dict get $gains $band] : 0}]
            set step [NextCode [dict get $points $band] $target $probe $tolerance $gain]
            dict set next $band [dict get $step code]
            if {[dict get $step note] ne ""} {
                lappend notes "band $band [dict get $step note]"
            }
        }
        lassign [word [dict get $next 0] [dict get $next 15]] offset slope
        if {[dict exists $words [list $offset $slope]]} {
            set reason "the search came back to word $offset/$slope"
            if {[llength $notes]} {
                append reason ": [join $notes {; }]"
            } else {
                append reason " (codes [dict get $next 0] and [dict get $next 15] asked for)"
            }
            break
        }
    }

    # best word measured
    set best {}
    dict for {word entry} $words {
        if {$best eq "" || [lindex $entry 0] < [lindex [dict get $words $best] 0]} {
            set best $word
        }
    }
    lassign [dict get $words $best] worst measured
    lassign $best offset slope
    dict create offset $offset slope $slope measured $measured worst $worst \
        within [expr {$worst <= $tolerance}] rounds $round points $points reason $reason
}

# Relative error of a KVCO, infinite where it is not positive
proc trimfit::Error {kvco target} {
    expr {$kvco > 0 ? abs($kvco / $target - 1) : Inf}
}

# The next code for one band, as {code CODE note NOTE}. The note says why a band has no code
# left to try, and is empty otherwise.
#
# KVCO rises with code from the varactor's depletion branch (KVCO not positive) through the
# target to a peak, and falls beyond it. A point is past the peak when a lower code read a higher,
# positive KVCO. Depletion points and rising points under the target bound the code from below,
# rising points at or over the target and points past the peak bound it from above. The next code
# lies between the two bounds, and only a rising bound may be asked for again. Only rising points
# enter a secant:
# - rising points on both sides of the target: the secant between the nearest two
# - a depletion point or a point past the peak as the near bound on one side, with rising
#   points only on the other side: halfway between the bounds
# - two rising points on one side: the secant through the two nearest the target, at most
#   twice the probe beyond the nearer one, because the curve bends over towards the peak and
#   turns over towards depletion
# - one rising point: up when its KVCO is under the target and down when over it, by the
#   error over the band's gain (rounded, at least one code and at most the probe), or by the
#   probe where no gain is given
# - depletion points only: the probe, up from the highest
# A rising point within the tolerance keeps its code. A code measured twice counts once, with
# its latest KVCO.
proc trimfit::NextCode {points target probe tolerance {gain 0}} {
    set byCode [dict create]
    foreach point $points {
        dict set byCode {*}$point
    }

    # branches
    set depleted {}
    set rising {}
    set falling {}
    set highest ""
    foreach code [lsort -integer [dict keys $byCode]] {
        set kvco [dict get $byCode $code]
        if {$highest ne "" && $kvco < $highest} {
            lappend falling $code
        } elseif {$kvco > 0} {
            lappend rising $code
            set highest $kvco
        } else {
            lappend depleted $code
        }
    }
    set below {}
    set above {}
    foreach code $rising {
        if {[dict get $byCode $code] < $target} {
            lappend below $code
        } else {
            lappend above $code
        }
    }

    # a rising point within the tolerance
    set nearest ""
    foreach code $rising {
        set error [Error [dict get $byCode $code] $target]
        if {$error <= $tolerance && ($nearest eq "" || $error < [Error [dict get $byCode $nearest] $target])} {
            set nearest $code
        }
    }
    if {$nearest ne ""} {
        return [dict create code $nearest note ""]
    }

    # bounds, exclusive
    set low [tcl::mathfunc::max -1 {*}$depleted {*}$below]
    set high [tcl::mathfunc::min 64 {*}$falling {*}$above]
    if {$high - $low <= 1} {
        return [Closed $byCode $low $high $falling $target]
    }

    if {[llength $below] && [llength $above]} {
        set code [Secant $byCode [lindex $below end] [lindex $above 0] $target]
    } elseif {([llength $above] && $low in $depleted) || ([llength $below] && $high in $falling)} {
        set code [expr {($low + $high) / 2}]
    } elseif {[llength $below] >= 2 || [llength $above] >= 2} {
        if {[llength $below]} {
            lassign [lrange $below end-1 end] far near
        } else {
            lassign [lrange $above 0 1] near far
        }
        if {[dict get $byCode $near] == [dict get $byCode $far]} {
            set code [Step $near [dict get $byCode $near] $target $probe]
        } else {
            set code [clamp [Secant $byCode $near $far $target] \
                          [expr {$near - 2 * $probe}] [expr {$near + 2 * $probe}]]
        }
    } elseif {[llength $rising]} {
        set kvco [dict get $byCode $rising]
        set size $probe
        if {$gain > 0} {
            set size [clamp [expr {round(abs($target - $kvco) / $gain)}] 1 $probe]
        }
        set code [Step $rising $kvco $target $size]
    } else {
        set code [expr {[lindex $depleted end] + $probe}]
    }

    # A rising bound may be asked for again, which ends the search when neither band moves.
    set first [expr {$low in $rising ? $low : $low + 1}]
    set last [expr {$high in $rising ? $high : $high - 1}]
    dict create code [clamp $code $first $last] note ""
}

proc trimfit::Secant {byCode code1 code2 target} {
    code $code1 [dict get $byCode $code1] $code2 [dict get $byCode $code2] $target
}

proc trimfit::Step {code kvco target size} {
    expr {$kvco < $target ? $code + $size : $code - $size}
}

# A band whose bounds leave no code between them: the measured bound nearest the target, and
# what stopped the band
proc trimfit::Closed {byCode low high falling target} {
    set ends {}
    foreach code [list $low $high] {
        if {[dict exists $byCode $code]} {
            lappend ends $code
        }
    }
    set best [lindex $ends 0]
    foreach code $ends {
        if {[Error [dict get $byCode $code] $target] < [Error [dict get $byCode $best] $target]} {
            set best $code
        }
    }

    if {$high > 63 && [dict get $byCode $low] <= 0} {
        set note "has no positive KVCO up to [Describe $byCode $low]"
    } elseif {$high > 63} {
        set note "stays under the target up to [Describe $byCode $low]"
    } elseif {$low < 0} {
        set note "stays over the target down to [Describe $byCode $high]"
    } elseif {$high in $falling} {
        set note "peaks under the target, at [Describe $byCode $low] with [Describe $byCode $high] past the peak"
    } else {
        set note "has no code between [Describe $byCode $low] and [Describe $byCode $high]"
    }
    dict create code $best note $note
}

proc trimfit::Describe {byCode code} {
    format "code %d (%.1f MHz/V)" $code [dict get $byCode $code]
}
