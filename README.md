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
    │ tspc_div2 ×4 → div_tog                   │ └──────┘          │ p/n
    └──────────────────────────────────────────┘◄──────────────────┘
```

## Results

All figures are schematic figures: nothing is drawn or extracted yet. "CI run" is the sign-off run
`signoff run signoff/kauri.toml` of commit 87309bd on a clean clone: the dco bench at tt, ss and
ff, each at −40 and 125 °C, the detector bench with 20 fixed-seed mismatch samples a corner, and
the loop bench at each corner (40 cycles at tt, ten judged cycles at ss and ff, 5 ps step). The
tt loop's cycle log made `plots/lock_transient.png`.

| Row | Limit | Figure | Met | Run |
|---|---|---|---|---|
| range_low (dco.fmin_ghz) | ≤ 3.14 GHz | 2.681 to 3.049 GHz over six points (worst ff −40 °C) | yes | CI run, dco bench |
| range_high (dco.fmax_ghz) | ≥ 3.26 GHz | 3.341 to 3.716 GHz (worst ss 125 °C) | yes | CI run, dco bench |
| band_overlap (dco.overlap_pct) | ≥ 25 % | 92.2 to 120.6 % (worst ff 125 °C) | yes | CI run, dco bench |
| track_lsb_low (dco.trk_lsb_min_ppm) | ≥ 15 ppm | 16.05 ppm at worst (ff 125 °C) | yes | CI run, dco bench |
| track_lsb_high (dco.trk_lsb_max_ppm) | ≤ 40 ppm | 36.46 ppm at worst (ss −40 °C) | yes | CI run, dco bench |
| device_voltage (dco.vmax_v) | ≤ 1.95 V | 1.909 V at worst (ff −40 °C) | yes | CI run, dco bench |
| detector_offset (bbpd.offset_ps) | ≤ 15 ps | 4.75 ps (tt), 6.25 ps (ss), 3.65 ps (ff), worst of 20 seeds | yes | CI run, bbpd bench |
| lock_tt (loop.locked, tt) | 1 | 1: normal gains from cycle 20, last 16 cycles within 0.26 ps of their mean of 7.99 ps, runs of at most 6 | yes | CI run, loop bench |
| lock_corners (loop.locked) | 1 | 1 at tt; 0 at ss and ff, where the ten cycles from 3 ps beyond the threshold at normal gains are one run of equal decisions | no | CI run, loop bench |
| lock_count (loop.count_ok) | 1 | 1 at tt, ss and ff | yes | CI run, loop bench |
| lock_sign (loop.sign_ok) | 1 | 1 at tt, ss and ff | yes | CI run, loop bench |
| reference_spur (loop.ref_spur_dbc) | ≤ −42 dBc | −92.2 dBc (tt), −94.1 dBc (ss), −89.1 dBc (ff) | yes | CI run, loop bench |
| limit_cycle_jitter (loop.dj_pp_ps) | ≤ 3 ps | 0.45 ps (tt), 0.18 ps (ss), 0.14 ps (ff) | yes | CI run, loop bench |
| power (loop.power_mw, tt) | ≤ 50 mW | 21.2 mW at tt (analog and code buffers; the logic is not in it) | yes | CI run, loop bench |
| model rows, lock_settle, model_agreement, logic and flow rows | | not built yet | pending | |

Other figures of the loop bench in the CI run: the detector's threshold in the loop lies at +8.1 ps
(tt), +12.6 ps (ss) and +3.3 ps (ff), and the runs started 13.2, 15.7 and 6.3 ps late. The
fractional presets were 45.82 (tt, PVT 6, acquisition 14), 46.91 (ss) and 46.99 (ff), with a local
tracking LSB of 24.4, 26.4 and 12.8 ppm. At tt the mean tracking code over the last 16 cycles lay
0.06 LSB above the preset (`drift_lsb`), and the last preset round moved the estimate by 0.06 LSB
(`preset_err_lsb`, the correction of the round whose codes bracket the target). At ss the frequency
still drifts: the two halves of the 60 to 110 ns window differ by 0.25 LSB and the estimate moved by
0.85 LSB from the first round.

Other figures of the dco bench in the CI run: the DCO draws 5.6 to 8.6 mA, the tank swings 0.25 V
per side at ss 125 °C with every bank on and at least 0.36 V inside 3.14 to 3.26 GHz, and one code
at 50, 100 and 200 steps a cycle lies within 2.2 to 26 ppm of the (ωh)²/12 law. The dco bench
still takes each frequency over 1.0 to 2.7 ns, whose halves differ by 97 to 392 ppm, so its
tracking LSB figures wait for settled windows (pending).

## Running it

Two commands do everything on a fresh machine of this kind (Debian with the SKY130 PDK, ngspice,
Icarus Verilog and `signoff` on the path). Each installs the Python packages that it imports.

| What | Command |
|---|---|
| Main job: the whole loop on transistors at typical, which writes `plots/lock_transient.png` | `make loop` |
| Set-up and every test, as CI runs them | `bash .ci/run` |

`make loop` takes 25 to 50 minutes, by the machine's load, and prints the reference cycles done from the logic's trace
every 30 s. `.ci/run` installs the apt and pip packages that the checks use and then runs the test
command, `make check`. That runs the measurement tests (`pytest`), the logic's Icarus smoke test
and `signoff run signoff/kauri.toml`, and prints `signoff/pending`.

Other targets run one bench at one corner (`make dco CORNER=ss`, `make bbpd`, `make div32`), the
behavioural loop (`make behave`, which writes `plots/behavioural_lock.png`) and the comparison of
the loops' step with 1.3 ps (`make loop-step`, about two hours).

## The loop bench

The loop bench runs in the whole-loop deck itself, at a 5 ps maximum step, from presets that it
finds there:

1. Open-loop runs of the loaded oscillator choose the PVT and acquisition codes.
2. Two whole-loop runs with the logic frozen, at tracking codes 12 apart, give a first estimate.
3. Two more, at the two tracking codes either side of it, give the fractional preset from their
   frequencies over 60 to 110 ns. Their reference periods are 2 ps longer and shorter, so the
   phase error walks through the detector's threshold one way and back, and the mean of the two
   flips is the threshold. This round repeats while its codes do not bracket the target.
4. The closed run repeats the frozen run at the lower code until the logic leaves reset, so its
   start is aligned on that run's divider edges, 5 ps (tt) or 3 ps (ss, ff) beyond the threshold.
   At tt it runs 40 reference cycles through the Kp halving schedule. At ss and ff it runs ten
   cycles at normal gains after one entry cycle.

`locked` is 1 when, over the last 16 cycles (ten at ss and ff), the logic is at its normal gains,
the phase error stays within 3 ps of its mean, that mean is within 15 ps of zero, no run of equal
decisions is longer than 8, every count is 32 and the tracking code is not at an end. `sign_ok`
judges every decision taken more than 2 ps from the threshold against the threshold, and asks that
the error ends closer to it than it started.

## Run times

Each bench's `minutes` in `signoff/kauri.toml` comes from these records of the CI run of commit
87309bd (one ngspice thread a run, eight cores shared, up to two loop runs side by side inside one
loop bench).

| Bench | Run time | minutes |
|---|---|---|
| dco, one corner and temperature | 5.5 to 6.7 min (dco_minutes) | 20 |
| bbpd, one mismatch sample | not timed in this run; 10 to 16 s in the first landing | 5 |
| loop, tt: presets, threshold walk and 40 cycles | 48.2 min (loop_minutes) | 55 |
| loop, ss and ff: presets, threshold walk and 11 cycles | 30.1 and 37.4 min | 55 |

Sign-off's spec check took 48 minutes, set by the loop at tt, whose closed run alone took about
27 minutes for 460 ns of the whole loop at a 5 ps step. The fault reruns the dco bench at every
corner afterwards. The whole CI run took 56 minutes, against an aim of 30 and a bound of 60, so the
next bench must come with a shorter loop run.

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
| `benches/` | The sign-off benches (`dco.py`, `bbpd.sp`, `loop.py`), the step comparison (`loop_step.py`), the divider bench, unit decks and the behavioural loop |
| `kauri/` | Measurement code used by the benches |
| `tests/` | Tests of the measurement code, test cases and planted faults |
| `tb/` | The logic's Icarus smoke test |
| `doc/` | Datasheet, register map, design review table and design notes |
| `plots/` | Plot scripts and the committed PNGs |
