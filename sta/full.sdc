create_clock -name clk -period 4 [get_ports clk]
set_propagated_clock [all_clocks]

set_input_transition 0.075 [get_ports clk]
set_input_transition 0.1 [get_ports {reset_n d enable scan_enable scan_in}]
set_input_delay 0.5 -clock clk [get_ports {reset_n d enable scan_enable scan_in}]

set_output_delay 0.5 -clock clk [get_ports {q[0] q[1] q[2] q[3] high_latch_q low_latch_q scan_q}]
set_load 0.01 [get_ports {q[0] q[1] q[2] q[3] high_latch_q low_latch_q scan_q}]
