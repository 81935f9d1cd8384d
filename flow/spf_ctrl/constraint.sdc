# Timing constraints of spf_ctrl
current_design spf_ctrl

set clk_period 1000

create_clock -name clk -period $clk_period [get_ports clk]

# Spike capture
# The spike pin clocks the capture flag, which makes it a clock of its own.
# Its crossings into and out of clk are held to one period with the clock
# latency ignored, and carry no hold check, because the two-flop synchroniser
# absorbs their phase.
create_clock -name spike -period $clk_period [get_ports spike]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks spike] -to [get_clocks clk]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks spike]
set_false_path -hold -from [get_clocks spike] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks spike]

# Ports
set inputs [get_ports {rst_n ev[*] w0[*] leak[*] trim_in[*] trim_load}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.02 [all_outputs]
