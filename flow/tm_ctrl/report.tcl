#------------------------------------------------------------------------------
# report.tcl  slack per corner and area of the routed tm_ctrl
#------------------------------------------------------------------------------

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# ---- slack per corner ----------------------------------------------------------

# An unconstrained corner gives an infinite slack, which must not pass.
foreach corner $::env(CORNERS) {
    foreach {check min_max} {setup -max hold -min} {
        set slack [sta::worst_slack $min_max -corner $corner]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            puts stderr "no $check slack at corner $corner"
            exit 1
        }
        puts [format "slack %s %s %.4f" $corner $check $slack]
    }
}

# ---- area ----------------------------------------------------------------------

# Fillers are left out of the cell area.
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set cells 0
set area  0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

set die [$block getDieArea]
set die_width  [expr {double([$die dx]) / $dbu}]
set die_height [expr {double([$die dy]) / $dbu}]

puts [format "cells %d" $cells]
puts [format "cell_area %.2f" $area]
puts [format "die %.2f %.2f" $die_width $die_height]
