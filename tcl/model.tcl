#!/usr/bin/env tclsh
# Real-number model against the transistors at bands 0, 7 and 15 and Vtune 0.3, 0.55 and 0.8 V

source [file join [file dirname [file normalize [info script]]] freqrun.tcl]
source [file join $freqrun::root tcl modelblocks.tcl]

set settings [freqrun::environment]
if {[info exists ::env(MODEL_WORKERS)]} {
    set freqrun::workers $::env(MODEL_WORKERS)
}
set tag [freqrun::tag $settings]
lassign [freqrun::default_word] offset slope
set codes [freqrun::codes $settings $offset $slope]
set dir [dict get $settings dir]
puts "model at [dict get $settings corner] ([dict get $settings vdd] V, [dict get $settings temp] C),\
    word $offset/$slope, $tag"

# block runs
set parameters [modelblocks::measure $settings $codes $freqrun::workers]
set parameterFile [modelblocks::write_parameters [file join $dir model_parameters.txt] $parameters]
modelblocks::report $parameters
flush stdout

# the model in Icarus
set bands {0 7 15}
set vtunes {0.3 0.55 0.8}
set points {}
foreach band $bands {
    foreach vtune $vtunes {
        lappend points $band $vtune
    }
}
set model [modelblocks::model_points [file join $dir model_icarus] $parameterFile $offset $slope $points]
set blockSeconds [modelblocks::cpu_seconds]

# the same points on transistors
set runs {}
foreach {band vtune} $points {
    lappend runs [dict create name model_b${band}_v$vtune band $band vtune $vtune code [dict get $codes $band]]
}
set transistors [freqrun::measure $settings $runs]
set totalSeconds [modelblocks::cpu_seconds]

puts "band  code  vtune  model GHz   transistors GHz  error %  ($tag)"
set errors {}
foreach point $model run $transistors {
    set error [modelblocks::error_pct [dict get $point f_hz] [dict get $run f_hz]]
    lappend errors [expr {abs($error)}]
    puts [format "%4d  %4d  %5.2f  %.5f     %.5f          %+.3f" [dict get $run band] [dict get $point code] \
              [dict get $run vtune] [expr {[dict get $point f_hz] / 1e9}] [expr {[dict get $run f_hz] / 1e9}] $error]
}
puts [format "cpu: block runs and model %.0f s, transistor runs %.0f s" $blockSeconds [expr {$totalSeconds - $blockSeconds}]]
puts [format "cpu_s = %.0f" $totalSeconds]
puts [format "error_max_pct = %.4f" [tcl::mathfunc::max {*}$errors]]
