* kauri settle deck
.include @header
.include @netlist

* The DCO and div32 stand behavioural, as a phase accumulator and the divider's counter in the
* co-simulation, fitted at the corner. The specification allows the settling run a behavioural
* oscillator and dividers fitted at the corner. A short tail run puts div32's last three stages, its
* retiming flop and its toggle stage on transistors, clocked by q0 from the model, and times the model's
* divided edges from them. The closed run keeps only the flop's output stage, so no node toggles faster
* than the reference. The bias is left out because its currents feed only those blocks, and outbuf is
* outside the loop.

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

@divider

* LOGIC AND OSCILLATOR
* The codes, the enables, div_rst_n and the presets reach the oscillator model inside the
* co-simulation, because their buffers would drive nothing but it. The top level's release flop is
* left out: the logic leaves reset with div_rst_n high and never resets the divider in this run, and
* the model releases the divider once at its start, so that the reference delay alone sets the start
* phase.
vrst rst_src 0 pwl(0 0 @release 0 @release_end {vdd})
vsleep sleep_src 0 0
ain [clk_ref rst_src late div_tog sleep_src] [d_clk d_rst d_late d_tog d_sleep] logic_in
* Equal thresholds: a sample between two thresholds is X, and 0 to X to 1 gives Verilog two rising edges.
.model logic_in adc_bridge(in_low=@half in_high=@half rise_delay=1p fall_delay=1p)
acosim [d_clk d_rst d_late d_tog d_sleep] [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18
+ o19 o20 o21 o22 o23 o24 o25 o26 o27 o28 o29 o30 o31] settle_top
* Every output waits out the co-simulation delay, which must exceed the largest time step: an edge
* that falls in the past of a longer step made d_cosim cut the step and lose reference edges.
* The oscillator model emits its edges early by this delay.
.model settle_top d_cosim simulation="ivlng" sim_args=["./settle.vvp"] delay=@output_delay
aout [o22 o26 o31] [lock normal settled] logic_out
.model logic_out dac_bridge(out_low=0 out_high=@supply out_undef=0 input_load=1f t_rise=50p t_fall=50p)

.tran 1p @stop 0 @max_step
.save @saved
.control
set num_threads=1
@stop_when
run
rusage all
write settle.raw
.endc
.end
