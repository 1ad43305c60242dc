#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# noise_bench.tcl  input-referred noise of one noise bench run
#------------------------------------------------------------------------------
# Runs after benches/noise.sp in its run folder ($SIGNOFF_DIR): reads the
# midband differential gain (gain.txt, V/V) and the output noise density
# (onoise.dat, V/rtHz from wrdata), integrates 0.5 Hz to 1 kHz and prints
# vin_uvrms. Any missing or unreadable input is an error and a non-zero exit.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools noise_integrate.tcl]

proc noise_bench {folder} {
    set gain_file [file join $folder gain.txt]
    if {![file readable $gain_file]} {
        error "cannot read '$gain_file'"
    }
    set channel [open $gain_file r]
    set text [string trim [read $channel]]
    close $channel
    if {![string is double -strict $text] || !($text > 0)} {
        error "gain.txt holds '$text', not a positive number"
    }
    set rms [noise::integrate [file join $folder onoise.dat] 0.5 1000 \
        -gain $text -units v]
    return [format "vin_uvrms = %.6g" [expr {$rms * 1e6}]]
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "noise_bench: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {noise_bench $::env(SIGNOFF_DIR)} result]} {
        puts stderr "noise_bench: $result"
        exit 1
    }
    puts $result
}
