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

# KVCO against code with a turnover and a peak: a cubic in (top - code) that is 0 at zero, kvco1
# at code1 and peak at top, where it has its maximum. It falls above top.
proc hump {zero code1 kvco1 top peak code} {
    set d0 [expr {double($top - $zero)}]
    set d1 [expr {double($top - $code1)}]
    set drop1 [expr {$peak - $kvco1}]
    set determinant [expr {$d0**2 * $d1**3 - $d1**2 * $d0**3}]
    set a [expr {($peak * $d1**3 - $drop1 * $d0**3) / $determinant}]
    set b [expr {($d0**2 * $drop1 - $d1**2 * $peak) / $determinant}]
    set d [expr {$top - $code}]
    expr {$peak - $a * $d**2 - $b * $d**3}
}

proc humps {log curve0 curve15 offset slope} {
    upvar #0 $log calls
    lassign [mapCodes $offset $slope] code0 code15
    lappend calls [list $offset $slope]
    dict create 0 [list $code0 [hump {*}$curve0 $code0]] 15 [list $code15 [hump {*}$curve15 $code15]]
}

# band 0 crosses 100 MHz/V at code 40 and peaks at 136 at 57, band 15 at 48 and 112 at 60
set band0 {28 40 100.0 57 136.0}
set band15 {28 48 100.0 60 112.0}

proc codes0 {calls} {
    lmap call $calls {lindex [mapCodes {*}$call] 0}
}

test trimfit-5.1 {the synthetic curves turn over near 28 and peak near 57 and 60} -body {
    lmap code {20 28 40 57 63} {format %.1f [hump {*}$band0 $code]}
} -result {-119.3 0.0 100.0 136.0 134.1}

test trimfit-5.2 {from 56/-8, near the peak, band 0 steps down and the search lands on the target} -body {
    set calls {}
    set result [trimfit::search [list humps calls $band0 $band15] 56 -8 100.0]
    list [dict get $result offset] [dict get $result slope] [dict get $result within] \
        [lindex $calls 1] [tcl::mathfunc::max {*}[codes0 $calls]] [llength $calls]
} -result {40 4 1 {50 -2} 56 5}

test trimfit-5.3 {from 63/0, past the peak at both end bands, the search comes down to the target} -body {
    set calls {}
    set result [trimfit::search [list humps calls $band0 $band15] 63 0 100.0]
    list [dict get $result offset] [dict get $result slope] [dict get $result within] [codes0 $calls]
} -result {40 4 1 {63 57 51 39 41 40}}

test trimfit-5.4 {from over the target on the rising branch, both end bands step down first} -body {
    # 46/2: band 0 at code 46 reads 123.2 MHz/V and band 15 at code 50 reads 103.9
    set calls {}
    set result [trimfit::search [list humps calls $band0 $band15] 46 2 100.0]
    list [dict get $result offset] [dict get $result slope] [dict get $result within] \
        [lmap call [lrange $calls 0 1] {mapCodes {*}$call}]
} -result {40 4 1 {{46 50} {40 44}}}

test trimfit-5.5 {from under the turnover, both end bands step up to the target} -body {
    set calls {}
    set result [trimfit::search [list humps calls $band0 $band15] 20 0 100.0]
    list [dict get $result offset] [dict get $result slope] [dict get $result within] [codes0 $calls]
} -result {40 4 1 {20 26 32 38 39 40}}

test trimfit-5.6 {a band that peaks under the target stops the search with the reason} -body {
    # band 15 peaks at 90 MHz/V at code 60
    set calls {}
    set result [trimfit::search [list humps calls $band0 {28 48 80.0 60 90.0}] 56 -8 100.0]
    list [dict get $result within] [dict get $result reason]
} -result {0 {the search came back to word 40/12: band 15 stays under the target up to code 63 (89.5 MHz/V)}}

# Recorded centre KVCO at slow, extracted: the turnover run, the trim from the default word and the
# trim from 56/-8 that ended at 63/-9 (band 0 at 56, 62 and 63, band 15 at 41 and 46). Band 0 at
# 45 and 50 and band 15 above 47 are filled in for the test.
set slow0 {16 -79.7 20 -53.2 24 -19.8 28 17.1 32 52.2 33 60.3 39 98.7 45 119.0 50 130.0 56 136.3 62 136.0 63 135.5}
set slow15 {16 -69.9 20 -52.0 24 -28.8 28 -1.5 32 26.7 39 69.0 41 78.4 45 93.4 46 96.4 47 99.2 52 110.0 56 115.0 63 117.0}

test trimfit-5.7 {on the slow points from 56/-8, the search goes down the range, not to 63/-9} -body {
    set calls {}
    set result [trimfit::search [list tabled calls $slow0 $slow15] 56 -8 100.0]
    list [dict get $result offset] [dict get $result slope] [format %.3f [dict get $result worst]] \
        [tcl::mathfunc::max {*}[codes0 $calls]] [dict get $result reason]
} -result {40 4 0.021 56 {the search came back to word 40/4 (codes 40 and 47 asked for)}}

test trimfit-5.8 {from the default word, the recorded words of each corner come back in the same order} -body {
    # typical and fast: the trim from the default word, extracted, with straight lines beyond
    set typical0 {0 -200.0 33 71.2 38 103.0 39 108.1 63 150.0}
    set typical15 {0 -200.0 39 81.2 44 101.3 45 104.3 63 150.0}
    set fast0 {0 -200.0 33 77.3 37 100.1 39 109.6 63 150.0}
    set fast15 {0 -200.0 39 88.3 43 103.0 45 108.8 63 150.0}
    lmap {table0 table15} [list $slow0 $slow15 $typical0 $typical15 $fast0 $fast15] {
        set calls {}
        trimfit::search [list tabled calls $table0 $table15] 33 3 100.0
        set calls
    }
} -result {{{33 3} {39 3} {39 4}} {{33 3} {39 3} {38 3}} {{33 3} {39 3} {37 3}}}

test trimfit-4.9 {with each band's gain the first step reaches the word kept at each corner} -body {
    # KVCO against code at typical, slow and fast on the extracted core: the points at codes 36
    # to 48 are the trim runs of the CI run of commit 1c422c8 (default word 36/3), except band
    # 15's code 48 at fast, which that run did not measure. That point and the ends at codes 30
    # and 63 are made up to close each table.
    set curves {
        {30 55 36 87.5 38 99.9 42 119.7 63 200} {30 70 42 94.0 44 101.9 48 114.0 63 150}
        {30 45 36 78.5 40 102.3 42 111.6 63 200} {30 40 42 83.5 46 99.6 48 106.0 63 150}
        {30 60 36 91.5 38 102.5 42 120.7 63 200} {30 75 42 99.7 48 120.0 63 150}
    }
    lmap {table0 table15} $curves {
        set calls {}
        set result [trimfit::search [list tabled calls $table0 $table15] 36 3 100.0 -gain {0 5.4 15 3.75}]
        list [dict get $result offset]/[dict get $result slope] $calls
    }
} -result {{38/3 {{36 3} {38 3}}} {40/3 {{36 3} {40 3}}} {38/2 {{36 3} {38 2}}}}

test trimfit-4.10 {without a gain the same curves take the probe first, one word more} -body {
    set curves {
        {30 55 36 87.5 38 99.9 42 119.7 63 200} {30 70 42 94.0 44 101.9 48 114.0 63 150}
        {30 45 36 78.5 40 102.3 42 111.6 63 200} {30 40 42 83.5 46 99.6 48 106.0 63 150}
        {30 60 36 91.5 38 102.5 42 120.7 63 200} {30 75 42 99.7 48 120.0 63 150}
    }
    lmap {table0 table15} $curves {
        set calls {}
        set result [trimfit::search [list tabled calls $table0 $table15] 36 3 100.0]
        list [dict get $result offset]/[dict get $result slope] [llength $calls]
    }
} -result {{38/3 3} {40/3 3} {38/2 3}}

# one band's next code

test trimfit-6.1 {one point over the target steps down by the probe, one under it steps up} -body {
    list [dict get [trimfit::NextCode {{56 136.3}} 100.0 6 0.02] code] \
        [dict get [trimfit::NextCode {{41 78.4}} 100.0 6 0.02] code]
} -result {50 47}

test trimfit-6.11 {one point and a gain: the error over the gain, at least one code, at most the probe} -body {
    list [dict get [trimfit::NextCode {{36 87.5}} 100.0 6 0.02 5.4] code] \
        [dict get [trimfit::NextCode {{44 112.0}} 100.0 6 0.02 3.75] code] \
        [dict get [trimfit::NextCode {{36 40.0}} 100.0 6 0.02 5.4] code] \
        [dict get [trimfit::NextCode {{36 97.5}} 100.0 6 0.01 5.4] code]
} -result {38 41 42 37}

test trimfit-6.2 {a point past the peak never enters the secant} -body {
    # the secant from 38 to 63 would give 44
    trimfit::NextCode {{38 88.8} {57 136.0} {63 134.1}} 100.0 6 0.02
} -result {code 43 note {}}

test trimfit-6.3 {a point past the peak steps the band down from the peak} -body {
    dict get [trimfit::NextCode {{63 134.1} {57 136.0}} 100.0 6 0.02] code
} -result 51

test trimfit-6.4 {two points over the target reach at most twice the probe below the nearer} -body {
    # the secant gives 8
    dict get [trimfit::NextCode {{50 131.4} {56 135.9}} 100.0 6 0.02] code
} -result 38

test trimfit-6.5 {a depletion point under rising points over the target halves the gap} -body {
    dict get [trimfit::NextCode {{20 -50.0} {50 131.4} {56 135.9}} 100.0 6 0.02] code
} -result 35

test trimfit-6.6 {depletion points alone step up from the highest} -body {
    dict get [trimfit::NextCode {{22 -30.0} {16 -80.0}} 100.0 6 0.02] code
} -result 28

test trimfit-6.7 {a point within the tolerance keeps its code} -body {
    trimfit::NextCode {{34 70.0} {40 99.0} {46 120.0}} 100.0 6 0.02
} -result {code 40 note {}}

test trimfit-6.8 {adjacent codes on both sides of the target keep the nearer and say so} -body {
    list [trimfit::NextCode {{35 104.3} {34 97.0}} 100.0 6 0.02] \
        [dict get [trimfit::NextCode {{34 95.0} {35 104.3}} 100.0 6 0.02] code]
} -result {{code 34 note {has no code between code 34 (97.0 MHz/V) and code 35 (104.3 MHz/V)}} 35}

test trimfit-6.9 {the ends of the code range} -body {
    list [trimfit::NextCode {{57 90.0} {63 95.0}} 100.0 6 0.02] \
        [trimfit::NextCode {{57 -5.0} {63 -1.0}} 100.0 6 0.02]
} -result {{code 63 note {stays under the target up to code 63 (95.0 MHz/V)}} {code 63 note {has no positive KVCO up to code 63 (-1.0 MHz/V)}}}

test trimfit-6.10 {a peak under the target} -body {
    list [dict get [trimfit::NextCode {{54 88.0} {60 90.0} {63 89.0}} 100.0 6 0.02] code] \
        [trimfit::NextCode {{54 88.0} {60 90.0} {61 89.8} {63 89.0}} 100.0 6 0.02]
} -result {61 {code 60 note {peaks under the target, at code 60 (90.0 MHz/V) with code 61 (89.8 MHz/V) past the peak}}}

# start word

test trimfit-7.1 {a start word as OFFSET/SLOPE} -body {
    list [trimfit::parse_word 56/-8] [trimfit::parse_word 33/3] [trimfit::parse_word 0/31] [trimfit::parse_word 63/-32]
} -result {{56 -8} {33 3} {0 31} {63 -32}}

test trimfit-7.2 {a garbled or out-of-range start word fails} -body {
    lmap text {56 56/ /-8 56/-8/1 64/0 56/-33 56/32 -1/3 {56 -8} 56/-8x {}} {
        expr {[catch {trimfit::parse_word $text} message] && [string match "trimfit: word *" $message]}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test trimfit-4.5 {a failed measurement stops the search} -body {
    trimfit::search {apply {{offset slope} {error "ngspice failed"}}} 31 4 100.0
} -returnCodes error -result {ngspice failed}

test trimfit-4.6 {an unknown option fails} -body {
    trimfit::search {turnover calls 0 3.0 0 2.5} 31 4 100.0 -rows 3
} -returnCodes error -result {trimfit: unknown option -rows}

cleanupTests
