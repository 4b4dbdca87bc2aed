# Trim fit of the band-to-bias word: each end band's code for a target KVCO, then offset and slope
# (needs freq.tcl)

namespace eval trimfit {
    # centre KVCO that a trim aims both end bands at, MHz/V, and how near it must come
    variable target 100.0
    variable tolerance 0.02
    # first step of a band up the code range, LSB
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

# Secant search for the word that puts the centre KVCO of bands 0 and 15 on the target.
# measure is a command prefix called with an offset and a slope. It returns, for bands 0 and
# 15, the code that the map gave and the KVCO measured there, as {0 {code kvco} 15 {code kvco}}.
# A point whose KVCO is not positive lies on the varactor's depletion branch, where the slope
# turns over, so it never enters a secant, and the search steps that band up the code range
# instead. One code moves KVCO by several percent, so the search also ends when the fit comes
# back to a word it has measured. The result is the best word measured (the least worst error
# of the two bands), whether it is within the tolerance, the rounds taken, every point, and
# why the search stopped short when it did.
proc trimfit::search {measure offset slope target args} {
    set options [dict create -tolerance 0.02 -rounds 6 -probe 6]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "trimfit: unknown option $option"
        }
        dict set options $option $value
    }
    set tolerance [dict get $options -tolerance]
    set rounds [dict get $options -rounds]
    set probe [dict get $options -probe]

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
            set error [expr {$kvco > 0 ? abs($kvco / $target - 1) : Inf}]
            set worst [expr {max($worst, $error)}]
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
        foreach band {0 15} {
            dict set next $band [NextCode [dict get $points $band] $target $probe]
        }
        lassign [word [dict get $next 0] [dict get $next 15]] offset slope
        if {[dict exists $words [list $offset $slope]]} {
            set reason "the fit came back to word $offset/$slope, so no code nearer the target is on the secant"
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

# The next code for one band. While fewer than two codes have a positive KVCO, a step up from the
# highest code measured. Else the secant through the two codes that bracket the target most
# closely, or through the two nearest the target when none bracket it. A code measured twice
# counts once, with its latest KVCO.
proc trimfit::NextCode {points target probe} {
    set byCode [dict create]
    foreach point $points {
        dict set byCode {*}$point
    }
    set usable [dict filter $byCode script {code kvco} {expr {$kvco > 0}}]
    if {[dict size $usable] < 2} {
        set highest [tcl::mathfunc::max {*}[dict keys $byCode]]
        return [clamp [expr {$highest + $probe}] 0 63]
    }

    set below {}
    set above {}
    dict for {code kvco} $usable {
        if {$kvco < $target && ($below eq "" || $kvco > [lindex $below 1])} {
            set below [list $code $kvco]
        }
        if {$kvco >= $target && ($above eq "" || $kvco < [lindex $above 1])} {
            set above [list $code $kvco]
        }
    }
    if {$below ne "" && $above ne ""} {
        set pair [list $below $above]
    } else {
        set nearest [lsort -real -index 1 [lmap {code kvco} $usable {
            list $code $kvco [expr {abs($kvco - $target)}]
        }]]
        set pair [lrange [lsort -real -index 2 $nearest] 0 1]
    }
    lassign $pair first second
    lassign $first code1 kvco1
    lassign $second code2 kvco2
    if {$kvco1 == $kvco2} {
        set highest [tcl::mathfunc::max {*}[dict keys $byCode]]
        return [clamp [expr {$highest + $probe}] 0 63]
    }
    code $code1 $kvco1 $code2 $kvco2 $target
}
