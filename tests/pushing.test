# Tests of the tail's low-frequency noise through the pushing

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl pushing.tcl]
set cases [file join $root tests cases]
set print [file join $cases tail_noise.txt]

proc write_case {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc leg {name} {
    set path xdut.xcore.$name.msky130_fd_pr__nfet_01v8
    dict create name $name point tail model sky130_fd_pr__nfet_01v8 path $path gm "@m.$path\[gm\]"
}

set legs [list [leg x10] [leg x1]]
set pair [list [dict create name x7 point nmos_lp model sky130_fd_pr__nfet_01v8_lvt \
                    path xdut.xcore.x7.msky130_fd_pr__nfet_01v8_lvt gm {}]]

proc figures {values} {
    lmap value $values {format %.2f $value}
}

# step runs and pushing

test pushing-1.1 {the step runs draw 20 uA more and less from TAIL, on the base run} -body {
    set runs [pushing::runs [dict create name centre band 8 vtune 0.55 code 36]]
    list [llength $runs] [lmap run $runs {dict get $run name}] [lmap run $runs {dict get $run elements}] \
        [dict get [lindex $runs 1] vtune] [dict get [lindex $runs 1] code]
} -result {2 {push_up push_down} {{{ipush xdut.xcore.tail 0 dc 20u}} {{ipush xdut.xcore.tail 0 dc -20u}}} 0.55 36}

test pushing-1.2 {pushing from the two runs, in Hz/A, with its sign} -body {
    # 4.4 MHz over 40 uA is 110 kHz/uA
    list [format %.4g [pushing::from_step 2.8700e9 2.8744e9]] [format %.4g [pushing::from_step 2.8744e9 2.8700e9]]
} -result {-1.1e+11 1.1e+11}

test pushing-1.3 {a run without a frequency fails} -body {
    pushing::from_step 2.87e9 ""
} -returnCodes error -result {pushing: the down run's frequency must be a positive number, got ""}

test pushing-1.4 {the tail point's source and its .noise} -body {
    list [pushing::source] [pushing::analysis $pushing::output inoise_tail 1e6 3 tail_noise.txt]
} -result {{inoise_tail xdut.xcore.tail 0 dc 0 ac 1} {{noise v(xdut.xcore.tail) inoise_tail lin 1 1e6 1e6 1} {setplot noise3} {print all > tail_noise.txt}}}

# noise at the tail point

test pushing-2.1 {densities are referred to the input through the print's own gain} -body {
    # gain 100 V/A: x10's 1 nV/rtHz at the output is 10 pA/rtHz at TAIL
    set densities [pushing::referred $print]
    list [format %.4g [dict get $densities m.xdut.xcore.x10.msky130_fd_pr__nfet_01v8]] \
        [format %.4g [dict get $densities m.xdut.xcore.x10.msky130_fd_pr__nfet_01v8.1overf]] \
        [format %.4g [dict get $densities total]]
} -result {1e-22 3.6e-23 3.22e-22}

test pushing-2.2 {terms: the legs' 1/f, the rest of the legs' noise, and everything but the legs and the pair} -body {
    # bias is x48 1.44e-22, the resistor 1.6e-23 and the coil 1e-24
    set terms [pushing::terms [pushing::referred $print] $legs $pair]
    list [format %.4g [dict get $terms bias]] [format %.4g [dict get $terms flicker]] \
        [format %.4g [dict get $terms white]] [lsort [dict keys [dict get $terms members]]]
} -result {1.61e-22 4.5e-23 8e-23 {m.xdut.xcore.x48.msky130_fd_pr__nfet_01v8 r.xcoil.r1 r.xdut.xcore.x104.rsky130_fd_pr__res_generic_po}}

test pushing-2.3 {a leg missing from the print fails} -body {
    pushing::terms [pushing::referred $print] [list [leg x10] [leg x2]] $pair
} -returnCodes error -result {pushing: no noise of x2 (m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8)}

test pushing-2.4 {a leg without its 1/f part fails} -body {
    set text [string map {.1overf .flicker} [tcltest::viewFile $print]]
    pushing::terms [pushing::referred [write_case no_flicker.txt $text]] $legs $pair
} -returnCodes error -result {pushing: no 1overf noise of x10 (m.xdut.xcore.x10.msky130_fd_pr__nfet_01v8.1overf)}

test pushing-2.5 {a print without input-referred noise fails} -body {
    set text [regsub -line {^inoise_spectrum.*$} [tcltest::viewFile $print] ""]
    pushing::referred [write_case no_input.txt $text]
} -returnCodes error -match glob -result {pushing: no input-referred noise in */no_input.txt}

test pushing-2.6 {no legs, or nothing upstream of them, fails} -body {
    set densities [pushing::referred $print]
    list [catch {pushing::terms $densities {} $pair} message] $message \
        [catch {pushing::terms [dict filter $densities key m.xdut.xcore.x1* total] $legs $pair} message] $message
} -result {1 {pushing: no tail legs} 1 {pushing: nothing upstream of the tail legs makes noise at the tail point}}

# phase noise

test pushing-3.1 {known pushing and densities give known dBc/Hz} -body {
    # 100 kHz/uA is 1e11 Hz/A, and L = pushing^2 S / (2 offset^2): 1e22 * 2.5e-19 / 2e12 = 1.25e-9
    set estimate [pushing::estimate [pushing::kdc 1e11] {bias 2.5e-19 flicker 2.5e-21 white 2.5e-22} 1e6]
    figures [dict values $estimate]
} -result {-89.03 -109.03 -119.03 -88.98}

test pushing-3.2 {the sign of the pushing does not matter, twice the pushing is 6.02 dB more} -body {
    set terms {bias 2.5e-19 flicker 2.5e-21 white 2.5e-22}
    set base [dict get [pushing::estimate [pushing::kdc 1e11] $terms 1e6] total]
    list [format %.2f [expr {[dict get [pushing::estimate [pushing::kdc -1e11] $terms 1e6] total] - $base}]] \
        [format %.2f [expr {[dict get [pushing::estimate [pushing::kdc 2e11] $terms 1e6] total] - $base}]] \
        [format %.2f [expr {[dict get [pushing::estimate [pushing::kdc 1e11] $terms 2e6] total] - $base}]]
} -result {0.00 6.02 -6.02}

test pushing-3.3 {the case print through -110 kHz/uA} -body {
    # bias 1.21e22 * 1.61e-22 / 2e12, flicker with 4.5e-23, white with 8e-23, and their sum
    set terms [pushing::terms [pushing::referred $print] $legs $pair]
    figures [dict values [pushing::estimate [pushing::kdc -1.1e11] $terms 1e6]]
} -result {-120.11 -125.65 -123.15 -117.62}

test pushing-3.4 {a missing or empty term fails, and so does no pushing} -body {
    list [catch {pushing::estimate 1e12 {bias 2.5e-19 flicker 2.5e-21} 1e6} message] $message \
        [catch {pushing::estimate 1e12 {bias 2.5e-19 flicker 0 white 2.5e-22} 1e6} message] $message \
        [catch {pushing::kdc 0} message] $message
} -result {1 {pushing: no white term} 1 {pushing: the flicker term must be a positive density, got "0"} 1 {pushing: the pushing must be a nonzero number, got "0"}}

test pushing-3.5 {figure lines name each term and the method} -body {
    set lines [pushing::figures -1.1e11 {bias -120.114 flicker -125.65 white -123.15 total -117.619} "on the extracted core"]
    list [lmap line $lines {lindex [regexp -inline {^\S+ = \S+} $line] 0}] \
        [string match "*(from the +/-20 uA tail step, the input of the estimate by the impulse sensitivity\
            function's Gamma_dc term through the measured pushing, on the extracted core)" [lindex $lines 0]] \
        [string match "*(the tail legs' 1/f, estimate by*" [lindex $lines 2]]
} -result {{{pushing_khz_ua = -110.00} {pn_bias_1mhz_dbc = -120.11} {pn_tail_flicker_1mhz_dbc = -125.65} {pn_tail_white_lf_1mhz_dbc = -123.15} {pn_tail_lf_1mhz_dbc = -117.62}} 1 1}

test pushing-3.6 {figure lines of an estimate without its sum fail} -body {
    pushing::figures -1.1e11 {bias -120.1 flicker -125.6 white -123.1} "on the extracted core"
} -returnCodes error -result {pushing: the estimate has no total term}

cleanupTests
