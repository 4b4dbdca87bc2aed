#!/usr/bin/env tclsh
# Trim of the band-to-bias word at one corner, with the range, overlap and KVCO figures

source [file join [file dirname [file normalize [info script]]] freqrun.tcl]
source [file join $freqrun::root tcl figures.tcl]
source [file join $freqrun::root tcl trimfit.tcl]

namespace eval trim {
    # the search's aim and bounds, shared with the model's trim
    variable target $trimfit::target
    variable tolerance $trimfit::tolerance
    variable probe $trimfit::probe
    variable rounds $trimfit::rounds
    variable bands {0 5 10 15}
    # Rise of the end bands' centre KVCO per code near the target, MHz/V, which sizes each band's
    # first step. On the extracted core in the CI run of commit 1c422c8, six codes up from the
    # default word raised band 0 by 5.4, 5.5 and 4.9 MHz/V per code at typical, slow and fast,
    # and band 15 by 3.3 and 3.75 at typical and slow. Replayed on that run's figures (trimfit
    # tests), the search from the default word then reaches the word it kept at each corner,
    # 38/3, 40/3 and 38/2, in one step instead of two, four frequency runs fewer a corner.
    variable gain {0 5.4 15 3.75}

    # centre KVCO and code of each band measured, by word
    variable measured [dict create]
}

proc trim::runs {prefix codes bands vtunes} {
    set runs {}
    foreach band $bands {
        foreach vtune $vtunes {
            lappend runs [dict create name ${prefix}_b${band}_v$vtune band $band vtune $vtune \
                              code [dict get $codes $band]]
        }
    }
    return $runs
}

# Centre KVCO at several words in one batch of runs: a list of word and bands pairs
proc trim::measure_words {settings requests} {
    variable measured
    set runs {}
    set codesByWord [dict create]
    foreach {word bands} $requests {
        lassign $word offset slope
        set codes [freqrun::codes $settings $offset $slope]
        dict set codesByWord $word $codes
        lappend runs {*}[runs w${offset}_[string map {- m} $slope] $codes $bands {0.45 0.65}]
    }
    set results [freqrun::measure $settings $runs]
    foreach {word bands} $requests {
        set count [expr {2 * [llength $bands]}]
        set kvco [trimfit::kvco [lrange $results 0 [expr {$count - 1}]]]
        set results [lrange $results $count end]
        foreach band $bands {
            dict set measured $word $band [list [dict get $codesByWord $word $band] [dict get $kvco $band]]
        }
    }
}

# Largest over smallest KVCO, or the band that keeps it from being formed
proc trim::ratio {name values} {
    variable bands
    foreach band $bands value $values {
        if {!($value > 0)} {
            puts [format "trim: %s cannot be formed, band %d has a centre KVCO of %.1f MHz/V" $name $band $value]
            return
        }
    }
    puts [format "%s = %.4f" $name [figures::ratio $values]]
}

# The search's measurement: bands 0 and 15 at a word, from what was already run where it can
proc trim::end_bands {settings offset slope} {
    variable measured
    set word [list $offset $slope]
    if {![dict exists $measured $word 0] || ![dict exists $measured $word 15]} {
        measure_words $settings [list $word {0 15}]
    }
    set result [dict create]
    foreach band {0 15} {
        dict set result $band [dict get $measured $word $band]
    }
    puts [format "word %2d/%-3d band 0: code %2d, %6.1f MHz/V  band 15: code %2d, %6.1f MHz/V" $offset $slope \
              {*}[dict get $result 0] {*}[dict get $result 15]]
    flush stdout
    return $result
}

set settings [freqrun::environment]
if {[info exists ::env(TRIM_WORKERS)]} {
    set freqrun::workers $::env(TRIM_WORKERS)
}
set tag [freqrun::tag $settings]
set default [freqrun::default_word]
set start $default
if {[info exists ::env(SIGNOFF_START)] && $::env(SIGNOFF_START) ne ""} {
    set start [trimfit::parse_word $::env(SIGNOFF_START)]
}
puts "trim at [dict get $settings corner] ([dict get $settings vdd] V, [dict get $settings temp] C), $tag"
puts "default word: offset [lindex $default 0], slope [lindex $default 1]"
puts "start word: offset [lindex $start 0], slope [lindex $start 1]"

# Untrimmed KVCO of every band, and the end bands of the start word, in one batch. The search's
# first step waits for the start word, because its direction follows the sign of each band's error.
set requests [list $default $trim::bands]
if {$start ne $default} {
    lappend requests $start {0 15}
}
trim::measure_words $settings $requests

# search
set result [trimfit::search [list trim::end_bands $settings] {*}$start $trim::target \
                -tolerance $trim::tolerance -rounds $trim::rounds -probe $trim::probe -gain $trim::gain]
set trimmedWord [list [dict get $result offset] [dict get $result slope]]
puts "trimmed word: offset [lindex $trimmedWord 0], slope [lindex $trimmedWord 1],\
    worst end band [format %.1f [expr {100 * [dict get $result worst]}]]% from $trim::target MHz/V"
if {![dict get $result within]} {
    puts "trim: no word came within [expr {100 * $trim::tolerance}]% of the target: [dict get $result reason]"
}

# trimmed bands 5 and 10, range and overlap
set codes [freqrun::codes $settings {*}$trimmedWord]
set results [freqrun::measure $settings [concat \
    [trim::runs trimmed $codes {5 10} {0.45 0.65}] \
    [trim::runs range $codes {0 15} {0.3 0.8}] \
    [trim::runs overlap $codes {7 8} {0.3 0.8}]]]
set kvco [trimfit::kvco [lrange $results 0 3]]
foreach band {5 10} {
    dict set trim::measured $trimmedWord $band [list [dict get $codes $band] [dict get $kvco $band]]
}
foreach run [lrange $results 4 end] {
    dict set f [dict get $run band] [dict get $run vtune] [dict get $run f_hz]
}

puts "band  code untrimmed  KVCO untrimmed  code trimmed  KVCO trimmed  (MHz/V, $tag)"
set untrimmed {}
set trimmed {}
foreach band $trim::bands {
    lassign [dict get $trim::measured $default $band] codeBefore before
    lassign [dict get $trim::measured $trimmedWord $band] codeAfter after
    lappend untrimmed $before
    lappend trimmed $after
    puts [format "%4d  %15d  %14.1f  %12d  %12.1f" $band $codeBefore $before $codeAfter $after]
}
set ends [dict create]
foreach band {0 15} {
    dict set ends "band $band" [list [dict get $f $band 0.3] [dict get $f $band 0.8]]
}
foreach band {0 15 7 8} {
    puts [format "band %2d: %.4f to %.4f GHz" $band [expr {[dict get $f $band 0.3] / 1e9}] [expr {[dict get $f $band 0.8] / 1e9}]]
}
set range [figures::range $ends]

# figures
puts [format "f_low_ghz = %.5f" [expr {[dict get $range low_value] / 1e9}]]
puts [format "f_high_ghz = %.5f" [expr {[dict get $range high_value] / 1e9}]]
puts [format "overlap78_pct = %.2f" [figures::overlap_pct \
    [dict get $f 7 0.3] [dict get $f 7 0.8] [dict get $f 8 0.3] [dict get $f 8 0.8]]]
puts [format "kvco_min_mhz_v = %.2f" [figures::lowest [concat $untrimmed $trimmed]]]
puts [format "kvco_max_mhz_v = %.2f" [figures::highest [concat $untrimmed $trimmed]]]
trim::ratio kvco_ratio $trimmed
trim::ratio kvco_ratio_untrimmed $untrimmed
