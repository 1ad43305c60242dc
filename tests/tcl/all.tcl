#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# all.tcl  runs every Tcl test file
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]]
configure -tmpdir [file join [temporaryDirectory] [pid]]
file mkdir [temporaryDirectory]

# Tally each file's totals so that the run's exit status can carry them.
set passed 0
set failed 0
proc tally {line} {
    global passed failed
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $line -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
    }
}

foreach path [lsort [glob -directory [testsDirectory] *.test]] {
    set status [catch {
        exec [info nameofexecutable] $path -tmpdir [temporaryDirectory] 2>@1
    } output]
    puts $output
    set before $failed
    foreach line [split $output \n] {
        tally $line
    }
    if {$status && $failed == $before} {
        incr failed
    }
}
file delete -force [temporaryDirectory]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
