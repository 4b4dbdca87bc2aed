# Trim of the band-to-bias word on the real-number model, with block runs added as the search needs
# them (needs freqrun.tcl, modelblocks.tcl and trimfit.tcl)

namespace eval modeltrim {
    # one sample's model: settings, block-run parameters and their file
    variable settings {}
    variable parameters {}
    variable parameterFile {}
    variable workers 1

    # centre KVCO of bands 0 and 15 by word, as {0 {code kvco} 15 {code kvco}}
    variable measured [dict create]

    # Vtune points of the centre KVCO, as the trim bench defines it
    variable kvco_vtunes {0.45 0.65}
}

proc modeltrim::start {runSettings blockParameters workerCount} {
    variable settings
    variable parameters
    variable parameterFile
    variable workers
    variable measured
    set settings $runSettings
    set parameters $blockParameters
    set workers $workerCount
    set measured [dict create]
    set parameterFile [modelblocks::write_parameters \
        [file join [dict get $settings dir] model_parameters.txt] $parameters]
}

# Vgs points, on multiples of the step, that a table must gain to cover the needed range and
# stay contiguous with the points it has
proc modeltrim::grid_extension {existing low high step} {
    if {[llength $existing] == 0} {
        error "modeltrim: the varactor table is empty"
    }
    if {!($low <= $high)} {
        error "modeltrim: no Vgs range from $low to $high V"
    }
    set sorted [lsort -real $existing]
    set first [expr {min(round([lindex $sorted 0] / $step), int(floor($low / $step + 1e-9)))}]
    set last [expr {max(round([lindex $sorted end] / $step), int(ceil($high / $step - 1e-9)))}]
    set have [dict create]
    foreach vgs $sorted {
        dict set have [expr {round($vgs / $step)}] 1
    }
    set added {}
    for {set index $first} {$index <= $last} {incr index} {
        if {![dict exists $have $index]} {
            lappend added [format %.4f [expr {$index * $step}]]
        }
    }
    return $added
}

# Vgs range that VBIAS values need over a span of Vtune, with the table's margin each side
proc modeltrim::vgs_range {vbiasValues vtuneLow vtuneHigh} {
    if {[llength $vbiasValues] == 0} {
        error "modeltrim: no VBIAS values"
    }
    set margin $modelblocks::vgs_margin
    list [expr {[tcl::mathfunc::min {*}$vbiasValues] - $vtuneHigh - $margin}] \
        [expr {[tcl::mathfunc::max {*}$vbiasValues] - $vtuneLow + $margin}]
}

# Varactor runs, at every amplitude of the table, for the Vgs that the codes need over a span
# of Vtune. The parameter file is written again when the table grows.
proc modeltrim::cover {codes vtuneLow vtuneHigh} {
    variable settings
    variable parameters
    variable parameterFile
    variable workers
    set dac [dict get $parameters dac]
    set vbiasValues [lmap code $codes {dict get $dac $code}]
    lassign [vgs_range $vbiasValues $vtuneLow $vtuneHigh] low high
    set table [dict get $parameters varactor]
    set levels [lsort -real -unique [lmap entry $table {lindex $entry 0}]]
    set points [lsort -real -unique [lmap entry $table {lindex $entry 1}]]
    set added [grid_extension $points $low $high $modelblocks::vgs_step]
    if {[llength $added] == 0} {
        return {}
    }

    set reference $modelblocks::reference_vtune
    set decks {}
    foreach level $levels {
        foreach vgs $added {
            set name varactor_${level}_[string map {- m} $vgs]
            lappend decks model_$name [modelblocks::drive_deck $settings [dict create name $name band 0 \
                vbias [format %.4f [expr {$reference + $vgs}]] vtune $reference amplitude $level]]
        }
    }
    set logs [modelblocks::run [dict get $settings dir] $decks $workers]
    foreach level $levels {
        foreach vgs $added {
            set name varactor_${level}_[string map {- m} $vgs]
            lassign [modelblocks::driven [dict get $logs model_$name] drive] capacitance
            lappend table [list $level $vgs $capacitance]
        }
    }

    # the model reads each amplitude's table in rising Vgs
    dict set parameters varactor [lsort -real -index 0 [lsort -real -index 1 $table]]
    modelblocks::write_parameters $parameterFile $parameters
    return $added
}

# Centre KVCO of each band from model points at the KVCO's two Vtune points
proc modeltrim::kvco {points results} {
    set runs {}
    foreach {band vtune} $points result $results {
        lappend runs [dict create band $band vtune $vtune f_hz [dict get $result f_hz]]
    }
    trimfit::kvco $runs
}

# The search's measurement: code and centre KVCO of bands 0 and 15 on the model at a word
proc modeltrim::end_bands {offset slope} {
    variable settings
    variable parameterFile
    variable measured
    variable kvco_vtunes
    set word [list $offset $slope]
    if {![dict exists $measured $word]} {
        set codes [freqrun::codes $settings $offset $slope]
        set added [cover [list [dict get $codes 0] [dict get $codes 15]] {*}$kvco_vtunes]
        if {[llength $added]} {
            puts "varactor table extended at Vgs $added V for word $offset/$slope"
        }
        set points {}
        foreach band {0 15} {
            foreach vtune $kvco_vtunes {
                lappend points $band $vtune
            }
        }
        set directory [file join [dict get $settings dir] model_icarus]
        set results [modelblocks::model_points $directory $parameterFile $offset $slope $points]
        set kvco [kvco $points $results]
        foreach band {0 15} {
            dict set measured $word $band [list [dict get $codes $band] [dict get $kvco $band]]
        }
    }
    set result [dict get $measured $word]
    puts [format "word %2d/%-3d band 0: code %2d, %6.1f MHz/V  band 15: code %2d, %6.1f MHz/V" $offset $slope \
              {*}[dict get $result 0] {*}[dict get $result 15]]
    flush stdout
    return $result
}

# Trim on the model from a starting word. Fails when no word gave both end bands a positive KVCO.
proc modeltrim::search {offset slope} {
    set result [trimfit::search modeltrim::end_bands $offset $slope $trimfit::target \
                    -tolerance $trimfit::tolerance -rounds $trimfit::rounds -probe $trimfit::probe]
    if {[dict get $result worst] == Inf} {
        error "modeltrim: no word gave bands 0 and 15 a positive centre KVCO on the model\
            ([dict get $result reason])"
    }
    return $result
}

# Both ends of Vtune at every band of a word, on the model, after the block runs cover its codes
proc modeltrim::band_ends {offset slope} {
    variable settings
    variable parameterFile
    set codes [freqrun::codes $settings $offset $slope]
    set added [cover [dict values $codes] $modelblocks::vtune_low $modelblocks::vtune_high]
    if {[llength $added]} {
        puts "varactor table extended at Vgs $added V for word $offset/$slope"
    }
    set points {}
    for {set band 0} {$band < 16} {incr band} {
        lappend points $band $modelblocks::vtune_low $band $modelblocks::vtune_high
    }
    set directory [file join [dict get $settings dir] model_icarus]
    modelblocks::band_ends [modelblocks::model_points $directory $parameterFile $offset $slope $points]
}
