#------------------------------------------------------------------------------
# merge_fingers.test  merged fingers of a small extracted netlist
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. .. layout merge_fingers.tcl]

proc merge {text} {
    set input [makeFile $text in.spice]
    set output [file join [temporaryDirectory] out.spice]
    file delete $output
    set status [catch {exec [info nameofexecutable] $::script $input $output 2>@1} message]
    if {$status} {
        return [list 1 $message]
    }
    set handle [open $output]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return [list 0 $lines]
}

proc instances {lines} {
    lsearch -all -inline -regexp $lines {^XM}
}

# three fingers of one device, one swapped in drain and source, one of
# another length, and a capacitor that must pass through unchanged
set fingers {* test cell
.subckt cell D G S B
X0 D G S B sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=4u pre_layout=0
X1 D G S B sg13_hv_pmos ad=1p pd=2u
+ as=3p ps=4u w=10u l=4u pre_layout=0
X2 D G S B sg13_hv_pmos ad=0.5p pd=1u as=0.5p ps=1u w=5u l=4u pre_layout=0
X3 S G D B sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=4u pre_layout=0
X4 D G S B sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=2u pre_layout=0
C0 D S 1.5e-15
.ends cell
}

test merge-1 {parallel fingers become one instance with summed sizes} -body {
    lassign [merge $fingers] status lines
    set first [lindex [instances $lines] 0]
    list $status [lrange $first 1 5] [regexp {w=2\.5e-05 } $first] \
        [regexp {ad=2\.5e-12 } $first] [regexp {as=6\.5e-12 } $first] \
        [regexp {pd=5e-06 } $first] [regexp {ng=3 } $first]
} -result {0 {D G S B sg13_hv_pmos} 1 1 1 1 1}

test merge-2 {swapped terminals and another length stay apart} -body {
    lassign [merge $fingers] status lines
    lmap line [instances $lines] {lrange $line 1 4}
} -result {{D G S B} {S G D B} {D G S B}}

test merge-3 {other lines are copied} -body {
    lassign [merge $fingers] status lines
    list [expr {{C0 D S 1.5e-15} in $lines}] [llength [instances $lines]]
} -result {1 3}

test bad-1 {a missing file fails} -body {
    set status [catch {exec [info nameofexecutable] $script /no/such.spice \
        [file join [temporaryDirectory] out.spice] 2>@1} message]
    list $status [string match "*missing*" $message]
} -result {1 1}

test bad-2 {a garbled parameter fails} -body {
    lassign [merge "* cell\n.subckt c D G S B\nX0 D G S B sg13_lv_nmos w=1q l=1u ad=1p as=1p pd=1u ps=1u\n.ends c\n"] status message
    list $status [string match "*not a number*" $message]
} -result {1 1}

test bad-3 {a netlist with no MOS instance fails} -body {
    lassign [merge "* cell\n.subckt c A B\nC0 A B 1f\n.ends c\n"] status message
    list $status [string match "*no MOS instance*" $message]
} -result {1 1}

test bad-4 {a truncated netlist fails} -body {
    lassign [merge "* cell\n.subckt c D G S B\nX0 D G S B sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u\n"] status message
    list $status [string match "*ends inside*" $message]
} -result {1 1}

cleanupTests
