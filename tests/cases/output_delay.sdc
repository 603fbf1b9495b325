# ----------------------------------------------------------------------------
# output_delay.sdc  ideal clock, loose_out left without an output delay
# ----------------------------------------------------------------------------

create_clock -name clk -period 1.0 [get_ports clk]
set_input_delay 0.0 -clock clk [get_ports d]
set_output_delay 0.0 -clock clk [get_ports {near_out far_out}]
