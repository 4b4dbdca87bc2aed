# Whole-circuit frequency runs of alykvco: deck, ngspice, averaged frequency

package require Tcl 8.6

namespace eval freqrun {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # run length and averaging window, ns
    variable stop_ns 56
    variable window_ns 14
    variable step_ps 4

    # differential seed charge, as a voltage on the 1 pF tank
    variable seed_uv 50
    variable tank_pf 1.0

    variable iref_ua 100

    # sign-off runs two commands at once (make test), so each takes half of the cores. A run's CPU
    # time does not grow with the number at once: on the eight cores here, a frequency run took
    # 25.3 and 26.3 CPU-s alone and 25.7 on average with eight copies at once, and a core-alone
    # oscillation run 11.9 and 10.7 alone and 11.7 with eight. Sign-off sets OMP_NUM_THREADS to
    # 1, which plain nproc obeys. FREQRUN_WORKERS sets the count for a sweep outside CI.
    variable workers [expr {max(1, [exec nproc --all] / 2)}]
    if {[info exists ::env(FREQRUN_WORKERS)] && $::env(FREQRUN_WORKERS) ne ""} {
        if {![string is integer -strict $::env(FREQRUN_WORKERS)] || $::env(FREQRUN_WORKERS) < 1} {
            error "freqrun: FREQRUN_WORKERS must be a positive integer, not \"$::env(FREQRUN_WORKERS)\""
        }
        set workers $::env(FREQRUN_WORKERS)
    }

    # DAC row and column of each code that the map has given, from freqrun::codes
    variable selects [dict create]

    # the varactor gate, by its schematic path or by its label in the drawn core; set by deck
    variable gate_probe ""
}

source [file join $freqrun::root tcl rawfile.tcl]
source [file join $freqrun::root tcl freq.tcl]
source [file join $freqrun::root tcl runner.tcl]
source [file join $freqrun::root tcl mapcode.tcl]

# Sign-off's environment for a command bench. Every entry must be there.
proc freqrun::environment {} {
    set settings [dict create]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR
                         corner SIGNOFF_CORNER vdd SIGNOFF_VDD temp SIGNOFF_TEMP vref SIGNOFF_VREF} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "freqrun: $name is not set; run this through signoff"
        }
        dict set settings $key $::env($name)
    }
    foreach key {header netlist} {
        if {![file isfile [dict get $settings $key]]} {
            error "freqrun: [dict get $settings $key] is missing"
        }
    }
    return $settings
}

# Whether a netlist defines a subcircuit. Sign-off hands over the drawn core as its extracted
# subcircuit, which the project's own level must not then define again.
proc freqrun::Defines {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -nocase -line "^\\.subckt\\s+$name\\s" $text
}

# "extracted" when sign-off hands over an extracted netlist, else "schematic"
proc freqrun::tag {settings} {
    set channel [open [dict get $settings netlist]]
    set text [read $channel]
    close $channel
    expr {[regexp -nocase {extracted} $text] ? "extracted" : "schematic"}
}

# The default trim word, kept in tb/trim_default.spice
proc freqrun::default_word {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root tb trim_default.spice]
    }
    if {![file isfile $path]} {
        error "freqrun: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+trim_offset=(-?\d+)\s+trim_slope=(-?\d+)\s*$} $text -> offset slope]} {
        error "freqrun: no trim word in $path"
    }
    return [list $offset $slope]
}

# Logic level for a static input
proc freqrun::Level {bit} {
    expr {$bit ? "{vdd}" : "0"}
}

# The sparse solver of a deck. KLU factors the extracted core's matrix in about four fifths of
# the time of ngspice's default solver, and a frequency run on either gives the same frequency
# to seven digits (band 8 at slow: 2.876467 GHz, 45.5 against 57.6 CPU-s, one run each).
# ngspice runs no noise analysis under KLU, so a deck whose control lines hold one keeps the
# default solver.
proc freqrun::solver {{control {}}} {
    foreach line $control {
        if {[regexp {^\s*noise\s} $line]} {
            return [list "* the default solver, as ngspice runs no noise analysis under KLU"]
        }
    }
    list "* KLU: the same solution as the default solver, in less time" ".options klu"
}

# One run: dict with name, band, vtune, code, and optionally atrim (default 1), step_ps and
# control, more .control lines after the transient. Optional elements (more netlist lines),
# save (more vectors for run.raw) and stop_ns serve the phase-noise bench. The DAC's row and
# column come from the map's run that gave the code (freqrun::codes), or from the run's own row
# and column.
proc freqrun::deck {settings run} {
    variable root
    variable selects
    variable stop_ns
    variable step_ps
    variable seed_uv
    variable tank_pf
    variable iref_ua
    variable gate_probe

    set gate_probe [expr {[tag $settings] eq "extracted" ? "v(xdut.xcore.gp)" : "v(xdut.xcore.xvaractor.gp)"}]
    set band [dict get $run band]
    set code [dict get $run code]
    set vtune [dict get $run vtune]
    set atrim [expr {[dict exists $run atrim] ? [dict get $run atrim] : 1}]
    set step [expr {[dict exists $run step_ps] ? [dict get $run step_ps] : $step_ps}]
    if {$band < 0 || $band > 15 || $code < 0 || $code > 63 || $atrim < 0 || $atrim > 3} {
        error "freqrun: run [dict get $run name] is out of range: band $band code $code atrim $atrim"
    }
    if {[dict exists $run row] && [dict exists $run column]} {
        set row [dict get $run row]
        set column [dict get $run column]
    } elseif {[dict exists $selects $code]} {
        lassign [dict get $selects $code] row column
    } else {
        error "freqrun: run [dict get $run name]: code $code has not come from the map"
    }
    if {8 * $row + $column != $code} {
        error "freqrun: run [dict get $run name]: row $row and column $column do not select code $code"
    }

    # seed: a 20 ps triangle of current between the tank nodes
    set charge [expr {$seed_uv * 1e-6 * $tank_pf * 1e-12}]
    set peak [expr {$charge / 10e-12}]

    set lines {}
    lappend lines "* alykvco frequency run [dict get $run name]: band $band, code $code, vtune $vtune V, atrim $atrim"
    lappend lines ".include [dict get $settings header]"
    lappend lines ".include [dict get $settings netlist]"
    set files {spice/alykvco.spice tb/coil.spice tb/loop_filter.spice tb/latch.spice}
    if {![Defines [dict get $settings netlist] alykvco_core]} {
        set files [linsert $files 0 spice/alykvco_core.spice]
    }
    foreach file $files {
        lappend lines ".include [file join $root $file]"
    }
    lappend lines ".param vref=[dict get $settings vref]"
    lappend lines "" {*}[solver [expr {[dict exists $run control] ? [dict get $run control] : {}}]]
    lappend lines "" "* supply, reference current, reference voltage"
    lappend lines "vsupply vdd 0 {vdd}"
    lappend lines "iref vdd iref ${iref_ua}u"
    lappend lines "vvref vref_source 0 {vref}" "rvref vref_source vref 200"
    lappend lines "" "* tuning voltage through the loop filter"
    lappend lines "vctl ctl 0 dc $vtune ac 1" "xfilter ctl vtune 0 alykvco_loop_filter"
    lappend lines "" "* static logic inputs behind 1 kOhm"
    set inputs [list en 1 atrim1 [expr {$atrim >> 1 & 1}] atrim0 [expr {$atrim & 1}]]
    foreach bit {3 2 1 0} {
        lappend inputs b$bit [expr {$band >> $bit & 1}]
    }
    foreach line {7 6 5 4 3 2 1 0} {
        lappend inputs r$line [expr {$line == $row}]
    }
    foreach line {7 6 5 4 3 2 1 0} {
        lappend inputs c$line [expr {$line == $column}]
    }
    foreach {pin bit} $inputs {
        lappend lines "v${pin} ${pin}_source 0 [Level $bit]" "r${pin} ${pin}_source $pin 1k"
    }
    lappend lines "" "* the macro, its coil and its load"
    lappend lines "xdut vdd 0 lp ln vtune iref vref en atrim1 atrim0 b3 b2 b1 b0 r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 outp outn alykvco"
    lappend lines "xcoil lp ln alykvco_coil"
    lappend lines "vload vdd_load 0 {vdd}"
    lappend lines "ilatch vdd_load latch_bias 100u"
    lappend lines "xlatch_diode latch_bias latch_bias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    lappend lines "xload outp outn vdd_load 0 latch_bias alykvco_latch_load"
    lappend lines "" "* seed of [format %.3g $charge] C, [format %g $seed_uv] uV on $tank_pf pF"
    lappend lines "iseed lp ln pwl(0 0 10p [format %.4g $peak] 20p 0)"
    lappend lines "" "* The bypass's delay capacitor starts empty, as just after EN rises, so the bypass keeps the"
    lappend lines "* tail gates on the reference through the run. The gate filter carries no DC current, so"
    lappend lines "* this is the bias that the filter settles to."
    lappend lines ".ic v([expr {[tag $settings] eq "extracted" ? "xdut.xcore.ed" : "xdut.xcore.xtail.ed"}])=0"
    if {[dict exists $run elements]} {
        lappend lines "" {*}[dict get $run elements]
    }
    set vectors "v(lp) v(ln) v(outp) v(outn) v(xdut.vbias) $gate_probe i(vsupply)"
    if {[dict exists $run save]} {
        append vectors " " [join [dict get $run save]]
    }
    set stop [expr {[dict exists $run stop_ns] ? [dict get $run stop_ns] : $stop_ns}]
    lappend lines "" ".control"
    lappend lines "save $vectors"
    lappend lines "tran 1p ${stop}n 0 ${step}p"
    lappend lines "rusage time"
    lappend lines "write run.raw $vectors"
    if {[dict exists $run control]} {
        lappend lines {*}[dict get $run control]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Runs every run in its own folder and adds f_hz, amplitude_v, gate_offset_v, vbias_shift_v (VBIAS
# at the window against its operating point), idd_a and cpu_s to each. A line is printed as each
# run ends, since a sweep takes minutes.
proc freqrun::measure {settings runs} {
    variable workers
    variable measured

    set jobs {}
    foreach run $runs {
        set dir [file join [dict get $settings dir] [dict get $run name]]
        file mkdir $dir
        set channel [open [file join $dir run.sp] w]
        puts -nonewline $channel [deck $settings $run]
        close $channel
        file delete -force [file join $dir run.raw]
        lappend jobs [dict create dir $dir deck run.sp]
    }
    set measured [dict create]
    runner::require [runner::run $jobs -workers $workers \
                         -progress [list [namespace current]::Progress $runs [llength $runs]]]

    set results {}
    foreach run $runs index [lsort -integer [dict keys $measured]] {
        set result [dict get $measured $index]
        if {[dict exists $result error]} {
            error "freqrun: run [dict get $run name]: [dict get $result error]"
        }
        lappend results $result
    }
    return $results
}

proc freqrun::Progress {runs total index result} {
    variable measured
    set run [lindex $runs $index]
    set done [expr {[dict size $measured] + 1}]
    if {[dict get $result status] ne "ok"} {
        dict set measured $index [dict create error [dict get $result reason]]
        puts "progress: $done of $total, [dict get $run name] failed"
        flush stdout
        return
    }
    if {[catch {Result $run [dict get $result dir]} measuredRun]} {
        dict set measured $index [dict create error $measuredRun]
        puts "progress: $done of $total, [dict get $run name] could not be measured"
    } else {
        dict set measured $index $measuredRun
        puts [format "progress: %d of %d, %s: %.5f GHz, %.3f V, %.0f s" $done $total [dict get $run name] \
                  [expr {[dict get $measuredRun f_hz] / 1e9}] [dict get $measuredRun amplitude_v] \
                  [dict get $measuredRun cpu_s]]
    }
    flush stdout
}

# Averaged frequency and the settling figures of one finished run
proc freqrun::Result {run dir} {
    variable stop_ns
    variable window_ns
    variable gate_probe

    set from [expr {($stop_ns - $window_ns) * 1e-9}]
    set raw [rawfile::read [file join $dir run.raw]]
    set time [rawfile::vector $raw time]
    set result [freq::measure $time [rawfile::vector $raw v(lp)] [rawfile::vector $raw v(ln)] -from $from]
    foreach key {f_hz f_first_hz f_second_hz amplitude_v t_first} {
        dict set run $key [dict get $result $key]
    }

    # gate bias against VBIAS, averaged over the first period of the window
    set period [expr {1.0 / [dict get $result f_hz]}]
    set start [dict get $result t_first]
    set gate [Average $time [rawfile::vector $raw $gate_probe] $start [expr {$start + $period}]]
    set vbias [rawfile::vector $raw v(xdut.vbias)]
    set bias [Average $time $vbias $start [expr {$start + $period}]]
    dict set run gate_offset_v [expr {$gate - $bias}]
    dict set run vbias_shift_v [expr {$bias - [lindex $vbias 0]}]
    dict set run idd_a [expr {-[Average $time [rawfile::vector $raw i(vsupply)] $from [lindex $time end]]}]
    dict set run cpu_s [CpuSeconds [file join $dir run.log]]
    return $run
}

# Seconds of analysis that ngspice reports for the run. It runs on one thread, so this is
# its CPU time when the machine has a core free for it.
proc freqrun::CpuSeconds {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "freqrun: no analysis time in $log"
    }
    return $seconds
}

# Time average of a piecewise-linear trace between two times
proc freqrun::Average {time values from to} {
    set area 0.0
    set previousTime {}
    foreach t $time v $values {
        if {$previousTime ne "" && $t > $from && $previousTime < $to} {
            set left [expr {max($previousTime, $from)}]
            set right [expr {min($t, $to)}]
            set slope [expr {($v - $previousValue) / ($t - $previousTime)}]
            set vLeft [expr {$previousValue + $slope * ($left - $previousTime)}]
            set vRight [expr {$previousValue + $slope * ($right - $previousTime)}]
            set area [expr {$area + 0.5 * ($vLeft + $vRight) * ($right - $left)}]
        }
        set previousTime $t
        set previousValue $v
    }
    if {$to <= $from} {
        error "freqrun: empty averaging interval"
    }
    expr {$area / ($to - $from)}
}

# Codes of the map for a trim word, from the RTL in Icarus. The DAC selects of each code are kept
# for the decks.
proc freqrun::codes {settings offset slope} {
    variable selects
    set codes [dict create]
    dict for {band line} [mapcode::lines $offset $slope [file join [dict get $settings dir] map_${offset}_${slope}]] {
        lassign $line code row column
        dict set selects $code [list $row $column]
        dict set codes $band $code
    }
    return $codes
}
