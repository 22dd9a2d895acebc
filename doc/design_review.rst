Kauri design review
===================

The plan was reviewed twice by reading and calculation before the circuits were designed, and
again after the first whole-loop landing and after the corners. Each
row below is one fault that a reviewer could show with a concrete case, the fix now in the design,
and the test or run that covers it. "Not covered yet" means that no test runs the case today; the
part that would run it is on the pending list in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The acquisition gear leaves up to 0.6 LSB (about 12 tracking LSB). With I frozen and only a
       phase pull-in, the frequency error was left to Ki, and cold lock took 22 to 127 us.
     - Blocks cold_lock
     - Tracking entry runs a proportional-only pass on the tracking bank that presets I from its
       mean, then PI through the Kp halving schedule.
     - Smoke test cold locks (Icarus, behavioural phase model). Logic bench cold locks across both
       banks, with the 13-LSB residual at both start signs. model bench ``cold_lock_us`` at every
       corner over four restart phases. ``make model-sweep`` (outside CI, recorded in the design
       notes): residuals of -1 to +1 LSB at the tracking entry, four phases, every corner.
   * - DR-2
     - With W = 64 and no skip, the gear mean carried the start transient and the curvature bias
       of f against C. PVT froze up to 0.9 step off and acquisition up to 2 LSB off.
     - Blocks cold_lock
     - Skip S = 32, average W = 128, then a fine pass around round(mean). Acquisition span of at
       least 1.8 PVT steps. A fine mean within two codes of an end steps PVT and reruns acquisition.
     - Smoke test and logic bench cold locks near each PVT end, PVT target 13.89 at -47 ps,
       acquisition target 27.2 at +312 ps, PVT target 7.2 at both restart signs. ``make
       model-sweep``: targets across one PVT and one acquisition code at 0.02 step, four restart
       phases, every corner (worst 15.6 us).
   * - DR-3
     - A centre tap at avdd put the tank nodes at avdd plus the swing, up to 2.44 V on 1.8 V
       devices, and 4 mA gave 0.26 V per side.
     - Reliability
     - Top-fed NMOS pair with a PMOS source into the centre tap, tank near 0.9 V, off switch
       nodes biased from the centre tap, 6.5 mA, loads AC-coupled.
     - dco bench: ``vmax_v`` (row device_voltage, every corner at -40 and 125 C) and ``swing_v``.
   * - DR-4
     - Trapezoidal integration runs the tank slow by (wh)^2/12. Presets from a 50-step bench put
       the 200-step loop 47 tracking LSB off.
     - Blocks lock_tt
     - One maximum step of 1.3 ps in every deck whose frequency feeds a code, fit or comparison.
       The loop bench takes its presets from open-loop runs inside its own deck.
     - dco bench: ``trap_law_err_ppm`` from one code at 50, 100 and 200 steps a cycle. loop bench:
       ``preset_err_ppm`` and ``preset_err_lsb``.
   * - DR-5
     - The realign residual is 0 to 625 ps one-sided plus a release delay of 0.8 to 2.2 ns, which
       the tracking bank alone pulls in far too slowly for the relock limit.
     - Blocks relock
     - Wake pull-in on the acquisition bank, div_preset to centre the release delay, 16-cycle lock
       qualification.
     - div32 bench prints ``release_delay_ns``. model bench ``relock_us`` at every corner over four
       restart phases, with the release delay fitted at the corner. Logic bench wakes across the
       whole pull-in. ``make model-sweep``: 20 phases over the realign window with the fitted wake,
       at div_preset 13 (worst 1.08 us) and 0 (worst 2.49 us).
   * - DR-6
     - ``lost`` fired on every long pull-in, and autorecal then looped. An unsaturated y wrapped
       the tracking code from 68 to 4.
     - Blocks relock
     - lost is armed only after lock. y, the sigma-delta output and I saturate at 0 and 63.
     - Assertion that trk never wraps, active in the smoke test, the logic bench and every
       co-simulated loop run, and a logic bench case that forces it to fire. Logic bench wakes with
       I held at 11 and 52, and a cold lock with autorecal.
   * - DR-7
     - cal_fail from the distance of a mean to an end missed real failures, and past the fast end
       the phase wrapped so the decisions flipped.
     - Blocks logic_calibration_fail
     - The first S cycles are left out of every mean, div_tog gives slip detection, and cal_fail
       follows the one-sided and slip rules.
     - Logic bench: targets 0.2, 1, 4 and 8 PVT steps and 2 and 20 acquisition codes past each end,
       both start signs (row logic_calibration_fail), and good parts near each end.
   * - DR-8
     - The MIM perimeter term spreads small units by up to 23 %, so with 0.83 pF of banks fmin at
       ff missed 3.14 GHz.
     - Blocks range_low
     - About 0.95 pF of switched capacitance, large units where possible.
     - dco bench: row range_low at every corner and both temperatures.
   * - DR-9
     - The bandwidth formula was the open-loop crossover, 1.6 times below the closed-loop
       bandwidth.
     - Blocks track_bandwidth_max
     - Closed-loop bandwidth in the budget, Ki 2^-8, and Kp chosen by the model. Kp 3/8 gave 4.6 to
       5.1 MHz from the fitted blocks, so the default is now 2/8.
     - model bench rows track_bandwidth_min, track_bandwidth_max and track_peaking at every
       corner, with ``sigma_ps`` printed beside them.
   * - DR-10
     - Settling from 8 LSB and 150 ps took up to 5,500 cycles with a 3.2 GHz node in the deck.
     - Blocks lock_settle and the CI time
     - Tracking entry of DR-1, and no 3.2 GHz node in the settle deck.
     - settle bench (row lock_settle) at every corner.
   * - DR-11
     - With div2_cml on the retimed reset, its own clock would stop and the release would never
       come.
     - Deadlock
     - div2_cml is never reset. Only the TSPC chain is.
     - div32 bench reset-and-release sequence (``release_ok``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - After a sleep with 2.5 tracking LSB of drift, Kp = 1 cannot overcome the offset with I
       frozen, so the halving never ends and lost is not armed.
     - Blocks relock
     - I integrates during the halving with Ki scaled to the current Kp, and Kp doubles after 8
       equal decisions.
     - Smoke test wakes with +2.5 and -2.5 LSB of drift.
   * - R2-2
     - In standby the bias kept the CML divider self-oscillating and the AC-coupled outbuf at its
       threshold, so clk_out could toggle and about 11 mW stayed on.
     - Standby
     - bias gates ib_div and ib_buf with dco_en (``en_clk``). cml2cmos and outbuf force their
       outputs low when disabled.
     - Not covered yet: the standby transistor check is pending.
   * - R2-3
     - A sleep during calibration or pull-in held unfinished or offset codes, and wake went
       straight to tracking far outside its range.
     - Blocks relock
     - A calibration-valid flag, set after step 2 and cleared when a gear starts. A wake without
       it restarts the PVT gear. The base acquisition code is always the one held.
     - Smoke test sleep during pull-in, with an assertion on the held code. Sleep in every state is
       not covered yet.
   * - R2-4
     - The fine pass toggling one code either side could not remove a restart residual of about
       1 ns, so the mean carried up to 1.5 LSB of error.
     - Blocks cold_lock
     - Before the fine pass averages, the phase is pulled in with a k_wake offset until the first
       sign change.
     - Smoke test cold locks. The model sweep of starting phase and target code is not built yet.
   * - R2-5
     - On wake the bank switch nodes and padded tracking nodes settle again, and a decaying 1 fF is
       200 ppm, more than the wake gain can follow.
     - Blocks relock
     - Bias resistors on the switch nodes sized for settling within a few nanoseconds.
     - Not covered yet: the transistor run from settled standby voltages is pending.
   * - R2-6
     - A target two codes from a bank end gives long one-sided runs during the coarse pass, and
       the old rule set cal_fail on a good part about half the time.
     - Blocks cold_lock
     - cal_fail only when the whole coarse window is one-sided and no PVT step remains in that
       direction.
     - Smoke test cold locks near each PVT end and just past the low end.

Review of the first whole-loop landing
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - The preset came from a 6 to 30 ns window with an LSB from another deck and was about 5
       tracking LSB off. The start was aligned at another code, and the lock window of 3 ps about
       zero failed a loop whose detector sat at an allowed offset.
     - Blocks lock_tt, lock_corners, lock_sign
     - The loop bench interpolates the preset between the two neighbouring tracking codes, each
       measured on the whole-loop deck at the run's own step, and aligns the start on the run at
       the held code. It measures the detector's threshold by walking the reference through it
       and starts 5 ps (tt) or 3 ps (ss, ff) beyond it. ``locked`` needs normal gains, the
       logic's run rule and 3 ps about the loop's own mean. ``sign_ok`` is judged against the
       threshold.
     - loop bench: ``preset_err_lsb``, ``drift_lsb``, ``threshold_ps``, ``start_error_ps``.
       Measurement tests of ``lock_state``, ``correction_sign_ok`` and ``walk_threshold`` with an
       offset loop, a drifting loop, a loop still halving Kp and swapped signs.
   * - DR-13
     - The div_tog stage loaded the last ripple stage by its state, so every other divided edge
       came about 1.4 ps late. The ripple of stages 2 to 4 can also exceed one 1.6 GHz period.
     - Blocks lock_count, reference_spur, limit_cycle_jitter
     - The toggle stage now hangs on a buffer off the ripple output, and the new leaf tspc_dff
       takes the ripple output on the next rising q0 edge, so every div edge is one TSPC stage and
       the flop after a clk edge.
     - div32 command bench, rows of the project's configuration at every corner and both
       temperatures: divider_setup_margin, divider_hold_margin, divider_period_difference,
       divider_release, divider_toggle and divider_speed. The crossings run the same bench
       (``make crossings``).
   * - DR-14
     - The detector bench drives div from an inv_2 with 100 ps edges. In the loop the divider's
       own edge put the threshold at +4.5 ps.
     - Blocks detector_offset as a loop figure
     - The bbpd bench drives div from the divider's own output stage and retiming flop with its
       wire, and ref through the loop's two kit inverters and wire.
     - Row detector_offset (bbpd bench, 20 mismatch samples a corner); the loop bench prints its
       own ``threshold_ps`` beside it.
   * - DR-15
     - 40 cycles at 1.3 ps took 80 minutes a corner, CI took 100 of its 120 minutes, and the ff
       deck never found its operating point.
     - Blocks every later bench
     - The loops run at 5 ps. 40 cycles at tt only, ten cycles started in lock at ss and ff. The
       loop decks hold the divider in reset at the operating point, which lets the ff deck
       converge, and a deck with no reference cycle after 120 s of CPU fails.
     - ``max_step_ps`` and ``loop_wall_minutes`` of every loop run. The step comparison (bench
       ``loop_step``) is recorded in the design notes: 5 ps holds the LSB and threshold bounds
       and misses the divider-delay bound by 0.09 ps, which stands on the pending list. With every
       bench of the specification built, CI 387cd26 took 4688 s, with the tt loop at 46.9
       minutes, over CI's 60 minutes; CI f7942d3 took 1101 s, with the tt loop at 11.3 minutes of
       wall time (DR-29).
   * - DR-16 to DR-19
     - Logic faults in pull-in exit, auto-recalibration state, the short-window tracking pass, Kp
       doubling, k_wake = 0, sleep in FAIL and OPEN, and the reset synchroniser.
     - Blocks relock, cold_lock, logic_calibration_fail
     - pull_back is cleared on entry to and every exit from a pull-in. Every entry to the
       acquisition gear starts as a fresh one. A one-sided tracking pass is never loaded into I and
       reruns the acquisition gear, then sets cal_fail. The Kp doubling saturates, k_wake = 0 acts
       as 1, sleep is honoured in every state, and rst_n is released through two flops.
     - Logic bench (rows logic_bench and logic_reset): sleep in every state and in every cycle of a
       wake pull-in, auto-recalibration after a wake, drift over three PVT steps, windows of 16
       and 4, kp_wake 8 and 15, k_wake 0, and the reset test. Each repair has an assertion.
   * - DR-20
     - The dco bench takes each frequency over 1.0 to 2.7 ns from its operating point, and the two
       halves of that window differed by 78 to 375 ppm.
     - Blocks trust in track_lsb_low and track_lsb_high
     - The dco bench starts the DCO from dco_en, holds each code set for its settling time and
       takes it over a 6 ns window whose halves must agree within 0.2 tracking LSB, or the bench
       fails. The DCO law does the same at 2.6 ps.
     - dco bench: ``drift_max_ppm`` and ``drift_max_lsb`` of every run; the model bench's law
       fails on an unsettled window.

Review of the corners
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-21
     - Every tracking bit had the same 35.9 µm bias resistor, so the small bits were diluted: at tt
       bit 0 stepped 0.75 of the mean and the 31/32 carry 1.82 of it (45.2 ppm). The acquisition
       bank's 15/16 step was 1.25 to 1.30 of its mean.
     - Blocks track_bandwidth_max, limit_cycle_jitter, cold_lock
     - Every bit of both banks is 2^k copies of one unit: MIM, switch, bias resistor and wire. The
       DCO law fits one weight a bit for the tracking and acquisition banks. A 1.15 µm tracking unit
       keeps the largest step under 40 ppm at ss and the smallest over 15 ppm at ff.
     - dco bench rows dco_track_step_min, dco_track_step_max (each bit alone and the carries
       15/16, 31/32 and 47/48 at the lowest and highest PVT band) and dco_acq_step_ratio, at every
       corner and both temperatures. Tests of the per-bit fit on synthetic records.
   * - DR-22
     - The dco bench forced 0.9 ± 0.05 V on the tank and measured 1.5 to 4 ns later, so a dead core
       passed. At ss, 125 °C and the slowest codes the core settled at 0.15 to 0.18 V per side.
     - Blocks range_low, range_high, relock
     - The pair is 90 µm and the tail 90 units, switched in its drain so it conducts at once. The
       dco bench starts the DCO from dco_en with a 50 µV seed and takes every figure on a
       sustained, settled oscillation. The div32 bench drives the divider at 0.35 V per side.
     - dco bench rows dco_swing and dco_start at every corner and both temperatures; the divider
       rows at 0.35 V per side. Tests: a decaying ring fails the sustained check, a growing one
       passes, a short or garbled record fails.
   * - DR-23
     - The bias had a nearly unbiased DC solution, and every deck set ``.nodeset v(ib_dco)=0.6``.
     - Reliability
     - The start-up senses the mirror current, and a p+ diode on ref_g keeps the solver off the kit
       resistor model's solution at tens of volts. No deck sets a nodeset on the bias or the
       oscillator.
     - bias bench, from a supply ramp with no nodeset, at every corner and both temperatures: rows
       bias_started, bias_settle_time, bias_dco_current, bias_operating_point, bias_one_state and
       bias_own_current. ``make crossings`` runs it at the four crossings.
   * - DR-24
     - σ left out the reference, and the divider's edge noise counted the full stage gain and the
       slow wander as white noise.
     - Blocks track_bandwidth_min, track_bandwidth_max
     - Not fixed yet.
     - Not covered yet.
   * - DR-25
     - The threshold walk moved 2 ps a cycle and placed the threshold only within about ±1 ps.
     - Blocks lock_sign, model_agreement
     - Not fixed yet.
     - Not covered yet.
   * - DR-26
     - The ten-cycle runs at ss and ff started 3 ps beyond the threshold at normal gains, where ten
       equal decisions follow, so lock_corners could never be met.
     - Blocks lock_corners
     - Not fixed yet (runs A and B).
     - Not covered yet. lock_corners is on the pending list.
   * - DR-27
     - lost rose 25 to 41 cycles after a good lock in 1.4 to 3 % of the model's cold locks and in 2
       of 48 wakes with drift.
     - Reliability
     - Not fixed yet.
     - Not covered yet. lost_after_lock and lost_after_wake_drift are on the pending list.
   * - DR-28
     - The step comparison passed at ss and ff with a model that does nothing, because no record
       crossed the threshold.
     - Blocks model_agreement
     - Not fixed yet.
     - Not covered yet.
   * - DR-29
     - CI took 78 minutes. Fixed nice levels by bench starved the long serial runs, and preset
       rounds extrapolated past pairs that did not bracket the target.
     - Blocks every later landing
     - Every command bench sets its nice level from the serial CPU minutes it has left, with the
       weight growing as the square of that work and no run below nice 0, the loops holding the
       level of their preset rounds to the end. Every bench prints its CPU and wall minutes, the
       detector's plain deck through a script that reads them from ``/proc``. A preset round
       counts only when its pair brackets the target, and the tank search places the tracking code
       from a settled run with kauri's decoupling, so the first round brackets at every corner.
       The settle bench's divider is behavioural, the model and settle benches share one DCO law a
       corner, fitted in two chains of code sets, the dco bench stands in for the PVT and
       acquisition lines' buffers, and the threshold walk is 13 cycles. The CI run of 69721fb took
       50.5 minutes (about 310 CPU minutes in the spec check), the CI run of f30c9bb at its
       landing 47.9 minutes, and the CI run of f7942d3 18.4 minutes (about 120 CPU minutes in the
       spec check).
     - The run-time table in the README, from the records of CI f7942d3. The dco bench stays over
       the plan's 4 CPU minutes a run (``dco_run_time`` on the pending list).

Review of the binary banks
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-30
     - The dco bench could not tell a tracking step to better than about 1 ppm, placed every step by
       superposing bits measured alone, and measured only the carries at 15, 31 and 47, while a
       scratch run read 55→56 at 14.86 ppm at ff and 125 °C. The effective unit spread from 0.094 fF
       at ff to 0.168 fF at ss, because the 1.15 µm unit's edge growth was matched neither by the
       coupling nor by the tank.
     - Blocks the step rows after the draw
     - The tracking pad is 593 copies of the unit's own cell, so the coupling falls where the unit
       grows. Every carry (1→2, 3→4, 7→8, 15→16, 31→32, 47→48, 55→56, 59→60, 61→62) and bit 0 at
       both ends of the code is measured directly at the lowest and highest band, in repeated k,
       k+1 pairs with holds sized to the units switched, and the scatter and standard error of
       each step are printed. A record holds ten 3.2 ns windows at the highest band and eight 4 ns
       windows at the lowest, fitted together with the 5 ps step's beat taken out.
     - dco bench own rows ``dco_track_step_min`` and ``dco_track_step_max`` at six points, with the
       steps' margin printed. Tests of ``repeated_step_ppm`` and ``grid_window_frequencies`` (drift,
       settling tail, per-window error, grid beat, swapped windows, missing windows). CI ea11bbe
       resolved every step to 0.2 ppm at every point (0.196 ppm at worst, ff −40 °C).
   * - DR-31
     - fmax was 1.0 % over 3.26 GHz at ss and 125 °C and fmin 4.5 % under 3.14 GHz at ff and
       125 °C, with no room for the wiring that the draw adds.
     - Blocks range_high after the draw
     - The wiring on p and n is estimated from the draw's floorplan (``kauri/floorplan.py``, 21 fF
       across the tank, 0.37 to 0.57 % of frequency), and the fixed MIM went from 22.75 to 21.5 µm
       so that both ends keep about 2.9 % once that shift is taken off.
     - dco bench prints the shift and both margins at every point, own rows
       ``dco_range_margin_high`` and ``dco_range_margin_low`` (at least 2 %). The drawn core's own
       bench is not built yet.
   * - DR-32
     - The fault with the series capacitors at twice their side was not caught and was replaced
       instead of staying as a listed miss.
     - A failing test case removed
     - ``tests/faults/trk_series_double.patch`` is back beside ``trk_pad_quarter``. The model bench
       gives 9.2 and 7.6 MHz at tt and ff (CI ea11bbe) but stops at ss, where the faulted DCO holds 0.340 V per
       side, under the 0.35 V floor for a fit.
     - Faults check; ``kauri:faults:trk_series_double`` on the pending list with its figures.
   * - DR-33
     - The detector deck's CPU time differs by up to three times between hosts, and on 2 cores CI
       with 32 slots took 108 minutes.
     - Blocks landings on a slower or smaller host
     - Sign-off gets four slots a core and never fewer than 16. ``.ci/run`` prints the whole run's
       CPU minutes, the detector deck's mean CPU minutes at tt (own stretch row
       ``detector_deck_minutes``) and their ratio against the 450-deck ceiling. The noise fit's
       study and the step-rule runs are make targets (``make dco-noise``, ``make dco-law``).
     - ``.ci/run``'s closing lines and the README's run-time table. Tests of ``kauri/budget.py``.
       CI ea11bbe printed 503 decks, over the ceiling (``ci_decks`` on the pending list). No
       2-core run was made.
   * - DR-34
     - The DCO noise fit's phase step moved with the time step: L(1 MHz) of −126.0, −102.2 and
       −110.5 dBc/Hz at 100, 200 and 400 steps a cycle.
     - Blocks trust in random_jitter
     - Two runs kicked with opposite charges share their time points, half their difference is
       the linear response, and each step is read after a fitted recovery. Kicks are 6 cycles
       apart. Noise near DC reaches the phase through the pushing, which is now counted.
     - ``make dco-noise`` (recorded in the design notes: within 0.15 dB between 200 and 400 steps at
       tt, ss and ff, and 0.04 dB at ff on the centred tank), model bench ``rj_ps``, and tests of
       the step reading, the pushing and the closed-form L.
   * - DR-35
     - The crossings had not been run on the binary banks, the new core or the retimed divider.
     - Blocks closing the corners
     - ``make crossings`` run on the centred tank.
     - Design notes, section "Crossings".
   * - DR-36
     - The routed logic missed setup at the slow corner with its 5 % derate by 12.1 ns at
       u_pi.integ: paths from the falling-edge sample of ``late`` had half a cycle for the
       integrator's add, the proportional sum, the clip and the sigma-delta, and full-cycle paths
       ran from the Kp registers through the reciprocal table and a multiplier.
     - Blocks logic_setup_slack
     - Every register that ``late`` or ``div_tog`` steers gets its next value for each sample
       value from registers, and the samples drive ``kauri_pick`` selects, a module that synthesis
       keeps whole. kp_cur times the reciprocal of every kp is held and moved with kp_cur by a shift
       or one subtraction, so neither the halving nor a write to kp needs a multiplier. The scaled
       step is shifted into its own register, the gear's stage ends are tables and its sums are
       held, and resource sharing is off in synthesis.
     - The logic bench's records check (every case's codes, I and status against the records of
       ee4c2ae). The flow rows: hold and routing are met, setup is still missed at the slow corner
       (pending list, ``logic_setup_slack``), CI 7d6e59f.
   * - DR-37
     - The divider counted from div_rst_n's arrival, up to 5 ns late: relock 3.9 us at ss.
     - Blocks relock
     - A flop in the analog top retimes div_rst_n on clk_ref.
     - Model rows ``relock_late_outputs`` (pending) and ``cold_lock_late_outputs``.

The revision was reviewed once more by reading and hand calculation:

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - Centring would widen the ratio of the largest to the smallest step from 2.528 to 2.555,
       with 2.513 allowed at 3 % margin.
     - Blocks the steps' margin
     - The unit-cell pad removed most of the unit's corner spread, so the steps now lie between
       19.4 and 33.9 ppm (ratio 1.75) after centring.
     - dco bench own step rows and their printed margins.
   * - R4-2
     - Compression of 2 % would need series and pad capacitors three times larger, which would drop
       fmax at ss to about 2.6 GHz.
     - The first target can't be built
     - No compression target. The compression stays in the steps' ratio; the pad was kept at 2 pF.
     - The direct walk shows it: 33.7 to 30.7 ppm over the code at ss −40 °C on the lowest band.
   * - R4-3
     - Window drift that changes sign from window to window is not cancelled by a k, k+1, k order.
     - The steps can't be resolved as planned
     - Repeated pairs, each window against the mean of its neighbours, holds by the units
       switched, and tests with a per-window error and a settling tail. The window error turned out
       to be a wander that does not shrink with the window, so a record holds many short windows.
     - Tests of ``repeated_step_ppm``; the printed scatter and error, 0.2 ppm or less at every point
       in CI ea11bbe.
   * - R4-4
     - 500 decks take about 225 minutes on 2 cores of the slowest host.
     - Blocks every later landing
     - The ceiling is 450 decks with slots that follow the cores.
     - ``.ci/run``'s closing lines. Not met yet: 503 decks in CI ea11bbe (pending list).
   * - R4-5
     - 2.5 % on the schematic and 2 % after the draw leave only 25 fF for wiring.
     - Blocks the drawn core's margin
     - The margin is set after the estimated wiring shift, from the floorplan, not on the bare
       schematic.
     - dco bench margins; the drawn core's bench when it is built.
