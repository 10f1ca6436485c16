###############################################################################
# hand-written in the form of write_sdc for pulse_top.v
###############################################################################
current_design pulse_top
create_clock -name clk -period 4.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {trigger}]
set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {pulse}]
set_input_transition 0.0800 [get_ports {clk}]
set_input_transition 0.0800 [get_ports {trigger}]
