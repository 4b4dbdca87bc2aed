# Figures of the map's OpenROAD flow, read from its constraints, timing logs and reports.
# Every reader raises an error on what it cannot read, never a default.

namespace eval flowreports {}

# The final SDC must still carry the 5% derate that the timing relies on.
proc flowreports::check_derate {constraints} {
    foreach {side factor} {early 0.95 late 1.05} {
        if {![regexp -line "^set_timing_derate -$side (\[0-9.\]+)\\s*$" $constraints -> value]
                || $value != $factor} {
            error "the final SDC has no -$side derate of $factor"
        }
    }
}

# Setup and hold slack of one corner's timing session. Outputs that drive nothing have no
# parasitics; any other driver without them fails.
proc flowreports::corner_slack {text} {
    if {![regexp {Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)Found (\d+) partially} \
              $text -> missing drivers partial]} {
        error "no parasitic annotation report"
    }
    set dangling [regexp -all -inline -line {(?:^map_dangling )(\S+)$} $text]
    set dangling [lmap {line pin} $dangling {set pin}]
    foreach driver $drivers {
        if {$driver ni $dangling} {
            error "$driver has no parasitics"
        }
    }
    if {[llength $drivers] != $missing || $partial != 0} {
        error "$missing unannotated and $partial partly annotated drivers"
    }
    if {![regexp -line {^map_timing setup (\S+) hold (\S+)$} $text -> setup hold]
            || ![string is double -strict $setup] || ![string is double -strict $hold]
            || abs($setup) > 1e6 || abs($hold) > 1e6} {
        error "no setup and hold slack"
    }
    list $setup $hold
}

# Violations of the routed map: the detailed router's DRC errors and antenna nets from its
# metrics, checked against its own report, and KLayout's DRC count.
proc flowreports::violations {routeMetrics routeReport drcDatabase drcCount} {
    foreach {name key} {
        routing detailedroute__route__drc_errors
        antenna detailedroute__antenna__violating__nets
    } {
        if {![regexp "\"$key\"\\s*:\\s*(\\d+)\\s*\[,\}\]" $routeMetrics -> count($name)]} {
            error "the route metrics have no $key"
        }
    }
    set markers [regexp -all -line {^\s*violation type:} $routeReport]
    if {$markers != $count(routing)} {
        error "the route report lists $markers violations against $count(routing) in the metrics"
    }
    if {![string match *</report-database>* [string trim $drcDatabase]]} {
        error "the KLayout DRC database is incomplete"
    }
    set count(drc) [string trim $drcCount]
    if {![string is digit -strict $count(drc)]} {
        error "the DRC count holds \"$count(drc)\", not a count"
    }
    dict create routing $count(routing) antenna $count(antenna) drc $count(drc)
}
