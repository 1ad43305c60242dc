#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model_records.tcl  ECG-like records on the channel model at each corner
#------------------------------------------------------------------------------
# Fits the model at each corner through the model bench, runs the short and
# the one-minute record on it, and writes the record of the runs. A corner
# whose fit or run fails is written in the record and makes the exit status
# non-zero; a gain outside the limit is a result and is listed as a miss.

if {[llength $argv] != 1} {
    puts stderr "usage: model_records.tcl OUTPUT.rst"
    exit 2
}
set output [file normalize [lindex $argv 0]]
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root model model_fit.tcl]

set folder   [file join $root build records]
set osdi     [file join $root build model timbre_channel.osdi]
set corners  {tt ss_cold ff_hot}
set gain_min 39.5
set gain_max 40.5

# name, file, length (s), fit windows (s)
set long_windows {{0.2 60} {0.2 10} {25 35} {50 60}}
set records [list \
    short      [file join $root tests cases ecg_record.pwl] 1.2 {{0.2 1.2}} \
    long       [file join $folder ecg_long.pwl]      60 $long_windows \
    long_flat  [file join $folder ecg_long_flat.pwl] 60 $long_windows]

#------------------------------------------------------------------------------
# helpers
#------------------------------------------------------------------------------

proc relative {path} {
    global root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Mean (V) and peak-to-peak (V) of a PWL record on an even time step.
proc statistics {path} {
    set sum 0.0
    set count 0
    set low Inf
    set high -Inf
    foreach line [split [model_fit::read_text $path] \n] {
        if {[string match {\**} $line] || [llength $line] != 2} {
            continue
        }
        set value [lindex $line 1]
        set sum [expr {$sum + $value}]
        incr count
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    if {$count < 2} {
        error "[relative $path] holds no record"
    }
    return [list [expr {$sum / $count}] [expr {$high - $low}]]
}

# The model bench of one corner, through signoff, for its fitted parameters.
proc fit {corner} {
    global folder
    set out [file join $folder fit_$corner]
    set log [file join $folder fit_$corner.log]
    catch {exec signoff sim signoff/timbre.toml model --corner $corner -j 1 --out $out >& $log}
    set path [file join $out spec model $corner model.params]
    if {![file readable $path]} {
        error "the model bench wrote no model.params at $corner (see [relative $log])"
    }
    set parameters {}
    foreach line [split [string trim [model_fit::read_text $path]] \n] {
        lassign $line name value
        if {![string is double -strict $value]} {
            error "[relative $path]: '$line' holds no number"
        }
        dict set parameters $name $value
    }
    foreach name {gain hp lp1 lp2 white flicker s_hp} {
        if {![dict exists $parameters $name]} {
            error "[relative $path] has no $name"
        }
    }
    return $parameters
}

proc deck {corner parameters record length windows} {
    global osdi
    set lines [list \
        "timbre-exg channel model, ECG-like record at $corner" \
        ".param vcm = 0.5" \
        "" \
        {*}[model_fit::instance $parameters] \
        "" \
        "* the record, half on each input" \
        ".model ecg_half  filesource (file=\"$record\" amploffset=\[0\]" \
        "+                 amplscale=\[0.5\] timeoffset=0 timescale=1 timerelative=false amplstep=false)" \
        ".model ecg_halfn filesource (file=\"$record\" amploffset=\[0\]" \
        "+                 amplscale=\[-0.5\] timeoffset=0 timescale=1 timerelative=false amplstep=false)" \
        "AECGP  %vd(\[INP VCM\]) ecg_half" \
        "AECGN  %vd(\[INN VCM\]) ecg_halfn" \
        "" \
        "* fit sums" \
        "BOUT   VOUTD  0      v = v(outp) - v(outn)" \
        "BIN    VIND   0      v = v(inp) - v(inn)" \
        "BXY    XY     0      v = v(voutd) * v(vind)" \
        "BXX    XX     0      v = v(vind) * v(vind)" \
        "" \
        ".options method=gear reltol=1e-4" \
        "" \
        ".control" \
        "pre_osdi $osdi" \
        "save voutd vind xy xx" \
        "tran 0.5m $length 0 0.5m"]
    set index 0
    foreach window $windows {
        lassign $window from to
        incr index
        foreach {name node} {sy voutd sx vind sxy xy sxx xx} {
            lappend lines "meas tran ${name}_$index integ v($node) from=$from to=$to"
        }
        lappend lines \
            "let span = $to - $from" \
            "let mean_x = sx_$index / span" \
            "let mean_y = sy_$index / span" \
            "let slope = (sxy_$index / span - mean_x * mean_y) / (sxx_$index / span - mean_x * mean_x)" \
            "let gain_db_$index = db(abs(slope))" \
            "let baseline_mv_$index = 1000 * (mean_y - slope * mean_x)" \
            "echo \"gain_db_$index = \$&gain_db_$index\"" \
            "echo \"baseline_mv_$index = \$&baseline_mv_$index\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Runs one record; returns the gain and baseline of each window.
proc simulate {name text windows} {
    global folder
    set run [file join $folder run]
    model_fit::write_text [file join $run $name.sp] $text
    set log [file join $run $name.log]
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b $name.sp >& $log} message]
    cd $here
    set text [model_fit::read_text $log]
    if {$status} {
        error "ngspice failed on $name.sp: $message (see [relative $log])"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {error|abort|failed|singular matrix|timestep too small} $line]} {
            error "[relative $log]: [string trim $line]"
        }
    }
    set results {}
    for {set index 1} {$index <= [llength $windows]} {incr index} {
        foreach figure {gain_db baseline_mv} {
            if {![regexp -line "^${figure}_$index = (\\S+)\\s*\$" $text -> value]
                    || ![string is double -strict $value]} {
                error "[relative $log] has no number for ${figure}_$index"
            }
            lappend results $value
        }
    }
    return $results
}

#------------------------------------------------------------------------------
# runs
#------------------------------------------------------------------------------

file mkdir [file join $folder run]
model_fit::write_text [file join $folder run .spiceinit] "set num_threads=1\n"
set failures {}
set fits {}
set rows {}

if {![file readable $osdi]} {
    lappend failures "the compiled model [relative $osdi] is missing (make model)"
} elseif {[catch {
    exec tclsh [file join $root model ecg_long_record.tcl] [file join $folder ecg_long.pwl]
    exec tclsh [file join $root model ecg_long_record.tcl] [file join $folder ecg_long_flat.pwl] -flat
} message]} {
    lappend failures "the one-minute records were not written: $message"
} else {
    foreach corner $corners {
        puts "== $corner: fit"
        if {[catch {fit $corner} parameters]} {
            lappend failures "$corner: $parameters"
            continue
        }
        dict set fits $corner $parameters
        foreach {name record length windows} $records {
            puts "== $corner: $name record"
            set text [deck $corner $parameters [file normalize $record] $length $windows]
            if {[catch {simulate ${name}_$corner $text $windows} results]} {
                lappend failures "$corner, $name record: $results"
                continue
            }
            foreach window $windows {gain baseline} $results {
                set status pass
                if {$gain < $gain_min || $gain > $gain_max} {
                    set status miss
                }
                lappend rows [list $name $corner $window $gain $baseline $status]
            }
        }
    }
}

#------------------------------------------------------------------------------
# the record
#------------------------------------------------------------------------------

proc table {columns rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $columns] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

set record_rows {}
foreach {name record length windows} $records {
    if {[catch {statistics $record} values]} {
        lappend failures "$name record: $values"
        continue
    }
    lassign $values mean swing
    lappend record_rows [list $name [relative $record] $length \
        [format %.1f [expr {$mean * 1e6}]] [format %.3f [expr {$swing * 1e3}]]]
}

set parameter_rows {}
foreach corner $corners {
    if {![dict exists $fits $corner]} {
        lappend parameter_rows [list $corner "no fit" "" "" "" "" "" ""]
        continue
    }
    dict with fits $corner {}
    lappend parameter_rows [list $corner \
        [format %.3f [expr {20 * log10($gain)}]] [format %.3g $hp] \
        [format %.3g $lp1] [format %.3g $lp2] \
        [format %.1f [expr {sqrt($white) * 1e9}]] \
        [format %.0f [expr {sqrt($flicker) * 1e9}]] \
        [format %.0f [expr {sqrt($s_hp) * $hp * 1e9}]]]
}

set result_rows {}
foreach row $rows {
    lassign $row name corner window gain baseline status
    lassign $window from to
    lappend result_rows [list $name $corner "$from to $to" \
        [format %.3f $gain] [format %.3f $baseline] $status]
}

set misses [lsearch -all -inline -index 5 $rows miss]
set text "Records on the channel model
============================

Generated by model/model_records.tcl (``make records``). Edit the script,
not this file.

1. Records
----------

ECG-like records drive the Verilog-A model of the channel
(model/timbre_channel.va), half of each record on each input against VCM.
The short record is the committed one of the transistor bench ecg (72 beats
a minute, written by benches/ecg_record.tcl). The long record is written by
model/ecg_long_record.tcl. Its heart rate swings by 4 beats a minute with a
0.25 Hz breath and drifts from 70 to 78 beats a minute over the record, its
beats swing by 10% in amplitude with the breath, and its baseline wanders by
50 uV at 0.3 Hz and 100 uV at 0.05 Hz. The long_flat record is the same
without the baseline wander (``-flat``), so that the two show how much of a
change in the fitted gain comes from the wander.

The records are listed below with their mean and peak-to-peak input.

[table {record file "length (s)" "mean (uV)" "peak-to-peak (mV)"} $record_rows]
The transient runs carry no noise, since the model's noise sources act in
.noise alone.

2. Parameters
-------------

At each corner the model bench (``signoff sim signoff/timbre.toml model
--corner CORNER -j 1 --out build/records/fit_CORNER``) takes the model's
parameters from the block benches of the corner.
The parameters that it wrote to model.params are listed below, each noise
term as its input-referred density, at 1 Hz for the 1/f and 1/f^2 terms.

[table {corner "gain (dB)" "f_hp (Hz)" "f_lp1 (Hz)" "f_lp2 (Hz)" "white (nV/rtHz)" "1/f (nV/rtHz)" "1/f^2 (nV/rtHz)"} $parameter_rows]
3. Method
---------

Over each window the gain is the magnitude of the least-squares slope of
the differential output against the differential input; the slope is
negative, as the channel inverts. Each sum is an integral over the
window divided by the window's length, so the fit weighs time and not the
simulator's steps, and means are removed. The baseline is the output that
the slope leaves unexplained (the mean output less the slope times the mean
input), in mV. A window whose gain lies outside $gain_min to $gain_max dB, the limit
of the transient rows on the transistors, is listed as a miss.

Each run starts from the model's operating point with the record's first
value at the input. The high-pass section then takes the record's mean out
of the output with its own time constant, 1/(2 pi f_hp), so the output's
mean goes to VCM and the baseline moves towards the slope times the
negative of the input's mean, the midband gain times that mean. Wander
below f_hp is taken out with it, while the slope still counts it as input,
so a corner whose f_hp lies near the wander's rates shows a lower gain on
the long record than on long_flat.

4. Results
----------

The gain and baseline of every window are listed below.

[table {record corner "window (s)" "gain (dB)" "baseline (mV)" status} $result_rows]
"
if {[llength $misses] == 0} {
    append text "No window lies outside the limit.\n"
} else {
    append text "These windows lie outside the limit:\n\n"
    foreach row $misses {
        lassign $row name corner window gain
        set hp [dict get $fits $corner hp]
        append text "- the $name record at $corner (f_hp [format %.3g $hp] Hz),\
            [lindex $window 0] to [lindex $window 1] s: [format %.3f $gain] dB\n"
    }
}
append text "\n5. Failed runs\n--------------\n\n"
if {[llength $failures] == 0} {
    append text "Every fit and every run gave its figures.\n"
} else {
    append text "These fits or runs gave no figures:\n\n"
    foreach failure $failures {
        append text "- $failure\n"
    }
}
model_fit::write_text $output $text
puts "wrote [relative $output]"
exit [expr {[llength $failures] > 0}]
