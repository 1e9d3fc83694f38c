* ook_rx: ook_afe with agc_ctrl, which runs as its rtl through d_cosim
*
* the deck defines the d_cosim model agc_ctrl_rtl, because only the deck knows where the compiled rtl lies

.subckt ook_rx vdd vss rfin iref clk rst_n data gain1 gain0

xafe vdd vss rfin iref lo1 lo2 clr fast data above below ook_afe

* controller, with bridges whose delays are set; data goes to its release synchroniser
aadc [clk rst_n above below data] [dclk drst_n dabove dbelow ddata] ctrl_in
actrl [dclk drst_n dabove dbelow ddata] [dgain1 dgain0 dlo1 dlo2 dclr dfast] agc_ctrl_rtl
adac [dgain1 dgain0 dlo1 dlo2 dclr dfast] [again1 again0 alo1 alo2 aclr afast] ctrl_out
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* kit buffers drive every analog control pin and the gain outputs
xbg1 again1 vss vss vdd vdd gain1 sky130_fd_sc_hd__buf_2
xbg0 again0 vss vss vdd vdd gain0 sky130_fd_sc_hd__buf_2
xblo1 alo1 vss vss vdd vdd lo1 sky130_fd_sc_hd__buf_2
xblo2 alo2 vss vss vdd vdd lo2 sky130_fd_sc_hd__buf_2
xbclr aclr vss vss vdd vdd clr sky130_fd_sc_hd__buf_2
xbfast afast vss vss vdd vdd fast sky130_fd_sc_hd__buf_2

.ends ook_rx
