#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# merge_fingers.tcl  parallel MOS fingers of an extracted netlist as one
#------------------------------------------------------------------------------
# Magic extracts every finger as a device of its own. At 0 C the eighty gates
# of the OTA's input pair then add their gate-current rounding noise on the
# summing nodes, whose DC is held by femtosiemens, and no operating point
# converges. Fingers with the same terminals, model and length are written
# as one instance with their widths, areas and perimeters summed and ng set
# to their count, which is the device that the kit's model describes; every
# other line is copied as it is.

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

proc number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> value unit]
            && [string is double -strict $value]} {
        return [expr {$value * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
    }
    fail "not a number: $text"
}

if {[llength $argv] != 2} {
    puts stderr "usage: merge_fingers.tcl EXTRACTED.spice MERGED.spice"
    exit 2
}
lassign $argv input output
if {![file readable $input]} {
    fail "$input is missing"
}
set handle [open $input]
set text [string map {"\n+" " "} [read $handle]]
close $handle

set summed {w ad as pd ps}
set out {}
set groups {}
set order {}
set devices 0
set inside 0
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set inside 1
    } elseif {$first eq ".ends"} {
        foreach key $order {
            lassign $key model nodes fixed
            set total [dict get $groups $key]
            set params {}
            foreach name $summed {
                lappend params "$name=[format %.6g [dict get $total $name]]"
            }
            lappend params "ng=[dict get $total ng]" {*}$fixed
            lappend out "XM[incr devices] [join $nodes] $model [join $params]"
        }
        set groups {}
        set order {}
        set inside 0
    }

    set model [lsearch -inline -regexp $words {^sg13_(lv|hv)_(n|p)mos$}]
    if {!$inside || [string index $first 0] ne "x" || $model eq ""} {
        lappend out $line
        continue
    }
    set at [lsearch -exact $words $model]
    if {$at != 5} {
        fail "a MOS instance without four terminals: $line"
    }
    set nodes [lrange $words 1 4]
    set values {}
    set fixed {}
    foreach pair [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $pair -> name value]} {
            fail "unreadable parameter '$pair' in: $line"
        }
        if {$name in $summed || $name eq "ng"} {
            dict set values $name [number $value]
        } else {
            lappend fixed $pair
        }
    }
    foreach name $summed {
        if {![dict exists $values $name]} {
            fail "no $name in: $line"
        }
    }
    if {![dict exists $values ng]} {
        dict set values ng 1
    }
    set key [list $model $nodes [lsort $fixed]]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key [dict create w 0 ad 0 as 0 pd 0 ps 0 ng 0]
    }
    set total [dict get $groups $key]
    foreach name [concat $summed ng] {
        dict set total $name [expr {[dict get $total $name] + [dict get $values $name]}]
    }
    set ng [dict get $total ng]
    dict set total ng [expr {round($ng)}]
    dict set groups $key $total
}
if {$inside} {
    fail "$input ends inside a subcircuit"
}
if {$devices == 0} {
    fail "$input holds no MOS instance"
}

set handle [open $output w]
puts $handle [join $out \n]
close $handle
puts "merge_fingers: $devices MOS instances written to $output"
