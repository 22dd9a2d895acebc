div32 speed and reset release bench
.include $ROOT/analog/div32.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vground vss 0 0

* TANK-LIKE INPUT
* Each side swings 0.5 V about 0.9 V through the tank's own source resistance.
vtank_p tank_p 0 sin(0.9 0.5 3.2g 0 0 0)
vtank_n tank_n 0 sin(0.9 0.5 3.2g 0 0 180)
rtank_p tank_p in_p 50
rtank_n tank_n in_n 50
cpad_p in_p vss 20f $ tank node wiring
cpad_n in_n vss 20f $ tank node wiring

* BIAS
* The bias block feeds ib_div. Its other two outputs see the diodes that dco_core and outbuf hold.
xbias avdd avdd ib_dco ib_div ib_buf avdd vss bias
xdco_diode ib_dco ib_dco avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ stands in for the dco_core reference diode
xbuf_diode ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stands in for the outbuf reference diode

* RESET FROM THE LOGIC
vrelease release 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xrst_drive release vss vss dvdd dvdd rst_n_ref sky130_fd_sc_hd__inv_2

* DIVIDER AND LOADS
xdut in_p in_n ib_div dvdd rst_n_ref vss vss vss vss div div_tog avdd dvdd vss div32
xdiv_load div vss vss dvdd dvdd div_load sky130_fd_sc_hd__inv_2
xtog_load div_tog vss vss dvdd dvdd tog_load sky130_fd_sc_hd__buf_2

.csparam supply = {vdd}

.control
set num_threads=1
option noinit
setplot const
let half = supply / 2

* INPUT FREQUENCY STEPS
* The chain is released 1 ns in, and the first and third div edges must lie 64 input cycles
* apart. Steps of 0.8 GHz run up to the first failure, and the step is then halved twice from
* the last pass, which leaves 0.2 GHz of resolution.
let freq = 3.2e9
let step = 0.8e9
let fmax = 0
let running = 1
let refining = 0
while running > 0
  setplot const
  let tmax = 1 / (freq * 25)
  let tstop = 4e-9 + 2.3 * 32 / freq
  alter @vtank_p[sin] = [ 0.9 0.5 $&freq 0 0 0 ]
  alter @vtank_n[sin] = [ 0.9 0.5 $&freq 0 0 180 ]
  tran $&tmax $&tstop 0 $&tmax
  let first = -100
  let third = -100
  meas tran first when v(div)=$&const.half rise=1
  meas tran third when v(div)=$&const.half rise=3
  set first_edge = "$&first"
  set third_edge = "$&third"
  setplot const
  let cycles = 0
  if $first_edge > 0 and $third_edge > 0
    let cycles = ($third_edge - $first_edge) * freq / 2
  end
  if abs(cycles - 32) < 0.1
    let fmax = freq
    if refining > 0
      if step > 0.3e9
        let step = step / 2
        let freq = fmax + step
      else
        let running = 0
      end
    else
      let freq = freq + step
    end
  else
    if step > 0.3e9 and fmax > 0
      let step = step / 2
      let refining = 1
      let freq = fmax + step
    else
      let running = 0
    end
  end
  if freq > 12.1e9
    let running = 0
  end
end
let fmax_in_ghz = fmax / 1e9
print fmax_in_ghz

* RESET AND RELEASE
* rst_n_ref stays low for two reference cycles at 3.2 GHz in and is released on the 20 ns
* reference edge. Every preset is low, so the first div edge follows the release directly.
alter @vtank_p[sin] = [ 0.9 0.5 3.2e9 0 0 0 ]
alter @vtank_n[sin] = [ 0.9 0.5 3.2e9 0 0 180 ]
alter @vrelease[pwl] = [ 0 $&supply 20n $&supply 20.05n 0 ]
tran 12p 45n 0 12p
let release = -100
let first = -100
let second = -100
let third = -100
let held = -100
meas tran release when v(rst_n_ref)=$&const.half rise=1
meas tran first when v(div)=$&const.half rise=1 from=20n
meas tran second when v(div)=$&const.half rise=2 from=20n
meas tran third when v(div)=$&const.half rise=3 from=20n
meas tran held max v(div) from=1n to=20n
let toggle_up = -100
let toggle_down = -100
meas tran toggle_up when v(div_tog)=$&const.half rise=1 from=20n
meas tran toggle_down when v(div_tog)=$&const.half fall=1 from=20n
if release < 0 or first < 0 or second < 0 or third < 0 or held < -1 or toggle_up < 0 or toggle_down < 0
  echo div32 bench failed: an edge is missing after the release
  quit 1
end
let release_delay_ns = (first - release) * 1e9
let release_ok = 0
if abs((second - first) * 3.2e9 - 32) < 0.1 and abs((third - second) * 3.2e9 - 32) < 0.1 and held < const.half
  let release_ok = 1
end
let toggle_ok = 0
if toggle_up > first and toggle_up < second and toggle_down > second and toggle_down < third
  let toggle_ok = 1
end
print release_delay_ns
print release_ok
print toggle_ok
.endc
.end
