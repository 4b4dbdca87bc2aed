# Tests of the parallel ngspice runner

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl runner.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    alykvco-runner-[pid]]
file delete -force $scratch
file mkdir $scratch

# Fresh run folders under the scratch folder.
proc folders {args} {
    global scratch
    lmap name $args {
        set folder [file join $scratch $name]
        file delete -force $folder
        file mkdir $folder
        set folder
    }
}

# Time that stamp.cir logged for NAME (started or finished).
proc stamp {folder name} {
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    if {![regexp "(?n)^$name=(\\d+\\.\\d+)$" $log -> time]} {
        error "no $name time in [file join $folder run.log]"
    }
    return $time
}

proc slurp {path} {
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

proc job {folder deck} {
    global cases
    dict create dir $folder deck [file join $cases $deck]
}

# good runs

test runner-1.1 {two runs overlap with two workers} -body {
    lassign [folders parallel_a parallel_b] a b
    set results [runner::run [list [job $a stamp.cir] [job $b stamp.cir]] -workers 2]
    list [lmap result $results {dict get $result status}] \
        [expr {[stamp $b started] < [stamp $a finished] && [stamp $a started] < [stamp $b finished]}]
} -result {{ok ok} 1}

test runner-1.2 {one worker runs one deck after the other} -body {
    lassign [folders serial_a serial_b] a b
    set results [runner::run [list [job $a stamp.cir] [job $b stamp.cir]] -workers 1]
    list [lmap result $results {dict get $result status}] \
        [expr {[stamp $a finished] <= [stamp $b started] || [stamp $b finished] <= [stamp $a started]}]
} -result {{ok ok} 1}

test runner-1.3 {results come back in job order with their folders} -body {
    lassign [folders order_a order_b order_c] a b c
    set results [runner::run [list [job $a stamp.cir] [job $b broken_netlist.cir] [job $c stamp.cir]] \
        -workers 2]
    list [expr {[lmap result $results {dict get $result dir}] eq [list $a $b $c]}] \
        [lmap result $results {dict get $result status}]
} -result {1 {ok failed ok}}

test runner-1.5 {progress hears of every run once, failed ones too} -body {
    lassign [folders progress_a progress_b] a b
    set heard {}
    runner::run [list [job $a stamp.cir] [job $b broken_netlist.cir]] -workers 1 \
        -progress [list apply {{index result} {
            upvar #0 heard heard
            lappend heard [list $index [dict get $result status]]
        }}]
    lsort $heard
} -result {{0 ok} {1 failed}}

test runner-1.4 {run writes its log and a one-thread start-up file} -body {
    lassign [folders files] folder
    runner::run [list [job $folder stamp.cir]]
    list [slurp [file join $folder .spiceinit]] [expr {[file size [file join $folder run.log]] > 0}]
} -result {{set num_threads=1} 1}

test runner-1.5 {own start-up file is kept} -body {
    lassign [folders own] folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hs"
    close $channel
    set results [runner::run [list [job $folder stamp.cir]]]
    list [dict get [lindex $results 0] status] [slurp [file join $folder .spiceinit]]
} -result [list ok "set num_threads=1\nset ngbehavior=hs"]

test runner-1.6 {relative deck is found in the run folder} -body {
    lassign [folders relative] folder
    file copy [file join $cases stamp.cir] $folder
    set results [runner::run [list [dict create dir $folder deck stamp.cir]]]
    dict get [lindex $results 0] status
} -result ok

# failed runs

test runner-2.1 {netlist error is reported failed, with the exit status} -body {
    lassign [folders broken] folder
    set result [lindex [runner::run [list [job $folder broken_netlist.cir]]] 0]
    list [dict get $result status] [dict get $result reason]
} -match glob -result {failed {ngspice exited with status 1. Error on line 3*}}

test runner-2.2 {missing vector is reported failed although ngspice exits 0} -body {
    lassign [folders vector] folder
    set result [lindex [runner::run [list [job $folder broken_vector.cir]]] 0]
    list [dict get $result status] [dict get $result reason]
} -match glob -result {failed {Error: measure*no such vector*}}

test runner-2.3 {dropped netlist line is reported failed} -body {
    lassign [folders dropped] folder
    set result [lindex [runner::run [list [job $folder dropped_line.cir]]] 0]
    list [dict get $result status] [dict get $result reason]
} -match glob -result {failed {Warning: 'r2 b 0' is not a valid resistor instance line, ignored!}}

test runner-2.4 {missing deck and missing folder are reported failed} -body {
    lassign [folders nodeck] folder
    set results [runner::run [list [job $folder nothere.cir] \
        [job [file join $scratch nofolder] stamp.cir]]]
    lmap result $results {list [dict get $result status] [dict get $result reason]}
} -match glob -result {{failed {deck */nothere.cir not found}} {failed {run folder */nofolder does not exist}}}

test runner-2.5 {ngspice that can't be found is reported failed} -setup {
    set path $env(PATH)
    set env(PATH) [file join $scratch nobin]
} -body {
    lassign [folders nongspice] folder
    set result [lindex [runner::run [list [job $folder stamp.cir]]] 0]
    list [dict get $result status] [dict get $result reason]
} -cleanup {
    set env(PATH) $path
} -match glob -result {failed {can't start ngspice: couldn't execute "ngspice"*}}

test runner-2.6 {log lines that mark a failure} -body {
    lassign [folders logs] folder
    set lines {
        {Error on line 12 or its substitute:}
        {    Simulation interrupted due to error!}
        {doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22}
        {Reference value :  9.99002e-10Error: no such vector v(outp)}
        {Warning from checkvalid: vector outp is not available or has zero length.}
        { meas tran tcross when v(outp)=0 rise=3 failed!}
        {Note: Simulation executed from .control section }
    }
    lmap line $lines {
        set channel [open [file join $folder run.log] w]
        puts $channel "Circuit: log scan\n$line"
        close $channel
        expr {[runner::Scan [file join $folder run.log]] ne ""}
    }
} -result {1 1 1 1 1 1 0}

test runner-2.7 {require names every failed folder} -body {
    runner::require [list {dir run_a status ok reason {}} {dir run_b status failed reason {Error: x}}]
} -returnCodes error -result "ngspice failed in 1 of 2 folders\nrun_b: Error: x"

test runner-2.8 {require passes results that are all ok} -body {
    llength [runner::require [list {dir run_a status ok reason {}} {dir run_b status ok reason {}}]]
} -result 2

test runner-2.9 {bad worker count fails} -body {
    runner::run {} -workers 0
} -returnCodes error -result {runner::run: -workers must be a positive integer, got "0"}

test runner-2.10 {job without a deck fails} -body {
    runner::run {{dir somewhere}}
} -returnCodes error -result {runner::run: job 0 needs dir and deck, got "dir somewhere"}

file delete -force $scratch
cleanupTests
