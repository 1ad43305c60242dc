#------------------------------------------------------------------------------
# noise_bench.test  the noise bench's post script on made-up run folders
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. benches noise_bench.tcl]

# A run folder with a white output density of 1e-7 V/rtHz from 0.1 Hz to
# 10 kHz and the given gain.txt text (none if gain is empty).
proc run_folder {name gain} {
    set folder [file join [temporaryDirectory] $name]
    file mkdir $folder
    set channel [open [file join $folder onoise.dat] w]
    for {set i 0} {$i <= 25} {incr i} {
        puts $channel [format " %.8e  %.8e " [expr {0.1 * pow(10.0, $i / 5.0)}] 1e-7]
    }
    close $channel
    if {$gain ne ""} {
        set channel [open [file join $folder gain.txt] w]
        puts $channel $gain
        close $channel
    }
    return $folder
}

test bench-1 {white 1e-7 V/rtHz over 0.5 Hz to 1 kHz at gain 100} -body {
    set line [noise_bench [run_folder good 100]]
    regexp {^vin_uvrms = (\S+)$} $line -> value
    # sqrt(1e-14 * 999.5) / 100 = 0.031615 uV; half or double fails
    expr {abs($value - 0.031615) < 0.0002}
} -result 1

test bench-2 {the gain divides: gain 50 gives twice the figure} -body {
    regexp {= (\S+)$} [noise_bench [run_folder half 50]] -> value
    expr {abs($value - 0.063230) < 0.0004}
} -result 1

test bench-3 {a missing gain.txt fails} -body {
    noise_bench [run_folder nogain ""]
} -returnCodes error -match glob -result {cannot read*gain.txt*}

test bench-4 {a garbled gain.txt fails} -body {
    noise_bench [run_folder garbled "gain_peak = 98"]
} -returnCodes error -match glob -result {*not a positive number}

test bench-5 {a zero gain fails} -body {
    noise_bench [run_folder zero 0]
} -returnCodes error -match glob -result {*not a positive number}

test bench-6 {a missing onoise.dat fails} -body {
    set folder [run_folder nonoise 100]
    file delete [file join $folder onoise.dat]
    noise_bench $folder
} -returnCodes error -match glob -result {cannot read*onoise.dat*}

foreach name {good half nogain garbled zero nonoise} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
