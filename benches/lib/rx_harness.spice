* ook_rx with its controller in Icarus and the output load; the deck around it gives the supply, the reference,
* the clock, the reset and rfin

xrx vdd 0 rfin iref clk rst_n data gain1 gain0 ook_rx
.model agc_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/agc_ctrl.vvp"]

* output load
xload data 0 0 vdd vdd data_load sky130_fd_sc_hd__inv_1
cload data 0 20f
