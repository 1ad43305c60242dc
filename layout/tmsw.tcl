#------------------------------------------------------------------------------
# tmsw.tcl  layout of the test-mode switches from the kit's generators
#------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
open_cell tmsw
set names {}
set columns {}

# a net name on metal of the top cell, with no port
proc name_at {name layer x y} { lappend ::names [list $name $layer $x $y] }

proc paint_names {} {
    foreach entry $::names {
        lassign $entry name layer x y
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        label $name c $layer
    }
}

#------------------------------------------------------------------------------
# Rows and channel
#------------------------------------------------------------------------------
# NMOS below and PMOS above a channel of horizontal Metal3 tracks. Every
# ring has contacts on its left and right sides only. With full_metal 0 the
# generator draws no Metal1 on the other two, so the gates leave on Metal1
# straight across the ring towards the channel. Strips take a via on the
# device's centre line and a Metal2 jog to the ring line beside them, clear
# of the gate vias, because at l = 0.13 um a strip and its gate are only
# 0.255 um apart. Columns from the PMOS row come down on Metal2 and those
# from the NMOS row rise on Metal4 above a via stack, so the two rows never
# meet. A track is shared by nets whose columns do not overlap along the row.

set nmos_top    5.5
set stack_y     [expr {$nmos_top + 1.15}]
set first_track [expr {$stack_y + 0.9}]
set tracks      10    ;# as many as the packing below needs
set pmos_bottom [expr {$first_track + 0.6 * ($tracks - 1) + 1.0}]
set gap         0.6

proc pitch {l} { return [expr {$l + 0.38}] }

# rings sit with their open side on the channel
proc mos {name type x w l nf args} {
    set height [expr {$w + 1.18}]
    if {[string match *nmos $type]} {
        set row n
        set y [expr {$::nmos_top - $height}]
        set far $y
    } else {
        set row p
        set y $::pmos_bottom
        set far [expr {$y + $height}]
    }
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 full_metal 0 \
        viagate 0 viasrc 0 viadrn 0 gtc 0 gbc 0 doports 0 {*}$args
    set ::device($name) [list $row $x $y $w $l $nf]
    lappend ::members($row) $name

    # The unused gate contacts on the far side are below Metal1's minimum
    # area; each is drawn out across the open ring.
    if {"conn_gates" ni $args} {
        for {set k 0} {$k < $nf} {incr k} {
            set pad [expr {$far + ($row eq "n" ? 0.37 : -0.37)}]
            vwire metal1 [finger_x $name $k] $pad [expr {$far + ($row eq "n" ? -0.1 : 0.1)}] 0.26
        }
    }
}

proc row_of {name} { return [lindex $::device($name) 0] }

proc strip_x {name k} {
    lassign $::device($name) row x y w l
    return [expr {$x + 0.51 + $k * [pitch $l]}]
}

proc finger_x {name k} {
    lassign $::device($name) row x y w l
    return [expr {[strip_x $name $k] + [pitch $l] / 2.0}]
}

proc centre_y {name} {
    lassign $::device($name) row x y w
    return [expr {$y + ($w + 1.18) / 2.0}]
}

proc ring_x {name side} {
    lassign $::device($name) row x y w l nf
    if {$side eq "L"} { return $x }
    return [expr {$x + 1.02 + $nf * [pitch $l]}]
}

# a column from (x, y) to its net's track, drawn once the tracks are known
proc column {row net x y} {
    lappend ::columns [list $row $net $x $y]
    lappend ::track_x($net) $x
}

#------------------------------------------------------------------------------
# Terminals
#------------------------------------------------------------------------------

# strip k onto a column at its own place (S) or on the ring line (L, R)
proc strip {name k net {side S}} {
    set x [strip_x $name $k]
    set y [centre_y $name]
    strip_via $name $x $y
    grow $name $k
    if {$side ne "S"} {
        set line [ring_x $name $side]
        hwire metal2 [expr {min($x, $line) - 0.1}] [expr {max($x, $line) + 0.1}] $y 0.2
        set x $line
    }
    column [row_of $name] $net $x $y
}

# Metal2 pads stand upright, so strips 0.51 um apart keep their spacing. The
# Metal1 pad lies flat on a 0.3 um strip, whose contact is too short for an
# upright one.
proc strip_via {name x y} {
    via via1 $x $y [expr {[lindex $::device($name) 3] < 0.6 ? "h" : "v"}] v
}

# A 0.3 um strip's contact and via pad fall short of Metal1's minimum area.
# An end strip is drawn out towards the far side, beside the gate contact.
proc grow {name k} {
    lassign $::device($name) row x0 y0 w l nf
    if {$w >= 0.5} { return }
    set x [strip_x $name $k]
    set y [centre_y $name]
    set far [expr {$row eq "n" ? $y0 + 0.2 : $y0 + $w + 0.98}]
    set near [expr {$row eq "n" ? $y + 0.105 : $y - 0.105}]
    if {$k == 0} {
        rect metal1 [expr {$x0 + 0.26}] $far [expr {$x - 0.055}] $near
    } elseif {$k == $nf} {
        rect metal1 [expr {$x + 0.055}] $far [expr {[ring_x $name R] - 0.26}] $near
    } else {
        error "$name: no room to grow strip $k"
    }
}

# the strips of two neighbouring devices joined on Metal2
proc link {first k second j} {
    set y [centre_y $first]
    foreach name [list $first $second] strip [list $k $j] {
        strip_via $name [strip_x $name $strip] $y
        grow $name $strip
    }
    hwire metal2 [expr {[strip_x $first $k] - 0.1}] [expr {[strip_x $second $j] + 0.1}] $y 0.2
}

# strip k to the supply ring beside it on Metal1
proc tie {name k side} {
    set x [strip_x $name $k]
    set y [centre_y $name]
    rect metal1 $x [expr {$y - 0.08}] [ring_x $name $side] [expr {$y + 0.08}]
}

# the gate of finger k out through the open side, by default at its centre
proc gate {name k net {x ""}} {
    if {$x eq ""} { set x [finger_x $name $k] }
    if {[row_of $name] eq "n"} {
        set pad [expr {$::nmos_top - 0.37}]
        set y [expr {$::nmos_top + 0.4}]
    } else {
        set pad [expr {$::pmos_bottom + 0.37}]
        set y [expr {$::pmos_bottom - 0.4}]
    }

    # the pad is drawn out to the exit's width where the exit leaves a bar
    # at its end
    patch metal1 $x $pad 0.13 0.08
    vwire metal1 $x $pad $y 0.26
    via via1 $x $y v v
    column [row_of $name] $net $x $y
}

# supply onto a track from a ring line that carries no column, with the
# via pad clear of the strip's tie
proc vss_tap {x} {
    set y [expr {$::nmos_top - 0.3}]
    via via1 $x $y v v
    column n VSS $x $y
}

proc vdd_tap {x} {
    set y [expr {$::pmos_bottom + 0.3}]
    via via1 $x $y v v
    column p VDD $x $y
}

#------------------------------------------------------------------------------
# Gates
#------------------------------------------------------------------------------
# Each gate is an NMOS and a PMOS at the same place along the rows.

set x 0.6

proc advance {args} {
    set right 0
    foreach name $args { set right [expr {max($right, [ring_x $name R])}] }
    set ::x [expr {$right + $::gap}]
}

proc inverter {tag in out {wn 0.3} {wp 0.6} {l 0.13}} {
    mos XN_$tag sg13_lv_nmos $::x $wn $l 1
    mos XP_$tag sg13_lv_pmos $::x $wp $l 1
    foreach name [list XN_$tag XP_$tag] {
        strip $name 0 $out L
        tie $name 1 R
        gate $name 0 $in
    }
    advance XN_$tag XP_$tag
}

# The NMOS stack is two devices joined on Metal2, since a shared middle strip
# would find no room for Metal1's minimum area between the gate contacts.
# The PMOS pair is one two-finger device on a shared output strip.
proc nand {tag a b out} {
    set second [expr {$::x + [row_width 1 0.13] + $::gap}]
    mos XN_${tag}1 sg13_lv_nmos $::x 0.3 0.13 1
    mos XN_${tag}2 sg13_lv_nmos $second 0.3 0.13 1
    mos XP_$tag sg13_lv_pmos $::x 0.6 0.13 2
    strip XN_${tag}1 0 $out L
    link XN_${tag}1 1 XN_${tag}2 0
    tie XN_${tag}2 1 R
    gate XN_${tag}1 0 $a
    gate XN_${tag}2 0 $b
    tie XP_$tag 0 L
    strip XP_$tag 1 $out L
    tie XP_$tag 2 R
    gate XP_$tag 0 $a
    gate XP_$tag 1 $b
    advance XN_${tag}2 XP_$tag
}

proc switch1 {tag a b on on_b wn wp l} {
    mos XN_$tag sg13_lv_nmos $::x $wn $l 1
    mos XP_$tag sg13_lv_pmos $::x $wp $l 1
    foreach name [list XN_$tag XP_$tag] net [list $on $on_b] {
        strip $name 0 $a L
        strip $name 1 $b R
        gate $name 0 $net
    }
    advance XN_$tag XP_$tag
}

# two fingers with the pin on the shared middle strip; at l = 0.13 um the
# gate leaves over strip 0, whose column is on the ring line
proc switch2 {tag outer inner on on_b wn wp l} {
    mos XN_$tag sg13_lv_nmos $::x $wn $l 2 conn_gates 1
    mos XP_$tag sg13_lv_pmos $::x $wp $l 2 conn_gates 1
    foreach name [list XN_$tag XP_$tag] net [list $on $on_b] {
        strip $name 0 $outer L
        strip $name 1 $inner S
        strip $name 2 $outer R
        if {$l < 0.3} {
            gate $name 0 $net [strip_x $name 0]
        } else {
            gate $name 0 $net
        }
    }
    advance XN_$tag XP_$tag
}

#------------------------------------------------------------------------------
# SETTLE buffer
#------------------------------------------------------------------------------

inverter EN4A EN4 en4_bar
inverter EN4B en4_bar SETTLE

#------------------------------------------------------------------------------
# Short
#------------------------------------------------------------------------------
# 2/0.5 um NMOS and 4/0.5 um PMOS as two fingers, INP or INN on the middle
# strip as in the schematic

inverter EN0A EN0 en0_bar
inverter EN0B en0_bar en0_buf
switch2 SHP VCM INP en0_buf en0_bar 1 2 0.5
switch2 SHN VCM INN en0_buf en0_bar 1 2 0.5

#------------------------------------------------------------------------------
# Inject
#------------------------------------------------------------------------------
# The TSTEP gate and the VCM gate of CTP are drawn by one procedure, each
# with its own drive in the same order, so the two halves are identical
# but for their nets. 8/0.13 um gates as two 4 um fingers, CTP in the middle.

inverter EN1A EN1 en1_bar
inverter EN1B en1_bar en1_buf

proc ctp_half {tag enable other source on on_b off} {
    nand ${tag}A $enable $other ${on_b}
    inverter ${tag}B $on_b $on 0.6 1.2
    inverter ${tag}C $on $off 0.3 0.6 1.0
    switch2 CT[string index $tag 0] $source CTP $on $on_b 4 4 0.13
}

ctp_half TS en1_buf vcm_off TSTEP tstep_on tstep_on_b tstep_off
ctp_half VC en1_bar tstep_off VCM vcm_on vcm_on_b vcm_off

# CTN's always-on copy of the VCM gate
switch2 CTN VCM CTN VDD VSS 4 4 0.13

#------------------------------------------------------------------------------
# Output-monitor gates
#------------------------------------------------------------------------------
# The supplies for CTN's gates and the resistors' ring are taken from the
# free ring lines of EN2A.

inverter EN2A EN2 en2_bar
vss_tap [ring_x XN_EN2A R]
vdd_tap [ring_x XP_EN2A R]
inverter EN2B en2_bar en2_buf
set monitor_x $x
switch1 MOP OUTP res_p en2_buf en2_bar 2 2 0.13
switch1 MON OUTN res_n en2_buf en2_bar 2 2 0.13
switch1 MOA mid ATEST en2_buf en2_bar 1 1 0.13

#------------------------------------------------------------------------------
# Bias-monitor gates
#------------------------------------------------------------------------------

inverter EN3A EN3 en3_bar
inverter EN3B en3_bar en3_buf
nand IBA en3_buf park_off ib_on_b
inverter IBB ib_on_b ib_on
inverter IBC ib_on ib_off 0.3 0.6 1.0
nand PKA en3_bar ib_off park_on_b
inverter PKB park_on_b park_on
inverter PKC park_on park_off 0.3 0.6 1.0
switch1 IBT IB_TEST ATEST ib_on ib_on_b 1 2 0.5

# the lone park PMOS on IB_TEST
mos XP_PARK sg13_lv_pmos $x 1 0.5 1
strip XP_PARK 0 IB_TEST L
tie XP_PARK 1 R
gate XP_PARK 0 park_on_b
advance XP_PARK

#------------------------------------------------------------------------------
# Rings
#------------------------------------------------------------------------------
# Neighbouring rings are 0.6 um apart or more and joined on Metal1 just
# inside their channel ends.

foreach row {n p} y [list [expr {$nmos_top - 0.5}] [expr {$pmos_bottom + 0.5}]] {
    set placed [lsort -real -index 1 [lmap name $members($row) { list $name [ring_x $name L] }]]
    foreach left [lrange $placed 0 end-1] right [lrange $placed 1 end] {
        set x1 [ring_x [lindex $left 0] R]
        set x2 [lindex $right 1]
        rect metal1 [expr {$x1 - 0.08}] [expr {$y - 0.08}] [expr {$x2 + 0.08}] [expr {$y + 0.08}]
    }
}

#------------------------------------------------------------------------------
# Monitor resistors
#------------------------------------------------------------------------------
# 190/0.5 um each as 16 fingers of 11.4 um above the PMOS row. Magic
# extracts the length along the centre line, 0.48 um more for each bend and
# 0.4 um more at the heads: 182.4 + 7.2 + 0.4 = 190.0 um. Both heads lie at
# the bottom, and the contacts drop to the channel on Metal4. The pair
# stands over the monitor gates, at an offset where no drop lands beside a
# riser from the NMOS row (check_risers). The two rings overlap on their
# shared side, where XR_MON draws no contacts.

set pmos_top 0
foreach name $members(p) {
    set pmos_top [expr {max($pmos_top, [lindex $device($name) 2] + [lindex $device($name) 3] + 1.18)}]
}
set res_y [snap [expr {$pmos_top + 1.5}]]
set res_width [expr {15 * 0.98 + 1.62}]
set res_x [snap [expr {$monitor_x - 15.0}]]

proc drop {net x y} {
    stack $x $y 0 3
    column r $net $x $y
}

foreach name {XR_MOP XR_MON} index {0 1} first {res_p mid} second {mid res_n} left {1 0} {
    set x [expr {$res_x + $index * $res_width}]
    box values [snap $x]um [snap $res_y]um [snap $x]um [snap $res_y]um
    magic::gencell sg13g2::rppd $name w 0.5 l 11.4 nx 16 snake 1 bar 0 vias 0 glc $left doports 0
    drop $first [expr {$x + 0.81}] [expr {$res_y + 0.71}]
    drop $second [expr {$x + $res_width - 0.81}] [expr {$res_y + 0.71}]

    # The generator stops the far contact head 0.13 um short of the body;
    # poly closes the gap (see Output).
    patch poly [expr {$x + $res_width - 0.81}] [expr {$res_y + 0.895}] 0.25 0.095
}
drop VSS [expr {$res_x + $res_width / 2.0}] $res_y

#------------------------------------------------------------------------------
# Tracks and columns
#------------------------------------------------------------------------------
# Left-edge packing: nets sorted by their left end take the lowest track
# that is free 0.3 um before it. The nets that drop from the resistors are
# packed last, above all others, so that no riser from the NMOS row passes
# the place where a drop lands.

proc pack {nets base} {
    set spans {}
    foreach net $nets {
        set xs [lsort -real $::track_x($net)]
        lappend spans [list [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $net]
    }
    set ends {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span left right net
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + 0.3 > $left} { incr index }
        if {$index == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $index $right
        }
        set ::track_y($net) [expr {$::first_track + 0.6 * ($base + $index)}]
        set ::track_span($net) [list $left $right]
    }
    return [expr {$base + [llength $ends]}]
}

proc assign_tracks {} {
    set dropped [lsort -unique [lmap entry $::columns {
        expr {[lindex $entry 0] eq "r" ? [lindex $entry 1] : [continue]}
    }]]
    set others [lmap net [array names ::track_x] {
        expr {$net in $dropped ? [continue] : $net}
    }]
    set used [pack $dropped [pack $others 0]]
    if {$used > $::tracks} {
        error "the channel needs $used tracks, $::tracks are drawn"
    }
}

# Metal4 from above and from below share no place where they would overlap
proc check_risers {} {
    foreach upper $::columns {
        lassign $upper row net x y
        if {$row ne "r"} { continue }
        foreach lower $::columns {
            lassign $lower lower_row lower_net lower_x
            if {$lower_row ne "n" || $lower_net eq $net || abs($lower_x - $x) >= 0.45} { continue }
            if {$::track_y($lower_net) > $::track_y($net) - 0.6} {
                error "the drop of $net at $x meets the riser of $lower_net at $lower_x"
            }
        }
    }
}

proc paint_columns {} {
    foreach entry $::columns {
        lassign $entry row net x y
        set target $::track_y($net)
        switch $row {
            n {
                vwire metal2 $x $y $::stack_y 0.2
                via via2 $x $::stack_y v v
                via via3 $x $::stack_y v v
                patch metal3 $x $::stack_y 0.105 0.35
                vwire metal4 $x $::stack_y $target 0.2
                via via3 $x $target h v
            }
            p {
                vwire metal2 $x $y $target 0.2
                via via2 $x $target v h
            }
            r {
                vwire metal4 $x $y $target 0.2
                via via3 $x $target h v
            }
        }
    }
}

proc paint_tracks {} {
    foreach net [array names ::track_y] {
        lassign $::track_span($net) left right
        hwire metal3 $left $right $::track_y($net) 0.3
    }
}

assign_tracks
check_risers

#------------------------------------------------------------------------------
# Ports and names
#------------------------------------------------------------------------------
# Pins at the left end of their tracks, beside the gates that serve them;
# the supplies on the side of a ring. The inner nets that the benches
# probe are named on their tracks.

foreach net {EN0 EN1 EN2 EN3 EN4 SETTLE INP INN VCM TSTEP CTP CTN OUTP OUTN ATEST IB_TEST} {
    port_at $net metal3 [expr {[lindex $track_span($net) 0] + 0.1}] $track_y($net)
}
foreach net {tstep_on tstep_on_b vcm_on vcm_on_b ib_on ib_on_b park_on_b res_p res_n mid} {
    name_at $net metal3 [expr {[lindex $track_span($net) 0] + 0.1}] $track_y($net)
}

paint_columns
paint_tracks
paint_cuts
paint_ports
paint_names

# the supplies on a ring side, with a 0.1 um square inside its Metal1
foreach {net name y} [list VSS XN_EN4A [expr {$nmos_top - 1.08}] VDD XP_EN4A [expr {$pmos_bottom + 1.38}]] {
    patch metal1 [ring_x $name R] $y 0.05 0.05
    label $net c metal1
    port make
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------
write_cell tmsw 0.2
quit -noprompt
