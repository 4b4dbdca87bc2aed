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

# Pair devices and tail legs

proc points {devices} {
    lmap device $devices {list [dict get $device name] [dict get $device point]}
}

test netgroups-3.1 {extracted core: the pair by its nets, the legs on TD under the cascode} -body {
    set devices [netgroups::noise_devices [file join $root tests cases core_cascode.spice] 1]
    list [points $devices] [lmap device [netgroups::at_point $devices tail] {dict get $device name}] \
        [dict get [lindex $devices 4] path] [dict get [lindex $devices 4] gm]
} -result {{{x0 pmos_lp} {x1 pmos_ln} {x2 nmos_ln} {x3 nmos_lp} {x5 tail} {x6 tail} {x7 tail}} {x5 x6 x7} xdut.xcore.x5.msky130_fd_pr__nfet_01v8 {@m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8[gm]}}

test netgroups-3.2 {schematic: the pair's and the tail's own subcircuits} -body {
    set devices [netgroups::noise_devices [file join $root tests cases leaves_cascode.spice] 0]
    list [points $devices] [dict get [lindex $devices end] path]
} -result {{{xpair.xmp1 pmos_lp} {xpair.xmp2 pmos_ln} {xpair.xmn1 nmos_lp} {xpair.xmn2 nmos_ln} {xtail.xmt tail} {xtail.xmt0 tail}} xdut.xcore.xtail.xmt0.msky130_fd_pr__nfet_01v8}

test netgroups-3.3 {a tail without legs on TD fails} -body {
    set path [write_case uncascoded.spice ".subckt alykvco_core VDD VSS LP LN NBIAS
X0 LP LN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X1 LN LP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X2 LP LN TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X3 LN LP TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X4 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2
.ends
"]
    netgroups::noise_devices $path 1
} -returnCodes error -match glob -result {netgroups: no device of the tail point in */uncascoded.spice}

test netgroups-3.4 {a schematic netlist without the tail's subcircuit fails} -body {
    netgroups::noise_devices $core 0
} -returnCodes error -match glob -result {*has no subcircuit alykvco_pair}

cleanupTests
