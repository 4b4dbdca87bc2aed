# mapcode: band-to-code table from the map RTL

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl mapcode.tcl]

set work [file join $root build tests mapcode]
file delete -force $work
file mkdir $work

# Copy of the sources with one edit, so a broken design can be fed to the proc.
# The edit must match exactly once, so a drifted source fails the test instead of passing it.
proc brokenCopy {name file pattern replacement} {
    global root work
    set copy [file join $work $name]
    file mkdir [file join $copy rtl] [file join $copy tb]
    file copy -force [file join $root rtl alykvco_map.sv] [file join $copy rtl]
    file copy -force [file join $root tb map_code.sv] [file join $copy tb]
    set channel [open [file join $copy $file]]
    set text [read $channel]
    close $channel
    if {[regsub -- $pattern $text $replacement text] != 1} {
        error "brokenCopy: '$pattern' not found once in $file"
    }
    set channel [open [file join $copy $file] w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}

# known answers
test mapcode-1.1 {offset 20, slope 9/8 per band} -body {
    set table [mapcode::table 20 9 [file join $work known]]
    list [dict get $table 0] [dict get $table 8] [dict get $table 15]
} -result {20 29 37}

test mapcode-1.2 {whole table for offset 20, slope 9} -body {
    mapcode::table 20 9 [file join $work known]
} -result {0 20 1 21 2 22 3 23 4 25 5 26 6 27 7 28 8 29 9 30 10 31 11 32 12 34 13 35 14 36 15 37}

test mapcode-1.3 {one band} -body {
    mapcode::code 8 20 9 [file join $work known]
} -result 29

test mapcode-1.4 {halves round up, also below zero} -body {
    set table [mapcode::table 32 -4 [file join $work known]]
    list [dict get $table 1] [dict get $table 3] [dict get $table 15] \
        [mapcode::code 1 32 4 [file join $work known]]
} -result {32 31 25 33}

test mapcode-1.5 {row and column select the code's tap} -body {
    set lines [mapcode::lines 20 9 [file join $work known]]
    list [dict get $lines 0] [dict get $lines 8] [dict get $lines 15]
} -result {{20 2 4} {29 3 5} {37 4 5}}

# saturation
test mapcode-2.1 {saturates at 63} -body {
    set table [mapcode::table 60 31 [file join $work saturation]]
    list [dict get $table 0] [dict get $table 1] [dict get $table 15]
} -result {60 63 63}

test mapcode-2.2 {saturates at 0 with a negative slope} -body {
    set table [mapcode::table 10 -32 [file join $work saturation]]
    list [dict get $table 1] [dict get $table 2] [dict get $table 3] [dict get $table 15]
} -result {6 2 0 0}

test mapcode-2.3 {extremes of the trim word} -body {
    list [mapcode::code 15 63 31 [file join $work saturation]] \
        [mapcode::code 15 0 -32 [file join $work saturation]] \
        [mapcode::code 15 63 -32 [file join $work saturation]]
} -result {63 0 3}

# arguments
test mapcode-3.1 {offset beyond 6 bits} -body {
    mapcode::table 64 0 [file join $work arguments]
} -returnCodes error -match glob -result {*offset '64'*}

test mapcode-3.2 {slope beyond -32 to 31} -body {
    mapcode::table 20 32 [file join $work arguments]
} -returnCodes error -match glob -result {*slope '32'*}

test mapcode-3.3 {band beyond 15} -body {
    mapcode::code 16 20 9 [file join $work arguments]
} -returnCodes error -match glob -result {*band '16'*}

# failures
test mapcode-4.1 {garbled output} -body {
    set copy [brokenCopy garbled tb/map_code.sv {band_q %0d code} {band_q %0d kode}]
    mapcode::table 20 9 [file join $copy run] $copy
} -returnCodes error -match glob -result {*unparsed line 'band 0 band_q 0 kode 20 row *'*}

test mapcode-4.2 {code is x} -body {
    set copy [brokenCopy unknown rtl/alykvco_map.sv {code   <= code_next;} {code   <= 'x;}]
    mapcode::table 20 9 [file join $copy run] $copy
} -returnCodes error -match glob -result {*band 0 gives x or z*}

test mapcode-4.8 {a row select with two bits set} -body {
    set copy [brokenCopy tworows rtl/alykvco_map.sv {row    <= 8'b0000_0001 <<} {row    <= 8'b0000_0011 <<}]
    mapcode::table 20 9 [file join $copy run] $copy
} -returnCodes error -match glob -result {*band 0 gives code 20 with row 00001100 and column 00010000*}

test mapcode-4.9 {a column select that disagrees with the code} -body {
    set copy [brokenCopy column rtl/alykvco_map.sv {code_next\[2:0\];} {code_next[5:3];}]
    mapcode::table 20 9 [file join $copy run] $copy
} -returnCodes error -match glob -result {*band 0 gives code 20 with row 00000100 and column 00000100*}

test mapcode-4.3 {too few bands} -body {
    set copy [brokenCopy short tb/map_code.sv {Bands = 16;} {Bands = 12;}]
    mapcode::table 20 9 [file join $copy run] $copy
} -returnCodes error -match glob -result {*12 of 16 bands*}

test mapcode-4.4 {source does not compile} -body {
    set copy [brokenCopy syntax rtl/alykvco_map.sv {endmodule} {}]
    mapcode::table 20 9 [file join $copy run] $copy
} -returnCodes error -match glob -result {*iverilog failed*}

test mapcode-4.5 {simulation stops with an error} -body {
    set copy [brokenCopy fatal tb/map_code.sv {#10 rst_n = 1'b1;} {$fatal(1, "stopped");}]
    mapcode::table 20 9 [file join $copy run] $copy
} -returnCodes error -match glob -result {*vvp failed*stopped*}

test mapcode-4.6 {iverilog missing} -setup {
    set path $env(PATH)
    set env(PATH) [file join $work empty]
    file mkdir $env(PATH)
} -body {
    mapcode::table 20 9 [file join $work missing]
} -cleanup {
    set env(PATH) $path
} -returnCodes error -match glob -result {*iverilog failed*}

test mapcode-4.7 {vvp missing} -setup {
    set path $env(PATH)
    set tools [file join $work tools]
    file mkdir $tools
    file delete [file join $tools iverilog]
    file link -symbolic [file join $tools iverilog] [auto_execok iverilog]
    set env(PATH) $tools
} -body {
    mapcode::table 20 9 [file join $work missing]
} -cleanup {
    set env(PATH) $path
} -returnCodes error -match glob -result {*vvp failed*}

cleanupTests
