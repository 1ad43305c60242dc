#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# ecg_record.tcl  synthetic ECG record as an ngspice PWL file
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ecg_waves.tcl]

set duration    1.2        ;# s
set heart_rate  72         ;# beats per minute

# baseline wander
set baseline_amplitude 0.05e-3   ;# V
set baseline_frequency 0.3       ;# Hz

set root [file dirname [file dirname [file normalize [info script]]]]
set path [expr {$argc > 0 ? [lindex $argv 0] : [file join $root tests cases ecg_record.pwl]}]
write_steady_record $path benches/ecg_record.tcl $duration $step $waves $heart_rate \
    $first_peak $baseline_amplitude $baseline_frequency
