# Block runs that give the real-number VCO model its parameters, and the model's own runs in Icarus

package require Tcl 8.6

namespace eval modelblocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # AC and drive frequency, Hz, near the centre of the range
    variable frequency 2.87e9

    # Driven runs: length, and the whole periods averaged at their end. The drive starts as a
    # sine from zero, so the varactor gates start near their mean and the first periods suffice.
    variable drive_ns 14
    variable window_periods 16

    # varactor table: Vgs step, and how far it reaches past the codes and Vtune in use
    variable vgs_step 0.1
    variable vgs_margin 0.05
    variable vtune_low 0.3
    variable vtune_high 0.8

    # The core alone oscillates at two bands, away from the checked ones, at each of these
    # Vtune. It gives the tank amplitude, and its capacitance less the held core's at that
    # amplitude gives the running pair's share. The share also takes in what the held core's
    # purely differential drive misses, which moves with Vtune by several fF.
    variable reference_bands {3 12}
    variable reference_vtunes {0.3 0.55 0.8}
    variable reference_vtune 0.55

    # the varactor table's amplitudes reach at least this far apart, V
    variable amplitude_spread 0.04

    # common mode of the driven runs with EN low, as a share of vdd
    variable common_share 0.5

    variable iref_ua 100
}

source [file join $modelblocks::root tcl runner.tcl]
source [file join $modelblocks::root tcl rawfile.tcl]
source [file join $modelblocks::root tcl freq.tcl]
source [file join $modelblocks::root tcl figures.tcl]

# A SPICE number with an optional scale suffix (3n, 6.76, 1.5meg)
proc modelblocks::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "modelblocks: \"$text\" is not a SPICE number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "modelblocks: \"$text\" has an unknown scale"
}

# Inductance and series resistance of the coil subcircuit: one inductor and one resistor
proc modelblocks::coil {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root tb coil.spice]
    }
    if {![file isfile $path]} {
        error "modelblocks: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -lineanchor {^\.subckt\s+alykvco_coil\s+\S+\s+\S+\s*\n(.*?)^\.ends} $text -> body]} {
        error "modelblocks: no alykvco_coil subcircuit in $path"
    }
    set inductors [regexp -all -inline -nocase -line {^l\S*\s+\S+\s+\S+\s+(\S+)\s*$} $body]
    set resistors [regexp -all -inline -nocase -line {^r\S*\s+\S+\s+\S+\s+(\S+)\s*$} $body]
    set others [regexp -all -nocase -line {^[a-z]} $body]
    if {[llength $inductors] != 2 || [llength $resistors] != 2 || $others != 2} {
        error "modelblocks: the coil in $path must be one inductor in series with one resistor"
    }
    set inductance [spice_number [lindex $inductors 1]]
    set resistance [spice_number [lindex $resistors 1]]
    if {$inductance <= 0 || $resistance < 0} {
        error "modelblocks: the coil in $path has L $inductance H and Rs $resistance Ohm"
    }
    dict create inductance $inductance resistance $resistance
}

# Whether a netlist, or a file that it includes, defines a subcircuit
proc modelblocks::defines {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line "^\\.subckt\\s+$name\\s" $text]} {
        return 1
    }
    foreach {line file} [regexp -all -inline -nocase -line {^\.include\s+"?([^"\s]+)"?\s*$} $text] {
        if {[file pathtype $file] ne "absolute"} {
            set file [file join [file dirname $path] $file]
        }
        if {[file isfile $file] && [defines $file $name]} {
            return 1
        }
    }
    return 0
}

# The corner's header and the netlist, and the KLU solver: the same solution as ngspice's
# default solver, in about four fifths of its time on the core
proc modelblocks::Header {settings} {
    list ".include [dict get $settings header]" ".include [dict get $settings netlist]" ".options klu"
}

# Header and cells of a deck, with the project's core level when sign-off hands over the leaves
proc modelblocks::includes {settings} {
    variable root
    set lines [Header $settings]
    if {![defines [dict get $settings netlist] alykvco_core]} {
        lappend lines ".include [file join $root spice alykvco_core.spice]"
    }
    lappend lines ".param vref=[dict get $settings vref]"
    return $lines
}

proc modelblocks::Level {bit} {
    expr {$bit ? "{vdd}" : "0"}
}

# Supply, reference current and the core's static inputs, ATRIM at its default of 1. As in the
# whole circuit, the logic inputs arrive through 1 kOhm, VTUNE through the loop filter, and IREF
# carries the buffer's tail gates. VBIAS comes through 250 Ohm, lower than the DAC's own output.
proc modelblocks::CoreSources {band en vbias vtune} {
    variable iref_ua
    variable root
    set lines [list ".include [file join $root tb loop_filter.spice]"]
    lappend lines "vsupply vdd 0 {vdd}" "iref vdd iref ${iref_ua}u"
    foreach {pin bit} [list en $en atrim1 0 atrim0 1] {
        lappend lines "v$pin ${pin}_source 0 [Level $bit]" "r$pin ${pin}_source $pin 1k"
    }
    foreach bit {3 2 1 0} {
        lappend lines "vb$bit b${bit}_source 0 [Level [expr {$band >> $bit & 1}]]" "rb$bit b${bit}_source b$bit 1k"
    }
    lappend lines "vvbias vbias_source 0 $vbias" "rvbias vbias_source vbias 250"
    lappend lines "vvtune ctl 0 $vtune" "xfilter ctl vtune 0 alykvco_loop_filter"
    lappend lines "xcore vdd 0 lp ln vtune vbias iref en atrim1 atrim0 b3 b2 b1 b0 nbias alykvco_core"
    lappend lines "ciref iref 0 2p"
    return $lines
}

# Differential current into LP and LN from the two drive sources, positive into the core
proc modelblocks::DriveCurrent {} {
    return "(-i(vdrivep) - i(vdriven)) / 2"
}

# Small-signal admittance of the core with EN low at every band code
proc modelblocks::bank_deck {settings vbias vtune} {
    variable frequency
    set lines [list "* alykvco model: bank capacitance and loss by band, core with EN low"]
    lappend lines {*}[includes $settings] ""
    lappend lines {*}[CoreSources 0 0 $vbias $vtune]
    lappend lines "vcommon common 0 {[common_level]}"
    lappend lines "vdrivep lp common dc 0 ac 0.5" "vdriven common ln dc 0 ac 0.5"
    lappend lines "" ".control" "set numdgt=10"
    for {set band 0} {$band < 16} {incr band} {
        foreach bit {3 2 1 0} {
            lappend lines "alter vb$bit dc=[expr {($band >> $bit & 1) ? [dict get $settings vdd] : 0}]"
        }
        lappend lines {*}[AdmittanceLines bank $band]
    }
    lappend lines "rusage time" ".endc" ".end"
    join $lines \n
}

# One AC point of the differential admittance, printed as NAME_cINDEX and NAME_gINDEX. The drive
# sources carry AC 0.5 each, so the differential voltage is 1.
proc modelblocks::AdmittanceLines {name index} {
    variable frequency
    list "ac lin 1 $frequency $frequency" \
        "let admittance = [DriveCurrent]" \
        "let ${name}_c$index = imag(admittance) / (2 * pi * $frequency)" \
        "let ${name}_g$index = real(admittance)" \
        "print ${name}_c$index ${name}_g$index"
}

proc modelblocks::common_level {} {
    variable common_share
    return "$common_share * vdd"
}

# DAC output at every code, alone with its 200 Ohm reference source
proc modelblocks::dac_deck {settings} {
    set vdd [dict get $settings vdd]
    set lines [list "* alykvco model: DAC transfer, every code"]
    lappend lines {*}[Header $settings]
    lappend lines ".param vref=[dict get $settings vref]" ""
    lappend lines "vsupply vdd 0 {vdd}" "vvref vref_source 0 {vref}" "rvref vref_source vref 200"
    foreach line {7 6 5 4 3 2 1 0} {
        lappend lines "vr$line r$line 0 0" "vc$line c$line 0 0"
    }
    lappend lines "xdac vdd 0 vref r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 vbias alykvco_dac"
    lappend lines "" ".control" "set numdgt=10"
    for {set code 0} {$code < 64} {incr code} {
        set row [expr {$code >> 3}]
        set column [expr {$code & 7}]
        foreach line {7 6 5 4 3 2 1 0} {
            lappend lines "alter vr$line dc=[expr {$line == $row ? $vdd : 0}]" \
                "alter vc$line dc=[expr {$line == $column ? $vdd : 0}]"
        }
        lappend lines "op" "let dac_v$code = v(vbias)" "print dac_v$code"
    }
    lappend lines "rusage time" ".endc" ".end"
    join $lines \n
}

# The core with EN low, driven differentially about a held common mode at the tank amplitude,
# which gives its large-signal capacitance and conductance at the drive frequency
proc modelblocks::drive_deck {settings run} {
    foreach key {name band vbias vtune amplitude} {
        set $key [dict get $run $key]
    }
    set lines [list "* alykvco model: $name, core with EN low driven at $amplitude V, band $band,\
        VBIAS $vbias V, VTUNE $vtune V"]
    lappend lines {*}[includes $settings] ""
    lappend lines {*}[CoreSources $band 0 $vbias $vtune]
    lappend lines {*}[DriveSources $amplitude]
    lappend lines {*}[DriveControl [DriveCurrent] $amplitude drive]
    join $lines \n
}

# Drive sources in series from LP to LN about the common mode. They start as a sine from zero,
# which leaves the varactor gates at their mean, where a cosine would step them by half the swing.
proc modelblocks::DriveSources {amplitude} {
    variable frequency
    set half [expr {$amplitude / 2.0}]
    list "vcommon common 0 {[common_level]}" \
        "vdrivep lp common sin(0 $half $frequency 0 0 0)" \
        "vdriven common ln sin(0 $half $frequency 0 0 0)"
}

# Fundamental of the differential current over the last whole periods. The drive is
# A sin(wt), so C comes from the cosine part and G from the sine part.
proc modelblocks::DriveControl {current amplitude prefix} {
    variable frequency
    variable drive_ns
    variable window_periods
    set step [freq_step]
    set period [expr {1.0 / $frequency}]
    set to [expr {$drive_ns * 1e-9}]
    set from [expr {$to - $window_periods * $period}]
    set span [expr {$to - $from}]
    list "" ".control" "set numdgt=10" "save i(vdrivep) i(vdriven)" \
        "tran 1p ${drive_ns}n 0 ${step}p" \
        "let omega = 2 * pi * $frequency" \
        "let current = $current" \
        "let sine_part = current * sin(omega * time)" \
        "let cosine_part = current * cos(omega * time)" \
        "meas tran sine_integral integ sine_part from=[format %.6e $from] to=[format %.6e $to]" \
        "meas tran cosine_integral integ cosine_part from=[format %.6e $from] to=[format %.6e $to]" \
        "let ${prefix}_c = 2 * cosine_integral / ($amplitude * omega * [format %.9e $span])" \
        "let ${prefix}_g = 2 * sine_integral / ($amplitude * [format %.9e $span])" \
        "print ${prefix}_c ${prefix}_g" "rusage time" ".endc" ".end"
}

# Time step of the frequency runs, so that the driven runs see the same trapezoidal error
proc modelblocks::freq_step {} {
    if {[info exists ::freqrun::step_ps]} {
        return $::freqrun::step_ps
    }
    return 4
}

# The buffer alone with its latch load, driven at the tank amplitude. Its bias comes from a
# diode of the tail's reference unit with its degeneration, in place of the core.
proc modelblocks::buffer_deck {settings amplitude} {
    variable root
    variable iref_ua
    set lines [list "* alykvco model: buffer input capacitance, driven at $amplitude V"]
    lappend lines {*}[Header $settings]
    lappend lines ".include [file join $root tb latch.spice]" ".param vref=[dict get $settings vref]" ""
    lappend lines "vsupply vdd 0 {vdd}" "ven en 0 {vdd}"
    lappend lines "inbias vdd nbias ${iref_ua}u"
    lappend lines "xnbias nbias nbias nbias_source 0 sky130_fd_pr__nfet_01v8 L=2 W=96 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74"
    lappend lines "xnbias_source nbias_source 0 sky130_fd_pr__res_generic_po W=1 L=12.3"
    lappend lines {*}[DriveSources $amplitude]
    lappend lines "xbuffer vdd 0 lp ln outp outn nbias en alykvco_buffer"
    lappend lines "vload vdd_load 0 {vdd}" "ilatch vdd_load latch_bias 100u"
    lappend lines "xlatch_diode latch_bias latch_bias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    lappend lines "xload outp outn vdd_load 0 latch_bias alykvco_latch_load"
    lappend lines {*}[DriveControl [DriveCurrent] $amplitude buffer]
    join $lines \n
}

# The core alone with its coil, oscillating from a seed
proc modelblocks::oscillation_deck {settings band vbias vtune} {
    variable root
    set stop [expr {[info exists ::freqrun::stop_ns] ? $::freqrun::stop_ns : 56}]
    set step [freq_step]
    set lines [list "* alykvco model: core alone oscillating, band $band, VBIAS $vbias V, VTUNE $vtune V"]
    lappend lines {*}[includes $settings] ".include [file join $root tb coil.spice]" ""
    lappend lines {*}[CoreSources $band 1 $vbias $vtune]
    lappend lines "xcoil lp ln alykvco_coil"
    lappend lines "iseed lp ln pwl(0 0 10p 5u 20p 0)"
    set delay [expr {[defines [dict get $settings netlist] alykvco_core] ? "xcore.ed" : "xcore.xtail.ed"}]
    lappend lines "" "* bypass of the tail's gate filter on through the run, as in the frequency runs" ".ic v($delay)=0"
    lappend lines "" ".control" "save v(lp) v(ln)" "tran 1p ${stop}n 0 ${step}p" "rusage time"
    lappend lines "write run.raw v(lp) v(ln)" ".endc" ".end"
    join $lines \n
}

# Values that a run printed as "name = number", for the names that match a pattern
proc modelblocks::printed {path pattern} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)\s*$} $text] {
        if {[regexp $pattern $name]} {
            if {![string is double -strict $value] || $value != $value} {
                error "modelblocks: $name in $path is \"$value\", not a number"
            }
            dict set values $name $value
        }
    }
    return $values
}

# Runs the decks, a name and text each, in folders under dir. Fails on any failed run.
proc modelblocks::run {dir decks workers} {
    set jobs {}
    foreach {name text} $decks {
        set folder [file join $dir $name]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder run.sp] w]
        puts $channel $text
        close $channel
        lappend jobs [dict create dir $folder deck run.sp]
    }
    runner::require [runner::run $jobs -workers $workers]
    set logs [dict create]
    foreach {name text} $decks {
        dict set logs $name [file join $dir $name run.log]
    }
    return $logs
}

# Every code's VBIAS, from the DAC run's log
proc modelblocks::dac_table {log} {
    set values [printed $log {^dac_v\d+$}]
    set table [dict create]
    for {set code 0} {$code < 64} {incr code} {
        if {![dict exists $values dac_v$code]} {
            error "modelblocks: the DAC run printed no VBIAS for code $code"
        }
        dict set table $code [dict get $values dac_v$code]
    }
    return $table
}

# Capacitance and conductance of every band, from the AC run's log
proc modelblocks::bank_table {log} {
    set values [printed $log {^bank_[cg]\d+$}]
    set table [dict create]
    for {set band 0} {$band < 16} {incr band} {
        foreach key {c g} {
            if {![dict exists $values bank_$key$band]} {
                error "modelblocks: the bank run printed no bank_$key$band"
            }
        }
        dict set table $band [list [dict get $values bank_c$band] [dict get $values bank_g$band]]
    }
    return $table
}

# Capacitance and conductance that a driven run printed
proc modelblocks::driven {log prefix} {
    set values [printed $log "^${prefix}_\[cg\]\$"]
    foreach key {c g} {
        if {![dict exists $values ${prefix}_$key]} {
            error "modelblocks: [file dirname $log] printed no ${prefix}_$key"
        }
    }
    list [dict get $values ${prefix}_c] [dict get $values ${prefix}_g]
}

# Gate-source voltages of the varactor table: a uniform grid on a multiple of the step that
# covers every VBIAS in use less the whole Vtune range, with a margin each side
proc modelblocks::vgs_grid {vbiasValues} {
    variable vgs_step
    variable vgs_margin
    variable vtune_low
    variable vtune_high
    if {[llength $vbiasValues] == 0} {
        error "modelblocks: no VBIAS values for the varactor table"
    }
    set low [expr {[tcl::mathfunc::min {*}$vbiasValues] - $vtune_high - $vgs_margin}]
    set high [expr {[tcl::mathfunc::max {*}$vbiasValues] - $vtune_low + $vgs_margin}]
    set first [expr {int(floor($low / $vgs_step + 1e-9))}]
    set last [expr {int(ceil($high / $vgs_step - 1e-9))}]
    set grid {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend grid [format %.4f [expr {$index * $vgs_step}]]
    }
    return $grid
}

# Every parameter of the model at the corner and sample of the settings. codes lists the
# DAC codes in use, which set the span of the varactor table. vtunes are the reference Vtune
# points, and groups the number of amplitudes of the varactor table (1 or 2).
proc modelblocks::measure {settings codes workers {vtunes ""} {groups 2}} {
    variable reference_bands
    variable reference_vtunes
    variable reference_vtune
    variable vgs_step
    set dir [dict get $settings dir]
    set coil [coil]
    if {$vtunes eq ""} {
        set vtunes $reference_vtunes
    }

    # DAC, bank, and the core alone oscillating at the reference bands. Their VBIAS is the ideal
    # level of the band's code, moved onto the varactor grid at the centre Vtune, so they need
    # no DAC table.
    set decks {}
    foreach band $reference_bands {
        set ideal [expr {[dict get $settings vref] * [dict get $codes $band] / 64.0}]
        set vbias [format %.4f [expr {$reference_vtune + round(($ideal - $reference_vtune) / $vgs_step) * $vgs_step}]]
        foreach vtune $vtunes {
            dict set references $band $vtune vbias $vbias
            lappend decks model_oscillation_${band}_$vtune [oscillation_deck $settings $band $vbias $vtune]
        }
    }
    # the bank runs at the VBIAS of the last reference band
    set bankVbias [dict get $references [lindex $reference_bands end] [lindex $vtunes 0] vbias]
    lappend decks model_dac [dac_deck $settings] model_bank [bank_deck $settings $bankVbias $reference_vtune]
    set logs [run $dir $decks $workers]
    set dac [dac_table [dict get $logs model_dac]]
    set bank [bank_table [dict get $logs model_bank]]
    set amplitudes {}
    foreach band $reference_bands {
        foreach vtune $vtunes {
            set oscillation [OscillationResult [file join $dir model_oscillation_${band}_$vtune]]
            dict set references $band $vtune f_hz [dict get $oscillation f_hz]
            dict set references $band $vtune amplitude [dict get $oscillation fundamental_v]
            dict set references $band $vtune capacitance [tank_capacitance [dict get $oscillation f_hz] \
                [dict get $coil inductance] [dict get $coil resistance]]
            lappend amplitudes [dict get $oscillation fundamental_v]
        }
    }
    set levels [amplitude_levels $amplitudes $groups]

    # varactor table with EN low at band 0, and the buffer, both at the tank's fundamental
    set vbiasValues [lmap code [lsort -integer -unique [dict values $codes]] {dict get $dac $code}]
    foreach band $reference_bands {
        lappend vbiasValues [dict get $references $band [lindex $vtunes 0] vbias]
    }
    set grid [vgs_grid $vbiasValues]
    set decks {}
    foreach level $levels {
        set index 0
        foreach vgs $grid {
            set vbias [format %.4f [expr {$reference_vtune + $vgs}]]
            lappend decks model_varactor_${level}_$index [drive_deck $settings [dict create \
                name varactor_${level}_$index band 0 vbias $vbias vtune $reference_vtune amplitude $level]]
            incr index
        }
    }
    set middle [format %.4f [expr {[tcl::mathop::+ {*}$amplitudes] / [llength $amplitudes]}]]
    lappend decks model_buffer [buffer_deck $settings $middle]
    set logs [run $dir $decks $workers]

    set varactor {}
    foreach level $levels {
        set index 0
        foreach vgs $grid {
            lassign [driven [dict get $logs model_varactor_${level}_$index] drive] capacitance
            lappend varactor [list $level $vgs $capacitance]
            incr index
        }
    }
    lassign [driven [dict get $logs model_buffer] buffer] bufferCapacitance bufferConductance

    # bank over band 0
    set bankTable {}
    set loss {}
    lassign [dict get $bank 0] zeroCapacitance
    for {set band 0} {$band < 16} {incr band} {
        lassign [dict get $bank $band] capacitance conductance
        lappend bankTable $band [expr {$capacitance - $zeroCapacitance}]
        lappend loss $band $conductance
    }

    # The running pair's share is what the oscillating core holds beyond the held core at the
    # same band, Vgs and amplitude.
    foreach band $reference_bands {
        foreach vtune $vtunes {
            set reference [dict get $references $band $vtune]
            set vgs [expr {[dict get $reference vbias] - $vtune}]
            dict set references $band $vtune pair [expr {[dict get $reference capacitance] \
                - [held_capacitance $varactor $vgs [dict get $reference amplitude]] \
                - [lindex $bankTable [expr {2 * $band + 1}]]}]
        }
    }

    dict create \
        inductance [dict get $coil inductance] \
        resistance [dict get $coil resistance] \
        references $references \
        buffer $bufferCapacitance \
        bank $bankTable \
        dac $dac \
        varactor $varactor \
        amplitude $middle \
        bank_loss $loss \
        buffer_conductance $bufferConductance
}

# Amplitudes of the varactor table: the mean of the references for one, else their least and
# greatest, moved apart to the least spread about their middle
proc modelblocks::amplitude_levels {amplitudes groups} {
    variable amplitude_spread
    if {[llength $amplitudes] == 0} {
        error "modelblocks: no reference amplitudes"
    }
    foreach amplitude $amplitudes {
        if {![string is double -strict $amplitude] || !($amplitude > 0)} {
            error "modelblocks: reference amplitude \"$amplitude\" is not a positive voltage"
        }
    }
    set middle [expr {[tcl::mathop::+ {*}$amplitudes] / [llength $amplitudes]}]
    switch -- $groups {
        1 {
            return [list [format %.4f $middle]]
        }
        2 {
            set low [tcl::mathfunc::min {*}$amplitudes]
            set high [tcl::mathfunc::max {*}$amplitudes]
            if {$high - $low < $amplitude_spread} {
                set centre [expr {0.5 * ($low + $high)}]
                set low [expr {$centre - 0.5 * $amplitude_spread}]
                set high [expr {$centre + 0.5 * $amplitude_spread}]
            }
            return [list [format %.4f $low] [format %.4f $high]]
        }
        default {
            error "modelblocks: the varactor table takes 1 or 2 amplitudes, not $groups"
        }
    }
}

# The held core's capacitance from the varactor table (amplitude, Vgs, C triples), linear in
# Vgs between points and in amplitude through the two nearest amplitudes, as the model reads it
proc modelblocks::held_capacitance {varactor vgs amplitude} {
    set tables [dict create]
    foreach entry $varactor {
        lassign $entry level point capacitance
        dict lappend tables $level $point $capacitance
    }
    set values {}
    dict for {level table} $tables {
        set points [dict keys $table]
        if {$vgs < [lindex $points 0] || $vgs > [lindex $points end]} {
            error "modelblocks: Vgs $vgs V is outside the varactor table"
        }
        set index 0
        while {$index < [llength $points] - 2 && $vgs > [lindex $points [expr {$index + 1}]]} {
            incr index
        }
        set left [lindex $points $index]
        set right [lindex $points [expr {$index + 1}]]
        lappend values $level [straight $left [dict get $table $left] $right [dict get $table $right] $vgs]
    }
    if {[llength $values] == 2} {
        return [lindex $values 1]
    }
    set index 0
    while {$index < [llength $values] / 2 - 2 && $amplitude > [lindex $values [expr {2 * $index + 2}]]} {
        incr index
    }
    straight {*}[lrange $values [expr {2 * $index}] [expr {2 * $index + 3}]] $amplitude
}

proc modelblocks::straight {x0 y0 x1 y1 x} {
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}
}

# Differential capacitance that resonates with the lossy coil at f
proc modelblocks::tank_capacitance {frequency inductance resistance} {
    if {!($frequency > 0) || !($inductance > 0)} {
        error "modelblocks: no tank capacitance for f $frequency Hz and L $inductance H"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    expr {1.0 / ($inductance * ($omega * $omega + $resistance * $resistance / ($inductance * $inductance)))}
}

# Fundamental amplitude of a trace at a known frequency, over the whole periods that end at its end
proc modelblocks::fundamental {time values frequency {periods 32}} {
    if {[llength $time] != [llength $values] || [llength $time] < 2} {
        error "modelblocks: time and values differ in length or are empty"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set to [lindex $time end]
    set from [expr {$to - $periods / double($frequency)}]
    if {$from < [lindex $time 0]} {
        error "modelblocks: the trace is shorter than $periods periods"
    }
    set cosine 0.0
    set sine 0.0
    set previousTime {}
    foreach t $time v $values {
        if {$previousTime ne "" && $t > $from} {
            set left [expr {max($previousTime, $from)}]
            set share [expr {($left - $previousTime) / ($t - $previousTime)}]
            set vLeft [expr {$previousValue + $share * ($v - $previousValue)}]
            set middle [expr {0.5 * ($left + $t)}]
            set average [expr {0.5 * ($vLeft + $v)}]
            set cosine [expr {$cosine + $average * cos($omega * $middle) * ($t - $left)}]
            set sine [expr {$sine + $average * sin($omega * $middle) * ($t - $left)}]
        }
        set previousTime $t
        set previousValue $v
    }
    expr {2.0 * hypot($cosine, $sine) / ($to - $from)}
}

proc modelblocks::OscillationResult {dir} {
    set stop [expr {[info exists ::freqrun::stop_ns] ? $::freqrun::stop_ns : 56}]
    set window [expr {[info exists ::freqrun::window_ns] ? $::freqrun::window_ns : 14}]
    set raw [rawfile::read [file join $dir run.raw]]
    set time [rawfile::vector $raw time]
    set result [freq::measure $time [rawfile::vector $raw v(lp)] [rawfile::vector $raw v(ln)] \
        -from [expr {($stop - $window) * 1e-9}]]
    set difference [lmap p [rawfile::vector $raw v(lp)] n [rawfile::vector $raw v(ln)] {expr {$p - $n}}]
    set periods [expr {int(floor($window * 1e-9 * [dict get $result f_hz]))}]
    dict set result fundamental_v [fundamental $time $difference [dict get $result f_hz] $periods]
}

# The model's parameter file: one item a line, read by model/alykvco_vco.sv
proc modelblocks::write_parameters {path parameters} {
    set lines [list "# alykvco_vco parameters"]
    foreach key {inductance resistance buffer} {
        lappend lines [format "%s %.9e" $key [dict get $parameters $key]]
    }
    dict for {band byVtune} [dict get $parameters references] {
        foreach vtune [lsort -real [dict keys $byVtune]] {
            lappend lines [format "reference %d %.6f %.6f %.9e" $band $vtune \
                               [dict get $byVtune $vtune amplitude] [dict get $byVtune $vtune pair]]
        }
    }
    foreach {band capacitance} [dict get $parameters bank] {
        lappend lines [format "bank %d %.9e" $band $capacitance]
    }
    dict for {code vbias} [dict get $parameters dac] {
        lappend lines [format "dac %d %.9e" $code $vbias]
    }
    foreach entry [dict get $parameters varactor] {
        lappend lines [format "varactor %.6f %.6f %.9e" {*}$entry]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Frequency of the model at points of band and Vtune, run in Icarus. Each result is a dict
# with band, vtune, code, vbias, capacitance and f_hz.
proc modelblocks::model_points {dir parameterFile offset slope points} {
    variable root
    file mkdir $dir
    set pointFile [file join $dir model_points.txt]
    set channel [open $pointFile w]
    foreach {band vtune} $points {
        if {![string is integer -strict $band] || $band < 0 || $band > 15 || ![string is double -strict $vtune]} {
            close $channel
            error "modelblocks: point \"$band $vtune\" is not a band from 0 to 15 and a voltage"
        }
        puts $channel "$band $vtune"
    }
    close $channel

    set design [file join $dir alykvco_vco.vvp]
    file delete -force $design
    set sources [list [file join $root rtl alykvco_map.sv] [file join $root model alykvco_vco.sv] \
                     [file join $root model alykvco_vco_points.sv]]
    if {[catch {exec iverilog -g2012 -o $design -s alykvco_vco_points {*}$sources 2>@1} message]} {
        error "modelblocks: iverilog failed: $message"
    }
    if {[catch {exec vvp -n $design +parameters=$parameterFile +points=$pointFile +offset=$offset +slope=$slope 2>@1} output]} {
        error "modelblocks: the model failed: $output"
    }
    set results [model_lines $output]
    if {[llength $results] != [llength $points] / 2} {
        error "modelblocks: the model gave [llength $results] points of [expr {[llength $points] / 2}]"
    }
    foreach result $results {band vtune} $points {
        if {[dict get $result band] != $band || abs([dict get $result vtune] - $vtune) > 1e-9} {
            error "modelblocks: the model answered band [dict get $result band] at [dict get $result vtune] V\
                for band $band at $vtune V"
        }
    }
    return $results
}

# Lines of the model's point run. Every line must be a point line.
proc modelblocks::model_lines {output} {
    set results {}
    foreach line [split [string trim $output] \n] {
        set pattern {^point band (\d+) vtune (\S+) code (\d+) vbias (\S+) capacitance (\S+) f_hz (\S+)$}
        if {![regexp $pattern [string trim $line] -> band vtune code vbias capacitance frequency]} {
            error "modelblocks: unparsed model line '$line'"
        }
        foreach value [list $vtune $vbias $capacitance $frequency] {
            if {![string is double -strict $value] || $value != $value} {
                error "modelblocks: model line '$line' holds \"$value\""
            }
        }
        if {!($frequency > 0)} {
            error "modelblocks: model line '$line' has no positive frequency"
        }
        lappend results [dict create band $band vtune $vtune code $code vbias $vbias \
                             capacitance $capacitance f_hz $frequency]
    }
    return $results
}

# Error of the model against the transistors, in percent of the transistors' frequency
proc modelblocks::error_pct {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "modelblocks: \"$value\" is not a positive frequency"
        }
    }
    expr {100.0 * ($model - $transistors) / $transistors}
}

# Each band's frequency at the low and at the high end of Vtune, from the model's points
proc modelblocks::band_ends {results} {
    variable vtune_low
    variable vtune_high
    set ends [dict create]
    foreach result $results {
        set band [dict get $result band]
        set vtune [dict get $result vtune]
        if {abs($vtune - $vtune_low) < 1e-9} {
            dict set ends $band low [dict get $result f_hz]
        } elseif {abs($vtune - $vtune_high) < 1e-9} {
            dict set ends $band high [dict get $result f_hz]
        }
    }
    set table [dict create]
    for {set band 0} {$band < 16} {incr band} {
        foreach end {low high} {
            if {![dict exists $ends $band $end]} {
                error "modelblocks: band $band has no frequency at its $end end of Vtune"
            }
        }
        dict set table $band [list [dict get $ends $band low] [dict get $ends $band high]]
    }
    return $table
}

# Overlap of each band with the next, in percent of the larger span
proc modelblocks::overlaps {ends} {
    set overlaps [dict create]
    for {set band 0} {$band < 15} {incr band} {
        dict set overlaps $band [figures::overlap_pct {*}[dict get $ends $band] {*}[dict get $ends [expr {$band + 1}]]]
    }
    return $overlaps
}

# What the block runs measured, for the log
proc modelblocks::report {parameters} {
    puts "core alone oscillating: band, VBIAS V, VTUNE V, f GHz, C fF, fundamental V peak differential, running pair fF"
    dict for {band byVtune} [dict get $parameters references] {
        foreach vtune [lsort -real [dict keys $byVtune]] {
            set reference [dict get $byVtune $vtune]
            puts [format "%4d  %.4f  %.3f  %.5f  %8.2f  %.4f  %8.2f" $band [dict get $reference vbias] $vtune \
                      [expr {[dict get $reference f_hz] / 1e9}] [expr {[dict get $reference capacitance] * 1e15}] \
                      [dict get $reference amplitude] [expr {[dict get $reference pair] * 1e15}]]
        }
    }
    puts [format "driven at %.4f V: buffer input %.2f fF (%.0f Ohm parallel)" [dict get $parameters amplitude] \
              [expr {[dict get $parameters buffer] * 1e15}] [expr {1.0 / [dict get $parameters buffer_conductance]}]]
    puts "band  bank over band 0: C fF, G uS"
    set zero [lindex [dict get $parameters bank_loss] 1]
    foreach {band capacitance} [dict get $parameters bank] {band2 conductance} [dict get $parameters bank_loss] {
        puts [format "%4d  %8.2f  %7.2f" $band [expr {$capacitance * 1e15}] [expr {($conductance - $zero) * 1e6}]]
    }
    puts "amplitude V  Vgs V  core at band 0 with EN low, driven, fF"
    foreach entry [dict get $parameters varactor] {
        lassign $entry level vgs capacitance
        puts [format "%.4f  %6.3f  %8.2f" $level $vgs [expr {$capacitance * 1e15}]]
    }
}

# CPU seconds of this process and of every child it has waited for
proc modelblocks::cpu_seconds {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    set ticks [exec getconf CLK_TCK]
    expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / double($ticks)}
}
