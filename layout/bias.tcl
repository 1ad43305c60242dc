#------------------------------------------------------------------------------
# bias.tcl  layout of the beta-multiplier reference from the kit's generators
#------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
open_cell bias

# The generator places the corner of its fixed box (the guard ring's centre
# line) at the box. Strips lie 0.51 um inside the ring and l + 0.38 um
# apart; the ring is w + 1.18 um high; a strip's metal reaches w/2 - 0.03 um
# from the row's centre line and a gate bar lies w/2 + 0.22 um from it.

proc device {name type x y args} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$type $name {*}$args guard 1 doports 0
}

proc finger {x0 l k} { return [expr {[strip $x0 $l $k] + ($l + 0.38) / 2.0}] }

# Metal3 bus across a row, with a via onto each strip's Metal2 that it serves
proc bus {y x1 x2 width xs} {
    foreach x $xs { via via2 $x $y v h }
    hwire metal3 $x1 $x2 $y $width
}

# Metal4 line between two Metal3 buses or tracks, with a via at each level
proc line4 {x ys} {
    set ys [lsort -real $ys]
    vwire metal4 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
    foreach y $ys { via via3 $x $y h v }
}

# Metal2 from a point down or up to a Metal3 track
proc leg {x y1 y2} {
    vwire metal2 $x $y1 $y2 0.2
    via via2 $x $y2 v h
}

# a bottom gate contact of a short device onto Metal2, with Metal1 of the
# minimum area over the generator's small contact
proc bottom_gate {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
    via via1 $x $y h v
}

proc top_gate_pad {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
}

# Metal1 between the facing rings of two neighbouring cells
proc ring_bridge {x1 x2 y} {
    rect metal1 [expr {$x1 - 0.08}] [expr {$y - 0.08}] [expr {$x2 + 0.08}] [expr {$y + 0.08}]
}

# Metal1 from a ring up to the NMOS block's bottom ring
proc tie_up {x y1 y2} { rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

#------------------------------------------------------------------------------
# NMOS mirror and sink stacks
#------------------------------------------------------------------------------
# Seven rows of six 4/10 um fingers under one gate bar each, rings overlapped.
# A row is one self-cascode stack: strips VSS, foot-to-middle, then the top
# device's four fingers between the middle node (strips 2, 4, 6) and the
# drain (strips 3 and 5), so the stack needs no wiring of its own beyond
# two buses. XMN2 (NG) and XMN1 (PG) sit in the middle with IB_OTA beside
# them. The rows of the second channel are at the bottom, on gate net G2.

set stack_w     4
set stack_l     10
set stack_pitch 5.18
set stack_width [row_width 6 $stack_l]
set stack_rows {
    XMO5 O5D
    XMO4 O4D
    XMO3 IB_TEST
    XMO1 IB_OTA
    XMN2 NG
    XMN1 PG
    XMO2 IB_CMFB
}

# x of the gate column and of the Metal4 lines that leave the block
set gate_x   [finger 0 $stack_l 0]
set ng_low_x 8.0
set pg_x     22.47
set ng_x     36.84
set o5_x     44.51
set o4_x     47.51
set out_x    66.0
set vss_x    $stack_width

set r 0
foreach {name drain} $stack_rows {
    set y [expr {$r * $stack_pitch}]
    set yc [expr {$y + 2.59}]
    set row_y($name) $yc

    # 16/10 um on four fingers over two 4/10 um feet, as in the schematic
    device $name sg13_lv_nmos 0 $y w $stack_w l $stack_l nf 6 viagate 0 conn_gates 1
    ring_tie [strip 0 $stack_l 0] 0 $yc

    # middle node
    set xs {}
    foreach k {2 4 6} { lappend xs [strip 0 $stack_l $k] }
    bus [expr {$yc - 1.0}] [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.3 $xs

    # drain, out to the right for the sinks, to the lines for the others
    set xs [list [strip 0 $stack_l 3] [strip 0 $stack_l 5]]
    set left [expr {[lindex $xs 0] - 0.3}]
    set right [expr {[lindex $xs 1] + 0.3}]
    switch $drain {
        NG      { set left [expr {$gate_x - 0.3}] }
        PG      { set left [expr {$pg_x - 0.3}] }
        O5D     -
        O4D     { }
        default { set right $out_x }
    }
    bus [expr {$yc + 1.0}] $left $right 0.3 $xs
    set drain_y($drain) [expr {$yc + 1.0}]

    # gate bars onto the gate column
    via via1 $gate_x [expr {$yc - 2.22}] h v
    via via1 $gate_x [expr {$yc + 2.22}] h v
    incr r
}
set stack_top [expr {$r * $stack_pitch}]

# gate columns: G2 for the two bottom rows, NG for the rest
vwire metal2 $gate_x -3.6 [expr {$row_y(XMO4) + 2.22}] 0.2
vwire metal2 $gate_x [expr {$row_y(XMO3) - 2.22}] [expr {$row_y(XMO2) + 2.22}] 0.2
via via2 $gate_x $drain_y(NG) v h

foreach port {IB_TEST IB_OTA IB_CMFB} {
    port_at $port metal3 [expr {$out_x - 0.2}] $drain_y($port)
}

#------------------------------------------------------------------------------
# Second-channel switches and inverter
#------------------------------------------------------------------------------
# One row under the stacks, all on a centre line at y = -3.6 um. XMSP and
# XMSG share their G2 strip, which lies under the gate column. Gates come
# down from their bottom contacts to the CH2_ON and CH2_B tracks.

set low_yc  -3.6
set on_y    -6.3
set off_y   -6.9

# XMSP and XMSG: 1/0.5 um each, strips NG, G2, VSS
set sw_x [expr {$gate_x - 0.51 - 0.88}]
set sw_y [expr {$low_yc - 1.09}]
device XMSPG sg13_hv_nmos $sw_x $sw_y w 1 l 0.5 nf 2 viagate 0
ring_tie [strip $sw_x 0.5 2] [expr {$sw_x + [row_width 2 0.5]}] $low_yc
bottom_gate [finger $sw_x 0.5 0] [expr {$sw_y + 0.37}]
leg [finger $sw_x 0.5 0] [expr {$sw_y + 0.37}] $on_y
bottom_gate [finger $sw_x 0.5 1] [expr {$sw_y + 0.37}]
top_gate_pad [finger $sw_x 0.5 0] [expr {$sw_y + 1.81}]
top_gate_pad [finger $sw_x 0.5 1] [expr {$sw_y + 1.81}]
leg [finger $sw_x 0.5 1] [expr {$sw_y + 0.37}] $off_y
tie_up [expr {$sw_x + 0.3}] [expr {$sw_y + 2.1}] 0.08

# NG from the Metal4 line to the first strip
set x [strip $sw_x 0.5 0]
via via2 $x [expr {$low_yc + 0.25}] v h
hwire metal3 [expr {$x - 0.15}] [expr {$ng_low_x + 0.2}] [expr {$low_yc + 0.25}] 0.3
line4 $ng_low_x [list [expr {$low_yc + 0.25}] $drain_y(NG)]

# XMIN: 1/0.5 um, strips CH2_B and VSS
set inv_x [expr {$sw_x - 1.0 - [row_width 1 0.5]}]
device XMIN sg13_lv_nmos $inv_x $sw_y w 1 l 0.5 nf 1 viagate 0
ring_tie [strip $inv_x 0.5 1] [expr {$inv_x + [row_width 1 0.5]}] $low_yc
ring_bridge [expr {$inv_x + [row_width 1 0.5]}] $sw_x $low_yc
tie_up [finger $inv_x 0.5 0] [expr {$sw_y + 2.1}] 0.08

# XMIP: 1/0.5 um in its own n-well on VDD, strips CH2_B and VDD
set pinv_x [expr {$inv_x - 3.0 - [row_width 1 0.5]}]
device XMIP sg13_lv_pmos $pinv_x $sw_y w 1 l 0.5 nf 1 viagate 0
ring_tie [strip $pinv_x 0.5 1] [expr {$pinv_x + [row_width 1 0.5]}] $low_yc

foreach x0 [list $pinv_x $inv_x] {
    bottom_gate [finger $x0 0.5 0] [expr {$sw_y + 0.37}]
    top_gate_pad [finger $x0 0.5 0] [expr {$sw_y + 1.81}]
    leg [finger $x0 0.5 0] [expr {$sw_y + 0.37}] $on_y
    leg [strip $x0 0.5 0] [expr {$low_yc - 0.4}] $off_y
}
hwire metal3 [expr {[strip $pinv_x 0.5 0] - 0.3}] [expr {[finger $sw_x 0.5 1] + 0.3}] $off_y 0.3

# XMW5 and XMW4: 2/0.5 um drain switches, strips O5D (O4D) and the pin
set drain_switches [list XMW5 $o5_x O5D IB_CH2B XMW4 $o4_x O4D IB_CH2A]
foreach {name line node pin} $drain_switches {
    set x [expr {$line - 0.51}]
    set y [expr {$low_yc - 1.59}]
    device $name sg13_hv_nmos $x $y w 2 l 0.5 nf 1 viagate 0
    stack $line [expr {$low_yc + 0.5}] 1 3
    line4 $line [list [expr {$low_yc + 0.5}] $drain_y($node)]
    bottom_gate [finger $x 0.5 0] [expr {$y + 0.37}]
    top_gate_pad [finger $x 0.5 0] [expr {$y + 2.81}]
    leg [finger $x 0.5 0] [expr {$y + 0.37}] $on_y
    tie_up [finger $x 0.5 0] [expr {$y + 3.1}] 0.08
    port_at $pin metal2 [strip $x 0.5 1] $low_yc
}
hwire metal3 [expr {[finger $pinv_x 0.5 0] - 0.3}] [expr {[finger $o4_x 0.5 0] + 0.3}] $on_y 0.3
port_at CH2_ON metal3 [expr {[finger $pinv_x 0.5 0] - 0.1}] $on_y

#------------------------------------------------------------------------------
# PMOS pair
#------------------------------------------------------------------------------
# Two rows of three groups: XMP2 (B) left and right, each in an n-well on S2,
# and XMP1 (A) in the middle in an n-well on VDD, 3 um apart for NW.b1. A
# group of B holds eight 10/1 um fingers of XMP2 and A four of XMP1 in each
# row, so both devices share the block's centre. The outer finger of every
# group is a dummy whose strips are tied to the ring.

set pair_y     [expr {$stack_top + 2.54}]
set pair_pitch 11.18
set group_gap  3.0
set b_width    [row_width 10 1]
set a_width    [row_width 6 1]
set a_x        [expr {$b_width + $group_gap}]
set br_x       [expr {$a_x + $a_width + $group_gap}]
set pair_right [expr {$br_x + $b_width}]

set res_x   [expr {$pair_right + 2.0}]
set s2_x    [expr {$res_x + 1.06}]
set vdd_a_x 20.4

for {set r 0} {$r < 2} {incr r} {
    set y [expr {$pair_y + $r * $pair_pitch}]
    set yc [expr {$y + 5.59}]

    # 80/1 um a unit as eight fingers of 10 um, as in the schematic
    device XPBL$r sg13_lv_pmos 0     $y w 10 l 1 nf 10 viagate 0
    device XPA$r  sg13_lv_pmos $a_x  $y w 10 l 1 nf 6  viagate 0
    device XPBR$r sg13_lv_pmos $br_x $y w 10 l 1 nf 10 viagate 0

    # Ends tied to the ring. The generator's conn_gates would put the dummy
    # gates on PG, where LVS keeps them as devices, so the top gate
    # contacts are joined here without the dummies, whose gates go to the
    # ring as well.
    foreach x0 [list 0 $a_x $br_x] nf {10 6 10} {
        set x1 [expr {$x0 + [row_width $nf 1]}]
        ring_tie [strip $x0 1 0] $x0 $yc
        ring_tie [strip $x0 1 $nf] $x1 $yc
        rect metal1 [finger $x0 1 1] [expr {$yc + 5.14}] [finger $x0 1 [expr {$nf - 2}]] [expr {$yc + 5.30}]
        foreach k [list 0 [expr {$nf - 1}]] {
            set x [finger $x0 1 $k]
            rect metal1 [expr {$x - 0.15}] [expr {$yc + 5.14}] [expr {$x + 0.15}] [expr {$yc + 5.67}]
        }
    }

    set ng_strips {}
    set s2_strips {}
    foreach x0 [list 0 $br_x] {
        foreach k {2 4 6 8} { lappend ng_strips [strip $x0 1 $k] }
        foreach k {0 1 3 5 7 9 10} { lappend s2_strips [strip $x0 1 $k] }
    }
    set vdd_strips {}
    foreach k {0 1 3 5 6} { lappend vdd_strips [strip $a_x 1 $k] }
    set pg_strips [list [strip $a_x 1 2] [strip $a_x 1 4]]

    bus [expr {$yc + 2.8}] [expr {[lindex $ng_strips 0] - 0.3}] [expr {[lindex $ng_strips end] + 0.3}] 0.4 $ng_strips
    bus [expr {$yc + 1.0}] [expr {[lindex $s2_strips 0] - 0.3}] [expr {$s2_x + 0.3}] 0.4 $s2_strips
    bus [expr {$yc - 1.0}] [expr {[lindex $vdd_strips 0] - 0.3}] [expr {[lindex $vdd_strips end] + 0.3}] 0.4 $vdd_strips
    bus [expr {$yc - 2.8}] [expr {[lindex $pg_strips 0] - 0.3}] [expr {[lindex $pg_strips end] + 0.3}] 0.4 $pg_strips

    # gate bars of the three groups onto one Metal3 bus
    set gate_y [expr {$yc + 5.22}]
    foreach x [list [finger 0 1 1] [finger 0 1 8] [finger $a_x 1 3] [finger $br_x 1 1] [finger $br_x 1 8]] {
        via via1 $x $gate_y h v
        via via2 $x $gate_y v h
        patch metal2 $x $gate_y 0.25 0.155
    }
    hwire metal3 [finger 0 1 0] [finger $br_x 1 9] $gate_y 0.3

    lappend pair_ng [expr {$yc + 2.8}]
    lappend pair_s2 [expr {$yc + 1.0}]
    lappend pair_vdd [expr {$yc - 1.0}]
    lappend pair_pg [expr {$yc - 2.8}] $gate_y
}
set pair_top [expr {$pair_y + 2 * $pair_pitch}]

#------------------------------------------------------------------------------
# Reference resistor
#------------------------------------------------------------------------------
# 1/180.92 um as ten fingers beside the pair, so both contacts lie at the
# bottom corners: S2 on the left, VDD on the right. Magic extracts the
# length along the centre line, bends and heads included. No contact bar
# (CntB.h1) and no vias, whose Metal2 falls below the minimum area.

set res_y    [expr {$pair_y + 0.5}]
set res_fingers 10
set res_l    17.62
set res_width [expr {$res_fingers * 1.0 + ($res_fingers - 1) * 0.48 + 1.12}]
device XR1 rppd $res_x $res_y w 1 l $res_l nx $res_fingers snake 1 bar 0 vias 0
set res_vdd_x [expr {$res_x + $res_width - 1.06}]
set head_y [expr {$res_y + 0.71}]

# The generator stops the far contact head 0.13 um short of the body, which
# leaves that end open; poly closes the gap.
patch poly $res_vdd_x [expr {$res_y + 0.895}] 0.5 0.095

stack $s2_x $head_y 0 3
line4 $s2_x [concat $head_y $pair_s2]
stack $res_vdd_x $head_y 0 3

#------------------------------------------------------------------------------
# Start-up
#------------------------------------------------------------------------------
# XMS3 is one row of four 0.3/10 um thick-oxide fingers in series under
# one gate bar, from VDD on strip 0 to ST on strip 4. Its strips carry no
# vias of the generator's, whose Metal2 would fall below the minimum area.

set start_y  [expr {$pair_top + 2.0}]
set start_yc [expr {$start_y + 0.74}]
set st_y     [expr {$start_yc + 2.1}]
set pg_top   [expr {$st_y + 0.6}]
set vdd_y    [expr {$pg_top + 0.8}]
set ng_y     [expr {$start_y - 0.86}]

device XMS3 sg13_hv_pmos 0 $start_y w 0.3 l 10 nf 4 viagate 0 conn_gates 1 viasrc 0 viadrn 0
rect metal1 0 [expr {$start_yc - 0.105}] [strip 0 10 0] [expr {$start_yc + 0.105}]
for {set k 1} {$k < 4} {incr k} {
    set x [strip 0 10 $k]
    rect metal1 [expr {$x - 0.3}] [expr {$start_yc - 0.105}] [expr {$x + 0.3}] [expr {$start_yc + 0.105}]
}
set x [strip 0 10 4]
rect metal1 [expr {$x - 0.3}] [expr {$start_yc - 0.105}] [expr {$x + 0.15}] [expr {$start_yc + 0.105}]

# VDD from strip 0 up to the rail
via via1 [strip 0 10 0] $start_yc h v
leg [strip 0 10 0] $start_yc $vdd_y

# NG onto the gate bar from its Metal4 line
set x [finger 0 10 3]
via via1 $x [expr {$start_yc - 0.37}] h v
stack $x [expr {$start_yc - 0.37}] 1 3
line4 $ng_x [concat $drain_y(NG) $pair_ng [expr {$start_yc - 0.37}]]

# XMS2: 1/4 um, strips ST and VSS, gate NG
set s2dev_x [expr {[row_width 4 10] + 1.5}]
set s2dev_y [expr {$start_yc - 1.09}]
device XMS2 sg13_lv_nmos $s2dev_x $s2dev_y w 1 l 4 nf 1 viagate 0
ring_tie [strip $s2dev_x 4 1] [expr {$s2dev_x + [row_width 1 4]}] $start_yc
set x [finger $s2dev_x 4 0]
via via1 $x [expr {$s2dev_y + 0.37}] h v
leg $x [expr {$s2dev_y + 0.37}] $ng_y
hwire metal3 [expr {$ng_x - 0.3}] [expr {$x + 0.3}] $ng_y 0.3
via via3 $ng_x $ng_y h v

# ST: strip 4 of XMS3 to strip 0 of XMS2 on Metal2, then up to its track
set x [strip 0 10 4]
via via1 $x $start_yc h v
hwire metal2 $x [strip $s2dev_x 4 0] $start_yc 0.2
leg [strip $s2dev_x 4 0] $start_yc $st_y

# XMS1: 0.3/4 um, strips PG and VSS, gate ST; no generator vias, as XMS3
set s1dev_x [expr {$s2dev_x + [row_width 1 4] + 1.0}]
device XMS1 sg13_lv_nmos $s1dev_x $start_y w 0.3 l 4 nf 1 viagate 0 viasrc 0 viadrn 0
ring_bridge [expr {$s2dev_x + [row_width 1 4]}] $s1dev_x $start_yc
set x [strip $s1dev_x 4 1]
rect metal1 [expr {$x - 0.45}] [expr {$start_yc - 0.105}] [expr {$s1dev_x + [row_width 1 4]}] [expr {$start_yc + 0.105}]
set x [strip $s1dev_x 4 0]
rect metal1 [expr {$x - 0.15}] [expr {$start_yc - 0.105}] [expr {$x + 0.45}] [expr {$start_yc + 0.105}]
via via1 $x $start_yc h v
leg $x $start_yc $pg_top
set x [finger $s1dev_x 4 0]
via via1 $x [expr {$start_y + 1.11}] h v
leg $x [expr {$start_y + 1.11}] $st_y
hwire metal3 [expr {[strip $s2dev_x 4 0] - 0.3}] [expr {$x + 0.3}] $st_y 0.3
hwire metal3 [expr {$pg_x - 0.3}] [expr {[strip $s1dev_x 4 0] + 0.3}] $pg_top 0.3
line4 $pg_x [concat $drain_y(PG) $pair_pg $pg_top]

#------------------------------------------------------------------------------
# Supplies and ports
#------------------------------------------------------------------------------

# VDD rail along the top, down to XMP1's buses, the resistor and XMIP
set left_x [expr {$pinv_x - 1.5}]
hwire metal3 [expr {$left_x - 0.3}] [expr {$res_vdd_x + 0.3}] $vdd_y 0.5
line4 $vdd_a_x [concat $pair_vdd $vdd_y]
line4 $res_vdd_x [list $head_y $vdd_y]
vwire metal4 $left_x [expr {$low_yc - 0.2}] [expr {$vdd_y + 0.2}] 0.4
via via3 $left_x $vdd_y h v
stack [expr {$pinv_x - 0.25}] $low_yc 0 3
hwire metal4 $left_x [expr {$pinv_x - 0.25}] $low_yc 0.4
port_at VDD metal3 [expr {$left_x + 0.5}] $vdd_y

# VSS: Metal2 up the stacks' right ring to the resistor's ring and the
# start-up sinks
vwire metal2 $vss_x 0.2 [expr {$start_yc + 0.1}] 0.2
for {set r 0} {$r < 7} {incr r} {
    via via1 $vss_x [expr {$r * $stack_pitch + 2.59}] v v
}
set x [expr {$res_x + $res_width}]
via via1 $x [expr {$res_y + 10.0}] v h
hwire metal2 $x $vss_x [expr {$res_y + 10.0}] 0.2
set x [expr {$s1dev_x + [row_width 1 4]}]
via via1 $x $start_yc v h
hwire metal2 $x $vss_x $start_yc 0.2
port_at VSS metal2 $vss_x [expr {$stack_top / 2.0}]

paint_cuts
paint_ports

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------
write_cell bias 0.3
quit -noprompt
