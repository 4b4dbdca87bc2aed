# Low-frequency noise of the tail current through the pushing: tail-step runs, the tail point's .noise and its terms

source [file join [file dirname [file normalize [info script]]] isf.tcl]
source [file join [file dirname [file normalize [info script]]] leeson.tcl]
source [file join [file dirname [file normalize [info script]]] netgroups.tcl]

namespace eval pushing {
    # DC step of the pushing runs, and the tail point: a current from TAIL to VSS adds to the
    # tail's own current
    variable step_ua 20
    variable point {xdut.xcore.tail 0}
    variable output v(xdut.xcore.tail)
}

# The two step runs of a frequency run's dict
proc pushing::runs {base} {
    variable step_ua
    variable point
    set runs {}
    foreach {name sign} {push_up 1 push_down -1} {
        lappend runs [dict merge $base [dict create name $name \
            elements [list "ipush $point dc [expr {$sign * $step_ua}]u"]]]
    }
    return $runs
}

# Pushing in Hz/A from the frequencies of the up and down runs
proc pushing::from_step {up down} {
    variable step_ua
    foreach {name value} [list "up" $up "down" $down] {
        if {![string is double -strict $value] || $value <= 0} {
            error "pushing: the $name run's frequency must be a positive number, got \"$value\""
        }
    }
    expr {($up - $down) / (2 * $step_ua * 1e-6)}
}

# Current source across the tail point, the input of its .noise
proc pushing::source {} {
    variable point
    return "inoise_tail $point dc 0 ac 1"
}

# Control lines of one single-frequency .noise, printed to a file
proc pushing::analysis {output input frequency plot path} {
    list "noise $output $input lin 1 $frequency $frequency 1" "setplot noise$plot" "print all > $path"
}

# Noise densities of one analysis referred to its input, A^2/Hz for a current input, as a dict
# of the ngspice names of every device total and its parts, and total
proc pushing::referred {path} {
    set values [leeson::read_print $path]
    if {![dict exists $values inoise_spectrum]} {
        error "pushing: no input-referred noise in $path"
    }
    set output [dict get $values onoise_spectrum]
    set input [dict get $values inoise_spectrum]
    if {$output <= 0 || $input <= 0} {
        error "pushing: $path has no noise at its output"
    }
    set gain [expr {double($output) / $input}]
    set result [dict create]
    dict for {key value} $values {
        if {[regexp {^onoise[._](.+)$} $key -> source] && $key ne "onoise_spectrum"} {
            dict set result $source [expr {(double($value) / $gain) ** 2}]
        }
    }
    dict set result total [expr {double($input) ** 2}]
    return $result
}

# One part of a MOS device in referred densities: its total (part ""), channel thermal (id) or
# flicker (1overf). device is a dict of netgroups::noise_devices.
proc pushing::part {densities device part} {
    set key "m.[dict get $device path][expr {$part eq "" ? "" : ".$part"}]"
    if {![dict exists $densities $key]} {
        set what [expr {$part eq "" ? "" : "$part "}]
        error "pushing: no ${what}noise of [dict get $device name] ($key)"
    }
    dict get $densities $key
}

# Sum of the device totals in referred densities, leaving out the parts and the keys in
# exclude. Returns the sum and a list of name and density.
proc pushing::rest {densities exclude} {
    set sum 0.0
    set members {}
    dict for {key value} $densities {
        if {$key eq "total" || [regexp {_(thermal|1overf)$} $key]
                || [regexp {^m\..*\.msky130_[^.]*\.[^.]+$} $key]} {
            continue
        }
        if {$key ni $exclude} {
            set sum [expr {$sum + $value}]
            lappend members $key $value
        }
    }
    list $sum $members
}

# The tail point's noise in three parts, A^2/Hz: bias (everything but the legs and the pair, so
# the reference, the gate filter, the cascode and its bias, the degeneration), the legs' 1/f
# (flicker) and the rest of the legs' own noise (white). members lists the bias's devices.
proc pushing::terms {densities legs pair} {
    if {[llength $legs] == 0} {
        error "pushing: no tail legs"
    }
    set flicker 0.0
    set white 0.0
    foreach device $legs {
        set total [part $densities $device ""]
        set own [part $densities $device 1overf]
        set flicker [expr {$flicker + $own}]
        set white [expr {$white + $total - $own}]
    }
    set exclude [lmap device [concat $legs $pair] {string cat m. [dict get $device path]}]
    lassign [rest $densities $exclude] bias members
    if {[llength $members] == 0} {
        error "pushing: nothing upstream of the tail legs makes noise at the tail point"
    }
    dict create bias $bias flicker $flicker white $white members $members
}

# Phase step per charge at DC (rad/C) of a pushing in Hz/A: a DC current i moves f by
# pushing * i, and the ISF's Gamma_dc term gives 2 pi times that
proc pushing::kdc {pushing} {
    if {![string is double -strict $pushing] || $pushing == 0} {
        error "pushing: the pushing must be a nonzero number, got \"$pushing\""
    }
    expr {2 * $isf::pi * $pushing}
}

# Phase noise in dBc/Hz at an offset of each term, and of their sum (total), from the phase
# step per charge at DC: the narrowband FM of the tail current's noise near the offset
proc pushing::estimate {kdc terms offset} {
    set sum 0.0
    set result [dict create]
    foreach name {bias flicker white} {
        if {![dict exists $terms $name]} {
            error "pushing: no $name term"
        }
        set density [dict get $terms $name]
        if {![string is double -strict $density] || $density <= 0} {
            error "pushing: the $name term must be a positive density, got \"$density\""
        }
        dict set result $name [isf::dbc [expr {$kdc ** 2 * $density}] $offset]
        set sum [expr {$sum + $density}]
    }
    dict set result total [isf::dbc [expr {$kdc ** 2 * $sum}] $offset]
    return $result
}

# Largest contributors of a list of name and density, as text. An extracted device is named
# with its gate net, since its instance name says nothing.
proc pushing::largest {netlist extracted members count} {
    set gates [dict create]
    if {$extracted} {
        foreach device [netgroups::devices $netlist alykvco_core] {
            dict set gates [dict get $device name] [lindex [dict get $device nets] 1]
        }
    }
    set sorted [lsort -stride 2 -index 1 -real -decreasing $members]
    set text {}
    foreach {name value} [lrange $sorted 0 [expr {2 * $count - 1}]] {
        if {[regexp {^m\.xdut\.xcore\.([^.]+)\.} $name -> instance] && [dict exists $gates $instance]} {
            set name "$instance (gate [dict get $gates $instance])"
        }
        lappend text [format "%s %.3g nA/rtHz" $name [expr {sqrt($value) * 1e9}]]
    }
    join $text ", "
}

# Figure lines of the pushing and of the estimate's terms, each saying what it is and how it
# was made. pushing is in Hz/A, where names the netlist.
proc pushing::figures {pushing estimate where} {
    variable step_ua
    set method "estimate by the impulse sensitivity function's Gamma_dc term through the measured pushing, $where"
    set lines [list [format "pushing_khz_ua = %.2f (from the +/-%g uA tail step, the input of the %s)" \
                         [expr {$pushing / 1e9}] $step_ua $method]]
    foreach {name key words} {
        pn_bias_1mhz_dbc bias "the tail's bias and everything upstream of its legs"
        pn_tail_flicker_1mhz_dbc flicker "the tail legs' 1/f"
        pn_tail_white_lf_1mhz_dbc white "the tail legs' white noise near the offset"
        pn_tail_lf_1mhz_dbc total "the sum of the three"
    } {
        if {![dict exists $estimate $key]} {
            error "pushing: the estimate has no $key term"
        }
        lappend lines [format "%s = %.2f (%s, %s)" $name [dict get $estimate $key] $words $method]
    }
    return $lines
}
