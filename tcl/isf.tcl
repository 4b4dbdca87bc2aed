# Impulse sensitivity function of an oscillator from crossing times, and phase noise by it

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]

namespace eval isf {
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1)}]
}

# Time, LP - LN and its upward crossings after a time, from a run's raw file
proc isf::read_run {path from} {
    set raw [rawfile::read $path]
    set time [rawfile::vector $raw time]
    set signal [lmap p [rawfile::vector $raw v(lp)] n [rawfile::vector $raw v(ln)] {expr {$p - $n}}]
    list $time $signal [crossings $time $signal $from]
}

# Upward zero crossings of a sampled trace after a time. Each is the root of the cubic through
# the four samples around it, since a straight line between two samples leaves a ripple of
# about 0.1 mrad that beats with the time step. A crossing counts only once the trace has been
# below -arm since the last one.
proc isf::crossings {time values {from -Inf} {arm ""}} {
    set count [llength $time]
    if {[llength $values] != $count} {
        error "isf: time and trace differ in length ($count and [llength $values])"
    }
    if {$arm eq ""} {
        set top 0.0
        foreach t $time v $values {
            if {$t >= $from && abs($v) > $top} {
                set top [expr {abs($v)}]
            }
        }
        set arm [expr {0.1 * $top}]
    }
    set result {}
    set armed 0
    for {set i 1} {$i < $count - 1} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after [lindex $values $i]
        if {[lindex $time $i] <= [lindex $time [expr {$i - 1}]]} {
            error "isf: time is not increasing at sample $i"
        }
        if {[lindex $time $i] < $from} {
            continue
        }
        if {$armed && $before < 0.0 && $after >= 0.0 && $i >= 2} {
            lappend result [Root [lrange $time [expr {$i - 2}] [expr {$i + 1}]] \
                                [lrange $values [expr {$i - 2}] [expr {$i + 1}]]]
            set armed 0
        }
        if {$after < -$arm} {
            set armed 1
        }
    }
    return $result
}

# Root between the middle two of four samples, by Newton's method kept inside the bracket
proc isf::Root {times values} {
    lassign $times t0 t1 t2 t3
    lassign $values v0 v1 v2 v3
    set low $t1
    set high $t2
    set x [expr {$t1 + ($t2 - $t1) * (-$v1) / ($v2 - $v1)}]
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        lassign [Lagrange $times $values $x] value slope
        if {$value < 0} {
            set low $x
        } else {
            set high $x
        }
        set next [expr {$slope != 0 ? $x - $value / $slope : $low - 1.0}]
        if {$next <= $low || $next >= $high} {
            set next [expr {0.5 * ($low + $high)}]
        }
        if {abs($next - $x) < 1e-21} {
            return $next
        }
        set x $next
    }
    return $x
}

# Value and slope at x of the cubic through four points
proc isf::Lagrange {times values x} {
    set value 0.0
    set slope 0.0
    for {set j 0} {$j < 4} {incr j} {
        set tj [lindex $times $j]
        set basis 1.0
        set derivative 0.0
        for {set m 0} {$m < 4} {incr m} {
            if {$m == $j} {
                continue
            }
            set tm [lindex $times $m]
            set product [expr {1.0 / ($tj - $tm)}]
            for {set n 0} {$n < 4} {incr n} {
                if {$n != $j && $n != $m} {
                    set product [expr {$product * ($x - [lindex $times $n]) / ($tj - [lindex $times $n])}]
                }
            }
            set derivative [expr {$derivative + $product}]
            set basis [expr {$basis * ($x - $tm) / ($tj - $tm)}]
        }
        set value [expr {$value + [lindex $values $j] * $basis}]
        set slope [expr {$slope + [lindex $values $j] * $derivative}]
    }
    list $value $slope
}

# Mean period of a list of crossings
proc isf::period {crossings} {
    if {[llength $crossings] < 2} {
        error "isf: too few crossings for a period"
    }
    expr {([lindex $crossings end] - [lindex $crossings 0]) / ([llength $crossings] - 1)}
}

# Impulse times: the given fraction of a period after the first crossing at or after each start
proc isf::place {crossings starts fractions} {
    set times {}
    foreach start $starts fraction $fractions {
        set index [index $crossings $start]
        if {$index < 0 || $index + 1 >= [llength $crossings]} {
            error "isf: no period of the unperturbed run begins after [format %.3f [expr {$start * 1e9}]] ns"
        }
        set first [lindex $crossings $index]
        set next [lindex $crossings [expr {$index + 1}]]
        lappend times [expr {$first + $fraction * ($next - $first)}]
    }
    return $times
}

# Fraction of its period at which a time falls, counted from the last upward crossing
proc isf::phase_of {crossings time} {
    set index [expr {[index $crossings $time 1] - 1}]
    if {$index < 0 || $index + 1 >= [llength $crossings]} {
        error "isf: [format %.3f [expr {$time * 1e9}]] ns lies outside the crossings"
    }
    set first [lindex $crossings $index]
    set next [lindex $crossings [expr {$index + 1}]]
    expr {($time - $first) / ($next - $first)}
}

# Index of the first crossing at or after a time (after it when strict), or -1
proc isf::index {crossings time {strict 0}} {
    set index 0
    foreach crossing $crossings {
        if {$crossing > $time || (!$strict && $crossing == $time)} {
            return $index
        }
        incr index
    }
    return -1
}

# Phase step of each impulse: the perturbed run's phase against the unperturbed one, averaged
# over the crossings from settle after the impulse to guard before the next impulse (or the
# end), less the same average before it. A phase advance (earlier crossings) is positive.
# Returns a dict for each impulse: time, shift and drift (second half of its window less the
# first half), all in radians.
proc isf::phase_steps {reference perturbed impulses args} {
    variable pi
    set options [dict create -settle 20e-9 -guard 0.5e-9 -baseline 5e-9 -end Inf -points 6]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "isf: unknown option $option"
        }
        dict set options $option $value
    }
    foreach {option value} $options {
        set [string range $option 1 end] $value
    }
    if {[llength $impulses] == 0} {
        error "isf: no impulses"
    }
    set period [period $reference]

    # matched crossings
    set first [lindex $impulses 0]
    set count [expr {min([llength $reference], [llength $perturbed])}]
    set times {}
    set phases {}
    for {set j 0} {$j < $count} {incr j} {
        set tr [lindex $reference $j]
        set phase [expr {2 * $pi * ($tr - [lindex $perturbed $j]) / $period}]
        if {$tr < $first && abs($phase) > 1e-6} {
            error [format "isf: the runs differ at %.3f ns, before the first impulse" [expr {$tr * 1e9}]]
        }
        if {abs($phase) > $pi / 4} {
            error [format "isf: the perturbed run is %.3f rad off at %.3f ns (a lost or extra crossing)" \
                       $phase [expr {$tr * 1e9}]]
        }
        lappend times $tr
        lappend phases $phase
    }

    set windows [list [list [expr {$first - $baseline}] [expr {$first - $guard}]]]
    foreach time $impulses next [lrange $impulses 1 end] {
        if {$next eq ""} {
            set next $end
        } elseif {$next <= $time} {
            error "isf: impulse times must increase"
        }
        lappend windows [list [expr {$time + $settle}] [expr {$next - $guard}]]
    }
    set plateaus {}
    set drifts {}
    set index -1
    foreach window $windows {
        lassign $window from to
        set values {}
        foreach t $times phase $phases {
            if {$t >= $from && $t <= $to} {
                lappend values $phase
            }
        }
        if {[llength $values] < $points} {
            set where [expr {$index < 0 ? "before the first impulse" :
                             [format "after the impulse at %.3f ns" [expr {[lindex $impulses $index] * 1e9}]]}]
            error "isf: no plateau $where ([llength $values] crossings from\
                [format %.3f [expr {$from * 1e9}]] to [format %.3f [expr {$to * 1e9}]] ns)"
        }
        set half [expr {[llength $values] / 2}]
        incr index
        lappend plateaus [Mean $values]
        lappend drifts [expr {[Mean [lrange $values end-[expr {$half - 1}] end]] - [Mean [lrange $values 0 [expr {$half - 1}]]]}]
    }

    set result {}
    foreach time $impulses before [lrange $plateaus 0 end-1] after [lrange $plateaus 1 end] drift [lrange $drifts 1 end] {
        lappend result [dict create time $time shift [expr {$after - $before}] drift $drift]
    }
    return $result
}

proc isf::Mean {values} {
    expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

# Fourier series of a periodic function sampled at phase fractions, fitted by least squares up
# to the highest harmonic that the samples resolve (fewer than half their number). Returns the
# list a0 a1 b1 a2 b2 ..., for f(x) = a0 + sum of an cos(2 pi n x) + bn sin(2 pi n x).
proc isf::fourier {phases values {harmonics ""}} {
    variable pi
    set count [llength $phases]
    if {$count != [llength $values] || $count < 3} {
        error "isf: a Fourier fit needs at least 3 phases, each with a value"
    }
    if {$harmonics eq ""} {
        set harmonics [expr {($count - 1) / 2}]
    }
    if {2 * $harmonics + 1 > $count} {
        error "isf: $count phases can't resolve $harmonics harmonics"
    }
    set size [expr {2 * $harmonics + 1}]
    set rows {}
    foreach x $phases {
        set row {1.0}
        for {set n 1} {$n <= $harmonics} {incr n} {
            lappend row [expr {cos(2 * $pi * $n * $x)}] [expr {sin(2 * $pi * $n * $x)}]
        }
        lappend rows $row
    }

    # normal equations
    set matrix {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend vector $sum
    }
    Solve $matrix $vector
}

# Gaussian elimination with partial pivoting
proc isf::Solve {matrix vector} {
    set size [llength $vector]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i end+1 [lindex $vector $i]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "isf: the phases do not spread over the period"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            if {$factor == 0} {
                continue
            }
            set line [lindex $matrix $row]
            set pivotLine [lindex $matrix $column]
            lset matrix $row [lmap a $line b $pivotLine {expr {$a - $factor * $b}}]
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $matrix $i end] / [lindex $matrix $i $i]}]
    }
    return $result
}

# Value of a fitted series at a phase fraction
proc isf::series {coefficients x} {
    variable pi
    set value [lindex $coefficients 0]
    set n 1
    foreach {a b} [lrange $coefficients 1 end] {
        set value [expr {$value + $a * cos(2 * $pi * $n * $x) + $b * sin(2 * $pi * $n * $x)}]
        incr n
    }
    return $value
}

# Mean and rms over the period of a fitted series
proc isf::dc {coefficients} {
    lindex $coefficients 0
}

proc isf::rms {coefficients} {
    set sum [expr {[lindex $coefficients 0] ** 2}]
    foreach {a b} [lrange $coefficients 1 end] {
        set sum [expr {$sum + 0.5 * ($a * $a + $b * $b)}]
    }
    expr {sqrt($sum)}
}

# Power of each harmonic, from 0: a0^2, then (an^2 + bn^2) / 2
proc isf::harmonic_powers {coefficients} {
    set powers [list [expr {[lindex $coefficients 0] ** 2}]]
    foreach {a b} [lrange $coefficients 1 end] {
        lappend powers [expr {0.5 * ($a * $a + $b * $b)}]
    }
    return $powers
}

# Mean over one period of series(x)^power times a weight sampled along it, the product taken
# as linear between samples. The samples (times and weights) must cover the period that starts
# at crossing.
proc isf::weighted_mean {coefficients times weights crossing period {power 2}} {
    if {[llength $times] < 3 || [llength $times] != [llength $weights]} {
        error "isf: a weight needs at least 3 samples, each with a time"
    }
    set end [expr {$crossing + $period}]
    if {[lindex $times 0] > $crossing || [lindex $times end] < $end} {
        error [format "isf: the weight's samples (%.4g to %.4g s) do not cover the period from %.4g to %.4g s" \
                   [lindex $times 0] [lindex $times end] $crossing $end]
    }
    set area 0.0
    set previous {}
    foreach t $times w $weights {
        set value [expr {[series $coefficients [expr {($t - $crossing) / $period}]] ** $power * $w}]
        if {$previous ne ""} {
            lassign $previous tp vp
            set left [expr {max($tp, $crossing)}]
            set right [expr {min($t, $end)}]
            if {$right > $left} {
                set slope [expr {($value - $vp) / ($t - $tp)}]
                set area [expr {$area + ($vp + $slope * (0.5 * ($left + $right) - $tp)) * ($right - $left)}]
            }
        }
        set previous [list $t $value]
    }
    expr {$area / $period}
}

# Single-sideband phase noise in dBc/Hz at an offset from a phase-noise power, the mean over
# the period of k(x)^2 S(x) in (rad/C)^2 A^2/Hz, where k is the phase step per charge:
# L = power / (2 (2 pi offset)^2)
proc isf::dbc {power offset} {
    variable pi
    if {![string is double -strict $power] || $power <= 0} {
        error "isf: a phase-noise power must be positive, got $power"
    }
    if {![string is double -strict $offset] || $offset <= 0} {
        error "isf: the offset must be positive, got $offset"
    }
    expr {10 * log10($power / (2 * (2 * $pi * $offset) ** 2))}
}

# Power of a stationary noise density S through the harmonics of k: the sum of each harmonic's
# power times the density near that harmonic (densities from 0 up)
proc isf::harmonic_power {coefficients densities} {
    set powers [harmonic_powers $coefficients]
    if {[llength $densities] < [llength $powers]} {
        error "isf: [llength $powers] harmonics need as many densities, got [llength $densities]"
    }
    set sum 0.0
    foreach power $powers density [lrange $densities 0 [expr {[llength $powers] - 1}]] {
        if {$density < 0} {
            error "isf: a noise density can't be negative ($density)"
        }
        set sum [expr {$sum + $power * $density}]
    }
    return $sum
}

# Sum of phase-noise figures in dBc/Hz
proc isf::total {figures} {
    if {[llength $figures] == 0} {
        error "isf: nothing to add"
    }
    set sum 0.0
    foreach figure $figures {
        set sum [expr {$sum + 10 ** ($figure / 10.0)}]
    }
    expr {10 * log10($sum)}
}

# Frequency per current of a DC current at the point, Hz/A, from the mean phase step per charge
proc isf::pushing {kdc} {
    variable pi
    expr {$kdc / (2 * $pi)}
}

# White channel noise 4 k T gamma gm of a device, A^2/Hz
proc isf::channel_noise {kelvin gamma gm} {
    variable boltzmann
    expr {4 * $boltzmann * $kelvin * $gamma * $gm}
}

# Current source expression for ngspice: Gaussian pulses of one charge at the given times. A
# behavioural source sets no breakpoints, and a PWL source whose corners fall between the
# steps stopped ngspice with "timestep too small".
proc isf::source {name plus minus times charge sigma} {
    variable pi
    if {[llength $times] == 0} {
        return "$name $plus $minus i = 0"
    }
    set peak [format %.6g [expr {$charge / (sqrt(2 * $pi) * $sigma)}]]
    set terms {}
    foreach t $times {
        lappend terms [format "exp(-0.5*((time-%.6e)/%.4g)^2)" $t $sigma]
    }
    set lines [list "$name $plus $minus i = $peak*("]
    foreach term $terms {
        lappend lines "+ $term +"
    }
    lset lines end "[string range [lindex $lines end] 0 end-2])"
    return [join $lines \n]
}
