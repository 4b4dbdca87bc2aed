# Tests of the real-number VCO model in Icarus: the lossy tank against hand-solved values

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl modelblocks.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alykvco-model-[pid]]
file delete -force $scratch
file mkdir $scratch

# Parameter file of a tank with 3 nH and 6.76 Ohm, flat varactor table, every code at 0.5 V,
# and the running pair at nothing
proc tank {name args} {
    global scratch
    set parameters [dict create inductance 3e-9 resistance 6.76 buffer 0 \
                        references [references {3 0.55 1.0 0.0 12 0.55 1.0 0.0}] \
                        varactor {{1.0 -1.0 1.0e-12} {1.0 1.0 1.0e-12}}]
    set bank {}
    for {set band 0} {$band < 16} {incr band} {
        lappend bank $band 0.0
    }
    dict set parameters bank $bank
    for {set code 0} {$code < 64} {incr code} {
        dict set parameters dac $code 0.5
    }
    foreach {key value} $args {
        dict set parameters $key $value
    }
    modelblocks::write_parameters [file join $scratch $name.txt] $parameters
}

# References from band, Vtune, amplitude and pair quadruples
proc references {quadruples} {
    set references [dict create]
    foreach {band vtune amplitude pair} $quadruples {
        dict set references $band $vtune [dict create amplitude $amplitude pair $pair]
    }
    return $references
}

# Same Vgs at every amplitude
proc flat_tables {amplitudes capacitances} {
    set varactor {}
    foreach amplitude $amplitudes capacitance $capacitances {
        foreach vgs {-1.0 1.0} {
            lappend varactor [list $amplitude $vgs $capacitance]
        }
    }
    return $varactor
}

proc frequency {parameterFile band vtune} {
    global scratch
    set result [modelblocks::model_points [file join $scratch run] $parameterFile 33 3 [list $band $vtune]]
    dict get [lindex $result 0] f_hz
}

proc relative {value expected} {
    expr {abs($value - $expected) / $expected}
}

# Hand-solved series RLC, L 3 nH, Rs 6.76 Ohm:
#   C 1.00 pF: w^2 = 3.333333e20 - 5.077511e18 = 3.282558e20, f = 2.8835425e9 Hz
#   C 1.25 pF: w^2 = 2.666667e20 - 5.077511e18 = 2.615892e20, f = 2.5741272e9 Hz
# Without the Rs^2/L^2 term the first would be 2.9057584e9 Hz, 0.77% higher.

test model_tank-1.1 {1 pF tank against the hand-solved lossy frequency} -body {
    expr {[relative [frequency [tank plain] 0 0.55] 2.8835425e9] < 1e-5}
} -result 1

test model_tank-1.2 {the lossless frequency is far outside the tolerance} -body {
    expr {[relative 2.9057584e9 2.8835425e9] > 100 * 1e-5}
} -result 1

test model_tank-1.3 {bank, running pair and buffer capacitance add to the varactor's} -body {
    set bank {}
    for {set band 0} {$band < 16} {incr band} {
        lappend bank $band [expr {$band == 15 ? 0.15e-12 : 0.0}]
    }
    expr {[relative [frequency [tank added bank $bank buffer 0.04e-12 \
        references [references {3 0.55 1.0 0.06e-12 12 0.55 1.0 0.06e-12}]] 15 0.55] 2.5741272e9] < 1e-5}
} -result 1

test model_tank-1.6 {the running pair is linear in band beyond its two bands} -body {
    # 0.05 pF at band 3 and 0.2 pF at band 12 give 0.25 pF at band 15 and 0 at band 0
    set file [tank pair references [references {3 0.55 1.0 0.05e-12 12 0.55 1.0 0.2e-12}]]
    list [expr {[relative [frequency $file 15 0.55] 2.5741272e9] < 1e-5}] \
        [expr {[relative [frequency $file 0 0.55] 2.8835425e9] < 1e-5}]
} -result {1 1}

test model_tank-1.4 {the varactor table is read at VBIAS less Vtune, linear between points} -body {
    # 1.25 pF at Vgs 0 and 1.0 pF at Vgs 0.5, so Vtune 0.5 V with VBIAS 0.5 V gives 1.25 pF
    set file [tank sloped varactor {{1.0 -0.5 1.5e-12} {1.0 0.0 1.25e-12} {1.0 0.5 1.0e-12}}]
    list [expr {[relative [frequency $file 3 0.5] 2.5741272e9] < 1e-5}] \
        [expr {[relative [frequency $file 3 0.0] 2.8835425e9] < 1e-5}]
} -result {1 1}

test model_tank-1.5 {VBIAS follows the map's code for the band} -body {
    set dac {}
    for {set code 0} {$code < 64} {incr code} {
        lappend dac $code [expr {$code == 39 ? 0.5 : 0.0}]
    }
    set file [tank mapped dac $dac varactor {{1.0 -1.0 1.0e-12} {1.0 0.0 1.0e-12} {1.0 0.2 1.25e-12} {1.0 1.0 1.25e-12}}]
    # word 33/3 gives code 39 at band 15 and code 33 at band 0
    list [expr {[relative [frequency $file 15 0.3] 2.5741272e9] < 1e-5}] \
        [expr {[relative [frequency $file 0 0.3] 2.8835425e9] < 1e-5}]
} -result {1 1}

test model_tank-1.7 {the running pair follows Vtune, linear between and beyond the references} -body {
    # nothing at 0.3 V and 0.125 pF at 0.55 V give 0.25 pF at 0.8 V
    set file [tank along references [references {3 0.3 1.0 0.0 3 0.55 1.0 0.125e-12 12 0.3 1.0 0.0 12 0.55 1.0 0.125e-12}]]
    list [expr {[relative [frequency $file 7 0.3] 2.8835425e9] < 1e-5}] \
        [expr {[relative [frequency $file 7 0.8] 2.5741272e9] < 1e-5}]
} -result {1 1}

test model_tank-1.8 {the varactor table is read at the amplitude of the band} -body {
    # amplitude 1.0 V at band 3 and 1.15 V at band 12 give 1.2 V at band 15, halfway between
    # tables of 1.0 pF at 1.0 V and 1.5 pF at 1.4 V, so 1.25 pF
    set file [tank amplitude varactor [flat_tables {1.0 1.4} {1.0e-12 1.5e-12}] \
                  references [references {3 0.55 1.0 0.0 12 0.55 1.15 0.0}]]
    list [expr {[relative [frequency $file 15 0.55] 2.5741272e9] < 1e-5}] \
        [expr {[relative [frequency $file 3 0.55] 2.8835425e9] < 1e-5}]
} -result {1 1}

test model_tank-1.9 {the model reads the table as the block runs do} -body {
    set varactor {}
    foreach amplitude {1.2 1.5} scale {1.0 1.1} {
        foreach vgs {-0.2 0.0 0.2 0.4} capacitance {0.95e-12 0.9e-12 1.0e-12 1.2e-12} {
            lappend varactor [list $amplitude $vgs [expr {$scale * $capacitance}]]
        }
    }
    set file [tank read varactor $varactor references [references {3 0.3 1.4 0.0 3 0.8 1.3 0.0 12 0.3 1.4 0.0 12 0.8 1.3 0.0}]]
    set result [lindex [modelblocks::model_points [file join $scratch run] $file 33 3 {0 0.35}] 0]
    # VBIAS 0.5 V at Vtune 0.35 V is Vgs 0.15 V, and the amplitude there is 1.39 V
    expr {[relative [dict get $result capacitance] [modelblocks::held_capacitance $varactor 0.15 1.39]] < 1e-9}
} -result 1

# inputs that must fail

test model_tank-2.1 {a missing bank line fails} -body {
    set path [tank short]
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -line {^bank 9 .*$\n} $text {} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    frequency $path 0 0.55
} -returnCodes error -match glob -result {*lacks a bank line*}

test model_tank-2.2 {Vgs outside the varactor table fails} -body {
    frequency [tank narrow varactor {{1.0 0.0 1.0e-12} {1.0 0.1 1.0e-12}}] 0 0.55
} -returnCodes error -match glob -result {*outside the varactor table*}

test model_tank-2.3 {a garbled item fails} -body {
    set path [file join $scratch garbled.txt]
    set channel [open [tank garbled]]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"resistance " "resistence "} $text]
    close $channel
    frequency $path 0 0.55
} -returnCodes error -match glob -result {*unknown item*}

test model_tank-2.5 {references at one band only fail} -body {
    frequency [tank single references [references {3 0.55 1.0 0.0}]] 0 0.55
} -returnCodes error -match glob -result {*references at exactly two bands*}

test model_tank-2.6 {reference bands at different Vtune points fail} -body {
    frequency [tank uneven references [references {3 0.3 1.0 0.0 3 0.8 1.0 0.0 12 0.3 1.0 0.0 12 0.55 1.0 0.0}]] 0 0.55
} -returnCodes error -match glob -result {*differ in their Vtune points*}

test model_tank-2.7 {tables of two amplitudes on different Vgs fail} -body {
    frequency [tank skewed varactor {{1.0 -1.0 1.0e-12} {1.0 1.0 1.0e-12} {1.2 -1.0 1.0e-12} {1.2 0.9 1.0e-12}}] 0 0.55
} -returnCodes error -match glob -result {*leaves the first table's Vgs*}

test model_tank-2.8 {falling amplitudes fail} -body {
    frequency [tank falling varactor [flat_tables {1.2 1.0} {1.0e-12 1.0e-12}]] 0 0.55
} -returnCodes error -match glob -result {*amplitudes must rise*}

test model_tank-2.4 {a missing parameter file fails} -body {
    frequency [file join $scratch absent.txt] 0 0.55
} -returnCodes error -match glob -result {*can't open the parameter file*}

file delete -force $scratch
cleanupTests
