#!/usr/bin/env tclsh
# Frequency at the buffer output and supply current, averaged over settled periods of the supply bench

source [file join [file dirname [file normalize [info script]]] freqrun.tcl]

# The code and band arrive at 4 ns, with VBIAS already at the code's level from the preset. The
# tank's start-up lifts VBIAS by about 10 mV, which the DAC's reservoir returns slowly, and f
# settles to 0.001% by 70 ns at typical.
set from 70e-9
set released 5e-9

if {![info exists ::env(SIGNOFF_DIR)]} {
    error "supply_post: SIGNOFF_DIR is not set; run this through signoff"
}
set raw [rawfile::read [file join $::env(SIGNOFF_DIR) run.raw]]
set time [rawfile::vector $raw time]
set result [freq::measure $time [rawfile::vector $raw v(outp)] [rawfile::vector $raw v(outn)] -from $from]

# Each select line must stay where the preset held it once the map drives it alone.
foreach line {r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0} {
    set values [rawfile::vector $raw v($line)]
    set held [freqrun::Average $time $values [expr {$released - 0.5e-9}] $released]
    set driven [freqrun::Average $time $values [dict get $result t_first] [dict get $result t_last]]
    if {abs($driven - $held) > 0.5} {
        error [format "supply_post: select %s was %.2f V under the preset and %.2f V from the map,\
            so the map's code is not the preset's" $line $held $driven]
    }
}

set current [freqrun::Average $time [rawfile::vector $raw i(vsupply)] \
                 [dict get $result t_first] [dict get $result t_last]]
set reference [freqrun::Average $time [rawfile::vector $raw i(vvref)] \
                   [dict get $result t_first] [dict get $result t_last]]

puts [format "supply: %d periods from %.2f ns, halves %.6f and %.6f GHz" [dict get $result periods] \
          [expr {[dict get $result t_first] * 1e9}] [expr {[dict get $result f_first_hz] / 1e9}] \
          [expr {[dict get $result f_second_hz] / 1e9}]]
puts [format "f_ghz = %.6f" [expr {[dict get $result f_hz] / 1e9}]]
puts [format "vdd_ma = %.4f" [expr {-$current * 1e3}]]
puts [format "vref_ua = %.2f" [expr {-$reference * 1e6}]]
puts [format "idd_ma = %.4f" [expr {-($current + $reference) * 1e3}]]
puts [format "buffer_swing_mv = %.1f" [expr {[dict get $result amplitude_v] * 1e3}]]
