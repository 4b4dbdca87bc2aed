#!/usr/bin/env tclsh
# Self-checking bench and reset test of the map RTL in Icarus

package require Tcl 8.6
package provide maprtl 1.0

namespace eval maprtl {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable words 65536
    variable shown_lines 20
}

# Compile one top of tb/map_bench.sv and run it. The output is returned and kept in TOP.log.
# Icarus reports dropped constructs as warnings, so a compile that prints anything fails.
proc maprtl::simulate {top rundir root} {
    set design [file join $rundir $top.vvp]
    file delete -force $design
    set sources [list [file join $root rtl alykvco_map.sv] [file join $root tb map_bench.sv]]
    if {[catch {exec iverilog -g2012 -o $design -s $top {*}$sources 2>@1} message]} {
        error "map_rtl: iverilog failed on $top: $message"
    }
    if {$message ne ""} {
        error "map_rtl: iverilog printed on $top: $message"
    }
    if {![file isfile $design]} {
        error "map_rtl: iverilog wrote no $design"
    }

    set status [catch {exec vvp -n $design 2>@1} output]
    set channel [open [file join $rundir $top.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "map_rtl: vvp failed on $top: $output"
    }
    return $output
}

proc maprtl::Number {text} {
    scan $text %d number
    return $number
}

# Lines of a bench output that are not blank
proc maprtl::Lines {output} {
    lmap line [split $output \n] {
        set line [string trimright $line]
        if {$line eq ""} continue
        set line
    }
}

# The shown lines and the "not shown" count must add up to the summary's count, so an output
# that lost lines fails as well as one that lost its summary.
proc maprtl::Tally {what counted shown hidden} {
    variable shown_lines
    if {$counted < 0} {
        error "map_rtl: $what output has no summary line"
    }
    if {$shown != min($counted, $shown_lines) || $shown + $hidden != $counted} {
        error "map_rtl: $what summary gives $counted, but $shown are shown and $hidden are not"
    }
}

# failures, words and saturated words from map_bench's output
proc maprtl::bench {output} {
    variable words
    set shown 0
    set hidden 0
    set failures -1
    set low -1
    set high -1
    foreach line [Lines $output] {
        if {$failures >= 0} {
            error "map_rtl: map_bench line after its summary '$line'"
        }
        if {[regexp {^failure: .+$} $line]} {
            incr shown
        } elseif {[regexp {^failures not shown: ([0-9]+)$} $line -> count]} {
            set hidden [Number $count]
        } elseif {[regexp {^saturated words: ([0-9]+) at 0, ([0-9]+) at 63$} $line -> low high]} {
            set low [Number $low]
            set high [Number $high]
        } elseif {[regexp {^map_bench: ([0-9]+) words, ([0-9]+) failures$} $line -> count failures]} {
            set count [Number $count]
            set failures [Number $failures]
        } else {
            error "map_rtl: unparsed map_bench line '$line'"
        }
    }
    Tally map_bench $failures $shown $hidden
    if {$low < 0} {
        error "map_rtl: map_bench output has no count of saturated words"
    }
    if {$count != $words} {
        error "map_rtl: map_bench checked $count words, not $words"
    }
    if {($low == 0 || $high == 0) && $failures == 0} {
        error "map_rtl: map_bench saturated $low words at 0 and $high at 63, yet gives no failure"
    }
    dict create failures $failures words $count low $low high $high
}

# unknown bits and samples from map_reset's output
proc maprtl::reset {output} {
    set shown 0
    set hidden 0
    set flagged -1
    foreach line [Lines $output] {
        if {$flagged >= 0} {
            error "map_rtl: map_reset line after its summary '$line'"
        }
        if {[regexp {^unknown: [0-9]+ bits .+$} $line]} {
            incr shown
        } elseif {[regexp {^samples with unknowns not shown: ([0-9]+)$} $line -> count]} {
            set hidden [Number $count]
        } elseif {[regexp {^map_reset: ([0-9]+) samples, ([0-9]+) with unknowns, ([0-9]+) unknown bits$} \
                       $line -> samples flagged unknowns]} {
            set samples [Number $samples]
            set flagged [Number $flagged]
            set unknowns [Number $unknowns]
        } else {
            error "map_rtl: unparsed map_reset line '$line'"
        }
    }
    Tally map_reset $flagged $shown $hidden
    if {$samples == 0 || ($flagged == 0) != ($unknowns == 0)} {
        error "map_rtl: map_reset summary of $samples samples, $flagged with unknowns, $unknowns bits is inconsistent"
    }
    dict create unknowns $unknowns samples $samples flagged $flagged
}

# Both benches, parsed before anything is printed
proc maprtl::run {rundir {root ""}} {
    if {$root eq ""} {
        set root $::maprtl::root
    }
    file mkdir $rundir
    set bench [bench [simulate map_bench $rundir $root]]
    set reset [reset [simulate map_reset $rundir $root]]
    list $bench $reset
}

proc maprtl::main {arguments} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set rundir $env(SIGNOFF_DIR)
    } elseif {[llength $arguments] == 1} {
        set rundir [lindex $arguments 0]
    } elseif {[llength $arguments] == 0} {
        set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
        set rundir [file join $temporary map_rtl-[pid]]
    } else {
        error "usage: tclsh tcl/map_rtl.tcl ?run folder?"
    }

    lassign [run $rundir] bench reset
    puts [format "map_bench: %d words, %d saturated at 0, %d at 63, logs in %s" \
              [dict get $bench words] [dict get $bench low] [dict get $bench high] $rundir]
    puts [format "map_reset: %d samples, %d with unknowns" [dict get $reset samples] [dict get $reset flagged]]
    puts "failures = [dict get $bench failures]"
    puts "unknowns = [dict get $reset unknowns]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {maprtl::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
