#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# noise_integrate.tcl  band rms of a noise spectral density
#------------------------------------------------------------------------------

package require Tcl 8.6
package provide noise_integrate 1.0

namespace eval noise {
    namespace export integrate read_spectrum band_power
}

#------------------------------------------------------------------------------
# reading
#------------------------------------------------------------------------------

# Reads wrdata output (frequency and density per line) into a flat list of
# frequency and power density (V^2/Hz) pairs.
proc noise::read_spectrum {path units} {
    if {$units ni {v2 v}} {
        error "units must be v2 or v, not '$units'"
    }
    if {![file readable $path]} {
        error "cannot read '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set pairs {}
    set number 0
    set seen_data 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # wrdata writes a vector-name header when wr_vecnames is set
        if {!$seen_data && [llength $fields] == 2
                && ![string is double [lindex $fields 0]]
                && ![string is double [lindex $fields 1]]} {
            continue
        }

        if {[llength $fields] != 2} {
            error "$path:$number: expected two columns, found [llength $fields]"
        }
        lassign $fields frequency density
        foreach value [list $frequency $density] {
            if {![string is double -strict $value]
                    || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$path:$number: not a number: '$value'"
            }
        }
        if {$frequency <= 0} {
            error "$path:$number: frequency must be positive"
        }
        if {$density < 0} {
            error "$path:$number: negative density"
        }
        if {$seen_data && $frequency <= [lindex $pairs end-1]} {
            error "$path:$number: frequencies are not increasing"
        }
        if {$units eq "v"} {
            set density [expr {double($density) * $density}]
        }
        lappend pairs [expr {double($frequency)}] [expr {double($density)}]
        set seen_data 1
    }
    if {[llength $pairs] < 4} {
        error "$path: fewer than two data points"
    }
    return $pairs
}

#------------------------------------------------------------------------------
# integration
#------------------------------------------------------------------------------

# Power-law density between two points, evaluated at frequency.
proc noise::interpolate {f1 s1 f2 s2 frequency} {
    if {$s1 <= 0 || $s2 <= 0} {
        return [expr {$s1 + ($s2 - $s1) * ($frequency - $f1) / ($f2 - $f1)}]
    }
    set slope [expr {log($s2 / $s1) / log($f2 / $f1)}]
    return [expr {$s1 * pow($frequency / $f1, $slope)}]
}

# Exact integral of the power law through both points. A segment that
# touches zero density falls back to the linear trapezoid.
proc noise::segment {f1 s1 f2 s2} {
    if {$s1 <= 0 || $s2 <= 0} {
        return [expr {0.5 * ($s1 + $s2) * ($f2 - $f1)}]
    }
    set ratio [expr {$f2 / $f1}]
    set exponent [expr {log($s2 / $s1) / log($ratio) + 1.0}]
    if {abs($exponent) < 1e-9} {
        return [expr {$s1 * $f1 * log($ratio)}]
    }
    return [expr {$s1 * $f1 * (pow($ratio, $exponent) - 1.0) / $exponent}]
}

# Integrated power (V^2) of a pair list over the band.
proc noise::band_power {pairs low high} {
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    if {!($low < $high)} {
        error "empty band: $low to $high Hz"
    }
    set first [lindex $pairs 0]
    set last [lindex $pairs end-1]
    set tolerance 1e-9
    if {$low < $first * (1 - $tolerance) || $high > $last * (1 + $tolerance)} {
        error "band $low to $high Hz lies outside the data, $first to $last Hz"
    }
    set low [expr {max($low, $first)}]
    set high [expr {min($high, $last)}]

    set inside 0
    foreach {frequency density} $pairs {
        if {$frequency >= $low && $frequency <= $high} {
            incr inside
        }
    }
    if {$inside < 2} {
        error "fewer than two data points in the band $low to $high Hz"
    }

    set power 0.0
    foreach {f1 s1} [lrange $pairs 0 end-2] {f2 s2} [lrange $pairs 2 end] {
        if {$f2 <= $low || $f1 >= $high} {
            continue
        }
        set a [expr {max($f1, $low)}]
        set b [expr {min($f2, $high)}]
        set sa [interpolate $f1 $s1 $f2 $s2 $a]
        set sb [interpolate $f1 $s1 $f2 $s2 $b]
        set power [expr {$power + [segment $a $sa $b $sb]}]
    }
    return $power
}

# Band rms (V) of the spectrum in path, divided by gain.
proc noise::integrate {path low high args} {
    set gain 1.0
    set units v2
    foreach {option value} $args {
        switch -- $option {
            -gain  { set gain $value }
            -units { set units $value }
            default { error "unknown option '$option'" }
        }
    }
    if {[llength $args] % 2} {
        error "option '[lindex $args end]' has no value"
    }
    foreach {name value} [list F_LOW $low F_HIGH $high -gain $gain] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name must be a positive number, not '$value'"
        }
    }
    set pairs [read_spectrum $path $units]
    return [expr {sqrt([band_power $pairs $low $high]) / $gain}]
}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

proc noise::main {arguments} {
    if {[llength $arguments] < 3} {
        puts stderr "usage: noise_integrate.tcl FILE F_LOW F_HIGH ?-gain G? ?-units v2|v?"
        return 2
    }
    if {[catch {integrate {*}$arguments} rms]} {
        puts stderr "noise_integrate: $rms"
        return 1
    }
    puts [format "vin_uvrms = %.6g" [expr {$rms * 1e6}]]
    return 0
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [noise::main $argv]
}
