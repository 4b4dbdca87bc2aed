# Tests of the trim fit

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl freq.tcl]
source [file join $root tcl trimfit.tcl]

# one band's code for the target

test trimfit-1.1 {code on a rising secant} -body {
    # 83 MHz/V at 31 and 128 at 37: 100 falls at 31 + 17 * 6 / 45 = 33.27
    trimfit::code 31 83.0 37 128.0 100.0
} -result 33

test trimfit-1.2 {the two codes in either order give the same answer} -body {
    list [trimfit::code 39 88.5 45 106.9 100.0] [trimfit::code 45 106.9 39 88.5 100.0]
} -result {43 43}

test trimfit-1.3 {a target below both points extrapolates downward} -body {
    trimfit::code 40 90.0 46 120.0 60.0
} -result 34

test trimfit-1.4 {a falling secant moves the other way} -body {
    trimfit::code 50 110.0 56 95.0 100.0
} -result 54

test trimfit-1.5 {codes clamp to 0 and 63} -body {
    list [trimfit::code 60 90.0 62 92.0 200.0] [trimfit::code 2 90.0 4 92.0 10.0]
} -result {63 0}

test trimfit-1.6 {no slope between the two codes fails} -body {
    trimfit::code 31 90.0 37 90.0 100.0
} -returnCodes error -match glob -result {trimfit: no KVCO slope*}

# the word

test trimfit-2.1 {word from the end-band codes} -body {
    # 8 * (43 - 33) / 15 = 5.33 eighths
    trimfit::word 33 43
} -result {33 5}

test trimfit-2.2 {a falling code gives a negative slope} -body {
    trimfit::word 40 30
} -result {40 -5}

test trimfit-2.3 {slope clamps to six bits} -body {
    list [trimfit::word 0 63] [trimfit::word 63 0]
} -result {{0 31} {63 -32}}

# KVCO per band from runs

test trimfit-3.1 {centre KVCO per band, runs in any order} -body {
    set runs [list \
        [dict create band 15 vtune 0.65 f_hz 2.6892e9] \
        [dict create band 0 vtune 0.45 f_hz 3.0400e9] \
        [dict create band 15 vtune 0.45 f_hz 2.6692e9] \
        [dict create band 0 vtune 0.65 f_hz 3.0600e9]]
    set kvco [trimfit::kvco $runs]
    list [format %.1f [dict get $kvco 0]] [format %.1f [dict get $kvco 15]]
} -result {100.0 100.0}

test trimfit-3.2 {a swapped pair of Vtune points gives a negative KVCO} -body {
    set runs [list [dict create band 0 vtune 0.45 f_hz 3.06e9] [dict create band 0 vtune 0.65 f_hz 3.04e9]]
    format %.1f [dict get [trimfit::kvco $runs] 0]
} -result -100.0

test trimfit-3.3 {a band without both Vtune points fails} -body {
    trimfit::kvco [list [dict create band 5 vtune 0.45 f_hz 2.9e9]]
} -returnCodes error -result {trimfit: band 5 has no run at 0.65 V}

# word search on synthetic KVCO-against-code curves, through a map like the RTL's

proc mapCodes {offset slope} {
    set code15 [expr {min(63, max(0, $offset + (($slope * 15 + 4) >> 3)))}]
    list $offset $code15
}

# Each band's KVCO is negative below its turnover code and rises by a fixed step per code above it.
proc turnover {log turn0 step0 turn15 step15 offset slope} {
    upvar #0 $log calls
    lassign [mapCodes $offset $slope] code0 code15
    lappend calls [list $offset $slope]
    dict create 0 [list $code0 [expr {$step0 * ($code0 - $turn0)}]] \
        15 [list $code15 [expr {$step15 * ($code15 - $turn15)}]]
}

test trimfit-4.1 {started on the rising branch, the search lands on the target} -body {
    set calls {}
    set result [trimfit::search {turnover calls 0 3.0 0 2.45} 31 4 100.0]
    list [dict get $result offset] [dict get $result slope] [dict get $result within] \
        [format %.1f [lindex [dict get $result measured] 1 1]] [llength $calls]
} -result {33 4 1 99.0 3}

test trimfit-4.2 {started below the turnover, no point with KVCO at or below zero enters a secant} -body {
    set calls {}
    set result [trimfit::search {turnover calls 22 10.0 20 5.0} 10 4 100.0]
    list [dict get $result offset] [dict get $result slope] [dict get $result within] \
        [dict get $result reason] [expr {[dict get $result rounds] <= 6}]
} -result {32 4 1 {} 1}

test trimfit-4.3 {codes too coarse for the tolerance stop with the nearest word and a reason} -body {
    set calls {}
    set result [trimfit::search {turnover calls 22 8.0 26 7.0} 10 4 100.0]
    list [dict get $result offset] [dict get $result slope] [dict get $result within] \
        [string match {*came back to word*} [dict get $result reason]] \
        [lmap band {0 15} {lindex [dict get $result measured] [expr {$band == 0 ? 1 : 3}] 1}]
} -result {34 3 0 1 {96.0 98.0}}

test trimfit-4.4 {a varactor that never tunes the right way stops within its count} -body {
    set calls {}
    set result [trimfit::search {turnover calls 80 1.0 80 1.0} 31 4 100.0 -rounds 4]
    list [dict get $result within] [dict get $result worst] [llength $calls] \
        [dict get $result reason]
} -result {0 Inf 5 {no word within 2.0% of 100.0 MHz/V after 4 rounds}}

# KVCO against code interpolated in a table, as measured at slow
proc tabled {log table0 table15 offset slope} {
    upvar #0 $log calls
    lassign [mapCodes $offset $slope] code0 code15
    lappend calls [list $offset $slope]
    dict create 0 [list $code0 [interpolate $table0 $code0]] 15 [list $code15 [interpolate $table15 $code15]]
}

proc interpolate {table code} {
    foreach {code1 kvco1} [lrange $table 0 end-2] {code2 kvco2} [lrange $table 2 end] {
        if {$code >= $code1 && $code <= $code2} {
            return [expr {$kvco1 + ($kvco2 - $kvco1) * ($code - $code1) / double($code2 - $code1)}]
        }
    }
    error "code $code is off the table"
}

test trimfit-4.7 {a code measured at two words does not send the search up the range} -body {
    set calls {}
    set result [trimfit::search {tabled calls {33 81.5 35 96.8 36 103.7 39 121.1 63 200.0} \
                                  {33 40.0 39 73.9 45 97.8 46 100.6 47 103.3 52 112.5 63 130.0}} 33 3 100.0]
    list [dict get $result offset] [dict get $result slope] \
        [expr {[lsearch -exact $calls {45 1}] < 0}] [llength $calls]
} -result {36 5 1 3}

test trimfit-4.5 {a failed measurement stops the search} -body {
    trimfit::search {apply {{offset slope} {error "ngspice failed"}}} 31 4 100.0
} -returnCodes error -result {ngspice failed}

test trimfit-4.6 {an unknown option fails} -body {
    trimfit::search {turnover calls 0 3.0 0 2.5} 31 4 100.0 -rows 3
} -returnCodes error -result {trimfit: unknown option -rows}

cleanupTests
