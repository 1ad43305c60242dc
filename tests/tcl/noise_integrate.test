#------------------------------------------------------------------------------
# noise_integrate.test  known answers and bad inputs of the integrator
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tools noise_integrate.tcl]
set cases [file join $here .. cases]

#------------------------------------------------------------------------------
# helpers
#------------------------------------------------------------------------------

# Writes a log-spaced spectrum density(f) in wrdata's layout.
proc spectrum {name low high per_decade density} {
    set path [makeFile {} $name]
    set channel [open $path w]
    set count [expr {round(log10($high / $low) * $per_decade)}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {$low * pow(10.0, double($i) / $per_decade)}]
        puts $channel [format " %.8e  %.8e " $f [apply $density $f]]
    }
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set flicker [spectrum flicker.txt 1 1e5 10 {f {expr {3.452e-12 / $f}}}]
set white   [spectrum white.txt 0.1 1e4 5 {f {expr {4e-16}}}]

#------------------------------------------------------------------------------
# known answers
#------------------------------------------------------------------------------

test flicker-1 {3.452e-12/f from 1 Hz to 100 kHz gives 6.304 uVrms} -body {
    set rms [expr {[noise::integrate $flicker 1 1e5] * 1e6}]
    near $rms [expr {sqrt(3.452e-12 * log(1e5)) * 1e6}] 0.005
} -result 1

test flicker-2 {band edges between grid points are interpolated} -body {
    set rms [noise::integrate $flicker 0.5e1 3.3e3]
    near $rms [expr {sqrt(3.452e-12 * log(3.3e3 / 5))}] 0.005
} -result 1

test white-1 {white 4e-16 V^2/Hz over 0.5 Hz to 1 kHz} -body {
    set rms [noise::integrate $white 0.5 1000]
    near $rms [expr {sqrt(4e-16 * 999.5)}] 0.005
} -result 1

test band-1 {band in either order gives the same answer} -body {
    set forward [noise::integrate $flicker 10 1000]
    set reverse [noise::integrate $flicker 1000 10]
    expr {$forward == $reverse && [near $forward [expr {sqrt(3.452e-12 * log(100))}] 0.005]}
} -result 1

test gain-1 {gain divides the rms} -body {
    set rms [noise::integrate $flicker 1 1e5 -gain 100]
    near $rms [expr {sqrt(3.452e-12 * log(1e5)) / 100}] 0.005
} -result 1

test units-1 {V/rtHz input squares before integrating} -body {
    set path [spectrum root.txt 0.1 1e4 5 {f {expr {2e-8}}}]
    set rms [noise::integrate $path 0.5 1000 -units v]
    near $rms [expr {2e-8 * sqrt(999.5)}] 0.005
} -result 1

test wrdata-1 {an ngspice wrdata file of onoise_spectrum} -body {
    set rms [noise::integrate [file join $cases onoise_wrdata.txt] 1 100 -units v]
    near $rms [expr {4.07137e-9 * sqrt(99)}] 0.005
} -result 1

test command-1 {command line prints vin_uvrms} -body {
    exec [info nameofexecutable] [file join $here .. .. tools noise_integrate.tcl] \
        $flicker 1e5 1 -gain 100
} -match regexp -result {^vin_uvrms = 0\.0630[0-9]*$}

#------------------------------------------------------------------------------
# bad inputs
#------------------------------------------------------------------------------

test bad-1 {missing file fails} -body {
    noise::integrate [file join [temporaryDirectory] absent.txt] 1 10
} -returnCodes error -match glob -result {cannot read*}

test bad-2 {empty file fails} -body {
    noise::integrate [makeFile {} empty.txt] 1 10
} -returnCodes error -match glob -result {*fewer than two data points}

test bad-3 {garbled line fails} -body {
    noise::integrate [makeFile "1 1e-16\n10 1e-16\n1x0 1e-16\n1000 1e-16" garbled.txt] 1 100
} -returnCodes error -match glob -result {*:3: not a number*}

test bad-4 {third column fails} -body {
    noise::integrate [makeFile "1 1e-16\n10 1e-16 3\n100 1e-16" columns.txt] 1 10
} -returnCodes error -match glob -result {*expected two columns*}

test bad-5 {band outside the data fails} -body {
    noise::integrate $white 0.01 1000
} -returnCodes error -match glob -result {*outside the data*}

test bad-6 {frequencies not increasing fail} -body {
    noise::integrate [makeFile "1 1e-16\n10 1e-16\n10 1e-16\n100 1e-16" repeated.txt] 1 100
} -returnCodes error -match glob -result {*not increasing}

test bad-7 {fewer than two points in the band fails} -body {
    noise::integrate $flicker 1.1 1.2
} -returnCodes error -match glob -result {fewer than two data points in the band*}

test bad-8 {command line exits non-zero on error} -body {
    catch {exec [info nameofexecutable] [file join $here .. .. tools noise_integrate.tcl] \
        [file join [temporaryDirectory] absent.txt] 1 10} message options
    dict get $options -errorcode
} -match glob -result {CHILDSTATUS * 1}

cleanupTests
