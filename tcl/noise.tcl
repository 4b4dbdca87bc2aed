#!/usr/bin/env tclsh
# Leeson estimate of phase noise at 1 MHz, and beside it the tail current's low-frequency noise through the pushing

source [file join [file dirname [file normalize [info script]]] freqrun.tcl]
source [file join $freqrun::root tcl pushing.tcl]

namespace eval noise {
    variable band 8
    variable offset_hz 1e6
    # coil of the bench: 3 nH, Q 8 at 2.87 GHz
    variable inductance 3e-9
    variable coil_q 8.0
}

set settings [freqrun::environment]
lassign [freqrun::default_word] offset slope
set codes [freqrun::codes $settings $offset $slope]
set code [dict get $codes $noise::band]

# KVCO from 0.45 and 0.65 V; amplitude, f0 and the .noise runs at 0.55 V on the same operating
# point. The tank's .noise is taken at a nominal 2.87 GHz, near f0 of band 8. The transient
# saves only a few vectors, and .noise then finds nothing to save unless told to save all.
set f0_nominal 2.87e9

# Devices by block: schematic paths, or the extracted core's devices grouped by their nets
set groups {
    "coil" {\.xcoil\.}
    "NMOS pair" {\.xcore\.xpair\.xmn}
    "PMOS pair" {\.xcore\.xpair\.xmp}
    "tail" {\.xcore\.xtail\.}
    "bank" {\.xcore\.xbank\.}
    "varactors" {\.xcore\.xvaractor\.xmv}
    "varactor bias resistors" {\.xcore\.xvaractor\.xr}
    "DAC" {\.xdut\.xdac\.}
    "buffer" {\.xdut\.xbuffer\.}
}
set gateNet xdut.xcore.xvaractor.gp
set biasPattern {^onoise_r\.xdut\.xcore\.xvaractor\.xrbp\.}
set extracted [expr {[freqrun::tag $settings] eq "extracted"}]
set where [expr {$extracted ? "on the extracted core" : "on the core's schematic"}]
set devices [netgroups::noise_devices [dict get $settings netlist] $extracted]
set legs [netgroups::at_point $devices tail]
set pair [lmap device $devices {
    if {[dict get $device point] eq "tail"} continue
    set device
}]
if {$extracted} {
    set coreDevices [netgroups::devices [dict get $settings netlist] alykvco_core]
    set blocks [netgroups::classify $coreDevices]
    set members [dict create]
    foreach device $coreDevices {
        set name [dict get $device name]
        set block [dict get $blocks $name]
        set model [dict get $device model]
        if {$block eq "varactors" && [string match -nocase *res_* $model]} {
            set block "varactor bias resistors"
        }
        dict lappend members $block $name
    }
    set groups [list "coil" {\.xcoil\.}]
    foreach block {"NMOS pair" "PMOS pair" "tail" "bank" "varactors" "varactor bias resistors"} {
        if {![dict exists $members $block]} {
            error "noise: the extracted core has no $block"
        }
        lappend groups $block "\\.xcore\\.([join [dict get $members $block] |])\\."
    }
    lappend groups "DAC" {\.xdut\.xdac\.} "buffer" {\.xdut\.xbuffer\.}
    set gateNet xdut.xcore.gp
    set resistors [join [dict get $members "varactor bias resistors"] |]
    set biasPattern "^onoise_r\\.xdut\\.xcore\\.($resistors)\\."
}

# The tail-current steps run beside the three runs, and the tail point's .noise follows the other
# two on the centre run's operating point.
set control [list "save all" "op" "print [join [lmap device $legs {dict get $device gm}]] > tail_op.txt"]
lappend control {*}[pushing::analysis v(lp,ln) vctl $f0_nominal 1 tank_noise.txt] \
    {*}[pushing::analysis v($gateNet) vctl $noise::offset_hz 2 gate_noise.txt] \
    {*}[pushing::analysis $pushing::output inoise_tail $noise::offset_hz 3 tail_noise.txt]
set centreRun [dict create name noise_v0.55 band $noise::band vtune 0.55 code $code]
set runs [list [dict create name noise_v0.45 band $noise::band vtune 0.45 code $code] \
              [dict merge $centreRun [dict create control $control elements [list [pushing::source]]]] \
              [dict create name noise_v0.65 band $noise::band vtune 0.65 code $code] \
              {*}[pushing::runs $centreRun]]
set measured [freqrun::measure $settings $runs]
set centre [lindex $measured 1]
set f0 [dict get $centre f_hz]
set amplitude [dict get $centre amplitude_v]
set kvco [freq::kvco [dict get [lindex $measured 0] f_hz] 0.45 [dict get [lindex $measured 2] f_hz] 0.65]
set dir [file join [dict get $settings dir] noise_v0.55]
set tank [leeson::read_print [file join $dir tank_noise.txt]]
set gate [leeson::read_print [file join $dir gate_noise.txt]]

# noise factor: everything across the tank over the coil's own loss, and each group's share
set total [expr {[dict get $tank onoise_spectrum] ** 2}]
set coil [leeson::power $tank {^onoise_r\.xcoil\.r1$}]
set factor [expr {$total / $coil}]
set parts [leeson::breakdown $tank {^onoise_r\.xcoil\.r1$} $groups]

# tail noise at 2f0, from the tail legs' gm at the operating point
set channel [open [file join $dir tail_op.txt]]
set gmText [read $channel]
close $channel
set gm 0.0
set count 0
foreach {line value} [regexp -all -inline -line {\[gm\]\s*=\s*(\S+)\s*$} $gmText] {
    if {![string is double -strict $value]} {
        error "noise: tail gm '$value' is not a number"
    }
    set gm [expr {$gm + $value}]
    incr count
}
if {$count != [llength $legs]} {
    error "noise: [file join $dir tail_op.txt] gives $count of [llength $legs] tail legs"
}

# Leeson, with the coil's Q as the loaded Q; capacitor and switch losses are left out
set kelvin [expr {[dict get $settings temp] + 273.15}]
set omega [expr {2 * acos(-1) * $f0}]
set parallel [expr {$noise::coil_q * $omega * $noise::inductance}]
set tailFactor [leeson::tail_factor $gm $parallel]
set power [expr {$amplitude ** 2 / (2 * $parallel)}]
set leeson [leeson::leeson_dbc [expr {$factor + $tailFactor}] $kelvin $power $f0 $noise::coil_q $noise::offset_hz]

# FM from the gate bias network: each gate moves f by half of KVCO, and the two are uncorrelated
set gateDensity [dict get $gate onoise_spectrum]
set poly [leeson::power $gate $biasPattern]
set fm [leeson::fm_dbc [expr {$kvco * 1e6}] $gateDensity $noise::offset_hz]

# Tail current noise at 1 MHz as FM through the measured pushing, which equals the impulse
# sensitivity function's Gamma_dc term of the tail point
set up [lindex $measured 3]
set down [lindex $measured 4]
set pushing [pushing::from_step [dict get $up f_hz] [dict get $down f_hz]]
set terms [pushing::terms [pushing::referred [file join $dir tail_noise.txt]] $legs $pair]
set estimate [pushing::estimate [pushing::kdc $pushing] $terms $noise::offset_hz]
set cpu [tcl::mathop::+ {*}[lmap run $measured {dict get $run cpu_s}]]

puts [format "noise: band %d, code %d, f0 %.5f GHz, amplitude %.3f V peak differential, KVCO %.1f MHz/V" \
          $noise::band $code [expr {$f0 / 1e9}] $amplitude $kvco]
puts [format "noise: Rp %.0f Ohm (coil Q %.0f), Ps %.3f mW" $parallel $noise::coil_q [expr {$power * 1e3}]]
puts [format "noise: noise factor %.2f from .noise, small-signal at the DC balance point, by device:" $factor]
dict for {label share} $parts {
    puts [format "noise:   %-24s %6.2f" $label $share]
}
puts [format "noise: the tail is common-mode at the balance point; at 2f0 it adds %.2f\
    ((4/9) gamma gm R with gamma 2/3, gm %.1f mS)" $tailFactor [expr {$gm * 1e3}]]
puts [format "noise: gate density %.3g V/rtHz at 1 MHz, of which the bias resistor gives %.3g V/rtHz" \
          $gateDensity [expr {sqrt($poly)}]]
puts [format "noise: pushing %.6f GHz at +%g uA and %.6f GHz at -%g uA into the tail" \
          [expr {[dict get $up f_hz] / 1e9}] $pushing::step_ua [expr {[dict get $down f_hz] / 1e9}] $pushing::step_ua]
puts [format "noise: at the tail point at 1 MHz, bias %.3f nA/rtHz (largest: %s), tail legs' 1/f %.3f nA/rtHz\
    and white %.3f nA/rtHz" [expr {sqrt([dict get $terms bias]) * 1e9}] \
          [pushing::largest [dict get $settings netlist] $extracted [dict get $terms members] 3] \
          [expr {sqrt([dict get $terms flicker]) * 1e9}] [expr {sqrt([dict get $terms white]) * 1e9}]]
puts "noise: these are estimates (Leeson, and FM from .noise), not a periodic noise analysis. The\
    low-frequency terms count only the tail's noise near 1 MHz, through the pushing, and make\
    phase-noise gives the estimate by the impulse sensitivity function from every source."
puts [format "noise_factor = %.3f" $factor]
puts [format "tail_2f0_factor = %.3f" $tailFactor]
puts [format "pn_fm_1mhz_dbc = %.2f" $fm]
puts [format "rbias_noise_nv = %.3f" [expr {sqrt($poly) * 1e9}]]
puts [format "pn_1mhz_dbc = %.2f" $leeson]
foreach line [pushing::figures $pushing $estimate $where] {
    puts $line
}
puts [format "cpu_s = %.0f (analysis time of the five runs)" $cpu]
