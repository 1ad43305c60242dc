#------------------------------------------------------------------------------
# datasheet_table.test  figures table from made-up runs
#------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. doc datasheet_table.tcl]

# makeFile adds a newline and removes the file at cleanupTests
proc write_file {name text} {
    return [makeFile [string trimright $text \n] $name]
}

# the cells of one row of the table, in order
proc cells {text row} {
    set start [string first "   * - $row\n" $text]
    if {$start < 0} {
        return {}
    }
    set lines [split [string range $text $start end] \n]
    return [lmap line [lrange $lines 0 6] {string trim [string range $line 6 end]}]
}

set config [write_file rows.toml {
[[bench]]
name = "ac"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 39.5
max = 40.5
unit = "dB"
about = "gain"

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 60
unit = "dB"
samples = 30

[[spec]]
name = "model_gain"
figure = "model.gain_err_db"
min = -0.2
max = 0.2
unit = "dB"
}]

set values [write_file values.csv "row,where,value,unit,netlist
gain,ff_hot,39.83,dB,schematic
gain,tt,39.88,dB,schematic
gain,ss_cold,39.90,dB,schematic
cmrr,tt sample 1,78.2,dB,schematic
cmrr,tt sample 2,73.9,dB,schematic
cmrr,tt sample 3,75.3,dB,schematic
"]

test table-1 {least, typical and greatest over corners in any order} -body {
    set text [datasheet::table $values [datasheet::read_rows $config] "run A"]
    cells $text gain
} -result {gain {min 39.5, max 40.5} 39.83 39.88 39.90 dB extracted}

test table-2 {samples give the median as typical} -body {
    set text [datasheet::table $values [datasheet::read_rows $config] "run A"]
    lrange [cells $text cmrr] 2 4
} -result {73.90 75.30 78.20}

test table-3 {a row with no figure is written as not run} -body {
    set text [datasheet::table $values [datasheet::read_rows $config] "run A"]
    lrange [cells $text model_gain] 2 2
} -result {{not run}}

test table-4 {the run is named} -body {
    string match "*from run A.*" [datasheet::table $values {} "run A"]
} -result 1

test table-5 {a missing values file fails} -body {
    datasheet::read_values [file join [temporaryDirectory] none.csv]
} -returnCodes error -match glob -result {cannot read*}

test table-6 {an empty values file fails} -body {
    datasheet::read_values [write_file empty.csv ""]
} -returnCodes error -match glob -result {*unexpected header*}

test table-7 {a garbled values line fails} -body {
    datasheet::read_values [write_file garbled.csv "row,where,value,unit,netlist
gain,tt,39.8x,dB,schematic
"]
} -returnCodes error -match glob -result {*not a number*}

test table-8 {a garbled limit fails} -body {
    datasheet::read_rows [write_file garbled.toml "\[\[spec\]\]\nname = \"gain\"\nmin = low\n"]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
