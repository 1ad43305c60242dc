#------------------------------------------------------------------------------
# ota.tcl  layout of the two-stage Miller OTA from the kit's generators
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# Output folder
#------------------------------------------------------------------------------
# LAYOUT_DIR overrides the default build/layout of the project that holds
# this script, so that a copy of the project rebuilds its own.

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(LAYOUT_DIR)] && $env(LAYOUT_DIR) ne ""} {
    set out [file normalize $env(LAYOUT_DIR)]
} else {
    set out [file join $root build layout]
}
file mkdir $out
cd $out
crashbackups stop
drc off
foreach stale [glob -nocomplain -directory $out ota.mag sg13_*.mag cap_cmim_*.mag rppd_*.mag] {
    file delete $stale
}
load ota -silent
cellname delete (UNNAMED)

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------
source [file join $root layout draw.tcl]

set cuts {}

# TopVia1 from a Metal5 pad to a TopMetal1 pad of the minimum width
proc topvia {x y} {
    patch metal5 $x $y 0.4 0.4
    patch metal6 $x $y 0.82 0.82
    cut via5 $x $y 0.31
}

# a top-cell port on metal that is already drawn at (x, y)
set ports {}

#------------------------------------------------------------------------------
# Channels
#------------------------------------------------------------------------------
# A channel is a set of horizontal Metal3 tracks. A vertical Metal2 column
# from a terminal ends on its net's track with a via; each track spans the
# columns that reach it.

proc track {channel net y} {
    set ::track_y($channel,$net) $y
    set ::track_x($channel,$net) {}
}

proc reach {channel net x} { lappend ::track_x($channel,$net) $x }

proc column {channel net x y} {
    set target $::track_y($channel,$net)
    vwire metal2 $x $y $target 0.2
    via via2 $x $target v h
    reach $channel $net $x
}

proc paint_tracks {} {
    foreach key [array names ::track_y] {
        set xs [lsort -real $::track_x($key)]
        if {[llength $xs] == 0} { continue }
        set left [expr {[lindex $xs 0] - 0.3}]
        hwire metal3 $left [expr {[lindex $xs end] + 0.3}] $::track_y($key) 0.3
    }
}

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------
# The generator places the corner of its fixed box (the guard ring's centre
# line) at the box. Strips of a finger row lie 0.51 um inside the ring and
# l + 0.38 um apart; rings lie w/2 + 0.59 um from the row's centre line.

proc device {name type x y args} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$type $name {*}$args doports 0
}

#------------------------------------------------------------------------------
# Input pair
#------------------------------------------------------------------------------
# Eight rows of 22 fingers of 10/4 um in one n-well on TAIL: each row holds
# ten pairs of fingers, five of XM1 and five of XM2 as ABBA ABBA AB, the next
# row the mirror image, so both devices share one centroid. Finger pairs
# start and end on a source strip, so no dummy is needed inside a row; the
# first and last finger of a row are dummies tied to TAIL. A is XM1 (XP,
# D1) and B is XM2 (XN, D2). The rows overlap on their ring edges, which
# makes one n-well and one ring of all of them. XM1 takes its
# gates from the top contacts in even rows and from the bottom ones in odd
# rows, so facing buses of neighbouring rows carry the same input.

set pair_x     2.0
set pair_y     2.0
set pair_pitch 11.18
set pair_nf    22
set pair_w     [row_width $pair_nf 4]
set pair_order(0) {A B B A A B B A A B}
set pair_order(1) {B A A B B A A B B A}

for {set r 0} {$r < 8} {incr r} {
    # 800/4 um a device as 80 fingers of 10/4 um, 3,200 um2 of gate a side
    device XPAIR$r sg13_hv_pmos $pair_x [expr {$pair_y + $r * $pair_pitch}] \
        w 10 l 4 nf $pair_nf guard 1
}

set bus_left  [expr {$pair_x - 0.2}]
set bus_right [expr {$pair_x + $pair_w + 0.2}]

for {set r 0} {$r < 8} {incr r} {
    set yc [expr {$pair_y + $r * $pair_pitch + 5.59}]
    set side [expr {$r % 2 ? -1 : 1}]

    # row buses
    hwire metal3 $bus_left $bus_right [expr {$yc + 5.22}] 0.3
    hwire metal3 $bus_left $bus_right [expr {$yc - 5.22}] 0.3
    hwire metal3 $bus_left $bus_right [expr {$yc + 2.8}] 1.0
    hwire metal3 $bus_left $bus_right $yc 1.0
    hwire metal3 $bus_left $bus_right [expr {$yc - 2.8}] 1.0

    # sources and dummy strips
    for {set k 1} {$k < $pair_nf} {incr k 2} {
        via via2 [strip $pair_x 4 $k] $yc v h
    }
    via via2 [strip $pair_x 4 0] $yc v h
    via via2 [strip $pair_x 4 $pair_nf] $yc v h

    # drains and gates
    foreach device $pair_order([expr {$r % 2}]) group {0 1 2 3 4 5 6 7 8 9} {
        set drain [strip $pair_x 4 [expr {2 * $group + 2}]]
        set offset [expr {$device eq "A" ? 2.8 : -2.8}]
        set gate [expr {($device eq "A" ? 5.22 : -5.22) * $side}]
        via via2 $drain [expr {$yc + $offset}] v h
        foreach finger [list [expr {2 * $group + 1}] [expr {2 * $group + 2}]] {
            set pad [expr {[strip $pair_x 4 $finger] + 2.19}]
            via via2 $pad [expr {$yc + $gate}] h h
        }
    }

    # dummy gates to their own strips
    foreach finger [list 0 [expr {$pair_nf - 1}]] {
        set first [strip $pair_x 4 $finger]
        set second [strip $pair_x 4 [expr {$finger + 1}]]
        set pad [expr {($first + $second) / 2.0}]
        rect metal2 [expr {$first - 0.1}] [expr {$yc + 4.45}] \
            [expr {$second + 0.1}] [expr {$yc + 4.65}]
        rect metal2 [expr {$pad - 0.3}] [expr {$yc + 4.45}] [expr {$pad + 0.3}] [expr {$yc + 5.2}]
    }

    # n-well ring to the end strips
    ring_tie [strip $pair_x 4 0] $pair_x $yc
    ring_tie [strip $pair_x 4 $pair_nf] [expr {$pair_x + $pair_w}] $yc
}

# pair verticals on Metal4
set pair_top [expr {$pair_y + 7 * $pair_pitch + 5.59}]
set pair_bottom [expr {$pair_y + 5.59}]
set line(XP)   3.7
set line(XN)   5.2
set line(TAIL) 52.9
set line(D1)   96.0
set line(D2)   97.2
vwire metal4 $line(XP) 0.4 [expr {$pair_top - 5.02}] 0.4
vwire metal4 $line(XN) 0.4 [expr {$pair_top + 5.42}] 0.4
vwire metal4 $line(TAIL) [expr {$pair_bottom - 0.2}] $pair_top 0.4
vwire metal4 $line(D1) [expr {$pair_bottom + 2.6}] 92.0 0.4
vwire metal4 $line(D2) [expr {$pair_bottom - 3.0}] 92.6 0.4
for {set r 0} {$r < 8} {incr r} {
    set yc [expr {$pair_bottom + $r * $pair_pitch}]
    set side [expr {$r % 2 ? -1 : 1}]
    via via3 $line(XP) [expr {$yc + 5.22 * $side}] h v
    via via3 $line(XN) [expr {$yc - 5.22 * $side}] h v
    via via3 $line(TAIL) $yc h v
    via via3 $line(D1) [expr {$yc + 2.8}] h v
    via via3 $line(D2) [expr {$yc - 2.8}] h v
}

#------------------------------------------------------------------------------
# First-stage loads and load-bias diode
#------------------------------------------------------------------------------
# 30 rows of eight 2/10 um fingers under one gate net (NL). A load row holds
# one finger of each of XM3A..D and XM4A..D as the stacks D1-S3A-S3B-S3C-VSS
# and VSS-S4C-S4B-S4A-D2, and the next row the mirror image, so each stack
# device gets 24 fingers and XM3x and XM4x share a centroid. The six bottom
# rows are the diode stack XMNL1..4 (NL-NL2-NL3-NL4-VSS and back), twelve
# fingers a device. Each strip of a load row joins a Metal2 line 0.6 um to its left
# (even rows) or right (odd rows); the lines end on the top channel.

set load_x     104.0
set load_y     -8.72
set load_pitch 3.18
set load_rows  30
set diode_rows 6
set load_even  {D1 S3A S3B S3C VSS S4C S4B S4A D2}
set load_odd   [lreverse $load_even]
set diode_row  {NL NL2 NL3 NL4 VSS NL4 NL3 NL2 NL}

for {set r 0} {$r < $load_rows} {incr r} {
    # 2/10 um fingers as in the schematic (loads ng = 24, diode ng = 12); the
    # diode uses the load's own finger, so that NL copies the loads
    device XLOAD$r sg13_lv_nmos $load_x [expr {$load_y + $r * $load_pitch}] \
        w 2 l 10 nf 8 guard 1 viagate 0 conn_gates 1
}

track top NL  87.6
track top S3A 88.2
track top S3B 88.8
track top S3C 89.4
track top S4A 90.0
track top S4B 90.6
track top S4C 91.2
track top D1  91.8
track top D2  92.4
track bottom NL4 [expr {$load_y - 2.8}]
track bottom NL3 [expr {$load_y - 2.2}]
track bottom NL2 [expr {$load_y - 1.6}]
track bottom NL  [expr {$load_y - 1.0}]

# diode rows: strips straight down to the bottom channel
set diode_top [expr {$load_y + ($diode_rows - 1) * $load_pitch + 1.59 + 0.97}]
for {set k 0} {$k <= 8} {incr k} {
    set net [lindex $diode_row $k]
    if {$net ne "VSS"} { column bottom $net [strip $load_x 10 $k] $diode_top }
}

# load rows: jogs to the lines
set line_bottom [expr {$load_y + $diode_rows * $load_pitch + 1.59 - 0.15}]
for {set r $diode_rows} {$r < $load_rows} {incr r} {
    set yc [expr {$load_y + $r * $load_pitch + 1.59}]
    set side [expr {$r % 2 ? 0.6 : -0.6}]
    for {set k 0} {$k <= 8} {incr k} {
        if {$k == 4} { continue }
        set x [strip $load_x 10 $k]
        set line_x [expr {$x + $side}]
        rect metal2 [expr {min($x, $line_x) - 0.1}] [expr {$yc - 0.15}] \
            [expr {max($x, $line_x) + 0.1}] [expr {$yc + 0.15}]
    }
}
for {set k 0} {$k <= 8} {incr k} {
    if {$k == 4} { continue }
    set x [strip $load_x 10 $k]
    column top [lindex $load_even $k] [expr {$x - 0.6}] $line_bottom
    column top [lindex $load_odd $k] [expr {$x + 0.6}] $line_bottom
}

# VSS strip column, tied to every ring
set vss_x [strip $load_x 10 4]
set load_top [expr {$load_y + $load_rows * $load_pitch}]
vwire metal2 $vss_x $load_y $load_top 0.2
via via2 $vss_x 0.4 v h
for {set j 0} {$j <= $load_rows} {incr j} {
    via via1 $vss_x [expr {$load_y + $j * $load_pitch}] h v
}
# the rail's via and the ring tie of row 3 lie 0.42 um apart: one pad for
# both, so that no Metal2 notch is left between them (M2.b)
patch metal2 $vss_x 0.61 0.105 0.37

# gate column, on both gate bars of every row
set gate_x [expr {[strip $load_x 10 0] + 5.19}]
vwire metal2 $gate_x $track_y(bottom,NL) 87.6 0.2
via via2 $gate_x $track_y(bottom,NL) v h
via via2 $gate_x 87.6 v h
reach bottom NL $gate_x
reach top NL $gate_x
for {set r 0} {$r < $load_rows} {incr r} {
    set yc [expr {$load_y + $r * $load_pitch + 1.59}]
    via via1 $gate_x [expr {$yc + 1.22}] h v
    via via1 $gate_x [expr {$yc - 1.22}] h v
}

# D1 and D2 from the pair
via via3 $line(D1) 91.8 h v
via via3 $line(D2) 92.4 h v
reach top D1 $line(D1)
reach top D2 $line(D2)

#------------------------------------------------------------------------------
# PMOS sources
#------------------------------------------------------------------------------
# Two rows of 8/6 um fingers under IB_OTA above the second stage: every copy
# of the reference diode shares its gate and VDD strips. Two-finger groups
# take one drain strip each. A three-finger device needs a row end, so the
# lower row holds XMPB and XMPF at its ends and the upper row holds XMPL,
# three fingers at its left end and six at its right.
# XMT, XM8 and XM9 have 6, 3 and 3 groups in each row, and the upper row
# repeats the lower one's groups in reverse, so the three share the centroid
# of the two rows.
# The band tracks run over the lower row and the upper row has tracks of its
# own, joined to the band on Metal4, so the strips of both rows take their
# vias in place. Columns from the devices below rise between the lower
# row's strips, and the rows start at x = 5.9 um, where every such column
# clears a strip by 0.62 um or more.
# The rings are 0.6 um apart rather than shared, because the contact bars of
# rings of different lengths overlap out of step and break the CntB rules.

set band_y       96.0
set mirror_x     5.9
set mirror_y     107.2
set upper_y      116.98
set mirror_order {XM8 XM9 XMT XMT XMT XM8 XM9 XMT XMT XMT XM8 XM9}
array set drain_net {XM8 OUTN XM9 OUTP XMT TAIL}

set lower_strips {IB_OTA VDD IB_OTA VDD}
foreach name $mirror_order { lappend lower_strips $drain_net($name) VDD }
lappend lower_strips NF VDD NF
set upper_strips {NR VDD NR VDD}
foreach name [lreverse $mirror_order] { lappend upper_strips $drain_net($name) VDD }
lappend upper_strips NR VDD NR VDD NR VDD

track band OUTN   108.4
track band OUTP   109.0
track band TAIL   109.6
track band NL     110.2
track band IB_OTA 110.8
track band NF     111.4
track band VCMFB  112.0
track band VPU    112.6
track band FBP    113.2
track band FBN    113.8
track band VSS    114.4
track band VDD    115.0
track upper OUTN  118.2
track upper OUTP  118.8
track upper TAIL  119.4
track upper NR    120.0
track upper VDD   120.6
set vdd_y 94.9

# 8/6 um fingers, each the reference diode's, as in the schematic
device XMIRROR sg13_lv_pmos $mirror_x $mirror_y w 8 l 6 nf [expr {[llength $lower_strips] - 1}] \
    guard 1 viagate 0 conn_gates 1
device XMIRRORU sg13_lv_pmos $mirror_x $upper_y w 8 l 6 nf [expr {[llength $upper_strips] - 1}] \
    guard 1 viagate 0 conn_gates 1
# XMTC: 96/6 um as twelve 8 um fingers, four times the CMFB's VCMFB diode;
# its strips fall midway between those of the rows above, so its columns rise
# clear of them
set tail_x 9.09
device XMTC sg13_lv_pmos $tail_x $band_y w 8 l 6 nf 12 guard 1 viagate 0 conn_gates 1
# XMU1, XMU2: 2/1 um each, sharing the VDD strip
set pullup_x 99.9
device XMU sg13_lv_pmos $pullup_x $band_y w 2 l 1 nf 2 guard 1 viagate 0 conn_gates 1

# VDD strips of the lower devices down to the rail, tied to the ring on the way
proc vdd_strip {x strip_bottom} {
    vwire metal2 $x $::vdd_y $strip_bottom 0.2
    via via1 $x $::band_y h v
    via via2 $x $::vdd_y v h
}

# a strip of a source row onto a track of its channel in place
proc strip_via {channel net x} {
    via via2 $x $::track_y($channel,$net) v h
    reach $channel $net $x
}

# lower row, VDD strips tied to the bottom ring
set yc [expr {$mirror_y + 4.59}]
foreach net $lower_strips k [lsearch -all $lower_strips *] {
    set x [strip $mirror_x 6 $k]
    strip_via band $net $x
    if {$net eq "VDD"} {
        vwire metal2 $x $mirror_y [expr {$yc - 3.97}] 0.2
        via via1 $x $mirror_y h v
    }
}

# upper row, VDD strips tied to the top ring
set yc [expr {$upper_y + 4.59}]
set upper_ring [expr {$upper_y + 9.18}]
foreach net $upper_strips k [lsearch -all $upper_strips *] {
    set x [strip $mirror_x 6 $k]
    strip_via upper $net $x
    if {$net eq "VDD"} {
        vwire metal2 $x [expr {$yc + 3.97}] $upper_ring 0.2
        via via1 $x $upper_ring h v
    }
}

# upper tracks down to the band
foreach net {OUTN OUTP TAIL VDD} x {20.4 21.4 22.4 24.4} {
    vwire metal4 $x [expr {$track_y(band,$net) - 0.2}] [expr {$track_y(upper,$net) + 0.2}] 0.4
    via via3 $x $track_y(band,$net) h v
    via via3 $x $track_y(upper,$net) h v
    reach band $net $x
    reach upper $net $x
}

# gates of both rows, from the bottom bar of each, onto IB_OTA
set tap [expr {[strip $mirror_x 6 0] + 1.6}]
set lower_bar [expr {$mirror_y + 0.37}]
set upper_bar [expr {$upper_y + 0.37}]
vwire metal2 $tap $lower_bar $upper_bar 0.2
via via1 $tap $lower_bar h v
via via1 $tap $upper_bar h v
via via2 $tap $track_y(band,IB_OTA) v h
reach band IB_OTA $tap
port_at IB_OTA metal3 $tap $track_y(band,IB_OTA)

# XMTC, with its end VDD strips up to the band's VDD track
set yc [expr {$band_y + 4.59}]
for {set k 0} {$k <= 12} {incr k} {
    set x [strip $tail_x 6 $k]
    if {$k % 2} {
        column band TAIL $x [expr {$yc + 3.97}]
    } else {
        vdd_strip $x [expr {$yc - 3.97}]
    }
}
column band VDD [strip $tail_x 6 0] [expr {$yc + 3.97}]
column band VDD [strip $tail_x 6 12] [expr {$yc + 3.97}]
set tap [expr {[strip $tail_x 6 0] + 1.6}]
via via1 $tap [expr {$yc + 4.22}] h v
column band VCMFB $tap [expr {$yc + 4.22}]
port_at VCMFB metal3 $tap $track_y(band,VCMFB)

# XMU
set yc [expr {$band_y + 1.59}]
column top D1 [strip $pullup_x 1 0] [expr {$yc - 0.97}]
column top D2 [strip $pullup_x 1 2] [expr {$yc - 0.97}]
vdd_strip [strip $pullup_x 1 1] [expr {$yc - 0.97}]
set tap [expr {[strip $pullup_x 1 0] + 0.69}]
via via1 $tap [expr {$yc + 1.22}] h v
column band VPU $tap [expr {$yc + 1.22}]
port_at VPU metal3 $tap $track_y(band,VPU)

# XMLR1 and XMLR2 right of the upper row, five 10/1 um thick-oxide fingers
# each in an n-well on NR, 3 um apart for NW.b1: drains on the even strips
# down to the band's NL track, sources on the odd strips onto the upper NR
# track, gates from the bottom bar down to FBP or FBN
set replica_x [expr {$mirror_x + [row_width [expr {[llength $upper_strips] - 1}] 6] + 3.0}]
set yc [expr {$upper_y + 5.59}]
foreach name {XMLR1 XMLR2} gate_net {FBP FBN} {
    device $name sg13_hv_pmos $replica_x $upper_y w 10 l 1 nf 5 guard 1 viagate 0 conn_gates 1
    for {set k 0} {$k <= 5} {incr k} {
        set x [strip $replica_x 1 $k]
        if {$k % 2} {
            strip_via upper NR $x
        } else {
            column band NL $x [expr {$yc - 4.97}]
        }
    }
    ring_tie [strip $replica_x 1 5] [expr {$replica_x + [row_width 5 1]}] $yc
    set tap [expr {[strip $replica_x 1 0] + 0.69}]
    via via1 $tap [expr {$upper_y + 0.37}] h v
    column band $gate_net $tap [expr {$upper_y + 0.37}]
    set replica_x [expr {$replica_x + [row_width 5 1] + 3.0}]
}

# TAIL and NL between the blocks
vwire metal4 $line(TAIL) $pair_top [expr {$track_y(band,TAIL) + 0.2}] 0.4
via via3 $line(TAIL) $track_y(band,TAIL) h v
reach band TAIL $line(TAIL)
set line(NL) 106.0
vwire metal4 $line(NL) 87.4 [expr {$track_y(band,NL) + 0.2}] 0.4
via via3 $line(NL) 87.6 h v
via via3 $line(NL) $track_y(band,NL) h v
reach top NL $line(NL)
reach band NL $line(NL)

#------------------------------------------------------------------------------
# Second stage, followers and follower sinks
#------------------------------------------------------------------------------
# Devices in their own rings, in one row to the right of XMU and under the
# PMOS sources: name, type, w, l, fingers, x of the ring. W and L are the
# schematic's. Each follower is one ring of two fingers whose middle strip is
# MS1 or MS2, which makes the series stack XMS1A-XMS1B (XMS2A-XMS2B) with no
# wiring.

set small_y 95.5
set small {
    XMNF sg13_lv_nmos 2 4 1 106.7
    XMK1 sg13_lv_nmos 1 4 1 113.1
    XMK2 sg13_lv_nmos 1 4 1 119.5
    XMS1 sg13_lv_nmos 1 8 2 125.9
    XMS2 sg13_lv_nmos 1 8 2 144.7
    XM6A sg13_lv_nmos 8 2 1 163.5
    XM6B sg13_lv_nmos 2 2 1 169.9
    XM7A sg13_lv_nmos 8 2 1 176.3
    XM7B sg13_lv_nmos 2 2 1 182.7
}
foreach {name type w l nf x} $small {
    device $name $type $x $small_y w $w l $l nf $nf guard 1 viagate 0 conn_gates [expr {$nf > 1}]
    set yc [expr {$small_y + $w / 2.0 + 0.59}]
    set place($name) [list [strip $x $l 0] [strip $x $l $nf] [expr {$x + 0.51 + ($l + 0.38) / 2.0}] \
        $yc [expr {$w / 2.0 - 0.03}] [expr {$w / 2.0 + 0.22}] [expr {$x + [row_width $nf $l]}]]
}

# source on VSS: strip to ring, strip up to the VSS track
proc vss_source {name} {
    lassign $::place($name) drain source gate yc half contact ring
    ring_tie $source $ring $yc
    column band VSS $source [expr {$yc + $half}]
}

# top gate contact up to a band track
proc gate_up {name net} {
    lassign $::place($name) drain source gate yc half contact ring
    via via1 $gate [expr {$yc + $contact}] h v
    column band $net $gate [expr {$yc + $contact}]
}

# bottom gate contact down to a top-channel track of the loads
proc gate_down {name net} {
    lassign $::place($name) drain source gate yc half contact ring
    via via1 $gate [expr {$yc - $contact}] h v
    column top $net $gate [expr {$yc - $contact}]
}

# ring of a device whose source is not VSS, up to the VSS track
proc ring_up {name y} {
    lassign $::place($name) drain source gate yc half contact ring
    via via1 $ring $y v v
    column band VSS $ring $y
}

lassign $place(XMNF) drain source gate yc half
column band NF $drain [expr {$yc + $half}]
gate_up XMNF NF
vss_source XMNF

foreach {name net} {XMK1 FBP XMK2 FBN} {
    lassign $place($name) drain source gate yc half
    column band $net $drain [expr {$yc + $half}]
    gate_up $name NF
    vss_source $name
}

foreach {name gate_net source_net} {XMS1 OUTP FBP XMS2 OUTN FBN} {
    lassign $place($name) drain source gate yc half
    vwire metal2 $drain $vdd_y [expr {$yc - $half}] 0.2
    via via2 $drain $vdd_y v h
    gate_up $name $gate_net
    column band $source_net $source [expr {$yc + $half}]
    ring_up $name $yc
}
port_at FBP metal3 [lindex $place(XMK1) 0] $track_y(band,FBP)
port_at FBN metal3 [lindex $place(XMK2) 0] $track_y(band,FBN)

# self-cascodes: top device's source to the bottom device's drain
foreach {top bottom output gate_net} {XM6A XM6B OUTN D1 XM7A XM7B OUTP D2} {
    lassign $place($top) drain source gate yc half
    column band $output $drain [expr {$yc + $half}]
    gate_down $top $gate_net
    ring_up $top [expr {$yc + 2.0}]
    set joint [lindex $place($bottom) 3]
    rect metal2 [expr {$source - 0.1}] [expr {$joint - 0.15}] \
        [expr {[lindex $place($bottom) 0] + 0.1}] [expr {$joint + 0.15}]
    gate_down $bottom $gate_net
    vss_source $bottom
}

#------------------------------------------------------------------------------
# Nulling resistors and Miller capacitors
#------------------------------------------------------------------------------
# The resistors stand side by side between the loads and the capacitors,
# sharing one ring side; XRZ1 runs from ZN at the bottom to OUTN at the top,
# XRZ2 from ZP to OUTP. XCC1 is the lower capacitor, XCC2 the upper one.

# 0.5/100 um straight, near 1/gm6 as in the schematic. No contact bar (CntB.h1)
# and no vias, whose Metal2 falls below the minimum area.
device XRZ1 rppd 190.0 2.0 w 0.5 l 100 bar 0 vias 0
device XRZ2 rppd 191.62 2.0 w 0.5 l 100 bar 0 vias 0
# 51.6 um square, 4 pF as in the schematic; the generator clamps w and l to
# 30 um unless wmax and lmax are raised
device XCC1 cap_cmim 200.0 0.0 w 51.6 l 51.6 wmax 60 lmax 60
device XCC2 cap_cmim 200.0 53.8 w 51.6 l 51.6 wmax 60 lmax 60

set rz1 190.81
set rz2 192.43
set head_top 103.27
set head_bottom 2.71

# contact heads get Metal1 of the minimum area (M1.d)
foreach x [list $rz1 $rz2] {
    foreach y [list $head_top $head_bottom] {
        rect metal1 [expr {$x - 0.23}] [expr {$y - 0.18}] [expr {$x + 0.23}] [expr {$y + 0.18}]
    }
}

# rings to the VSS rail
foreach x [list $rz1 $rz2] {
    via via1 $x 2.0 h v
    vwire metal2 $x 0.4 2.0 0.2
    via via2 $x 0.4 v h
}

# OUTN and OUTP at the top
via via1 $rz1 $head_top h v
column band OUTN $rz1 $head_top
via via1 $rz2 $head_top h v
column band OUTP $rz2 $head_top
port_at OUTN metal3 $rz1 $track_y(band,OUTN)
port_at OUTP metal3 $rz2 $track_y(band,OUTP)

# ZN: up to Metal5 and into XCC1's bottom plate
stack $rz1 $head_bottom 0 4
hwire metal5 $rz1 200.6 $head_bottom 0.8

# ZP: Metal4 up to XCC2's bottom plate
stack $rz2 $head_bottom 0 3
hwire metal4 $rz2 198.2 $head_bottom 0.4
vwire metal4 198.0 $head_bottom 60.0 0.4
via via4 198.0 60.0 v h
hwire metal5 198.0 200.6 60.0 0.8

# D1 and D2 to the top plates on TopMetal1
foreach {net x y} {D1 195.0 26.4 D2 196.5 80.2} {
    set target $track_y(top,$net)
    vwire metal4 $x $y [expr {$target + 0.2}] 0.4
    via via3 $x $target h v
    reach top $net $x
    via via4 $x $y v h
    topvia $x $y
    hwire metal6 [expr {$x - 0.82}] 202.0 $y 2.0
}

#------------------------------------------------------------------------------
# Supplies and ports
#------------------------------------------------------------------------------

# VSS: bottom rail, and Metal4 up to the band's VSS track
hwire metal3 1.0 199.45 0.4 0.5
vwire metal4 199.2 0.2 [expr {$track_y(band,VSS) + 0.2}] 0.4
via via3 199.2 0.4 h v
via via3 199.2 $track_y(band,VSS) h v
reach band VSS 199.2

# VDD rail under XMTC, XMU and the followers' drains
hwire metal3 2.0 [expr {[lindex $place(XMS2) 0] + 0.4}] $vdd_y 0.5

port_at VSS metal3 110.0 0.4
port_at VDD metal3 3.0 $vdd_y
port_at XP metal4 $line(XP) 0.7
port_at XN metal4 $line(XN) 0.7

paint_tracks
paint_cuts
paint_ports

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), without which no extraction
# sees a resistor. It is added to the GDS here: the resistor's poly (5/0 at
# the heads, 128/0 over the body) grown by 0.18 um (Rppd.d).

select top cell
save ota
writeall force
gds write [file join $out ota.gds]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly, body, block = layout.layer(5, 0), layout.layer(128, 0), layout.layer(111, 0)
grow = round(0.18 / layout.dbu)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        cell.shapes(block).insert(region.merged().sized(grow))
layout.write(sys.argv[1])
}
if {[catch {exec $python -c $extblock [file join $out ota.gds]} problem]} {
    puts stderr "EXTBlock was not added to [file join $out ota.gds]: $problem"
    file delete [file join $out ota.gds]
    exit 1
}
puts "wrote [file join $out ota.gds]"
quit -noprompt
