#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model_fit.tcl  channel model parameters from AC and noise data
#------------------------------------------------------------------------------

package require Tcl 8.6
package provide model_fit 1.0

source [file join [file dirname [file dirname [file normalize [info script]]]] tools noise_integrate.tcl]

namespace eval model_fit {
    namespace export read_pairs fit_noise fit_transfer magnitude
}

#------------------------------------------------------------------------------
# reading
#------------------------------------------------------------------------------

proc model_fit::read_text {path} {
    if {![file readable $path]} {
        error "cannot read '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model_fit::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Two-column wrdata output (frequency, value) as a flat list of pairs. The
# checks are the noise integrator's: numbers only, positive and increasing
# frequencies, no negative value, at least two points.
proc model_fit::read_pairs {path} {
    return [noise::read_spectrum $path v2]
}

#------------------------------------------------------------------------------
# noise: S(f) = white + flicker / f + steep / f^2
#------------------------------------------------------------------------------

# Least squares on the power density with relative residuals (each point
# weighted by 1/S(f)^2), so that the decades of 1/f do not swamp the white
# floor. The 1/f^2 term takes the pseudo-resistors' noise, which rises
# steeply at the band's low edge once the high-pass gain refers it to the
# input, most at the hot corner.
# A negative coefficient is dropped and the others fitted again.
proc model_fit::fit_noise {path low high} {
    set points {}
    foreach {frequency density} [read_pairs $path] {
        if {$frequency >= $low && $frequency <= $high} {
            if {$density <= 0} {
                error "$path: zero density at $frequency Hz"
            }
            lappend points $frequency [expr {$density * $density}]
        }
    }
    if {[llength $points] < 8} {
        error "$path: fewer than four points from $low to $high Hz"
    }

    set terms {white flicker steep}
    set coefficients {white 0.0 flicker 0.0 steep 0.0}
    while {[llength $terms] > 0} {
        set n [llength $terms]
        set normal [lrepeat $n [lrepeat $n 0.0]]
        set right [lrepeat $n 0.0]
        foreach {frequency power} $points {
            set basis {}
            foreach term $terms {
                set exponent [lsearch -exact {white flicker steep} $term]
                lappend basis [expr {1.0 / ($power * $frequency ** $exponent)}]
            }
            for {set i 0} {$i < $n} {incr i} {
                lset right $i [expr {[lindex $right $i] + [lindex $basis $i]}]
                for {set j 0} {$j < $n} {incr j} {
                    lset normal $i $j [expr {[lindex $normal $i $j]
                        + [lindex $basis $i] * [lindex $basis $j]}]
                }
            }
        }
        if {[catch {solve $normal $right} solution]} {
            error "$path: the noise terms cannot be told apart from $low to $high Hz"
        }
        set lowest [tcl::mathfunc::min {*}$solution]
        if {$lowest >= 0} {
            foreach term $terms value $solution {
                dict set coefficients $term $value
            }
            break
        }
        set terms [lreplace $terms [lsearch -exact $solution $lowest] \
            [lsearch -exact $solution $lowest]]
    }
    if {[dict get $coefficients white] + [dict get $coefficients flicker]
            + [dict get $coefficients steep] <= 0} {
        error "$path: no positive noise term fits from $low to $high Hz"
    }

    dict with coefficients {}
    set sum 0.0
    foreach {frequency power} $points {
        set model [expr {$white + $flicker / $frequency + $steep / ($frequency * $frequency)}]
        set sum [expr {$sum + ($model / $power - 1.0) ** 2}]
    }
    dict set coefficients residual [expr {sqrt($sum / ([llength $points] / 2))}]
    return $coefficients
}

#------------------------------------------------------------------------------
# transfer: one high-pass corner, two low-pass poles
#------------------------------------------------------------------------------

# |H(f)| of the model for gain, high-pass corner and the two poles.
proc model_fit::magnitude {parameters frequency} {
    dict with parameters {}
    set u [expr {$frequency / $hp}]
    set v [expr {$frequency / $lp1}]
    set w [expr {$frequency / $lp2}]
    return [expr {$gain * $u / sqrt((1 + $u * $u) * (1 + $v * $v) * (1 + $w * $w))}]
}

# First frequency, searching from index start by step, at which the data
# falls to level, interpolated in log frequency and log magnitude.
proc model_fit::crossing {frequencies values start step level} {
    set last [expr {[llength $values] - 1}]
    for {set i $start} {$i + $step >= 0 && $i + $step <= $last} {incr i $step} {
        set next [expr {$i + $step}]
        set m1 [lindex $values $i]
        set m2 [lindex $values $next]
        if {$m1 >= $level && $m2 < $level} {
            set f1 [lindex $frequencies $i]
            set f2 [lindex $frequencies $next]
            set t [expr {log($level / $m1) / log($m2 / $m1)}]
            return [expr {$f1 * pow($f2 / $f1, $t)}]
        }
    }
    return ""
}

# Solves the square system matrix x = vector by Gaussian elimination with
# partial pivoting.
proc model_fit::solve {matrix vector} {
    set n [llength $vector]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $matrix $pivot $k] == 0} {
            error "singular normal equations"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $x
}

# Residuals (natural log of model over data) and their Jacobian in the
# logarithms of gain, hp, lp1 and lp2.
proc model_fit::residuals {logs frequencies values} {
    lassign [lmap x $logs {expr {exp($x)}}] gain hp lp1 lp2
    set residuals {}
    set jacobian {}
    foreach frequency $frequencies value $values {
        set u [expr {($frequency / $hp) ** 2}]
        set v [expr {($frequency / $lp1) ** 2}]
        set w [expr {($frequency / $lp2) ** 2}]
        set model [expr {log($gain * sqrt($u / ((1 + $u) * (1 + $v) * (1 + $w))))}]
        lappend residuals [expr {$model - log($value)}]
        lappend jacobian [list 1.0 [expr {-1.0 / (1 + $u)}] \
            [expr {$v / (1 + $v)}] [expr {$w / (1 + $w)}]]
    }
    return [list $residuals $jacobian]
}

proc model_fit::cost {residuals} {
    set sum 0.0
    foreach r $residuals {
        set sum [expr {$sum + $r * $r}]
    }
    return $sum
}

# Levenberg-Marquardt on the log magnitude, parameters in log form so that
# they stay positive and the corners, decades apart, are scaled alike. The
# points used are those within floor_db of the peak. Returns gain (V/V), hp,
# lp1 and lp2 (Hz, lp1 the lower pole), the rms error in dB and whether a
# pole is held at its bound.
proc model_fit::fit_transfer {path {floor_db 40}} {
    set pairs [read_pairs $path]
    set all_frequencies {}
    set all_values {}
    foreach {frequency value} $pairs {
        lappend all_frequencies $frequency
        lappend all_values $value
    }
    set peak [tcl::mathfunc::max {*}$all_values]
    if {$peak <= 0} {
        error "$path: no transfer, the magnitude is zero throughout"
    }
    set top [lsearch -exact $all_values $peak]

    # starting point from the -3 dB crossings either side of the peak
    set edge [expr {$peak / sqrt(2.0)}]
    set hp [crossing $all_frequencies $all_values $top -1 $edge]
    set lp [crossing $all_frequencies $all_values $top 1 $edge]
    if {$hp eq ""} {
        error "$path: the magnitude does not fall 3 dB below the peak at low frequency"
    }
    if {$lp eq ""} {
        error "$path: the magnitude does not fall 3 dB below the peak at high frequency"
    }

    set floor [expr {$peak * pow(10.0, -$floor_db / 20.0)}]
    set frequencies {}
    set values {}
    foreach frequency $all_frequencies value $all_values {
        if {$value >= $floor} {
            lappend frequencies $frequency
            lappend values $value
        }
    }
    if {[llength $values] < 8} {
        error "$path: fewer than eight points within $floor_db dB of the peak"
    }

    # A pole that the data cannot place runs off to infinity: it is held a
    # hundred times above the last point used, where it no longer shapes the
    # fitted band, and the result says so.
    set ceiling [expr {log(100.0 * [lindex $frequencies end])}]

    set logs [list [expr {log($peak)}] [expr {log($hp)}] [expr {log($lp)}] \
        [expr {log(10.0 * $lp)}]]
    lassign [residuals $logs $frequencies $values] r jacobian
    set cost [cost $r]
    set damping 1e-3
    for {set iteration 0} {$iteration < 500} {incr iteration} {
        set normal [lrepeat 4 [lrepeat 4 0.0]]
        set gradient [lrepeat 4 0.0]
        foreach row $jacobian residual $r {
            for {set i 0} {$i < 4} {incr i} {
                set ji [lindex $row $i]
                lset gradient $i [expr {[lindex $gradient $i] - $ji * $residual}]
                for {set j 0} {$j < 4} {incr j} {
                    lset normal $i $j [expr {[lindex $normal $i $j] + $ji * [lindex $row $j]}]
                }
            }
        }

        # damped step, retried with more damping until the cost falls
        set improved 0
        while {$damping < 1e12} {
            set damped $normal
            for {set i 0} {$i < 4} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1 + $damping) + 1e-15}]
            }
            set step [solve $damped $gradient]
            set trial [lmap x $logs s $step {expr {$x + $s}}]
            foreach i {2 3} {
                if {[lindex $trial $i] > $ceiling} {
                    lset trial $i $ceiling
                }
            }
            lassign [residuals $trial $frequencies $values] trial_r trial_jacobian
            set trial_cost [cost $trial_r]
            if {$trial_cost < $cost} {
                set improved 1
                break
            }
            set damping [expr {$damping * 10}]
        }
        if {!$improved} {
            break
        }
        set change [expr {($cost - $trial_cost) / max($cost, 1e-300)}]
        set logs $trial
        set r $trial_r
        set jacobian $trial_jacobian
        set cost $trial_cost
        set damping [expr {max($damping / 10, 1e-9)}]
        if {$change < 1e-12 || $cost < 1e-20} {
            break
        }
    }

    set bounded [expr {max([lindex $logs 2], [lindex $logs 3]) >= $ceiling - 1e-9}]
    lassign [lmap x $logs {expr {exp($x)}}] gain hp lp1 lp2
    if {$lp2 < $lp1} {
        lassign [list $lp1 $lp2] lp2 lp1
    }
    set rms_db [expr {20.0 / log(10.0) * sqrt($cost / [llength $values])}]
    foreach name {gain hp lp1 lp2 rms_db} {
        set value [set $name]
        if {![string is double -strict $value] || $value != $value
                || [string match -nocase *inf* $value]} {
            error "$path: the fit gave no finite $name"
        }
    }
    return [dict create gain $gain hp $hp lp1 $lp1 lp2 $lp2 rms_db $rms_db \
        bounded $bounded]
}

#------------------------------------------------------------------------------
# parameters from the block benches
#------------------------------------------------------------------------------

# The model's parameters from figures of the blocks at one corner: the
# capacitor network's ratios (Cin/Cfb, Ctest/Cfb), the pair's gate
# capacitance over Cfb, the OTA's open-loop gain, gain-bandwidth product and
# second pole, the pseudo-resistor's corner and rest resistance, and the
# OTA's input noise with the capacitive scaling (white, flicker and steep
# coefficients of its fit). The feedback factor is Cfb over everything on
# the summing node. The pseudo-resistors' noise is 4kT/R a side into the
# summing node, 8kT R / ratio^2 at the model's high-pass node.
proc model_fit::from_blocks {figures} {
    foreach name {ratio ratio_test cp_over_cfb a0_db gbw_hz p2_hz fhp_hz rpr_ohm
                  temp_c white flicker steep} {
        if {![dict exists $figures $name]} {
            error "no block figure $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value]} {
            error "block figure $name is '$value', not a number"
        }
        set $name $value
    }
    foreach name {ratio a0_db gbw_hz p2_hz fhp_hz rpr_ohm} {
        if {!([set $name] > 0)} {
            error "block figure $name must be positive"
        }
    }
    set boltzmann 1.380649e-23
    set kelvin [expr {$temp_c + 273.15}]
    set a0 [expr {10.0 ** ($a0_db / 20.0)}]
    set noise_gain [expr {1.0 + $ratio + $ratio_test + $cp_over_cfb}]
    set s_hp [expr {8.0 * $boltzmann * $kelvin * $rpr_ohm / ($ratio * $ratio)
                    + $steep / ($fhp_hz * $fhp_hz)}]
    return [dict create \
        gain    [expr {$ratio / (1.0 + $noise_gain / $a0)}] \
        hp      $fhp_hz \
        lp1     [expr {$gbw_hz / $noise_gain}] \
        lp2     $p2_hz \
        white   $white \
        flicker $flicker \
        s_hp    $s_hp]
}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

# The model's card and its instance between INP, INN, VCM, OUTP and OUTN,
# with the fitted parameters (gain hp lp1 lp2 white flicker s_hp).
proc model_fit::instance {parameters} {
    dict with parameters {}
    return [list \
        [format ".model timbre_ch timbre_channel gain=%.9g f_hp=%.9g f_lp1=%.9g f_lp2=%.9g" \
            $gain $hp $lp1 $lp2] \
        [format "+ s_white=%.9g k_flicker=%.9g s_hp=%.9g" $white $flicker $s_hp] \
        "" \
        "VREF   VCM    0      {vcm}" \
        "NCH    INP    INN    VCM    OUTP   OUTN   timbre_ch"]
}

proc model_fit::main {arguments} {
    set usage "usage: model_fit.tcl transfer FILE | noise FILE ?F_LOW F_HIGH?"
    lassign $arguments kind path low high
    if {$low eq ""} {
        set low 0.5
        set high 1000
    }
    if {$kind ni {transfer noise} || $path eq ""} {
        puts stderr $usage
        return 2
    }
    if {$kind eq "transfer"} {
        set status [catch {fit_transfer $path} result]
    } else {
        set status [catch {fit_noise $path $low $high} result]
    }
    if {$status} {
        puts stderr "model_fit: $result"
        return 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
    return 0
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [model_fit::main $argv]
}
