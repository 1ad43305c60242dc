#------------------------------------------------------------------------------
# model_fit.test  known answers and bad inputs of the model fit
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. .. model model_fit.tcl]
source $script

#------------------------------------------------------------------------------
# helpers
#------------------------------------------------------------------------------

# Writes value(f) on a log-spaced grid in wrdata's layout.
proc sweep {name low high per_decade value} {
    set path [makeFile {} $name]
    set channel [open $path w]
    set count [expr {round(log10($high / $low) * $per_decade)}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {$low * pow(10.0, double($i) / $per_decade)}]
        puts $channel [format " %.10e  %.10e " $f [apply $value $f]]
    }
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# the ff_hot fit's figures, rounded
set gain 98.1
set hp   0.933
set lp1  42.3e3
set lp2  4.44e6
set parameters [dict create gain $gain hp $hp lp1 $lp1 lp2 $lp2]

set white   4.3e-16
set flicker 4.8e-13
set steep   3.2e-12

set two_terms [sweep two_terms.txt 0.1 1e5 40 \
    {f {expr {sqrt($::white + $::flicker / $f)}}}]
set three_terms [sweep three_terms.txt 0.1 1e5 40 \
    {f {expr {sqrt($::white + $::flicker / $f + $::steep / ($f * $f))}}}]
set transfer [sweep transfer.txt 1e-5 1e8 40 \
    {f {model_fit::magnitude $::parameters $f}}]

#------------------------------------------------------------------------------
# noise
#------------------------------------------------------------------------------

test noise-1 {white and 1/f are recovered, no 1/f^2 term appears} -body {
    set fit [model_fit::fit_noise $two_terms 0.5 1000]
    list [near [dict get $fit white] $white 0.01] \
        [near [dict get $fit flicker] $flicker 0.01] \
        [expr {[dict get $fit steep] < 1e-3 * $steep}] \
        [expr {[dict get $fit residual] < 1e-6}]
} -result {1 1 1 1}

test noise-2 {all three terms are recovered} -body {
    set fit [model_fit::fit_noise $three_terms 0.5 1000]
    list [near [dict get $fit white] $white 0.01] \
        [near [dict get $fit flicker] $flicker 0.01] \
        [near [dict get $fit steep] $steep 0.01]
} -result {1 1 1}

test noise-3 {pure white: the 1/f terms are dropped, not negative} -body {
    set path [sweep white.txt 0.1 1e5 40 {f {expr {2e-8}}}]
    set fit [model_fit::fit_noise $path 0.5 1000]
    list [near [dict get $fit white] 4e-16 0.001] \
        [dict get $fit flicker] [dict get $fit steep]
} -result {1 0.0 0.0}

test noise-4 {points outside the band do not count} -body {
    set path [sweep bump.txt 0.1 1e5 40 {f {
        expr {$f > 1000 ? 1e-6 : sqrt($::white + $::flicker / $f)}
    }}]
    set fit [model_fit::fit_noise $path 0.5 1000]
    list [near [dict get $fit white] $white 0.01] \
        [near [dict get $fit flicker] $flicker 0.01]
} -result {1 1}

test noise-5 {a density twice as high fits twice the coefficients} -body {
    set path [sweep double.txt 0.1 1e5 40 \
        {f {expr {sqrt(2 * ($::white + $::flicker / $f))}}}]
    set fit [model_fit::fit_noise $path 0.5 1000]
    list [near [dict get $fit white] [expr {2 * $white}] 0.01] \
        [near [dict get $fit flicker] [expr {2 * $flicker}] 0.01]
} -result {1 1}

#------------------------------------------------------------------------------
# transfer
#------------------------------------------------------------------------------

test transfer-1 {gain, high-pass corner and both poles are recovered} -body {
    set fit [model_fit::fit_transfer $transfer]
    list [near [dict get $fit gain] $gain 0.002] [near [dict get $fit hp] $hp 0.01] \
        [near [dict get $fit lp1] $lp1 0.01] [near [dict get $fit lp2] $lp2 0.01] \
        [dict get $fit bounded] [expr {[dict get $fit rms_db] < 1e-4}]
} -result {1 1 1 1 0 1}

test transfer-2 {the poles come back in order whichever is given first} -body {
    set swapped [dict create gain $gain hp $hp lp1 $lp2 lp2 $lp1]
    set path [sweep swapped.txt 1e-5 1e8 40 {f {model_fit::magnitude $::swapped $f}}]
    set fit [model_fit::fit_transfer $path]
    list [near [dict get $fit lp1] $lp1 0.01] [near [dict get $fit lp2] $lp2 0.01]
} -result {1 1}

test transfer-3 {a ripple of 0.1 dB peak gives each value within 2% and shows in the rms} -body {
    set path [sweep ripple.txt 1e-5 1e8 40 {f {
        expr {[model_fit::magnitude $::parameters $f] * (1 + 0.0115 * sin(7 * log($f)))}
    }}]
    set fit [model_fit::fit_transfer $path]
    list [near [dict get $fit gain] $gain 0.02] [near [dict get $fit hp] $hp 0.02] \
        [near [dict get $fit lp1] $lp1 0.02] [near [dict get $fit lp2] $lp2 0.02] \
        [expr {[dict get $fit rms_db] > 0.03 && [dict get $fit rms_db] < 0.1}]
} -result {1 1 1 1 1}

test transfer-4 {a second pole far beyond the data is held at its bound} -body {
    set one [dict create gain $gain hp $hp lp1 $lp1 lp2 1e12]
    set path [sweep one_pole.txt 1e-5 1e7 40 {f {model_fit::magnitude $::one $f}}]
    set fit [model_fit::fit_transfer $path]
    list [near [dict get $fit gain] $gain 0.002] [near [dict get $fit lp1] $lp1 0.01] \
        [dict get $fit bounded] [expr {[dict get $fit lp2] > 1e8}]
} -result {1 1 1 1}

test transfer-5 {magnitude of the model at its corners} -body {
    set flat [dict create gain 100 hp 1 lp1 1e4 lp2 1e9]
    list [format %.3f [model_fit::magnitude $flat 1]] \
        [format %.3f [model_fit::magnitude $flat 1e4]] \
        [format %.3f [model_fit::magnitude $flat 100]]
} -result {70.711 70.711 99.990}

#------------------------------------------------------------------------------
# bad inputs
#------------------------------------------------------------------------------

test bad-1 {missing file fails} -body {
    model_fit::fit_noise [file join [temporaryDirectory] absent.txt] 0.5 1000
} -returnCodes error -match glob -result {cannot read*}

test bad-2 {missing transfer file fails} -body {
    model_fit::fit_transfer [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {cannot read*}

test bad-3 {empty file fails} -body {
    model_fit::fit_noise [makeFile {} empty.txt] 0.5 1000
} -returnCodes error -match glob -result {*fewer than two data points}

test bad-4 {empty transfer file fails} -body {
    model_fit::fit_transfer [makeFile {} empty.txt]
} -returnCodes error -match glob -result {*fewer than two data points}

test bad-5 {garbled line fails} -body {
    model_fit::fit_noise [makeFile "1 1e-8\n10 1e-8\n1x0 1e-8\n1000 1e-8" garbled.txt] 0.5 1000
} -returnCodes error -match glob -result {*:3: not a number*}

test bad-6 {garbled transfer line fails} -body {
    model_fit::fit_transfer [makeFile "1 10\n10 98\n100 9B\n1000 10" garbled.txt]
} -returnCodes error -match glob -result {*:3: not a number*}

test bad-7 {a transfer with no high-pass edge fails} -body {
    model_fit::fit_transfer [sweep flat.txt 1 1e8 10 {f {
        expr {100 / sqrt(1 + ($f / 1e4) ** 2)}
    }}]
} -returnCodes error -match glob -result {*does not fall 3 dB*low frequency}

test bad-8 {too few points in the noise band fail} -body {
    model_fit::fit_noise $two_terms 10 11
} -returnCodes error -match glob -result {*fewer than four points*}

test bad-9 {command line exits non-zero on error} -body {
    catch {exec [info nameofexecutable] $script noise \
        [file join [temporaryDirectory] absent.txt]} message options
    dict get $options -errorcode
} -match glob -result {CHILDSTATUS * 1}

test command-1 {command line prints the fitted values} -body {
    exec [info nameofexecutable] $script transfer $transfer
} -match regexp -result {^gain = 98\.1[0-9]*\nhp = 0\.93[0-9]*\n}

#------------------------------------------------------------------------------
# parameters from the block benches
#------------------------------------------------------------------------------

# Cin/Cfb 100, Ctest/Cfb 4, Cp/Cfb 16: noise gain 121. A0 10,000 (80 dB).
set blocks [dict create ratio 100.0 ratio_test 4.0 cp_over_cfb 16.0 \
    a0_db 80.0 gbw_hz 4.84e6 p2_hz 2.5e6 fhp_hz 0.2 rpr_ohm 2e12 \
    temp_c 26.85 white 4e-16 flicker 1e-14 steep 2e-15]

test blocks-1 {gain is the ratio less the loop-gain error} -body {
    set gain [dict get [model_fit::from_blocks $blocks] gain]
    near $gain [expr {100.0 / (1.0 + 121.0 / 10000.0)}] 1e-12
} -result 1

test blocks-2 {the first pole is the gain-bandwidth over the noise gain} -body {
    near [dict get [model_fit::from_blocks $blocks] lp1] 40e3 1e-12
} -result 1

test blocks-3 {the pseudo-resistor noise is 8kTR over the ratio squared, plus the steep term} -body {
    set expected [expr {8 * 1.380649e-23 * 300.0 * 2e12 / 1e4 + 2e-15 / 0.04}]
    near [dict get [model_fit::from_blocks $blocks] s_hp] $expected 1e-9
} -result 1

test blocks-4 {a doubled feedback factor error moves the gain} -body {
    set other [dict replace $blocks cp_over_cfb 137.0]
    set a [dict get [model_fit::from_blocks $blocks] gain]
    set b [dict get [model_fit::from_blocks $other] gain]
    list [near $a 98.804 1e-4] [near $b 97.637 1e-4]
} -result {1 1}

test blocks-5 {high-pass corner and second pole pass through} -body {
    set parameters [model_fit::from_blocks $blocks]
    list [dict get $parameters hp] [dict get $parameters lp2]
} -result {0.2 2.5e6}

test blocks-bad-1 {a missing block figure fails} -body {
    model_fit::from_blocks [dict remove $blocks gbw_hz]
} -returnCodes error -result {no block figure gbw_hz}

test blocks-bad-2 {a garbled block figure fails} -body {
    model_fit::from_blocks [dict replace $blocks a0_db 8O]
} -returnCodes error -result {block figure a0_db is '8O', not a number}

test blocks-bad-3 {a zero ratio fails} -body {
    model_fit::from_blocks [dict replace $blocks ratio 0]
} -returnCodes error -result {block figure ratio must be positive}

cleanupTests
