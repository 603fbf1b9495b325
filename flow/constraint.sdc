# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of the test logic
# ----------------------------------------------------------------------------

current_design caepa60_test

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# TCLK runs at 1 GHz in the macro bench, the fastest the pin allows

set clk_period 1.0
create_clock -name tclk -period $clk_period [get_ports tclk]

# ----------------------------------------------------------------------------
# Pin drive and load
# ----------------------------------------------------------------------------
# Every input arrives through a kit buf_1 outside the logic. Each FLAG bit
# drives a buf_8 (8.0 fF) into its 1 pF pin, and TAP_SEL drives a buf_2 and
# an inv_2 (7.8 fF) for the tap switches, so 10 fF covers each output with
# its wire.

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# TEST_EN only clears the reset synchroniser and CMP only feeds the first
# stage of its synchroniser, both at any TCLK phase. Each keeps a setup bound
# of half a period from its pin to that first stage, so the stage sits near
# the pin, and has no hold check.

set async_inputs [get_ports {test_en cmp}]
set_input_delay 0.0 -clock tclk $async_inputs
set_max_delay 0.5 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# TAP_SEL starts the three cycles in which the comparator settles on the high
# tap. It must reach its pin within tap_sel_delay of the TCLK pin at both
# corners, and the co-simulation model of the logic in the macro bench must
# take that same figure as its output delay, so that the tap_settle row is
# judged with the real delay.

set tap_sel_delay 0.9

set_output_delay -max [expr {$clk_period - $tap_sel_delay}] -clock tclk [get_ports tap_sel]
set_output_delay -max 0.5 -clock tclk [get_ports {flag[*]}]
set_output_delay -min 0.0 -clock tclk [all_outputs]

# FLAG[1:0] is loaded only at the end of an 11-cycle reading, holds until
# the next one, and is read by the tester at DC. It gets two cycles.
set_multicycle_path -setup 2 -to [get_ports {flag[*]}]
set_multicycle_path -hold  1 -to [get_ports {flag[*]}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay
