* kauri settle deck
.include @header
.include @netlist

* The DCO, div2_cml, cml2cmos, div_sync and the first TSPC stage stand behavioural, as a phase
* accumulator fitted at the corner in the co-simulation. The specification allows the settling run a
* behavioural oscillator and dividers fitted at the corner, and it keeps every 3.2 GHz node out of the
* deck. The bias is left out because its currents feed only those blocks, and outbuf is outside the loop.

* SUPPLIES
* Only the dvdd domain is in this deck: every block on avdd is behavioural.
vdvdd dvdd_pin 0 {vdd}
rdvdd dvdd_pin dvdd_feed 0.5
ldvdd dvdd_feed dvdd 1n
xdec_dvdd dvdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
vbench bench 0 {vdd}

* REFERENCE
vref ref_src 0 pulse(0 {vdd} @ref_delay 60p 60p 4.94n 10n)
xref_a ref_src 0 0 bench bench ref_mid sky130_fd_sc_hd__inv_2
xref_b ref_mid 0 0 bench bench ref_in sky130_fd_sc_hd__inv_2
cwire_ref ref_in 0 10f

* DETECTOR
xbbpd ref_in div late_i clk_ref dvdd 0 bbpd
xbuf_late late_i 0 0 dvdd dvdd late sky130_fd_sc_hd__buf_2
xbuf_tog div_tog_i 0 0 dvdd dvdd div_tog sky130_fd_sc_hd__buf_2

* DIVIDER TAIL
* The last three TSPC stages of div32, its retiming flop and its toggle stage, wired as in div32, so
* that div reaches the detector from the divider's own output stage and wire. Their clock q0 and the
* retimed reset come from the oscillator model through bridges with the measured edge of a TSPC stage.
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

* CONTROL BUFFERS
* Only the divider's set inputs are buffered here. The codes, the enables and div_rst_n reach the
* oscillator model inside the co-simulation, because their buffers would drive nothing but it: their
* 100 ps delay moves a code change, which shifts the phase by about 3 fs per tracking LSB.
xbuf_preset1 preset1 0 0 dvdd dvdd preset1_b sky130_fd_sc_hd__buf_2
xbuf_preset2 preset2 0 0 dvdd dvdd preset2_b sky130_fd_sc_hd__buf_2
xbuf_preset3 preset3 0 0 dvdd dvdd preset3_b sky130_fd_sc_hd__buf_2

* LOGIC AND OSCILLATOR
vrst rst_src 0 pwl(0 0 @release 0 @release_end {vdd})
vsleep sleep_src 0 0
ain [clk_ref rst_src late div_tog sleep_src] [d_clk d_rst d_late d_tog d_sleep] logic_in
* Equal thresholds: a sample between two thresholds is X, and 0 to X to 1 gives Verilog two rising edges.
.model logic_in adc_bridge(in_low=@half in_high=@half rise_delay=1p fall_delay=1p)
acosim [d_clk d_rst d_late d_tog d_sleep] [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18
+ o19 o20 o21 o22 o23 o24 o25 o26 o27 o28 o29] settle_top
* Every output waits out the co-simulation delay, which must exceed the largest time step: an edge
* that falls in the past of a longer step made d_cosim cut the step and lose reference edges.
* The oscillator model emits its edges early by this delay.
.model settle_top d_cosim simulation="ivlng" sim_args=["./settle.vvp"] delay=@output_delay
aout [o19 o20 o21 o22 o26 o29] [preset1 preset2 preset3 lock normal settled] logic_out
.model logic_out dac_bridge(out_low=0 out_high=@supply out_undef=0 input_load=1f t_rise=50p t_fall=50p)
aedge [o27 o28] [q0 rst_n_div] edge_out
.model edge_out dac_bridge(out_low=0 out_high=@supply out_undef=0 input_load=1f t_rise=@rise t_fall=@rise)

.tran 1p @stop 0 @max_step
.save v(ref_in) v(div) v(q0) v(q1) v(late) v(normal) v(settled)
.control
set num_threads=1
@stop_when
run
rusage all
write settle.raw
.endc
.end
