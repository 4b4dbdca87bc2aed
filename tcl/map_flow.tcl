#!/usr/bin/env tclsh
# alykvco_map through the OpenROAD flow on sky130hd, timed afterwards at slow and fast

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl flowreports.tcl]
set config [file join $root flow map config.mk]
set design alykvco_map
set cores 2

# Each corner is timed in its own session on the finished design.
set corners {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}

proc fail {message} {
    puts stderr "map_flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc inside {path folder} {
    expr {$path eq $folder || [string first "$folder/" $path] == 0}
}

# CPU seconds of every finished child process, as `times` reports them.
proc child_cpu_seconds {} {
    set stat [slurp /proc/[pid]/stat]
    set fields [split [string trim [string range $stat [string last ")" $stat]+1 end]]]
    set fields [lsearch -all -inline -not -exact $fields {}]
    expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}
}

# Runs a command with its output in LOG. On failure the log's end is shown.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        if {[file isfile $log]} {
            set lines [split [string trimright [slurp $log]] \n]
            puts stderr [join [lrange $lines end-29 end] \n]
        }
        fail "[lindex $args 0] failed, see $log: [lindex [split $message \n] 0]"
    }
}

# settings
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set flow [file normalize $env(FLOW_HOME)]
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
foreach path [list [file join $flow Makefile] $config] {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
}
foreach tool {make openroad getconf} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# run folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run $env(SIGNOFF_DIR)
} elseif {[llength $argv] == 1} {
    set run [lindex $argv 0]
} else {
    fail "give a run folder, or run this through signoff"
}
set run [file normalize $run]
if {[inside $run $flow] || ([inside $run $root] && ![inside $run [file join $root build]])} {
    fail "the run folder $run must lie outside FLOW_HOME and outside the project's sources"
}
foreach folder {results logs reports objects} {
    file delete -force [file join $run $folder]
}
file mkdir $run

# Without NUM_CORES the flow takes every core, or only one inside signoff.
set env(NUM_CORES) $cores
set make [list make -f [file join $flow Makefile] DESIGN_CONFIG=$config WORK_HOME=$run]
set start [child_cpu_seconds]

# The kit's KLayout deck asks for four threads. Its run-time copy runs on one.
set deck [slurp [file join $flow platforms sky130hd drc sky130hd.lydrc]]
if {[regsub -all -line {^threads\(\d+\)$} $deck "threads(1)" deck] != 1} {
    fail "the KLayout deck has no single threads line"
}
set drcDeck [file join $run sky130hd_one_thread.lydrc]
set channel [open $drcDeck w]
puts -nonewline $channel $deck
close $channel

# flow
run [file join $run flow.log] {*}$make finish
run [file join $run drc.log] {*}$make KLAYOUT_DRC_FILE=$drcDeck drc

set results [file join $run results sky130hd $design base]
set reports [file join $run reports sky130hd $design base]
set logs [file join $run logs sky130hd $design base]

# The final SDC must still carry the 5% derate that the timing below relies on.
set sdc [file join $results 6_final.sdc]
if {[catch {flowreports::check_derate [slurp $sdc]} message]} {
    fail "$sdc: $message"
}

# timing, one corner a session
set script [file join $run corner_timing.tcl]
set channel [open $script w]
puts $channel {read_liberty $::env(MAP_LIBERTY)
read_db $::env(MAP_ODB)
read_sdc $::env(MAP_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(MAP_SPEF)
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] eq "output"} {
        set net [get_nets -quiet -of_objects $pin]
        if {$net in {"" NULL} || [llength [get_pins -quiet -of_objects $net]]
                + [llength [get_ports -quiet -of_objects $net]] == 1} {
            puts "map_dangling [get_full_name $pin]"
        }
    }
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts [format "map_timing setup %.4f hold %.4f" [worst_slack -max] [worst_slack -min]]}
close $channel

set env(MAP_ODB) [file join $results 6_final.odb]
set env(MAP_SDC) $sdc
set env(MAP_SPEF) [file join $results 6_final.spef]
set slacks {}
foreach {corner liberty} $corners {
    set env(MAP_LIBERTY) [file join $library $liberty]
    set log [file join $run timing_$corner.log]
    run $log openroad -exit -no_init -threads 1 $script
    if {[catch {flowreports::corner_slack [slurp $log]} slack]} {
        fail "$slack at $corner, see $log"
    }
    lassign $slack setup hold
    puts [format "%s: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
    lappend slacks $setup $hold
}

# violations
if {[catch {flowreports::violations [slurp [file join $logs 5_2_route.json]] \
                [slurp [file join $reports 5_route_drc.rpt]] [slurp [file join $reports 6_drc.lyrdb]] \
                [slurp [file join $reports 6_drc_count.rpt]]} count]} {
    fail $count
}
puts "violations: [dict get $count routing] in detailed routing, [dict get $count antenna] antenna nets,\
    [dict get $count drc] from KLayout DRC"
puts [format "cpu: %.0f s for the flow, DRC and timing" [expr {[child_cpu_seconds] - $start}]]

# figures
puts [format "slack_ns = %.4f" [tcl::mathfunc::min {*}$slacks]]
puts "violations = [tcl::mathop::+ {*}[dict values $count]]"
