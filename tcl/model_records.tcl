#!/usr/bin/env tclsh
# Model records from a model bench's parameter file: every band against Vtune, and each pair's overlap

source [file join [file dirname [file normalize [info script]]] modelblocks.tcl]
source [file join $modelblocks::root tcl freqrun.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tcl/model_records.tcl PARAMETER_FILE WORK_FOLDER"
    exit 2
}
lassign $argv parameterFile work
if {![file isfile $parameterFile]} {
    puts stderr "model_records: $parameterFile is missing; run make model-check first"
    exit 1
}
lassign [freqrun::default_word] offset slope

# 10 mV steps over the tuning range
set vtunes {}
for {set step 0} {$step <= 50} {incr step} {
    lappend vtunes [format %.2f [expr {$modelblocks::vtune_low + 0.01 * $step}]]
}
set points {}
for {set band 0} {$band < 16} {incr band} {
    foreach vtune $vtunes {
        lappend points $band $vtune
    }
}
set results [modelblocks::model_points $work $parameterFile $offset $slope $points]
foreach result $results {band vtune} $points {
    dict set f $band $vtune [dict get $result f_hz]
    dict set codes $band [dict get $result code]
}

puts "model records from $parameterFile, word $offset/$slope"
puts ""
puts "f against Vtune, GHz"
set line [format "%6s" "Vtune"]
for {set band 0} {$band < 16} {incr band} {
    append line [format "  %7s" "band $band"]
}
puts $line
foreach vtune $vtunes {
    set line [format "%6s" $vtune]
    for {set band 0} {$band < 16} {incr band} {
        append line [format "  %7.4f" [expr {[dict get $f $band $vtune] / 1e9}]]
    }
    puts $line
}

set ends [dict create]
for {set band 0} {$band < 16} {incr band} {
    dict set ends $band [list [dict get $f $band [lindex $vtunes 0]] [dict get $f $band [lindex $vtunes end]]]
}
set overlaps [modelblocks::overlaps $ends]
puts ""
puts "band  code  span MHz  KVCO 0.45 to 0.65 V, MHz/V  overlap with next %"
for {set band 0} {$band < 16} {incr band} {
    lassign [dict get $ends $band] low high
    set kvco [expr {([dict get $f $band 0.65] - [dict get $f $band 0.45]) / 0.2 / 1e6}]
    set overlap [expr {$band < 15 ? [format %.2f [dict get $overlaps $band]] : ""}]
    puts [format "%4d  %4d  %8.2f  %8.2f                    %s" $band [dict get $codes $band] \
              [expr {($high - $low) / 1e6}] $kvco $overlap]
}
puts [format "least overlap %.2f%%" [tcl::mathfunc::min {*}[dict values $overlaps]]]
