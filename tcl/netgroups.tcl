# Devices of a flat extracted subcircuit, grouped into the core's blocks by their nets

namespace eval netgroups {
    # nets that every block shares, so they join nothing
    variable shared {VDD VSS LP LN}

    # nets that belong to one block; unnamed nets join a device to the block it touches
    variable seeds {
        tail {TAIL NBIAS IREF EN ATRIM0 ATRIM1}
        varactors {GP GN VTUNE VBIAS}
        bank {B0 B1 B2 B3 SAD}
    }
}

# Device lines of one subcircuit, each a dict of name, model and nets. Continuation lines
# are joined first.
proc netgroups::devices {path subckt} {
    if {![file isfile $path]} {
        error "netgroups: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text

    set inside 0
    set found 0
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {![string match x* $first]} {
            continue
        }
        set nets {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nets $word
        }
        if {[llength $nets] < 3} {
            error "netgroups: device line without a model and two nets in $path: $line"
        }
        set model [lindex $nets end]
        lappend devices [dict create name $first model $model nets [lrange $nets 0 end-1]]
    }
    if {!$found} {
        error "netgroups: $path has no subcircuit $subckt"
    }
    if {$inside} {
        error "netgroups: subcircuit $subckt in $path has no .ends"
    }
    return $devices
}

# Group of every device: the cross-coupled pairs by their gates and diffusions, then the blocks
# that the seed nets reach through unnamed nets. A device that no seed reaches is "other";
# one that two blocks reach is an error.
proc netgroups::classify {devices} {
    variable shared
    variable seeds

    set groups [dict create]
    set rest {}
    foreach device $devices {
        lassign [dict get $device nets] drain gate source
        set model [dict get $device model]
        set other [expr {$gate eq "LP" ? "LN" : "LP"}]
        if {[string match -nocase *fet_01v8_lvt $model] && $gate in {LP LN}
                && $other in [list $drain $source]} {
            set kind [expr {[string match -nocase *nfet* $model] ? "NMOS pair" : "PMOS pair"}]
            dict set groups [dict get $device name] $kind
        } else {
            lappend rest $device
        }
    }

    # devices on each net that joins blocks
    foreach device $rest {
        foreach net [lsort -unique [dict get $device nets]] {
            if {$net ni $shared} {
                lappend users($net) [dict get $device name]
            }
        }
        set netsOf([dict get $device name]) [dict get $device nets]
    }

    dict for {block nets} $seeds {
        set queue {}
        foreach net $nets {
            if {[info exists users($net)]} {
                lappend queue {*}$users($net)
            }
        }
        set seen [dict create]
        # each device enters the queue once, so the loop ends
        while {[llength $queue] > 0} {
            set queue [lassign $queue name]
            if {[dict exists $seen $name]} {
                continue
            }
            dict set seen $name 1
            if {[dict exists $groups $name] && [dict get $groups $name] ne $block} {
                error "netgroups: device $name is in both [dict get $groups $name] and $block"
            }
            dict set groups $name $block
            foreach net $netsOf($name) {
                if {$net ni $shared && [info exists users($net)]} {
                    lappend queue {*}$users($net)
                }
            }
        }
    }
    foreach device $rest {
        if {![dict exists $groups [dict get $device name]]} {
            dict set groups [dict get $device name] other
        }
    }
    return $groups
}
