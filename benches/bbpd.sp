bbpd offset and resolution bench

* SUPPLY
vsupply vdd 0 {vdd}
vbench bench 0 {vdd}
vground vss 0 0

* REFERENCE
* The reference reaches the detector through two kit inverters and a wire, as in the loop.
vref ref_src 0 pulse(0 {vdd} 2.2n 60p 60p 4.94n 10n)
xref_a ref_src vss vss bench bench ref_mid sky130_fd_sc_hd__inv_2
xref_b ref_mid vss vss bench bench ref sky130_fd_sc_hd__inv_2
cwire_ref ref vss 10f $ estimated wire

* DIVIDER OUTPUT STAGE
* div comes from the divider's own retiming flop, clocked by q0 from a TSPC stage that also clocks
* the next stage, as in div32. The flop's d stands in for the ripple output, whose timing does not
* reach div: high at the release, so the flop raises div on the first q0 edge, low from 5 ns and
* high again from 10 ns. div is then high for 5 ns and low for 5 ns before the edge under test,
* and the reference below keeps the loop's duty, because the flip moved by up to 2 ps with
* shorter reference phases.
vclk clk_src 0 pulse(0 {vdd} 0.1n 60p 60p 252.5p 625p)
xclk_drive clk_src vss vss bench bench clk sky130_fd_sc_hd__inv_2
vrst rst_src 0 pwl(0 {vdd} 0.05n {vdd} 0.1n 0)
xrst_drive rst_src vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_2
vripple ripple_src 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0)
xripple_drive ripple_src vss vss vdd vdd ripple sky130_fd_sc_hd__inv_2
xstage0 clk rst_n vss q0 vdd vss tspc_div2
xstage1 q0 rst_n vss q1 vdd vss tspc_div2
xretime q0 rst_n ripple div vdd vss tspc_dff
xtog_buf ripple vss vss vdd vdd tog_clk sky130_fd_sc_hd__buf_2
cwire_clk clk vss 8f $ estimated wire
cwire_q0 q0 vss 6f $ estimated wire
cwire_q1 q1 vss 3f $ estimated wire
cwire_ripple ripple vss 3f $ estimated wire
cwire_tog_clk tog_clk vss 2f $ estimated wire
cwire_div div vss 15f $ 5f in the divider and 10f of route to the detector

* DETECTOR AND LOADS
xdut ref div late clk_ref vdd vss bbpd
xlate_load late vss vss vdd vdd late_buf sky130_fd_sc_hd__buf_2
xclk_load clk_ref vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_2

.csparam supply = {vdd}
.save v(ref_src) v(ref) v(div) v(late)

.control
set num_threads=1
option noinit
setplot const
let half = supply / 2

* DIVIDED EDGES
* A first run finds the first two div edges and the delay of the reference path, from the start of
* the source's edge.
tran 2p 12n 0 10p
let div_first = -100
let div_second = -100
let source_edge = -100
let ref_edge = -100
meas tran div_first when v(div)=$&const.half rise=1
meas tran div_second when v(div)=$&const.half rise=2
meas tran source_edge when v(ref_src)=$&const.half rise=1
meas tran ref_edge when v(ref)=$&const.half rise=1
if div_first < 0 or div_second < 0 or source_edge < 0 or ref_edge < 0
  echo bbpd bench failed: a divided or reference edge is missing in the first run
  quit 1
end
set first_div = "$&div_first"
set second_div = "$&div_second"
set path_start = "$&source_edge"
set path_end = "$&ref_edge"
setplot const
let first = $first_div
let second = $second_div
let path = $path_end - $path_start + 30e-12
let stop = second + 1.2e-9

* The first reference edge comes 0.2 ns after the first div edge, so it finds div early and clears
* late. The second one meets the second div edge at the skew under test, and late 0.85 ns later is
* its decision. Loop values are kept in the const plot because every tran opens a new plot.
let start = first + 0.2e-9 - path
let low = -61e-12
let high = 59e-12
let skew_low = 0
let skew_high = 0
let resolve = 0

* BINARY SEARCH
* The skew is read at the ports, and the resolution time is kept from the latest late decision.
* That run lies within 0.06 ps of the flip, closer than the 0.1 ps the limit names.
let step = 0
while step < 11
  setplot const
  let middle = (low + high) / 2
  let period = second - middle - path - start
  alter @vref[pulse] = [ 0 $&supply $&start 60p 60p 4.94n $&period ]
  tran 2p $&stop 0 10p
  let ref_edge = -100
  let div_edge = -100
  meas tran ref_edge when v(ref)=$&const.half rise=2
  meas tran div_edge when v(div)=$&const.half rise=2
  if ref_edge < -1 or div_edge < -1
    echo bbpd bench failed: an input edge is missing
    quit 1
  end
  let read = ref_edge + 0.85e-9
  let decision = -100
  meas tran decision find v(late) at=$&read
  if decision < -1
    echo bbpd bench failed: no decision
    quit 1
  end
  set found = "$&decision"
  set skew = "$&div_edge"
  set edge = "$&ref_edge"
  if $found > const.half
    let late_edge = -100
    meas tran late_edge when v(late)=$&const.half rise=1 from=$&ref_edge
    if late_edge < -1
      echo bbpd bench failed: late is high without a rising edge
      quit 1
    end
    set settle = "$&late_edge"
  end
  setplot const
  if $found > half
    let high = middle
    let skew_high = $skew - $edge
    let resolve = $settle - $edge
  else
    let low = middle
    let skew_low = $skew - $edge
  end
  let step = step + 1
end

* FIGURES
setplot const
if high > 58e-12 or low < -60e-12
  echo bbpd bench failed: the decision does not flip within 60 ps of zero skew
  quit 1
end
let offset_ps = abs(skew_low + skew_high) / 2 * 1e12
let resolve_ns = resolve * 1e9
let flip_ps = (skew_low + skew_high) / 2 * 1e12
print flip_ps
print offset_ps
print resolve_ns

* RUN TIME
* The deck's own CPU and wall minutes, read from /proc by a short script; a missing value ends the
* run with an error.
set minutes = ( `python3 $ROOT/benches/deck_minutes.py` )
if $#minutes <> 2
  echo bbpd bench failed: the deck's run time could not be read
  quit 1
end
let bbpd_cpu_minutes = $minutes[1]
let bbpd_wall_minutes = $minutes[2]
print bbpd_cpu_minutes
print bbpd_wall_minutes
.endc
.end
