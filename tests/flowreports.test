# Tests of the readers of the map flow's constraints, timing logs and reports

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl flowreports.tcl]
set cases [file join $root tests cases]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set timing [slurp [file join $cases flow_timing_slow.log]]
set metrics [slurp [file join $cases flow_route.json]]
set database [slurp [file join $cases flow_drc.lyrdb]]

# Derate

test flowreports-1.1 {both derates present} -body {
    flowreports::check_derate "create_clock -period 10 clk\nset_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
} -result {}

test flowreports-1.2 {late and early swapped fails} -body {
    flowreports::check_derate "set_timing_derate -early 1.05\nset_timing_derate -late 0.95\n"
} -returnCodes error -result {the final SDC has no -early derate of 0.95}

test flowreports-1.3 {no derate fails} -body {
    flowreports::check_derate "create_clock -period 10 clk\n"
} -returnCodes error -match glob -result {*no -early derate*}

# Corner slack

test flowreports-2.1 {known answer from a timing session} -body {
    flowreports::corner_slack $timing
} -result {0.3787 0.4088}

test flowreports-2.2 {a negative slack is read with its sign} -body {
    flowreports::corner_slack [string map {"setup 0.3787" "setup -0.2100"} $timing]
} -result {-0.2100 0.4088}

test flowreports-2.3 {a driver without parasitics that drives something fails} -body {
    flowreports::corner_slack [string map {"map_dangling clkload0/Y" ""} $timing]
} -returnCodes error -result {clkload0/Y has no parasitics}

test flowreports-2.4 {a log cut off before the slack fails} -body {
    flowreports::corner_slack [lindex [split $timing m] 0]
} -returnCodes error -result {no parasitic annotation report}

test flowreports-2.5 {a slack that is not a number fails} -body {
    flowreports::corner_slack [string map {"hold 0.4088" "hold INF"} $timing]
} -returnCodes error -result {no setup and hold slack}

test flowreports-2.6 {partly annotated drivers fail} -body {
    flowreports::corner_slack [string map {"Found 0 partially" "Found 2 partially"} $timing]
} -returnCodes error -match glob -result {*2 partly annotated*}

# Violations

test flowreports-3.1 {a clean route and DRC} -body {
    flowreports::violations $metrics "" $database "0\n"
} -result {routing 0 antenna 0 drc 0}

test flowreports-3.2 {routing violations counted from the metrics and matched by the report} -body {
    flowreports::violations [string map {"drc_errors\": 0" "drc_errors\": 2"} $metrics] \
        "violation type: Short\n  srcs: net1\nviolation type: Metal Spacing\n" $database "3"
} -result {routing 2 antenna 0 drc 3}

test flowreports-3.3 {a report that disagrees with the metrics fails} -body {
    flowreports::violations [string map {"drc_errors\": 0" "drc_errors\": 2"} $metrics] "" $database "0"
} -returnCodes error -match glob -result {*lists 0 violations against 2*}

test flowreports-3.4 {metrics without the antenna count fail} -body {
    flowreports::violations [string map {antenna__violating__nets other} $metrics] "" $database "0"
} -returnCodes error -match glob -result {*no detailedroute__antenna__violating__nets}

test flowreports-3.5 {a DRC database cut short fails} -body {
    flowreports::violations $metrics "" [string range $database 0 60] "0"
} -returnCodes error -result {the KLayout DRC database is incomplete}

test flowreports-3.6 {a DRC count that is not a number fails} -body {
    flowreports::violations $metrics "" $database "error: deck not found"
} -returnCodes error -match glob -result {*not a count}

cleanupTests
