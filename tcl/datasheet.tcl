#!/usr/bin/env tclsh
# Datasheet of alykvco and its plots, from sign-off's figures and the recorded runs

package require Tcl 8.6

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt slow fast}
    # sign-off says "configured" for commands that simulate no netlist, such as the logic's
    variable netlists {schematic layout model configured}
    variable window_ns 20.0
    variable plot_points 2000

    # the noise bench's figures beside the Leeson row: name, unit and what each is
    variable noise_figures {
        pn_1mhz_dbc dBc/Hz "Leeson estimate, the phase_noise row"
        pushing_khz_ua kHz/uA "pushing of a +/-20 uA tail-current step, the input of the three terms"
        pn_bias_1mhz_dbc dBc/Hz "Gamma_dc estimate, the tail's bias and everything upstream of its legs"
        pn_tail_flicker_1mhz_dbc dBc/Hz "Gamma_dc estimate, the tail legs' 1/f"
        pn_tail_white_lf_1mhz_dbc dBc/Hz "Gamma_dc estimate, the tail legs' white noise near 1 MHz"
        pn_tail_lf_1mhz_dbc dBc/Hz "Gamma_dc estimate, the sum of the three terms"
    }
}

# inputs

proc datasheet::Slurp {path what} {
    if {![file isfile $path]} {
        error "datasheet: $what $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc datasheet::IsNumber {text} {
    expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
          && ![string match -nocase *inf* $text]}
}

# One CSV line, with double-quoted fields
proc datasheet::SplitCsv {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $line $index]
        if {$quoted} {
            if {$character eq "\""} {
                if {[string index $line [expr {$index + 1}]] eq "\""} {
                    append field "\""
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $character
            }
        } elseif {$character eq "\""} {
            set quoted 1
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $character
        }
    }
    if {$quoted} {
        error "unclosed quote"
    }
    lappend fields $field
}

# Sign-off's spec/values.csv as a list of dicts (row where corner value unit netlist)
proc datasheet::read_values {path} {
    variable netlists
    set text [Slurp $path "figure table"]
    set lines [split [string trimright $text \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the header row,where,value,unit,netlist"
    }
    if {![string match *\n $text]} {
        error "datasheet: $path ends without a newline, so it may be cut short"
    }

    set entries {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {SplitCsv $line} fields] || [llength $fields] != 5} {
            error "datasheet: $path line $number does not have five fields: $line"
        }
        lassign $fields row where value unit netlist
        set corner [lindex [split [string trim $where]] 0]
        if {$row eq "" || $corner eq ""} {
            error "datasheet: $path line $number has no row or no corner: $line"
        }
        if {![IsNumber $value]} {
            error "datasheet: $path line $number has \"$value\" for a figure: $line"
        }
        if {$netlist ni $netlists} {
            error "datasheet: $path line $number has netlist \"$netlist\", not one of [join $netlists {, }]"
        }
        lappend entries [dict create row $row where [string trim $where] corner $corner \
                             value $value unit $unit netlist $netlist]
    }
    return $entries
}

# One TOML value of the kinds that the limits files use
proc datasheet::TomlValue {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> string]} {
        return [subst -nocommands -novariables $string]
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[IsNumber $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [regexp -all -inline {"[^"]*"|[^,\s]+} $inner] {
            lappend items [TomlValue $item $where]
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table {}
        foreach pair [split $inner ,] {
            if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(.+?)\s*$} $pair -> key value]} {
                error "datasheet: $where has an inline table that is not read: $text"
            }
            dict set table $key [TomlValue $value $where]
        }
        return $table
    }
    error "datasheet: $where has a value that is not read: $text"
}

# [[corner]] and [[spec]] tables of a limits file, each a list of dicts in file order
proc datasheet::read_limits {path} {
    set text [Slurp $path "limits file"]
    set limits [dict create corner {} spec {}]
    set section ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z_]+)\s*\]\]$} $line -> name]} {
            if {$section in {corner spec}} {
                dict lappend limits $section $table
            }
            set section $name
            set table {}
            continue
        }
        if {[regexp {^\[} $line]} {
            if {$section in {corner spec}} {
                dict lappend limits $section $table
            }
            set section ""
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $line -> key value]} {
            error "datasheet: $path line $number is not read: $line"
        }
        if {$section ni {corner spec}} {
            continue
        }

        # A comment may follow the value.
        regsub {\s+#[^"\]\}]*$} $value "" value
        if {[regexp {^[\[\{]} $value] && ![regexp {[\]\}]$} $value]} {
            error "datasheet: $path line $number spans several lines, which is not read"
        }
        dict set table $key [TomlValue $value "$path line $number"]
    }
    if {$section in {corner spec}} {
        dict lappend limits $section $table
    }

    foreach spec [dict get $limits spec] {
        if {![dict exists $spec name] || ![dict exists $spec figure]} {
            error "datasheet: $path has a \[\[spec\]\] without a name or a figure"
        }
    }
    if {[llength [dict get $limits spec]] == 0} {
        error "datasheet: $path has no \[\[spec\]\] rows"
    }
    return $limits
}

# signoff/pending as a dict of key to reason
proc datasheet::read_pending {path} {
    set text [Slurp $path "pending list"]
    set pending {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        dict set pending $key $reason
    }
    return $pending
}

proc datasheet::pending_reason {pending config row} {
    dict for {key reason} $pending {
        if {[string match $key $config:spec:$row]} {
            return $reason
        }
    }
    return ""
}

# Corner, supply, temperature and tag of a record's first line, e.g.
# "tune at slow (1.71 V, -20.0 C), word 33/3, schematic"
proc datasheet::RecordHeader {path text bench} {
    set pattern "(?n)^$bench at (\\S+) \\((\\S+) V, (\\S+) C\\)(.*), (schematic|extracted)\\s*$"
    if {![regexp $pattern $text -> corner vdd temp rest tag]} {
        error "datasheet: $path has no line \"$bench at CORNER (VDD V, TEMP C), ..., schematic or extracted\""
    }
    set word ""
    regexp {word (-?\d+/-?\d+)} $rest -> word

    # These benches run the whole macro, so only the core can be extracted.
    if {$tag eq "extracted"} {
        set tag "extracted core"
    }
    dict create corner $corner vdd $vdd temp $temp tag $tag word $word path $path
}

# results/tune_*.txt: f at Vtune 0.3, 0.55 and 0.8 V of every band, in Hz
proc datasheet::read_tune {path} {
    set text [Slurp $path "tune record"]
    set record [RecordHeader $path $text tune]
    set header {(?n)^band\s+code\s+f\(0\.3 V\)\s+f\(0\.55 V\)\s+f\(0\.8 V\).*$}
    if {![regexp -indices $header $text span]} {
        error "datasheet: $path has no band table"
    }
    set bands {}
    foreach line [split [string range $text [lindex $span 1]+1 end] \n] {
        if {![regexp {^\s*(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s+(\w+)\s*$} $line \
                  -> band code low mid high tag]} {
            continue
        }
        foreach value [list $low $mid $high] {
            if {![IsNumber $value] || $value <= 0} {
                error "datasheet: $path band $band has \"$value\" for a frequency"
            }
        }
        if {[dict exists $bands $band]} {
            error "datasheet: $path gives band $band twice"
        }
        dict set bands $band [dict create code $code 0.3 [expr {$low * 1e9}] \
                                  0.55 [expr {$mid * 1e9}] 0.8 [expr {$high * 1e9}]]
    }
    for {set band 0} {$band < 16} {incr band} {
        if {![dict exists $bands $band]} {
            error "datasheet: $path has no line for band $band"
        }
    }
    dict set record bands $bands
}

# results/trim_*.txt: centre KVCO of bands 0, 5, 10 and 15 before and after trim, in MHz/V
proc datasheet::read_trim {path} {
    set text [Slurp $path "trim record"]
    set record [RecordHeader $path $text trim]
    if {![regexp -line {^default word: offset (\d+), slope (-?\d+)$} $text -> offset slope]} {
        error "datasheet: $path has no line \"default word: offset N, slope N\""
    }
    dict set record default_word $offset/$slope
    set header {(?n)^band\s+code untrimmed\s+KVCO untrimmed\s+code trimmed\s+KVCO trimmed\s+\(MHz/V, (\w+)\)\s*$}
    if {![regexp -indices $header $text span]} {
        error "datasheet: $path has no table of KVCO before and after trim"
    }
    set lines [split [string range $text [lindex $span 1]+2 end] \n]
    set bands {}
    foreach line [lrange $lines 0 3] {
        if {![regexp {^\s*(\d+)\s+(\d+)\s+(\S+)\s+(\d+)\s+(\S+)\s*$} $line \
                  -> band untrimmedCode untrimmed trimmedCode trimmed]} {
            error "datasheet: $path has a line that is not read in its trim table: $line"
        }
        foreach value [list $untrimmed $trimmed] {
            if {![IsNumber $value]} {
                error "datasheet: $path band $band has \"$value\" for a KVCO"
            }
        }
        dict set bands $band [dict create untrimmed $untrimmed trimmed $trimmed \
                                  untrimmed_code $untrimmedCode trimmed_code $trimmedCode]
    }
    if {[lsort -integer [dict keys $bands]] ne {0 5 10 15}} {
        error "datasheet: $path has bands [dict keys $bands] in its trim table, not 0, 5, 10 and 15"
    }
    dict set record bands $bands
}

# One record a corner from results/BENCH_CORNER_TEMPC_VDDV.txt. Records of the same bench under
# other names, such as make trim START=56/-8's trim_from_56_m8_ss_-20C_1.71V.txt, are runs from
# another start, and the datasheet does not read them.
proc datasheet::read_records {folder bench} {
    variable corners
    set pattern [format {^%s_(tt|ss|ff)_[^_]+C_[^_]+V\.txt$} $bench]
    set paths {}
    foreach path [lsort [glob -nocomplain -directory $folder ${bench}_*_*.txt]] {
        if {[regexp $pattern [file tail $path]]} {
            lappend paths $path
        }
    }
    set records {}
    foreach path $paths {
        set record [read_$bench $path]
        set corner [dict get $record corner]
        if {[dict exists $records $corner]} {
            error "datasheet: [dict get $records $corner path] and $path are both $bench records at $corner"
        }
        dict set records $corner $record
    }
    foreach corner $corners {
        if {![dict exists $records $corner]} {
            error "datasheet: no $bench record at $corner in $folder"
        }
    }
    return $records
}

# The enable run's startup.txt (time, out, time, tank from wrdata) from EN to WINDOW_NS after it
proc datasheet::read_startup {folder} {
    variable window_ns
    variable plot_points
    set log [Slurp [file join $folder run.log] "enable run log"]
    if {![regexp -line {^en_at\s*=\s*(\S+)} $log -> enAt] || ![IsNumber $enAt]} {
        error "datasheet: [file join $folder run.log] has no en_at"
    }
    set hit ""
    regexp -line {^t_300mv_ns\s*=\s*(\S+)} $log -> hit
    if {![IsNumber $hit]} {
        error "datasheet: [file join $folder run.log] has no t_300mv_ns"
    }

    set path [file join $folder startup.txt]
    set text [Slurp $path "start-up waveform"]
    set samples {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "datasheet: $path line $number does not have four columns"
        }
        foreach field $fields {
            if {![IsNumber $field]} {
                error "datasheet: $path line $number has \"$field\" for a number"
            }
        }
        lassign $fields time out timeAgain tank
        set ns [expr {($time - $enAt) * 1e9}]
        if {$ns >= 0 && $ns <= $window_ns} {
            lappend samples [list $ns $out $tank]
        }
    }
    if {[llength $samples] < 100} {
        error "datasheet: $path holds [llength $samples] points from EN to $window_ns ns after it"
    }
    if {[lindex $samples end 0] < 0.9 * $window_ns} {
        error "datasheet: $path ends [format %.2f [lindex $samples end 0]] ns after EN, short of $window_ns ns"
    }

    dict create samples [Resample $samples $plot_points] t_300mv_ns $hit path $path tag [run_tag $folder]
}

# COUNT points evenly spaced over the samples' span, linear between the simulator's points.
# Every other point of ngspice's uneven steps draws a jagged trace that makes a larger PNG.
proc datasheet::Resample {samples count} {
    set start [lindex $samples 0 0]
    set span [expr {[lindex $samples end 0] - $start}]
    set kept {}
    set index 1
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$start + $span * $point / ($count - 1.0)}]
        while {$index < [llength $samples] - 1 && [lindex $samples $index 0] < $time} {
            incr index
        }
        lassign [lindex $samples $index-1] timeA outA tankA
        lassign [lindex $samples $index] timeB outB tankB
        set weight [expr {$timeB > $timeA ? ($time - $timeA) / ($timeB - $timeA) : 0.0}]
        lappend kept [list $time [expr {$outA + $weight * ($outB - $outA)}] \
                          [expr {$tankA + $weight * ($tankB - $tankA)}]]
    }
    return $kept
}

# A path as the repository names it: relative to the project root, or to the checkout of the
# project that holds it, since CI runs in a clone of its own. A path in neither fails, because
# the generated text must not name a folder of the machine that made it.
proc datasheet::repository_path {path} {
    variable root
    set parts [file split [file normalize [file join $root $path]]]
    for {set depth [expr {[llength $parts] - 1}]} {$depth > 0} {incr depth -1} {
        set folder [file join {*}[lrange $parts 0 [expr {$depth - 1}]]]
        if {$folder eq $root || [file isfile [file join $folder signoff alykvco.toml]]} {
            return [file join {*}[lrange $parts $depth end]]
        }
    }
    error "datasheet: $path lies outside every checkout of the project, so it has no path in the repository"
}

# Figure lines "name = value" or "name = value (words)" of a bench's log, as a dict
proc datasheet::LogFigures {path text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)(\s+\(.*\))?\s*$} $line -> name value]} {
            continue
        }
        if {![IsNumber $value]} {
            error "datasheet: $path has \"$value\" for $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# The noise bench's figures at each corner from its logs in sign-off's run folders, as a dict
# of corner to path, tag and figures. A corner whose log is not there gets no figures.
proc datasheet::read_noise {folder} {
    variable corners
    variable noise_figures
    set result [dict create]
    foreach corner $corners {
        set path [file join $folder noise $corner command.log]
        set entry [dict create path $path]
        if {[file isfile $path]} {
            set figures [LogFigures $path [Slurp $path "noise bench log"]]
            foreach {name unit about} $noise_figures {
                if {![dict exists $figures $name]} {
                    error "datasheet: $path has no $name"
                }
            }
            dict set entry figures $figures
            dict set entry tag [run_tag [file dirname $path]]
        }
        dict set result $corner $entry
    }
    return $result
}

# Time of a record for picking the newest: its last commit, or its modification time where
# git does not hold it as it is
proc datasheet::RecordTime {path} {
    set folder [file dirname $path]
    set name [file tail $path]
    if {![catch {exec git -C $folder status --porcelain -- $name 2> /dev/null} status] && $status eq ""
            && ![catch {exec git -C $folder log -1 --format=%ct -- $name 2> /dev/null} time]
            && [string is integer -strict $time]} {
        return $time
    }
    file mtime $path
}

# The newest record of the impulse sensitivity function at typical, or "" where there is none.
# Its first line gives corner, supply, temperature, netlist and mode.
proc datasheet::read_isf {folder} {
    set paths [glob -nocomplain -directory $folder phase_noise_tt_*.txt]
    if {[llength $paths] == 0} {
        return ""
    }
    set ranked [lsort -integer -index 0 -decreasing [lmap path [lsort $paths] {list [RecordTime $path] $path}]]
    set path [lindex $ranked 0 1]
    set text [Slurp $path "phase-noise record"]
    set pattern {(?n)^phasenoise: .*, (\S+), (\S+) V, (\S+) C, (schematic|extracted), mode (\S+)\s*$}
    if {![regexp $pattern $text -> corner vdd temp tag mode]} {
        error "datasheet: $path has no line \"phasenoise: ..., CORNER, VDD V, TEMP C, schematic or extracted, mode MODE\""
    }
    if {$corner ne "tt" || $mode ne "isf"} {
        error "datasheet: $path is a $mode run at $corner, not the impulse sensitivity function at tt"
    }
    set figures [LogFigures $path $text]
    foreach name {pn_isf_1mhz_dbc pn_white_1mhz_dbc} {
        if {![dict exists $figures $name]} {
            error "datasheet: $path has no $name"
        }
    }
    dict create path $path vdd $vdd temp $temp figures $figures \
        tag [expr {$tag eq "extracted" ? "extracted core" : "schematic"}]
}

# "extracted core" where sign-off handed a bench the extracted core, "schematic" where it did
# not, "" where the run folder is not there
proc datasheet::run_tag {folder} {
    set cells [file join $folder cells.spice]
    set log [file join $folder command.log]
    if {![file isfile $cells] && ![file isfile $log]} {
        return ""
    }
    if {[file isfile $cells]} {
        set channel [open $cells]
        set text [read $channel 4096]
        close $channel
        if {[regexp -line {^\*\s*alykvco_core, extracted} $text]} {
            return "extracted core"
        }
    }
    if {[file isfile $log]} {
        set channel [open $log]
        set first [gets $channel]
        close $channel
        if {[regexp {, extracted\s*$} $first]} {
            return "extracted core"
        }
    }
    return schematic
}

# results table

proc datasheet::format_value {value} {
    if {$value == 0} {
        return 0
    }
    set decimals [expr {max(0, 3 - int(floor(log10(abs($value)))))}]
    format %.${decimals}f $value
}

proc datasheet::format_limit {spec} {
    set low [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set high [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    if {$low ne "" && $high ne ""} {
        set limit "$low to $high"
    } elseif {$low ne ""} {
        set limit "at least $low"
    } elseif {$high ne ""} {
        set limit "at most $high"
    } else {
        set limit "none, printed"
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch] && $limit ne "none, printed"} {
        append limit " (stretch)"
    }
    return $limit
}

# Corners at which a row is stated
proc datasheet::RowCorners {spec} {
    variable corners
    if {[dict exists $spec corners]} {
        return [dict get $spec corners]
    }
    if {[dict exists $spec samples]} {
        return tt
    }
    return $corners
}

# Every row of one configuration, each with its figure at each corner, its tag and its run.
# CONFIG is a dict: name, toml, limits (from read_limits), values (from read_values), folder
# (where values.csv is, for the bench folders) and pending (from read_pending).
proc datasheet::rows {config} {
    variable corners
    set name [dict get $config name]
    set values [dict get $config values]
    set known [lmap spec [dict get $config limits spec] {dict get $spec name}]
    foreach entry $values {
        if {[dict get $entry row] ni $known} {
            error "datasheet: figure table of $name has row [dict get $entry row], which its limits file does not name"
        }
        if {[dict get $entry corner] ni $corners} {
            error "datasheet: figure table of $name has [dict get $entry row] at [dict get $entry where],\
                which is not one of the corners [join $corners {, }]"
        }
    }

    set rows {}
    foreach spec [dict get $config limits spec] {
        set row [dict get $spec name]
        set bench [lindex [split [dict get $spec figure] .] 0]
        set entries [lmap entry $values {
            if {[dict get $entry row] ne $row} continue
            set entry
        }]
        set reason [pending_reason [dict get $config pending] $name $row]
        set run "`signoff run [dict get $config toml]`, $bench bench"

        set cells {}
        set tags {}
        set missing {}
        set missed {}
        foreach corner $corners {
            set here [lmap entry $entries {
                if {[dict get $entry corner] ne $corner} continue
                set entry
            }]
            if {[llength $here] == 0 && $corner ni [RowCorners $spec]} {
                dict set cells $corner "—"
                continue
            }
            if {[llength $here] == 0} {
                dict set cells $corner "not run"
                lappend missing $corner
                continue
            }
            set numbers [lmap entry $here {dict get $entry value}]
            set low [tcl::mathfunc::min {*}$numbers]
            set high [tcl::mathfunc::max {*}$numbers]
            if {[llength $here] == 1} {
                set text [format_value $low]
            } else {
                set kind [expr {[string match "* sample *" [dict get [lindex $here 0] where]] ? "samples" : "points"}]
                set text "[format_value $low] to [format_value $high] ([llength $here] $kind)"
            }
            if {![dict exists $spec stretch] || ![dict get $spec stretch]} {
                if {([dict exists $spec min] && $low < [dict get $spec min])
                        || ([dict exists $spec max] && $high > [dict get $spec max])} {
                    append text ", missed"
                    lappend missed $corner
                }
            }
            dict set cells $corner $text
            foreach entry $here {
                set tag [EntryTag $config $bench $entry]
                if {$tag ni $tags} {
                    lappend tags $tag
                }
            }
        }

        if {[llength $missing] > 0} {
            set where [expr {[llength $missing] == [llength [RowCorners $spec]] ? "" : " at [join $missing { and }]"}]
            if {$reason ne ""} {
                set note "not run$where: $reason"
            } else {
                set note "not run$where, and signoff/pending gives no reason"
            }
            set run [expr {[llength $tags] ? "$run, $note" : [string toupper $note 0 0]}]
        }
        if {[llength $missed] > 0} {
            set why [expr {$reason ne "" ? ": $reason" : ", and signoff/pending gives no reason"}]
            append run ", missed at [join $missed { and }]$why"
        }
        set about [expr {[dict exists $spec about] ? [string map {| \\|} [dict get $spec about]] : "—"}]
        lappend rows [dict create name $row about $about \
                          limit [format_limit $spec] cells $cells \
                          unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : "—"}] \
                          tag [expr {[llength $tags] ? [join $tags " and "] : "none"}] run $run]
    }
    return $rows
}

proc datasheet::EntryTag {config bench entry} {
    set layout [expr {[dict get $config name] eq "alykvco_core" ? "extracted" : "extracted core"}]
    switch [dict get $entry netlist] {
        model {
            return model
        }
        layout {
            return $layout
        }
        configured {
            return [expr {$bench eq "map_flow" ? "routed layout" : "RTL"}]
        }
    }
    if {$bench eq "model_mc"} {
        return model
    }
    set folder [file join [dict get $config folder] $bench [string map {" " _} [dict get $entry where]]]
    set tag [expr {[run_tag $folder] eq "extracted core" ? $layout : "schematic"}]
    if {$bench eq "model"} {
        return "model against $tag"
    }
    return $tag
}

proc datasheet::results_table {rows} {
    set lines [list "| Row | Description | Limit | tt | slow | fast | Unit | Netlist | Run |" \
                   "|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set cells [dict get $row cells]
        lappend lines "| [dict get $row name] | [dict get $row about] | [dict get $row limit] |\
            [dict get $cells tt] | [dict get $cells slow] | [dict get $cells fast] | [dict get $row unit] |\
            [dict get $row tag] | [dict get $row run] |"
    }
    join $lines \n
}

# Phase noise: the noise bench's figures at each corner (from read_noise) and the recorded
# estimate by the impulse sensitivity function at typical (from read_isf, "" where none)
proc datasheet::noise_section {noise isf results} {
    variable corners
    variable noise_figures
    set lines [list "| Figure | Estimate | tt | slow | fast | Unit |" "|---|---|---|---|---|---|"]
    foreach {name unit about} $noise_figures {
        set cells [lmap corner $corners {
            set entry [dict get $noise $corner]
            expr {[dict exists $entry figures] ? [format_value [dict get $entry figures $name]] : "no log"}
        }]
        lappend lines "| $name | $about | [join $cells { | }] | $unit |"
    }

    set found {}
    set missing {}
    foreach corner $corners {
        set entry [dict get $noise $corner]
        set path "`[repository_path [dict get $entry path]]`"
        if {[dict exists $entry figures]} {
            set tag [expr {[dict get $entry tag] eq "" ? "schematic" : [dict get $entry tag]}]
            lappend found "$path ($tag)"
        } else {
            lappend missing "$corner ($path)"
        }
    }
    set sources "From `signoff run signoff/alykvco.toml`, noise bench"
    if {[llength $found]} {
        append sources ", in [join $found {, }]"
    }
    append sources .
    if {[llength $missing]} {
        append sources " The noise bench's log was not found at [join $missing { and }], so the\
            table gives no figures there."
    }

    set pattern "`[repository_path [file join $results phase_noise_tt_*.txt]]`"
    if {$isf eq ""} {
        set full "No record of the estimate by the impulse sensitivity function at typical ($pattern,\
            from `make phase-noise`) is in the repository, so this datasheet gives no such estimate."
    } else {
        set figures [dict get $isf figures]
        set full "The estimate by the impulse sensitivity function from every source at typical\
            ([dict get $isf vdd] V, [dict get $isf temp] C, [dict get $isf tag]) is\
            [format_value [dict get $figures pn_isf_1mhz_dbc]] dBc/Hz at 1 MHz, of which the white\
            sources give [format_value [dict get $figures pn_white_1mhz_dbc]] dBc/Hz. It comes from\
            `make phase-noise`, the newest record of which is `[repository_path [dict get $isf path]]`."
    }

    return "## Phase noise

The phase_noise row above is the Leeson estimate that the specification defines. It counts only
white noise at the DC balance point, so the noise bench prints the low-frequency terms of the
estimate by the impulse sensitivity function beside it, and no row reads them. Each Gamma_dc
estimate is the tail current's noise at 1 MHz, from a .noise analysis with its input at TAIL, taken
as FM through the pushing that the tail-current step measures. That pushing is the Gamma_dc term of
the impulse sensitivity function at TAIL. The two agreed within 0.1% in the recorded run of the
function on the tail as first drawn (`results/phase_noise_unfiltered_tail_tt_27C_1.8V.txt`). The
full estimate's white sources count the legs' white noise again, with its harmonics, so the
Gamma_dc terms and the full estimate below must not be added.

[join $lines \n]

$sources

$full
"
}

# plots

proc datasheet::WriteFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The picture is drawn under a temporary name, so a failed plot leaves the old one in place.
proc datasheet::Gnuplot {script png} {
    if {[auto_execok gnuplot] eq ""} {
        error "datasheet: gnuplot is not installed (Debian package gnuplot-nox)"
    }
    if {[catch {exec gnuplot $script 2>@1} message]} {
        file delete $png.new
        error "datasheet: gnuplot failed on $script: $message"
    }
    if {![file isfile $png.new] || [file size $png.new] == 0} {
        error "datasheet: gnuplot wrote no picture from $script"
    }
    file rename -force $png.new $png
}

proc datasheet::Terminal {png {terminal pngcairo}} {
    return "set terminal $terminal size 640,400 font 'sans,9'\nset output '$png.new'\n"
}

proc datasheet::plot_tune {record corner work png limitLow limitHigh} {
    set data [file join $work f_vtune_$corner.dat]
    set text ""
    for {set band 0} {$band < 16} {incr band} {
        append text "# band $band\n"
        foreach vtune {0.3 0.55 0.8} {
            append text [format "%s %.6f\n" $vtune [expr {[dict get $record bands $band $vtune] / 1e9}]]
        }
        append text \n\n
    }
    WriteFile $data $text

    set title [format "f against Vtune at %s (%s V, %s C), word %s, %s" $corner [dict get $record vdd] \
                   [dict get $record temp] [dict get $record word] [dict get $record tag]]
    set script [file join $work f_vtune_$corner.gp]
    WriteFile $script "[Terminal $png]
set title '$title'
set xlabel 'Vtune (V)'
set ylabel 'f (GHz)'
set xrange \[0.28:0.82\]
set grid
set key outside right top spacing 0.9 title 'band'
set palette defined (0 '#1f4e9c', 1 '#2a9d8f', 2 '#e9a23b', 3 '#c0392b')
unset colorbox
set arrow from graph 0, first $limitLow to graph 1, first $limitLow nohead dashtype 2 lc rgb '#555555'
set arrow from graph 0, first $limitHigh to graph 1, first $limitHigh nohead dashtype 2 lc rgb '#555555'
plot for \[band=0:15\] '$data' index band using 1:2 with linespoints pt 7 ps 0.5 lw 1.2 \\
    lc palette frac band/15.0 title sprintf('%d', band)
"
    Gnuplot $script $png
}

proc datasheet::plot_trim {records work png limitLow limitHigh} {
    variable corners
    set data [file join $work kvco_trim.dat]
    set text "# band, then KVCO untrimmed and trimmed (MHz/V) at [join $corners {, }]\n"
    foreach band {0 5 10 15} {
        append text $band
        foreach corner $corners {
            append text " [dict get $records $corner bands $band untrimmed] [dict get $records $corner bands $band trimmed]"
        }
        append text \n
    }
    WriteFile $data $text

    set tags [lsort -unique [lmap corner $corners {dict get $records $corner tag}]]
    set colours {tt '#1f4e9c' slow '#2a9d8f' fast '#c0392b'}
    set plots {}
    set column 2
    foreach corner $corners {
        set colour [dict get $colours $corner]
        lappend plots "'$data' using 1:$column with linespoints dashtype 2 pt 6 lc rgb $colour title '$corner untrimmed'"
        lappend plots "'$data' using 1:[expr {$column + 1}] with linespoints pt 7 lw 1.5 lc rgb $colour title '$corner trimmed'"
        incr column 2
    }
    set script [file join $work kvco_trim.gp]
    WriteFile $script "[Terminal $png]
set title 'Centre KVCO (Vtune 0.45 to 0.65 V) before and after trim, [join $tags { and }]'
set xlabel 'band'
set ylabel 'KVCO (MHz/V)'
set xrange \[-1:16\]
set xtics (0, 5, 10, 15)
set yrange \[[expr {$limitLow - 10}]:[expr {$limitHigh + 10}]\]
set grid
set key outside right top
set arrow from graph 0, first $limitLow to graph 1, first $limitLow nohead dashtype 2 lc rgb '#555555'
set arrow from graph 0, first $limitHigh to graph 1, first $limitHigh nohead dashtype 2 lc rgb '#555555'
plot [join $plots {, }]
"
    Gnuplot $script $png
}

proc datasheet::plot_startup {startup work png} {
    set data [file join $work startup_slow.dat]
    set text "# ns from EN, buffer output and tank, differential (V)\n"
    foreach sample [dict get $startup samples] {
        append text [format "%.5f %.6f %.6f\n" {*}$sample]
    }
    WriteFile $data $text

    # Antialiased lines over some 57 periods hardly compress, so this plot takes the
    # palette PNG terminal to stay small.
    set hit [dict get $startup t_300mv_ns]
    set script [file join $work startup_slow.gp]
    WriteFile $script "[Terminal $png png]
set title 'Start-up from EN at slow, band 15, [dict get $startup tag]'
set xlabel 'time from EN (ns)'
set ylabel 'LP - LN (tank) and OUTP - OUTN (buffer) in V'
set grid
set key inside left top samplen 2
set arrow from first $hit, graph 0 to first $hit, graph 1 nohead dashtype 2 lc rgb '#555555'
set label '300 mV at [format %.2f $hit] ns' at first $hit, graph 0.95 offset 0.5,0
plot '$data' using 1:3 with lines lw 1 lc rgb '#9aa7b8' title 'tank', \\
     '$data' using 1:2 with lines lw 1.2 lc rgb '#1f4e9c' title 'buffer'
"
    Gnuplot $script $png
}

# datasheet text

proc datasheet::pin_table {} {
    join {
        "| Pin | Direction | Function | Min | Typ | Max | Unit |"
        "|---|---|---|---|---|---|---|"
        "| VDD | supply | supply of the core, the DAC and the buffer | 1.71 | 1.8 | 1.89 | V |"
        "| VSS | supply | ground | — | 0 | — | V |"
        "| LP, LN | analog | tank nodes, to the off-macro coil (3 nH, Q 8) | — | — | — | — |"
        "| VTUNE | analog in | tuning voltage from the loop filter (1 kOhm, 20 pF) | 0.3 | 0.55 | 0.8 | V |"
        "| IREF | analog in | bias current into the tail's reference | — | 100 | — | uA |"
        "| VREF | analog in | reference of the DAC string, which draws 76 to 96 uA | — | 1.2 | — | V |"
        "| EN | digital in | high enables the core's tail and the buffer | VSS | — | VDD | — |"
        "| ATRIM1, ATRIM0 | digital in | core tail 2.0, 2.5, 3.0 or 3.5 mA for codes 0 to 3 | 0 | 1 | 3 | code |"
        "| B3..B0 | digital in | band, from the map's band_q | 0 | — | 15 | code |"
        "| R7..R0 | digital in | DAC row select, one-hot, from the map | — | — | — | — |"
        "| C7..C0 | digital in | DAC column select, one-hot, from the map | — | — | — | — |"
        "| OUTP, OUTN | analog out | CML output into a CML latch input | 300 | — | — | mV peak differential |"
    } \n
}

proc datasheet::conditions_table {limits} {
    set lines [list "| Corner | Process | VDD (V) | Temperature (C) | Resistors | MIM capacitors | VREF (V) |" \
                   "|---|---|---|---|---|---|---|"]
    foreach corner [dict get $limits corner] {
        set values {}
        foreach key {name process vdd temp res cap} {
            lappend values [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"}]
        }
        set vref [expr {[dict exists $corner params vref] ? [dict get $corner params vref] : ""}]
        if {$vref eq ""} {
            error "datasheet: corner [dict get $corner name] has no vref"
        }
        lappend lines "| [join $values { | }] | $vref |"
    }
    join $lines \n
}

proc datasheet::document {inputs configs tune trim startup noise isf results} {
    variable corners
    variable window_ns
    set main [lindex $configs 0]
    set rows {}
    foreach config $configs {
        lappend rows {*}[rows $config]
    }
    set word [dict get $trim tt default_word]
    set startupFolder [repository_path [file dirname [dict get $startup path]]]

    set text "*Generated by `tcl/datasheet.tcl` (`make datasheet`) from [join $inputs {, }]. Edit the script, not this file.*

# alykvco datasheet

alykvco is a 2.87 GHz LC VCO hard macro on SKY130 for the microwave generator of an NV-centre
magnetometer. A complementary cross-coupled pair drives an off-macro 3 nH coil, a 4-bit MIM bank
selects one of sixteen bands, and two MOS varactors tune within the band from VTUNE. The varactor
bias comes from a 6-bit string DAC whose code follows the band through a small SystemVerilog map,
so KVCO stays close to 100 MHz/V from band to band once the map's offset and slope are trimmed. A
CML buffer drives the output into a latch. Every frequency here is an average over many settled
periods.

## Pins

[pin_table]

The map (clk, rst_n, band, offset and slope in, band_q, row and column out) sits outside the
SPICE macro and drives B3..B0, R7..R0 and C7..C0. The DAC code is offset + round(slope x band / 8),
held between 0 and 63. Digital inputs swing from VSS to VDD.

The DAC's string draws 76 to 96 uA from VREF from slow to fast (`signoff sim review/leaves.toml
dac_reference`, schematic). A reservoir capacitor holds VBIAS while the tank starts, so the DAC is
slow to follow a new code.
From code 0, every code comes within half an LSB at the varactor gates in at most 406 ns at slow
and 315 ns at fast (`signoff sim review/leaves.toml dac_settle`, schematic), so after a reset EN
should rise no sooner than that after the map's first clock edge.

## Operating conditions

[conditions_table [dict get $main limits]]

The testbenches of the whole macro feed IREF from a 100 uA source, VREF from 1.2 V through 200 Ohm
(the output of a small reference buffer) and VTUNE through the loop filter, and load LP and LN with
the coil and OUTP and OUTN with a transistor CML latch input. Their digital inputs are driven
through 1 kOhm. The supply current counts the current into VREF as well as into VDD. The default trim word is offset [lindex [split $word /] 0] and slope [lindex [split $word /] 1].

## Results

Each figure below is the one that sign-off recorded for the row, at the typical, slow and fast
corner. The Netlist column tells what was simulated: \"schematic\" for the schematic leaves,
\"extracted core\" for the extracted core with the DAC and the buffer as schematics,
\"extracted\" for the extracted core alone, \"model\" for the real-number model,
\"model against ...\" for the model compared with the transistors, \"RTL\" for the map in Icarus
and \"routed layout\" for the map after the OpenROAD flow. A dash marks a corner at which the
specification does not state the row, or a figure without a unit. A figure beyond its limit is
marked missed, with the reason that `signoff/pending` gives. Sign-off's own verdict on each row
is in spec/table.md beside each figure table.

[results_table $rows]

[noise_section $noise $isf $results]
## Frequency against VTUNE

These plots show every band at VTUNE 0.3, 0.55 and 0.8 V from `make tune` at each corner, with
the word that each record names. The dashed lines are the range limits, which bands 0 and 15 must
cross after trim.

"
    foreach corner $corners {
        set record [dict get $tune $corner]
        append text "!\[f against Vtune at $corner](plots/f_vtune_$corner.png)\n\n"
        append text "From `make tune` at $corner, [dict get $record vdd] V and [dict get $record temp] C,\
            word [dict get $record word] (`[repository_path [dict get $record path]]`), [dict get $record tag].\n\n"
    }

    append text "## KVCO before and after trim

The trim search measures the centre KVCO of bands 0 and 15, fits the map's offset and slope for
100 MHz/V, and measures bands 0, 5, 10 and 15 again. Dashed lines are the default word and
solid lines the trimmed one. The grey lines are the limits of 40 and 120 MHz/V.

!\[KVCO before and after trim](plots/kvco_trim.png)

From `make trim` at each corner ([TrimSources $trim]).

## Start-up

The enable testbench clocks the default word into the DAC with EN low, raises EN 450 ns later,
once the varactor bias has settled, and seeds the tank with 50 uV. The plot shows the first [format %g $window_ns] ns after EN at slow, band 15.

!\[Start-up at slow](plots/startup_slow.png)

From `signoff sim signoff/alykvco.toml enable --corner slow` (`$startupFolder`), [dict get $startup tag].

## Layout

!\[alykvco_core layout](core_layout.png)

The core (pair, tail, bank and varactors) is drawn by `layout/core.tcl` in Magic and is judged
by `signoff run signoff/alykvco_core.toml`, which checks DRC and LVS and simulates the extracted
core. The DAC and the buffer, which the specification does not ask to be drawn, are simulated as
schematics.
"
    return $text
}

# "`a`, `b` and `c`, extracted core", or each file with its own tag where they differ
proc datasheet::TrimSources {records} {
    variable corners
    set paths [lmap corner $corners {format "`%s`" [repository_path [dict get $records $corner path]]}]
    set tags [lsort -unique [lmap corner $corners {dict get $records $corner tag}]]
    if {[llength $tags] == 1} {
        return "[join [lrange $paths 0 end-1] {, }] and [lindex $paths end], [lindex $tags 0]"
    }
    set items [lmap corner $corners path $paths {format "%s (%s)" $path [dict get $records $corner tag]}]
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# command line

# The generated header's list of inputs, each by its path in the repository
proc datasheet::inputs {options tune trim startup noise isf} {
    variable corners
    set paths [list [dict get $options -values] [dict get $options -core-values] \
                   signoff/alykvco.limits.toml signoff/alykvco_core.limits.toml signoff/pending]
    foreach corner $corners {
        lappend paths [dict get $tune $corner path]
    }
    foreach corner $corners {
        lappend paths [dict get $trim $corner path]
    }
    lappend paths [dict get $startup path]
    foreach corner $corners {
        if {[dict exists $noise $corner figures]} {
            lappend paths [dict get $noise $corner path]
        }
    }
    if {$isf ne ""} {
        lappend paths [dict get $isf path]
    }
    lmap path $paths {format "`%s`" [repository_path $path]}
}

proc datasheet::main {arguments} {
    variable root
    variable corners
    set options [dict create \
        -values build/signoff/alykvco/spec/values.csv \
        -core-values build/signoff/alykvco_core/spec/values.csv \
        -enable build/signoff/rec-enable-slow/spec/enable/slow \
        -results results \
        -out doc/datasheet.md \
        -plots doc/plots \
        -work build/datasheet]
    if {[llength $arguments] % 2} {
        error "usage: tclsh tcl/datasheet.tcl ?[join [lmap key [dict keys $options] {format "%s PATH" $key}] {? ?}]?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "datasheet: unknown option $key, expected one of [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }

    # Paths are relative to the project root, as in signoff.
    cd $root
    set pending [read_pending signoff/pending]
    set configs {}
    foreach {name values} [list alykvco [dict get $options -values] alykvco_core [dict get $options -core-values]] {
        lappend configs [dict create name $name toml signoff/$name.toml \
                             limits [read_limits signoff/$name.limits.toml] \
                             values [read_values $values] folder [file dirname $values] pending $pending]
    }
    set results [dict get $options -results]
    set tune [read_records $results tune]
    set trim [read_records $results trim]
    set startup [read_startup [dict get $options -enable]]
    set noise [read_noise [file dirname [dict get $options -values]]]
    set isf [read_isf $results]

    set text [document [inputs $options $tune $trim $startup $noise $isf] $configs $tune $trim $startup \
                  $noise $isf $results]

    # Limits drawn on the plots
    foreach spec [dict get [lindex $configs 0] limits spec] {
        dict set limit [dict get $spec name] $spec
    }
    set plots [dict get $options -plots]
    set work [dict get $options -work]
    file mkdir $plots $work
    foreach corner $corners {
        plot_tune [dict get $tune $corner] $corner $work [file join $plots f_vtune_$corner.png] \
            [dict get $limit range_low max] [dict get $limit range_high min]
    }
    plot_trim $trim $work [file join $plots kvco_trim.png] \
        [dict get $limit kvco_min min] [dict get $limit kvco_max max]
    plot_startup $startup $work [file join $plots startup_slow.png]

    # The datasheet is written last, so a failed plot leaves no new datasheet behind.
    set out [dict get $options -out]
    WriteFile $out.new $text
    file rename -force $out.new $out
    puts "datasheet: wrote $out and [llength [glob -directory $plots *.png]] plots in $plots"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
