#!/usr/bin/env tclsh
# Phase noise at 1 MHz by the impulse sensitivity function, band 8, Vtune 0.55 V, default trim word

source [file join [file dirname [file normalize [info script]]] freqrun.tcl]
source [file join $freqrun::root tcl pushing.tcl]

namespace eval phasenoise {
    variable band 8
    variable vtune 0.55
    variable offset_hz 1e6

    # impulses: charge, Gaussian width, phases a point, and the chain's timing
    variable charge 10e-15
    variable sigma 5e-12
    variable phases 12
    variable warmup_ns 40
    variable slot_ns 25
    variable settle_ns 20
    variable step_ps 8
    variable halving_slots 4

    # coil of the benches (tb/coil.spice), for q_max only
    variable inductance 3e-9
    variable series 6.76

    # injection points: the source's two nodes, a current from the first into the second
    variable points {
        diff    {lp ln}
        nmos_lp {lp xdut.xcore.tail}
        nmos_ln {ln xdut.xcore.tail}
        pmos_lp {vdd lp}
        pmos_ln {vdd ln}
        tail    {xdut.xcore.tail 0}
    }

    # .noise output for each point's own devices at the operating point
    variable outputs {
        diff    v(lp,ln)
        nmos_lp v(xdut.xcore.tail)
        nmos_ln v(xdut.xcore.tail)
        pmos_lp v(lp)
        pmos_ln v(ln)
        tail    v(xdut.xcore.tail)
    }

    variable labels {
        diff    "across LP and LN"
        nmos_lp "NMOS pair, LP to TAIL"
        nmos_ln "NMOS pair, LN to TAIL"
        pmos_lp "PMOS pair, VDD to LP"
        pmos_ln "PMOS pair, VDD to LN"
        tail    "tail, TAIL to VSS"
    }

    variable cpu 0.0
}

# Writes a run's deck into its own folder and returns the runner's job
proc phasenoise::job {settings run} {
    set dir [file join [dict get $settings dir] [dict get $run name]]
    file mkdir $dir
    file delete -force [file join $dir run.raw]
    set channel [open [file join $dir run.sp] w]
    puts -nonewline $channel [freqrun::deck $settings $run]
    close $channel
    dict create dir $dir deck run.sp
}

# Runs jobs and adds their analysis time to the bench's count
proc phasenoise::run {jobs} {
    variable cpu
    runner::require [runner::run $jobs -workers $freqrun::workers]
    foreach job $jobs {
        set cpu [expr {$cpu + [freqrun::CpuSeconds [file join [dict get $job dir] run.log]]}]
    }
}

# Frequency and settling figures of a finished frequency run
proc phasenoise::frequency {settings run} {
    freqrun::Result $run [file join [dict get $settings dir] [dict get $run name]]
}

# The noise run: the operating point and single-frequency .noise analyses, each with a current
# source across one point as its input. analyses lists name, output, point and frequency.
proc phasenoise::noise_run {base devices analyses} {
    variable points
    set elements {}
    dict for {point nodes} $points {
        lappend elements "inoise_$point [join $nodes] dc 0 ac 1"
    }
    set gm [lsort -unique [lmap device $devices {dict get $device gm}]]
    set control [list "save all" "op" "print [join $gm] > gm_op.txt"]
    set plot 0
    foreach {name output point frequency} $analyses {
        lappend control {*}[pushing::analysis $output inoise_$point $frequency [incr plot] noise_$name.txt]
    }
    dict merge $base [dict create name noise stop_ns 0.05 elements $elements control $control]
}

# gm of every device at the operating point, from the noise run's print
proc phasenoise::operating_gm {dir devices} {
    set path [file join $dir gm_op.txt]
    if {![file isfile $path]} {
        error "phasenoise: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach device $devices {
        set pattern "^\\s*[string map {. \\. [ \\[ ] \\] @ @} [dict get $device gm]]\\s*=\\s*(\\S+)\\s*$"
        if {![regexp -nocase -line $pattern $text -> value] || ![string is double -strict $value]} {
            error "phasenoise: no gm of [dict get $device name] in $path"
        }
        dict set result [dict get $device name] $value
    }
    return $result
}

# Poly resistors must show their noise in .noise (a res_xhigh_po can come out silent)
proc phasenoise::check_resistors {densities} {
    set count 0
    dict for {key value} $densities {
        if {[string match r.xdut.xcore.* $key] && ![regexp {_(thermal|1overf)$} $key]} {
            incr count
            if {$value <= 0} {
                error "phasenoise: resistor $key shows no noise in .noise"
            }
        }
    }
    return $count
}

# .noise must not run on KLU, which breaks it
proc phasenoise::check_solver {dir} {
    set channel [open [file join $dir run.log]]
    set text [read $channel]
    close $channel
    if {[regexp -nocase {KLU} $text]} {
        error "phasenoise: the noise run used KLU, which breaks .noise"
    }
}

# Reference run of the impulse chain: the same deck with no impulse, saving gm along the run
proc phasenoise::chain_reference {base devices count step} {
    variable warmup_ns
    variable slot_ns
    set stop [expr {$warmup_ns + $count * $slot_ns + 1}]
    set gm [lsort -unique [lmap device $devices {dict get $device gm}]]
    dict merge $base [dict create name isf_ref_${step}ps step_ps $step stop_ns $stop save $gm \
                          elements [list "binj lp ln i = 0"]]
}

# Crossings of LP - LN in a run's raw file after the warm-up
proc phasenoise::crossings {dir {from ""}} {
    variable warmup_ns
    if {$from eq ""} {
        set from [expr {($warmup_ns - 6) * 1e-9}]
    }
    isf::read_run [file join $dir run.raw] $from
}

# Impulse times of a chain: slot k carries phase k / count of a period
proc phasenoise::impulse_times {crossings count} {
    variable warmup_ns
    variable slot_ns
    set starts {}
    set fractions {}
    for {set k 0} {$k < $count} {incr k} {
        lappend starts [expr {($warmup_ns + $k * $slot_ns) * 1e-9}]
        lappend fractions [expr {double($k) / $count}]
    }
    isf::place $crossings $starts $fractions
}

# A perturbed run: the reference deck with impulses of a charge into one point
proc phasenoise::perturbed {reference name point times charge {stop ""}} {
    variable points
    variable sigma
    set nodes [dict get $points $point]
    set run [dict merge $reference [dict create name $name \
        elements [list [isf::source binj {*}$nodes $times $charge $sigma]]]]
    dict unset run save
    if {$stop ne ""} {
        dict set run stop_ns $stop
    }
    return $run
}

# Phase steps of a perturbed run against the reference, radians per coulomb
proc phasenoise::sensitivities {settings referenceCrossings name times charge stop} {
    variable settle_ns
    lassign [crossings [file join [dict get $settings dir] $name]] time signal perturbed
    set steps [isf::phase_steps $referenceCrossings $perturbed $times \
                   -settle [expr {$settle_ns * 1e-9}] -end [expr {$stop * 1e-9}]]
    set result {}
    foreach step $steps {
        lappend result [dict create time [dict get $step time] k [expr {[dict get $step shift] / $charge}] \
                            shift [dict get $step shift] drift [dict get $step drift]]
    }
    return $result
}

proc phasenoise::figure {name value format words} {
    puts [format "%s = $format (%s)" $name $value $words]
}

# Settings and the code of band 8
set settings [freqrun::environment]
set mode [expr {[llength $argv] ? [lindex $argv 0] : "isf"}]
if {$mode ni {isf pushing step}} {
    error "phasenoise: mode must be isf, pushing or step, not $mode"
}
set tag [freqrun::tag $settings]
set words [expr {$tag eq "extracted" ? "on the extracted core" : "on the core's schematic"}]
lassign [freqrun::default_word] offset slope
set codes [freqrun::codes $settings $offset $slope]
set code [dict get $codes $phasenoise::band]
set base [dict create band $phasenoise::band vtune $phasenoise::vtune code $code]
set dir [dict get $settings dir]
set kelvin [expr {[dict get $settings temp] + 273.15}]
set devices [netgroups::noise_devices [dict get $settings netlist] [expr {$tag eq "extracted"}]]
puts "phasenoise: band $phasenoise::band, code $code (word $offset/$slope), Vtune $phasenoise::vtune V,\
    [dict get $settings corner], [dict get $settings vdd] V, [dict get $settings temp] C, $tag, mode $mode"

# Step check: the same impulses at each step, the diff and tail points at a few phases
if {$mode eq "step"} {
    set steps [lrange $argv 1 end]
    if {[llength $steps] < 2} {
        error "phasenoise: the step check needs two or more steps, finest last"
    }
    set count 3
    set references {}
    foreach step $steps {
        lappend references [phasenoise::chain_reference $base {} [expr {2 * $count}] $step]
    }
    phasenoise::run [lmap run $references {phasenoise::job $settings $run}]
    set table {}
    set jobs {}
    foreach step $steps reference $references {
        lassign [phasenoise::crossings [file join $dir [dict get $reference name]]] time signal crossings
        set times [phasenoise::impulse_times $crossings [expr {2 * $count}]]
        set diffTimes {}
        set tailTimes {}
        foreach {a b} $times {
            lappend diffTimes $a
            lappend tailTimes $b
        }
        # diff and tail alternate, so each gets three phases a third of a period apart
        set sources [list [isf::source binj lp ln $diffTimes $phasenoise::charge $phasenoise::sigma] \
                         [isf::source btail xdut.xcore.tail 0 $tailTimes $phasenoise::charge $phasenoise::sigma]]
        set run [dict merge $reference [dict create name isf_step_${step}ps elements $sources]]
        dict unset run save
        lappend jobs [phasenoise::job $settings $run]
        dict set table $step [list $crossings $times]
    }
    phasenoise::run $jobs
    set results {}
    foreach step $steps reference $references {
        lassign [dict get $table $step] crossings times
        set stop [dict get $reference stop_ns]
        set steps_k [phasenoise::sensitivities $settings $crossings isf_step_${step}ps $times $phasenoise::charge $stop]
        set row {}
        foreach time $times result $steps_k {
            lappend row [isf::phase_of $crossings $time] [dict get $result shift]
        }
        dict set results $step $row
        puts [format "step %g ps: f0 %.6f GHz from the unperturbed run" $step [expr {1e-9 / [isf::period $crossings]}]]
    }
    set finest [lindex $steps end]
    set worst 0.0
    set largest 0.0
    puts "step: phase step in mrad of a [expr {$phasenoise::charge * 1e15}] fC impulse, by point, phase and time step"
    set index 0
    foreach {phaseFine shiftFine} [dict get $results $finest] {
        set point [expr {$index % 2 ? "tail" : "diff"}]
        set line [format "step:   %-5s phase %.3f:" $point $phaseFine]
        foreach step $steps {
            set shift [lindex [dict get $results $step] [expr {2 * $index + 1}]]
            append line [format "  %8.4f at %g ps" [expr {$shift * 1e3}] $step]
            if {$step != $finest} {
                set worst [expr {max($worst, abs($shift - $shiftFine))}]
            }
        }
        set largest [expr {max($largest, abs($shiftFine))}]
        puts $line
        incr index
    }
    puts [format "isf_step_error_pct = %.2f (largest difference from the %g ps runs over the largest step,\
        estimate by the impulse sensitivity function, %s)" [expr {100 * $worst / $largest}] $finest $words]
    puts [format "cpu_s = %.0f (analysis time of every run of the check of the estimate by the impulse\
        sensitivity function, %s)" $phasenoise::cpu $words]
    exit 0
}

# Round one: the reference chain and the pushing runs, or the pushing runs and the noise run
set pushing [pushing::runs [dict merge $base [dict create step_ps $freqrun::step_ps]]]
set analyses {}
foreach point {tail} {
    lappend analyses tail [dict get $phasenoise::outputs tail] tail $phasenoise::offset_hz
}
lappend analyses nbias v(xdut.nbias) tail $phasenoise::offset_hz
if {$mode eq "pushing"} {
    set noiseRun [phasenoise::noise_run $base $devices $analyses]
    phasenoise::run [lmap run [concat $pushing [list $noiseRun]] {phasenoise::job $settings $run}]
} else {
    set reference [phasenoise::chain_reference $base $devices $phasenoise::phases $phasenoise::step_ps]
    phasenoise::run [lmap run [concat [list $reference] $pushing] {phasenoise::job $settings $run}]
}

# pushing by the tail step
set up [phasenoise::frequency $settings [lindex $pushing 0]]
set down [phasenoise::frequency $settings [lindex $pushing 1]]
set pushingStep [pushing::from_step [dict get $up f_hz] [dict get $down f_hz]]
puts [format "pushing: %.6f GHz at +%g uA, %.6f GHz at -%g uA into the tail, %.2f kHz/uA" \
          [expr {[dict get $up f_hz] / 1e9}] $pushing::step_ua [expr {[dict get $down f_hz] / 1e9}] \
          $pushing::step_ua [expr {$pushingStep / 1e9}]]

if {$mode eq "isf"} {
    # Round two: impulses at each point, the halving run and the noise run
    set referenceDir [file join $dir [dict get $reference name]]
    lassign [phasenoise::crossings $referenceDir] time signal crossings
    set times [phasenoise::impulse_times $crossings $phasenoise::phases]
    set f0 [expr {1.0 / [isf::period $crossings]}]
    set stop [dict get $reference stop_ns]
    set runs {}
    foreach point [dict keys $phasenoise::points] {
        lappend runs [phasenoise::perturbed $reference isf_$point $point $times $phasenoise::charge]
    }
    set halvingTimes [lrange $times 0 [expr {$phasenoise::halving_slots - 1}]]
    set halvingStop [expr {$phasenoise::warmup_ns + $phasenoise::halving_slots * $phasenoise::slot_ns + 1}]
    lappend runs [phasenoise::perturbed $reference isf_half diff $halvingTimes \
                      [expr {$phasenoise::charge / 2}] $halvingStop]
    set harmonics [expr {($phasenoise::phases - 1) / 2}]
    lappend analyses diff_0 [dict get $phasenoise::outputs diff] diff $phasenoise::offset_hz
    for {set n 1} {$n <= $harmonics} {incr n} {
        lappend analyses diff_$n [dict get $phasenoise::outputs diff] diff [format %.6g [expr {$n * $f0}]]
    }
    foreach point {nmos_lp nmos_ln pmos_lp pmos_ln} {
        lappend analyses $point [dict get $phasenoise::outputs $point] $point $phasenoise::offset_hz
    }
    lappend runs [phasenoise::noise_run $base $devices $analyses]
    phasenoise::run [lmap run $runs {phasenoise::job $settings $run}]
}

# Noise at the operating point
set noiseDir [file join $dir noise]
phasenoise::check_solver $noiseDir
set gmOp [phasenoise::operating_gm $noiseDir $devices]
set tailDensities [pushing::referred [file join $noiseDir noise_tail.txt]]
set legs [netgroups::at_point $devices tail]
set legPaths [lmap device $legs {dict get $device path}]
set pair {}
set pairPaths {}
foreach device $devices {
    if {[dict get $device point] ne "tail"} {
        lappend pair $device
        lappend pairPaths [dict get $device path]
    }
}
set tailTerms [pushing::terms $tailDensities $legs $pair]
set bias [dict get $tailTerms bias]
set tailFlicker [dict get $tailTerms flicker]
set tailGm 0.0
foreach device $legs {
    set tailGm [expr {$tailGm + [dict get $gmOp [dict get $device name]]}]
}
set nbias [dict get [leeson::read_print [file join $noiseDir noise_nbias.txt]] onoise_spectrum]
puts [format "noise: at 1 MHz at the operating point, NBIAS %.2f nV/rtHz, tail legs' gm %.1f mS" \
          [expr {$nbias * 1e9}] [expr {$tailGm * 1e3}]]
puts [format "noise: at the tail point, bias %.3f nA/rtHz (largest: %s), tail legs' 1/f %.3f nA/rtHz and white %.3f nA/rtHz" \
          [expr {sqrt($bias) * 1e9}] [pushing::largest [dict get $settings netlist] [expr {$tag eq "extracted"}] \
                                          [dict get $tailTerms members] 3] \
          [expr {sqrt($tailFlicker) * 1e9}] [expr {sqrt([dict get $tailTerms white]) * 1e9}]]

if {$mode eq "pushing"} {
    set estimate [pushing::estimate [pushing::kdc $pushingStep] $tailTerms $phasenoise::offset_hz]
    puts "pushing: the low-frequency terms are narrowband FM through the measured pushing, with no impulse runs"
    foreach line [pushing::figures $pushingStep $estimate $words] {
        puts $line
    }
    phasenoise::figure nbias_nv [expr {$nbias * 1e9}] %.2f "at 1 MHz at the operating point, an input of the estimates"
    phasenoise::figure cpu_s $phasenoise::cpu %.0f "analysis time of every run of the estimates"
    exit 0
}

# ISF of every point
set sensitivities [dict create]
set fourier [dict create]
set worstDrift 0.0
set largestShift 0.0
foreach point [dict keys $phasenoise::points] {
    set result [phasenoise::sensitivities $settings $crossings isf_$point $times $phasenoise::charge $stop]
    set phaseList [lmap time $times {isf::phase_of $crossings $time}]
    set kList [lmap item $result {dict get $item k}]
    dict set sensitivities $point [list $phaseList $kList]
    dict set fourier $point [isf::fourier $phaseList $kList]
    foreach item $result {
        set worstDrift [expr {max($worstDrift, abs([dict get $item drift]))}]
        set largestShift [expr {max($largestShift, abs([dict get $item shift]))}]
    }
}

# halving: least-squares ratio of the half-charge steps to the full ones
set half [phasenoise::sensitivities $settings $crossings isf_half $halvingTimes \
              [expr {$phasenoise::charge / 2}] $halvingStop]
set numerator 0.0
set denominator 0.0
foreach item $half full [lrange [lindex [dict get $sensitivities diff] 1] 0 [expr {$phasenoise::halving_slots - 1}]] {
    set shiftHalf [dict get $item shift]
    set shiftFull [expr {$full * $phasenoise::charge}]
    set numerator [expr {$numerator + $shiftHalf * $shiftFull}]
    set denominator [expr {$denominator + $shiftFull * $shiftFull}]
}
set halving [expr {$numerator / $denominator}]

# one period of the reference before the first impulse: gm(t) and the amplitude
set raw [rawfile::read [file join $referenceDir run.raw]]
set rawTime [rawfile::vector $raw time]
set first [isf::index $crossings [lindex $times 0]]
set periodStart [lindex $crossings [expr {$first - 2}]]
set period [expr {[lindex $crossings [expr {$first - 1}]] - $periodStart}]
set from [expr {[isf::index $rawTime $periodStart 1] - 1}]
set to [isf::index $rawTime [expr {$periodStart + $period}]]
set periodTimes [lrange $rawTime $from $to]
set periodSignal [lrange $signal $from $to]
set amplitude [expr {([tcl::mathfunc::max {*}$periodSignal] - [tcl::mathfunc::min {*}$periodSignal]) / 2}]
set gmPeriod [dict create]
foreach device $devices {
    dict set gmPeriod [dict get $device name] [lrange [rawfile::vector $raw [dict get $device gm]] $from $to]
}

# q_max of the tank: its differential capacitance at f0 (lossy tank) times the amplitude
set omega [expr {2 * $isf::pi * $f0}]
set capacitance [expr {1.0 / ($phasenoise::inductance * ($omega ** 2 + ($phasenoise::series / $phasenoise::inductance) ** 2))}]
set qmax [expr {$capacitance * $amplitude}]

# white channel noise of the pair and tail: gamma from .noise at the operating point
set terms {}
set gammas [dict create]
set pointDensities [dict create]
foreach device $devices {
    set point [dict get $device point]
    if {![dict exists $pointDensities $point]} {
        dict set pointDensities $point [pushing::referred [file join $noiseDir noise_$point.txt]]
    }
    set thermal [pushing::part [dict get $pointDensities $point] $device id]
    set gm [dict get $gmOp [dict get $device name]]
    if {$gm > 1e-6} {
        dict set gammas [dict get $device name] [expr {$thermal / [isf::channel_noise $kelvin 1.0 $gm]}]
    }
}
set whitePower [dict create]
set flickerPower [dict create]
foreach device $devices {
    set name [dict get $device name]
    if {![dict exists $gammas $name]} {
        continue
    }
    set point [dict get $device point]
    set weights [lmap value [dict get $gmPeriod $name] {isf::channel_noise $kelvin [dict get $gammas $name] $value}]
    set power [isf::weighted_mean [dict get $fourier $point] $periodTimes $weights $periodStart $period]
    set group [expr {$point eq "tail" ? "tail" : [string range $point 0 3]}]
    dict set whitePower $group [expr {([dict exists $whitePower $group] ? [dict get $whitePower $group] : 0.0) + $power}]

    # 1/f of the pair at its own point, as a gate voltage through gm(t)
    if {$point ne "tail"} {
        set flicker [pushing::part [dict get $pointDensities $point] $device 1overf]
        set kdc [expr {[isf::weighted_mean [dict get $fourier $point] $periodTimes [dict get $gmPeriod $name] \
                            $periodStart $period 1] / [dict get $gmOp $name]}]
        dict set flickerPower $group [expr {([dict exists $flickerPower $group] ? [dict get $flickerPower $group] : 0.0) \
                                            + $kdc ** 2 * $flicker}]
    }
}

# tank: coil and the rest at each harmonic of the diff point
set coilDensities {}
set otherDensities {}
for {set n 0} {$n <= $harmonics} {incr n} {
    set densities [pushing::referred [file join $noiseDir noise_diff_$n.txt]]
    if {$n == 1} {
        set resistors [phasenoise::check_resistors $densities]
    }
    if {![dict exists $densities r.xcoil.r1]} {
        error "phasenoise: no noise of the coil's resistor in the diff analysis at harmonic $n"
    }
    lappend coilDensities [dict get $densities r.xcoil.r1]
    set exclude [lmap path [concat $legPaths $pairPaths] {string cat m. $path}]
    lassign [pushing::rest $densities [concat $exclude r.xcoil.r1]] other members
    lappend otherDensities $other
}
set coilPower [isf::harmonic_power [dict get $fourier diff] $coilDensities]
set otherPower [isf::harmonic_power [dict get $fourier diff] $otherDensities]

# 1/f of the tail legs and the bias at the tail point, through gm(t) of the legs
set legGm {}
foreach device $legs {
    set values [dict get $gmPeriod [dict get $device name]]
    if {$legGm eq ""} {
        set legGm $values
    } else {
        set legGm [lmap a $legGm b $values {expr {$a + $b}}]
    }
}
set kdcTail [expr {[isf::weighted_mean [dict get $fourier tail] $periodTimes $legGm $periodStart $period 1] / $tailGm}]
set lowFrequency [pushing::estimate $kdcTail $tailTerms $phasenoise::offset_hz]
set pnBias [dict get $lowFrequency bias]
set pnTailFlicker [dict get $lowFrequency flicker]

set pnCoil [isf::dbc $coilPower $phasenoise::offset_hz]
set pnOther [isf::dbc $otherPower $phasenoise::offset_hz]
set pnNmos [isf::dbc [dict get $whitePower nmos] $phasenoise::offset_hz]
set pnPmos [isf::dbc [dict get $whitePower pmos] $phasenoise::offset_hz]
set pnTailWhite [isf::dbc [dict get $whitePower tail] $phasenoise::offset_hz]
set pnNmosFlicker [isf::dbc [dict get $flickerPower nmos] $phasenoise::offset_hz]
set pnPmosFlicker [isf::dbc [dict get $flickerPower pmos] $phasenoise::offset_hz]
set pnWhite [isf::total [list $pnCoil $pnOther $pnNmos $pnPmos $pnTailWhite]]
set pnFlicker [isf::total [list $pnBias $pnTailFlicker $pnNmosFlicker $pnPmosFlicker]]
set pnTotal [isf::total [list $pnWhite $pnFlicker]]
set pushingIsf [isf::pushing [isf::dc [dict get $fourier tail]]]

# report
set estimate "estimate by the impulse sensitivity function, $words"
puts [format "isf: f0 %.6f GHz at a %g ps step, amplitude %.3f V peak differential, q_max %.3f pC\
    (%.3f pF across the tank)" [expr {$f0 / 1e9}] $phasenoise::step_ps $amplitude [expr {$qmax * 1e12}] \
          [expr {$capacitance * 1e12}]]
puts [format "isf: %d impulses of %g fC a point, %g ns apart from %g ns, each read %g to %g ns after it;\
    largest plateau drift %.1f%% of the largest step" $phasenoise::phases [expr {$phasenoise::charge * 1e15}] \
          $phasenoise::slot_ns $phasenoise::warmup_ns $phasenoise::settle_ns $phasenoise::slot_ns \
          [expr {100 * $worstDrift / $largestShift}]]
puts "isf: Gamma is the phase step times q_max over the charge; phase 0 is the upward crossing of LP - LN"
set header [format "isf:   %-24s" phase]
foreach phase [lindex [dict get $sensitivities diff] 0] {
    append header [format " %6.3f" $phase]
}
puts $header
foreach point [dict keys $phasenoise::points] {
    set line [format "isf:   %-24s" [dict get $phasenoise::labels $point]]
    foreach k [lindex [dict get $sensitivities $point] 1] {
        append line [format " %6.3f" [expr {$k * $qmax}]]
    }
    puts $line
}
puts [format "isf: tail Gamma_dc %.4f, %.4f weighted by the legs' gm(t) for noise that reaches them as a gate voltage;\
    pushing %.2f kHz/uA from Gamma_dc against %.2f from the step (ratio %.3f)" [expr {[isf::dc [dict get $fourier tail]] * $qmax}] \
          [expr {$kdcTail * $qmax}] [expr {$pushingIsf / 1e9}] [expr {$pushingStep / 1e9}] [expr {$pushingIsf / $pushingStep}]]
puts [format "isf: halving the impulse (%d phases across LP and LN) scales the step by %.4f" \
          $phasenoise::halving_slots $halving]
puts "isf: white channel noise is 4 k T gamma gm(t), gamma from .noise at the operating point:"
foreach device $devices {
    set name [dict get $device name]
    if {[dict exists $gammas $name]} {
        set values [dict get $gmPeriod $name]
        puts [format "isf:   %-10s %-8s gm %6.2f mS at the operating point, %6.2f mS mean over the period, gamma %.2f" \
                  $name [dict get $device point] [expr {[dict get $gmOp $name] * 1e3}] \
                  [expr {[tcl::mathop::+ {*}$values] / [llength $values] * 1e3}] [dict get $gammas $name]]
    }
}
puts [format "isf: coil %.3g pA/rtHz across LP and LN at f0 and %.3g at 1 MHz; the rest of the tank %.3g pA/rtHz at f0;\
    %d poly resistors of the core make noise" [expr {sqrt([lindex $coilDensities 1]) * 1e12}] \
          [expr {sqrt([lindex $coilDensities 0]) * 1e12}] [expr {sqrt([lindex $otherDensities 1]) * 1e12}] $resistors]
puts "isf: phase noise at 1 MHz by source ($estimate):"
foreach {label value} [list "NBIAS and the rest of the tail bias, 1/f and white" $pnBias \
                           "tail legs' own 1/f" $pnTailFlicker "NMOS pair 1/f" $pnNmosFlicker \
                           "PMOS pair 1/f" $pnPmosFlicker "tail white" $pnTailWhite "coil" $pnCoil \
                           "NMOS pair white" $pnNmos "PMOS pair white" $pnPmos \
                           "bank, varactors, DAC and buffer" $pnOther "all white" $pnWhite "all 1/f" $pnFlicker \
                           "total" $pnTotal] {
    puts [format "isf:   %-52s %7.2f dBc/Hz" $label $value]
}
puts "isf: not counted here: the FM that the varactor gates' bias puts on f (the Leeson bench's pn_fm_1mhz_dbc)"
foreach point [dict keys $phasenoise::points] {
    set coefficients [dict get $fourier $point]
    phasenoise::figure isf_gamma_rms_$point [expr {[isf::rms $coefficients] * $qmax}] %.4f $estimate
    phasenoise::figure isf_gamma_dc_$point [expr {[isf::dc $coefficients] * $qmax}] %.4f $estimate
}
phasenoise::figure qmax_pc [expr {$qmax * 1e12}] %.4f $estimate
phasenoise::figure halving_ratio $halving %.4f "$estimate, half over full step"
phasenoise::figure pushing_khz_ua [expr {$pushingStep / 1e9}] %.2f "from the +/-$pushing::step_ua uA tail step, the check of the $estimate"
phasenoise::figure pushing_isf_khz_ua [expr {$pushingIsf / 1e9}] %.2f "from Gamma_dc of the tail, $estimate"
phasenoise::figure nbias_nv [expr {$nbias * 1e9}] %.2f "at 1 MHz at the operating point, an input of the $estimate"
phasenoise::figure pn_bias_1mhz_dbc $pnBias %.2f $estimate
phasenoise::figure pn_tail_flicker_1mhz_dbc $pnTailFlicker %.2f $estimate
phasenoise::figure pn_pair_flicker_1mhz_dbc [isf::total [list $pnNmosFlicker $pnPmosFlicker]] %.2f $estimate
phasenoise::figure pn_coil_1mhz_dbc $pnCoil %.2f $estimate
phasenoise::figure pn_nmos_1mhz_dbc $pnNmos %.2f $estimate
phasenoise::figure pn_pmos_1mhz_dbc $pnPmos %.2f $estimate
phasenoise::figure pn_tail_white_1mhz_dbc $pnTailWhite %.2f $estimate
phasenoise::figure pn_white_1mhz_dbc $pnWhite %.2f $estimate
phasenoise::figure pn_isf_1mhz_dbc $pnTotal %.2f $estimate
phasenoise::figure cpu_s $phasenoise::cpu %.0f "analysis time of every run of the $estimate"
