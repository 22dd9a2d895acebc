source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk_ref -period 10 [get_ports clk_ref]
# The detector's clock inverter (4/2 um) drives clk_ref, about an inv_4.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports clk_ref]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT GROUPS
set detector_inputs [get_ports {late div_tog}]
set analog_outputs [get_ports {pvt[*] acq[*] trk[*] dco_en bias_en div_rst_n div_preset[*]}]
set async_inputs [get_ports {rst_n sleep}]
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set soc_outputs [get_ports {prdata[*] pready lock lost cal_fail irq}]

# DRIVERS AND LOADS
# Every input but the clock leaves a buf_2, in the analog top or in the SoC, so the delays below
# stop at that buffer's input.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $detector_inputs $async_inputs $apb_inputs]
# One code buffer (buf_2 A pin, 1.88 fF at most) and an estimated 8 fF route
set_load 0.0099 $analog_outputs
# Bus route and gate inputs in the SoC
set_load 0.010 $soc_outputs

# DETECTOR AND DIVIDER
# Both are sampled on the falling edge of clk_ref (kauri_sampler), half a cycle after the edge that
# the analog top times them from. The analog top drives clk_ref from the detector's own clock, so
# these delays count from the port and not from the tree.
# late: the StrongARM latch resolves within 0.65 ns of the rising edge at every corner and holds its
# decision until the next one.
set_input_delay -clock clk_ref -max 0.65 [get_ports late]
set_input_delay -clock clk_ref -min 0.0 [get_ports late]
# div_tog: toggled by the divider's ripple output, which leads the retimed divided edge by up to one
# q0 period (1.25 ns). In lock that edge lands within a few ps of the reference edge, and the buf_2
# and toggle stage in the divider are allowed 1 ns. During acquisition div_tog is asynchronous,
# which the slip detector tolerates because it only needs the relation in lock.
set_input_delay -clock clk_ref -max 1.0 [get_ports div_tog]
set_input_delay -clock clk_ref -min -1.25 [get_ports div_tog]

# ANALOG CONTROLS
# The codes must be settled at the code buffers by the falling edge, half a cycle before the next
# decision, so a new code acts over at least half of the cycle in which the loop's one-cycle latency
# counts it. No flop in the analog top samples them on clk_ref, so their hold bound is 0.
set_output_delay -clock clk_ref -max 5.0 $analog_outputs
set_output_delay -clock clk_ref -min 0.0 $analog_outputs
# div_rst_n: a dfrtp_1 in the analog top takes it on the next rising edge of clk_ref, so the divider
# is released one reference period after the edge that launched it, whatever the arrival within that
# period. The codes' half cycle is kept, which leaves the flop over 4 ns for its setup. Its hold time
# is at most 0.021 ns in the kit's ff Liberty at -40 C, and the 0.2 ns bound also covers the clk_ref
# wire from the detector to the flop.
set_output_delay -clock clk_ref -min -0.2 [get_ports div_rst_n]

# ASYNCHRONOUS INPUTS
# rst_n and sleep each enter a two-flop synchroniser (kauri_sync), whose first flop ends the path.
# A one-period bound instead of a false path keeps that flop's input timed, and there is no hold
# relation to check.
set_input_delay -clock clk_ref 0.0 $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# APB AND STATUS
# The SoC clocks its APB bridge from a tree balanced to our registers, so these budgets count from
# their mean clock arrival. The bridge's flops and the bus route take up to 3 ns of the cycle each
# way, which leaves 4 ns for the read multiplexer from paddr to prdata, and the 0.3 ns hold is
# about one clock-to-q at the fast corner.
set soc_clock [at_mean_arrival clk_ref]
set_input_delay {*}$soc_clock -max 3.0 $apb_inputs
set_input_delay {*}$soc_clock -min 0.3 $apb_inputs
set_output_delay {*}$soc_clock -max 3.0 $soc_outputs
set_output_delay {*}$soc_clock -min 0.0 $soc_outputs
