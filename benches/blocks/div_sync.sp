div_sync unit bench, release at eight phases of the 1.6 GHz clock

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK
* The clock comes from cml2cmos, fed like div2_cml's output: 0.3 V per side through its 750 ohm loads.
vhalf_p half_src_p 0 sin(1.4 0.3 1.6g 0 0 0)
vhalf_n half_src_n 0 sin(1.4 0.3 1.6g 0 0 180)
rhalf_p half_src_p half_p 750
rhalf_n half_src_n half_n 750
xconvert half_p half_n vdd clk vdd vss cml2cmos

* RESET FROM THE LOGIC
vrelease release 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
xrst_drive release vss vss vdd vdd rst_n_ref sky130_fd_sc_hd__inv_2

* DEVICE UNDER TEST AND ITS FIVE DIVIDER STAGES
xdut rst_n_ref clk rst_n_div vdd vss div_sync
xstage0 clk rst_n_div vss q0 vdd vss tspc_div2
xstage1 q0 rst_n_div vss q1 vdd vss tspc_div2
xstage2 q1 rst_n_div vss q2 vdd vss tspc_div2
xstage3 q2 rst_n_div vss q3 vdd vss tspc_div2
xstage4 q3 rst_n_div vss q4 vdd vss tspc_div2

.csparam supply = {vdd}

.control
set num_threads=1
option noinit
setplot const
let half = supply / 2
let phase = 0
let lag_min = 1
let lag_max = 0
let latency_max = 0
let runts = 0
let missed = 0

* RELEASE PHASES
* Each release is measured against the last clock edge before rst_n_div rises. That lag must be
* the same at every phase, rst_n_div must rise exactly once, and the first divider stage must
* toggle on the next clock edge.
while phase < 8
  setplot const
  let start = 3e-9 + phase * 0.625e-9 / 8
  let stop = start + 0.05e-9
  alter @vrelease[pwl] = [ 0 $&supply $&start $&supply $&stop 0 ]
  tran 5p 8n 0 5p
  let released = -100
  let ready = -100
  meas tran released when v(rst_n_ref)=$&const.half rise=1
  meas tran ready when v(rst_n_div)=$&const.half rise=1
  if released < 0 or ready < 0
    echo div_sync bench failed: no release at phase $&const.phase
    quit 1
  end
  let settled = ready + 30e-12
  let lowest = -100
  let next_edge = -100
  let toggle = -100
  meas tran lowest min v(rst_n_div) from=$&settled to=8n
  meas tran next_edge when v(clk)=$&const.half rise=1 from=$&ready
  meas tran toggle when v(q0)=$&const.half rise=1 from=$&ready
  if lowest < -1 or next_edge < 0 or toggle < 0
    echo div_sync bench failed: no divider toggle after the release at phase $&const.phase
    quit 1
  end
  set wait = "$&next_edge"
  set first = "$&toggle"
  let before = -100
  meas tran before when v(clk)=$&const.half rise=last from=1n to=$&ready
  if before < 0
    echo div_sync bench failed: no clock edge before the release
    quit 1
  end
  set lag = "$&ready"
  set edge = "$&before"
  set launch = "$&released"
  set floor = "$&lowest"
  setplot const
  let lag_now = $lag - $edge
  let latency_now = $lag - $launch
  if lag_now < lag_min
    let lag_min = lag_now
  end
  if lag_now > lag_max
    let lag_max = lag_now
  end
  if latency_now > latency_max
    let latency_max = latency_now
  end
  if $floor < half
    let runts = runts + 1
  end
  if $first < $wait or $first > $wait + 0.625e-9
    let missed = missed + 1
  end
  let phase = phase + 1
end

let edge_to_release_ps = lag_max * 1e12
let lag_spread_ps = (lag_max - lag_min) * 1e12
let sync_latency_ns = latency_max * 1e9
print edge_to_release_ps
print lag_spread_ps
print sync_latency_ns
print runts
print missed
.endc
.end
