#------------------------------------------------------------------------------
# cmfb.tcl  layout of the CMFB amplifier from the kit's generators
#------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
open_cell cmfb

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------
# The generator places the corner of its fixed box (the guard ring's centre
# line) at the box. Strips of a finger row lie 0.51 um inside the ring and
# l + 0.38 um apart, and the ring is w + 1.18 um high. Seen from the ring
# on the channel side, a strip's metal ends 0.62 um in and the gate contact
# lies 0.37 um in, whatever w is.

proc device {name type x y args} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$type $name {*}$args guard 1 doports 0
}

proc finger {x0 l k} { return [expr {[strip $x0 $l $k] + ($l + 0.38) / 2.0}] }

# Metal1 between the facing rings of two neighbouring groups. Rings of
# different heights are never overlapped, since their contact rows would
# not line up.
proc ring_bridge {x1 x2 y} {
    rect metal1 [expr {$x1 - 0.08}] [expr {$y - 0.08}] [expr {$x2 + 0.08}] [expr {$y + 0.08}]
}

#------------------------------------------------------------------------------
# Channel
#------------------------------------------------------------------------------
# Horizontal Metal3 tracks between the PMOS row above and the NMOS row
# below. The PMOS row comes down to them on Metal2 and the NMOS row comes up
# on Metal4, so the two rows never meet. Nets that only the PMOS row and the
# resistors use have the top tracks, so the resistors' Metal4 drops end
# above every Metal4 riser of the NMOS row.

set bottom_top 10.18
set stack_y    [expr {$bottom_top + 0.8}]
set order {OUTN VCM OUTP FSN FSR FSP REF DUM VPU VCMFB NK SC NQ SQR VB VDD SB2 SB1 SA2 SA1 IB_CMFB}
foreach net $order index [lsearch -all $order *] {
    set track_y($net) [snap [expr {$stack_y + 1.0 + 0.6 * $index}]]
    set track_x($net) {}
}
set top_y [snap [expr {$track_y(IB_CMFB) + 1.0}]]

proc reach {net x} { lappend ::track_x($net) $x }

# Metal2 down from the PMOS row
proc column {net x y} {
    set target $::track_y($net)
    vwire metal2 $x $y $target 0.2
    via via2 $x $target v h
    reach $net $x
}

# Metal2 up from the NMOS row to a via stack, then Metal4 to the track
proc riser {net x y} {
    set target $::track_y($net)
    vwire metal2 $x $y $::stack_y 0.2
    stack $x $::stack_y 1 3
    vwire metal4 $x $::stack_y $target 0.2
    via via3 $x $target h v
    reach $net $x
}

# Metal4 down from a resistor contact
proc drop {net x y} {
    set target $::track_y($net)
    stack $x $y 0 3
    vwire metal4 $x $y $target 0.2
    via via3 $x $target h v
    reach $net $x
}

proc paint_tracks {} {
    foreach net [array names ::track_y] {
        set xs [lsort -real $::track_x($net)]
        if {[llength $xs] == 0} { continue }
        hwire metal3 [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] \
            $::track_y($net) 0.3
    }
}

# terminals of the PMOS row, whose rings stand on top_y
proc top_strip {net x0 l k} { column $net [strip $x0 $l $k] [expr {$::top_y + 0.72}] }

proc top_gate {net x0 l k} {
    set x [finger $x0 $l $k]
    set y [expr {$::top_y + 0.37}]
    via via1 $x $y h v
    column $net $x $y
}

proc top_ring {net x} {
    via via1 $x $::top_y h v
    column $net $x $::top_y
}

# terminals of the NMOS row, by the top of their ring
proc bottom_strip {net x0 l k top} { riser $net [strip $x0 $l $k] [expr {$top - 0.72}] }

proc bottom_gate {net x0 l k top} {
    set x [finger $x0 $l $k]
    set y [expr {$top - 0.37}]
    via via1 $x $y h v
    riser $net $x $y
}

#------------------------------------------------------------------------------
# NMOS row
#------------------------------------------------------------------------------
# Three groups of equal-height cells whose rings overlap: the followers,
# with the replica between the two that it matches, the follower sinks and
# the REF and DUM self-cascodes with their copies.

set row_x 0.6

# 20/2 um as four 5 um fingers (ng = 4); sources on strips 0, 2 and 4
set follower_x $row_x
foreach name {XMFP XMFR XMFN} source {FSP FSR FSN} gate {OUTP VCM OUTN} {
    device $name sg13_lv_nmos $follower_x 0 w 5 l 2 nf 4 viagate 0 conn_gates 1
    foreach k {0 2 4} { bottom_strip $source $follower_x 2 $k 6.18 }
    foreach k {1 3} { bottom_strip VDD $follower_x 2 $k 6.18 }
    bottom_gate $gate $follower_x 2 0 6.18
    set follower_x [expr {$follower_x + [row_width 4 2]}]
}

# 1/4 um sinks; strip 1 is VSS
set sink_x [expr {$follower_x + 0.6}]
ring_bridge $follower_x $sink_x 0
foreach name {XMKP XMKR XMKN XMKD} drain {FSP FSR FSN NK} {
    device $name sg13_lv_nmos $sink_x 0 w 1 l 4 nf 1 viagate 0
    ring_tie [strip $sink_x 4 1] [expr {$sink_x + [row_width 1 4]}] 1.09
    bottom_strip $drain $sink_x 4 0 2.18
    bottom_gate NK $sink_x 4 0 2.18
    set sink_x [expr {$sink_x + [row_width 1 4]}]
}

# XMCB and XMQH: 1/4 um diodes, VB on NQ and NQ on SQR
foreach name {XMCB XMQH} drain {VB NQ} source {NQ SQR} {
    device $name sg13_lv_nmos $sink_x 0 w 1 l 4 nf 1 viagate 0
    bottom_strip $drain $sink_x 4 0 2.18
    bottom_gate $drain $sink_x 4 0 2.18
    bottom_strip $source $sink_x 4 1 2.18
    set sink_x [expr {$sink_x + [row_width 1 4]}]
}

# XMQF: 0.62/10 um, SQR on strip 0 and VSS on strip 1, gate NQ
set next [expr {$sink_x + 0.6}]
ring_bridge $sink_x $next 0
set sink_x $next
device XMQF sg13_lv_nmos $sink_x 0 w 0.62 l 10 nf 1 viagate 0
ring_tie [strip $sink_x 10 1] [expr {$sink_x + [row_width 1 10]}] 0.9
# the VSS strip's own Metal2 is below the minimum area (M2.d)
patch metal2 [strip $sink_x 10 1] 0.9 0.15 0.28
bottom_strip SQR $sink_x 10 0 1.8
bottom_gate NQ $sink_x 10 0 1.8
set sink_x [expr {$sink_x + [row_width 1 10]}]

# self-cascodes: a 2.5/10 um foot under a 4/4 um head of the same gate, the
# head in a ring of its own 1.32 um above the foot's and strapped to it on
# Metal1. The foot's strip 0 is VSS; its strip 1 (SR) and its gate jog on
# Metal2 across the gap to the head's strip 1 and bottom gate contact.
set cascode_x [expr {$sink_x + 0.6}]
ring_bridge $sink_x $cascode_x 0
set head_y 5.0
foreach {head foot drain gate} {
    XMY1 XMY2 DUM   DUM
    XMR1 XMR2 REF   REF
    XMS1 XMS2 SC    REF
    XMQ1 XMQ2 VPU   REF
} {
    device $foot sg13_lv_nmos $cascode_x 0 w 2.5 l 10 nf 1 viagate 0
    device $head sg13_lv_nmos $cascode_x $head_y w 4 l 4 nf 1 viagate 0
    ring_tie [strip $cascode_x 10 0] $cascode_x 1.84
    rect metal1 [expr {$cascode_x - 0.08}] 3.6 [expr {$cascode_x + 0.08}] [expr {$head_y + 0.08}]

    # source of the head
    set low [strip $cascode_x 10 1]
    set high [strip $cascode_x 4 1]
    vwire metal2 $low 2.96 4.55 0.2
    hwire metal2 $high $low 4.45 0.2
    vwire metal2 $high 4.35 [expr {$head_y + 0.72}] 0.2

    # gate
    set low [finger $cascode_x 10 0]
    set high [finger $cascode_x 4 0]
    via via1 $low 3.31 h v
    via via1 $high [expr {$head_y + 0.37}] h v
    vwire metal2 $low 3.31 4.05 0.2
    hwire metal2 $high $low 3.95 0.2
    vwire metal2 $high 3.85 [expr {$head_y + 0.37}] 0.2

    bottom_strip $drain $cascode_x 4 0 $bottom_top
    bottom_gate $gate $cascode_x 4 0 $bottom_top
    set cascode_x [expr {$cascode_x + [row_width 1 10]}]
}

# XMSC: 4/4 um cascode of the REF copy, VCMFB on strip 0 and SC on strip 1,
# gate VB
set x [expr {$cascode_x + 0.6}]
ring_bridge $cascode_x $x 0
device XMSC sg13_lv_nmos $x 0 w 4 l 4 nf 1 viagate 0
bottom_strip VCMFB $x 4 0 5.18
bottom_strip SC $x 4 1 5.18
bottom_gate VB $x 4 0 5.18

#------------------------------------------------------------------------------
# PMOS row
#------------------------------------------------------------------------------
# The VDD devices stand in one n-well as four groups of equal-height cells:
# XMD, XMH, XMPK with XMPN, and XMPB with the four tails. The sense quad follows,
# every finger in a well of its own, 3 um apart for NW.b1.

set pmos_x 1.2

# XMD: 24/6 um as three 8 um fingers, the finger of the OTA's control
# tail, so that their ratio holds; VDD on strips 0 and 2
device XMD sg13_lv_pmos $pmos_x $top_y w 8 l 6 nf 3 viagate 0 conn_gates 1
set yc [expr {$top_y + 4.59}]
ring_tie [strip $pmos_x 6 0] $pmos_x $yc
top_strip VDD $pmos_x 6 2
top_strip VCMFB $pmos_x 6 1
top_strip VCMFB $pmos_x 6 3
top_gate VCMFB $pmos_x 6 0
top_ring VDD [finger $pmos_x 6 1]
set x [expr {$pmos_x + [row_width 3 6]}]

# XMH: 15.6/6 um as two 7.8 um fingers
set next [expr {$x + 0.6}]
ring_bridge $x $next $top_y
set x $next
device XMH sg13_lv_pmos $x $top_y w 7.8 l 6 nf 2 viagate 0 conn_gates 1
set yc [expr {$top_y + 4.49}]
ring_tie [strip $x 6 0] $x $yc
ring_tie [strip $x 6 2] [expr {$x + [row_width 2 6]}] $yc
top_strip VPU $x 6 1
top_gate IB_CMFB $x 6 0
set x [expr {$x + [row_width 2 6]}]

# XMPK and XMPN: 3/6 um each, VDD on strip 1
set next [expr {$x + 0.6}]
ring_bridge $x $next $top_y
set x $next
foreach name {XMPK XMPN} drain {VB NK} {
    device $name sg13_lv_pmos $x $top_y w 3 l 6 nf 1 viagate 0
    ring_tie [strip $x 6 1] [expr {$x + [row_width 1 6]}] [expr {$top_y + 2.09}]
    top_strip $drain $x 6 0
    top_gate IB_CMFB $x 6 0
    set x [expr {$x + [row_width 1 6]}]
}

# XMPB: 12/6 um as two 6 um fingers, the tails' own finger
set next [expr {$x + 0.6}]
ring_bridge $x $next $top_y
set x $next
device XMPB sg13_lv_pmos $x $top_y w 6 l 6 nf 2 viagate 0 conn_gates 1
set yc [expr {$top_y + 3.59}]
ring_tie [strip $x 6 0] $x $yc
ring_tie [strip $x 6 2] [expr {$x + [row_width 2 6]}] $yc
top_strip IB_CMFB $x 6 1
top_gate IB_CMFB $x 6 0
set x [expr {$x + [row_width 2 6]}]

# tails: 6/6 um each, VDD on strip 1
foreach name {XMTA1 XMTA2 XMTB1 XMTB2} drain {SA1 SA2 SB1 SB2} {
    device $name sg13_lv_pmos $x $top_y w 6 l 6 nf 1 viagate 0
    ring_tie [strip $x 6 1] [expr {$x + [row_width 1 6]}] $yc
    top_strip $drain $x 6 0
    top_gate IB_CMFB $x 6 0
    set x [expr {$x + [row_width 1 6]}]
}

#------------------------------------------------------------------------------
# Sense quad
#------------------------------------------------------------------------------
# Each sense device is two 10/1 um fingers, each in an n-well on its own
# source, placed on the diagonals of two rows so that all four devices share
# one centroid:
#
#   upper   dummy  XMA1A  XMA2A  XMB2A  XMB1A  dummy
#   lower   dummy  XMB1B  XMB2B  XMA2B  XMA1B  dummy
#
# A dummy well on VDD ends every row. The quad stands clear of the
# resistors, so its upper row fits beside them. The upper row's terminals
# come down onto local Metal3 tracks between the rows, and each local track
# drops to its channel track through a gap of the lower row.

# 3 um right of the two resistors, each 49 bends of 0.98 um plus its heads
set quad_x      [expr {2 * (49 * 0.98 + 1.62) + 3.0}]
set quad_pitch  [expr {[row_width 1 1] + 3.0}]
set quad_height 11.18
set local_order {VDD SA1 SA2 SB1 SB2 DUM REF FSP FSR FSN}
foreach net $local_order index [lsearch -all $local_order *] {
    set local_y($net) [snap [expr {$top_y + $quad_height + 0.9 + 0.6 * $index}]]
    set local_x($net) {}
}
set upper_y [snap [expr {$top_y + $quad_height + 0.9 + 0.6 * [llength $local_order]}]]

# Metal2 down onto a local track
proc local_stub {net x y} {
    set target $::local_y($net)
    vwire metal2 $x $y $target 0.2
    via via2 $x $target v h
    lappend ::local_x($net) $x
}

# one finger: strip 0 is the source and holds the ring, strip 1 the drain
proc sense_finger {name x y} {
    device $name sg13_lv_pmos $x $y w 10 l 1 nf 1 viagate 0
    ring_tie [strip $x 1 0] $x [expr {$y + 5.59}]
}

# a dummy: both strips and the gate on its own ring, which is VDD
proc sense_dummy {name x y} {
    device $name sg13_lv_pmos $x $y w 10 l 1 nf 1 viagate 0
    ring_tie [strip $x 1 0] $x [expr {$y + 5.59}]
    ring_tie [strip $x 1 1] [expr {$x + [row_width 1 1]}] [expr {$y + 5.59}]
    set gate_x [finger $x 1 0]
    rect metal1 [expr {$gate_x - 0.1}] $y [expr {$gate_x + 0.1}] [expr {$y + 0.37}]
    via via1 $gate_x $y h v
}

set lower {
    XMDL0 - - -
    XMB1B SB1 DUM FSN
    XMB2B SB2 REF FSR
    XMA2B SA2 REF FSR
    XMA1B SA1 DUM FSP
    XMDL5 - - -
}
set upper {
    XMDU0 - - -
    XMA1A SA1 DUM FSP
    XMA2A SA2 REF FSR
    XMB2A SB2 REF FSR
    XMB1A SB1 DUM FSN
    XMDU5 - - -
}

set x $quad_x
foreach {name source drain gate} $lower {
    if {$source eq "-"} {
        sense_dummy $name $x $top_y
        column VDD [finger $x 1 0] $top_y
    } else {
        sense_finger $name $x $top_y
        top_strip $source $x 1 0
        top_strip $drain $x 1 1
        top_gate $gate $x 1 0
    }
    set x [expr {$x + $quad_pitch}]
}

set x $quad_x
foreach {name source drain gate} $upper {
    if {$source eq "-"} {
        sense_dummy $name $x $upper_y
        local_stub VDD [finger $x 1 0] $upper_y
    } else {
        sense_finger $name $x $upper_y
        local_stub $source [strip $x 1 0] [expr {$upper_y + 0.72}]
        local_stub $drain [strip $x 1 1] [expr {$upper_y + 0.72}]
        set gate_x [finger $x 1 0]
        via via1 $gate_x [expr {$upper_y + 0.37}] h v
        local_stub $gate $gate_x [expr {$upper_y + 0.37}]
    }
    set x [expr {$x + $quad_pitch}]
}

# two drops in each gap of the lower row, clear of the strips' Metal2
foreach net $local_order index [lsearch -all $local_order *] {
    set gap [expr {$index / 2}]
    set x [expr {$quad_x + $gap * $quad_pitch + ($index % 2 ? 4.8 : 3.0)}]
    via via2 $x $local_y($net) v h
    lappend local_x($net) $x
    column $net $x $local_y($net)
}

foreach net $local_order {
    set xs [lsort -real $local_x($net)]
    hwire metal3 [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $local_y($net) 0.3
}

#------------------------------------------------------------------------------
# Degeneration resistors
#------------------------------------------------------------------------------
# 770/0.5 um each as 50 fingers, so both contacts lie at the bottom
# corners. Magic extracts the length along the centre line, 0.48 um more
# for each of the 49 bends and 0.4 um more at the heads, so fingers of
# 14.92 um give 769.92 um. No contact bar (CntB.h1) and no vias, whose
# Metal2 falls below the minimum area. The two rings overlap on their
# shared side, where XRB draws no contacts. That also makes XRB a cell of
# its own: a second rppd of the same parameters redraws the first one's
# cell at the new place.

set res_y [snap [expr {$top_y + 9.18 + 1.5}]]
set res_width [expr {49 * 0.98 + 1.62}]
foreach name {XRA XRB} index {0 1} first {SA1 SB1} second {SA2 SB2} left {1 0} {
    set x [expr {$index * $res_width}]
    device $name rppd $x $res_y w 0.5 l 14.92 nx 50 snake 1 bar 0 vias 0 glc $left
    drop $first [expr {$x + 0.81}] [expr {$res_y + 0.71}]
    drop $second [expr {$x + $res_width - 0.81}] [expr {$res_y + 0.71}]

    # The generator stops the far contact head 0.13 um short of the body,
    # which leaves that end open; poly closes the gap. Magic then reports
    # that parent and child disagree on SalBlock there (see Output).
    patch poly [expr {$x + $res_width - 0.81}] [expr {$res_y + 0.895}] 0.25 0.095
}

#------------------------------------------------------------------------------
# Supplies and ports
#------------------------------------------------------------------------------

# VSS: Metal2 up the left side, from the NMOS rings to the resistor rings
via via1 $row_x 1.0 v h
hwire metal2 0 $row_x 1.0 0.2
vwire metal2 0 0.9 [expr {$res_y + 8.0}] 0.2
via via1 0 [expr {$res_y + 8.0}] v v
port_at VSS metal2 0 12.0

# at the left end of each track, clear of its vias
foreach net {VDD VCMFB VPU IB_CMFB OUTP OUTN VCM} {
    port_at $net metal3 [expr {[lindex [lsort -real $track_x($net)] 0] - 0.2}] $track_y($net)
}

paint_tracks
paint_cuts
paint_ports

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------
write_cell cmfb 0.2
quit -noprompt
