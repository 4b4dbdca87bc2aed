#!/usr/bin/env tclsh
# Centre KVCO of bands 0 and 15 at low DAC codes, to find where the varactors' slope turns over

source [file join [file dirname [file normalize [info script]]] freqrun.tcl]
source [file join $freqrun::root tcl trimfit.tcl]

namespace eval turnover {
    variable codes {16 20 24 28 32}
    variable bands {0 15}
}

set settings [freqrun::environment]
set tag [freqrun::tag $settings]

# A word with slope 0 gives every band the offset as its code, through the map.
set runs {}
foreach code $turnover::codes {
    set codes [freqrun::codes $settings $code 0]
    foreach band $turnover::bands {
        foreach vtune {0.45 0.65} {
            lappend runs [dict create name c${code}_b${band}_v$vtune band $band vtune $vtune \
                              code [dict get $codes $band]]
        }
    }
}
set results [freqrun::measure $settings $runs]

puts "turnover at [dict get $settings corner] ([dict get $settings vdd] V, [dict get $settings temp] C), $tag"
puts "code  band 0 KVCO  band 15 KVCO  (MHz/V)"
set lowest {}
foreach code $turnover::codes {
    set kvco [trimfit::kvco [lrange $results 0 3]]
    set results [lrange $results 4 end]
    puts [format "%4d  %11.1f  %12.1f" $code [dict get $kvco 0] [dict get $kvco 15]]
    if {[dict get $kvco 0] > 0 && [dict get $kvco 15] > 0} {
        if {$lowest eq ""} {
            set lowest $code
        }
    } else {
        set lowest {}
    }
}
if {$lowest eq ""} {
    puts "turnover: no code measured gives both end bands a positive KVCO"
} else {
    puts "lowest_positive_code = $lowest"
}
