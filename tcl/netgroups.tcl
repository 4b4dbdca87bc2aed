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

# Pair devices and tail legs, each a dict of name, point, model, path and gm vector. point is the
# noise point that the device drives: nmos_lp, nmos_ln, pmos_lp, pmos_ln or tail. The tail legs are
# the regular nfet_01v8 devices on TD, under the cascode. On an extracted core the devices are
# found by their nets, on the schematic in the pair's and the tail's own subcircuits.
proc netgroups::noise_devices {netlist extracted} {
    if {$extracted} {
        set list [devices $netlist alykvco_core]
        set blocks [classify $list]
    } else {
        set list {}
        set blocks [dict create]
        foreach {subckt instance} {alykvco_pair xpair alykvco_tail xtail} {
            foreach device [devices $netlist $subckt] {
                dict set device name $instance.[dict get $device name]
                lappend list $device
                set model [dict get $device model]
                if {$instance eq "xpair"} {
                    dict set blocks [dict get $device name] \
                        [expr {[string match -nocase *nfet* $model] ? "NMOS pair" : "PMOS pair"}]
                } else {
                    dict set blocks [dict get $device name] tail
                }
            }
        }
    }

    set found {}
    foreach device $list {
        set name [dict get $device name]
        set model [string tolower [dict get $device model]]
        lassign [lmap net [dict get $device nets] {string toupper $net}] drain gate source
        set diffusion [lsort [list $drain $source]]
        set point ""
        switch -- [dict get $blocks $name] {
            "NMOS pair" {
                set point [dict get {{LP TAIL} nmos_lp {LN TAIL} nmos_ln} $diffusion]
            }
            "PMOS pair" {
                set point [dict get {{LP VDD} pmos_lp {LN VDD} pmos_ln} $diffusion]
            }
            tail {
                if {[string match *nfet_01v8 $model] && $gate ne "TD" && "TD" in $diffusion} {
                    set point tail
                }
            }
        }
        if {$point ne ""} {
            set path "xdut.xcore.$name.m$model"
            lappend found [dict create name $name point $point model $model path $path gm "@m.$path\[gm\]"]
        }
    }
    foreach point {nmos_lp nmos_ln pmos_lp pmos_ln tail} {
        if {[llength [at_point $found $point]] == 0} {
            error "netgroups: no device of the $point point in $netlist"
        }
    }
    return $found
}

# Devices of noise_devices at one point
proc netgroups::at_point {devices point} {
    lmap device $devices {
        if {[dict get $device point] ne $point} continue
        set device
    }
}
