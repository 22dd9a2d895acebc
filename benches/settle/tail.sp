* DIVIDER TAIL
* The last three TSPC stages of div32, its retiming flop and its toggle stage, wired as in div32, so
* that div reaches the detector from the divider's own output stage and wire. Their clock q0 and the
* retimed reset come from the oscillator model through bridges with the edge of a TSPC stage.
xstage1 q0 rst_n_div preset1_b q1 dvdd 0 tspc_div2
xstage2 q1 rst_n_div preset2_b q2 dvdd 0 tspc_div2
xstage3 q2 rst_n_div preset3_b ripple dvdd 0 tspc_div2
xretime q0 rst_n_div ripple div dvdd 0 tspc_dff
xtog_buf ripple 0 0 dvdd dvdd div_tog_clk sky130_fd_sc_hd__buf_2
xtoggle div_tog_clk rst_n_div 0 div_tog_i dvdd 0 tspc_div2
cwire_q0 q0 0 6f
cwire_q1 q1 0 3f
cwire_q2 q2 0 3f
cwire_ripple ripple 0 3f
cwire_div div 0 15f $ 5f in the divider and 10f to the detector
cwire_tog div_tog_i 0 3f
cwire_tog_clk div_tog_clk 0 2f
cwire_rst rst_n_div 0 10f $ div_sync's output wire to the stages and the flop

* PRESET BUFFERS
xbuf_preset1 preset1 0 0 dvdd dvdd preset1_b sky130_fd_sc_hd__buf_2
xbuf_preset2 preset2 0 0 dvdd dvdd preset2_b sky130_fd_sc_hd__buf_2
xbuf_preset3 preset3 0 0 dvdd dvdd preset3_b sky130_fd_sc_hd__buf_2
apreset [o19 o20 o21] [preset1 preset2 preset3] preset_out
.model preset_out dac_bridge(out_low=0 out_high=@supply out_undef=0 input_load=1f t_rise=50p t_fall=50p)
aedge [o27 o28] [q0 rst_n_div] edge_out
.model edge_out dac_bridge(out_low=0 out_high=@supply out_undef=0 input_load=1f t_rise=@ramp t_fall=@ramp)
