.subckt div32 in_p in_n ib en rst_n_ref preset0 preset1 preset2 preset3 div div_tog avdd dvdd vss

* FIRST DIVIDE BY TWO
* div2_cml is never reset, because it clocks div_sync and the release would never come.
xprescaler in_p in_n ib half_p half_n avdd vss div2_cml
xconvert half_p half_n en clk dvdd vss cml2cmos

* RESET RETIMING
xsync rst_n_ref clk rst_n_div dvdd vss div_sync

* RIPPLE CHAIN
xstage0 clk rst_n_div preset0 q0 dvdd vss tspc_div2
xstage1 q0 rst_n_div preset1 q1 dvdd vss tspc_div2
xstage2 q1 rst_n_div preset2 q2 dvdd vss tspc_div2
xstage3 q2 rst_n_div preset3 ripple dvdd vss tspc_div2

* RETIMING
* The ripple from q0 through the last three stages can take more than one 1.6 GHz period, so the
* divided edge is taken on the next rising q0 edge. Every div edge is then one TSPC stage and this
* flop after a clk edge, whatever the ripple does within the 1.25 ns of q0.
xretime q0 rst_n_div ripple div dvdd vss tspc_dff

* SLIP TOGGLE
* The toggle stage loads its clock by its own state, so it hangs on a buffer off the ripple output.
xtog_buf ripple vss vss dvdd dvdd div_tog_clk sky130_fd_sc_hd__buf_2
xtoggle div_tog_clk rst_n_div vss div_tog dvdd vss tspc_div2

* WIRE LOADS
cwire_half_p half_p vss 5f $ estimated wire
cwire_half_n half_n vss 5f $ estimated wire
cwire_clk clk vss 8f $ estimated wire to the sync and first stage
cwire_rst rst_n_ref vss 5f $ estimated wire
cwire_q0 q0 vss 6f $ estimated wire to stage 1 and the retiming flop
cwire_q1 q1 vss 3f $ estimated wire
cwire_q2 q2 vss 3f $ estimated wire
cwire_ripple ripple vss 3f $ estimated wire
cwire_div div vss 5f $ estimated wire
cwire_tog div_tog vss 3f $ estimated wire
cwire_tog_clk div_tog_clk vss 2f $ estimated wire
.ends
