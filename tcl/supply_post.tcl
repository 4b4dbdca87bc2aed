#!/usr/bin/env tclsh
# Frequency at the buffer output and supply current, averaged over settled periods of the supply bench

source [file join [file dirname [file normalize [info script]]] freqrun.tcl]

# The code and band arrive at 4 ns. VBIAS and the gate bias have settled by about 60 ns and f
# to 0.001% by 70 ns at typical.
set from 70e-9

if {![info exists ::env(SIGNOFF_DIR)]} {
    error "supply_post: SIGNOFF_DIR is not set; run this through signoff"
}
set raw [rawfile::read [file join $::env(SIGNOFF_DIR) run.raw]]
set time [rawfile::vector $raw time]
set result [freq::measure $time [rawfile::vector $raw v(outp)] [rawfile::vector $raw v(outn)] -from $from]
set current [freqrun::Average $time [rawfile::vector $raw i(vsupply)] \
                 [dict get $result t_first] [dict get $result t_last]]

puts [format "supply: %d periods from %.2f ns, halves %.6f and %.6f GHz" [dict get $result periods] \
          [expr {[dict get $result t_first] * 1e9}] [expr {[dict get $result f_first_hz] / 1e9}] \
          [expr {[dict get $result f_second_hz] / 1e9}]]
puts [format "f_ghz = %.6f" [expr {[dict get $result f_hz] / 1e9}]]
puts [format "idd_ma = %.4f" [expr {-$current * 1e3}]]
puts [format "buffer_swing_mv = %.1f" [expr {[dict get $result amplitude_v] * 1e3}]]
