#!/usr/bin/env tclsh
# Least overlap of adjacent bands in the model, from block runs of one mismatch sample

source [file join [file dirname [file normalize [info script]]] freqrun.tcl]
source [file join $freqrun::root tcl modelblocks.tcl]
source [file join $freqrun::root tcl figures.tcl]

set settings [freqrun::environment]
if {[info exists ::env(MODEL_WORKERS)]} {
    set freqrun::workers $::env(MODEL_WORKERS)
}
set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : "none"}]
lassign [freqrun::default_word] offset slope
set codes [freqrun::codes $settings $offset $slope]
set dir [dict get $settings dir]
puts "model_mc at [dict get $settings corner] ([dict get $settings vdd] V, [dict get $settings temp] C),\
    word $offset/$slope, seed $seed, [freqrun::tag $settings]"

# The overlap reads the ends of Vtune only, so the references stand there and the varactor
# table is taken at their mean amplitude alone, which halves the block runs.
set vtunes [list $modelblocks::vtune_low $modelblocks::vtune_high]
set parameters [modelblocks::measure $settings $codes $freqrun::workers $vtunes 1]
set parameterFile [modelblocks::write_parameters [file join $dir model_parameters.txt] $parameters]
modelblocks::report $parameters

set points {}
for {set band 0} {$band < 16} {incr band} {
    lappend points $band $modelblocks::vtune_low $band $modelblocks::vtune_high
}
set model [modelblocks::model_points [file join $dir model_icarus] $parameterFile $offset $slope $points]
set ends [modelblocks::band_ends $model]
set overlaps [modelblocks::overlaps $ends]

puts "band  code  f(0.3 V) GHz  f(0.8 V) GHz  overlap with next %"
for {set band 0} {$band < 16} {incr band} {
    lassign [dict get $ends $band] low high
    set overlap [expr {$band < 15 ? [format %.2f [dict get $overlaps $band]] : ""}]
    puts [format "%4d  %4d  %.5f       %.5f       %s" $band [dict get $codes $band] \
              [expr {$low / 1e9}] [expr {$high / 1e9}] $overlap]
}
puts [format "cpu_s = %.0f" [modelblocks::cpu_seconds]]
puts [format "overlap_min_pct = %.2f" [figures::lowest [dict values $overlaps]]]
