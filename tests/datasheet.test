# Tests of the datasheet's readers and of its results table

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl datasheet.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    alykvco-datasheet-[pid]]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    global cases
    file join $cases $name
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Configuration of the cut-down limits with the figures of VALUES
proc config {values {folder ""}} {
    dict create name alykvco toml signoff/alykvco.toml \
        limits [datasheet::read_limits [case datasheet_limits.toml]] \
        values [datasheet::read_values $values] \
        folder [expr {$folder eq "" ? [file dirname $values] : $folder}] \
        pending [datasheet::read_pending [case datasheet_pending]]
}

proc row {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

# values.csv

test datasheet-1.1 {figure table is read line by line, corner split from the sample} -body {
    set entries [datasheet::read_values [case datasheet_values.csv]]
    list [llength $entries] [lindex $entries 1] [dict get [lindex $entries 3] corner] \
        [dict get [lindex $entries 3] where] [dict get [lindex $entries 5] unit]
} -result {7 {row range_low where slow corner slow value 2.69427 unit GHz netlist layout} tt {tt sample 1} {}}

test datasheet-1.2 {figure table cut short fails} -body {
    datasheet::read_values [case datasheet_values_truncated.csv]
} -returnCodes error -match glob -result {datasheet: */datasheet_values_truncated.csv ends without a newline, so it may be cut short}

test datasheet-1.3 {figure that is not a number fails} -body {
    datasheet::read_values [case datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {datasheet: */datasheet_values_garbled.csv line 3 has "failed" for a figure: *}

test datasheet-1.4 {line with a field missing fails} -body {
    datasheet::read_values [write [file join $scratch short.csv] \
        "row,where,value,unit,netlist\nrange_low,tt,2.7,schematic\n"]
} -returnCodes error -match glob -result {datasheet: */short.csv line 2 does not have five fields: range_low,tt,2.7,schematic}

test datasheet-1.5 {wrong header or an unknown netlist fails} -body {
    list [catch {datasheet::read_values [write [file join $scratch header.csv] "row,value\nrange_low,2.7\n"]} message] \
        [string match {*does not start with the header*} $message] \
        [catch {datasheet::read_values [write [file join $scratch netlist.csv] \
            "row,where,value,unit,netlist\nrange_low,tt,2.7,GHz,drawn\n"]} message] \
        [string match {*has netlist "drawn"*} $message]
} -result {1 1 1 1}

test datasheet-1.6 {missing figure table fails} -body {
    datasheet::read_values [file join $scratch none.csv]
} -returnCodes error -match glob -result {datasheet: figure table */none.csv is missing}

# limits and pending list

test datasheet-2.1 {limits give corners and rows in file order} -body {
    set limits [datasheet::read_limits [case datasheet_limits.toml]]
    set idd [lindex [dict get $limits spec] 3]
    list [lmap corner [dict get $limits corner] {dict get $corner name}] \
        [dict get [lindex $limits 1 1] params vref] \
        [lmap spec [dict get $limits spec] {dict get $spec name}] \
        [dict get $idd corners] [dict get $idd max] [dict get [lindex [dict get $limits spec] 2] stretch] \
        [dict get [lindex [dict get $limits spec] 4] corners]
} -result {{tt slow fast} 1.2 {range_low overlap_78_mismatch kvco_ratio_untrimmed idd main_tt model_error} tt 9 1 tt}

test datasheet-2.2 {limit texts} -body {
    set limits [datasheet::read_limits [case datasheet_limits.toml]]
    lmap spec [dict get $limits spec] {datasheet::format_limit $spec}
} -result {{at most 2.82} {at least 20} {none, printed} {at most 9} {2.77 to 2.97} {at most 0.5}}

test datasheet-2.3 {limits file with a line that is not read fails} -body {
    datasheet::read_limits [write [file join $scratch broken.toml] \
        "\[\[spec\]\]\nname = \"range_low\"\nfigure = \"trim.f_low_ghz\"\nmax 2.82\n"]
} -returnCodes error -match glob -result {datasheet: */broken.toml line 4 is not read: max 2.82}

test datasheet-2.4 {pending keys match a row, with wildcards} -body {
    set pending [datasheet::read_pending [case datasheet_pending]]
    list [datasheet::pending_reason $pending alykvco model_error] \
        [datasheet::pending_reason $pending alykvco map_slack] \
        [datasheet::pending_reason $pending alykvco range_low] \
        [datasheet::pending_reason $pending alykvco_core model_error]
} -result {{the model is not built yet} {the map has not been through its flow} {} {}}

# results rows

test datasheet-3.1 {row missing from the figure table comes out not run, with its reason} -body {
    set model [row [datasheet::rows [config [case datasheet_values.csv]]] model_error]
    list [dict get $model cells] [dict get $model tag] [dict get $model run]
} -result {{tt {not run} slow {not run} fast {not run}} none {Not run: the model is not built yet}}

test datasheet-3.2 {row missing without a pending reason says so} -body {
    set main [row [datasheet::rows [config [case datasheet_values.csv]]] main_tt]
    list [dict get $main cells] [dict get $main run]
} -result {{tt {not run} slow — fast —} {Not run, and signoff/pending gives no reason}}

test datasheet-3.3 {figures at every corner, layout tagged extracted core} -body {
    set range [row [datasheet::rows [config [case datasheet_values.csv]]] range_low]
    list [dict get $range cells] [dict get $range limit] [dict get $range tag] [dict get $range run]
} -result {{tt 2.718 slow 2.694 fast 2.713} {at most 2.82} {schematic and extracted core} {`signoff run signoff/alykvco.toml`, trim bench}}

test datasheet-3.4 {samples give their range at typical, other corners a dash} -body {
    set rows [datasheet::rows [config [case datasheet_values.csv]]]
    list [dict get [row $rows overlap_78_mismatch] cells] [dict get [row $rows idd] cells]
} -result {{tt {42.27 to 42.91 (2 samples)} slow — fast —} {tt 4.883 slow — fast —}}

test datasheet-3.5 {row missing at one corner names that corner} -body {
    set ratio [row [datasheet::rows [config [case datasheet_values.csv]]] kvco_ratio_untrimmed]
    list [dict get $ratio cells] [dict get $ratio unit] [dict get $ratio run]
} -result {{tt 1.038 slow {not run} fast {not run}} — {`signoff run signoff/alykvco.toml`, trim bench, not run at slow and fast, and signoff/pending gives no reason}}

test datasheet-3.6 {bench folders tell an extracted core from a schematic} -body {
    set folder [case datasheet_bench]
    set range [row [datasheet::rows [config [file join $folder values.csv]]] range_low]
    list [dict get $range tag] [datasheet::run_tag [file join $folder trim tt]] \
        [datasheet::run_tag [file join $folder trim slow]] [datasheet::run_tag [file join $folder enable slow]] \
        [datasheet::run_tag [file join $folder enable tt]] [datasheet::run_tag [file join $folder trim fast]]
} -result {{extracted core and schematic} {extracted core} schematic {extracted core} schematic {}}

test datasheet-3.7 {figure of a row that the limits do not name fails} -body {
    datasheet::rows [config [write [file join $scratch stray.csv] \
        "row,where,value,unit,netlist\nrange_lo,tt,2.7,GHz,schematic\n"]]
} -returnCodes error -result {datasheet: figure table of alykvco has row range_lo, which its limits file does not name}

test datasheet-3.8 {figures keep four significant digits} -body {
    lmap value {2.71776 49.22 901.531 -115.4 1.03142 0.0412 0} {datasheet::format_value $value}
} -result {2.718 49.22 901.5 -115.4 1.031 0.04120 0}

test datasheet-3.9 {figure at a corner that is not one of the three fails} -body {
    datasheet::rows [config [write [file join $scratch corner.csv] \
        "row,where,value,unit,netlist\nrange_low,typical,2.7,GHz,schematic\n"]]
} -returnCodes error -match glob -result {datasheet: figure table of alykvco has range_low at typical, which is not one of the corners tt, slow, fast}

# recorded runs

test datasheet-4.1 {tune record gives every band at three Vtune points} -body {
    set record [datasheet::read_tune [case datasheet_tune.txt]]
    list [dict get $record corner] [dict get $record vdd] [dict get $record temp] [dict get $record word] \
        [dict get $record tag] [dict size [dict get $record bands]] \
        [dict get $record bands 0 0.8] [dict get $record bands 15 0.3] [dict get $record bands 7 0.55]
} -result {tt 1.8 27.0 33/3 schematic 16 3087600000.0 2724220000.0 2914750000.0}

test datasheet-4.2 {tune record without its last band fails} -body {
    datasheet::read_tune [case datasheet_tune_truncated.txt]
} -returnCodes error -match glob -result {datasheet: */datasheet_tune_truncated.txt has no line for band 15}

test datasheet-4.3 {trim record gives KVCO before and after trim} -body {
    set record [datasheet::read_trim [case datasheet_trim.txt]]
    list [dict get $record corner] [dict get $record tag] [dict get $record bands 0] \
        [dict get $record bands 15 untrimmed] [dict get $record bands 15 trimmed]
} -result {fast {extracted core} {untrimmed 78.6 trimmed 101.5 untrimmed_code 33 trimmed_code 37} 88.4 103.1}

test datasheet-4.4 {garbled trim record fails} -body {
    datasheet::read_trim [case datasheet_trim_garbled.txt]
} -returnCodes error -match glob -result {datasheet: */datasheet_trim_garbled.txt band 10 has "bad" for a KVCO}

test datasheet-4.5 {record without its first line fails} -body {
    datasheet::read_trim [write [file join $scratch headless.txt] \
        [join [lrange [split [datasheet::Slurp [case datasheet_trim.txt] case] \n] 1 end] \n]]
} -returnCodes error -match glob -result {datasheet: */headless.txt has no line "trim at CORNER*}

test datasheet-4.6 {records must cover every corner} -body {
    set folder [file join $scratch records]
    file mkdir $folder
    file copy -force [case datasheet_tune.txt] [file join $folder tune_tt_27C_1.8V.txt]
    datasheet::read_records $folder tune
} -returnCodes error -match glob -result {datasheet: no tune record at slow in */records}

test datasheet-4.7 {a record from another start beside a corner's record is not read} -body {
    set folder [file join $scratch records_from]
    set text [datasheet::Slurp [case datasheet_trim.txt] case]
    foreach {corner name} {tt tt slow ss fast ff} {
        write [file join $folder trim_${name}_27C_1.8V.txt] [regsub {^trim at fast} $text "trim at $corner"]
    }
    file copy -force [case datasheet_trim_garbled.txt] [file join $folder trim_from_56_m8_ss_-20C_1.71V.txt]
    lsort [lmap path [dict values [datasheet::read_records $folder trim]] {file tail [dict get $path path]}]
} -setup {
    file mkdir [file join $scratch records_from]
} -result {trim_ff_27C_1.8V.txt trim_ss_27C_1.8V.txt trim_tt_27C_1.8V.txt}

test datasheet-4.8 {the default word comes from the trim record, and a record without it fails} -body {
    set text [datasheet::Slurp [case datasheet_trim.txt] case]
    list [dict get [datasheet::read_trim [case datasheet_trim.txt]] default_word] \
        [catch {datasheet::read_trim [write [file join $scratch wordless.txt] \
            [regsub -line {^default word:.*$} $text {}]]} message] $message
} -match glob -result {33/3 1 {datasheet: */wordless.txt has no line "default word: offset N, slope N"}}

# start-up waveform

test datasheet-5.1 {waveform is cut to the window after EN and thinned} -setup {
    set saved $datasheet::plot_points
    set datasheet::plot_points 50
} -body {
    # The case's buffer output is 0.9 V and its tank 1.2 V from 7 ns after EN.
    set startup [datasheet::read_startup [case datasheet_enable]]
    set samples [dict get $startup samples]
    set out [lmap sample $samples {expr {abs([lindex $sample 1])}}]
    set tank [lmap sample $samples {expr {abs([lindex $sample 2])}}]
    set quiet [lmap sample $samples {expr {[lindex $sample 0] < 5.0 ? abs([lindex $sample 2]) : 0}}]
    list [llength $samples] [format %.1f [lindex $samples 0 0]] [format %.1f [lindex $samples end 0]] \
        [expr {[tcl::mathfunc::max {*}$out] > 0.6 && [tcl::mathfunc::max {*}$out] <= 0.9}] \
        [expr {[tcl::mathfunc::max {*}$tank] > 0.9 && [tcl::mathfunc::max {*}$tank] <= 1.2}] \
        [tcl::mathfunc::max {*}$quiet] [dict get $startup t_300mv_ns] [dict get $startup tag]
} -cleanup {
    set datasheet::plot_points $saved
} -result {50 0.0 20.0 1 1 0.0 5.5 {}}

test datasheet-5.5 {resampling is linear between the simulator's points} -body {
    datasheet::Resample {{0 0 0} {1 10 -10} {3 30 -30}} 4
} -result {{0.0 0.0 0.0} {1.0 10.0 -10.0} {2.0 20.0 -20.0} {3.0 30.0 -30.0}}

test datasheet-5.2 {waveform that stops before the window ends fails} -body {
    set folder [file join $scratch short_enable]
    file mkdir $folder
    file copy -force [case datasheet_enable/run.log] $folder
    set lines [split [datasheet::Slurp [case datasheet_enable/startup.txt] case] \n]
    write [file join $folder startup.txt] [join [lrange $lines 0 159] \n]\n
    datasheet::read_startup $folder
} -returnCodes error -match glob -result {datasheet: */startup.txt ends 10.90 ns after EN, short of 20.0 ns}

test datasheet-5.3 {run log without the EN time fails} -body {
    set folder [file join $scratch no_en]
    file mkdir $folder
    file copy -force [case datasheet_enable/startup.txt] $folder
    write [file join $folder run.log] "t_300mv_ns = 5.5\n"
    datasheet::read_startup $folder
} -returnCodes error -match glob -result {datasheet: */run.log has no en_at}

test datasheet-5.4 {missing waveform fails} -body {
    set folder [file join $scratch no_waveform]
    file mkdir $folder
    file copy -force [case datasheet_enable/run.log] $folder
    datasheet::read_startup $folder
} -returnCodes error -match glob -result {datasheet: start-up waveform */startup.txt is missing}

# whole generator

test datasheet-6.1 {missing input stops the generator before it writes anything} -body {
    set out [file join $scratch datasheet.md]
    set plots [file join $scratch plots]
    set status [catch {exec [info nameofexecutable] [file join $root tcl datasheet.tcl] \
        -values [file join $scratch none.csv] -out $out -plots $plots -work [file join $scratch work]} message]
    list $status [string match {*figure table */none.csv is missing*} $message] [file exists $out] [file exists $plots]
} -result {1 1 0 0}

test datasheet-6.2 {unknown option fails} -body {
    datasheet::main {-value x.csv}
} -returnCodes error -match glob -result {datasheet: unknown option -value, *}

# Tags of the logic and model rows

test datasheet-7.1 {the logic's commands are tagged by what they ran, the model rows as model} -body {
    set config [dict create name alykvco folder [file join $root tests cases no_such_run]]
    list [datasheet::EntryTag $config map_flow [dict create netlist configured where tt]] \
        [datasheet::EntryTag $config map_rtl [dict create netlist configured where tt]] \
        [datasheet::EntryTag $config model_mc [dict create netlist schematic where "tt sample 1"]] \
        [datasheet::EntryTag $config model [dict create netlist schematic where tt]]
} -result {{routed layout} RTL model {model against schematic}}

test datasheet-7.2 {a figure beyond its limit is marked missed, in either direction} -body {
    set path [write [file join [temporaryDirectory] missed values.csv] "row,where,value,unit,netlist
range_low,tt,2.83,GHz,schematic
range_low,slow,2.70,GHz,schematic
idd,tt,9.5,mA,schematic
"]
    set rows [datasheet::rows [config $path]]
    list [dict get [row $rows range_low] cells tt] [dict get [row $rows range_low] cells slow] \
        [dict get [row $rows idd] cells tt] [string match "*missed at tt*" [dict get [row $rows idd] run]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] missed]
} -result {{2.830, missed} 2.700 {9.500, missed} 1}

# Phase noise beside the Leeson row

test datasheet-8.1 {noise bench figures at each corner, a corner without its log has none} -body {
    set noise [datasheet::read_noise [case datasheet_bench]]
    list [dict get $noise tt figures pn_tail_lf_1mhz_dbc] [dict get $noise tt figures pushing_khz_ua] \
        [dict get $noise tt tag] [dict get $noise slow figures pn_1mhz_dbc] [dict get $noise slow tag] \
        [dict exists $noise fast figures] [string match */noise/fast/command.log [dict get $noise fast path]]
} -result {-111.63 -116.97 {extracted core} -117.21 schematic 0 1}

test datasheet-8.2 {a noise log without a figure of the estimate fails} -body {
    set folder [file join $scratch old_noise]
    write [file join $folder noise tt command.log] "pn_1mhz_dbc = -115.68\nnoise_factor = 9.791\n"
    datasheet::read_noise $folder
} -returnCodes error -match glob -result {datasheet: */old_noise/noise/tt/command.log has no pushing_khz_ua}

test datasheet-8.3 {a garbled figure in a noise log fails} -body {
    set folder [file join $scratch garbled_noise]
    write [file join $folder noise slow command.log] [string map {"pn_bias_1mhz_dbc = -118.92" "pn_bias_1mhz_dbc = nan"} \
        [datasheet::Slurp [case datasheet_bench/noise/tt/command.log] case]]
    datasheet::read_noise $folder
} -returnCodes error -match glob -result {datasheet: */garbled_noise/noise/slow/command.log has "nan" for pn_bias_1mhz_dbc}

# A record of the impulse sensitivity function: FIRST names the file, TOTAL its estimate
proc isf_record {folder name total {mode isf} {corner tt}} {
    write [file join $folder $name] "phasenoise: band 8, code 36 (word 33/3), Vtune 0.55 V, $corner, 1.8 V, 27.0 C, extracted, mode $mode
isf:   total    $total dBc/Hz
pn_white_1mhz_dbc = -110.20 (estimate by the impulse sensitivity function, on the extracted core)
pn_isf_1mhz_dbc = $total (estimate by the impulse sensitivity function, on the extracted core)
"
}

test datasheet-8.4 {the newest record of the impulse sensitivity function at typical, in either order} -body {
    set folder [file join $scratch isf_records]
    set older [isf_record $folder phase_noise_tt_27C_1.8V.txt -108.50]
    set newer [isf_record $folder phase_noise_tt_27C_1.71V.txt -109.25]
    isf_record $folder phase_noise_unfiltered_tail_tt_27C_1.8V.txt -88.23
    file mtime $older 1000000000
    file mtime $newer 1000000100
    set first [datasheet::read_isf $folder]
    file mtime $older 1000000200
    set second [datasheet::read_isf $folder]
    list [file tail [dict get $first path]] [dict get $first figures pn_isf_1mhz_dbc] [dict get $first tag] \
        [file tail [dict get $second path]] [dict get $second figures pn_isf_1mhz_dbc]
} -result {phase_noise_tt_27C_1.71V.txt -109.25 {extracted core} phase_noise_tt_27C_1.8V.txt -108.50}

test datasheet-8.5 {no record gives none, a record of another mode or without its estimate fails} -body {
    set none [file join $scratch no_isf]
    file mkdir $none
    set pushing [file join $scratch isf_pushing]
    isf_record $pushing phase_noise_tt_27C_1.8V.txt -108.50 pushing
    set cut [file join $scratch isf_cut]
    write [file join $cut phase_noise_tt_27C_1.8V.txt] [join [lrange [split [datasheet::Slurp \
        [isf_record [file join $scratch isf_whole] phase_noise_tt_27C_1.8V.txt -108.50] case] \n] 0 2] \n]
    list [datasheet::read_isf $none] \
        [catch {datasheet::read_isf $pushing} message] [string match {*is a pushing run at tt, not*} $message] \
        [catch {datasheet::read_isf $cut} message] [string match {*has no pn_isf_1mhz_dbc} $message]
} -result {{} 1 1 1 1}

# Paths in the generated text

test datasheet-9.1 {inputs are named by their paths in the repository or in another checkout} -body {
    set checkout [file join $scratch clone]
    write [file join $checkout signoff alykvco.toml] "\[library\]\n"
    set values [write [file join $checkout build signoff alykvco spec values.csv] "row,where,value,unit,netlist\n"]
    list [datasheet::repository_path $values] \
        [datasheet::repository_path [file join $root results tune_tt_27C_1.8V.txt]] \
        [datasheet::repository_path build/signoff/alykvco/spec/values.csv] \
        [datasheet::repository_path [file join $checkout build .. results x.txt]]
} -result {build/signoff/alykvco/spec/values.csv results/tune_tt_27C_1.8V.txt build/signoff/alykvco/spec/values.csv results/x.txt}

test datasheet-9.2 {an input outside every checkout of the project fails} -body {
    datasheet::repository_path [write [file join $scratch loose values.csv] "row,where,value,unit,netlist\n"]
} -returnCodes error -match glob -result {datasheet: */loose/values.csv lies outside every checkout of the project, so it has no path in the repository}

# The whole text from the cases, with the figure table in a checkout elsewhere
proc case_document {isf} {
    global scratch
    set checkout [file join $scratch elsewhere]
    write [file join $checkout signoff alykvco.toml] "\[library\]\n"
    set spec [file join $checkout build signoff alykvco spec]
    file delete -force $spec
    file mkdir [file dirname $spec]
    file copy [case datasheet_bench] $spec
    set values [file join $spec values.csv]
    set config [config $values]
    set tune [datasheet::read_tune [case datasheet_tune.txt]]
    set trim [datasheet::read_trim [case datasheet_trim.txt]]
    set tunes [dict create tt $tune slow $tune fast $tune]
    set trims [dict create tt $trim slow $trim fast $trim]
    set startup [datasheet::read_startup [case datasheet_enable]]
    set noise [datasheet::read_noise $spec]
    set options [dict create -values $values -core-values $values]
    datasheet::document [datasheet::inputs $options $tunes $trims $startup $noise $isf] [list $config] \
        $tunes $trims $startup $noise $isf [file join $checkout results]
}

test datasheet-9.3 {the header names every input by its path in the repository} -body {
    set text [case_document ""]
    set header [lindex [split $text \n] 0]
    list [string match "*from `build/signoff/alykvco/spec/values.csv`, *" $header] \
        [string match "*`tests/cases/datasheet_tune.txt`*" $header] \
        [string match "*`build/signoff/alykvco/spec/noise/tt/command.log`, `build/signoff/alykvco/spec/noise/slow/command.log`*" $header] \
        [string match */noise/fast/* $header] [string first $scratch $text] [string first $root $text]
} -result {1 1 1 0 -1 -1}

test datasheet-9.4 {the noise bench's figures sit in a table beside the Leeson row, named as estimates} -body {
    set text [case_document ""]
    set lines [split $text \n]
    set table [lsearch -all -inline -glob $lines "| pn_*"]
    list [lsearch -inline -glob $lines "| pushing_khz_ua *"] [lindex $table 0] [lindex $table end] \
        [string match "*The noise bench's log was not found at fast (`build/signoff/alykvco/spec/noise/fast/command.log`)*" $text] \
        [string match "*No record of the estimate by the impulse sensitivity function at typical (`results/phase_noise_tt_*.txt`,*" $text]
} -result {{| pushing_khz_ua | pushing of a +/-20 uA tail-current step, the input of the three terms | -117.0 | -121.4 | no log | kHz/uA |} {| pn_1mhz_dbc | Leeson estimate, the phase_noise row | -115.7 | -117.2 | no log | dBc/Hz |} {| pn_tail_lf_1mhz_dbc | Gamma_dc estimate, the sum of the three terms | -111.6 | -111.5 | no log | dBc/Hz |} 1 1}

test datasheet-9.5 {a record of the impulse sensitivity function is named with its estimate} -body {
    set folder [file join $scratch elsewhere results]
    set isf [datasheet::read_isf [file dirname [isf_record $folder phase_noise_tt_27C_1.8V.txt -108.50]]]
    set text [case_document $isf]
    list [string match "*`results/phase_noise_tt_27C_1.8V.txt`. Edit the script*" [lindex [split $text \n] 0]] \
        [string match "*(1.8 V, 27.0 C, extracted core) is -108.5 dBc/Hz at 1 MHz, of which the white sources give -110.2 dBc/Hz*" \
             [string map {\n " "} $text]] \
        [string match "*newest record of which is `results/phase_noise_tt_27C_1.8V.txt`*" $text]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
