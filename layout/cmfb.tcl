#------------------------------------------------------------------------------
# cmfb.tcl  layout of the CMFB amplifier from the kit's generators
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# Output folder
#------------------------------------------------------------------------------
# LAYOUT_DIR overrides the default build/layout of the project that holds
# this script, so that a copy of the project rebuilds its own. The subcells
# are kept in a folder of their own, because the OTA's script clears the
# generated cells beside its own output.

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(LAYOUT_DIR)] && $env(LAYOUT_DIR) ne ""} {
    set out [file normalize $env(LAYOUT_DIR)]
} else {
    set out [file join $root build layout]
}
set cells [file join $out cmfb_cells]
file mkdir $cells
cd $cells
crashbackups stop
drc off
foreach stale [glob -nocomplain -directory $cells *.mag] {
    file delete $stale
}
load cmfb -silent
cellname delete (UNNAMED)

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------
source [file join $root layout draw.tcl]

set cuts {}

# a top-cell port on metal that is already drawn at (x, y)
set ports {}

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

set bottom_top 7.36
set stack_y    [expr {$bottom_top + 0.8}]
set order {OUTN VCM OUTP FSN FSR FSP REF DUM VPU VCMFB NK VDD SB2 SB1 SA2 SA1 IB_CMFB}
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

# self-cascodes: a 1/4 um foot under a 4/4 um head of the same gate. The
# foot's strip 0 is VSS and its strip 1 meets the head's source above.
set cascode_x [expr {$sink_x + 0.6}]
ring_bridge $sink_x $cascode_x 0
foreach {head foot drain gate} {
    XMY1 XMY2 DUM   DUM
    XMR1 XMR2 REF   REF
    XMS1 XMS2 VCMFB REF
    XMQ1 XMQ2 VPU   REF
} {
    device $foot sg13_lv_nmos $cascode_x 0 w 1 l 4 nf 1 viagate 0
    device $head sg13_lv_nmos $cascode_x 2.18 w 4 l 4 nf 1 viagate 0
    ring_tie [strip $cascode_x 4 0] $cascode_x 1.09
    vwire metal2 [strip $cascode_x 4 1] 1.46 2.9 0.2
    set x [finger $cascode_x 4 0]
    via via1 $x 1.81 h v
    via via1 $x 2.55 h v
    vwire metal2 $x 1.81 2.55 0.2
    bottom_strip $drain $cascode_x 4 0 $bottom_top
    bottom_gate $gate $cascode_x 4 0 $bottom_top
    set cascode_x [expr {$cascode_x + [row_width 1 4]}]
}

#------------------------------------------------------------------------------
# PMOS row
#------------------------------------------------------------------------------
# The VDD devices stand in one n-well as four groups of equal-height cells:
# XMD, XMH, XMPK, and XMPB with the four tails. The sense pairs follow,
# each in a well of its own source, 3 um apart for NW.b1.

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

# XMPK: 3/6 um, VDD on strip 1
set next [expr {$x + 0.6}]
ring_bridge $x $next $top_y
set x $next
device XMPK sg13_lv_pmos $x $top_y w 3 l 6 nf 1 viagate 0
ring_tie [strip $x 6 1] [expr {$x + [row_width 1 6]}] [expr {$top_y + 2.09}]
top_strip NK $x 6 0
top_gate IB_CMFB $x 6 0
set x [expr {$x + [row_width 1 6]}]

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

# sense pairs: 20/1 um as two 10 um fingers, sources on the outer strips
set x [expr {$x + 3.0}]
set yc [expr {$top_y + 5.59}]
foreach name {XMA1 XMA2 XMB1 XMB2} source {SA1 SA2 SB1 SB2} drain {DUM REF DUM REF} \
    gate {FSP FSR FSN FSR} {
    device $name sg13_lv_pmos $x $top_y w 10 l 1 nf 2 viagate 0 conn_gates 1
    ring_tie [strip $x 1 0] $x $yc
    ring_tie [strip $x 1 2] [expr {$x + [row_width 2 1]}] $yc
    top_strip $drain $x 1 1
    top_gate $gate $x 1 0
    top_ring $source [finger $x 1 1]
    set x [expr {$x + [row_width 2 1] + 3.0}]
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

set res_y [snap [expr {$top_y + 13.18 + 1.5}]]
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
# Two repairs of the resistor cells are made in the GDS. At the far head,
# SalBlock (28/0) of the cell grows into the gap that the poly patch closes
# and ends on the contact (Sal.e, Rppd.c), so it is cut back to the body's
# lower edge as at the near head. Magic writes rppd without EXTBlock
# (111/0), without which no extraction sees a resistor, so the resistor's
# poly (5/0 at the heads, 128/0 over the body) grown by 0.18 um (Rppd.d) is
# added, with the 0.12 um gaps between the fingers filled (EXTB.b).

select top cell
save cmfb
writeall force
set gds [file join $out cmfb.gds]
gds write $gds

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set repair {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly, body = layout.layer(5, 0), layout.layer(128, 0)
salblock, block = layout.layer(28, 0), layout.layer(111, 0)
grow, close = round(0.18 / layout.dbu), round(0.2 / layout.dbu)
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    outline = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).merged()
    cell.shapes(block).insert(outline.sized(grow).sized(close).sized(-close))
    lower = db.Region(cell.shapes(body)).bbox().bottom
    kept = db.Region(cell.shapes(salblock))
    kept &= db.Region(db.Box(kept.bbox().left, lower, kept.bbox().right, kept.bbox().top))
    cell.shapes(salblock).clear()
    cell.shapes(salblock).insert(kept)
layout.write(sys.argv[1])
}
if {[catch {exec $python -c $repair $gds} problem]} {
    puts stderr "the resistors of $gds were not repaired: $problem"
    file delete $gds
    exit 1
}
puts "wrote $gds"
quit -noprompt
