#------------------------------------------------------------------------------
# capnet.tcl  layout of the capacitor network from the kit's generators
#------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
open_cell capnet

#------------------------------------------------------------------------------
# Array geometry
#------------------------------------------------------------------------------
# 14 columns of 15 units, in a ring of dummy units. A unit is the
# schematic's 16.28 um square MIM (400 fF); its Metal5 bottom plate is
# 17.48 um square and its TopMetal1 top plate 15.88 um. Bottom plates are
# 1 um apart, above the 0.6 um that wide Metal5 needs.
# Unit (column, row) has its bottom plate's lower-left corner at
# ((column + 1) * pitch, (row + 1) * pitch); the dummies are columns -1 and
# 14 and rows -1 and 15.

set unit   16.28
set plate  17.48
set pitch  18.48
set half   [expr {$plate / 2.0}]
set width  [expr {16 * $pitch - 1.0}]
set height [expr {17 * $pitch - 1.0}]

proc unit_x {column} { return [expr {($column + 1) * $::pitch}] }
proc unit_y {row}    { return [expr {($row + 1) * $::pitch}] }

#------------------------------------------------------------------------------
# Frames
#------------------------------------------------------------------------------
# Side P is drawn in its own frame. Side N's half of the array is side P's
# turned by 180 degrees about the array centre, so every wire of one side has
# its twin on the other and the two Cfb see the same wiring. The pseudo-
# resistors and switches of side N are side P's mirrored about the array's
# horizontal centre line, so both groups stand at the left edge.

set frame plain

proc at {x y} {
    switch $::frame {
        rotate  { return [list [expr {$::width - $x}] [expr {$::height - $y}]] }
        mirror  { return [list $x [expr {$::height - $y}]] }
        default { return [list $x $y] }
    }
}

proc box_at {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] ax1 ay1
    lassign [at $x2 $y2] ax2 ay2
    rect $layer $ax1 $ay1 $ax2 $ay2
}

proc hwire_at {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    box_at $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire_at {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    box_at $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc cut_at {layer x y half} {
    lassign [at $x $y] ax ay
    cut $layer $ax $ay $half
}

proc via_at {kind x y {lower h} {upper h}} {
    lassign [at $x $y] ax ay
    via $kind $ax $ay $lower $upper
}

proc stack_at {x y first last} {
    lassign [at $x $y] ax ay
    stack $ax $ay $first $last
}

proc port_here {name layer x y} {
    lassign [at $x $y] ax ay
    port_at $name $layer $ax $ay
}

# a generator cell centred on (x, y) of the frame; every cell used here is
# symmetric about its centre, so the frames need not turn it
proc device {name type x y halfwidth halfheight args} {
    lassign [at $x $y] ax ay
    set cx [snap [expr {$ax - $halfwidth}]]
    set cy [snap [expr {$ay - $halfheight}]]
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    magic::gencell sg13g2::$type $name {*}$args doports 0
}

#------------------------------------------------------------------------------
# Units
#------------------------------------------------------------------------------
# Every unit is the same cap_cmim without guard ring (guard 1 would make it a
# cap_rfcmim). The dummies have both plates on VSS, so LVS drops them as
# shorted devices.

proc unit_cell {name column row} {
    device $name cap_cmim [expr {[unit_x $column] + $::half}] \
        [expr {[unit_y $row] + $::half}] $::half $::half w $::unit l $::unit
}

for {set column -1} {$column <= 14} {incr column} {
    for {set row -1} {$row <= 15} {incr row} {
        unit_cell XC_${column}_$row $column $row
    }
}

#------------------------------------------------------------------------------
# Plan of each side
#------------------------------------------------------------------------------
# Columns from the left: P N N P P N N P P N N P P N. Each side holds seven
# whole columns, and a 2 um Metal5 tab joins the bottom plates down each
# column. Side P's columns sit at -0.5 pitch from the centre on the sum,
# which puts the centroid of Cin_P 0.1 pitch left of the centre and Cin_N
# 0.1 pitch right. Every column is symmetric about row 7, so a vertical
# gradient cancels exactly. Cfb and Ctest take the middle of the column next
# to the centre: Cfb on row 7 and Ctest on rows 5, 6, 8 and 9 share one
# centroid, 0.5 pitch from the centre.
#
# Top plates join on TopMetal2 lines over the columns through one TopVia2 at
# each unit's centre, so no top-plate wire runs in the gaps over the bottom
# plates. The centre column carries three lines: its input units take the
# one 3.24 um from the column's left edge, Cfb the middle one and Ctest the
# one at 14.24 um. A line near a column's edge fringes onto the bottom
# plates of the next column, so Cfb's line keeps the middle, and where it
# crosses a gap between two plates of one net a TopMetal1 strap of that net
# shields it. The lower input units of the centre column reach the next
# column's input line along their last row; the upper ones leave at the top
# like the other columns.

set input_columns {0 3 4 8 11 12}
set centre_column 7

array set offset {input 3.24 test 14.24 output 8.74}

# centre column of each side, in its own frame: net, first row, last row
set centre(P) {INP 0 4 CTP 5 6 OUTP 7 7 CTP 8 9 INP 10 14}
set centre(N) {INN 0 4 CTN 5 6 OUTN 7 7 CTN 8 9 INN 10 14}

array set role {INP input INN input CTP test CTN test OUTP output OUTN output}
array set input_net {P INP N INN}
array set summing_net {P XP N XN}

#------------------------------------------------------------------------------
# Edge of each side
#------------------------------------------------------------------------------
# A column's bottom plates leave past the dummy row on Metal4: Metal5 grows
# 0.35 um into the gap above row 14 for a row of Via4, and a Metal4 riser
# runs under the dummy to the summing-node bus. The input lines cross the
# dummy on TopMetal2 and land on a TopMetal1 bus beyond it; the Cfb and
# Ctest lines run on to their ports. The summing-node bus lies beyond those
# ports, so that no Cfb or Ctest line crosses it.

set top_edge     [expr {$height}]
set bus_y        [expr {$top_edge + 17.0}]
set input_bus_y  [expr {$top_edge + 9.0}]
set port_end     [expr {$top_edge + 14.0}]
set line_width   3.0
set tab          2.0

proc unit_centre_y {row} { return [expr {[unit_y $row] + $::half}] }

# TopVia2 on a unit's plate at a line's x
proc plate_via {x row} { cut_at via6 $x [unit_centre_y $row] 0.95 }

# a TopMetal2 line whose ends cover a TopVia2 at y1 and y2
proc line {x y1 y2} {
    set half [expr {$::line_width / 2.0}]
    vwire_at metal7 $x [expr {$y1 - $half}] [expr {$y2 + $half}] $::line_width
}

proc summing_exit {column x} {
    set top [expr {[unit_y 14] + $::plate}]
    box_at metal5 [expr {$x - 1.6}] $top [expr {$x + 1.6}] [expr {$top + 0.35}]
    box_at via4 [expr {$x - 1.4}] [expr {$top - 0.18}] [expr {$x + 1.4}] [expr {$top + 0.02}]
    box_at metal4 [expr {$x - 1.5}] [expr {$top - 0.33}] [expr {$x + 1.5}] \
        [expr {$::bus_y + 1.5}]
    lassign [at $x $::bus_y] ax ay
    lappend ::riser_x($::frame) $ax
}

proc input_exit {x} {
    line $x [unit_centre_y 14] $::input_bus_y
    cut_at via6 $x $::input_bus_y 0.95
    lassign [at $x $::input_bus_y] ax ay
    lappend ::input_x($::frame) $ax
}

proc draw_side {side} {
    # bottom plates down each column
    foreach column [concat $::input_columns $::centre_column] {
        set x [expr {[unit_x $column] + $::half}]
        if {$column == $::centre_column} {
            set x [expr {[unit_x $column] + $::offset(input)}]
        }
        for {set row 0} {$row < 14} {incr row} {
            set y [expr {[unit_y $row] + $::plate}]
            box_at metal5 [expr {$x - $::tab / 2.0}] $y [expr {$x + $::tab / 2.0}] [expr {$y + 1.0}]
        }
    }

    # input columns
    foreach column $::input_columns {
        set x [expr {[unit_x $column] + $::half}]
        for {set row 0} {$row <= 14} {incr row} {
            plate_via $x $row
        }
        line $x [unit_centre_y 0] [unit_centre_y 14]
        input_exit $x
        summing_exit $column $x
    }

    # centre column
    set left [unit_x $::centre_column]
    foreach {net first last} $::centre($side) {
        set kind $::role($net)
        set x [expr {$left + $::offset($kind)}]
        for {set row $first} {$row <= $last} {incr row} {
            plate_via $x $row
        }
        line $x [unit_centre_y $first] [unit_centre_y $last]
        if {$kind eq "input" && $last < 7} {
            set next [expr {[unit_x [expr {$::centre_column + 1}]] + $::half}]
            hwire_at metal7 [expr {$x - $::line_width / 2.0}] $next \
                [unit_centre_y $last] $::line_width
        } elseif {$kind eq "input"} {
            input_exit $x
        } else {
            line $x [unit_centre_y $first] [expr {$::port_end - $::line_width / 2.0}]
            if {![info exists ::labelled($net)]} {
                port_here $net metal7 $x [expr {$::port_end - 1.0}]
                set ::labelled($net) 1
            }
        }
    }
    summing_exit $::centre_column [expr {$left + $::offset(input)}]

    # TopMetal1 under the Cfb line across each gap between plates of one net
    set x [expr {$left + $::offset(output)}]
    set previous ""
    for {set row 8} {$row <= 14} {incr row} {
        set net ""
        foreach {name first last} $::centre($side) {
            if {$row >= $first && $row <= $last} { set net $name }
        }
        if {$net eq $previous} {
            box_at metal6 [expr {$x - 2.0}] [unit_centre_y [expr {$row - 1}]] \
                [expr {$x + 2.0}] [unit_centre_y $row]
        }
        set previous $net
    }
}

set riser_x(plain)  {}
set riser_x(rotate) {}
set input_x(plain)  {}
set input_x(rotate) {}

set frame plain
draw_side P
set frame rotate
draw_side N
set frame plain

#------------------------------------------------------------------------------
# Dummy ring
#------------------------------------------------------------------------------
# Neighbouring dummies join on Metal5 across the gap and on a 4 um
# TopMetal1 strap, with a TopVia1 between the two in every gap.

proc ring_join {x1 y1 x2 y2} {
    if {$y1 == $y2} {
        set gap_x [expr {($x1 + $x2) / 2.0 + $::half}]
        set yc [expr {$y1 + $::half}]
        rect metal5 [expr {$gap_x - 0.6}] $y1 [expr {$gap_x + 0.6}] [expr {$y1 + $::plate}]
        rect metal6 [expr {$gap_x - 1.8}] [expr {$yc - 2.0}] [expr {$gap_x + 1.8}] [expr {$yc + 2.0}]
        cut via5 $gap_x $yc 0.31
    } else {
        set gap_y [expr {($y1 + $y2) / 2.0 + $::half}]
        set xc [expr {$x1 + $::half}]
        rect metal5 $x1 [expr {$gap_y - 0.6}] [expr {$x1 + $::plate}] [expr {$gap_y + 0.6}]
        rect metal6 [expr {$xc - 2.0}] [expr {$gap_y - 1.8}] [expr {$xc + 2.0}] [expr {$gap_y + 1.8}]
        cut via5 $xc $gap_y 0.31
    }
}

for {set column -1} {$column < 14} {incr column} {
    foreach row {-1 15} {
        ring_join [unit_x $column] [unit_y $row] [unit_x [expr {$column + 1}]] [unit_y $row]
    }
}
for {set row -1} {$row < 15} {incr row} {
    foreach column {-1 14} {
        ring_join [unit_x $column] [unit_y $row] [unit_x $column] [unit_y [expr {$row + 1}]]
    }
}

#------------------------------------------------------------------------------
# Pseudo-resistor and settle switch
#------------------------------------------------------------------------------
# Drawn for side P in its own frame at the top-left corner, then mirrored
# for side N at the bottom-left. The four 10 um diodes stand in one column:
# the first stage's pair in a well and ring of their own on FBP, 3.5 um
# above the second stage's pair, which leaves NW.b1's 1.8 um between the
# two wells. The second stage shares its ring, and the two 1 um diodes
# stand below in rings of their own, 1.2 um lower so that their n-well
# merges with the second stage's; that well is the quiet node FBCM. Inside
# a ring a device's source and drain pads sit at its ends, l/2 + 0.19 um
# from the centre, and its gate bars on Metal2 run above and below the
# channel.
#
# Metal3 lines beside the column: PRP2 on the left, FBP outermost, 6.5 um
# from PRP2 and beyond the SETTLE line, and PRP1 and XP on the right.
# SETTLE runs down the left from one switch to the other. FBCM runs on
# Metal4 down the right, between the column and the array, from one
# group's rings to the other's.

set group_x     -14.0
set line_prp2   -21.0
set line_fb     -27.5
set line_settle -24.0
set line_prp1   -7.0
set line_x      -5.5
set line_quiet  -3.17

# name, l, centre y, left net, right net, side of the gate
set diodes {
    DA1 10 303.50 FB   PR1 left
    DB1 10 302.02 FB   PR1 right
    DA2 10 297.04 PR2  PR1 right
    DB2 10 295.56 PR2  PR1 left
    DA3 1  292.88 PR2  X   left
    DB3 1  291.40 PR2  X   right
}
set switch_y 286.0

proc net_line {net} {
    switch $net {
        FB  { return $::line_fb }
        PR1 { return $::line_prp1 }
        PR2 { return $::line_prp2 }
        X   { return $::line_x }
    }
}

# source or drain pad to its Metal3 line
proc pad_exit {net l y sign} {
    set pad [expr {$::group_x + $sign * ($l / 2.0 + 0.29)}]
    set target [net_line $net]
    hwire_at metal2 $pad $target $y 0.2
    via_at via2 $target $y h v
    lappend ::line_y($net) $y
}

# Metal1 of the pad grown outward to the minimum area (M1.d), clear of the
# gate contact's corner and of the ring
proc pad_metal {l y sign} {
    set inner [expr {$::group_x + $sign * ($l / 2.0 + 0.12)}]
    set outer [expr {$::group_x + $sign * ($l / 2.0 + 0.42)}]
    box_at metal1 $inner [expr {$y - 0.15}] $outer [expr {$y + 0.15}]
}

# gate bar joined to the pad on one side, making the diode
proc diode_join {l y sign} {
    set inner [expr {$::group_x + $sign * ($l / 2.0 + 0.09)}]
    set outer [expr {$::group_x + $sign * ($l / 2.0 + 0.29)}]
    set bar [expr {$::group_x + $sign * ($l / 2.0 - 0.11)}]
    box_at metal2 $inner [expr {$y - 0.145}] $outer [expr {$y + 0.515}]
    box_at metal2 $bar [expr {$y + 0.225}] $outer [expr {$y + 0.515}]
}

proc draw_group {side} {
    foreach net {FB PR1 PR2 X} { set ::line_y($net) {} }

    foreach {name l y left right gate} $::diodes {
        # 0.3/10 and 0.3/1 um thick-oxide PMOS as in the schematic
        device X$name$side sg13_hv_pmos $::group_x $y [expr {$l / 2.0 + 0.7}] 0.74 \
            w 0.3 l $l nf 1 guard 1
        pad_exit $left $l $y -1
        pad_exit $right $l $y 1
        pad_metal $l $y -1
        pad_metal $l $y 1
        diode_join $l $y [expr {$gate eq "left" ? -1 : 1}]
    }

    # first stage's ring to FBP, between DA1 and DB1
    set ring [expr {$::group_x - 5.7}]
    hwire_at metal1 $ring $::line_fb 302.76 0.2
    stack_at $::line_fb 302.76 0 2
    lappend ::line_y(FB) 302.76

    # later stages' rings to FBCM, between DA2 and DB2 and between DA3 and DB3
    foreach {y l} {296.30 10 292.14 1} {
        set ring [expr {$::group_x + $l / 2.0 + 0.7}]
        hwire_at metal1 $ring $::line_quiet $y 0.2
        stack_at $::line_quiet $y 0 3
    }

    # settle switch: 0.3/4.5 um thick-oxide NMOS, drain on the summing node
    device XSW$side sg13_hv_nmos $::group_x $::switch_y 2.95 0.74 w 0.3 l 4.5 nf 1 guard 1
    pad_exit FB 4.5 $::switch_y -1
    pad_exit X 4.5 $::switch_y 1
    pad_metal 4.5 $::switch_y -1
    pad_metal 4.5 $::switch_y 1

    # gate from the lower bar to the SETTLE line
    set gate_x [expr {$::group_x - 1.0}]
    set turn [expr {$::switch_y - 1.6}]
    via_at via2 $gate_x [expr {$::switch_y - 0.37}] h v
    vwire_at metal3 $gate_x $turn [expr {$::switch_y - 0.37}] 0.3
    hwire_at metal3 $::line_settle $gate_x $turn 0.3

    # substrate ring to the dummy column's Metal5 on VSS
    set tie_x [expr {$::group_x + 2.0}]
    set tie_y [expr {$::switch_y - 2.0}]
    vwire_at metal1 $tie_x $tie_y [expr {$::switch_y - 0.74}] 0.3
    stack_at $tie_x $tie_y 0 4
    hwire_at metal5 $tie_x 0.5 $tie_y 1.0
    if {$side eq "P"} { port_here VSS metal5 -3.0 $tie_y }

    # Metal3 lines
    foreach net {FB PR1 PR2} {
        set ys [lsort -real $::line_y($net)]
        vwire_at metal3 [net_line $net] [expr {[lindex $ys 0] - 0.2}] \
            [expr {[lindex $ys end] + 0.2}] 0.3
    }
    set ys [lsort -real $::line_y(X)]
    vwire_at metal3 $::line_x [expr {[lindex $ys 0] - 0.2}] $::bus_y 0.3
    via_at via3 $::line_x $::bus_y v h
    port_here FB$side metal3 $::line_fb 290.0
}

set frame plain
draw_group P
set frame mirror
draw_group N
set frame plain

# SETTLE down the far left
set settle_top [expr {$switch_y - 1.6}]
vwire metal3 $line_settle [expr {$height - $settle_top - 0.15}] [expr {$settle_top + 0.15}] 0.3
port_at SETTLE metal3 $line_settle [expr {$height / 2.0}]

#------------------------------------------------------------------------------
# Quiet node
#------------------------------------------------------------------------------
# FBCM is the middle of two 770/0.5 um rppd from FBP and FBN, with both
# heads at their lower corners; Magic extracts 0.48 um more for each bend
# and 0.4 um more at the heads. XRQP is 20 fingers of 38.02 um (769.92
# um) and XRQN 18 of 42.31 um (770.14 um), since a second rppd of the same
# parameters would redraw the first one's cell, and a ring without its
# upper contacts broke Rppd.a at the bends. Each stands in the left column
# below its group, FBP or FBN on its left head and FBCM on its right, where
# the Metal4 line of FBCM passes.

proc quiet_resistor {name fingers l y0 feedback_top} {
    set width [expr {($fingers - 1) * 0.98 + 1.62}]
    set x0 [expr {$::line_quiet + 0.81 - $width}]
    set left [expr {$x0 + 0.81}]
    set head [expr {$y0 + 0.71}]
    box values [snap $x0]um [snap $y0]um [snap $x0]um [snap $y0]um
    magic::gencell sg13g2::rppd $name w 0.5 l $l nx $fingers snake 1 bar 0 vias 0 \
        guard 1 doports 0
    patch poly $::line_quiet [expr {$y0 + 0.895}] 0.25 0.095

    # feedback head on Metal2 to the feedback line, quiet head up to Metal4
    stack $left $head 0 1
    hwire metal2 $::line_fb $left $head 0.2
    via via2 $::line_fb $head h v
    vwire metal3 $::line_fb [expr {min($head, $feedback_top) - 0.2}] \
        [expr {max($head, $feedback_top) + 0.2}] 0.3
    stack $::line_quiet $head 0 3

    # substrate ring to the dummy column's Metal5 on VSS
    set top [expr {$y0 + $l + 1.826}]
    vwire metal1 -12.5 [expr {$top - 0.1}] [expr {$top + 2.65}] 0.3
    stack -12.5 [expr {$top + 2.65}] 0 4
    hwire metal5 -12.5 0.5 [expr {$top + 2.65}] 1.0
}

quiet_resistor XRQP 20 38.02 236.0 285.8
quiet_resistor XRQN 18 42.31 31.0 [expr {$height - 285.8}]
vwire metal4 $line_quiet [expr {$height - 296.50}] 296.50 0.3

#------------------------------------------------------------------------------
# Buses and ports
#------------------------------------------------------------------------------
# The summing-node bus runs on Metal4 from the XP (or XN) line of the
# switch group to the last riser, the input bus on TopMetal1 across the
# input lines.

foreach {frame_name side y input_y} [list \
    plain  P $bus_y $input_bus_y \
    rotate N [expr {$height - $bus_y}] [expr {$height - $input_bus_y}]] {
    set xs [lsort -real [concat $riser_x($frame_name) $line_x]]
    hwire metal4 [expr {[lindex $xs 0] - 1.5}] [expr {[lindex $xs end] + 1.5}] $y 3.0
    port_at $summing_net($side) metal4 [expr {$line_x - 1.0}] $y

    set xs [lsort -real $input_x($frame_name)]
    hwire metal6 [expr {[lindex $xs 0] - 2.0}] [expr {[lindex $xs end] + 2.0}] $input_y 4.0
    port_at $input_net($side) metal6 [expr {[lindex $xs 0] - 1.0}] $input_y
}

paint_cuts
paint_ports

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------
write_cell capnet 0.2
quit -noprompt
