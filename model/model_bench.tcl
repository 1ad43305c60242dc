#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model_bench.tcl  channel model fitted and checked at one corner
#------------------------------------------------------------------------------
# Command bench of signoff: takes the model's parameters from the block
# benches of the corner (capnet_ratio, ota_ol, prcorner, pair_op and
# ota_noise), runs the compiled model with them, and compares its midband
# gain and noise with the macro's own ac and noise benches. Every file goes
# to $SIGNOFF_DIR; model.params there holds the parameters at full precision
# for the long records.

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

    # Blocks. Every parameter of the model comes from a bench of one block
    # at this corner; the macro's ac and noise benches are run only to be
    # compared with the model. capnet_ratio drives FBP and FBN with the
    # outputs, so its Cin/Cfb at 10 Hz carries the coupling across Cfb.
    set capnet_log [simulate capnet_ratio \
        [transistor_deck $root capnet_ratio $header $netlist {
            "alter @VCTN[acmag] = 0"
            "alter @VREST[acmag] = 1"
            "ac lin 1 10 10"
            "let xp_total_ff = mag(i(VXP)) / (2 * pi * 10) * 1e15"
            "let xn_total_ff = mag(i(VXN)) / (2 * pi * 10) * 1e15"
            "echo \"xp_total_ff = $&xp_total_ff\""
            "echo \"xn_total_ff = $&xn_total_ff\""
        }] {}]
    set ota_log [simulate ota_ol [transistor_deck $root ota_ol $header $netlist {}] {}]
    set pr_log [simulate prcorner [transistor_deck $root prcorner $header $netlist {}] {}]
    set pair_log [simulate pair_op [transistor_deck $root pair_op $header $netlist {}] {}]
    # the summing nodes' capacitance to ground beyond the three capacitors
    set ratio [expr {([printed $capnet_log ratio_p] + [printed $capnet_log ratio_n]) / 2.0}]
    set ratio_test [expr {([printed $capnet_log ctest_p] + [printed $capnet_log ctest_n]) / 2.0}]
    set cfb_pf [expr {([printed $capnet_log cfb_p_ff] + [printed $capnet_log cfb_n_ff]) / 2000.0}]
    set total_pf [expr {([printed $capnet_log xp_total_ff] + [printed $capnet_log xn_total_ff]) / 2000.0}]
    set cpar_pf [expr {max(0.0, $total_pf - $cfb_pf * (1.0 + $ratio + $ratio_test))}]
    set deck [transistor_deck $root ota_noise $header $netlist {}]
    if {![regsub -line {^\.param cpar = 0$} $deck ".param cpar = ${cpar_pf}p" deck]} {
        error "benches/ota_noise.sp has no line .param cpar = 0"
    }
    set ota_noise_log [simulate ota_noise $deck inoise.dat]
    set ota_noise [model_fit::fit_noise inoise.dat $band_low $band_high]
    set blocks [dict create \
        ratio       $ratio \
        ratio_test  $ratio_test \
        cp_over_cfb [expr {([printed $pair_log cgg_pf] + $cpar_pf) / $cfb_pf}] \
        a0_db       [printed $ota_log a0_db] \
        gbw_hz      [printed $ota_log gbw_hz] \
        p2_hz       [printed $ota_log p2_hz] \
        fhp_hz      [printed $pr_log fhp_hz] \
        rpr_ohm     [expr {[printed $pr_log rpr_tohm] * 1e12}] \
        temp_c      $temp \
        white       [dict get $ota_noise white] \
        flicker     [dict get $ota_noise flicker] \
        steep       [dict get $ota_noise steep]]
    set parameters [model_fit::from_blocks $blocks]
    set text ""
    dict for {name value} $parameters {
        append text [format "%-8s %.9g\n" $name $value]
    }
    model_fit::write_text model.params $text

    # The macro, for comparison. The ac bench's own sweep ends at 1 MHz;
    # the comparison reads only its peak.
    set ac_log [simulate ac [transistor_deck $root ac $header $netlist {
        "wrdata ac_transfer.dat gain"
    }] ac_transfer.dat]
    set noise_log [simulate noise [transistor_deck $root noise $header $netlist {}] \
        {onoise.dat gain.txt}]
    set settle_mv [tcl::mathfunc::max [printed $ac_log settle_mv] \
        [printed $noise_log settle_mv] [printed $ota_log settle_mv] \
        [printed $ota_noise_log settle_mv]]

    # model
    simulate model [model_deck $corner $osdi $vcm $temp $parameters] \
        {model_transfer.dat model_onoise.dat}

    # figures
    set gain_vv [string trim [model_fit::read_text gain.txt]]
    set vin [noise::integrate onoise.dat $band_low $band_high -gain $gain_vv -units v]
    set model_peak [peak model_transfer.dat]
    set model_vin [noise::integrate model_onoise.dat $band_low $band_high \
        -gain $model_peak -units v]
    set transistor_db [printed $ac_log gain_db]
    set model_db [expr {20 * log10($model_peak)}]

    set figures [list \
        gain_err_db         [expr {$model_db - $transistor_db}] \
        model_gain_db       $model_db \
        transistor_gain_db  $transistor_db \
        ratio               $ratio \
        ratio_test          $ratio_test \
        cpar_pf             $cpar_pf \
        a0_db               [dict get $blocks a0_db] \
        hp_hz               [dict get $parameters hp] \
        lp1_hz              [dict get $parameters lp1] \
        lp2_hz              [dict get $parameters lp2] \
        white_nv_rthz       [expr {sqrt([dict get $parameters white]) * 1e9}] \
        flicker_nv_rthz_1hz [expr {sqrt([dict get $parameters flicker]) * 1e9}] \
        noise_fit_rms_pct   [expr {[dict get $ota_noise residual] * 100}] \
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
