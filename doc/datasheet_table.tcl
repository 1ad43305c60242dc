#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# datasheet_table.tcl  datasheet figures table from a signoff run
#------------------------------------------------------------------------------
# tclsh doc/datasheet_table.tcl VALUES.csv OUT.rst RUN CONFIG...
# reads the rows (name, min, max, unit, stretch) of the configurations and
# every figure of the run's values.csv, and writes one list-table row for
# each: limit, least, typical (tt), greatest, unit and source. RUN names the
# run in the table's introduction.

namespace eval datasheet {
    # benches of single blocks, simulated on their schematics
    variable block_benches {startup leakage prcorner bias_op tmsw}
    variable sources {
        model     "model, fitted to the extracted core"
        tmreset   "RTL in Icarus"
        logic     "RTL in Icarus"
        flow      "routed logic, OpenSTA"
    }
}

proc datasheet::read_lines {path} {
    if {![file readable $path]} {
        error "cannot read '$path'"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# The [[spec]] tables of a configuration, each as a dict; other tables and
# keys are passed over.
proc datasheet::read_rows {path} {
    set rows {}
    set current {}
    foreach line [read_lines $path] {
        set line [string trim $line]
        if {[string match {\[*\]} $line]} {
            if {[dict size $current]} {
                lappend rows $current
            }
            set current [expr {$line eq {[[spec]]} ? {kind spec} : {}}]
            continue
        }
        if {![dict size $current]
                || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$key in {name figure unit}} {
            if {![regexp {^"([^"]*)"} $value -> value]} {
                error "$path: cannot read '$line'"
            }
            dict set current $key $value
        } elseif {$key in {min max}} {
            if {![string is double -strict $value]} {
                error "$path: cannot read '$line'"
            }
            dict set current $key $value
        } elseif {$key eq "stretch"} {
            dict set current stretch [expr {$value eq "true"}]
        }
    }
    if {[dict size $current]} {
        lappend rows $current
    }
    return $rows
}

# Figures of values.csv by row: a list of {where value unit} each.
proc datasheet::read_values {path} {
    set lines [read_lines $path]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: cannot read '$line'"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value]} {
            error "$path: '$value' of row $row is not a number"
        }
        dict lappend values $row [list $where $value $unit]
    }
    return $values
}

proc datasheet::number {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude == 0} {
        return 0
    }
    if {$magnitude >= 1e5 || $magnitude < 1e-3} {
        return [format %.3g $value]
    }
    set digits [expr {max(0, 4 - int(floor(log10($magnitude))) - 1)}]
    return [format "%.*f" $digits $value]
}

proc datasheet::limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "min [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "max [dict get $row max]"
    }
    return [join $parts ", "]
}

# The value at tt, or else the median of the values of tt's sweep or
# samples.
proc datasheet::typical {figures} {
    set sweep {}
    foreach figure $figures {
        lassign $figure where value
        if {$where eq "tt"} {
            return [number $value]
        }
        if {[string match "tt *" $where]} {
            lappend sweep $value
        }
    }
    if {![llength $sweep]} {
        return "--"
    }
    set sweep [lsort -real $sweep]
    set middle [expr {[llength $sweep] / 2}]
    if {[llength $sweep] % 2} {
        return [number [lindex $sweep $middle]]
    }
    return [number [expr {([lindex $sweep [expr {$middle - 1}]] + [lindex $sweep $middle]) / 2.0}]]
}

proc datasheet::source {row} {
    variable block_benches
    variable sources
    # the model bench's operating point is the transistors'
    if {[dict get $row figure] eq "model.settle_mv"} {
        return "extracted"
    }
    set bench [lindex [split [dict get $row figure] .] 0]
    if {[dict exists $sources $bench]} {
        return [dict get $sources $bench]
    }
    if {$bench in $block_benches} {
        return "schematic"
    }
    return "extracted"
}

proc datasheet::table {values_path rows run} {
    set values [read_values $values_path]
    set lines [list \
        "The figures below are from $run. Least and greatest are taken over" \
        "the corners, the values of each row's sweep and, where a row has them," \
        "its mismatch samples. Typical is the value at tt, or the median over" \
        "tt's sweep or samples. Extracted means every analog block from its" \
        "layout. This table is written" \
        "by doc/datasheet_table.tcl." \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "   :widths: 22 16 12 12 12 8 18" \
        "" \
        "   * - row" "     - limit" "     - least" "     - typical" \
        "     - greatest" "     - unit" "     - source"]
    foreach row $rows {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            set name "$name (stretch)"
        }
        if {![dict exists $values [dict get $row name]]} {
            lappend lines "   * - $name" "     - [limit $row]" "     - not run" \
                "     -" "     -" "     - $unit" "     - [source $row]"
            continue
        }
        set figures [dict get $values [dict get $row name]]
        set numbers [lmap figure $figures {lindex $figure 1}]
        set typical [typical $figures]
        lappend lines "   * - $name" "     - [limit $row]" \
            "     - [number [tcl::mathfunc::min {*}$numbers]]" \
            "     - $typical" \
            "     - [number [tcl::mathfunc::max {*}$numbers]]" \
            "     - $unit" "     - [source $row]"
    }
    return [join $lines \n]
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: datasheet_table.tcl VALUES.csv OUT.rst RUN CONFIG..."
        exit 1
    }
    lassign $argv values_path out_path run
    if {[catch {
        set rows {}
        foreach config [lrange $argv 3 end] {
            lappend rows {*}[datasheet::read_rows $config]
        }
        set text [datasheet::table $values_path $rows $run]
    } message]} {
        puts stderr "datasheet_table: $message"
        exit 1
    }
    set channel [open $out_path w]
    puts $channel $text
    close $channel
}
