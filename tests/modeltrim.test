# Tests of the trim on the model: the varactor table's growth, the centre KVCO and the search

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl freqrun.tcl]
source [file join $root tcl modelblocks.tcl]
source [file join $root tcl trimfit.tcl]
source [file join $root tcl modeltrim.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alykvco-modeltrim-[pid]]
file delete -force $scratch
file mkdir $scratch

# Stand-ins for the map, the block runs and the model in Icarus. The map is offset + slope/8 per
# band. The model's frequency rises with Vtune by a KVCO set by the code, held in ::kvcoOfCode.
proc stubs {} {
    rename freqrun::codes {}
    proc freqrun::codes {settings offset slope} {
        set codes [dict create]
        for {set band 0} {$band < 16} {incr band} {
            dict set codes $band [trimfit::clamp [expr {$offset + ($slope * $band) / 8}] 0 63]
        }
        return $codes
    }
    rename modelblocks::model_points {}
    proc modelblocks::model_points {dir parameterFile offset slope points} {
        set codes [freqrun::codes {} $offset $slope]
        set results {}
        foreach {band vtune} $points {
            set code [dict get $codes $band]
            lappend results [dict create band $band vtune [format %.6f $vtune] code $code \
                                 f_hz [expr {2.87e9 - 1e7 * $band + 1e6 * [{*}$::kvcoOfCode $code] * $vtune}]]
        }
        return $results
    }
    rename modelblocks::run {}
    proc modelblocks::run {dir decks workers} {
        set logs [dict create]
        foreach {name text} $decks {
            regexp {_([m0-9.]+)$} $name -> vgs
            set vgs [string map {m -} $vgs]
            set path [file join $dir $name.log]
            set channel [open $path w]
            puts $channel "drive_c = [expr {1e-12 + 1e-13 * $vgs}]"
            puts $channel "drive_g = 1e-4"
            close $channel
            dict set logs $name $path
        }
        lappend ::blockRuns {*}[dict keys $logs]
        return $logs
    }
}
stubs

proc sample {{varactor {}}} {
    if {$varactor eq ""} {
        foreach vgs {-0.2000 -0.1000 0.0000 0.1000 0.2000} {
            lappend varactor [list 1.3000 $vgs [expr {1e-12 + 1e-13 * $vgs}]]
        }
    }
    set dac [dict create]
    for {set code 0} {$code < 64} {incr code} {
        dict set dac $code [expr {1.2 * $code / 64.0}]
    }
    set ::blockRuns {}
    set netlist [file join $::scratch cells.spice]
    set channel [open $netlist w]
    puts $channel ".subckt alykvco_core a b\n.ends"
    close $channel
    set settings [dict create dir $::scratch header [file join $::scratch header.spice] netlist $netlist vref 1.2]
    modeltrim::start $settings [dict create inductance 3e-9 resistance 6.76 buffer 1e-14 \
        references {3 {0.55 {amplitude 1.3 pair 0}} 12 {0.55 {amplitude 1.3 pair 0}}} \
        bank {0 0 1 1e-14} dac $dac varactor $varactor] 1
}

# the varactor table's growth

test modeltrim-1.1 {points below the table, on the step} -body {
    modeltrim::grid_extension {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3 0.4 0.5} -0.55 0.3 0.1
} -result {-0.6000 -0.5000 -0.4000}

test modeltrim-1.2 {a range inside the table adds nothing} -body {
    modeltrim::grid_extension {0.1000 -0.1000 0.0000} -0.05 0.08 0.1
} -result {}

test modeltrim-1.3 {a range above the table is joined to it without a gap} -body {
    modeltrim::grid_extension {0.0 0.1} 0.35 0.42 0.1
} -result {0.2000 0.3000 0.4000 0.5000}

test modeltrim-1.4 {an empty table fails} -body {
    modeltrim::grid_extension {} 0.0 0.1 0.1
} -returnCodes error -result {modeltrim: the varactor table is empty}

test modeltrim-1.5 {a range that falls fails} -body {
    modeltrim::grid_extension {0.0 0.1} 0.3 0.2 0.1
} -returnCodes error -result {modeltrim: no Vgs range from 0.3 to 0.2 V}

test modeltrim-1.6 {Vgs range of VBIAS over the KVCO points, with the margin} -body {
    lmap value [modeltrim::vgs_range {0.7 0.6 0.9} 0.45 0.65] {format %.3f $value}
} -result {-0.100 0.500}

test modeltrim-1.7 {no VBIAS fails} -body {
    modeltrim::vgs_range {} 0.45 0.65
} -returnCodes error -result {modeltrim: no VBIAS values}

test modeltrim-1.8 {cover runs only the missing points and keeps the table rising} -body {
    sample
    # codes 16 and 24 give 0.3 and 0.45 V, which need -0.4 to 0.05 V at 0.45 to 0.65 V
    set added [modeltrim::cover {16 24} 0.45 0.65]
    set table [dict get $modeltrim::parameters varactor]
    list $added [llength $::blockRuns] [lmap entry $table {lindex $entry 1}] \
        [format %.3e [lindex $table 0 2]] [file exists [file join $scratch model_parameters.txt]]
} -result {{-0.4000 -0.3000} 2 {-0.4000 -0.3000 -0.2000 -0.1000 0.0000 0.1000 0.2000} 9.600e-13 1}

test modeltrim-1.9 {a second cover of the same codes runs nothing} -body {
    sample
    modeltrim::cover {16 24} 0.45 0.65
    set ::blockRuns {}
    list [modeltrim::cover {16 24} 0.45 0.65] [llength $::blockRuns]
} -result {{} 0}

# centre KVCO

test modeltrim-2.1 {centre KVCO from model points} -body {
    set points {0 0.45 0 0.65 15 0.45 15 0.65}
    set results [lmap f {2.900e9 2.920e9 2.700e9 2.722e9} {dict create f_hz $f}]
    set kvco [modeltrim::kvco $points $results]
    list [format %.1f [dict get $kvco 0]] [format %.1f [dict get $kvco 15]]
} -result {100.0 110.0}

test modeltrim-2.2 {a frequency that falls with Vtune gives a negative KVCO} -body {
    set kvco [modeltrim::kvco {0 0.45 0 0.65} [lmap f {2.920e9 2.900e9} {dict create f_hz $f}]]
    format %.1f [dict get $kvco 0]
} -result -100.0

test modeltrim-2.3 {a band without its 0.65 V point fails} -body {
    modeltrim::kvco {0 0.45 0 0.55} [lmap f {2.90e9 2.91e9} {dict create f_hz $f}]
} -returnCodes error -result {trimfit: band 0 has no run at 0.65 V}

# the search on the stand-in model

test modeltrim-3.1 {the search finds the word that puts both end bands on the target} -body {
    # KVCO rises 5 MHz/V a code from 40 at code 24: code 36 gives 100 MHz/V
    set ::kvcoOfCode {apply {code {expr {40.0 + 5.0 * ($code - 24)}}}}
    sample
    set result [modeltrim::search 33 3]
    list [dict get $result offset] [dict get $result slope] [dict get $result within]
} -output * -match glob -result {36 0 1}

test modeltrim-3.2 {the search reads the trim's own target and bounds} -body {
    list $trimfit::target $trimfit::tolerance $trimfit::rounds $trimfit::probe
} -result {100.0 0.02 6 6}

test modeltrim-3.3 {a model with no positive KVCO at any word fails} -body {
    set ::kvcoOfCode {apply {code {expr {-20.0}}}}
    sample
    modeltrim::search 33 3
} -output * -match glob -returnCodes error -result {modeltrim: no word gave bands 0 and 15 a positive centre KVCO*}

test modeltrim-3.5 {started past the peak of KVCO against code, the search comes down to the target} -body {
    # KVCO crosses 100 MHz/V at code 40, peaks at 136 at 57 and falls above it
    set ::kvcoOfCode {apply {code {expr {136.0 - 0.0719 * (57 - $code)**2 - 0.0031 * (57 - $code)**3}}}}
    sample
    set result [modeltrim::search 63 -8]
    list [dict get $result offset] [dict get $result slope] [dict get $result within] \
        [lsort -integer -unique [lmap point [dict get $result points 0] {lindex $point 0}]]
} -output * -match glob -result {40 0 1 {39 40 41 51 57 63}}

test modeltrim-3.4 {each word is run on the model once} -body {
    set ::kvcoOfCode {apply {code {expr {40.0 + 5.0 * ($code - 24)}}}}
    sample
    modeltrim::end_bands 33 3
    modeltrim::end_bands 33 3
    dict size $modeltrim::measured
} -output * -match glob -result 1

file delete -force $scratch
cleanupTests
