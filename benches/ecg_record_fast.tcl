#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# ecg_record_fast.tcl  second synthetic ECG record, faster heart
#------------------------------------------------------------------------------
# Writes tests/cases/ecg_record_fast.pwl: 115 beats a minute, a taller and
# wider QRS with a deep S wave, an inverted T wave closer to the R peak and
# a stronger, faster baseline wander than benches/ecg_record.tcl.

source [file join [file dirname [file normalize [info script]]] ecg_waves.tcl]

set duration    1.2        ;# s
set step        0.5e-3     ;# s
set heart_rate  115        ;# beats per minute
set first_peak  0.20       ;# s, starts the record near zero

# baseline wander
set baseline_amplitude 0.15e-3   ;# V
set baseline_frequency 0.5       ;# Hz

# waves as offset from the R peak (s), amplitude (V) and width (s)
set waves {
    P  -0.150   0.20e-3  0.020
    Q  -0.025  -0.15e-3  0.008
    R   0.000   1.40e-3  0.010
    S   0.025  -0.40e-3  0.012
    T   0.220  -0.20e-3  0.040
}

set root [file dirname [file dirname [file normalize [info script]]]]
set path [expr {$argc > 0 ? [lindex $argv 0] : [file join $root tests cases ecg_record_fast.pwl]}]
write_steady_record $path benches/ecg_record_fast.tcl $duration $step $waves $heart_rate \
    $first_peak $baseline_amplitude $baseline_frequency
