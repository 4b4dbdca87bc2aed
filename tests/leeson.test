# Tests of the phase-noise estimates and the reader of ngspice noise prints

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl leeson.tcl]

proc write_case {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set print "frequency = 2.870000e+09
inoise_spectrum = 1.2e-11
onoise_r.xcoil.r1 = 3.000000e-09
onoise_r.xcoil.r1_thermal = 3.000000e-09
onoise_r.xcoil.r1_1overf = 0.000000e+00
onoise_m.xdut.xm1 = 4.000000e-09
onoise_spectrum = 5.000000e-09
"

# A MOS total with its parts after the model name, as ngspice 45 lists them
set devices "frequency = 2.870000e+09
onoise_r.xcoil.r1 = 2.000000e-09
onoise_r.xcoil.r1_thermal = 2.000000e-09
onoise.m.xdut.xcore.xpair.xmn1.msky130_fd_pr__nfet_01v8_lvt = 3.000000e-09
onoise.m.xdut.xcore.xpair.xmn1.msky130_fd_pr__nfet_01v8_lvt.id = 2.900000e-09
onoise.m.xdut.xcore.xpair.xmn1.msky130_fd_pr__nfet_01v8_lvt.1overf = 5.000000e-10
onoise.m.xdut.xcore.xpair.xmp1.msky130_fd_pr__pfet_01v8_lvt = 1.000000e-09
onoise_r.xdut.xcore.xvaractor.xrbp.rbody = 1.000000e-09
onoise_r.xdut.xcore.xvaractor.xrbp.rbody_thermal = 1.000000e-09
onoise_rb3 = 1.000000e-09
onoise_spectrum = 4.000000e-09
"

# Leeson

test leeson-1.1 {known answer: F 4, 300 K, 1.5 mW, 2.87 GHz, Q 6, 1 MHz} -body {
    format %.2f [leeson::leeson_dbc 4 300 1.5e-3 2.87e9 6 1e6]
} -result -118.98

test leeson-1.2 {twice the noise factor is 3 dB worse} -body {
    format %.2f [leeson::leeson_dbc 8 300 1.5e-3 2.87e9 6 1e6]
} -result -115.97

test leeson-1.3 {twice the offset is about 6 dB better} -body {
    format %.1f [expr {[leeson::leeson_dbc 4 300 1.5e-3 2.87e9 6 2e6] - [leeson::leeson_dbc 4 300 1.5e-3 2.87e9 6 1e6]}]
} -result -6.0

test leeson-1.4 {a noise factor below one fails} -body {
    leeson::leeson_dbc 0.5 300 1.5e-3 2.87e9 6 1e6
} -returnCodes error -match glob -result {*not physical}

test leeson-1.5 {a negative power fails} -body {
    leeson::leeson_dbc 4 300 -1.5e-3 2.87e9 6 1e6
} -returnCodes error -match glob -result {leeson: power must be a positive number*}

# FM from the gate

test leeson-2.1 {known answer: 100 MHz/V, 10 nV/rtHz, 1 MHz} -body {
    format %.2f [leeson::fm_dbc 100e6 10e-9 1e6]
} -result -126.02

test leeson-2.2 {twice the density is 6 dB worse} -body {
    format %.2f [expr {[leeson::fm_dbc 100e6 20e-9 1e6] - [leeson::fm_dbc 100e6 10e-9 1e6]}]
} -result 6.02

# reading and summing

test leeson-3.1 {a print reads into a dict} -body {
    set values [leeson::read_print [write_case good.txt $print]]
    list [dict get $values onoise_spectrum] [dict get $values frequency]
} -result {5.000000e-09 2.870000e+09}

test leeson-3.2 {power sums squares of the matching totals only} -body {
    set values [leeson::read_print [write_case good.txt $print]]
    list [format %.3g [leeson::power $values {^onoise_r\.xcoil\.r1$}]] \
        [format %.3g [leeson::power $values {^onoise_(r|m)\.}]]
} -result {9e-18 2.5e-17}

test leeson-3.8 {a MOS counts once, without the parts listed after its model} -body {
    format %.3g [leeson::power [leeson::read_print [write_case devices.txt $devices]] {xpair\.xmn1}]
} -result 9e-18

test leeson-3.9 {breakdown in units of the coil's noise, the rest as other} -body {
    set values [leeson::read_print [write_case devices.txt $devices]]
    set parts [leeson::breakdown $values {^onoise_r\.xcoil\.r1$} \
                   {coil {xcoil\.} nmos {xpair\.xmn} pmos {xpair\.xmp} bias {xvaractor\.xrb}}]
    lmap {label value} $parts {format "%s %.2f" $label $value}
} -result {{coil 1.00} {nmos 2.25} {pmos 0.25} {bias 0.25} {other 0.25}}

test leeson-4.1 {tail factor, known answer} -body {
    format %.3f [leeson::tail_factor 0.03 450.0 0.6667]
} -result 4.000

test leeson-4.2 {tail factor refuses a zero gm} -body {
    leeson::tail_factor 0 450.0
} -returnCodes error -match glob -result {leeson: gm must be a positive number*}

test leeson-3.3 {no matching contribution fails} -body {
    leeson::power [leeson::read_print [write_case good.txt $print]] {^onoise_r\.xvaractor}
} -returnCodes error -match glob -result {leeson: no contribution matches*}

test leeson-3.4 {a missing file fails} -body {
    leeson::read_print [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {leeson: * is missing}

test leeson-3.5 {a garbled line fails} -body {
    leeson::read_print [write_case garbled.txt "frequency = 2.87e9\nonoise_spectrum 5e-9 garbage\n"]
} -returnCodes error -match glob -result {leeson: unparsed line*}

test leeson-3.6 {a nan value fails} -body {
    leeson::read_print [write_case nan.txt "frequency = 2.87e9\nonoise_spectrum = nan\n"]
} -returnCodes error -match glob -result {*is not a number: nan}

test leeson-3.7 {a print without the total fails} -body {
    leeson::read_print [write_case short.txt "frequency = 2.87e9\nonoise_r1 = 3e-9\n"]
} -returnCodes error -match glob -result {leeson: no onoise_spectrum in*}

cleanupTests
