#------------------------------------------------------------------------------
# draw.tcl  painting helpers shared by the layout scripts
#------------------------------------------------------------------------------
# Coordinates are in um on the 5 nm grid. Cuts and ports are kept in lists
# and painted last, so that no later wire paints over a cut of the top cell.

array set metals {
    via1 {metal1 metal2}
    via2 {metal2 metal3}
    via3 {metal3 metal4}
    via4 {metal4 metal5}
}

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# a box of half-sizes dx, dy about (x, y)
proc patch {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# a cut, kept to be painted last
proc cut {layer x y half} {
    lappend ::cuts [list $layer $x $y $half]
}

# metal around a 0.2 um cut: 5 nm at the sides, 55 nm at the ends of dir
proc enclose {layer x y dir} {
    if {$dir eq "h"} {
        patch $layer $x $y 0.155 0.105
    } else {
        patch $layer $x $y 0.105 0.155
    }
}

proc via {kind x y {lower h} {upper h}} {
    lassign $::metals($kind) bottom top
    enclose $bottom $x $y $lower
    enclose $top $x $y $upper
    cut $kind $x $y 0.1
}

# stacked vias from metal level first to last (0 is Metal1), with 0.4 um
# pads, which meet the metals' minimum area
proc stack {x y first last} {
    set layers {metal1 metal2 metal3 metal4 metal5}
    for {set level $first} {$level < $last} {incr level} {
        patch [lindex $layers $level] $x $y 0.2 0.2
        patch [lindex $layers [expr {$level + 1}]] $x $y 0.2 0.2
        cut via[expr {$level + 1}] $x $y 0.1
    }
}

proc paint_cuts {} {
    foreach entry $::cuts {
        lassign $entry layer x y half
        patch $layer $x $y $half $half
    }
}

proc port_at {name layer x y} { lappend ::ports [list $name $layer $x $y] }

proc paint_ports {} {
    foreach entry $::ports {
        lassign $entry name layer x y
        patch $layer $x $y 0.1 0.1
        label $name c $layer
        port make
    }
}

proc strip {x0 l k} { return [expr {$x0 + 0.51 + $k * ($l + 0.38)}] }

proc row_width {nf l} { return [expr {1.02 + $nf * ($l + 0.38)}] }

# Metal1 from the first or last strip to the ring beside it
proc ring_tie {x_strip x_ring yc} {
    rect metal1 $x_strip [expr {$yc - 0.2}] $x_ring [expr {$yc + 0.2}]
}

#------------------------------------------------------------------------------
# Cell set-up and output
#------------------------------------------------------------------------------
# LAYOUT_DIR overrides the default build/layout of the project that holds
# the scripts, so that a copy of the project rebuilds its own. Each cell
# keeps its generated subcells in a folder of its own, because a script
# clears the stale subcells beside it.

proc open_cell {cell} {
    global env
    if {[info exists env(LAYOUT_DIR)] && $env(LAYOUT_DIR) ne ""} {
        set ::out [file normalize $env(LAYOUT_DIR)]
    } else {
        set ::out [file join $::root build layout]
    }
    set cells [file join $::out ${cell}_cells]
    file mkdir $cells
    cd $cells
    crashbackups stop
    drc off
    foreach stale [glob -nocomplain -directory $cells *.mag] {
        file delete $stale
    }
    load $cell -silent
    cellname delete (UNNAMED)
    set ::cuts {}
    set ::ports {}
}

# Two repairs of the rppd cells are made in the GDS. At the far head,
# SalBlock (28/0) of the cell grows into the gap that the poly patch closes
# and ends on the contact (Sal.e, Rppd.c), so it is cut back to the body's
# lower edge as at the near head. Magic writes rppd without EXTBlock
# (111/0), without which no extraction sees a resistor, so the resistor's
# poly (5/0 at the heads, 128/0 over the body) grown by 0.18 um (Rppd.d) is
# added, with the gaps between its fingers closed over close um (EXTB.b).
set rppd_repair {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly, body = layout.layer(5, 0), layout.layer(128, 0)
salblock, block = layout.layer(28, 0), layout.layer(111, 0)
grow, close = round(0.18 / layout.dbu), round(float(sys.argv[2]) / layout.dbu)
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

# Writes CELL.gds into the output folder; with close, the rppd repairs too.
proc write_cell {cell {close ""}} {
    global env
    select top cell
    save $cell
    writeall force
    set gds [file join $::out $cell.gds]
    gds write $gds
    if {$close ne ""} {
        set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
        if {[catch {exec $python -c $::rppd_repair $gds $close} problem]} {
            puts stderr "the resistors of $gds were not repaired: $problem"
            file delete $gds
            exit 1
        }
    }
    puts "wrote $gds"
}

