# Kauri

Kauri is a 3.2 GHz integer-N bang-bang digital PLL on SKY130 that clocks the command path and DQS
strobe timing of a DRAM PHY. It runs from 1.8 V ±5 % over −40 to 125 °C, multiplies a 100 MHz
reference by 32, sleeps between bursts with every code held, and wakes into its tracking gear.

The oscillator is an NMOS cross-coupled LC DCO, top-fed from a PMOS source, with three
binary-weighted switched MIM banks: PVT (4 bits), acquisition (5 bits) and tracking (6 bits, behind
a series MIM so one LSB is about 2.6e-5). The loop calibrates itself by gear shifting. The PVT and
acquisition gears run proportional-only passes whose mean code is the target, each gear change
freezes the finished codes and restarts the divider at zero phase on a reference edge, and the
tracking gear runs a proportional-integral filter with a first-order sigma-delta on its fractional
bits.

```
 ref_in ─►┌──────┐ late ┌───────────────────────────────┐ pvt[3:0] acq[4:0] trk[5:0]
          │ bbpd ├─────►│ kauri_ctrl (SV, 100 MHz)      ├──────────┐  dco_en
  ┌──────►└──┬───┘      │ sequencer · gears · PI + ΣΔ · │          ▼
  │  div     │clk_ref   │ lock · slip · registers       │   ┌─────────────┐  p/n   ┌────────┐
  │          └─────────►└──────┬─────────────▲──────────┘   │ dco         ├───────►│ outbuf ├─► clk_out
  │               div_rst_n,   │   div_tog   │         ┌───►│ core+banks  │        └────────┘   3.2 GHz
  │               div_preset   ▼             │         │    │ coil (pi)   │
  │ ┌──────────────────────────────────────────┐ ┌──────┐   └──────┬──────┘
  └─┤ div32: div2_cml → cml2cmos → div_sync →  │◄┤ bias ├──────────►│
    │ tspc_div2 ×4 → tspc_dff retime, div_tog  │ └──────┘          │ p/n
    └──────────────────────────────────────────┘◄──────────────────┘
```

## Results

Nothing is drawn or extracted yet. Transistor figures are schematic figures, and model figures
come from the behavioural model fitted to the model bench's own block runs at the same corner.
This version's circuits: binary tracking and acquisition banks with a 1.15 µm tracking unit MIM
whose pad is built from the same unit cell, a fixed tank MIM of 21.5 µm that centres the range for
the wiring the draw is estimated to add (`kauri/floorplan.py`), a DCO core of 90 µm pair and 98 tail
units switched in the tail's drain, and a bias whose start-up senses the mirror current.

"CI ea11bbe" is `.ci/run` on a clean clone of commit ea11bbe, on 8 cores with nothing else running,
with an empty HOME: exit 0 after 1536 s, SIGNOFF OPEN with every failing item on the pending list
(spec 43 of 47 items, faults 3 of 4, the fourth a listed miss). It ran every bench at every point.
The circuits are those of the CI run of a992561, and every dco, bias, divider, detector, loop and
logic figure but the tracking steps equals that run's. The tracking steps come from the walk that
resolves them to 0.2 ppm, and the model and settle figures moved a little with the DCO law's
single chain (design notes).

"CI 681bb3e" is `.ci/run` on a clean clone of commit 681bb3e, which adds the divider's release flop
to the top level and raises div_rst_n one edge ahead in the logic (8 cores, empty HOME, nothing else
running): exit 0 after 57.3 minutes, SIGNOFF OPEN with every failing item on the pending list. The
spec check passed 46 of 49 items (open: lock_corners, logic_setup_slack and relock_late_outputs),
and the faults check caught three of its four faults, the fourth the listed miss. It ran every bench
at every point. The model, loop, settle, logic and flow rows come from it. Its dco, bias, divider
and detector figures that were compared (the worst of every row) equal CI ea11bbe's, because those
benches do not reach the top level, so those rows keep the name of ea11bbe. Later commits change
only documents, plots and the pending list.

The plot `plots/lock_transient.png` (tt loop) is made from the records of CI 681bb3e, and
`plots/tuning_curves.png` (ss, 125 °C) and `plots/phase_noise.png` (tt model) from those of CI
ea11bbe, whose DCO and noise figures CI 681bb3e repeated.

| Row | Limit | Figure | Met | Run |
|---|---|---|---|---|
| range_low (dco.fmin_ghz) | ≤ 3.14 GHz | 2.696 to 3.062 GHz over six points (worst ff 125 °C) | yes | CI ea11bbe, dco bench, schematic |
| range_high (dco.fmax_ghz) | ≥ 3.26 GHz | 3.372 GHz at worst (ss 125 °C), up to 3.759 GHz | yes | CI ea11bbe, dco bench, schematic |
| band_overlap (dco.overlap_pct) | ≥ 25 % | 108.8 % at worst (ff −40 °C) | yes | CI ea11bbe, dco bench, schematic |
| track_lsb_low (dco.trk_lsb_min_ppm) | ≥ 15 ppm | 20.33 ppm at worst (ss 125 °C) | yes | CI ea11bbe, dco bench, schematic |
| track_lsb_high (dco.trk_lsb_max_ppm) | ≤ 40 ppm | 32.62 ppm at worst (ff −40 °C) | yes | CI ea11bbe, dco bench, schematic |
| device_voltage (dco.vmax_v) | ≤ 1.95 V | 1.925 V at worst (ff −40 °C) | yes | CI ea11bbe, dco bench, schematic |
| track_bandwidth_min, _max (model.bw_mhz) | 1 to 5 MHz | 1.85 (tt), 1.82 (ss), 1.23 MHz (ff), sigma 0.61, 0.67, 0.83 ps | yes | CI 681bb3e, model bench, model |
| track_peaking (model.peaking_db) | ≤ 2 dB | 1.08, 1.09, 1.47 dB | yes | CI 681bb3e, model bench, model |
| random_jitter (model.rj_ps) | ≤ 2 ps | 0.45, 0.30, 1.00 ps, an estimate from simulated sensitivities and device noise; the DCO's share is 0.38, 0.10 and 0.98 ps | yes | CI 681bb3e, model bench, model |
| relock (model.relock_us) | ≤ 2 us | 1.19, 0.80, 1.28 us with div_preset = 10 and the controller's outputs at the reference edge (stretch 1 us missed at tt and ff) | yes | CI 681bb3e, model bench, model |
| cold_lock (model.cold_lock_us) | ≤ 20 us | 12.22, 9.59, 10.38 us | yes | CI 681bb3e, model bench, model |
| lock_tt (loop.locked, tt) | 1 | 1: last 16 cycles within 0.30 ps of their mean of 2.36 ps, threshold 2.09 ps | yes | CI 681bb3e, loop bench, schematic |
| lock_corners (loop.locked) | 1 | 1 at tt; 0 at ss and ff, whose ten-cycle runs start 3 ps beyond the threshold at normal gains and can't lock (pending list) | no | CI 681bb3e, loop bench, schematic |
| lock_count, lock_sign (loop.count_ok, sign_ok) | 1 | 1 and 1 at tt, ss and ff | yes | CI 681bb3e, loop bench, schematic |
| lock_settle (settle.locked) | 1 | 1 at tt, ss and ff, after 190, 176 and 183 cycles | yes | CI 681bb3e, settle bench, behavioural DCO and divider up to the retiming flop's output stage, other blocks schematic |
| model_agreement (loop.step_err_pct) | ≤ 20 % | 8.0 % (tt), 8.3 % (ss), 0.8 % (ff); the ss and ff records never cross the threshold (DR-28) | yes | CI 681bb3e, loop bench, model against schematic |
| reference_spur (loop.ref_spur_dbc) | ≤ −42 dBc | −88.8 (tt), −94.1 (ss), −88.7 dBc (ff) | yes | CI 681bb3e, loop bench, schematic |
| limit_cycle_jitter (loop.dj_pp_ps) | ≤ 3 ps | 0.45 (tt), 0.33 (ss), 0.07 ps (ff); ss and ff from unlocked windows | yes | CI 681bb3e, loop bench, schematic |
| power (loop.power_mw, tt) | ≤ 50 mW | 27.3 mW at tt (analog and code buffers; the logic is not in it) | yes | CI 681bb3e, loop bench, schematic |
| detector_offset (bbpd.offset_ps) | ≤ 15 ps | 6.15 ps at worst (ss), worst of 20 seeds at each corner | yes | CI ea11bbe, bbpd bench, schematic |
| logic_bench, logic_calibration_fail, logic_reset | 0, 1, 0 | 0 failures (every case's records equal those of the RTL of 0a56e6d), cal_fail flagged, no unknown output | yes | CI 681bb3e, logic bench, RTL |
| logic_setup_slack (flow.setup_slack_ns) | ≥ 0 ns | −0.25 ns at slow (the worst), +2.80 ns at fast, +2.10 ns at typical; misses by tenths of a nanosecond on five attempts (pending list) | no | CI 681bb3e, flow script, routed logic |
| logic_hold_slack (flow.hold_slack_ns) | ≥ 0 ns | +0.11 ns at fast (the worst), +0.26 ns at slow | yes | CI 681bb3e, flow script, routed logic |
| logic_route (flow.route_violations) | 0 | 0 (no DRC and no antenna violation) | yes | CI 681bb3e, flow script, routed logic |
| relock_late_outputs (model.relock_late_us, own row) | ≤ 2 us | 1.19, 2.18, 1.49 us with every controller output 5 ns after its edge (pending list) | no | CI 681bb3e, model bench, model |
| cold_lock_late_outputs (model.cold_lock_late_us, own row) | ≤ 20 us | 10.07, 10.01, 12.71 us with every controller output 5 ns after its edge | yes | CI 681bb3e, model bench, model |

The project's own rows on the oscillator (CI ea11bbe, dco bench, schematic, six points):

| Row | Limit | Figure |
|---|---|---|
| dco_track_step_min (dco.trk_step_min_ppm) | ≥ 15 ppm | 19.39 ppm at worst (ss 125 °C), a margin of 29.2 % |
| dco_track_step_max (dco.trk_step_max_ppm) | ≤ 40 ppm | 33.92 ppm at worst (tt −40 °C), a margin of 15.2 % |
| dco_range_margin_high (dco.range_margin_high_pct) | ≥ 2 % | 2.96 % at worst (ss 125 °C), after a wiring shift of 0.46 % |
| dco_range_margin_low (dco.range_margin_low_pct) | ≥ 2 % | 2.85 % at worst (ff 125 °C), after a wiring shift of 0.38 % |
| dco_acq_step_ratio (dco.acq_step_max_ratio) | ≤ 1.2 | 1.047 at worst (ss 125 °C) |
| dco_swing (dco.swing_min_v) | ≥ 0.35 V | 0.382 V at worst (ss 125 °C), 0.77 V at ff −40 °C |
| dco_start (dco.start_ns) | ≤ 60 ns | 16.6 ns at worst (ss 125 °C), 5.1 ns at ff −40 °C |

Every step of the tracking code is measured directly (the carries into each bit with the bits
above it clear and set, and bit 0 at both ends), in repeated k, k+1 pairs. Their standard error is
0.196 ppm at worst (ff −40 °C, lowest band, 15→16) and 0.05 to 0.18 ppm at the other five points,
so every step is resolved to 0.2 ppm.

The project's own rows on the bias (CI ea11bbe, bias bench, schematic, six points): bias_started 1
everywhere, bias_settle_time 0.054 to 0.163 us (limit 2 us), bias_dco_current 86.1 to 130.3 uA and
bias_operating_point 86.2 to 130.3 uA (75 to 155 uA), one DC state everywhere, and the bias's own
current 51.8 to 79.8 uA (limit 300 uA).

The project's own rows on the divider (CI ea11bbe, div32 bench, schematic, six points, driven at
0.35 V per side):

| Row | Limit | Figure |
|---|---|---|
| divider_setup_margin (div32.setup_margin_ps) | ≥ 0 ps | 272.9 ps at worst (ss −40 °C) |
| divider_hold_margin (div32.hold_margin_ps) | ≥ 50 ps | 278.3 ps at worst (ff −40 °C) |
| divider_period_difference (div32.period_diff_ps) | ≤ 0.2 ps | 0.099 ps at worst (tt −40 °C) |
| divider_release, divider_toggle | 1 | 1 at every point |
| divider_speed (div32.fmax_in_ghz) | ≥ 4.7 GHz | 5.4 GHz at worst (ss −40 °C), 5.6 GHz, the search's top, elsewhere |

Other figures (CI 681bb3e, schematic): the tt loop's walked threshold lies at +2.09 ps, beside the
model's detector fit at +2.52 ps and the locked mean of +2.36 ps; the 2 ps walk places it only within
about 1 ps (DR-25). The tt preset came out within 0.009 LSB of the target, and the frequency drifted
by 0.05 LSB over the run. The model bench's divider fit puts the release 3.20, 3.45 and 3.11 ns
(tt, ss, ff) after the reference edge on which the release flop takes div_rst_n, at div_preset 0.
From CI ea11bbe, schematic: the DCO draws 8.3 mA (ss 125 °C) to 12.5 mA (ff −40 °C). In the model the
reference (assumed) gives about 0.2 ps of the random jitter at every corner. The DCO's share comes
mostly from the tail's low-frequency noise through frequency pushing (−4.9 MHz/mA at ff), and at tt
and ff it is above the 0.3 ps that the plan's jitter budget gives the DCO (design notes).

The crossings (`make crossings`, outside CI, recorded in the design notes) ran each block's shortest
bench at ss and −40 °C, ff at 1.71 V and 125 °C, and the two passives-against-transistors corners,
on this version's circuits. Every block worked and every dco, bias, divider and detector row was met
there (schematic); the thinnest margin is the range's bottom, 2.64 % after the wiring shift at ss
transistors with low passives and 125 °C.

## Running it

Two commands do everything on a fresh machine of this kind (Debian with the SKY130 PDK, ngspice,
Icarus Verilog and `signoff` on the path). Each installs the Python packages that it imports.

| What | Command |
|---|---|
| Main job: the whole loop on transistors at typical, which writes `plots/lock_transient.png` | `make loop` |
| Set-up and every test, as CI runs them | `bash .ci/run` |

`make loop` takes about an hour (64 minutes in sim loop, beside other runs), and prints the reference cycles done from the logic's trace
every 30 s. `.ci/run` installs the apt and pip packages that the checks use and then runs the test
command, `make check`. That runs the measurement tests (`pytest`), the logic's Icarus smoke test
and `signoff run signoff/kauri.toml`, and prints `signoff/pending`. Sign-off is given four slots for
each core in the CPU affinity of the run and never fewer than 16, so that the loops start with the
dco and model runs: 32 on 8 cores and 16 on 2 (`make signoff SLOTS=N` sets another number).

Once `make check` has passed, `.ci/run` prints the CPU minutes of every process it started (from
bash `times`), the CPU minutes of one detector deck at tt (the row `detector_deck_minutes`, the mean
of the 20 tt decks in sign-off's report), and the whole run in detector decks beside the ceiling of
450. A missing report or an unreadable figure fails CI with the reason.

Other targets run one bench at one corner (`make dco CORNER=ss`, `make bbpd`, `make div32`,
`make model`, which writes `plots/phase_noise.png`, and `make settle`), the logic bench (`make
logic`), the logic's flow (`make flow`, about 14 minutes on 2 cores), the model's long sweeps of cold lock and relock (`make model-sweep CORNER=ss`), the DCO
noise fit at 200 and 400 steps a cycle with the model's rj_ps at each (`make dco-noise CORNER=ss`,
about 5 minutes), each block's
shortest bench at the crossings of the supply, temperature and process ranges (`make crossings`,
about 20 minutes), the behavioural loop (`make behave`, which writes `plots/behavioural_lock.png`)
the comparison of the loops' step with 1.3 ps (`make loop-step`, about two hours) and the dco
bench with its step-rule runs (`make dco-law CORNER=tt`).

## The loop bench

The loop bench runs in the whole-loop deck itself, at a 5 ps maximum step, from presets that it
finds there:

1. Open-loop runs of the loaded oscillator choose the PVT and acquisition codes.
2. Two whole-loop runs with the logic frozen, at tracking codes 12 apart, give a first estimate.
   While the two codes do not bracket the target, the round repeats centred on it, at most 24 codes
   beyond the pair.
3. Two more, at the two tracking codes either side of it, give the fractional preset from their
   frequencies over 60 to 110 ns. Their reference periods are 2 ps longer and shorter, so the
   phase error walks through the detector's threshold one way and back, and the mean of the two
   flips is the threshold. This round repeats in the same way, at most two codes beyond its pair.
4. The closed run repeats the frozen run at the lower code until the logic leaves reset, so its
   start is aligned on that run's divider edges, 5 ps (tt) or 3 ps (ss, ff) beyond the threshold.
   At tt it runs 40 reference cycles through the Kp halving schedule from kp_wake = 3. At ss and
   ff it runs ten cycles at normal gains after one entry cycle. The frozen runs hold their codes in
   the logic's open-loop state, and rst_n is released two reference edges early for the logic's
   reset synchroniser. Every run's reference begins with one pulse at 3 ns, which clocks the
   divider's release through the top level's release flop, and its periodic part starts at 5 ns
   or later, so the divider starts alike in every run whatever the reference delay.
5. The model runs the RTL around a plant with this run's own preset, tracking LSB and threshold,
   from the same start, and `step_err_pct` compares the two phase-error records.

`locked` is 1 when, over the last 16 cycles (ten at ss and ff), the logic is at its normal gains,
the phase error stays within 3 ps of its mean, that mean is within 15 ps of zero, no run of equal
decisions is longer than 8, every count is 32 and the tracking code is not at an end. `sign_ok`
judges every decision taken more than 2 ps from the threshold against the threshold, and asks that
the error ends closer to it than it started.

## The model

`kauri/model.py` is the loop's behavioural model. The `model` bench builds its plant at the corner
from block runs of its own (`kauri/fit_dco.py`, `kauri/fit_path.py`):

- the DCO law f = f0 / sqrt(1 + sum of w × bit), with a weight for every tracking and acquisition bit
  and one unit for the PVT bank, from 19 settled code sets at the 2.6 ps step less the trap law,
- the DCO's impulse sensitivity from 24 charge kicks into p and the centre tap, given with each sign
  in two transients on the settled oscillator, each kick's step read after the swing has recovered,
  and its noise sources from `.noise` at twelve bias points of the cycle, combined into L(f) and a
  random walk a cycle (noise near DC enters through the cycle mean of the sensitivity),
- the DCO's frequency against time when enabled from its settled standby state,
- the detector's threshold (div driven by the divider's own last stages and wire, ref through the
  loop's reference path) and its input-referred noise, `.noise` at the decision instant over the
  input slope,
- the divider's delay, its release delay from the reference edge on which the release flop takes
  div_rst_n, and its edge noise, and the output buffer's added jitter,
- an assumed 100 MHz reference (−130 dBc/Hz at 10 kHz falling to a −150 dBc/Hz floor).

The DCO law and the detector, divider and output buffer fits are stored under `build/` with a key
of the corner's header, the supply, the text of the subcircuits each one reaches and the fitting
code. The settle bench reads the law that the model bench fits at the same corner, and a fault run,
which sign-off makes in a copy of the project with its build, fits again only what its patch
touches. The tracking-bank faults therefore read the path fits of the spec check and fit the DCO
again.

Bandwidth and peaking come from the bang-bang loop linearised about the rms time error at the
detector (N. Da Dalt, "Linearized analysis of a digital bang-bang PLL and its validity limits
applied to jitter transfer and jitter generation", IEEE TCAS-I, 2008). That rms error, limit cycle
and noise together, comes from a cycle-by-cycle run of the tracking gear with the noise sources, so
it is self-consistent. Random jitter is an estimate from simulated sensitivities and device noise:
each source is shaped by the loop and integrated from 10 kHz to 50 MHz. Cold lock and relock come
from the RTL itself, run by Icarus under cocotb around the Python plant `kauri/plant.py`
(`kauri/rtl_loop.py`), from reset over four restart phases, then after standby and a wake with
div_preset written to 10. The same cases run again with every controller output reaching the plant
at the latest time after its reference edge that the logic's SDC allows (5 ns, read from
`flow/kauri_ctrl.sdc` by `kauri/constraints.py`), for `cold_lock_late_us` and `relock_late_us`.

The `loop` bench runs the same RTL and plant from its transistor run's own start, with that run's
preset, tracking LSB and threshold, and prints `step_err_pct`, the larger of the difference in the
time to the first zero crossing and the rms difference of the two phase-error records, both
against the initial error.

## The settle bench

The `settle` bench runs from presets 8 tracking LSB off and 150 ps of phase error until the loop is
locked by the loop bench's own rule. The DCO and div32 are behavioural in the co-simulated
Verilog: a phase accumulator with the DCO law fitted at the corner (the same law the model bench
fits) runs the divider's counter, its presets, the release and the toggle stage, with the timing
that a transistor run of the divider's tail measures at the corner. The retiming flop's output
stage stays on transistors, so div reaches the detector with the divider's own drive, and the deck
has no node faster than the divided clock. The detector, the reference path and the kit buffers on
late and div_tog are transistors. The logic starts at the pull-in of a cold
tracking entry, so the proportional pass on the tracking bank presets I as after the acquisition
gear.

## The dco bench

`benches/dco.py` runs the DCO with its coil, loaded by div2_cml with cml2cmos and by outbuf into
100 fF and a kit inv_4. The tracking lines and dco_en are driven through kit buffers. The PVT and
acquisition lines and bias_en, which only hold their levels through each window, are driven by a
stand-in of the buffer: a switch to either rail with the cell's on-resistance there and its output
capacitance, both read from a small run of the cell at the corner, which takes most of their
simulation cost off. The DCO starts from
dco_en, seeded by a train of 50 µV differential kicks (about the tank's kT/C at 125 °C) that stops
well before the first window. Two transients walk chains of code sets without a PVT change inside
either chain. The slow chain starts at the slowest codes (15, 31, 63), which times the start, walks
the tracking steps at the highest band and then the acquisition bits. The fast chain starts at
(0, 31, 63) and walks the tracking steps at the lowest band. Separate starts give the PVT bits,
from which the band edges follow by superposition. The worst overlap pair is then run directly. Up
to three decks run at once, longest first.

Every tracking step that the rows need is measured directly at both bands: the carries into each bit
with the bits above it clear and set, and bit 0 at both ends of the code (0→1, 1→2, 3→4, 7→8,
15→16, 31→32, 47→48, 55→56, 59→60, 61→62 and 62→63). The walk runs down from code 63, and each step
is a record of windows alternating between k+1 and k, ten of 3.2 ns at the highest band and eight
of 4 ns at the lowest, so the change into the next record switches at most 15 units. A window's
error is mostly a wander of 0.1 to 0.3 ppm that does not shrink with its length, so a record holds
many short windows. The fixed 5 ps step beats with the period and moves each edge by up to 2 fs, so
the windows of a record are fitted together with that beat taken out (`grid_window_frequencies`).
Each window but the two ends is then set against the mean of its neighbours, which removes a
constant, a linear and, over the record, a quadratic drift, and the step is the mean of these
differences (`repeated_step_ppm`). Their standard deviation is the step's scatter, and the step's
error is its standard error for independent window errors. Every step is printed with both.

A tracking change is held for 0.5 ns and 0.35 ns more for every bit of the units it switches, from
0.85 ns (one unit) to 2.6 ns (the 63 units of 31→32), and every other code set is held for its
settling time and measured over 6 ns. A frequency counts only when the swing has grown
at least a hundredfold from the seed and holds its envelope over the window, and when the two
halves of the window agree within 0.2 tracking LSB, so a core that can't sustain its own
oscillation, or a window that has not settled, fails the bench with its reason.

Besides the specification's figures the bench prints these. The first five lines of the table are
rows of the project's own configuration:

| Figure | Meaning |
|---|---|
| trk_step_min_ppm, trk_step_max_ppm | Smallest and largest directly measured tracking step at either band |
| range_margin_high_pct, range_margin_low_pct | Margin to range_high and range_low after the shift that the drawn wiring is estimated to add (`kauri/floorplan.py`), at least 2 % |
| acq_step_max_ratio | Largest acquisition step over the mean step at the highest band |
| swing_min_v | Smallest settled swing per side over every window |
| start_ns | dco_en to 90 % of the settled swing at the slowest codes |
| trk_step_margin_low_pct, trk_step_margin_high_pct | (min / 15 ppm − 1) and (1 − max / 40 ppm), in per cent; the design aims for 2 % at each end |
| trk_step_scatter_max_ppm, trk_step_error_max_ppm | Largest scatter and largest error of any step |
| trk_lsb_min_ppm, trk_lsb_max_ppm | Mean step between codes 0 and 63 at each band (specification rows) |
| wiring_shift_high_pct, wiring_shift_low_pct | The estimated wiring shift at fmax and fmin |
| drift_max_lsb | Largest difference of window halves, against the 0.2 LSB gate |

The step-rule runs at 50, 100 and 200 steps a cycle (`trap_law_err_ppm`) feed no row and run only
with `DCO_LAW=1`, which `make dco-law CORNER=tt` sets.

## The bias bench

`benches/bias.py` ramps every supply from 0 V in 0.2 µs through the package feed, with no nodeset,
and loads the bias as the loop does: ib_dco into the DCO core's own mirror diode (its tank shorted
at the centre tap), ib_div into div2_cml's tail and ib_buf into outbuf's. It prints whether ib_dco
reached its running range and stayed there (`bias_started`), the time from the end of the ramp to
within 2 % of the final current (`bias_settle_us`), ib_dco at the end and at a separate operating
point with steady supplies, the bias's own current, and the number of DC states found by forcing
ref_d across the supply. These are rows of the project's own configuration at every corner and
both temperatures.

## The divider bench

`benches/div32.py` runs div32 loaded by the detector, with the reference through the loop's path, at
each corner and both temperatures, driven at 0.35 V per side, the smallest swing that the dco bench
holds the DCO to. A release and a steady run at 3.2 GHz give `release_ok`,
`toggle_ok` and `period_diff_ps`, the largest difference of successive divided periods over 8
periods. Copies of the retiming flop, driven and loaded like the divider's own, give its setup and
hold windows, and against the ripple of stages 2 to 4 in the steady run these give
`setup_margin_ps` and `hold_margin_ps`. Each window edge is bisected from a 600 ps span of skews to
4.7 ps. The highest input frequency at which the divider still counts 32, `fmax_in_ghz`, is read on
a 0.2 GHz grid from 5.6 GHz, 1.5 times the DCO's highest frequency, down to 4.8 GHz, the first grid
point above the row's bound. The first point that counts right is the figure, so a divider that
still counts at 5.6 GHz reads 5.6, and one that counts at none reads 0. These figures are rows of
the project's own configuration.

## The logic bench

`tb/logic_bench.py` closes the RTL around the Python plant with a nominal, unfitted parameter set
and runs 217 checks: cold locks across both banks and near each end, calibrations that can't
succeed, sleep in every state and in every cycle of a pull-in, wakes with drift, loss of lock with
auto-recalibration, register extremes, a forced trk wrap that the assertion must catch, and the
records of every case. It prints `failures`, `cal_fail_flagged` and, from a reset test in Icarus
that fails on any X or Z on any output after reset, `reset_x_outputs`. `make logic` runs it.

The records check compares the codes, I and status of each of the 219 cases, cycle by cycle, with
`tests/cases/logic_records.txt.gz`. `tb/record_logic.py` first wrote that file from the RTL of
commit ee4c2ae, before the logic was restructured so that its falling-edge samples only select
(DR-36), and the restructured RTL gave every one of its 212,001 cycles again. The present file
comes from the RTL of 0a56e6d, which raises div_rst_n one edge ahead for the release flop, and it
differs from the one before only in div_rst_n, one cycle earlier in 585 cycles. A change that is
meant to alter the logic's behaviour makes new records with the same script, and the commit says so.

## The logic flow

`flow/run_flow.py` takes `kauri_ctrl` through the stock OpenROAD-flow-scripts flow on sky130hd
(`flow/config.mk`) and then times the routed design itself. The sources are those of
`rtl/files.f` without the co-simulation wrapper, read through slang. The flow repairs at the slow
(ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty corners together, against the 5 %
early and late derates of `flow/kauri_ctrl.sdc`. The script then extracts the routed wires again
and times each corner in a session of its own: slow with the kit's maximum RC rules, fast with the
minimum and typical with the nominal ones.

| Figure | Meaning |
|---|---|
| setup_slack_ns, hold_slack_ns | Worst slack over the slow and fast corners |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | Each corner's own slack, typical included |
| route_violations | DRC violations left by the detailed router and nets that break the antenna rules, also given apart |
| cells, area_um2 | Cells and their area, without tap and fill cells |
| power_CORNER_mw | Total power at the flow's default switching activity |
| flow_cpu_minutes, flow_wall_minutes | The run's own time |

A failed step, a missing report or a figure that can't be read stops the run with the reason and
no figures. `make flow` runs it into `build/flow` on 2 cores (`NUM_CORES=4 make flow` gives it
four), and it writes the worst paths of each corner to `paths_CORNER.rpt` there.

The flow synthesises without resource sharing, places at 30 % utilisation and keeps half of
met1's and a third of met2's capacity out of global routing (`flow/fastroute.tcl`), because the
restructured logic's select and product cells crowded those layers (design notes, Logic timing).
In the RTL the falling-edge samples only select between next states prepared from registers
(`kauri_pick`, which synthesis keeps whole), the Ki scale is held for every kp, and the codes
leave flops.

The detector and divider inputs and the code outputs count from the clk_ref port, because the
analog top drives clk_ref from the detector's own clock. The APB and status ports count from the
registers' mean clock arrival, which is known only once the tree is built, so the flow repairs
timing after the tree in `flow/post_cts.tcl` with the SDC read again.

## Run times

These records come from CI 681bb3e on 8 cores with nothing else running. Sign-off ran with 32
slots (four a core, never fewer than 16), so every command bench run started at once beside 17 of
the detector bench's decks, and each bench set its nice level from the serial CPU minutes it had
left, with the CFS weight growing as the square of that work and no run below nice 0. CPU minutes
count the bench and all its child processes; wall minutes run from the bench's own start. Each
detector deck reads its own minutes from `/proc` (`benches/deck_minutes.py`), and the decks at tt
took 0.362 CPU minutes on average, the unit of the last column. At each corner the model or the
settle bench, whichever takes the lock first, fits the DCO law, and the other reads it.

| Bench | CPU minutes a run | Wall minutes a run | Detector decks a run | Limit (minutes) |
|---|---|---|---|---|
| flow (2 cores) | 65.9 | 36.5 | 182 | 100 |
| loop, tt / ss / ff | 18.9 / 15.6 / 18.6 | 14.2 / 14.8 / 16.7 | 52 / 43 / 51 | 110 |
| dco, one corner and temperature | 8.4 to 9.5 | 22.6 to 23.2 | 23 to 26 | 100 |
| model, tt / ss / ff | 5.0 / 5.2 / 5.6 | 15.4 / 16.2 / 16.4 | 14 / 14 / 16 | 100 |
| settle, tt / ss / ff | 4.5 / 4.4 / 5.0 | 18.3 / 18.5 / 19.0 | 12 / 12 / 14 | 110 |
| div32, one corner and temperature | 1.25 to 1.50 | 4.2 to 4.6 | 3 to 4 | 100 |
| bias, one corner and temperature | 0.08 to 0.15 | 0.57 to 1.10 | 0.2 to 0.4 | 100 |
| logic | 2.1 | 4.0 | 6 | 100 |

The run took 57.3 minutes, within the 60-minute limit but over the 50 aimed at: the spec check took
3077 s, and the logic flow, 36.5 minutes on 2 cores beside the loops, ended close to last. The
faults check took 342 s. `time` gave 279.7 CPU minutes for the run, 772 detector decks against the
ceiling of 450 (`ci_decks` on the pending list). The detector deck took 0.362 CPU minutes here
against 0.414 in CI 7d6e59f, so the same work counts as more decks on this host.

Hosts of one kind differ in speed by up to three times, so the CI budget is kept in detector decks
rather than minutes (DR-33): the whole run, with the drawn core and the flow, must stay under 450
decks. The slots follow the cores because sharing costs CPU. On 2 cores with 32 slots the three
loops took 23 to 30 CPU minutes against 15 to 21 on 8 cores of the same host.

The faults check plants four faults, each a patch in `tests/faults/` applied to a copy: the bias's
reference resistor with its width and length swapped (bias_dco_current), the logic's pull-in sign
(logic_bench), the tracking bank's pad arrays with a quarter of their unit cells and its series
capacitors at twice their side (both track_bandwidth_max, a row of the model). CI ea11bbe caught the
first three, CI 7d6e59f caught the bias and pad faults but stopped on the logic fault's stale patch,
and CI 681bb3e caught the first three again. The series fault is a listed miss: its model bench gave no figure at ss, where the
faulted DCO holds only 0.340 V per side. The layout fault comes with the drawn core.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (read `signoff help`).
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, `signoff/pending`, which CI prints. Every row of the
specification that is not met yet, and every part not built yet, stands there with its reason.

`signoff/kauri.limits.toml` is an equal copy of the locked limits and is never edited.
`signoff/kauri.toml` includes it, lists the leaf blocks as cells and defines the benches.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit a block: the leaves and the parents `dco`, `div32` and `kauri` |
| `rtl/` | The controller in SystemVerilog, one module a file, and `kauri_cosim` for ngspice |
| `flow/` | The logic's OpenROAD flow: configuration, SDC and the script that runs and times it |
| `benches/` | The sign-off benches (`dco.py`, `bbpd.sp`, `model.py`, `settle.py`, `loop.py`), the step comparison (`loop_step.py`), the model's sweeps (`model_sweep.py`), the DCO noise fit's step study (`dco_noise.py`), the crossings configuration, the divider bench, unit decks and the behavioural loop |
| `kauri/` | Measurement code, the block fits, the behavioural model and its plant, the RTL-in-the-loop harness, the drawn core's wiring estimate (`floorplan.py`) and CI's run-time count (`budget.py`) |
| `tests/` | Tests of the measurement code, test cases and planted faults |
| `tb/` | The logic's cocotb bench with its reset test, and its Icarus smoke test |
| `doc/` | Datasheet, register map, design review table and design notes |
| `plots/` | Plot scripts and the committed PNGs |
