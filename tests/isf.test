# Tests of the impulse sensitivity function: crossings, phase steps, Fourier parts and phase noise

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl isf.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alykvco-isf-[pid]]
file delete -force $scratch
file mkdir $scratch
set pi [expr {acos(-1)}]

# Runs a deck from tests/cases once in its own folder and returns its run.raw.
proc simulate {deck} {
    global cases scratch
    set folder [file join $scratch [file rootname $deck]]
    if {![file isdirectory $folder]} {
        file mkdir $folder
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1"
        close $channel
        set here [pwd]
        cd $folder
        try {
            exec ngspice -b [file join $cases $deck] >& ngspice.log
        } finally {
            cd $here
        }
    }
    file join $folder run.raw
}

# Crossings of a reference oscillator at period T, and of a perturbed one whose phase steps
# by each shift right after its impulse time
proc synthetic {period count impulses shifts} {
    global pi
    set reference {}
    set perturbed {}
    for {set j 0} {$j < $count} {incr j} {
        set t [expr {$j * $period}]
        set phase 0.0
        foreach time $impulses shift $shifts {
            if {$t > $time} {
                set phase [expr {$phase + $shift}]
            }
        }
        lappend reference $t
        lappend perturbed [expr {$t - $phase / (2 * $pi) * $period}]
    }
    list $reference $perturbed
}

proc formatted {values} {
    lmap value $values {format %.5f $value}
}

# crossings

test isf-1.1 {crossings of a sine on an uneven grid land within 1e-17 s} -body {
    expr {srand(3)}
    set time {}
    set values {}
    set t 0.0
    while {$t < 5e-9} {
        lappend time $t
        lappend values [expr {sin(2 * $pi * 2.87e9 * $t + 0.3)}]
        set t [expr {$t + (4.0 + 4.0 * rand()) * 1e-12}]
    }
    set worst 0.0
    set index 1
    foreach crossing [isf::crossings $time $values] {
        set exact [expr {($index - 0.3 / (2 * $pi)) / 2.87e9}]
        set worst [expr {max($worst, abs($crossing - $exact))}]
        incr index
    }
    list [expr {$index - 1}] [expr {$worst < 1e-17}]
} -result {14 1}

test isf-1.2 {ripple about zero counts once a period} -body {
    set time {}
    set values {}
    for {set i 0} {$i < 400} {incr i} {
        lappend time [expr {$i * 1e-12}]
        lappend values [expr {sin(2 * $pi * $i / 100.0) + 0.001 * (($i % 2) ? 1 : -1)}]
    }
    llength [isf::crossings $time $values]
} -result 3

test isf-1.3 {time that does not increase fails} -body {
    isf::crossings {0 1 1 2} {-1 -0.5 0.5 1}
} -returnCodes error -result {isf: time is not increasing at sample 2}

# phase steps read from runs

test isf-2.1 {known phase steps of +4 and -2 mrad read back from ngspice runs} -body {
    lassign [isf::read_run [simulate isf_reference.cir] 30e-9] time signal reference
    lassign [isf::read_run [simulate isf_perturbed.cir] 30e-9] time signal perturbed
    set steps [isf::phase_steps $reference $perturbed {40e-9 65e-9} -end 100e-9]
    formatted [lmap step $steps {dict get $step shift}]
} -result {0.00400 -0.00200}

test isf-2.2 {earlier crossings are a phase advance, read as positive} -body {
    lassign [synthetic 350e-12 300 {20e-9 50e-9} {0.01 -0.003}] reference perturbed
    set steps [isf::phase_steps $reference $perturbed {20e-9 50e-9} -end 104e-9]
    list [formatted [lmap step $steps {dict get $step shift}]] \
        [expr {[lindex $perturbed 100] < [lindex $reference 100]}]
} -result {{0.01000 -0.00300} 1}

test isf-2.3 {a truncated raw file fails} -body {
    set channel [open [simulate isf_perturbed.cir] rb]
    set bytes [read $channel]
    close $channel
    set path [file join $scratch truncated.raw]
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 end-1000]
    close $channel
    isf::read_run $path 30e-9
} -returnCodes error -match glob -result {raw file */truncated.raw is truncated: *}

test isf-2.4 {a run that ends before its last plateau fails} -body {
    lassign [synthetic 350e-12 300 {20e-9 50e-9} {0.01 -0.003}] reference perturbed
    set cut [lrange $perturbed 0 [expr {int(60e-9 / 350e-12)}]]
    isf::phase_steps $reference $cut {20e-9 50e-9} -end 104e-9
} -returnCodes error -match glob -result {isf: no plateau after the impulse at 50.000 ns (* crossings from 70.000 to 103.500 ns)}

test isf-2.5 {runs that differ before the first impulse fail} -body {
    lassign [synthetic 350e-12 300 {20e-9} {0.01}] reference perturbed
    lset perturbed 10 [expr {[lindex $perturbed 10] + 1e-13}]
    isf::phase_steps $reference $perturbed {20e-9} -end 104e-9
} -returnCodes error -result {isf: the runs differ at 3.500 ns, before the first impulse}

test isf-2.6 {a lost crossing fails} -body {
    lassign [synthetic 350e-12 300 {20e-9} {0.01}] reference perturbed
    set perturbed [lreplace $perturbed 100 100]
    isf::phase_steps $reference $perturbed {20e-9} -end 104e-9
} -returnCodes error -match glob -result {isf: the perturbed run is * rad off at 35.000 ns (a lost or extra crossing)}

test isf-2.7 {impulses placed at fractions of a period read back at those phases} -body {
    set crossings {}
    for {set j 0} {$j < 50} {incr j} {
        lappend crossings [expr {$j * 350e-12 + 1e-12 * ($j % 3)}]
    }
    set times [isf::place $crossings {1e-9 5e-9 9.3e-9} {0.0 0.25 0.9}]
    formatted [lmap time $times {isf::phase_of $crossings $time}]
} -result {0.00000 0.25000 0.90000}

# Fourier parts

test isf-3.1 {Fourier fit of a known series from 12 phases} -body {
    set phases {}
    set values {}
    for {set k 0} {$k < 12} {incr k} {
        set x [expr {($k + 0.1) / 12.0}]
        lappend phases $x
        lappend values [expr {0.3 + cos(2 * $pi * $x) - 0.5 * sin(4 * $pi * $x) + 0.2 * cos(10 * $pi * $x)}]
    }
    set coefficients [isf::fourier $phases $values]
    list [llength $coefficients] [formatted [lrange $coefficients 0 4]] [format %.5f [lindex $coefficients 9]] \
        [format %.5f [isf::dc $coefficients]] [format %.5f [isf::rms $coefficients]]
} -result {11 {0.30000 1.00000 0.00000 0.00000 -0.50000} 0.20000 0.30000 0.85732}

test isf-3.2 {too few phases fail} -body {
    isf::fourier {0 0.5} {1 2}
} -returnCodes error -result {isf: a Fourier fit needs at least 3 phases, each with a value}

test isf-3.3 {phases bunched at one point fail} -body {
    isf::fourier {0.1 0.1 0.1 0.1} {1 2 3 4}
} -returnCodes error -result {isf: the phases do not spread over the period}

test isf-3.4 {weighted mean: a constant weight gives the mean square times it} -body {
    set times {}
    set weights {}
    for {set i -1} {$i <= 101} {incr i} {
        lappend times [expr {1e-9 + $i * 3.5e-12}]
        lappend weights 2.0
    }
    format %.5f [isf::weighted_mean {0.5 1.0 0.0} $times $weights 1e-9 350e-12]
} -result 1.50000

test isf-3.5 {weighted mean to the first power of cos times 1 + cos is one half} -body {
    set times {}
    set weights {}
    for {set i 0} {$i <= 700} {incr i} {
        set t [expr {$i * 0.5e-12}]
        lappend times $t
        lappend weights [expr {1 + cos(2 * $pi * $t / 350e-12)}]
    }
    format %.4f [isf::weighted_mean {0.0 1.0 0.0} $times $weights 0.0 350e-12 1]
} -result 0.5000

test isf-3.6 {a weight that misses part of the period fails} -body {
    isf::weighted_mean {0.0 1.0 0.0} {0 1e-10 2e-10} {1 1 1} 0.0 350e-12
} -returnCodes error -match glob -result {isf: the weight's samples * do not cover the period *}

# phase noise

test isf-4.1 {known answer: Gamma = cos, q_max 1 pC, 1e-22 A^2/Hz white, 1 MHz} -body {
    set phases {}
    set values {}
    for {set k 0} {$k < 12} {incr k} {
        lappend phases [expr {$k / 12.0}]
        lappend values [expr {cos(2 * $pi * $k / 12.0) / 1e-12}]
    }
    set k [isf::fourier $phases $values]
    format %.2f [isf::dbc [expr {[isf::rms $k] ** 2 * 1e-22}] 1e6]
} -result -121.98

test isf-4.2 {known answer: 100 kHz/uA of pushing and 0.5 nA/rtHz of 1/f bias noise at 1 MHz} -body {
    set kdc [expr {2 * $pi * 1e11}]
    list [format %.4g [isf::pushing $kdc]] [format %.2f [isf::dbc [expr {$kdc ** 2 * 0.25e-18}] 1e6]]
} -result {1e+11 -89.03}

test isf-4.3 {each harmonic's power meets the density near it} -body {
    list [formatted [isf::harmonic_powers {0.5 1.0 0.0 0.0 0.6}]] [format %.5f [isf::harmonic_power {0.5 1.0 0.0 0.0 0.6} {4 1 2}]]
} -result {{0.25000 0.50000 0.18000} 1.86000}

test isf-4.4 {too few densities for the harmonics fail} -body {
    isf::harmonic_power {0.5 1.0 0.0} {4}
} -returnCodes error -result {isf: 2 harmonics need as many densities, got 1}

test isf-4.5 {two equal figures add to 3.01 dB more} -body {
    format %.2f [isf::total {-120 -120}]
} -result -116.99

test isf-4.6 {a power that is not positive fails} -body {
    isf::dbc 0.0 1e6
} -returnCodes error -result {isf: a phase-noise power must be positive, got 0.0}

test isf-4.7 {channel noise 4 k T gamma gm at 300 K, gamma 1, 1 mS} -body {
    format %.4e [isf::channel_noise 300 1.0 1e-3]
} -result 1.6568e-23

# Known ISF of 12 phases, read from synthetic runs and taken through the whole arithmetic
test isf-4.8 {known ISF through the phase steps: Gamma = 0.2 + cos x - 0.4 sin 2x, q_max 1.2 pC} -body {
    set period 348e-12
    set charge 10e-15
    set qmax 1.2e-12
    set starts {}
    set fractions {}
    for {set k 0} {$k < 12} {incr k} {
        lappend starts [expr {40e-9 + $k * 25e-9}]
        lappend fractions [expr {$k / 12.0}]
    }
    set grid {}
    for {set j 0} {$j < 1000} {incr j} {
        lappend grid [expr {$j * $period}]
    }
    set times [isf::place $grid $starts $fractions]
    set shifts [lmap x $fractions {expr {(0.2 + cos(2 * $pi * $x) - 0.4 * sin(4 * $pi * $x)) * $charge / $qmax}}]
    lassign [synthetic $period 1000 $times $shifts] reference perturbed
    set steps [isf::phase_steps $reference $perturbed $times -end 341e-9]
    set phases [lmap time $times {isf::phase_of $reference $time}]
    set k [isf::fourier $phases [lmap step $steps {expr {[dict get $step shift] / $charge}}]]
    list [format %.4f [expr {[isf::dc $k] * $qmax}]] [format %.4f [expr {[isf::rms $k] * $qmax}]] \
        [format %.2f [isf::dbc [expr {[isf::rms $k] ** 2 * 1e-22}] 1e6]]
} -result {0.2000 0.7874 -122.63}

test isf-5.1 {impulse source: Gaussian pulses of the charge, one a line} -body {
    set text [isf::source binj lp ln {40e-9 65e-9} 10e-15 5e-12]
    list [llength [split $text \n]] [lindex [split $text \n] 0] [lindex [split $text \n] end]
} -result {3 {binj lp ln i = 0.000797885*(} {+ exp(-0.5*((time-6.500000e-08)/5e-12)^2))}}

test isf-5.2 {no impulses give a silent source} -body {
    isf::source binj lp ln {} 10e-15 5e-12
} -result {binj lp ln i = 0}

file delete -force $scratch
cleanupTests
