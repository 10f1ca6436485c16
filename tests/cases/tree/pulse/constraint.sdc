# pulse_top: one clock at the port clk, 4 ns; every input enters with an 80 ps transition
current_design pulse_top

set clk_period 4.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.08 [all_inputs]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk [get_ports {rst_n trigger}]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
