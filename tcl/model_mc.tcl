#!/usr/bin/env tclsh
# Least overlap of adjacent bands in the model at the word that the model trims to, one mismatch sample

source [file join [file dirname [file normalize [info script]]] freqrun.tcl]
source [file join $freqrun::root tcl modelblocks.tcl]
source [file join $freqrun::root tcl figures.tcl]
source [file join $freqrun::root tcl trimfit.tcl]
source [file join $freqrun::root tcl modeltrim.tcl]

set settings [freqrun::environment]
if {[info exists ::env(MODEL_WORKERS)]} {
    set freqrun::workers $::env(MODEL_WORKERS)
}
set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : "none"}]
lassign [freqrun::default_word] offset slope
set codes [freqrun::codes $settings $offset $slope]
puts "model_mc at [dict get $settings corner] ([dict get $settings vdd] V, [dict get $settings temp] C),\
    default word $offset/$slope, seed $seed, [freqrun::tag $settings]"

# Block runs at the default word. The references stand at the ends of Vtune alone, which saves
# two oscillation runs. The running pair's share is near linear between them, and a third
# reference at 0.55 V moved the trimmed word's centre KVCO by 0.3% at most (nominal slow and fast),
# well inside the trim's tolerance. The varactor table is taken at the references' mean
# amplitude alone and grows only where a word of the search needs it.
set vtunes [list $modelblocks::vtune_low $modelblocks::vtune_high]
set parameters [modelblocks::measure $settings $codes $freqrun::workers $vtunes 1]
modelblocks::report $parameters
flush stdout
modeltrim::start $settings $parameters $freqrun::workers

# trim on the model
if {[catch {modeltrim::search $offset $slope} result]} {
    puts "model_mc: the trim search cannot run: $result"
    exit 1
}
set trimmed [list [dict get $result offset] [dict get $result slope]]
set measured [dict get $result measured]
puts [format "trimmed word %d/%d: band 0 at code %d, %.1f MHz/V, band 15 at code %d, %.1f MHz/V,\
    worst end band %.1f%% from %.0f MHz/V" {*}$trimmed {*}[dict get $measured 0] {*}[dict get $measured 15] \
          [expr {100 * [dict get $result worst]}] $trimfit::target]
if {![dict get $result within]} {
    puts "model_mc: no word came within [expr {100 * $trimfit::tolerance}]% of the target: [dict get $result reason]"
}

# bands at the trimmed word and at the default word
set ends [modeltrim::band_ends {*}$trimmed]
set overlaps [modelblocks::overlaps $ends]
set defaultOverlaps [modelblocks::overlaps [modeltrim::band_ends $offset $slope]]
set trimmedCodes [freqrun::codes $settings {*}$trimmed]

puts "band  code  f(0.3 V) GHz  f(0.8 V) GHz  overlap with next %  (word [join $trimmed /])"
for {set band 0} {$band < 16} {incr band} {
    lassign [dict get $ends $band] low high
    set overlap ""
    if {$band < 15} {
        set overlap [format %.2f [dict get $overlaps $band]]
    }
    puts [format "%4d  %4d  %.5f       %.5f       %s" $band [dict get $trimmedCodes $band] \
              [expr {$low / 1e9}] [expr {$high / 1e9}] $overlap]
}
puts [format "least overlap at the default word %d/%d: %.2f%%" $offset $slope \
          [figures::lowest [dict values $defaultOverlaps]]]

puts "trim_offset = [lindex $trimmed 0]"
puts "trim_slope = [lindex $trimmed 1]"
puts [format "cpu_s = %.0f" [modelblocks::cpu_seconds]]
puts [format "overlap_min_pct = %.2f" [figures::lowest [dict values $overlaps]]]
