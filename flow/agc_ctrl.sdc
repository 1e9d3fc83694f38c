create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# above, below and data are asynchronous and go straight to the synchronisers, so their delays only bound the
# wire to the first flop
set inputs [list [get_ports rst_n] [get_ports above] [get_ports below] [get_ports data]]
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs

set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
