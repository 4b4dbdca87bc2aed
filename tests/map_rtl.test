# map_rtl: the map's self-checking bench and reset test

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl map_rtl.tcl]
set cases [file join $root tests cases]

set work [file join $root build tests map_rtl]
file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc case {name} {
    global cases
    slurp [file join $cases $name]
}

# Copy of the sources and the bench script with one edit, as mapcode.test does. The edit must
# match exactly once, so a drifted source fails the test instead of passing it.
proc brokenCopy {name file pattern replacement} {
    global root work
    set copy [file join $work $name]
    file delete -force $copy
    foreach path {rtl/alykvco_map.sv tb/map_bench.sv tcl/map_rtl.tcl} {
        file mkdir [file join $copy [file dirname $path]]
        file copy [file join $root $path] [file join $copy $path]
    }
    set text [slurp [file join $copy $file]]
    if {[regsub -- $pattern $text $replacement text] != 1} {
        error "brokenCopy: '$pattern' not found once in $file"
    }
    set channel [open [file join $copy $file] w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}

# The script as signoff starts it, from the copy's root. Returns its exit status and output.
proc script {copy rundir} {
    set here [pwd]
    cd $copy
    set status [catch {exec [info nameofexecutable] tcl/map_rtl.tcl $rundir 2>@1} output]
    cd $here
    list $status $output
}

# bench output

test map_rtl-1.1 {clean bench output} -body {
    maprtl::bench [case map_bench_clean.log]
} -result {failures 0 words 65536 low 7872 high 7488}

test map_rtl-1.2 {failures beyond the twenty shown are counted} -body {
    dict get [maprtl::bench [case map_bench_failures.log]] failures
} -result 18240

test map_rtl-1.3 {output cut before its summary fails} -body {
    maprtl::bench [case map_bench_truncated.log]
} -returnCodes error -result {map_rtl: map_bench output has no summary line}

test map_rtl-1.4 {garbled line fails} -body {
    maprtl::bench [case map_bench_garbled.log]
} -returnCodes error -result {map_rtl: unparsed map_bench line 'saturated words: 7872 at 0, 74map_bench: 65536 words'}

test map_rtl-1.5 {empty output fails} -body {
    maprtl::bench ""
} -returnCodes error -result {map_rtl: map_bench output has no summary line}

test map_rtl-1.6 {lost failure lines fail} -body {
    set lines [split [string trim [case map_bench_failures.log]] \n]
    maprtl::bench [join [lreplace $lines 3 4] \n]
} -returnCodes error -result {map_rtl: map_bench summary gives 18240, but 18 are shown and 18220 are not}

test map_rtl-1.7 {line after the summary fails} -body {
    maprtl::bench "[case map_bench_clean.log]map_bench: 65536 words, 0 failures\n"
} -returnCodes error -result {map_rtl: map_bench line after its summary 'map_bench: 65536 words, 0 failures'}

test map_rtl-1.8 {short sweep fails} -body {
    maprtl::bench "saturated words: 10 at 0, 12 at 63\nmap_bench: 65535 words, 0 failures\n"
} -returnCodes error -result {map_rtl: map_bench checked 65535 words, not 65536}

test map_rtl-1.9 {no saturated word without a failure fails} -body {
    maprtl::bench "saturated words: 0 at 0, 12 at 63\nmap_bench: 65536 words, 0 failures\n"
} -returnCodes error -result {map_rtl: map_bench saturated 0 words at 0 and 12 at 63, yet gives no failure}

test map_rtl-1.10 {missing count of saturated words fails} -body {
    maprtl::bench "map_bench: 65536 words, 0 failures\n"
} -returnCodes error -result {map_rtl: map_bench output has no count of saturated words}

# reset output

test map_rtl-2.1 {clean reset output} -body {
    maprtl::reset [case map_reset_clean.log]
} -result {unknowns 0 samples 40 flagged 0}

test map_rtl-2.2 {unknown bits are counted} -body {
    maprtl::reset [case map_reset_unknowns.log]
} -result {unknowns 72 samples 40 flagged 12}

test map_rtl-2.3 {reset output cut before its summary fails} -body {
    set lines [split [string trim [case map_reset_unknowns.log]] \n]
    maprtl::reset [join [lrange $lines 0 end-1] \n]
} -returnCodes error -result {map_rtl: map_reset output has no summary line}

test map_rtl-2.4 {garbled reset line fails} -body {
    maprtl::reset "map_reset: 40 samples, 0 with unknowns, O unknown bits\n"
} -returnCodes error -result {map_rtl: unparsed map_reset line 'map_reset: 40 samples, 0 with unknowns, O unknown bits'}

test map_rtl-2.5 {unknown bits in no sample fail} -body {
    maprtl::reset "map_reset: 40 samples, 0 with unknowns, 6 unknown bits\n"
} -returnCodes error -result {map_rtl: map_reset summary of 40 samples, 0 with unknowns, 6 bits is inconsistent}

# Icarus runs

test map_rtl-3.1 {the map passes both benches} -body {
    lassign [maprtl::run [file join $work clean]] bench reset
    list [dict get $bench failures] [dict get $reset unknowns]
} -result {0 0}

test map_rtl-3.2 {script prints exactly the two figures} -body {
    lassign [script $root [file join $work script]] status output
    list $status [regexp -all -inline -line {^\S+ = .*$} $output]
} -result {0 {{failures = 0} {unknowns = 0}}}

test map_rtl-3.3 {an output without its reset value gives unknowns} -body {
    set copy [brokenCopy noreset rtl/alykvco_map.sv {code   <= '0;} {}]
    dict get [lindex [maprtl::run [file join $copy run] $copy] 1] unknowns
} -result 72

test map_rtl-3.4 {compile error: non-zero exit and no figure} -body {
    set copy [brokenCopy syntax rtl/alykvco_map.sv {endmodule} {}]
    lassign [script $copy [file join $copy run]] status output
    list $status [regexp -line {^\S+ = } $output] [string match {*iverilog failed on map_bench*} $output]
} -result {1 0 1}

test map_rtl-3.5 {bench that stops: non-zero exit and no figure} -body {
    set copy [brokenCopy fatal tb/map_bench.sv {#1 rst_n = 1'b0;} {$fatal(1, "stopped");}]
    lassign [script $copy [file join $copy run]] status output
    list $status [regexp -line {^\S+ = } $output] [string match {*vvp failed on map_bench*stopped*} $output]
} -result {1 0 1}

test map_rtl-3.6 {bench that ends early: non-zero exit and no figure} -body {
    set copy [brokenCopy early tb/map_bench.sv {offset_value < 64;} {offset_value < 63;}]
    lassign [script $copy [file join $copy run]] status output
    list $status [regexp -line {^\S+ = } $output] \
        [string match {map_rtl: map_bench checked 64512 words, not 65536*} $output]
} -result {1 0 1}

test map_rtl-3.7 {iverilog missing} -setup {
    set path $env(PATH)
    set env(PATH) [file join $work empty]
    file mkdir $env(PATH)
} -body {
    maprtl::run [file join $work missing]
} -cleanup {
    set env(PATH) $path
} -returnCodes error -match glob -result {map_rtl: iverilog failed on map_bench*}

file delete -force $work
cleanupTests
