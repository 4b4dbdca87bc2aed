# Tests of the grouping of an extracted core's devices into blocks

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl netgroups.tcl]
set core [file join $root tests cases core_flat.spice]

proc write_case {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc grouped {path} {
    set groups [netgroups::classify [netgroups::devices $path core]]
    lmap name [lsort -dictionary [dict keys $groups]] { list $name [dict get $groups $name] }
}

# Reading

test netgroups-1.1 {device lines with their models and nets, continuation joined} -body {
    set devices [netgroups::devices $core core]
    list [llength $devices] [dict get [lindex $devices 1] model] [dict get [lindex $devices 1] nets]
} -result {14 sky130_fd_pr__nfet_01v8_lvt {TAIL LP LN TAIL}}

test netgroups-1.2 {a missing file fails} -body {
    netgroups::devices [file join $root tests cases no_such_core.spice] core
} -returnCodes error -match glob -result {*is missing}

test netgroups-1.3 {a netlist without the subcircuit fails} -body {
    netgroups::devices $core alykvco_core
} -returnCodes error -match glob -result {*has no subcircuit alykvco_core}

test netgroups-1.4 {a subcircuit cut off before .ends fails} -body {
    netgroups::devices [write_case cut.spice ".subckt core LP LN\nX0 LP LN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35\n"] core
} -returnCodes error -match glob -result {*has no .ends}

test netgroups-1.5 {a device line with no model fails} -body {
    netgroups::devices [write_case bare.spice ".subckt core LP LN\nX0 LP w=5 l=0.35\n.ends\n"] core
} -returnCodes error -match glob -result {*without a model*}

# Grouping

test netgroups-2.1 {pairs by gate and diffusion, blocks through unnamed nets, idle dummies left over} -body {
    grouped $core
} -result {{x0 {PMOS pair}} {x1 {NMOS pair}} {x2 tail} {x3 tail} {x4 tail} {x5 bank} {x6 bank} {x7 bank} {x8 bank} {x9 bank} {x10 varactors} {x11 varactors} {x12 varactors} {x13 other}}

test netgroups-2.2 {a pair device with drain and source swapped is still the pair} -body {
    set path [write_case swapped.spice ".subckt core LP LN TAIL\nX1 LN LP TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n.ends\n"]
    grouped $path
} -result {{x1 {NMOS pair}}}

test netgroups-2.3 {a device that joins two blocks fails} -body {
    set path [write_case joined.spice ".subckt core NBIAS GP\nX1 NBIAS GP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"]
    grouped $path
} -returnCodes error -match glob -result {*is in both*}

cleanupTests
