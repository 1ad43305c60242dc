#------------------------------------------------------------------------------
# layout_rules.test  rule measurements on drawn GDS cases
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname [file dirname $here]]
set script [file join $root layout layout_rules.py]
set cases  [file join $root build layout_rules_cases]
set python /opt/eda/bin/python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

#------------------------------------------------------------------------------
# helpers
#------------------------------------------------------------------------------

# Runs a Python script and returns its exit status and output. A script that
# could not be started gives status -1. exec appends its own message to the
# output on a non-zero exit, so it is cut off before the last line is read.
proc run {path args} {
    global python
    set status [catch {exec $python $path {*}$args 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return [list -1 $output]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

proc rules {args} {
    global script cases
    set paths {}
    foreach name $args {
        lappend paths [file join $cases $name.gds]
    }
    run $script {*}$paths
}

# The worst value and violation count printed for one cell and rule, or an
# empty list when that line is missing.
proc measured {output cell rule} {
    set pattern "^$cell [string map {. \\.} $rule] worst_um=(\\S+) violations=(\\d+)"
    if {![regexp -line $pattern $output -> worst count]} {
        return {}
    }
    list $worst $count
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc verdict {output} {
    lindex [split [string trimright $output] \n] end
}

# Runs one case and returns its exit status, whether the rule's worst value
# matches the known one (none where the rule must not apply), the rule's
# violation count and the last line.
proc known {name rule expected tolerance} {
    lassign [rules $name] status output
    lassign [measured $output $name $rule] worst found
    if {$expected eq "none"} {
        set match [expr {$worst eq "none"}]
    } else {
        set match [near $worst $expected $tolerance]
    }
    list $status $match $found [verdict $output]
}

set lu_tolerance    0.005
set space_tolerance 0.001

#------------------------------------------------------------------------------
# cases
#------------------------------------------------------------------------------

file delete -force $cases

test cases-1 {the generator draws every case} -body {
    lassign [run [file join $root tests cases layout_rules_cases.py] $cases] status output
    set drawn [lsort [lmap path [glob -nocomplain -directory $cases *.gds] {file tail $path}]]
    list $status [llength $drawn] [file exists [file join $cases missing.gds]]
} -result {0 19 0}

#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------

test lu-1 {N+ corner 15 um from its tie passes} -body {
    known lu_pass LU.b 15.0 $lu_tolerance
} -result {0 1 0 {RULES PASS}}

test lu-2 {N+ corner 25 um from its tie on a diagonal fails} -body {
    known lu_fail LU.b 25.0 $lu_tolerance
} -result {1 1 1 {RULES FAIL}}

test lu-3 {p+ in NWell is no tie and N+ in NWell is not checked} -body {
    known lu_wells LU.b 15.0 $lu_tolerance
} -result {0 1 0 {RULES PASS}}

test lu-4 {an N+ band that starts in reach and ends 25 um out fails} -body {
    known lu_band LU.b 25.0 $lu_tolerance
} -result {1 1 1 {RULES FAIL}}

test lu-5 {N+ with no tie at all fails without a distance} -body {
    lassign [rules lu_no_tie] status output
    list $status [measured $output lu_no_tie LU.b] [verdict $output]
} -result {1 {none 1} {RULES FAIL}}

test lu-6 {the tap beside every metal case is measured at 2.5 um} -body {
    known m2_pass LU.b 2.5 $lu_tolerance
} -result {0 1 0 {RULES PASS}}

#------------------------------------------------------------------------------
# wide-metal spacing
#------------------------------------------------------------------------------

test m1-1 {Metal1 0.23 um beside a 0.4 um line passes the 0.22 um rule} -body {
    known m1_pass M1.e 0.23 $space_tolerance
} -result {0 1 0 {RULES PASS}}

test m1-2 {Metal1 0.20 um beside a 0.4 um line fails} -body {
    known m1_fail M1.e 0.20 $space_tolerance
} -result {1 1 1 {RULES FAIL}}

test m2-1 {Metal2 0.26 um beside a 0.5 um line over 5 um passes} -body {
    known m2_pass M2.e 0.26 $space_tolerance
} -result {0 1 0 {RULES PASS}}

test m2-2 {Metal2 0.20 um beside a 0.5 um line over 5 um fails} -body {
    known m2_fail M2.e 0.20 $space_tolerance
} -result {1 1 1 {RULES FAIL}}

test m2-3 {a 0.8 um run is not checked} -body {
    known m2_short M2.e none $space_tolerance
} -result {0 1 0 {RULES PASS}}

test m2-4 {a 0.38 um line is not wide on Metal2} -body {
    known m2_narrow M2.e none $space_tolerance
} -result {0 1 0 {RULES PASS}}

test m3-1 {0.7 um between 12 um Metal3 lines over 15 um passes} -body {
    concat [known m3_pass M3.f 0.70 $space_tolerance] [known m3_pass M3.e 0.70 $space_tolerance]
} -result {0 1 0 {RULES PASS} 0 1 0 {RULES PASS}}

test m3-2 {0.5 um between 12 um Metal3 lines fails M3.f and passes M3.e} -body {
    concat [known m3_fail M3.f 0.50 $space_tolerance] [known m3_fail M3.e 0.50 $space_tolerance]
} -result {1 1 1 {RULES FAIL} 1 1 0 {RULES FAIL}}

test tm2-1 {TopMetal2 6 um beside a 6 um line over 60 um passes} -body {
    known tm2_pass TM2.bR 6.0 $space_tolerance
} -result {0 1 0 {RULES PASS}}

test tm2-2 {TopMetal2 4 um beside a 6 um line over 60 um fails} -body {
    known tm2_fail TM2.bR 4.0 $space_tolerance
} -result {1 1 1 {RULES FAIL}}

#------------------------------------------------------------------------------
# several files
#------------------------------------------------------------------------------

test files-1 {two passing files pass} -body {
    lassign [rules lu_pass m2_pass] status output
    list $status [llength [measured $output lu_pass LU.b]] \
        [llength [measured $output m2_pass M2.e]] [verdict $output]
} -result {0 2 2 {RULES PASS}}

test files-2 {one failing file fails the run} -body {
    lassign [rules lu_pass tm2_fail m2_pass] status output
    list $status [lindex [measured $output tm2_fail TM2.bR] 1] [verdict $output]
} -result {1 1 {RULES FAIL}}

#------------------------------------------------------------------------------
# bad inputs
#------------------------------------------------------------------------------

test bad-1 {a garbled file fails} -body {
    lassign [rules garbled] status output
    list $status [regexp {garbled\.gds not_measured reason="not a readable GDS} $output] \
        [verdict $output]
} -result {1 1 {RULES FAIL}}

test bad-2 {a truncated file fails} -body {
    lassign [rules truncated] status output
    list $status [regexp {truncated\.gds not_measured reason="not a readable GDS} $output] \
        [verdict $output]
} -result {1 1 {RULES FAIL}}

test bad-3 {a missing file fails} -body {
    lassign [rules missing] status output
    list $status [regexp {missing\.gds not_measured reason="no such file"} $output] \
        [verdict $output]
} -result {1 1 {RULES FAIL}}

test bad-4 {a file with no top cell fails} -body {
    lassign [rules no_top] status output
    list $status [regexp {no_top\.gds not_measured reason="0 top cells} $output] \
        [verdict $output]
} -result {1 1 {RULES FAIL}}

test bad-5 {a cell with none of the rule layers fails and prints no figure} -body {
    lassign [rules no_layers] status output
    list $status [regexp {no_layers LU\.b not_measured} $output] \
        [regexp {no_layers M2\.e not_measured} $output] \
        [regexp {worst_um=} $output] [verdict $output]
} -result {1 1 1 0 {RULES FAIL}}

test bad-6 {a missing file after a good one still fails the run} -body {
    lassign [rules m2_pass missing] status output
    list $status [verdict $output]
} -result {1 {RULES FAIL}}

test bad-7 {no arguments fails} -body {
    lindex [run $script] 0
} -result 2

cleanupTests
