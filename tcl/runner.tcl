# Parallel ngspice batch runs

namespace eval runner {
    namespace export run require
    variable serial 0

    # Lines that mark a run as failed even when ngspice exits with status 0. The last three
    # catch a print of a missing vector, a failed meas and a netlist line that ngspice drops,
    # all of which it only warns about.
    variable failures {
        {^\s*Error}
        {(?i)simulation interrupted}
        {(?i)timestep too small}
        {no such vector}
        {is not available or has zero length}
        {^\s*meas\y.*\yfailed!}
        {is not a valid .* line, ignored}
    }
}

proc runner::run {jobs args} {
    variable serial
    set workers 4
    set progress {}
    if {[llength $args] % 2} {
        error "runner::run: options come in pairs, got \"$args\""
    }
    foreach {option value} $args {
        switch -- $option {
            -workers {
                if {![string is integer -strict $value] || $value < 1} {
                    error "runner::run: -workers must be a positive integer, got \"$value\""
                }
                set workers $value
            }
            -progress {
                set progress $value
            }
            default {
                error "runner::run: unknown option \"$option\""
            }
        }
    }

    set id [incr serial]
    upvar #0 [namespace current]::run$id state
    set state [dict create queue {} running 0 workers $workers results {} done 0 progress $progress]

    # results in job order
    set index 0
    foreach job $jobs {
        if {![dict exists $job dir] || ![dict exists $job deck]} {
            unset state
            error "runner::run: job $index needs dir and deck, got \"$job\""
        }
        dict set state results $index [dict create dir [dict get $job dir] status pending reason {}]
        dict lappend state queue [list $index [dict get $job dir] [dict get $job deck]]
        incr index
    }
    set total $index

    Fill $id
    while {[dict get $state done] < $total} {
        vwait [namespace current]::run$id
    }

    set results [lmap index [lsort -integer [dict keys [dict get $state results]]] {
        dict get $state results $index
    }]
    unset state
    return $results
}

# Raises an error that names every failed folder.
proc runner::require {results} {
    set failed {}
    foreach result $results {
        if {[dict get $result status] ne "ok"} {
            lappend failed "[dict get $result dir]: [dict get $result reason]"
        }
    }
    if {[llength $failed] > 0} {
        error "ngspice failed in [llength $failed] of [llength $results] folders\n[join $failed \n]"
    }
    return $results
}

proc runner::Fill {id} {
    upvar #0 [namespace current]::run$id state
    while {[dict get $state running] < [dict get $state workers] && [llength [dict get $state queue]] > 0} {
        Start $id
    }
}

proc runner::Start {id} {
    upvar #0 [namespace current]::run$id state
    set queue [dict get $state queue]
    lassign [lindex $queue 0] index dir deck
    dict set state queue [lrange $queue 1 end]

    if {![file isdirectory $dir]} {
        Finish $id $index failed "run folder $dir does not exist"
        return
    }
    set deckPath [file join $dir $deck]
    if {![file isfile $deckPath]} {
        Finish $id $index failed "deck $deckPath not found"
        return
    }
    set startup [file join $dir .spiceinit]
    if {![file exists $startup]} {
        set channel [open $startup w]
        puts $channel "set num_threads=1"
        close $channel
    }

    # ngspice reads .spiceinit from its working folder, so the pipe is opened from there
    set log [open [file join $dir run.log] w]
    fconfigure $log -translation binary
    set here [pwd]
    try {
        cd $dir
        set pipe [open |[list ngspice -b $deck </dev/null 2>@1] rb]
    } on error message {
        close $log
        Finish $id $index failed "can't start ngspice: $message"
        return
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0
    dict incr state running
    fileevent $pipe readable [list [namespace current]::Collect $id $index $dir $pipe $log]
}

proc runner::Collect {id index dir pipe log} {
    upvar #0 [namespace current]::run$id state
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }

    # a blocking close waits for ngspice and reports its exit status
    fileevent $pipe readable {}
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status "exited with status [lindex $code 2]" }
            CHILDKILLED { set status "was killed by [lindex $code 2]" }
            default     { set status "failed: $message" }
        }
    }
    close $log
    dict incr state running -1

    set reason [Scan [file join $dir run.log]]
    if {$status ne "0"} {
        set reason [string trimright "ngspice $status. $reason" ". "]
    }
    Finish $id $index [expr {$reason eq "" ? "ok" : "failed"}] $reason
    Fill $id
}

# A progress command gets the job's index and its result as each run ends.
proc runner::Finish {id index status reason} {
    upvar #0 [namespace current]::run$id state
    dict set state results $index status $status
    dict set state results $index reason $reason
    dict incr state done
    set progress [dict get $state progress]
    if {$progress ne ""} {
        {*}$progress $index [dict get $state results $index]
    }
}

# First line of the log that marks a failure, or nothing.
proc runner::Scan {path} {
    variable failures
    set channel [open $path rb]
    set text [read $channel]
    close $channel

    # The transient progress counter ends in a carriage return and no newline, so a message
    # can start on the same line as "Reference value : 9.99002e-10".
    regsub -all {Reference value :\s*[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?} $text "\n" text
    foreach line [split $text "\r\n"] {
        foreach pattern $failures {
            if {[regexp $pattern $line]} {
                return [string range [string trim $line] 0 199]
            }
        }
    }
    return {}
}
