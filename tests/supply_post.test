# Tests of the supply bench's post-processing: currents, frequency and the preset check

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    alykvco-supply-[pid]]
file delete -force $scratch
foreach folder {good missing changed empty} {
    file mkdir [file join $scratch $folder]
}

# Both case decks write their raw files into folders of the scratch area.
set channel [open [file join $scratch .spiceinit] w]
puts $channel "set num_threads=1"
close $channel
set here [pwd]
cd $scratch
try {
    foreach deck {supply_run.cir supply_changed.cir} {
        exec ngspice -b [file join $cases $deck] >& [file rootname $deck].log
    }
} finally {
    cd $here
}

# Runs tcl/supply_post.tcl on one folder and returns its name = value lines as a dict.
proc post {folder} {
    global root scratch
    set ::env(SIGNOFF_DIR) [file join $scratch $folder]
    set output [exec [info nameofexecutable] [file join $root tcl supply_post.tcl] 2>@1]
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

test supply-1.1 {the VREF current is printed and counted in idd} -body {
    set figures [post good]
    list [dict get $figures vdd_ma] [dict get $figures vref_ua] [dict get $figures idd_ma]
} -result {4.9000 85.00 4.9850}

test supply-1.2 {frequency of the settled periods} -body {
    dict get [post good] f_ghz
} -result 2.870000

test supply-2.1 {a raw file without the VREF current fails} -body {
    post missing
} -returnCodes error -match glob -result {*no vector i(vvref)*}

test supply-2.2 {a select line that moves once the map drives it alone fails} -body {
    post changed
} -returnCodes error -match glob -result {*select c5 was 0.00 V under the preset and 1.80 V from the map*}

test supply-2.3 {a folder without a raw file fails} -body {
    post empty
} -returnCodes error -match glob -result {*not found*}

file delete -force $scratch
cleanupTests
