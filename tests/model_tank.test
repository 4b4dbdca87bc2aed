# Tests of the real-number VCO model in Icarus: the lossy tank against hand-solved values

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl modelblocks.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alykvco-model-[pid]]
file delete -force $scratch
file mkdir $scratch

# Parameter file of a tank with 3 nH and 6.76 Ohm, flat varactor table, every code at 0.5 V
proc tank {name args} {
    global scratch
    set parameters [dict create inductance 3e-9 resistance 6.76 active {3 0.0 12 0.0} buffer 0 \
                        varactor {-1.0 1.0e-12 1.0 1.0e-12} amplitude 1.0]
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

test model_tank-1.3 {bank, active and buffer capacitance add to the varactor's} -body {
    set bank {}
    for {set band 0} {$band < 16} {incr band} {
        lappend bank $band [expr {$band == 15 ? 0.15e-12 : 0.0}]
    }
    expr {[relative [frequency [tank added bank $bank active {3 0.06e-12 12 0.06e-12} buffer 0.04e-12] 15 0.55] 2.5741272e9] < 1e-5}
} -result 1

test model_tank-1.6 {the running pair is linear in band beyond its two bands} -body {
    # 0.05 pF at band 3 and 0.2 pF at band 12 give 0.25 pF at band 15 and 0 at band 0
    set file [tank pair active {3 0.05e-12 12 0.2e-12}]
    list [expr {[relative [frequency $file 15 0.55] 2.5741272e9] < 1e-5}] \
        [expr {[relative [frequency $file 0 0.55] 2.8835425e9] < 1e-5}]
} -result {1 1}

test model_tank-1.4 {the varactor table is read at VBIAS less Vtune, linear between points} -body {
    # 1.25 pF at Vgs 0 and 1.0 pF at Vgs 0.5, so Vtune 0.5 V with VBIAS 0.5 V gives 1.25 pF
    set file [tank sloped varactor {-0.5 1.5e-12 0.0 1.25e-12 0.5 1.0e-12}]
    list [expr {[relative [frequency $file 3 0.5] 2.5741272e9] < 1e-5}] \
        [expr {[relative [frequency $file 3 0.0] 2.8835425e9] < 1e-5}]
} -result {1 1}

test model_tank-1.5 {VBIAS follows the map's code for the band} -body {
    set dac {}
    for {set code 0} {$code < 64} {incr code} {
        lappend dac $code [expr {$code == 39 ? 0.5 : 0.0}]
    }
    set file [tank mapped dac $dac varactor {-1.0 1.0e-12 0.0 1.0e-12 0.2 1.25e-12 1.0 1.25e-12}]
    # word 33/3 gives code 39 at band 15 and code 33 at band 0
    list [expr {[relative [frequency $file 15 0.3] 2.5741272e9] < 1e-5}] \
        [expr {[relative [frequency $file 0 0.3] 2.8835425e9] < 1e-5}]
} -result {1 1}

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
    frequency [tank narrow varactor {0.0 1.0e-12 0.1 1.0e-12}] 0 0.55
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

test model_tank-2.5 {the running pair at one band only fails} -body {
    frequency [tank single active {3 0.0}] 0 0.55
} -returnCodes error -match glob -result {*running pair at exactly two bands*}

test model_tank-2.4 {a missing parameter file fails} -body {
    frequency [file join $scratch absent.txt] 0 0.55
} -returnCodes error -match glob -result {*can't open the parameter file*}

file delete -force $scratch
cleanupTests
