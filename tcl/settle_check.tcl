#!/usr/bin/env tclsh
# Gate bias against VBIAS at the start of the averaging window, both half-window frequencies,
# and the same runs at half the time step

source [file join [file dirname [file normalize [info script]]] freqrun.tcl]

set settings [freqrun::environment]
lassign [freqrun::default_word] offset slope
set codes [freqrun::codes $settings $offset $slope]
set step $freqrun::step_ps
set half [expr {$step / 2.0}]
set runs {}
foreach {band vtune} {15 0.45 0 0.8} {
    foreach {label value} [list step $step half $half] {
        lappend runs [dict create name settle_b${band}_v${vtune}_$label band $band vtune $vtune \
                          code [dict get $codes $band] step_ps $value]
    }
}
lassign [freqrun::measure $settings $runs] run halfRun highRun highHalfRun

puts [format "settle: band 15, code %d, Vtune 0.45 V, window from %.1f ns, %.1f s of analysis at %g ps" \
          [dict get $run code] [expr {[dict get $run t_first] * 1e9}] [dict get $run cpu_s] $step]
puts [format "gate_offset_mv = %.4f" [expr {[dict get $run gate_offset_v] * 1e3}]]
puts [format "vbias_shift_mv = %.4f" [expr {[dict get $run vbias_shift_v] * 1e3}]]
puts [format "f_first_ghz = %.6f" [expr {[dict get $run f_first_hz] / 1e9}]]
puts [format "f_second_ghz = %.6f" [expr {[dict get $run f_second_hz] / 1e9}]]
puts [format "half_difference_pct = %.4f" \
          [expr {100.0 * abs([dict get $run f_first_hz] - [dict get $run f_second_hz]) / [dict get $run f_hz]}]]
puts [format "run_cpu_s = %.1f" [dict get $run cpu_s]]

# time step: each point at the chosen step against half of it
foreach {name coarse fine} [list b15 $run $halfRun b0 $highRun $highHalfRun] {
    puts [format "step: band %d at %.2f V, %.6f GHz at %g ps, %.6f GHz at %g ps, %.1f and %.1f s" \
              [dict get $coarse band] [dict get $coarse vtune] [expr {[dict get $coarse f_hz] / 1e9}] $step \
              [expr {[dict get $fine f_hz] / 1e9}] $half [dict get $coarse cpu_s] [dict get $fine cpu_s]]
    puts [format "step_difference_${name}_pct = %.4f" \
              [expr {100.0 * ([dict get $fine f_hz] - [dict get $coarse f_hz]) / [dict get $fine f_hz]}]]
}
