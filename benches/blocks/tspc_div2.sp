tspc_div2 unit bench at 1.25 times the 1.6 GHz clock

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK
* The clock comes from cml2cmos, fed like div2_cml's output: 0.3 V per side through its 750 ohm loads.
vhalf_p half_src_p 0 sin(1.4 0.3 2g 0 0 0)
vhalf_n half_src_n 0 sin(1.4 0.3 2g 0 0 180)
rhalf_p half_src_p half_p 750
rhalf_n half_src_n half_n 750
xconvert half_p half_n vdd clk vdd vss cml2cmos

* RESET
* A first run finds a clock edge after 3 ns, and the second releases rst_n 150 ps after it, as
* div_sync does.
vrelease release 0 pwl(0 {vdd} 3.2n {vdd} 3.25n 0)
xrst_drive release vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_2

* DEVICES UNDER TEST
* One stage resets high and one low. Each drives the next stage and a wire.
xhigh clk rst_n vdd q_high vdd vss tspc_div2
xlow clk rst_n vss q_low vdd vss tspc_div2
xnext_high q_high rst_n vss next_high vdd vss tspc_div2
xnext_low q_low rst_n vss next_low vdd vss tspc_div2
cwire_high q_high vss 5f $ estimated wire
cwire_low q_low vss 5f $ estimated wire

.csparam supply = {vdd}

.control
set num_threads=1
option noinit
setplot const
let half = supply / 2
tran 5p 4n 0 5p
let anchor = -100
meas tran anchor when v(clk)=$&const.half rise=1 from=3n
if anchor < 0
  echo tspc_div2 bench failed: no clock edge after 3 ns
  quit 1
end
set anchor_time = "$&anchor"
setplot const
let start = $anchor_time + 150e-12
let stop = start + 50e-12
alter @vrelease[pwl] = [ 0 $&supply $&start $&supply $&stop 0 ]
tran 5p 9n 0 5p
let high_before = -100
let low_before = -100
let clk_edge = -100
let first_fall = -100
let rise_1 = -100
let rise_3 = -100
let clk_1 = -100
let clk_5 = -100
meas tran high_before find v(q_high) at=2.9n
meas tran low_before find v(q_low) at=2.9n
meas tran clk_edge when v(clk)=$&const.half rise=1 from=6n
meas tran first_fall when v(q_high)=$&const.half fall=1 from=$&const.start
meas tran rise_1 when v(q_low)=$&const.half rise=1 from=$&const.start
meas tran rise_3 when v(q_low)=$&const.half rise=3 from=$&const.start
meas tran clk_1 when v(clk)=$&const.half rise=1 from=$&const.start
meas tran clk_5 when v(clk)=$&const.half rise=5 from=$&const.start
let q_edge = -100
if clk_edge > 0
  meas tran q_edge when v(q_low)=$&const.half cross=1 from=$&clk_edge
end
let first_clk = -100
meas tran first_clk when v(clk)=$&const.half rise=1 from=$&const.stop
if q_edge < 0 or first_clk < 0 or high_before < -1 or low_before < -1 or clk_edge < 0 or first_fall < 0 or rise_1 < 0 or rise_3 < 0 or clk_1 < 0 or clk_5 < 0
  echo tspc_div2 bench failed: an edge is missing
  quit 1
end
let preset_ok = 0
if high_before > 0.9 * const.supply and low_before < 0.1 * const.supply
  let preset_ok = 1
end
let divide_ratio = (rise_3 - rise_1) / (clk_5 - clk_1) * 2
let clk_to_q_ps = (q_edge - clk_edge) * 1e12
let first_toggle_ok = 0
if first_fall > first_clk and first_fall < first_clk + 1 / 2e9
  let first_toggle_ok = 1
end
print preset_ok
print divide_ratio
print clk_to_q_ps
print first_toggle_ok
.endc
.end
