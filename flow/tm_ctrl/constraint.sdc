#------------------------------------------------------------------------------
# constraint.sdc  timing constraints of tm_ctrl
#------------------------------------------------------------------------------

current_design tm_ctrl

# ---- clock ---------------------------------------------------------------------

# 10 MHz, the fastest CLK that the datasheet allows
set clk_period 100

create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ---- ports ---------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# EN[4:0] each drive one minimum inverter of the analog switch buffers.
set_load 0.005 [all_outputs]

# ---- asynchronous inputs -------------------------------------------------------

# The test pins enter two-flop synchronisers and RST_N clears every register
# without CLK, so the host gives them no timing. Half a period still bounds the
# wires to the first flops and the reset's recovery. Their hold and removal
# checks are false because a pin or a release close to an edge is only taken
# one edge later.
set async_inputs [get_ports {TM_SHORT TM_INJ TM_MON RST_N}]
set_input_delay -clock CLK -max [expr {$clk_period / 2}] $async_inputs
set_input_delay -clock CLK -min 0 $async_inputs
set_false_path -hold -from $async_inputs

# ---- enables -------------------------------------------------------------------

# The switch buffers sample nothing. Half a period bounds CLK to EN, so the
# enables that clear on one edge are low before those set on the next rise.
set_output_delay -clock CLK -max [expr {$clk_period / 2}] [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# ---- derate --------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
