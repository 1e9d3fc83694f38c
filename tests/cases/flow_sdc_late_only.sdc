set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {lo2}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {lo2}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {clr}]
set_load -pin_load 0.0200 [get_ports {fast}]
set_load -pin_load 0.0200 [get_ports {lo1}]
set_load -pin_load 0.0200 [get_ports {lo2}]
set_load -pin_load 0.0200 [get_ports {gain[1]}]
set_load -pin_load 0.0200 [get_ports {gain[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {above}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {below}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {data}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
