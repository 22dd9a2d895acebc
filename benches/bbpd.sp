bbpd offset and resolution bench

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* SOURCES
* Both edges come through a kit inverter, so the ports see real slopes and a real drive impedance.
vref_src ref_src 0 pulse({vdd} 0 300p 100p 100p 4.9n 10n)
vdiv_src div_src 0 pulse({vdd} 0 200p 100p 100p 4.9n 10.1n)
xref_drive ref_src vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
xdiv_drive div_src vss vss vdd vdd div sky130_fd_sc_hd__inv_2
cwire_ref ref vss 5f $ estimated wire
cwire_div div vss 5f $ estimated wire

* DETECTOR AND LOADS
xdut ref div late clk_ref vdd vss bbpd
xlate_load late vss vss vdd vdd late_buf sky130_fd_sc_hd__buf_2
xclk_load clk_ref vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_2

.csparam supply = {vdd}

.control
set num_threads=1
option noinit

* The first reference edge finds div early and clears late. The second one, 10 ns later, sees
* div moved by the skew under test, and late at 11.15 ns is its decision. Loop values are kept
* in the const plot because every tran opens a new plot.
setplot const
let low = -61e-12
let high = 59e-12
let half = supply / 2
let skew_low = 0
let skew_high = 0
let resolve = 0

* BINARY SEARCH
* The skew is read at the ports, and the resolution time is kept from the latest late decision.
* That run lies within 0.03 ps of the flip, closer than the 0.1 ps the limit names.
let step = 0
while step < 12
  setplot const
  let middle = (low + high) / 2
  let period = 10.1e-9 + middle
  alter @vdiv_src[pulse] = [ $&supply 0 200p 100p 100p 4.9n $&period ]
  tran 2p 11.2n 0 10p
  let decision = -100
  let ref_edge = -100
  let div_edge = -100
  meas tran decision find v(late) at=11.15n
  meas tran ref_edge when v(ref)=$&const.half rise=2
  meas tran div_edge when v(div)=$&const.half rise=2
  if decision < -1 or ref_edge < -1 or div_edge < -1
    echo bbpd bench failed: a decision or an input edge is missing
    quit 1
  end
  set found = "$&decision"
  set skew = "$&div_edge"
  set edge = "$&ref_edge"
  if $found > 0.9
    let late_edge = -100
    meas tran late_edge when v(late)=$&const.half rise=1 from=10.4n
    if late_edge < -1
      echo bbpd bench failed: late is high without a rising edge
      quit 1
    end
    set settle = "$&late_edge"
  end
  setplot const
  if $found > 0.9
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
.endc
.end
