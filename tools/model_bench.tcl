#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model_bench.tcl  channel model fitted and checked at one corner
#------------------------------------------------------------------------------
# Command bench of signoff: runs benches/ac.sp and benches/noise.sp on the
# transistors of the corner, fits the model's parameters to their transfer
# and input noise, runs the compiled model with them, and prints both sets
# of figures. Every file goes to $SIGNOFF_DIR; model.params there holds the
# fitted parameters at full precision for tools/model_records.tcl.

set here [file dirname [file normalize [info script]]]
source [file join $here model_fit.tcl]

namespace eval model_bench {
    variable band_low   0.5
    variable band_high  1000
}

#------------------------------------------------------------------------------
# files and decks
#------------------------------------------------------------------------------

proc model_bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Lines of a bench file with every .include under $ROOT read in place, since
# ngspice itself knows no $ROOT.
proc model_bench::flatten {root path} {
    set lines {}
    foreach line [split [model_fit::read_text $path] \n] {
        set line [string map [list {$ROOT} $root] $line]
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]
                && [string first $root $name] == 0} {
            lappend lines "* $line" {*}[flatten $root $name]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# A bench deck on the corner's header and cells, with extra control lines
# placed before its .endc.
proc model_bench::transistor_deck {root bench header netlist extra} {
    set lines [flatten $root [file join $root benches $bench.sp]]
    set title [lindex $lines 0]
    set body [lrange $lines 1 end]
    set end [lsearch -regexp $body {^\s*\.endc\s*$}]
    if {$end < 0} {
        error "benches/$bench.sp has no .endc"
    }
    set body [linsert $body $end {*}$extra]
    return [join [list $title ".include $header" ".include $netlist" {*}$body] \n]
}

proc model_bench::model_deck {corner osdi vcm temp parameters} {
    return [join [list \
        "timbre-exg channel model, parameters fitted at $corner" \
        ".temp $temp" \
        ".param vcm = $vcm" \
        "" \
        {*}[model_fit::instance $parameters] \
        "VSIGP  INP    VCM    dc 0 ac 0.5" \
        "VSIGN  INN    VCM    dc 0 ac 0.5 180" \
        "" \
        ".control" \
        "pre_osdi $osdi" \
        "ac dec 40 1e-5 1meg" \
        "let transfer = mag(v(outp) - v(outn))" \
        "wrdata model_transfer.dat transfer" \
        "noise v(outp,outn) VSIGP dec 40 0.1 100k" \
        "setplot noise1" \
        "wrdata model_onoise.dat onoise_spectrum" \
        ".endc" \
        ".end"] \n]
}

#------------------------------------------------------------------------------
# runs
#------------------------------------------------------------------------------

# Runs one deck in the current folder and checks its log and outputs. The
# exit status of ngspice misses errors inside .control, hence the log scan.
proc model_bench::simulate {name deck outputs} {
    model_fit::write_text $name.sp $deck
    foreach path $outputs {
        file delete $path
    }
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        error "ngspice failed on $name.sp (see $name.log): $message"
    }
    set log [model_fit::read_text $name.log]
    foreach line [split $log \n] {
        if {[regexp -nocase {error|abort|singular matrix|timestep too small} $line]} {
            error "$name.log: [string trim $line]"
        }
    }
    foreach path $outputs {
        if {![file exists $path] || [file size $path] == 0} {
            error "$name.sp wrote no $path"
        }
    }
    return $log
}

# Value of a "name = number" line of a log.
proc model_bench::printed {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value]
            || ![string is double -strict $value]} {
        error "the log has no number for $name"
    }
    return $value
}

proc model_bench::peak {path} {
    set values {}
    foreach {frequency value} [model_fit::read_pairs $path] {
        lappend values $value
    }
    return [tcl::mathfunc::max {*}$values]
}

#------------------------------------------------------------------------------
# the bench
#------------------------------------------------------------------------------

proc model_bench::run {} {
    variable band_low
    variable band_high

    set root [pwd]
    set corner [setting SIGNOFF_CORNER]
    set folder [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set vcm [setting SIGNOFF_VCM]
    set temp [setting SIGNOFF_TEMP]
    set osdi [file join $root build model timbre_channel.osdi]
    if {![file readable $osdi]} {
        error "cannot read '$osdi': run make model"
    }
    # signoff's start-up file loads the kit's OSDI models and sets one thread
    setting SPICE_USERINIT_DIR
    cd $folder

    # Transistors. The ac bench's own sweep ends at 1 MHz, below the second
    # pole, so the fit's sweep goes on to 100 MHz.
    set ac_log [simulate ac [transistor_deck $root ac $header $netlist {
        "ac dec 40 1e-5 100meg"
        "let transfer = mag(v(outp) - v(outn))"
        "wrdata ac_transfer.dat transfer"
    }] ac_transfer.dat]
    set noise_log [simulate noise [transistor_deck $root noise $header $netlist {
        "wrdata inoise.dat inoise_spectrum"
    }] {onoise.dat inoise.dat gain.txt}]
    set settle_mv [expr {max([printed $ac_log settle_mv], [printed $noise_log settle_mv])}]

    # fit
    set transfer [model_fit::fit_transfer ac_transfer.dat]
    set noise [model_fit::fit_noise inoise.dat $band_low $band_high]
    set parameters [dict create {*}[dict remove $transfer rms_db bounded] \
        white [dict get $noise white] flicker [dict get $noise flicker] \
        s_hp [expr {[dict get $noise steep] / [dict get $transfer hp] ** 2}]]
    set text ""
    dict for {name value} $parameters {
        append text [format "%-8s %.9g\n" $name $value]
    }
    model_fit::write_text model.params $text

    # model
    simulate model [model_deck $corner $osdi $vcm $temp $parameters] \
        {model_transfer.dat model_onoise.dat}

    # figures
    set gain_vv [string trim [model_fit::read_text gain.txt]]
    set vin [noise::integrate onoise.dat $band_low $band_high -gain $gain_vv -units v]
    set model_peak [peak model_transfer.dat]
    set model_vin [noise::integrate model_onoise.dat $band_low $band_high \
        -gain $model_peak -units v]
    set transistor_db [expr {20 * log10([peak ac_transfer.dat])}]
    set model_db [expr {20 * log10($model_peak)}]

    set figures [list \
        gain_err_db         [expr {$model_db - $transistor_db}] \
        model_gain_db       $model_db \
        transistor_gain_db  $transistor_db \
        gain_db             [expr {20 * log10([dict get $transfer gain])}] \
        hp_hz               [dict get $transfer hp] \
        lp1_hz              [dict get $transfer lp1] \
        lp2_hz              [dict get $transfer lp2] \
        lp2_bounded         [dict get $transfer bounded] \
        fit_rms_db          [dict get $transfer rms_db] \
        white_nv_rthz       [expr {sqrt([dict get $noise white]) * 1e9}] \
        flicker_nv_rthz_1hz [expr {sqrt([dict get $noise flicker]) * 1e9}] \
        steep_nv_rthz_1hz   [expr {sqrt([dict get $noise steep]) * 1e9}] \
        noise_fit_rms_pct   [expr {[dict get $noise residual] * 100}] \
        vin_uvrms           [expr {$vin * 1e6}] \
        model_vin_uvrms     [expr {$model_vin * 1e6}] \
        noise_err_pct       [expr {($model_vin / $vin - 1) * 100}] \
        settle_mv           $settle_mv]
    set lines {}
    foreach {name value} $figures {
        lappend lines [format "%s = %.6g" $name $value]
    }
    return [join $lines \n]
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::run} result]} {
        puts stderr "model_bench: $result"
        exit 1
    }
    puts $result
}
