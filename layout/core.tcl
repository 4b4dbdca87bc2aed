# Magic drawing of alykvco_core, run in batch from the project root

set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]

# Magic loads a cell from disk when its .mag exists, so old cells are removed first.
file delete -force $build/mag
file mkdir $build/mag $build/gds
cd $build/mag
snap internal
drc off

# Geometry is written in microns and painted on the 5 nm internal grid.
proc u {value} { expr {int(round($value * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc ceil2 {value} { expr {ceil($value * 100.0 - 1e-6) / 100.0} }

# Contacts
proc cut {type x y w h} {
    rect $type [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc pad {layer x y w h} { cut $layer $x $y $w $h }

proc via1 {x y} {
    cut via1 $x $y 0.26 0.26
    pad m1 $x $y 0.38 0.38
    pad m2 $x $y 0.38 0.38
}

proc via2 {x y} {
    cut via2 $x $y 0.28 0.28
    pad m2 $x $y 0.40 0.40
    pad m3 $x $y 0.40 0.40
}

proc via3 {x y} {
    cut via3 $x $y 0.32 0.32
    pad m3 $x $y 0.5 0.5
    pad m4 $x $y 0.44 0.44
}

proc via4 {x y {size 1.18}} {
    cut via4 $x $y $size $size
    pad m4 $x $y [expr {$size + 0.12}] [expr {$size + 0.12}]
    pad m5 $x $y [expr {max($size + 0.24, 1.6)}] [expr {max($size + 0.24, 1.6)}]
}

# An m4 tab that carries a MIM plate clear of its capm, since via4 may not land on the
# MIM contact.
proc tab {x y1 y2} { rect m4 [expr {$x - 0.65}] $y1 [expr {$x + 0.65}] $y2 }

# Stack from m2 up to a top layer
proc stack {x y top} {
    via2 $x $y
    if {$top eq "m3"} { pad m3 $x $y 0.5 0.5 }
    if {$top in {m4 m5}} { via3 $x $y }
    if {$top eq "m5"} { via4 $x $y }
}

proc portlabel {name layer x y w h index} {
    pad $layer $x $y $w $h
    box values [u $x] [u $y] [u $x] [u $y]
    label $name FreeSans [u 0.5] 0 0 0 c $layer
    port make $index
}

# Device cells

# Each kit device size is drawn once by the kit's generator and placed as a subcell.
proc device_cell {device params {wires {}}} {
    set name [string map {. p} "[string map {sky130_fd_pr__ {}} $device]_[join $params _]"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        # A placed instance stays selected, and then names itself as the edit cell.
        select clear
        set here [cellname list self]
        load $name -silent
        box values 0 0 0 0
        sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
        foreach wire $wires { rect {*}$wire }
        property FIXED_BBOX {}
        save $name
        load $here -silent
    }
    return $name
}

proc place {cell x y {orient ""}} {
    box values [u $x] [u $y] [u $x] [u $y]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orient child 0 0 parent [u $x] [u $y]
    }
}

# MOS geometry of the kit generator: strip pitch, gate pad height and width.
proc mos_geometry {device w l nf} {
    set min_length [expr {$nf == 1 ? $l : max($l, 0.185)}]
    set pitch [ceil2 [expr {$min_length + 0.29}]]
    set pfet [string match *pfet* $device]
    dict create pitch $pitch \
        gap [expr {$pfet ? 0.205 : 0.16}] \
        padw [expr {max(0.29, $l - 0.04)}] \
        alternate [expr {$nf > 1 && $l < 0.26}] \
        half [expr {$w / 2.0}]
}

# A transistor at (cx, cy) with its gate straps and its source and drain bands. Even
# strips are the source, odd strips the drain. Returns pins for the channel above and
# the device's height.
proc mos {device w l nf cx cy drain gate source} {
    set geometry [mos_geometry $device $w $l $nf]
    dict with geometry {}

    # Gate straps are drawn inside the device cell, so that the cell meets the m1
    # minimum area on its own. Short fingers have alternate contacts top and bottom,
    # which a bar on the left joins.
    set first [expr {-$nf / 2.0 * $pitch}]
    set gates {}
    for {set j 0} {$j < $nf} {incr j} { lappend gates [expr {($j - ($nf - 1) / 2.0) * $pitch}] }
    set top0 [expr {$half + $gap}]
    set top1 [expr {$top0 + 0.23}]
    set bottom1 [expr {-$half - $gap}]
    set bottom0 [expr {$bottom1 - 0.23}]
    if {$alternate} {
        set odd {}
        set even {}
        foreach x $gates j [lsearch -all $gates *] { if {$j % 2} { lappend odd $x } else { lappend even $x } }
        set bar0 [expr {$first - 0.515}]
        set bar1 [expr {$first - 0.285}]
        set wires [list \
            [list m1 $bar0 $top0 [expr {[lindex $odd end] + $padw / 2.0}] $top1] \
            [list m1 $bar0 $bottom0 [expr {[lindex $even end] + $padw / 2.0}] $bottom1] \
            [list m1 $bar0 $bottom0 $bar1 $top1]]
        set gate_x [expr {$cx + [lindex $odd [expr {[llength $odd] / 2}]]}]
    } else {
        set reach [expr {max($padw / 2.0, 0.2)}]
        set x0 [expr {[lindex $gates 0] - $reach}]
        set x1 [expr {[lindex $gates end] + $reach}]
        set wires [list [list m1 $x0 $top0 $x1 $top1] [list m1 $x0 $bottom0 $x1 $bottom1]]
        set gate_x [expr {$cx + [lindex $gates [expr {$nf / 2}]]}]
    }
    place [device_cell $device [list w $w l $l nf $nf guard 0] $wires] $cx $cy
    set top1 [expr {$cy + $top1}]

    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$cx + ($i - $nf / 2.0) * $pitch}] }
    set first [lindex $strips 0]
    set last [lindex $strips end]

    # source and drain bands
    if {$nf == 1} {
        set source_x [expr {$first - 0.5}]
        set drain_x [expr {$last + 0.5}]
        foreach x [list $first $last] {
            cut via1 $x $cy 0.26 0.26
            rect m1 [expr {$x - 0.13}] [expr {$cy - 0.19}] [expr {$x + 0.13}] [expr {$cy + 0.19}]
        }
        rect m2 [expr {$source_x - 0.2}] [expr {$cy - 0.2}] [expr {$first + 0.13}] [expr {$cy + 0.2}]
        rect m2 [expr {$last - 0.13}] [expr {$cy - 0.2}] [expr {$drain_x + 0.2}] [expr {$cy + 0.2}]
        set source_y $cy
        set drain_y $cy
    } else {
        set band [expr {min(1.0, ($w - 0.6) / 2.0)}]
        set source_y [expr {$cy - 0.15 - $band / 2.0}]
        set drain_y [expr {$cy + 0.15 + $band / 2.0}]
        set source_x [expr {$first - 0.6}]
        set drain_x [expr {[lindex $strips [expr {$nf % 2 ? $nf : $nf - 1}]] + $pitch}]
        foreach x $strips i [lsearch -all $strips *] {
            set y [expr {$i % 2 ? $drain_y : $source_y}]
            cut via1 $x $y 0.26 [expr {$band - 0.12}]
            rect m1 [expr {$x - 0.13}] [expr {$y - $band / 2.0}] [expr {$x + 0.13}] [expr {$y + $band / 2.0}]
        }
        rect m2 [expr {$source_x - 0.2}] [expr {$source_y - $band / 2.0}] [expr {$last + 0.19}] [expr {$source_y + $band / 2.0}]
        rect m2 [expr {[lindex $strips 1] - 0.19}] [expr {$drain_y - $band / 2.0}] [expr {$drain_x + 0.2}] [expr {$drain_y + $band / 2.0}]
    }
    via2 $source_x $source_y
    via2 $drain_x $drain_y

    set pins [list [list $gate m1 $gate_x $top1] [list $source m3 $source_x $source_y] [list $drain m3 $drain_x $drain_y]]
    dict create pins $pins top [expr {$cy + $half + $gap + 0.28}] bottom [expr {$cy - $half - $gap - 0.28}]
}

# Left and right reach of a transistor from its centre, as drawn by mos
proc mos_reach {device w l nf} {
    set geometry [mos_geometry $device $w $l $nf]
    set pitch [dict get $geometry pitch]
    set padw [dict get $geometry padw]
    set last [expr {$nf / 2.0 * $pitch}]
    if {$nf == 1} { return [list [expr {-$last - 0.7}] [expr {$last + 0.7}]] }
    set drain_x [expr {$nf % 2 ? $last + $pitch : $last}]
    set gate [expr {$last - $pitch / 2.0 + $padw / 2.0}]
    list [expr {-$last - 0.8}] [expr {max($drain_x + 0.2, $last + 0.145, $gate)}]
}

# Devices left to right from x0, each entry {device w l nf drain gate source}
proc mos_row {x0 cy devices {gap 0.5}} {
    set pins {}
    set x $x0
    set top -1e9
    set bottom 1e9
    foreach entry $devices {
        lassign $entry device w l nf drain gate source
        lassign [mos_reach $device $w $l $nf] reach_left reach_right
        set cx [expr {$x - $reach_left}]
        set drawn [mos $device $w $l $nf $cx $cy $drain $gate $source]
        lappend pins {*}[dict get $drawn pins]
        set top [expr {max($top, [dict get $drawn top])}]
        set bottom [expr {min($bottom, [dict get $drawn bottom])}]
        set x [expr {$cx + $reach_right + $gap}]
    }
    dict create pins $pins left $x0 right [expr {$x - $gap}] top $top bottom $bottom
}

# Tap rings. A tie is an m1 pin on the ring's top side for the channel above.
proc tie {x y} {
    cut mcon $x $y 0.17 0.17
    pad m1 $x $y 0.29 0.35
}

proc ring {generator x1 y1 x2 y2 net} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    $generator
    set x [expr {$x1 + 0.8}]
    tie $x $y2
    list [list $net m1 $x [expr {$y2 + 0.17}]]
}

proc ptap_ring {x1 y1 x2 y2 net} { ring sky130::subconn_guard_draw $x1 $y1 $x2 $y2 $net }
proc nwell_ring {x1 y1 x2 y2 net} { ring sky130::nwell_draw $x1 $y1 $x2 $y2 $net }

# An isolated p-well: the p-tap ring on the box, the deep n-well and its n-well ring
# 2.4 um outside it.
proc tub_ring {x1 y1 x2 y2 body ring_net} {
    set pins [ptap_ring $x1 $y1 $x2 $y2 $body]
    set d 2.4
    box values [u [expr {$x1 - $d}]] [u [expr {$y1 - $d}]] [u [expr {$x2 + $d}]] [u [expr {$y2 + $d}]]
    sky130::deep_nwell_draw
    set x [expr {$x1 + 1.6}]
    set y [expr {$y2 + $d + 0.03}]
    tie $x $y
    lappend pins [list $ring_net m1 $x [expr {$y + 0.17}]]
}

# Routing channel: one m2 track a net, reached by m1 stubs from gates and ties and by
# m3 stubs from source and drain bands. Exits are stacks at track ends, to m4 trunks
# or the m5 tank lines.
set track_pitch 0.8
array set trunk_x {}
array set trunk_y {}
array set trunk_layer {}

proc trunk {net x {layer m4}} {
    global trunk_x trunk_layer
    lappend trunk_x($net) $x
    set trunk_layer($net,$x) $layer
}

# A "-" in the net list leaves that track empty.
proc channel {pins y0 nets} {
    global track_pitch trunk_x trunk_y trunk_layer
    set k 0
    foreach net $nets {
        if {$net ne "-"} {
            set y [expr {$y0 + 0.35 + $k * $track_pitch}]
            set track($net) $y
            set span($net) {}
        }
        incr k
    }
    set nets [lsearch -all -inline -not -exact $nets -]
    foreach pin $pins {
        lassign $pin net layer x ypin
        if {![info exists track($net)]} { error "net $net has no track" }
        set y $track($net)
        set reach [expr {$y > $ypin ? 0.2 : -0.2}]
        if {$layer eq "m1"} {
            rect m1 [expr {$x - 0.15}] $ypin [expr {$x + 0.15}] [expr {$y + $reach}]
            via1 $x $y
        } else {
            rect m3 [expr {$x - 0.2}] $ypin [expr {$x + 0.2}] [expr {$y + $reach}]
            via2 $x $y
        }
        lappend span($net) $x
    }
    foreach net $nets {
        if {![info exists trunk_x($net)] || [llength $span($net)] == 0} continue
        set y $track($net)
        foreach x $trunk_x($net) {
            stack $x $y $trunk_layer($net,$x)
            lappend trunk_y($net,$x) $y
            lappend span($net) $x
        }
    }
    foreach net $nets {
        if {[llength $span($net)] == 0} continue
        set xs [lsort -real $span($net)]
        set y $track($net)
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    }
    set top [expr {$y0 + 0.35 + ($k - 1) * $track_pitch + 0.35}]
    return [list $top [array get track]]
}

proc draw_trunks {} {
    global trunk_x trunk_y trunk_layer
    foreach key [array names trunk_y] {
        lassign [split $key ,] net x
        set ys [lsort -real $trunk_y($key)]
        if {$trunk_layer($key) eq "m3"} continue
        if {$trunk_layer($key) eq "m5"} {
            rect m5 [expr {$x - 1.5}] [expr {[lindex $ys 0] - 0.8}] [expr {$x + 1.5}] [expr {[lindex $ys end] + 0.8}]
        } else {
            rect m4 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.22}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.22}]
        }
    }
}

# Attach a point that is already on m4 or m5 to a net's trunk
proc attach {net x y} {
    global trunk_y
    lappend trunk_y($net,$x) $y
}

# Resistors stand upright. Their end pads are m1 pins for a channel above and below.
proc resistor {device w l cx cy top_net bottom_net} {
    place [device_cell $device [list w $w l $l guard 0]] $cx $cy
    set end [expr {$l / 2.0 + 2.05}]
    list [list $top_net m1 $cx [expr {$cy + $end}]] [list $bottom_net m1 $cx [expr {$cy - $end}]]
}

# MIM geometry of the kit generator, relative to the cell origin
proc mim {w l cx cy {orient ""}} {
    place [device_cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] $cx $cy $orient
    set sign [expr {$orient eq "h" ? -1 : 1}]
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    dict create \
        top [list [expr {$cx + $sign * (-$hw - 0.535)}] [expr {$cy - $hl + 0.195}] [expr {$cx + $sign * ($hw - 0.925)}] [expr {$cy + $hl - 0.195}]] \
        top_x [expr {$cx + $sign * (-0.73)}] \
        bottom [list [expr {$cx - $hw - 0.93}] [expr {$cy - $hl - 0.2}] [expr {$cx + $hw + 0.93}] [expr {$cy + $hl + 0.2}]] \
        strip_x [expr {$cx + $sign * ($hw + 0.67)}]
}

# A row of transistors in its ring with its channel above. kind is ptap, nwell or tub.
# Returns the channel's top and the ring box.
proc device_row {x0 ybase devices kind body nets {gap 0.5}} {
    set reach 0
    foreach entry $devices { set reach [expr {max($reach, [lindex $entry 1] / 2.0 + 0.7)}] }
    set margin [expr {$kind eq "tub" ? 3.0 : 0.6}]
    set cy [expr {$ybase + $margin + 0.6 + $reach}]
    set row [mos_row $x0 $cy $devices $gap]
    set x1 [expr {[dict get $row left] - 1.2}]
    set x2 [expr {[dict get $row right] + 1.2}]
    set y1 [expr {[dict get $row bottom] - 0.6}]
    set y2 [expr {[dict get $row top] + 0.6}]
    set pins [dict get $row pins]
    switch $kind {
        ptap { lappend pins {*}[ptap_ring $x1 $y1 $x2 $y2 $body] ; set y0 [expr {$y2 + 0.6}] }
        nwell { lappend pins {*}[nwell_ring $x1 $y1 $x2 $y2 $body] ; set y0 [expr {$y2 + 0.8}] }
        tub { lappend pins {*}[tub_ring $x1 $y1 $x2 $y2 $body VDD] ; set y0 [expr {$y2 + 3.6}] }
    }
    lassign [channel $pins $y0 $nets] top tracks
    list $top [list $x1 $y1 $x2 $y2] $tracks
}

# Upright resistors at the given centres, each {device w l x top_net bottom_net}, in a
# p-tap ring, with a channel below and a channel above.
proc resistor_row {ybase resistors bottom_nets top_nets} {
    set lmax 0
    foreach entry $resistors { set lmax [expr {max($lmax, [lindex $entry 2])}] }
    set y0 $ybase
    set below [expr {[llength $bottom_nets] * $::track_pitch + 0.35}]
    set ring_y1 [expr {$y0 + $below + 1.0}]
    set cy [expr {$ring_y1 + 0.8 + $lmax / 2.0 + 2.3}]
    set top_pins {}
    set bottom_pins {}
    set x1 1e9
    set x2 -1e9
    foreach entry $resistors {
        lassign $entry device w l x top_net bottom_net
        lassign [resistor $device $w $l $x $cy $top_net $bottom_net] top_pin bottom_pin
        lappend top_pins $top_pin
        lappend bottom_pins $bottom_pin
        set x1 [expr {min($x1, $x - $w / 2.0 - 1.425)}]
        set x2 [expr {max($x2, $x + $w / 2.0 + 1.425)}]
    }
    set ring_y2 [expr {$cy + $lmax / 2.0 + 2.3 + 0.8}]
    lappend top_pins {*}[ptap_ring $x1 $ring_y1 $x2 $ring_y2 VSS]
    channel $bottom_pins $y0 $bottom_nets
    if {"VSS" ni $top_nets} { set top_nets [concat VSS $top_nets] }
    lassign [channel $top_pins [expr {$ring_y2 + 0.6}] $top_nets] top tracks
    list $top [list $x1 $ring_y1 $x2 $ring_y2] $tracks
}

# Start
load alykvco_core_drawn -silent
box values 0 0 0 0

# Trunks: m4 columns beside the core, m5 tank lines over it. The bank's switch nodes of
# different bits get empty columns and tracks ("-") between them, because their coupling
# along the runs made the bits add unevenly.
set column 0
foreach net {VSS VDD TAIL IREF NBIAS NG0 NG1 RMID EN ENB ED ATRIM0 A0B ATRIM1 A1B REPLICA TD CASC VC VCS CASCF BYP NREF PD ST ST0 ST1 SR SN SB - SA3 - SA2 - SA1 - SA0 - SAD - G3 G2 G1 G0 B3 B2 B1 B0} {
    if {$net ne "-"} { trunk $net [expr {-62.0 - 1.4 * $column}] }
    incr column
}
set column 0
foreach net {ED VSS VDD - SB3 - SB2 - SB1 - SB0 - SBD - BN3 BN2 BN1 BN0 VTUNE VBIAS} {
    if {$net ne "-"} { trunk $net [expr {62.0 + 1.4 * $column}] }
    incr column
}
set tank_x 37.73
trunk LP -$tank_x m5
trunk LN $tank_x m5

set n01 sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set p01 sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set hpo35 sky130_fd_pr__res_high_po_0p35
set hpo69 sky130_fd_pr__res_high_po_0p69

# Tail: delay capacitor of the bypass. It is mirrored so that its bottom-plate strip, which is
# on m4 too, faces away from the ED bar.
set y 0.0
set delay_cap [mim 27 27 30 [expr {$y + 14.0}] h]
lassign [dict get $delay_cap top] x1 y1 x2 y2
rect m4 [expr {max($x1, $x2) - 0.3}] [expr {$y + 13.0}] [lindex $trunk_x(ED) 1] [expr {$y + 15.0}]
attach ED [lindex $trunk_x(ED) 1] [expr {$y + 14.0}]
lassign [dict get $delay_cap bottom] x1 y1 x2 y2
rect m3 $x2 [expr {$y + 1.0}] [expr {[lindex $trunk_x(VSS) 1] + 0.25}] [expr {$y + 3.0}]
via3 [lindex $trunk_x(VSS) 1] [expr {$y + 2.0}]
attach VSS [lindex $trunk_x(VSS) 1] [expr {$y + 2.0}]
set y [expr {$y + 31.0}]

# Tail: reference, cascode bias, enable, bypass and trim switches
set devices [list \
    [list $nlvt 5 0.15 4 IREF REPLICA RMID] \
    [list $n01 0.5 0.15 1 ENB EN VSS] \
    [list $nlvt 5 0.15 6 VC VC VCS] \
    [list $nlvt 5 0.15 4 CASC EN CASCF] \
    [list $nlvt 5 0.15 1 CASCF BYP VC] \
    [list $n01 1 0.15 1 CASC ENB VSS] \
    [list $nlvt 5 0.15 4 NBIAS BYP NREF] \
    [list $n01 0.5 0.15 1 BYP ED VSS] \
    [list $n01 0.5 0.15 1 A0B ATRIM0 VSS] \
    [list $nlvt 5 0.15 4 NG0 ATRIM0 NBIAS] \
    [list $n01 1 0.15 1 NG0 A0B VSS] \
    [list $n01 0.5 0.15 1 A1B ATRIM1 VSS] \
    [list $nlvt 5 0.15 4 NG1 ATRIM1 NBIAS] \
    [list $n01 1 0.15 1 NG1 A1B VSS]]
lassign [device_row -45 $y $devices ptap VSS {VSS IREF REPLICA RMID ENB EN VC VCS CASCF CASC NBIAS BYP NREF ED A0B ATRIM0 NG0 A1B ATRIM1 NG1}] y
set devices [list \
    [list $plvt 5 0.35 1 REPLICA REPLICA VDD] \
    [list $plvt 5 0.35 6 VC REPLICA VDD] \
    [list $p01 1 0.15 1 ENB EN VDD] \
    [list $p01 1 0.15 1 BYP ED VDD] \
    [list $p01 1 0.15 1 A0B ATRIM0 VDD] \
    [list $p01 1 0.15 1 A1B ATRIM1 VDD] \
    [list $p01 10 1 2 PD PD VDD] \
    [list $p01 10 1 20 NREF PD VDD]]
lassign [device_row -45 [expr {$y + 1.0}] $devices nwell VDD {VDD REPLICA VC ENB EN BYP ED A0B ATRIM0 A1B ATRIM1 PD NREF}] y

# Tail: replica and cascode-bias resistors, the bypass delay, and the filters of the cascode
# and of the tail gates. Each filter's sections alternate their joints between the channels
# below and above.
set resistors [list \
    [list $hpo35 0.35 34 -33 REPLICA VSS] \
    [list $hpo69 0.69 2 -30.5 VCS VSS] \
    [list $hpo35 0.35 40 -28 D1 EN] \
    [list $hpo35 0.35 40 -26 D1 D2] \
    [list $hpo35 0.35 40 -24 ED D2]]
set x -21.0
foreach chain [list {VC C1 C2 C3 CASCF} [concat NREF [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23} {string cat F $k}] NBIAS]] {
    for {set k 0} {$k < [llength $chain] - 1} {incr k} {
        set a [lindex $chain $k]
        set b [lindex $chain [expr {$k + 1}]]
        if {$k % 2} { lappend resistors [list $hpo35 0.35 50 $x $a $b] } else { lappend resistors [list $hpo35 0.35 50 $x $b $a] }
        set x [expr {$x + 2.0}]
    }
    set x [expr {$x + 1.0}]
}
set below {VSS EN D2 VC C2 CASCF NREF F2 F4 F6 F8 F10 F12 F14 F16 F18 F20 F22 NBIAS}
set above {VSS REPLICA VCS D1 ED C1 C3 F1 F3 F5 F7 F9 F11 F13 F15 F17 F19 F21 F23}
lassign [resistor_row [expr {$y + 1.0}] $resistors $below $above] y

# Tail: source degeneration, one part in each leg of the mirror, sized by its current
set gpo sky130_fd_pr__res_generic_po
set resistors {}
set x -40.0
foreach {w net} {20 ST 10 ST1 5 ST0 10 SB 1 SR 1 SN} {
    set x [expr {$x + $w / 2.0 + 1.5}]
    lappend resistors [list $gpo $w 12.3 $x $net VSS]
    set x [expr {$x + $w / 2.0 + 1.5}]
}
lassign [resistor_row [expr {$y + 1.0}] $resistors {VSS} {VSS ST ST1 ST0 SB SR SN}] y

# Tail: gate capacitors of the two filters, four units on the cascode and nineteen on the
# tail gates, in rows of three
set units [concat [lrepeat 4 CASCF] [lrepeat 19 NBIAS]]
while {[llength $units]} {
    set devices [lmap net [lrange $units 0 2] {list $n01 7 8 4 VSS $net VSS}]
    set units [lrange $units 3 end]
    lassign [device_row -55 [expr {$y + 0.6}] $devices ptap VSS {VSS CASCF NBIAS}] y
}

# Tail cascode: 40 units of the reference cascode in two rows
foreach row {0 1} {
    set devices [lrepeat 20 [list $nlvt 5 0.15 4 TAIL CASC TD]]
    lassign [device_row -35 [expr {$y + 0.6}] $devices ptap VSS {VSS TAIL CASC TD}] y
}
set y [expr {$y + 0.6}]

# Tail mirror: 48 places of four 24 um fingers, L 2, turned about the centre in pairs: the
# tail legs (T, T0, T1), the 1 mA reference (B), the input unit (R) opposite its copy for
# the PMOS mirror (N), and one spare (D) opposite an ATRIM0 unit.
set upper {
    {T B T1 T T T1 B T}
    {B T T0 T T1 T T0 B}
    {T1 T B R T0 T T1 T}
}
set rows $upper
foreach units [lreverse $upper] {
    set turned [lreverse $units]
    if {"R" in $turned} {
        set turned [lreplace $turned 3 3 D]
        set turned [lreplace $turned [lsearch $turned R] [lsearch $turned R] N]
    }
    lappend rows $turned
}
array set unit_nets {
    T {TD NBIAS ST} T0 {TD NG0 ST0} T1 {TD NG1 ST1} B {NREF NREF SB}
    R {RMID IREF SR} N {PD IREF SN} D {VSS VSS VSS}
}
foreach units $rows {
    set devices {}
    foreach unit [concat D $units D] { lappend devices [concat [list $n01 24 2 4] $unit_nets($unit)] }
    lassign [device_row -55 $y $devices ptap VSS {VSS TD NBIAS NG0 NG1 IREF RMID PD NREF ST ST0 ST1 SR SN SB}] y
    set y [expr {$y + 0.6}]
}
set tail_top $y

# Bank: bit inverters
set y [expr {$tail_top + 1.5}]
set bits {3 2 1 0}
set devices {}
foreach k $bits {
    lappend devices [list $p01 2 0.15 1 BN$k B$k VDD] [list $p01 2 0.15 1 G$k BN$k VDD]
}
lassign [device_row -12 $y $devices nwell VDD {VDD B3 B2 B1 B0 BN3 BN2 BN1 BN0 G3 G2 G1 G0}] y
set devices {}
foreach k $bits {
    lappend devices [list $n01 1 0.15 1 BN$k B$k VSS] [list $n01 1 0.15 1 G$k BN$k VSS]
    lappend devices [list $n01 1 0.15 1 SA$k G$k VSS] [list $n01 1 0.15 1 SB$k G$k VSS]
}
lassign [device_row -20 [expr {$y + 1.0}] $devices ptap VSS {SA3 - - SA2 - - SA1 - - SA0 - - SB3 - - SB2 - - SB1 - - SB0 - VSS B3 B2 B1 B0 BN3 BN2 BN1 BN0 G3 G2 G1 G0}] y

# Bank: switches, A and B of a bit in turn so that each node sees both orientations
set order {3 3 2 2 3 3 1 1 0 0 D D 2 2 3 3 3 3}
set devices {}
set side A
foreach k $order {
    set w [expr {$k in {0 D} ? 2 : 4}]
    set gate [expr {$k eq "D" ? "VSS" : "G$k"}]
    if {$side eq "A"} {
        lappend devices [list $n01 $w 0.15 5 SA$k $gate SB$k]
        set side B
    } else {
        lappend devices [list $n01 $w 0.15 5 SB$k $gate SA$k]
        set side A
    }
}
lassign [device_row -39.4 [expr {$y + 1.0}] $devices ptap VSS {SA3 - - SA2 - - SA1 - - SA0 - - SAD - - SB3 - - SB2 - - SB1 - - SB0 - - SBD - VSS G3 G2 G1 G0}] y

# Bank: poly dividers that bias the off switch nodes
set resistors {}
set x -19.0
foreach k {3 2 1 0 D} {
    set upper [expr {$k eq "D" ? "VDD" : "BN$k"}]
    foreach top [list SA$k $upper VSS SB$k] {
        lappend resistors [list $hpo35 0.35 60 $x $top VM$k]
        set x [expr {$x + 2.0}]
    }
}
lassign [resistor_row [expr {$y + 1.0}] $resistors {VM3 VM2 VM1 VM0 VMD} \
    {VSS VDD - SA3 - - SA2 - - SA1 - - SA0 - - SAD - - SB3 - - SB2 - - SB1 - - SB0 - - SBD - BN3 BN2 BN1 BN0}] y

# Bank: 4 x 4 common-centroid arrays of unit MIMs, LP on the left and LN mirrored on the right.
# Bottom plates reach m2 columns through an m3 tab beside the MIM, since via2 may not sit
# under capm. The columns end on m3 buses below the array.
set grid {
    {3 2 3 0}
    {2 3 1 3}
    {3 1 3 2}
    {D 3 2 3}
}
# Bits 0 to 2 differ from the 4.5 um unit so that, with their own wiring, the extracted
# bits stay binary (sized from the model's per-code bank run at slow).
array set unit_side {3 4.5 2 4.45 1 4.55 0 4.8 D 4.5}
set pitch_x 10.0
set pitch_y 6.4
set bus_y0 [expr {$y + 1.5}]
set bus_pitch 1.8
set array_y0 [expr {$bus_y0 + 5 * $bus_pitch + 4.0}]
foreach {sign prefix tank} {1 SA LP -1 SB LN} {
    set orient [expr {$sign > 0 ? "" : "h"}]
    foreach k {3 2 1 0 D} { set bus($k) {} }
    set stripes {}
    for {set c 0} {$c < 4} {incr c} {
        set cx [expr {$sign * (-47.0 + $pitch_x * $c)}]
        set slots {}
        for {set r 0} {$r < 4} {incr r} {
            set k [lindex $grid $r $c]
            if {$k ni $slots} { lappend slots $k }
        }
        set reach {}
        for {set r 0} {$r < 4} {incr r} {
            set k [lindex $grid $r $c]
            set cy [expr {$array_y0 + $pitch_y * $r}]
            set unit [mim $unit_side($k) $unit_side($k) $cx $cy $orient]
            set slot_x [expr {$cx + $sign * (3.58 + 0.8 * [lsearch $slots $k])}]
            rect m3 [expr {$cx + $sign * 3.0}] [expr {$cy - 2.45}] [expr {$cx + $sign * 5.5}] [expr {$cy + 2.45}]
            via2 $slot_x $cy
            dict set reach $k $cy
            set top_x [dict get $unit top_x]
            tab $top_x [expr {$cy + 2.0}] [expr {$cy + 3.85}]
            via4 $top_x [expr {$cy + 3.2}]
        }
        lappend stripes $top_x
        rect m5 [expr {$top_x - 1.0}] [expr {$array_y0 - 1.5}] [expr {$top_x + 1.0}] [expr {$array_y0 + 3 * $pitch_y + 3.8}]
        foreach k $slots {
            set slot_x [expr {$cx + $sign * (3.58 + 0.8 * [lsearch $slots $k])}]
            set by [expr {$bus_y0 + $bus_pitch * [lsearch {3 2 1 0 D} $k]}]
            rect m2 [expr {$slot_x - 0.2}] [expr {$by - 0.2}] [expr {$slot_x + 0.2}] [expr {[dict get $reach $k] + 0.2}]
            via2 $slot_x $by
            lappend bus($k) $slot_x
        }
    }
    foreach k {3 2 1 0 D} {
        set by [expr {$bus_y0 + $bus_pitch * [lsearch {3 2 1 0 D} $k]}]
        set trunk [lindex $trunk_x($prefix$k) 0]
        set xs [lsort -real [concat $bus($k) $trunk]]
        rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$by - 0.2}] [expr {[lindex $xs end] + 0.25}] [expr {$by + 0.2}]
        via3 $trunk $by
        attach $prefix$k $trunk $by
    }
    set stripes [lsort -real $stripes]
    set bar_y [expr {$array_y0 + 3 * $pitch_y + 3.0}]
    rect m5 [lindex $stripes 0] [expr {$bar_y - 1.0}] [lindex $stripes end] [expr {$bar_y + 1.0}]
    attach $tank [expr {$sign * -$tank_x}] $bar_y
}

set bank_top [expr {$array_y0 + 3 * $pitch_y + 5.0}]

# Varactors: bias resistors below the tub, the tub with its two varactors, and the
# blocking MIMs outside them whose bottom plates carry GP and GN between the channels.
set blocking_x 38.0
trunk GP [expr {-$blocking_x + 15.9}] m3
trunk GN [expr {$blocking_x - 15.9}] m3
set y [expr {$bank_top + 2.0}]
set resistors [list [list $hpo69 0.69 5.33 -5.0 GP VBIAS] [list $hpo69 0.69 5.33 5.0 GN VBIAS]]
lassign [resistor_row $y $resistors {VBIAS} {VSS GP GN}] y box tracks_low
set devices [list [list $n01 6 0.8 10 VTUNE GP VTUNE] [list $n01 6 0.8 10 VTUNE GN VTUNE]]
lassign [device_row -13.7 [expr {$y + 0.5}] $devices tub VTUNE {VDD VTUNE GP GN} 3.0] y box tracks_high
set cy [expr {([dict get $tracks_low GP] + [dict get $tracks_high GP]) / 2.0}]
foreach {sign orient tank} {-1 "" LP 1 h LN} {
    mim 32 32 [expr {$sign * $blocking_x}] $cy $orient
    tab [expr {$sign * $tank_x}] [expr {$cy + 15.6}] [expr {$cy + 18.1}]
    via4 [expr {$sign * $tank_x}] [expr {$cy + 17.4}]
    attach $tank [expr {$sign * $tank_x}] [expr {$cy + 17.4}]
}
set varactor_top [expr {max($y, $cy + 18.5)}]

# Pair: NMOS in its tub (body on TAIL), then two PMOS rows, each interdigitated A B A B
# with a dummy at each end
set y [expr {$varactor_top + 3.0}]
set devices [list [list $nlvt 5 0.15 4 TAIL TAIL TAIL]]
for {set i 0} {$i < 6} {incr i} {
    lappend devices [list $nlvt 5 0.15 4 LP LN TAIL] [list $nlvt 5 0.15 4 LN LP TAIL]
}
lappend devices [list $nlvt 5 0.15 4 TAIL TAIL TAIL]
lassign [device_row -23.9 $y $devices tub TAIL {LP VDD TAIL LN}] y
set y [expr {$y + 5.0}]
foreach first {A B} {
    set devices [list [list $plvt 5 0.35 4 VDD VDD VDD]]
    for {set i 0} {$i < 6} {incr i} {
        set a [list $plvt 5 0.35 4 LP LN VDD]
        set b [list $plvt 5 0.35 4 LN LP VDD]
        if {$first eq "A"} { lappend devices $a $b } else { lappend devices $b $a }
    }
    lappend devices [list $plvt 5 0.35 4 VDD VDD VDD]
    lassign [device_row -28.4 $y $devices nwell VDD {LP VDD LN}] y
    set y [expr {$y + 1.0}]
}
set core_top $y

# Trunks and port labels
draw_trunks
set index 0
foreach net {VDD VSS LP LN VTUNE VBIAS IREF EN ATRIM1 ATRIM0 B3 B2 B1 B0 NBIAS} {
    incr index
    set best {}
    foreach key [array names trunk_y $net,*] {
        set top [lindex [lsort -real $trunk_y($key)] end]
        if {$best eq "" || $top > [lindex $best 1]} { set best [list [lindex [split $key ,] 1] $top] }
    }
    lassign $best x top
    set layer $trunk_layer($net,$x)
    if {$layer eq "m5"} {
        rect m5 [expr {$x - 1.5}] $top [expr {$x + 1.5}] [expr {$top + 4.0}]
        portlabel $net m5 $x [expr {$top + 3.0}] 3.0 2.0 $index
    } else {
        rect m4 [expr {$x - 0.3}] $top [expr {$x + 0.3}] [expr {$top + 2.0}]
        portlabel $net m4 $x [expr {$top + 1.5}] 0.6 1.0 $index
    }
}

# Inner nets that the benches probe, labelled but not ports
foreach net {GP GN TAIL SAD TD CASC NREF ED} {
    set x [lindex $trunk_x($net) 0]
    set y [lindex [lsort -real $trunk_y($net,$x)] 0]
    box values [u $x] [u $y] [u $x] [u $y]
    label $net FreeSans [u 0.3] 0 0 0 c $trunk_layer($net,$x)
}

# The delivered cell is flat, because the device cells alone have no taps and would
# show latch-up faults in Magic's full rules.
save alykvco_core_drawn
flatten alykvco_core
load alykvco_core -silent
save alykvco_core
gds write ../gds/alykvco_core.gds
quit -noprompt
