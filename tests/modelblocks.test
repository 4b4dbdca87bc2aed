# Tests of the model's block runs: coil, parsing, the drive's projection, the grid and the error

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl modelblocks.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alykvco-modelblocks-[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# SPICE numbers and the coil

test modelblocks-1.1 {SPICE numbers with and without a scale} -body {
    lmap text {3n 6.76 1.5meg 2.5E-3 10f 4u} {format %.4g [modelblocks::spice_number $text]}
} -result {3e-09 6.76 1.5e+06 0.0025 1e-14 4e-06}

test modelblocks-1.2 {a garbled number fails} -body {
    modelblocks::spice_number 3x
} -returnCodes error -result {modelblocks: "3x" has an unknown scale}

test modelblocks-1.3 {the project's coil} -body {
    set coil [modelblocks::coil]
    list [near [dict get $coil inductance] 3e-9 1e-12] [dict get $coil resistance]
} -result {1 6.76}

test modelblocks-1.4 {a coil in other units} -body {
    set coil [modelblocks::coil [file join $cases coil_micro.spice]]
    list [near [dict get $coil inductance] 2.5e-9 1e-12] [dict get $coil resistance]
} -result {1 5.5}

test modelblocks-1.5 {a coil that is not one inductor and one resistor fails} -body {
    modelblocks::coil [file join $cases coil_two_resistors.spice]
} -returnCodes error -match glob -result {*must be one inductor in series with one resistor}

test modelblocks-1.6 {a missing coil fails} -body {
    modelblocks::coil [file join $scratch absent.spice]
} -returnCodes error -match glob -result {*is missing}

# the core's level

test modelblocks-2.1 {a core in an included file is found} -body {
    modelblocks::defines [file join $cases model_core_include.spice] alykvco_core
} -result 1

test modelblocks-2.2 {cells without a core need the project's level} -body {
    set settings [dict create header /h.spice netlist [file join $cases model_core_extracted.spice] vref 1.2]
    list [modelblocks::defines [file join $cases model_core_include.spice] alykvco_pair] \
        [llength [modelblocks::includes $settings]] \
        [llength [modelblocks::includes [dict set settings netlist [file join $cases sine.cir]]]]
} -result {0 4 5}

# run logs

test modelblocks-3.1 {every DAC code, in order} -body {
    set table [modelblocks::dac_table [file join $cases model_dac.log]]
    list [dict size $table] [dict get $table 0] [dict get $table 63]
} -result {64 0.0000000000e+00 1.0962000000e+00}

test modelblocks-3.2 {a DAC log without code 40 fails} -body {
    set path [makeFile {} dac_short.log $scratch]
    exec grep -v {^dac_v40 } [file join $cases model_dac.log] > $path
    modelblocks::dac_table $path
} -returnCodes error -result {modelblocks: the DAC run printed no VBIAS for code 40}

test modelblocks-3.3 {bank capacitance and conductance by band} -body {
    set table [modelblocks::bank_table [file join $cases model_bank.log]]
    lassign [dict get $table 15] capacitance conductance
    list [near $capacitance [expr {0.84e-12 + 15 * 19e-15}] 1e-9] [near $conductance -9.1985e-3 1e-9]
} -result {1 1}

test modelblocks-3.4 {a driven run's capacitance and conductance} -body {
    modelblocks::driven [file join $cases model_drive.log] drive
} -result {8.4253000000e-13 9.5252787220e-04}

test modelblocks-3.5 {a value that is not a number fails} -body {
    modelblocks::driven [file join $cases model_drive_nan.log] drive
} -returnCodes error -match glob -result {*drive_c in * is "nan", not a number}

test modelblocks-3.6 {a run that printed under another name fails} -body {
    modelblocks::driven [file join $cases model_drive.log] buffer
} -returnCodes error -match glob -result {*printed no buffer_c}

# the drive's projection and the AC admittance on known parts: 1 pF and 2 kOhm between LP and
# LN, and 0.2 pF from each to ground, which is 0.1 pF more between them

proc known_deck {lines} {
    join [list "* known load" ".param vdd=1.8" \
              "cdiff lp ln 1p" "rdiff lp ln 2k" "cleft lp 0 0.2p" "cright ln 0 0.2p" {*}$lines] \n
}

test modelblocks-4.1 {a driven known load gives 1.1 pF and 0.5 mS} -body {
    set deck [known_deck [list {*}[modelblocks::DriveSources 1.0] \
        {*}[modelblocks::DriveControl [modelblocks::DriveCurrent] 1.0 drive]]]
    set logs [modelblocks::run $scratch [list drive $deck] 1]
    lassign [modelblocks::driven [dict get $logs drive] drive] capacitance conductance
    # the trapezoidal rule reads C high by (wh)^2/12, 0.04% at 4 ps
    list [near $capacitance 1.1e-12 1e-3] [near $conductance 0.5e-3 1e-2]
} -result {1 1}

test modelblocks-4.2 {the AC admittance of the same load} -body {
    set deck [known_deck [list "vcommon common 0 0.9" "vdrivep lp common dc 0 ac 0.5" \
        "vdriven common ln dc 0 ac 0.5" ".control" "set numdgt=10" \
        {*}[modelblocks::AdmittanceLines bank 0] ".endc" ".end"]]
    set logs [modelblocks::run $scratch [list admittance $deck] 1]
    set values [modelblocks::printed [dict get $logs admittance] {^bank_}]
    list [near [dict get $values bank_c0] 1.1e-12 1e-6] [near [dict get $values bank_g0] 0.5e-3 1e-6]
} -result {1 1}

# tank and trace

test modelblocks-4.3 {tank capacitance of the hand-solved 1 pF tank} -body {
    near [modelblocks::tank_capacitance 2.8835425e9 3e-9 6.76] 1e-12 1e-5
} -result 1

test modelblocks-4.4 {fundamental of a trace with a third harmonic} -body {
    set time {}
    set values {}
    set f 2.9e9
    for {set index 0} {$index <= 20000} {incr index} {
        set t [expr {$index * 2e-12}]
        lappend time $t
        lappend values [expr {0.9 + 0.7 * sin(2 * acos(-1) * $f * $t + 0.3) + 0.1 * sin(6 * acos(-1) * $f * $t)}]
    }
    near [modelblocks::fundamental $time $values $f 32] 0.7 1e-3
} -result 1

test modelblocks-4.5 {a trace shorter than its periods fails} -body {
    modelblocks::fundamental {0 1e-10 2e-10} {0 1 0} 2.9e9 32
} -returnCodes error -result {modelblocks: the trace is shorter than 32 periods}

# varactor grid

test modelblocks-5.1 {the grid covers every VBIAS less the Vtune range, with its margin} -body {
    modelblocks::vgs_grid {0.574 0.679 0.61}
} -result {-0.3000 -0.2000 -0.1000 0.0000 0.1000 0.2000 0.3000 0.4000 0.5000}

test modelblocks-5.2 {a grid of no values fails} -body {
    modelblocks::vgs_grid {}
} -returnCodes error -result {modelblocks: no VBIAS values for the varactor table}

# amplitudes and the held core's table

test modelblocks-5.3 {one amplitude is the mean of the references} -body {
    modelblocks::amplitude_levels {1.40 1.30 1.36} 1
} -result 1.3533

test modelblocks-5.4 {two amplitudes are the least and greatest, in either order} -body {
    list [modelblocks::amplitude_levels {1.40 1.30 1.36} 2] [modelblocks::amplitude_levels {1.30 1.40 1.36} 2]
} -result {{1.3000 1.4000} {1.3000 1.4000}}

test modelblocks-5.5 {close amplitudes move apart about their middle} -body {
    modelblocks::amplitude_levels {1.35 1.36} 2
} -result {1.3350 1.3750}

test modelblocks-5.6 {a garbled amplitude or group count fails} -body {
    list [catch {modelblocks::amplitude_levels {1.3 nan} 2} message] $message \
        [catch {modelblocks::amplitude_levels {1.3 1.4} 3} message] $message
} -result {1 {modelblocks: reference amplitude "nan" is not a positive voltage} 1 {modelblocks: the varactor table takes 1 or 2 amplitudes, not 3}}

# 0.9 and 1.0 pF at Vgs 0 and 0.2 V at 1.2 V, a tenth more at 1.5 V
set table {{1.2 0.0 0.9e-12} {1.2 0.2 1.0e-12} {1.5 0.0 0.99e-12} {1.5 0.2 1.1e-12}}

test modelblocks-5.7 {held capacitance is linear in Vgs and in amplitude} -body {
    # 0.95 pF and 1.045 pF at Vgs 0.1 V, so 0.9817 pF at 1.3 V
    list [near [modelblocks::held_capacitance $table 0.1 1.2] 0.95e-12 1e-9] \
        [near [modelblocks::held_capacitance $table 0.1 1.3] 0.981667e-12 1e-6] \
        [near [modelblocks::held_capacitance $table 0.2 1.6] 1.1333333e-12 1e-6]
} -result {1 1 1}

test modelblocks-5.8 {one amplitude's table is read alone} -body {
    near [modelblocks::held_capacitance [lrange $table 0 1] 0.05 1.5] 0.925e-12 1e-9
} -result 1

test modelblocks-5.9 {Vgs outside the table fails} -body {
    modelblocks::held_capacitance $table 0.25 1.3
} -returnCodes error -result {modelblocks: Vgs 0.25 V is outside the varactor table}

# model output and error

test modelblocks-6.1 {model point lines} -body {
    set channel [open [file join $cases model_points.txt]]
    set results [modelblocks::model_lines [read $channel]]
    close $channel
    lmap result $results {list [dict get $result band] [dict get $result code] [dict get $result f_hz]}
} -result {{0 33 3.012345678e+09} {0 33 3.052345678e+09}}

test modelblocks-6.2 {a garbled model line fails} -body {
    modelblocks::model_lines "point band 0 vtune 0.3 code 33 vbias 0.57 capacitance 9e-13 f_hz\n"
} -returnCodes error -match glob -result {modelblocks: unparsed model line*}

test modelblocks-6.3 {a model line without a positive frequency fails} -body {
    modelblocks::model_lines "point band 0 vtune 0.3 code 33 vbias 0.57 capacitance 9e-13 f_hz 0.0\n"
} -returnCodes error -match glob -result {*has no positive frequency}

test modelblocks-6.4 {error is signed against the transistors} -body {
    list [format %.4f [modelblocks::error_pct 2.9029e9 2.9e9]] [format %.4f [modelblocks::error_pct 2.9e9 2.9029e9]]
} -result {0.1000 -0.0999}

test modelblocks-6.5 {an error against no frequency fails} -body {
    modelblocks::error_pct 2.9e9 {}
} -returnCodes error -result {modelblocks: "" is not a positive frequency}

test modelblocks-6.6 {band ends and the overlap of each pair} -body {
    set results {}
    foreach {band vtune f} {0 0.3 3.00e9 0 0.8 3.05e9 1 0.3 2.98e9 1 0.8 3.02e9} {
        lappend results [dict create band $band vtune $vtune f_hz $f]
    }
    for {set band 2} {$band < 16} {incr band} {
        lappend results [dict create band $band vtune 0.3 f_hz [expr {3e9 - 0.03e9 * $band}]] \
            [dict create band $band vtune 0.8 f_hz [expr {3.04e9 - 0.03e9 * $band}]]
    }
    set overlaps [modelblocks::overlaps [modelblocks::band_ends $results]]
    list [format %.1f [dict get $overlaps 0]] [format %.1f [dict get $overlaps 1]] \
        [format %.1f [dict get $overlaps 14]] [dict size $overlaps]
} -result {40.0 0.0 25.0 15}

test modelblocks-6.7 {a band without its high end fails} -body {
    modelblocks::band_ends [list [dict create band 0 vtune 0.3 f_hz 3e9]]
} -returnCodes error -result {modelblocks: band 0 has no frequency at its high end of Vtune}

file delete -force $scratch
cleanupTests
