# Phase-noise estimates from .noise prints: Leeson for the tank, narrowband FM for the gate bias

namespace eval leeson {
    variable boltzmann 1.380649e-23
}

# Reads the "name = value" lines of an ngspice print of one noise point into a dict
proc leeson::read_print {path} {
    if {![file isfile $path]} {
        error "leeson: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "leeson: unparsed line in $path: $line"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "leeson: $name in $path is not a number: $value"
        }
        dict set values [string tolower $name] $value
    }
    foreach name {frequency onoise_spectrum} {
        if {![dict exists $values $name]} {
            error "leeson: no $name in $path"
        }
    }
    return $values
}

# Sum of the squared densities whose names match a pattern, V^2/Hz. ngspice lists each
# device's total and then its parts: a resistor's _thermal and _1overf, and a MOS's channel,
# gate, 1/f and parasitic resistor noise after its model name (onoise.m.PATH.MODEL.id). Only
# the totals are summed.
proc leeson::power {values pattern} {
    set sum 0.0
    set found 0
    dict for {name value} $values {
        if {[regexp $pattern $name] && ![regexp {_(thermal|1overf)$} $name]
                && ![regexp {^onoise\.m\..*\.msky130_[^.]*\.[^.]+$} $name]} {
            set sum [expr {$sum + double($value) * $value}]
            incr found
        }
    }
    if {!$found} {
        error "leeson: no contribution matches $pattern"
    }
    return $sum
}

# L(offset) in dBc/Hz = 10 log10(2 F k T / Ps (1 + (f0 / (2 Q offset))^2))
proc leeson::leeson_dbc {factor kelvin power f0 q offset} {
    variable boltzmann
    foreach {name value} [list factor $factor kelvin $kelvin power $power f0 $f0 q $q offset $offset] {
        if {![string is double -strict $value] || $value <= 0} {
            error "leeson: $name must be a positive number, got $value"
        }
    }
    if {$factor < 1} {
        error "leeson: a noise factor below 1 ($factor) is not physical"
    }
    expr {10 * log10(2 * $factor * $boltzmann * $kelvin / $power
                     * (1 + ($f0 / (2.0 * $q * $offset)) ** 2))}
}

# Narrowband FM from two uncorrelated gate noises, each moving f by half of KVCO:
# L(offset) = KVCO^2 vn^2 / (4 offset^2)
proc leeson::fm_dbc {kvco_hz_v density offset} {
    if {$density <= 0 || $offset <= 0} {
        error "leeson: density and offset must be positive"
    }
    expr {10 * log10(double($kvco_hz_v) ** 2 * $density ** 2 / (4.0 * $offset ** 2))}
}

# Noise factor of each group of devices: its share of the differential tank noise over the
# coil's own. groups is a list of label and pattern; a device counts in the first group it
# matches, and what none matches is returned as "other". Small-signal at the DC balance point.
proc leeson::breakdown {values coil groups} {
    set coilPower [power $values $coil]
    set result [dict create]
    set claimed {}
    foreach {label pattern} $groups {
        set sum 0.0
        dict for {name value} $values {
            if {$name in $claimed || ![regexp {^onoise[._]} $name] || $name eq "onoise_spectrum"} {
                continue
            }
            if {[regexp $pattern $name]} {
                lappend claimed $name
                if {[catch {power [dict create $name $value] {.}} part]} {
                    continue
                }
                set sum [expr {$sum + $part}]
            }
        }
        dict set result $label [expr {$sum / $coilPower}]
    }
    set total [expr {double([dict get $values onoise_spectrum]) ** 2 / $coilPower}]
    set named [tcl::mathop::+ 0.0 {*}[dict values $result]]
    dict set result other [expr {$total - $named}]
    return $result
}

# Tail noise at twice the oscillation frequency, which the switching pair converts to phase
# noise and a small-signal .noise at the balance point cannot see: F_tail = (4/9) gamma gm R
# (Rael and Abidi, "Physical processes of phase noise in differential LC oscillators").
proc leeson::tail_factor {gm resistance {gamma 0.6667}} {
    foreach {name value} [list gm $gm resistance $resistance gamma $gamma] {
        if {![string is double -strict $value] || $value <= 0} {
            error "leeson: $name must be a positive number, got $value"
        }
    }
    expr {4.0 / 9.0 * $gamma * $gm * $resistance}
}
