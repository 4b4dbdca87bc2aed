# Tests of the frequency-run helpers: averaging, the default word, the deck and the run log

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl freqrun.tcl]

proc write_case {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set settings [dict create header /header.spice netlist [write_case cells.spice "* cells\n"] dir /run corner tt vdd 1.8 temp 27 vref 1.2]

# averaging

test freqrun-1.1 {average of a ramp over its whole length} -body {
    freqrun::Average {0 1 2} {0 1 2} 0 2
} -result 1.0

test freqrun-1.2 {average over part of a segment interpolates} -body {
    freqrun::Average {0 1} {0 10} 0.25 0.75
} -result 5.0

test freqrun-1.3 {average of a step is weighted by time} -body {
    format %.4f [freqrun::Average {0 1 1.001 4} {0 0 3 3} 0 4]
} -result 2.2496

test freqrun-1.4 {an empty interval fails} -body {
    freqrun::Average {0 1} {0 1} 0.5 0.5
} -returnCodes error -result {freqrun: empty averaging interval}

# default word

test freqrun-2.1 {the project's default word} -body {
    freqrun::default_word
} -result {36 3}

test freqrun-2.2 {a negative slope reads} -body {
    freqrun::default_word [write_case word.spice "* word\n.param trim_offset=40 trim_slope=-3\n"]
} -result {40 -3}

test freqrun-2.3 {a garbled word fails} -body {
    freqrun::default_word [write_case word.spice "* word\n.param trim_offset=forty trim_slope=3\n"]
} -returnCodes error -match glob -result {freqrun: no trim word in*}

test freqrun-2.4 {a missing file fails} -body {
    freqrun::default_word [file join [temporaryDirectory] absent.spice]
} -returnCodes error -match glob -result {freqrun: * is missing}

# deck

test freqrun-3.1 {static inputs carry the band bits and the DAC's row and column} -body {
    set deck [freqrun::deck $settings [dict create name x band 6 vtune 0.45 code 37 row 4 column 5]]
    set levels {}
    foreach pin {b3 b2 b1 b0 r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 atrim1 atrim0 en} {
        regexp -line "^v$pin ${pin}_source 0 (\\S+)$" $deck -> level
        lappend levels [expr {$level eq "0" ? 0 : 1}]
    }
    set levels
} -result {0 1 1 0 0 0 0 1 0 0 0 0 0 0 1 0 0 0 0 0 0 1 1}

test freqrun-3.5 {a row and column that miss the code fail} -body {
    freqrun::deck $settings [dict create name x band 6 vtune 0.45 code 37 row 5 column 4]
} -returnCodes error -result {freqrun: run x: row 5 and column 4 do not select code 37}

test freqrun-3.6 {a code that the map has not given fails} -body {
    freqrun::deck $settings [dict create name x band 6 vtune 0.45 code 36]
} -returnCodes error -result {freqrun: run x: code 36 has not come from the map}

test freqrun-3.7 {selects kept from the map's run} -setup {
    set saved $freqrun::selects
    set freqrun::selects [dict create 37 {4 5}]
} -body {
    set deck [freqrun::deck $settings [dict create name x band 6 vtune 0.45 code 37]]
    list [regexp -line {^vr4 r4_source 0 \{vdd\}$} $deck] [regexp -line {^vc5 c5_source 0 \{vdd\}$} $deck] \
        [regexp -line {^vr5 r5_source 0 0$} $deck]
} -cleanup {
    set freqrun::selects $saved
} -result {1 1 1}

test freqrun-3.2 {the seed is 50 uV on 1 pF as a 20 ps triangle} -body {
    set deck [freqrun::deck $settings [dict create name x band 0 vtune 0.3 code 0 row 0 column 0]]
    regexp -line {^iseed lp ln pwl\(0 0 10p (\S+) 20p 0\)$} $deck -> peak
    format %.3g [expr {$peak * 10e-12}]
} -result 5e-17

test freqrun-3.3 {Vtune is the source behind the loop filter} -body {
    set deck [freqrun::deck $settings [dict create name x band 0 vtune 0.8 code 0 row 0 column 0]]
    regexp -line {^vctl ctl 0 dc 0.8 ac 1$} $deck
} -result 1

test freqrun-3.4 {a code beyond six bits fails} -body {
    freqrun::deck $settings [dict create name x band 0 vtune 0.8 code 64]
} -returnCodes error -match glob -result {freqrun: run x is out of range*}

test freqrun-3.8 {an extracted core in the netlist keeps the project's own level out} -body {
    set extracted [write_case extracted.spice "* alykvco_core, extracted by Magic\n.SUBCKT alykvco_core VDD VSS LP LN\n.ends\n"]
    set leaves [write_case leaves.spice "* leaves\n.subckt alykvco_pair VDD LP LN TAIL\n.ends\n.subckt alykvco_core_extra A\n.ends\n"]
    set withCore [freqrun::deck [dict replace $settings netlist $extracted] \
                      [dict create name x band 0 vtune 0.8 code 0 row 0 column 0]]
    set withLeaves [freqrun::deck [dict replace $settings netlist $leaves] \
                        [dict create name x band 0 vtune 0.8 code 0 row 0 column 0]]
    list [regexp {spice/alykvco_core\.spice} $withCore] [regexp {spice/alykvco_core\.spice} $withLeaves] \
        [freqrun::tag [dict replace $settings netlist $extracted]] [freqrun::tag [dict replace $settings netlist $leaves]]
} -result {0 1 extracted schematic}

test freqrun-3.9 {extra elements, vectors and run length} -body {
    set deck [freqrun::deck $settings [dict create name x band 0 vtune 0.8 code 0 row 0 column 0 \
        elements {"ipush xdut.xcore.tail 0 dc 20u"} save {@m.xdut.xcore.x9.msky130_fd_pr__nfet_01v8[gm]} stop_ns 141]]
    list [regexp -line {^ipush xdut.xcore.tail 0 dc 20u$} $deck] [regexp -line {^tran 1p 141n 0 \d+p$} $deck] \
        [regexp -line {^save .* i\(vsupply\) @m\.xdut\.xcore\.x9\.msky130_fd_pr__nfet_01v8\[gm\]$} $deck] \
        [regexp -line {^write run\.raw .*\[gm\]$} $deck] [expr {[string first ipush $deck] < [string first .control $deck]}]
} -result {1 1 1 1 1}

test freqrun-3.10 {VREF is 1.2 V through 200 Ohm} -body {
    set deck [freqrun::deck $settings [dict create name x band 0 vtune 0.8 code 0 row 0 column 0]]
    list [regexp -line {^vvref vref_source 0 \{vref\}$} $deck] [regexp -line {^rvref vref_source vref 200$} $deck]
} -result {1 1}

test freqrun-3.11 {KLU, except in a deck whose control lines run a noise analysis} -body {
    set plain [freqrun::deck $settings [dict create name x band 0 vtune 0.8 code 0 row 0 column 0]]
    set noisy [freqrun::deck $settings [dict create name x band 0 vtune 0.8 code 0 row 0 column 0 \
        control {"noise v(lp,ln) vctl lin 1 1e6 1e6 1" "print all"}]]
    list [regexp -line {^\.options klu$} $plain] [regexp -line {^\.options klu$} $noisy] \
        [expr {[string first .options $plain] < [string first .control $plain]}]
} -result {1 0 1}

# run log and environment

test freqrun-4.1 {analysis seconds read from the log} -body {
    freqrun::CpuSeconds [write_case run.log "No. of Data Rows : 5\nTotal analysis time (seconds) = 93.25\n"]
} -result 93.25

test freqrun-4.2 {a log without the time fails} -body {
    freqrun::CpuSeconds [write_case run.log "No. of Data Rows : 5\n"]
} -returnCodes error -match glob -result {freqrun: no analysis time in*}

test freqrun-4.3 {outside sign-off the environment is refused} -body {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VREF} {
        unset -nocomplain ::env($name)
    }
    freqrun::environment
} -returnCodes error -result {freqrun: SIGNOFF_HEADER is not set; run this through signoff}

test freqrun-4.4 {FREQRUN_WORKERS caps the workers} -body {
    set script "source [list [file join $root tcl freqrun.tcl]]; puts \$freqrun::workers"
    set env(FREQRUN_WORKERS) 2
    exec [info nameofexecutable] << $script
} -cleanup {
    unset -nocomplain env(FREQRUN_WORKERS)
} -result 2

test freqrun-4.5 {a FREQRUN_WORKERS that is not a count fails} -body {
    set script "source [list [file join $root tcl freqrun.tcl]]"
    set env(FREQRUN_WORKERS) two
    exec [info nameofexecutable] << $script
} -cleanup {
    unset -nocomplain env(FREQRUN_WORKERS)
} -returnCodes error -match glob -result {freqrun: FREQRUN_WORKERS must be a positive integer, not "two"*}

cleanupTests
