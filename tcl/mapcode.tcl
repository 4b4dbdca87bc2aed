# Band-to-code table from the map RTL in Icarus

package require Tcl 8.6
package provide mapcode 1.0

namespace eval mapcode {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bands 16
}

proc mapcode::CheckRange {name value low high} {
    if {![regexp {^-?[0-9]+$} $value] || [scan $value %d number] != 1
            || $number < $low || $number > $high} {
        error "mapcode: $name '$value' is not an integer from $low to $high"
    }
    return $number
}

# Every line of the run must be a band line, and every band must come back once. Each band
# gives its code and the DAC's row and column selects, which must be one-hot and agree with the
# code.
proc mapcode::lines {offset slope rundir {root ""}} {
    variable bands
    if {$root eq ""} {
        set root $::mapcode::root
    }
    set offset [CheckRange offset $offset 0 63]
    set slope [CheckRange slope $slope -32 31]

    # compile
    file mkdir $rundir
    set design [file join $rundir map_code.vvp]
    file delete -force $design
    set sources [list [file join $root rtl alykvco_map.sv] [file join $root tb map_code.sv]]
    if {[catch {exec iverilog -g2012 -o $design -s map_code {*}$sources 2>@1} message]} {
        error "mapcode: iverilog failed: $message"
    }
    if {![file isfile $design]} {
        error "mapcode: iverilog wrote no $design"
    }

    # run
    if {[catch {exec vvp -n $design +offset=$offset +slope=$slope 2>@1} output]} {
        error "mapcode: vvp failed: $output"
    }

    # parse
    set table [dict create]
    foreach line [split $output \n] {
        if {![regexp {^band ([0-9]+) band_q ([0-9xXzZ]+) code ([0-9xXzZ]+) row ([01xXzZ]{8}) column ([01xXzZ]{8})$} \
                  $line -> band registered code row column]} {
            error "mapcode: unparsed line '$line'"
        }
        if {![string is digit $registered] || ![string is digit $code]
                || ![regexp {^[01]+$} $row$column]} {
            error "mapcode: band $band gives x or z (band_q $registered, code $code, row $row, column $column)"
        }
        scan $band %d band
        scan $registered %d registered
        scan $code %d code
        if {$band >= $bands || [dict exists $table $band]} {
            error "mapcode: unexpected or repeated band $band"
        }
        if {$registered != $band} {
            error "mapcode: band $band registered as $registered"
        }
        if {$code > 63} {
            error "mapcode: band $band gives code $code, beyond 6 bits"
        }
        set rowIndex [OneHot $row]
        set columnIndex [OneHot $column]
        if {$rowIndex < 0 || $columnIndex < 0 || 8 * $rowIndex + $columnIndex != $code} {
            error "mapcode: band $band gives code $code with row $row and column $column"
        }
        dict set table $band [list $code $rowIndex $columnIndex]
    }
    if {[dict size $table] != $bands} {
        error "mapcode: [dict size $table] of $bands bands came back"
    }
    return $table
}

# Band to code
proc mapcode::table {offset slope rundir {root ""}} {
    set table [dict create]
    dict for {band line} [lines $offset $slope $rundir $root] {
        dict set table $band [lindex $line 0]
    }
    return $table
}

# Index of the one set bit of a select written MSB first, or -1
proc mapcode::OneHot {bits} {
    if {[regexp -all 1 $bits] != 1} {
        return -1
    }
    expr {[string length $bits] - 1 - [string first 1 $bits]}
}

proc mapcode::code {band offset slope rundir {root ""}} {
    variable bands
    set band [CheckRange band $band 0 [expr {$bands - 1}]]
    return [dict get [table $offset $slope $rundir $root] $band]
}
