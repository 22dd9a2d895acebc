# Design failures and their fixes

Each note gives what failed, why, and what was changed. They are in the order they were met during
the first cut of the blocks and the whole loop at typical.

## Oscillator and banks

- **Bank Q too low at full code.** The first switch sizes gave a PVT bank Q of about 19 and an
  acquisition bank Q of about 11, so the swing collapsed with every bank on. We went to
  low-threshold switches of 160 µm per PVT unit and 8 µm per acquisition unit, and resized the unit
  capacitors.
- **Tracking LSB collapsed at ss.** With the switch nodes biased at the centre tap (about 0.9 V) the
  gate drive at 1.71 V was only about 0.7 V, and the tracking LSB fell to 0.8 ppm. A low-threshold
  pair brings the tank common mode down to about 0.8 V, and the switch nodes are biased at half the
  centre tap through a kit resistor divider.
- **Slow settling of the off-switch nodes.** The first bias resistors (150 kΩ on nodes of up to
  2.7 pF, and 150 kΩ on the 3 pF padded tracking node) gave time constants of 300 to 400 ns. After
  the DCO started, the frequency drifted by about 45 ppm in 30 ns, which moves the loop's presets by
  about two tracking LSB and would equally disturb a wake from standby. Each bias resistor is now
  sized for a time constant of 5 ns or less against its node capacitance (2 to 16 kΩ in the PVT bank,
  9 to 150 kΩ in the acquisition bank, 1.5 kΩ on the padded node). The extra loss is about 2 %.
- **Overlap measured against the wrong step.** The first overlap figure divided by the local step
  between adjacent bands, which hides a misordered bit. The PVT step now comes from a straight-line
  fit of 1/f² against the code.
- **Diluted small bank bits (DR-21).** Every tracking bit had the same 0.35 × 35.9 µm bias
  resistor per side, and each acquisition bit one resistor sized for its own time constant. At
  3.2 GHz a 37 kΩ resistor is only about four times the impedance of a 1 µm unit node, so its loss
  and its own capacitance shunt the small bits, while a large bit spreads the same resistor over
  many units. In a 3.1 GHz AC study of the banks (kit models, five corners) bit 0 stepped 0.69 to
  0.84 of the mean tracking step and the 31→32 carry 1.9 to 2.3 of it, and the acquisition bank's
  15→16 step was 1.25 to 1.30 of its mean. Every bit of both banks is now 2^k copies of one unit:
  the MIM, the switch, the bias resistor and an estimated 0.2 fF (tracking) or 0.5 fF
  (acquisition) of wire on the unit node, so the weights stay binary whatever the resistor's model
  does. The tracking unit resistor is 45 µm (46 kΩ with its head in the kit model), near the length
  that gives the largest on-off step, because a shorter one loads the node and a longer one adds
  capacitance. Note that the model puts 0.66 fF at each end of a 0.35 × 35.9 µm resistor and
  5.3 kΩ in a 0.35 × 4.33 µm one (AC run at tt). The diluted unit steps less, so the tracking unit
  MIM grew from 1 to 1.225 µm and the acquisition unit from 2.25 to 2.4 µm, which keeps the mean
  tracking LSB and the acquisition span (2.0 to 2.2 PVT steps in the banks deck at tt, ss −40 °C
  and ff 125 °C) near their former values.
- **Small swing at the slow end (DR-22).** At ss and 125 °C with every bank on (codes 15/31/63)
  the core settled at 0.18 V per side with 6 mA (scratch transient from a 1 mV seed). The linear
  losses of the tank, banks and loads at 3.0 GHz add up to 157 Ω differential, which would carry
  0.30 V per side at that current, so the pair did not switch the whole tail. Twice the pair width
  alone gave 0.28 V, and 9 mA alone 0.35 V. The pair is now 90 µm and the tail 90 units (8.2 mA at
  ss and 125 °C), which gives 0.36 V. Neither was pushed further: the wider pair adds tank
  capacitance (the highest frequency at ss and 125 °C fell to 3.29 GHz), and the larger swing at
  ff couples onto the bank switch gates, whose code lines then reach 1.92 V at ff and −40 °C.
- **Slow start from dco_en.** With the larger tail the start from dco_en at ss and 125 °C took
  81 ns to 90 % of the settled swing, with or without a 50 µV seed. The 2.7 pF mirror gate slewed
  down from avdd on the bias current alone, so the tail reached its current about 60 ns after the
  enable. The enable switch now sits in the tail's drain and the mirror gate stays biased in
  standby, so the tail conducts at once. The same start now takes 21 ns. A start with no seed takes
  as long, because the divider's state loads the two tank nodes unequally and the enable itself
  kicks the tank.
- **Enable line lifted by the centre-tap ripple.** Driven straight from en, the 400 µm enable
  switch coupled the 0.12 V second-harmonic ripple of ct onto the en line, which the kit buffer
  could not hold, and the line reached 1.95 V at ff and −40 °C. A local driver now charges the
  switch gate, and a 2 pF MIM on that gate shunts the ripple. The largest device voltage at ff and
  −40 °C is back to 1.92 V, on a PVT switch gate.
- **A kicked tank passed a weak core.** The dco bench forced 0.9 ± 0.05 V on the tank and measured
  1.5 to 4 ns later, while a Q = 10 tank still rings, and the old core settled at only 0.154 V per
  side at ss and 125 °C. The bench now starts the DCO from dco_en with a 50 µV differential seed,
  requires the swing to grow by a factor of 100 and to hold within 1 % over each window, and only
  then takes a frequency. The redesigned core (the two notes above) starts the slowest codes
  (15, 31, 63) at ss and 125 °C in 19.5 ns, within the 60 ns row, but settles there at 0.337 V per
  side, below the 0.35 V row (`signoff sim signoff/kauri.toml dco --corner ss`, schematic).
- **The seed train pulls the frequency.** The old tail took about 40 ns to come up, so a single seed
  at the enable rang out first, and the seed became a train of 50 µV kicks, one a nanosecond. The
  enable switch in the tail's drain removed that delay. The train stays as the tank's noise, but
  while it runs it pulls the frequency (14 ppm at the codes 15/0/0, ss and 125 °C, in a scratch
  chain), so it stops 20 ns before each chain's first window.
- **Short windows read period jitter as drift.** At the fast codes (0, 0, x) and 125 °C the halves
  of a 3 ns window disagreed by up to 6.5 ppm (tt) and 4.1 ppm (ss), with a sign that changed from
  one code set to the next, while the slow band held within 1 ppm. In a diagnostic run at tt and
  125 °C the periods there scattered by about 3 ppm rms from cycle to cycle once the seed had
  stopped, and without the divider and the output buffer the same windows disagreed by at most
  2.7 ppm, so the loads add most of it. The window became one reference period (10 ns). With the
  new core's larger swing, the settled tracking sets of a bench run at ss and 125 °C held within
  1.1 ppm over 6 ns windows, and the window is now 6 ns.
- **Bank settling sets the bench's run time.** With the old core the bench held 250 ns after the
  start, 120 ns after a PVT change and 10 ns windows, and a run took 20 to 30 CPU minutes. For the
  new core we timed each change in scratch chains at ss and 125 °C (schematic, window halves against
  0.2 tracking LSB, about 5 ppm there). A tracking change settles within 6 ns and an acquisition
  change of 16 units within about 25 ns. A start with PVT units off is the slow case: the off units'
  switch nodes follow the PVT bank's mid node, so the frequency falls from about 1,500 ppm above
  its settled value and 5 ns halves still differed by 2.4 ppm 100 ns after dco_en. A PVT change
  settled no faster. The bench therefore never changes the PVT code within a chain. The slowest
  codes start with every PVT unit on and hold 50 ns, single code sets 8, 12 and 14 give the PVT bits
  with start holds of 67 to 97 ns that grow with the units off, the low-band walk holds 150 ns, and
  windows are 6 ns. The run at ss and 125 °C (with 28 ns where the low-band walk now holds 60 ns)
  took 18.2 CPU minutes and 10.3 minutes of wall time on a shared machine, with window halves
  within 3.4 ppm (0.13 LSB). The aim of 4 CPU minutes, and 10, is not met, because the starts with
  PVT units off take about half of the 1.05 µs simulated, at about one CPU second a nanosecond. A
  faster mid node in bank_pvt would remove most of it.
- **The seed check read the oscillation.** The bench read the seed as the median envelope 1 to 6 ns
  after dco_en, which with the old core's slow tail held only the seed. The new core at ff and
  −40 °C had grown to 0.89 V there, so the check failed a 50 µV seed. It now reads the first
  nanosecond after dco_en, which holds only the first kick.
- **Steps biased by the drift between code sets.** Each bit's step is taken against code 0, so an
  error in the code 0 window enters every bit, and the binary carries add it up. With the low-band
  walk right after its 150 ns start, code 0 read 3.6 ppm high at ss and 125 °C and bit 0 stepped
  44.4 ppm against a 40.7 ppm mean. Started one acquisition change (31 units) earlier with a 28 ns
  hold, code 0 read about 5 ppm low and a derived step reached 56.8 ppm, while its halves differed
  by only 3.4 ppm, within the gate. The walk now follows that change after 60 ns, which has not yet
  been run at ss and 125 °C.

- **Swing and LSB at ss with the new bias.** The merged design (pair 90 µm, tail 90 units, the
  bias with its current-sensing start-up) settled at 0.337 V per side at ss and 125 °C with every
  bank on, and its mean tracking LSB at the highest band read 40.5 ppm there (dco bench, signoff
  sim). The new bias sinks 86 µA at that point, so the tail carried 7.6 mA rather than the 8.2 mA of
  the core's own scratch runs. The tail is now 98 units and the tracking unit MIM 1.195 µm, which
  gave 0.368 V and 38.7 ppm at ss and 125 °C, 39.3 ppm at ss and −40 °C, and 18.1 ppm as the
  smallest mean at ff and 125 °C (dco bench, signoff sim at every point). The largest single step
  is then 41.6 and 42.0 ppm at ss, past the 40 ppm bound, and stands on the pending list.
- **Largest tracking step past 40 ppm at ss.** The binary bank keeps every step within about 1.08
  of the mean, so the mean at the highest band had to come down, while the smallest step at ff and
  125 °C (17.3 ppm) leaves room for about 13 % less. The third unit size, a 1.15 µm MIM, gave a
  largest step of 38.35 ppm at ss and 125 °C and 38.81 ppm at ss and −40 °C, and a smallest of
  15.53 ppm at ff and 125 °C, where the smallest mean LSB is 16.42 ppm (dco bench, signoff sim,
  schematic, the bench of commit 2a5627e).
- **A kick that never reached the tank.** Every deck that started the tank from its operating
  point put `.ic v(p)` and `.ic v(n)` apart by the kick, but the coil shorts p and n at DC, so the
  operating point held them equal and the tank grew from roundoff. At ff and −40 °C the dco bench's
  step-rule run then reached its swing only about 5.5 ns in and failed its settled check. The
  kick is now a charge pulse across the tank 0.2 ns after the start, in the dco bench and in the
  block fits, and the step-rule runs take their window over 8 to 12 ns.
- **Short law windows at ff.** The law's 3 ns windows at 2.6 ps differed by up to 0.32 tracking
  LSB between their halves at ff and −40 °C after a tracking change, against 0.9 ppm at code 0
  (model bench, signoff sim at ff). That is the loads' period scatter that the dco bench met too.
  The windows are now 6 ns and every hold 3 ns longer, and the same fit at ff held its halves
  within 0.14 LSB (scratch run of the fit alone).
- **No room for the drawn wiring at the top of the range (DR-31).** The binary banks left fmax at
  3.294 GHz at ss and 125 °C, 1.0 % over 3.26 GHz, and fmin at 3.000 GHz at ff and 125 °C, 4.5 % under
  3.14 GHz. We estimated the wiring that the draw will add from its floorplan (`kauri/floorplan.py`,
  the kit's Magic extraction rules): 43 fF on each tank node against the 8 fF in the schematic, and
  3 fF from p to n inside the pair, so 21 fF across the tank. That lowers the frequency by 0.37 % at
  3.0 GHz and 0.53 % at 3.6 GHz. The fixed MIM went from 22.75 to 21.5 µm, which centres both ends:
  fmax is 3.372 GHz at ss and 125 °C and fmin 3.062 GHz at ff and 125 °C, 2.97 % and 2.85 % inside
  the range once the estimated shift is taken off (dco bench, `signoff sim` at ss and ff, schematic,
  the tank of commit fb4ba61). The margins are printed by the dco bench at every point. The largest device
  voltage stayed at 1.925 V (ff, −40 °C).
- **Tracking step spread with the MIM corner (DR-30).** The step at ss was about 1.8 times that at
  ff for the same band, because the 1.15 µm unit MIM grows with its edge term (+28 % at cap high,
  −24 % at cap low) while the square 31.5 µm pad and the series MIM move by only ±12 %. The pad is
  now 593 copies of the unit's own cell, so at cap high the series node grows as much as the unit
  and the coupling falls. In an AC study of the tank at six points (small-signal resonance, kit
  models) the largest over the smallest single step fell from 2.46 to 1.72, and the dco bench's
  steps moved from 15.35 to 38.81 ppm to 18.8 to 34.4 ppm (same runs as above, each bit alone and
  three carries). The mean of the step stayed where it was, so the unit and the series MIM were
  not changed when the range moved up.

- **Tracking steps measured in repeated pairs (DR-30, R4-3).** The bench placed every tracking
  step by superposing bits measured alone from code 0 and measured only the carries at 15, 31 and
  47, so a carry with the upper bits set was never seen, and a window error of about 1 ppm entered
  each step. We first looked at the frequency through long visits alternating k and k+1 (scratch
  transients of the dco bench's circuit at ff and 125 °C under sign-off's ngspice setup, 20 to 30 ns
  a visit, schematic). The first cycle after a tracking change reads 23 to 68 ppm off, because the
  change and its breakpoint fall inside it, and the next cycles lie within about 1 ppm (highest
  band) to 4 ppm (lowest band, the loads' period scatter) of the settled value, for one unit and for
  the 63 units of 31→32 alike. At the highest band the frequency also wanders by about ±1.5 ppm over
  50 to 100 ns, smoothly through the code changes, so it is not a settling tail. At the lowest band
  the 47↔48 change (31 units) was followed by a bump of about 2 ppm 8 to 14 ns later, every time.

  The bench now walks each step as six windows alternating k+1 and k, each window against the mean
  of its neighbours, with holds of 1.75 to 3 ns by the units switched. The wander sets the floor:
  records of 36 to 60 ns a step, synthesised from the long visits, left 0.23 to 0.44 ppm rms on a
  step at the highest band and 0.42 to 0.88 ppm at the lowest. A first walk with 6 ns windows and
  holds of 2.5 to 5 ns at both bands took 7.8 CPU minutes and failed the halves gate at the lowest
  band on two windows (0.203 and 0.208 LSB, about 3.4 ppm). Over 6 ns the lowest band's halves
  reached 3.6 ppm in the scratch records and over 8 ns 2.9 ppm, against a gate of 3.3 ppm there, so
  those windows are now 8 ns, and the highest band's are 4 ns, whose halves held within 2.5 ppm.

  Two runs of the bench as committed (`signoff sim signoff/kauri.toml dco --corner ff --at
  temp=125` and `--corner ss --at temp=-40`, schematic) gave these steps, each with its error
  (standard error from the scatter of the repeated pairs):

  | Step | ff 125 °C, highest band | ff 125 °C, lowest band | ss −40 °C, highest band | ss −40 °C, lowest band |
  |---|---|---|---|---|
  | 0→1 | 17.01 ± 0.09 | 25.46 ± 0.12 | 24.45 ± 0.01 | 38.18 ± 0.04 |
  | 1→2 | 16.95 ± 0.08 | 25.34 ± 0.13 | 24.41 ± 0.01 | 38.14 ± 0.01 |
  | 3→4 | 16.88 ± 0.09 | 25.35 ± 0.26 | 24.37 ± 0.02 | 38.07 ± 0.02 |
  | 7→8 | 16.78 ± 0.17 | 25.38 ± 0.21 | 24.23 ± 0.04 | 37.82 ± 0.03 |
  | 15→16 | 16.53 ± 0.21 | 24.42 ± 0.25 | 23.82 ± 0.10 | 37.25 ± 0.05 |
  | 31→32 | 16.51 ± 0.14 | 24.63 ± 0.10 | 23.03 ± 0.11 | 36.20 ± 0.03 |
  | 47→48 | 16.11 ± 0.07 | 24.30 ± 0.26 | 22.62 ± 0.05 | 35.32 ± 0.02 |
  | 55→56 | 16.07 ± 0.16 | 23.56 ± 0.33 | 22.45 ± 0.04 | 34.94 ± 0.03 |
  | 59→60 | 15.97 ± 0.08 | 23.80 ± 0.31 | 22.33 ± 0.02 | 34.70 ± 0.02 |
  | 61→62 | 15.99 ± 0.16 | 23.92 ± 0.18 | 22.25 ± 0.01 | 34.55 ± 0.04 |
  | 62→63 | 16.03 ± 0.09 | 23.64 ± 0.23 | 22.21 ± 0.02 | 34.54 ± 0.03 |

  All figures are in ppm. At ss and −40 °C every step is resolved well within 0.2 ppm and the
  steps fall smoothly with the code, by 9.2 % at the highest band and 9.5 % at the lowest, which is
  the coupling's compression. At ff and 125 °C the steps are resolved to 0.2 ppm at the highest band
  except 15→16 (0.21 ppm), and to 0.33 ppm at the lowest band, where the margin is wide. The
  smallest step there is 15.97 ppm (59→60) and the largest step at ss −40 °C is 38.18 ppm (0→1),
  margins of 6.5 % and 4.5 %. The superposed bench had read 15.35 ppm (47→48) and 38.81 ppm at
  those points, and the first walk read 47→48 at ff as 15.74 ± 0.69 ppm. The carries with the upper
  bits set (55→56, 59→60, 61→62) step like their neighbours, and none reads under the row. The
  wander at ff is not explained yet.

  The walk costs CPU: the bench took 7.19 and 7.26 CPU minutes in these two runs (4.0 minutes of
  wall time each, alone on the machine), against 4.54 for the superposed bench at ff and 125 °C
  (`signoff sim` on commit 49bfadd), although the step-rule runs (0.32 CPU minutes there) have
  moved to `make dco-law`. That run's step-rule runs read trap_law_err_ppm = 32.4 at ff and 125 °C
  (3.18637, 3.18943 and 3.19020 GHz at 50, 100 and 200 steps a cycle, PVT code 11). The bench with
  `DCO_LAW=1` at tt and −40 °C (`signoff sim`, schematic) read trap_law_err_ppm = 4.67 (3.19655,
  3.19971 and 3.20051 GHz, PVT code 6) and took 8.0 CPU minutes, the step-rule runs 0.33 of them.
  Its steps lay within 19.26 to 20.93 ppm at the highest band and 29.35 to 32.16 ppm at the lowest,
  with errors of 0.25 ppm at most, and every dco row was met there. Two windows a
  code instead of three would bring the bench to about 5.8 CPU minutes and raise the error of a
  step by about a quarter.
- **What limits the walked steps (DR-30, R4-3).** The CI run of commit a992561 read the walked
  steps to 0.10 to 0.34 ppm, and to 0.59 ppm at ff and −40 °C on the lowest band (0/0/62→63, the
  first record after the acquisition change), and the bench took about 7.5 CPU minutes a run. We
  kept the raw records of the bench of commit 1432107 at ff −40 °C and ff 125 °C (`signoff sim`,
  schematic) and of the scratch and trial walks below, and looked at each window's edges.

  - The edges lie on each window's line within 0.11 to 0.54 fs rms, and within 1.7 fs at the
    lowest band at 125 °C. As white jitter that would leave 0.03 to 0.14 ppm on a window, while the
    windows of a record scatter by 0.2 to 0.35 ppm about their neighbours. Opening the windows 1 ns
    after the change instead of 1.75 to 3 ns left the errors as they were, and opening them up to
    5 ns later or closing them 2 ns early moved the mean error by −5 to +22 %. The window error is a
    wander of the frequency at the windows' own scale, so more windows help and longer ones don't.
    At the lowest band and −40 °C the windows' frequency followed ib_dco (correlation 0.68 over the
    walk).
  - The 5 ps step beats with the period. An edge's residual follows its place within its time
    step, and three harmonics of that place take the 1.7 fs at the lowest band and 125 °C down to
    0.17 fs. A crossing placed through six or eight samples instead of four removed a tenth of it,
    so it lies in the simulated wave, not in the interpolation. Over 8 ns windows it averages out,
    but over 4 ns windows it read 3→4 at ff and 125 °C 0.45 ppm low (31.86 against 32.31 ppm).
    When the period is close to a simple fraction of the step (53⅓ steps at the lowest band,
    ff −40 °C), the beat hardly moves within a window and can't be told from its period.
  - After a tracking change, one to three bits settle within 0.5 ns. With 31 units switched (47→48,
    ff −40 °C) the step read 2 ppm low 1 to 1.5 ns after the change, with 63 units (31→32, ss
    125 °C) 1.4 ppm high, and both were within 0.3 ppm after 2 ns. The first window of a record
    read 0.5 to 1.7 ppm high in five of the eleven records at the highest band at −40 °C.
  - The acquisition change into the fast walk settles over about 20 ns and overshoots by 5 ppm near
    26 ns at 125 °C, so its 60 ns hold stays.
  - The phase step across a tracking change scatters by 5 to 20 fs from one change to the next,
    and by up to 120 fs for 31 and 63 units, where 10 fs is 2.5 ppm over a 4 ns window, so a fit
    that carries the phase through the changes was not tried.
  - A scratch deck run outside sign-off, without its `.spiceinit` (`ngbehavior=hsa`), read every
    frequency 745 ppm low. Scratch runs take `SPICE_USERINIT_DIR` from the sign-off run.

  | Attempt | Points | Worst error, highest / lowest band (ppm) | Walking chains (ns) |
  |---|---|---|---|
  | 1. Bench of commit 1432107: 6 windows of 4 and 8 ns, holds 1.75 to 3 ns | ff −40, ff 125 | 0.29 / 0.59, 0.34 / 0.24 | 1,505 |
  | 2. Cubic drift over the record in place of neighbour differences (records of 1) | ff −40, ff 125 | 0.36 / 0.98, 0.57 / 0.36 | 1,505 |
  | 3. Scratch walk at the highest band: 8 windows of 2 ns, 0.5 ns holds | ff −40 | 0.98 (31→32), 0.10 to 0.20 for one to three bits | 276 (one chain) |
  | 4. 8 windows of 2.8 ns (highest band), 10 of 4 ns (lowest), holds 1.0 ns and 0.25 ns a bit | ff −40, ff 125 | 0.24 / 0.21, 0.18 / 0.20 | 1,460 |
  | 5. Records of 4 with the grid fit | ff −40, ff 125, ss −40, ss 125 | 0.27 / 0.20, 0.17 / 0.09, 0.10 / 0.04, 0.18 / 0.15 | 1,460 |
  | 6. Records of 4 and 5, their first pair dropped | ff −40 | 0.33 / 0.25 | 1,460 |
  | 7. 10 windows of 3.2 ns, 8 of 4 ns, holds 0.5 ns and 0.35 ns a bit, grid fit | all six | table below | 1,440 |

  Attempt 2 had one or two degrees of freedom a record and read no better than the neighbour
  differences, which also follow a wander that bends within the record. Attempt 3 showed that the
  count of windows, not their length, sets the error, and that the big carries need their holds.
  Attempt 4 failed at ss, because 2.8 ns held only 7 edges at 2.70 GHz, and the ss figures of
  attempt 5 read its records with 7 edges a window. Attempt 4 ran beside other decks on the
  machine, which slowed the same PVT decks by a quarter, so its CPU minutes (8.4 and 8.0 at ff) are
  not compared. Dropping a lead pair (6) cost more in windows than it took off the entry tail.

  The bench now walks attempt 7. Each record's windows are fitted together, with a line for each
  window and the beat shared by all of them (`grid_window_frequencies`), and its step comes from
  the neighbour differences as before. The halves gate still reads each window alone, which is why
  the lowest band keeps 4 ns. Runs of commits 4560865 to 6700755, whose bench differs only in
  comments and its nice level (`signoff sim` at each point, two at a time on two cores each,
  schematic):

  | Point | Worst error (ppm) | Smallest / largest step (ppm) | Step margins, low / high (%) | Largest scatter (ppm) | Largest halves drift (LSB) | CPU / wall minutes |
  |---|---|---|---|---|---|---|
  | ff −40 °C | 0.196 (0/0/15→16) | 20.66 / 33.88 | 37.8 / 15.3 | 0.32 | 0.067 | 7.48 / 4.14 |
  | ff 125 °C | 0.165 (15/31/55→56) | 19.84 / 32.44 | 32.3 / 18.9 | 0.30 | 0.116 | 6.99 / 3.84 |
  | tt −40 °C | 0.133 (0/0/62→63) | 20.12 / 33.92 | 34.2 / 15.2 | 0.22 | 0.065 | 7.84 / 4.39 |
  | tt 125 °C | 0.117 (15/31/47→48) | 19.73 / 32.94 | 31.5 / 17.7 | 0.21 | 0.111 | 7.15 / 3.94 |
  | ss −40 °C | 0.047 (15/31/15→16) | 19.44 / 33.75 | 29.6 / 15.6 | 0.09 | 0.077 | 7.97 / 4.33 |
  | ss 125 °C | 0.184 (0/0/7→8) | 19.39 / 33.05 | 29.2 / 17.4 | 0.29 | 0.134 | 7.40 / 4.45 |

  Every step is resolved to 0.2 ppm at every point, and every dco row is met. At ff and −40 °C
  the lowest band sits at the limit, because its windows wander most and the printed error, read
  from six differences a record, is itself uncertain by about a quarter. The first record of the
  fast walk now reads 0.19 ppm there, where the bench of commit 1432107 read 0.59.
  The CI run of commit 0f09f53 (`.ci/run` on a clean clone) gave the same steps and errors at all
  six points, and took 8.3 to 9.7 CPU minutes a run beside the rest of the spec check.

  The bench costs about what it did. Its chains simulate 1,704 ns against 1,769 before, at 0.22 to
  0.23 CPU seconds a nanosecond, and the more frequent changes take back part of that. Run beside
  the bench of commit 1432107 at ff 125 °C, two cores each, it took 6.84 CPU minutes against 7.01
  (and read its steps to 0.165 ppm against 0.344). The six runs above shared the machine with other
  decks, which changed the same PVT deck's time by up to a quarter between runs.

  The aim of 5 CPU minutes is not reached. The starts, the acquisition holds, the PVT sets and the
  pair take about 3 CPU minutes before any step is walked, and their holds are not long: at ss and
  125 °C the PVT set 8 still drifted by 1.4 ppm over the last 4 ns before its window and the fast
  chain's start by about 1 ppm, while set 14 had settled some 15 ns before its window (records of
  attempt 4). The 2 minutes left would give each step about 24 ns of walk, against 45 to 48 ns now,
  and at ff and −40 °C the windows' wander needs the records as they are to reach 0.2 ppm.

- **Range margins printed after the wiring estimate (DR-31).** The bench prints the fall of fmax and
  fmin that the drawn wiring is estimated to add (`kauri/floorplan.py`) and the margins to 3.26 and
  3.14 GHz after it, as own rows of at least 2 %. The shift is 0.54 % at fmax and 0.37 % at fmin at
  ff and 125 °C, where the margins are 11.1 % and 4.8 %, and 0.44 % and 0.29 % at ss and −40 °C,
  where the top's margin is 0.97 % (fmax 3.306 GHz). With this tank the top row is not met, and the
  range is being centred higher.

## Bias and CML blocks

- **Bias stuck at −40 °C.** A strong start-up transistor shorted the two reference diodes, and the
  bias sat at 1 to 5 µA. The start-up device is now weak and long.
- **Beta multiplier spread.** The first beta multiplier gave 60 to 187 µA over corners and
  temperature. It was replaced by a threshold-referenced source (Vgs over a kit resistor) with a
  start-up circuit, which gives 83 to 128 µA.
- **Bias ringing and a second state.** The Vgs/R reference rang after start-up, so a MIM capacitor
  now damps its high-impedance node. Kicking start-up current into the resistor node made a second
  stable state, so the kick now goes into the follower's gate. The operating point could still land
  on a nearly unbiased solution at ss and 125 °C, so the benches gave the solver a nodeset on ib_dco.
- **Dead bias at the operating point.** With the nodesets removed, the outbuf unit deck at tt found
  an operating point with ref_g at 63 kV and no bias current, and the div2_cml unit deck at tt had
  no bias current either. The kit's xhigh_po model has a voltage coefficient that takes its
  resistance through zero at tens of volts, so Newton can settle there, and no clamp removes that
  solution itself. A small p+ diode from ref_g to avdd steered every deck we ran to the running bias
  (an off PMOS's drain junction in its place left the outbuf deck at tt with ref_g at 58 V). The
  loop decks, the block fits and the unit benches now set no nodeset on the bias or on ib_dco, and
  the bias bench checks that a deck with steady supplies finds the running bias. The start-up also
  sensed ref_d, a node voltage that does not show whether the core carries current. It now senses a
  copy of the sink diode's current against the start-up's 0.8 to 1.6 µA pull-up, so the kick stays
  on until the core carries 7 to 13 % of its running current, above which the core's own loop takes
  it up. The bias bench forces ref_d over the whole supply and finds exactly one DC state within the
  supply (the running one, stable) at every corner, both temperatures and the four crossings.
- **div2_cml did not divide.** The latch gain was below one. The pairs were widened and the loads
  raised to 750 Ω. At ff and 125 °C with a 0.35 V input it took 8 ns to lock, until a larger input
  capacitor passed 0.7 of the swing to the clock gates.
- **Output buffer failures at ss.** A shared 4 µm enable transistor starved the self-biased
  converters, and the duty cycle skewed because the next inverter's trip point differed from the
  converter's. The enable device is now 20 µm and a matching copy inverter sets the trip point. The
  same two fixes went into cml2cmos.
- **A model parameter check at ff.** An nfet of 7 µm with nf = 2 gives a negative Pclm at ff; it is
  now one finger.

## Divider and detector

- **Detector decided late.** Comparing div against a fixed mid-rail reference left one side with
  little drive, so the decision came about 80 ps late. div is now compared against its own
  complement, made through a pass gate with a matched delay.
- **Latch output stuck.** When div changed after the latch had decided, the input device turned off
  and the low output stuck at 0.7 V. An always-on bridge between the inner nodes discharges it.
- **Latch delay and history.** The latch decides about 45 ps after its clock crosses mid-rail, so
  two inverters ahead of the div buffer add a matching delay. The offset depended on the previous
  decision by 3 ps until weak presets were added on the tail and inner nodes.
- **Mismatch.** Small first-stage inverters set the timing of the input edges and gave about 4 ps
  (1σ). The front end is four times larger, which gives about 1.7 ps.
- **TSPC release hazard.** A TSPC stage misses a clock edge if rst_n rises less than about 150 ps
  before it, so div_sync releases just after an edge.
- **Retiming flop too strong for the detector.** The first tspc_dff drove div through a 4 um
  pull-up, so div reached the detector with a much faster edge than the reference gets from its
  kit inv_2. The detector's flip then sat at +18 ps at ss in the bbpd bench driven by the divider's
  own stages. The flop's output inverter is now 1.75/0.9 um, which keeps the flip within +1.8 to
  +2.5 ps of the bench's zero at tt, ss and ff (bbpd bench runs while sizing).
  A whole-loop run at tt with the 4 um flop had locked, with its threshold at 3.29 ps.
- **Ports beside the plan.** The plan gives tspc_dff the ports clk d q vdd vss. The flop
  here also takes rst_n, because the clock stays static while the chain is held in reset, and its
  precharged node and output would float; rst_n low clears that node and holds div low. The plan's
  div_sync also takes preset[3:0]; here each tspc_div2 stage takes its own preset bit, and div_sync
  only retimes the release.
- **Preset after the retiming.** The retiming adds about two 1.6 GHz periods (1.2 ns) to the
  divider's release delay (2.96 ns at tt in the model bench's fit, 3.14 to 3.25 ns at ss and 2.97 ns
  at ff in the div32 bench). With div_preset 13 the first divided edge then came about 1.2 ns after
  the reference edge it pairs with, and the model's relock at tt took 1.83 us against 0.81 us with
  11. The datasheet's setting is now 11, which puts the first edge between -0.2 and +0.5 ns of that
  reference edge at tt (model).
- **Release counted from the controller's output.** div_sync retimed div_rst_n only into the
  1.6 GHz domain, so the first divided edge after a release followed div_rst_n's arrival one for
  one. The routed controller delivers div_rst_n 2.83 to 3.20 ns after the reference edge at the
  slow Liberty corner and 0.99 to 1.11 ns at the fast one (flow script, development run on 4 cores
  at commit 011a0a1), and its SDC allowed 5 ns, while the model and the loop bench took it at the
  edge. The model bench now repeats its cold locks and relocks with every controller output at the
  latest arrival that the SDC allows (rows `relock_late_outputs` and `cold_lock_late_outputs`). At
  5 ns the model relocked in 3.9 us at ss (model bench development runs of 97e5ba0, before the fix), and at ff one of four cold starts did not lock within
  30 us and no wake relocked within 4 us. Offline runs on the same plants gave 1.30, 1.75 and
  2.29 us at ss for 1, 2 and 3.2 ns, and 3.28 us at ff for 3.2 ns, so the routed controller
  itself would already miss 2 us. A tighter bound on div_rst_n could not serve, because the clock
  tree and the flop alone take about 2.8 ns at the slow corner and the arrival spreads by 2 ns over
  the corners, more than one div_preset setting can centre. A kit dfrtp_1 in the analog top now
  takes div_rst_n on the next rising edge of clk_ref, with D and RESET_B both on div_rst_n, and the
  sequencer raises div_rst_n one edge ahead, so the divider starts at the same edge as before and
  its first edge no longer moves with the controller's delay. The logic bench's records, taken
  again, differ from the old ones only in div_rst_n, one cycle earlier. The flop and the clk_ref
  buffer move the release 0.24 to 0.53 ns later than the model took it before, so div_preset is
  now 10 (first edge between −0.64
  and +0.32 ns of its reference edge, model bench fits of CI 681bb3e; 11 gave up to +0.95 ns
  at ss). The loop bench releases every run's divider with one reference pulse at 3 ns.
- **Fit key without the flop.** The first model bench runs with the flop stopped at once, because
  the divider fit's stored-fit key did not list the kit flop that its release deck now reaches. The
  key lists it now, so a change to the flop fits the divider again.
- **Late codes lengthen the pull-in.** With the release retimed, `relock_late_outputs` still
  misses at ss. The pull-in reverses the acquisition offset for one cycle after the sign change
  to take back one cycle of overshoot, but a code that acts D late overshoots by a further D/T of
  a step (about 21 ps a cycle at ss). When the residual needs more than 16 equal decisions at
  kp_wake, the halving schedule takes it for a frequency error, I moves by up to 0.7 LSB and
  settles for about 150 cycles, and the lock qualification waits for it. Offline model runs on
  the ss plant that the model bench fitted in a development run of 0a56e6d (equal to CI 681bb3e's
  fit), 20 restart phases each:

  | Attempt | Code delay | Worst relock at ss | Wakes over 2 us |
  |---|---|---|---|
  | Release flop, div_preset 11, four phases | 5 ns | 2.76 us | 1 of 4 |
  | div_preset 10 | 0 ns | 0.80 us | 0 of 20 |
  | div_preset 10 | 3 ns | 1.92 us | 0 of 20 |
  | div_preset 10, a bound that the routed codes meet (3.4 to 4.1 ns at slow) | 4.2 ns | 1.42 us | 0 of 20 |
  | div_preset 10 | 5 ns | 2.22 us | 3 of 20 |

  The slow wakes depend on where the crossing falls in the cycle rather than on the delay alone,
  so no bound on the codes holds the row with margin. The repair belongs in the pull-in's
  take-back and is not made here. tt and ff stayed within 1.61 us at 5 ns over 20 phases, and
  every cold start locked, within 12.9 us. The row stays on the pending list.

## Whole loop

- **Co-simulated outputs at the operating point.** d_cosim's outputs read 0 at the operating point,
  before the logic first runs, so the bias and DCO started from off and would take microseconds.
  The loop bench holds the bits that leave reset high for the first half nanosecond.
- **Tank blown up by its start kick.** An .ic difference of 0.6 V across the tank drove 0.33 A of
  DC current through the coil's few ohms at the operating point. Released, it swung the tank by
  volts and the oscillation died. The bench now starts from the tank's own operating point with
  10 mV on each side.
- **Simulation time.** The kit's xhigh_po resistor is a behavioural, voltage-dependent model and
  cost about 40 % of the whole-loop run time with 55 of them. Every bias-only resistor is now a
  high_po resistor, whose model is linear. The divider chain held about 200 of the loop's 500
  MOSFETs, and each costs about the same per iteration whether it switches or not.
- **d_cosim limits.** d_cosim gives the first listed node to the leftmost bit of a port, so the
  wrapper's vectors are declared ascending. An adc_bridge with distinct thresholds emits X between
  them, and 0 to X to 1 is two rising edges in Verilog, so both thresholds are vdd/2. Its output
  delay defaults to 1 ns and is set to 1 ps. Only one d_cosim instance runs in a deck.

## Whole-loop repairs

The first 40-cycle run at typical (loop bench, schematic, 1.3 ps step) did not lock. These are the
causes found since, with their fixes.

- **DCO frequency crept for hundreds of nanoseconds after each start.** Every bank biases its
  off switch nodes from a midpoint that halves the centre tap. With 44 kΩ pairs, the PVT bank's
  midpoint carried about 9 pF of unit nodes through their small resistors and settled with a time
  constant of a few hundred nanoseconds after the start transient pulled it down. At typical the
  DCO still rose by 3 ppm (0.1 tracking LSB) a reference cycle 100 ns after the start, and by 1.5
  ppm a cycle at 230 ns, far faster than the integrator can follow (2^−8 LSB a cycle). This also
  set the preset about 5 LSB off in the first run. The pairs are now 2.2 kΩ in the PVT bank and
  4.4 kΩ in the acquisition and tracking banks, which costs 0.3 mA of the 6.5 mA tail. In the same
  open-loop whole-loop run the drift fell to under 0.2 ppm a cycle after 85 ns. The DCO rows were
  measured again at every corner and temperature and still hold (dco bench, schematic).
- **Divider edge alternated by about 1.4 ps.** The div_tog stage is clocked by div and loads it
  by its own state, so every other divided edge came late. A kit buffer now drives the toggle
  stage. In a divider run at typical the difference of successive periods fell from ±2.8 ps to
  under 0.01 ps. The loop bench's threshold walk first failed on this, because the phase error no
  longer moved one way.
- **Operating point at ff.** The whole-loop deck did not converge at ff: gmin and source stepping
  failed and the transient operating point ran until the bench's time-out. The divider and the
  detector each converged alone. At the operating point the divider's clock sits at mid-rail, where
  the cml2cmos keeper pair is balanced and every TSPC stage is half on. A nodeset on the keeper
  helped until the toggle buffer went in, and then failed again. The loop decks now hold div_rst_n
  low at the operating point and release it at 2 ns, which puts the chain in a known state, and
  the ff deck converged in every later run. A deck that reaches no reference cycle within 120 s
  fails with that reason.
- **Threshold walk too narrow.** The first walks covered ±7 ps about zero at 1 ps a cycle and saw
  no flip at tt or ss, because the detector's threshold in the loop lies at +8 ps (tt) and +12.6
  ps (ss). The walks now cover ±16 ps at 2 ps a cycle, and the two walks' mean gives the threshold.
- **Run time and the loops' step.** The loops run at a 5 ps maximum step, against 1.3 ps before.
  On this machine the whole loop took about 2.3 s of CPU a simulated nanosecond at 5 ps and 3.8 s
  at 2.6 ps, with two runs side by side. The comparison with 1.3 ps is the make target
  `loop-step`: the loop bench's preset runs at typical at each step, with the threshold walks at
  0.25 ps a cycle about 8.8 ps. Its one run so far (schematic, frozen whole-loop deck at tt) gave:

  | Figure | 1.3 ps | 2.6 ps | 5 ps | Bound against 1.3 ps |
  |---|---|---|---|---|
  | Tracking LSB, codes 12 apart, 40 to 70 ns | 25.71 ppm (codes 20 to 32) | 25.54 ppm (14 to 26) | 24.60 ppm (16 to 28) | 5 % |
  | Detector threshold, walking down | 8.12 ps | 8.18 ps | 8.19 ps | 0.2 ps |
  | Last DCO crossing to divided edge | 287.72 ps | 287.77 ps | 288.01 ps | 0.2 ps |

  The 5 ps step holds the LSB (−4.3 %) and the threshold (+0.07 ps), and misses the divider bound
  by 0.09 ps (+0.29 ps). Each step ran at its own codes (47, 41 and 45), whose DCO periods differ
  by about 0.05 ps, so part of that difference is the comparison's own. The 1.3 ps walk up did not
  cross the threshold, because its code pair missed the target and the study was stopped before
  its second round. The 2.6 ps step meets all three bounds but takes 1.65 times as long, which
  would put the 40-cycle run near 55 minutes and CI over its 60. The loops stay at 5 ps, and the
  miss stands in `signoff/pending` (loop_step).
- **Kp halving undone by its own doubling.** In the first 40-cycle run with these repairs the
  logic stayed in the halving state for the whole run, with the tracking code swinging between 42
  and 50. Each decision acts one reference cycle late, so the phase overshoots the threshold by
  one step of about 1 ps at Kp = 4 LSB. After the halving to 2 LSB the phase needs four or more
  cycles to come back, and the fourth equal decision doubled Kp again. Kp now doubles after eight
  equal decisions, as the second review of the plan had set, which still clears a held frequency
  error of a few LSB on a wake (smoke test).
- **Halving schedule too long for 40 cycles.** With the doubling mended, the same run reached its
  normal gains only at cycle 26, so two of the 16 judged cycles were still halving: the pull-in
  from 5 ps beyond the threshold took 7 cycles, and the stages at 2, 1 and 1/2 LSB about 5, 6 and
  7, because each starts with the overshoot that the one-cycle latency left. The 1/2 LSB stage
  gains nothing against the normal 3/8 LSB, so a half within 1.5 times the normal gain now goes
  straight to it. Normal gains then came at cycle 20, and the loop locked (CI run, loop bench).
- **Bench faults met on the way.** Icarus buffered the logic's trace file, so the start watchdog
  saw no reference cycle and stopped healthy runs after 120 s; the trace is now flushed every
  cycle. The spur window was taken between two measured reference edges, so it held 10.0000x
  periods and the whole-period check refused it at ff; the window now spans exactly its number of
  reference periods, ending on the last edge.
- **Preset and start.** The loop bench measures the two neighbouring tracking codes on the
  whole-loop deck itself at its own step, over 60 to 110 ns, and interpolates the fractional preset
  between them. The closed run is the frozen run at the lower code until the logic leaves reset, so
  its start is aligned on that run's divider edges. The detector's threshold comes from the same
  two runs, whose reference periods are 2 ps longer and shorter so that the phase error walks
  through the threshold one way and back.

## Logic

- **Assertions after sleep.** lock stayed high one cycle into sleep and fired the lock-state
  assertions, so lock is now gated with the tracking state.
- **False slips.** A slip was flagged every time the divider was reset, so slip detection is masked
  while div_rst_n is low.
- **Pull-in overshoot.** The 15 to 30 ps overshoot of the pull-in was integrated into I and slowed
  relock, so the offset is reversed for one cycle at the sign change before the code returns to base.
- **First decision taken as a sign change.** After a reset into the halving state the first decision
  was compared with the sampler's reset value and halved Kp at once. The first cycle is now an entry
  cycle.
- **Long runs after the halving.** In a cycle-level check against the RTL, a 10 ps start pushed I
  by about 0.5 LSB through the scaled Ki before the first sign change, and the decisions then ran
  for 9 to 15 cycles at Kp = 3/8. I now holds through the first pull-in until a sign change or 16
  equal decisions at Kp_wake, and Kp doubles after 4 equal decisions in the halving state (now 8,
  see the whole-loop repairs).
- **Stale pull-in and recalibration state (DR-16, DR-17).** A sleep in the last cycle of a pull-in
  left pull_back set, and auto-recalibration kept `cold` and the step-over count. pull_back is now
  cleared on entry to and every exit from a pull-in, and every entry to the acquisition gear starts
  as a fresh one.
- **One-sided tracking pass (DR-18).** With a 16-cycle window the pass loaded a mean of 63 into I
  and the loop never locked. Such a pass now reruns the acquisition gear, and a second in a row sets
  cal_fail.
- **Register extremes and standby (DR-19).** The Kp doubling wrapped at 7 bits, k_wake = 0 waited
  255 cycles, FAIL and OPEN ignored sleep, and rst_n was released with no synchroniser. The
  doubling saturates, k_wake = 0 acts as 1, every state honours sleep, and rst_n is released
  through two flops, so the logic acts from the second reference edge after the release.
- **Long runs without the sigma-delta.** With sd_en = 0, rounding y to nearest left a dead zone
  whenever I sat near a whole code, and Kp under half an LSB then made runs of more than 32 equal
  decisions after lock, which set lost. y is now rounded toward the correction.
- **Small Ki in the halving schedule.** At Ki = 2^-12 the schedule could not take up the tracking
  pass's error of up to half an LSB before the normal gains. The schedule now integrates with Ki of
  at least 2^-8.

## Logic timing

The detector's decision and the divider's toggle are sampled on the falling edge of clk_ref, and
the codes change on the next rising edge. Every register that these samples steer now has its next
value prepared from registers for each value of the samples, and the samples only drive
`kauri_pick` selects in front of the registers. The next-state logic of the sequencer, the gear,
the filter and the lock detector is the same code as before, evaluated once for each sample value.

- **Arithmetic after the sample (DR-36).** The integrator's add and saturation, the proportional
  sum, the clip and the sigma-delta sat between the falling-edge flop and the registers, with half
  a cycle for all of it. They now run from registers for both decisions.
- **Multiplier in the Ki scale.** The step that the halving scales was kp_now times the
  reciprocal of kp, through a multiplier that alone took longer than a cycle at the slow corner.
  kp_cur times the reciprocal of every kp is now held, and moves with kp_cur by a shift, or at a
  halving by one subtraction and a shift (kp_cur / 2 drops its low bit, so the product loses the
  reciprocal times that bit first). The scaled step is held for the kp of the next cycle, so a
  write to kp while the schedule halves only selects and the next-state function stays exactly the
  same. An assertion checks the held products and the scaled step in every simulation.
- **Selects merged back.** In a trial synthesis of the first restructure, ABC folded the two
  prepared outcomes back into one cone with the sample six gates from the register. The selects are therefore
  a module of their own (`kauri_pick`, kept by its keep_hierarchy attribute under slang's
  --keep-hierarchy as the flow reads it).
- **Resource sharing.** With Yosys's resource sharing on, the gear's worst path ran from skip_log
  through the stage comparisons into the mean and the code: −7.64 ns at u_gear.code at global
  route. Sharing merges operators of exclusive branches behind multiplexers that the branch
  conditions select, which would put those comparisons in front of the arithmetic. With sharing
  off in the flow (`SYNTH_ARGS = -noabc -noshare`) the same stage gave −1.51 ns there. The gear's
  stage ends are also tables of the 3-bit fields now.
- **Long full-cycle paths.** After the clock tree the remaining misses ran from the gain and gear
  registers. The gear now holds sum plus low, sum plus high and their coarse means plus the
  rounding half, the filter adds the residue beside the proportional sum, the products of the
  4-bit gain fields are tables, kp_top's product is taken as the larger of two products, and the
  scaled step's candidates are shifted before the schedule's move selects them. The move of kp_cur
  does not depend on a slip, because a pass is no longer busy once it is done, so the filter
  selects its products with late alone (an assertion checks it). Whether kp_now equals kp and the
  exact step are held as well.
- **Codes from flops.** pvt, acq and trk were selects behind the state and the gear's busy flag, so
  they could glitch at a bank switch and missed their 5 ns output budget at the slow corner. They
  now leave flops that take the select of the next state. The forced trk wrap of the logic bench
  forces that flop as well as the filter's own trk.
- **Writes in the setup phase.** After these changes the worst path ran from paddr and pwdata,
  which arrive 3 ns into the cycle, through the decode of the next kp into the scaled step. APB3
  holds paddr, pwrite and pwdata from the setup phase through the access phase, so the register
  block now takes a write in its setup phase and commits it at the end of its access phase from
  the held copy, as before. An assertion checks that every access phase repeats its setup phase.
  The decode leaves reset with rst_n rather than through the synchroniser, so that a write whose
  setup phase falls in the registers' last reset cycle commits as it did.
- **Setup at the slow corner, attempts.** The flow times the routed design at ss, 100 °C and
  1.60 V with a 5 % derate. Each attempt's figure is the worst setup slack.
  1. The RTL before the restructure: −8.62 ns (the flow script's own run on 2 cores), from
     u_sampler.late_q to u_gear.code and from u_regs.kp to u_pi.integ.
  2. The samples only select and the Ki scale is held: −7.64 ns at global route (development run
     on 4 cores), at u_gear.code through the shared operators.
  3. Resource sharing off, the scaled step shifted into its register, the residue beside the
     proportional sum and the gear's stage ends as tables: −2.67 ns after the clock tree, at
     u_pi.scaled (development run). The CI run of 1cff576 routed this version at 40 % utilisation: −3.04 ns at the slow corner, with hold met by 0.18 ns and no violation left, after 54 minutes of the flow on 2 cores.
  4. The codes from flops, the tables of the gain fields, the held rounding sums and kp_exact, and
     the products selected by late alone: −1.70 ns after the clock tree, from paddr (development
     run).
  5. Writes taken in the setup phase, the schedule's comparisons and the gear's top code held, at
     30 % utilisation with less of met1 and met2 for global routes: −0.27 ns routed (development run
     on 4 cores), from u_seq.entry through the schedule's move into the held Ki products, from kp
     into the scaled step, and from the slip sample into the PVT code flops. CI 7d6e59f gave the
     same figures: −0.27 ns at slow and +2.75 ns at fast, hold +0.12 ns, no violation.
  The remaining misses are a few tenths of a nanosecond on paths that run through the sequencer's
  next-state logic before the schedule's move selects. Preparing the move and the codes beside
  that logic, as the held comparisons already do for the Kp limits, is the next step.
- **Routing.** At 40 % utilisation the restructured logic filled met1 and met2 to about 65 % in
  global routing, and the detailed router began with 9,836 violations, most of them met1 shorts
  (CI run of 1cff576). At 30 % it still began with 9,381. With met1 and met2 keeping 50 % and 35 %
  of their capacity from global routes (`flow/fastroute.tcl`) it began with 5,518 and routed
  clean after a few more iterations.
- **Stale fault patch.** The sequencer's next-state body was reindented after the logic fault's
  patch had been moved onto it, and CI 7d6e59f stopped its faults check on that patch. The patch
  now matches the reindented file and plants the same slip, the pull-in offset in the wrong
  direction.
- **Same behaviour, shown.** `tb/record_logic.py` recorded the codes, I and status of all 219
  cases of the logic bench from the RTL of ee4c2ae (212,001 cycles), and the bench compares every
  run with them (`records_unchanged`). As a one-off development check after each change, the old
  and the new RTL were also run side by side in Icarus on random decisions, divider toggles, sleep
  requests and APB3 writes (writes to TRK_GAIN in the halving among them), from reset and from the
  tracking entry, for 20,000 to 80,000 cycles under each of 40 seeds. Outputs, I, the state and the
  gear's code agreed in every cycle. That testbench needs the old RTL and is not kept.
- **Assertions under random writes.** In those random runs the assertions "halving entered with no
  tracking pass after a gear", "trk jumped" and "kp above kp_wake" fired a few times a run, in the
  old and the new RTL alike. They are not analysed yet and stand on the pending list (`logic_random_writes`).

## Model and defaults

- **Kp against the bandwidth limit.** The model, fed by the block runs at each corner, gave 4.89,
  4.58 and 5.08 MHz (tt, ss, ff) at Kp = 3/8, with sigma of 0.27 to 0.53 ps. Most of sigma is the
  divider's edge noise (0.22 to 0.42 ps) rather than the limit cycle, so the detector gain is higher
  than the plan assumed. The default Kp is now 2/8, which gives 2.8 to 3.1 MHz with at most 0.8 dB
  of peaking.
- **div_preset delays the release.** The plant first took div_preset as an advance of the first
  divided edge. On transistors it is a delay: the first edge came 2.201 ns after a release at
  preset 0, 4.08 ns at preset 3 and 10.329 ns at preset 13 (tt). The plant now delays the edge
  and pairs it with the next reference edge. At the reset value of 0 the model relocked in up to
  2.09 us at tt (offline model run from the block fits of this work). Written to 13, the first
  edge lands 0 to 0.7 ns after the next reference edge at every corner, and the model bench
  relocks from that setting, which the datasheet gives. A reset value of 13 was tried: the logic
  bench's register-extreme case at Ki = 2^-12 then set lost after lock, because its pull-in left I
  further from the code the DCO needs than Kp = 2/8 can hold. The reset value stays 0, and that
  sensitivity of the smallest Ki is open.
- **Ill-conditioned bank fit.** The first DCO law was fitted from five code sets in which PVT and
  acquisition only ever moved together, so their split was lost: the acquisition weight came out
  2.2 times too large, the tracking span fell inside one acquisition code, and every cold lock in
  the model ended in cal_fail through the one-sided tracking pass. The fit now has a run with each
  bank alone at its top.
- **Flicker counted twice.** The model took the total L(1 MHz), which already holds the flicker
  part, and added the 1/f^3 term again (2 dB at 1 MHz at tt, 17 dB at ff). It now starts from the
  white part.
- **Frozen runs after the rounding change.** With the new rounding toward the correction, the
  loop bench's frozen runs (Kp = 0, sd_en = 0 and the smallest Ki) toggled the tracking code by one
  whenever I moved by 1/4096 LSB. The preset came out at 46.43 with a 41 ppm LSB, 0.56 LSB off, and
  the 40-cycle run did not lock. The frozen runs now hold the codes in the logic's own open-loop
  state, which kauri_cosim can start in.
- **Slower entry at Kp = 2/8.** The 40-cycle run at tt reached the normal gains at cycle 26 with
  the reset value kp_wake = 4, against cycle 20 at Kp = 3/8, so only 14 of the 16 judged cycles were
  at the normal gains and the run was not locked (final spread 0.20 ps, mean 8.05 ps, threshold 8.15
  ps). The scaled Ki of the halving schedule is 1.5 times larger against a normal Kp of 2/8, and the
  error overshot once more before settling. The typical run now writes kp_wake = 3, which saves one
  halving. The reset value stays 4, because it relocks faster in the model (1.02 against 1.68 us at
  tt).
- **Watchdogs on a loaded machine.** The ff loop run stopped its first frozen runs at the 120 s
  watchdog while ngspice was still in gmin stepping, with the load average at 10. The same deck
  found its operating point in 23 s of CPU. The watchdogs of the loop, settle and block-fit decks
  now count CPU seconds of the ngspice process instead of wall time.
- **A wall-clock limit left in the loop bench.** The tank deck's operating point still runs under a
  120 s wall-clock time-out, while every other watchdog of the bench counts CPU time. A signoff sim
  run of the loop bench at the lowest priority, beside a CI run with a load near 30, stopped there
  with "did not converge" at that limit. Whether that deck would have converged was not checked.
  The tank deck now runs under the same 120 s CPU watchdog as the loop decks.
- **Settle bench entry.** Started in the halving schedule with I 8 LSB off, the settle runs took
  440 to 740 cycles and 19 to 22 minutes a corner, because Ki alone had to remove the offset.
  kauri_cosim can now start at the pull-in of a cold tracking entry, so the proportional pass
  presets I as it does after the acquisition gear, and the tt run settled in 186 cycles (11
  minutes).

- **Source edges off the step grid.** The block fits' divider deck stopped with "timestep too
  small" near 24 ns when a source edge fell a few ulps off the 5 ps step. The fits' transient decks
  use a 4.9 ps maximum step, and were not compared with a finer step.
- **A circuit fault the bench could not measure.** The first model fault drew the tracking series
  capacitors at a quarter of their area. The tracking LSB fell about nine times, the DCO law's
  settled check (halves within 0.2 tracking LSB) then failed, and the bench printed no figure. The
  fault now draws them at twice their area, and the tt run gave 7.42 MHz against the 5 MHz limit.
- **Wake run too short for a weaker core.** In the CI run of commit 611e842 the planted fault
  (series capacitors at twice their area) failed at ss with no figure, because its DCO reached a
  settled swing 121 ns after the enable and the wake run ended 39 ns later, short of the 40 ns the
  frequency fit needs. The wake run now lasts 240 ns, at a 10 ps step so that it costs no more. The
  fit takes only ratios of the frequency, in which the trapezoidal slowing cancels.
- **A missed lock voided every model figure.** With the wake run mended, the same fault at ss put
  the DCO below its range (the gears ended at PVT 0 and acquisition 0), no cold lock came, and the
  bench exited with an error, so bandwidth (7.06 MHz, which fails its row) was never printed. A
  loop that does not lock is a measured outcome, so the bench now prints every figure it has and
  leaves out cold_lock_us or relock_us, with the reason, when a case has none; sign-off then fails
  that row as unmeasured. The sleep now comes at cycle 3000, so that a cold lock past the
  specification's 20 us is still timed. The relock from that later sleep came out at 0.90, 0.90
  and 0.85 us (tt, ss, ff; model on the plants of the earlier model runs) against 1.02, 0.84 and
  1.00 us from a sleep at cycle 2000, which shows how much relock moves with the loop's state at
  the sleep. The relock sweep over wake phases (make model-sweep) gave up to 1.08 us at tt.
- **The model fault no longer broke its row.** With the retimed divider the detector's input
  jitter rose (sigma 0.51 ps at tt against 0.36 ps) and the loop's bandwidth fell to 2.0 to 2.06
  MHz. In a CI run of commit 765bbba the planted series capacitors at twice their area then gave
  4.81, 4.62 and 4.85 MHz (tt, ss, ff), inside the 5 MHz limit, and the faults check failed. A larger
  tracking LSB also raises the limit cycle and sigma, so the bandwidth grows more slowly than the
  LSB. That case stays planted and stands on the pending list as a miss. The series capacitors at a
  quarter of their area were tried again, and the DCO law's settled check failed as before (0.39
  tracking LSB between window halves at 0/0/0). The pad capacitors at a quarter of their area give
  8.19 MHz at tt (model bench on a patched copy), and are the second planted model fault.
- **The series fault breaks its row again.** With the binary tracking bank the loop locks at
  another band and the tracking step at the lock codes is larger, so the model gives 2.51 MHz at
  tt, and the planted series capacitors at twice their area give 6.16 MHz (model bench on a patched
  copy, tt, before the tail went to 98 units), past the 5 MHz limit. The pad capacitors at a quarter
  of their area gave 9.03 MHz in the same trial. Both planted faults aimed at the same row of the
  same bench, and each reruns the model bench at three corners, so the pad fault was retired, and
  the series fault is the circuit fault that moves a model row. In the faults check of the CI run
  of commit e0c9896 it gave 5.80 MHz (tt) and 5.14 MHz (ff), but at ss the patched DCO no longer
  reached 3.2 GHz and the model bench stopped without a figure, which sign-off counts as no catch,
  so it stands on the pending list as a miss.
- **A DCO out of range voided the tracking figures.** The lock codes came from a search that raised
  an error when no band reached 3.2 GHz, so the bench printed nothing. The tracking figures are now
  taken at the end of the range nearest the target, where a calibration that can't reach it stops,
  and the bench runs no lock case and leaves cold_lock_us and relock_us out with that reason.
- **The series fault at the edge of its row.** With the 1.15 µm tracking unit the series
  capacitors at twice their area gave 5.05 MHz at tt, 1 % past the 5 MHz limit, so any small
  change to the law could hide the fault. The planted slip is now a side typed at twice its value
  (four times the area), which gave 9.37 MHz at tt and 8.57 MHz at ss, where the DCO no longer
  reaches 3.2 GHz and the figures come from the nearest end of its range (model bench on a
  patched copy, signoff sim).
- **The DCO law at the loops' step, tried and undone.** The law's five windows run at 1.3 ps. At
  the loops' 5 ps step the model at tt gave the same bandwidth (2.058 against 2.058 MHz), sigma,
  relock and cold lock, with every frequency about 960 ppm lower, as the trapezoidal law predicts,
  and the settle bench's DCO fit took 1.7 instead of 3.9 minutes. In the CI run of commit 8b90625
  (stopped at 37 minutes) the settle bench at ff then failed its law's settled check: the window
  halves of 0/0/63, 15/0/0 and 0/31/0 differed by 0.23 to 0.42 tracking LSB against 0.2. The law's
  windows are back at 1.3 ps; the dco bench stays at the loops' step.
- **A law with one weight a bank.** The law took binary units inside each bank and one weight a bank
  from five code sets, so the model saw only the mean tracking step, while the kit model's bias
  resistors make the bits non-binary (DR-21). The law now has a weight for every tracking and
  acquisition bit, from a least-squares fit over 19 code sets. One run from the operating point
  steps the tracking code through 1, 2, 3, 4, 7, 8, 15, 16, 31, 63 and 32, then the acquisition code
  through 1, 3, 7, 15, 31 and 16, and a second run sits at the PVT top. The PVT bank keeps one unit
  weight, because its code change resettles with 16 ns and the loop never moves it. In a fit run
  alone at tt (schematic) the tracking bits came out at 0.76, 1.77, 3.90, 8.04, 16.20 and 32.34 mean
  LSB, so 31 to 32 steps 1.67 LSB, and the fitted step missed the measured one by 0.13 LSB at most
  over the five carries. The bits are not quite additive: the law misses the level of 0/0/32 and
  0/0/63 by about 10 ppm (0.35 LSB) while the steps hold, so the fit is judged at the carries
  (0.5 LSB at most). Run alone one after the other, the fit took 6.0 CPU minutes against 7.0 for the
  five-set fit at tt, and 8.0 against 8.6 at ff. At ff every window's halves agreed within 0.12
  tracking LSB and the carries within 0.13 LSB, and f0 came out 893 ppm above the five-set fit's. With this law the model bench at tt (signoff sim, schematic) locked at
  6/15/37.25 with 2.01 MHz of bandwidth. The one-code step there runs from 0.185 ps (62 to 63) to
  0.424 ps (15 to 16), which gives 1.57 and 3.66 MHz of bandwidth.
- **Two bias states in one deck.** The law's bits run at tt gave f0 = 3.52430 GHz when run alone
  and 3.52611 GHz (514 ppm higher, about 17 tracking LSB) inside the model bench, from the same deck
  but for the include paths. The operating points already differ (ib_dco 0.5297 against 0.5347 V),
  the DCO draws 7.02 against 6.82 mA in every window, and the difference holds over 250 ns. The
  weights agree within 0.01 tracking LSB, so only f0 and the lock codes move. Runs from one 10 ps
  snapshot at 0/0/0 drift the same way: at 1.0, 2.0 and 2.6 ps the current rose from 6.88 toward
  7.0 mA and the frequency fell, at 1.3 ps it fell to 6.82 mA and the frequency stayed 455 ppm
  higher, so those runs do not test the trap law. The bias has a second, nearly unbiased solution
  (DR-23), and this is a further sign that its operating point is poorly defined. It stays open
  with the bias redesign.
- **Snapshot start at 2.6 ps.** Started from the 10 ps settling snapshot, the 2.6 ps run drifted by
  35 ppm over its first 20 ns (about 1 tracking LSB) as the DCO current rose, against a few ppm at
  1.3 ps. The chain runs therefore settled for 80 ns at the law's own step from the operating point,
  until the bias with its current-sensing start-up came in (see the hand-over note below).
- **PWL code edges.** The first chain run stopped with "timestep too small" at a PWL corner of a
  code source. The bits that change are now driven by behavioural sources with tanh edges, which
  set no breakpoints.
- **Straight-line crossings read the time grid as drift.** The law placed each rising crossing by a
  straight line between two samples. The tank wave has harmonics, so the placement error beats with
  the sample grid, and at 5 ps the tracking windows' halves read up to 0.21 tracking LSB apart on a
  flat frequency at tt (the same records measured with cubic crossings gave 0.04 LSB or less). At
  2.6 ps the same error made up much of the scatter that the 6 ns windows were chosen against. The
  law windows now use the cubic crossings of the dco bench (`fine_crossings`). Refitted from the
  records of the 2.6 ps runs at tt, ss and ff with 3 ns windows at the end of each hold, the law
  moved by 0.09 tracking LSB at most on any bit and 0.3 ppm in f0, and the halves agreed within
  0.06 LSB, so the windows are now 4 ns.
- **The law at 5 ps, tried and undone.** At the loops' 5 ps step with the trapezoidal correction,
  the window halves held and the tracking weights moved by 0.05 LSB at most, but f0 came out 21 ppm
  (tt) and 97 ppm (ff) above the 2.6 ps law, while the PVT top moved by only −4 ppm, so the PVT unit
  moved by 0.07 % at ff (2.7 tracking LSB at its top bit). The loaded DCO does not follow (ωh)²/12 at
  5 ps closely enough for the level of the law (fit runs alone, schematic). The law stays at 2.6 ps.
- **Coarse settling with a hand-over.** With the current bias, a 2.6 ps run started from the last
  point of a 70 ns run at 10 ps (every node voltage and coil current, uic) began 33 ppm low, was
  within 3 ppm of the settled frequency after 16 ns and read 1.2 ppm high over 24 to 30 ns at tt,
  where the run at 2.6 ps from the operating point needed about 65 ns (scratch runs of the law's
  decks under sign-off's setup, schematic). The bits chain now settles for 70 ns at
  10 ps and holds 20 ns at 2.6 ps before its first window. The PVT top, with every unit on, settles
  within 20 ns of the operating point at ss (swing and frequency), so its run starts there and holds
  26 ns. Tracking changes settle within 1 ns and hold 6 ns. The acquisition windows start where
  they did, after the tails of 1 to 8 tracking LSB have decayed at ss, except those of the change to
  1, which settles within 2 ns, and of the change to 31, which settles by 15 ns at ss and was held
  29 ns.
- **The law's run time.** Run side by side at tt on a loaded machine, the law took 5.7 CPU minutes
  against 9.1 before these changes (28 s for the coarse settling, 42 s for the PVT top and 271 s for
  the bits chain). Alone, it took 5.0 at ss and 5.9 at ff against 11.0 and 7.9. Against the law run
  before the changes, f0 moved by 0.4, 0.8 and 1.3 ppm at tt, ss and ff, every bit's step by
  0.1 tracking LSB at most and each carry miss by 0.06 LSB at most (fit runs alone, schematic). The
  aim of about 3 CPU minutes is not met. The bits chain still simulates 193 ns at 2.6 ps, and 79 ns
  of it wait out the acquisition tails.
- **The DCO noise fit moved with its step.** The old fit, run again at tt at 200 and 400 steps a
  cycle (signoff sim, schematic), gave −102.2 and −110.5 dBc/Hz as before. Its reference and kicked
  runs took exactly the same time points, and their edge delays agreed between the two steps within
  5 fs out of 350 fs, so the simulation had converged and the fit had not. The fit explained the
  delays with a step per kick and one slow term b (1 − exp(−t/τ)) shared by every kick into a node,
  with τ searched up to 30 ns, and added b to every kick's step. It chose τ = 17 ns at 200 and 13 ns
  at 400 steps, from residuals 0.02 % apart, with b = 44 and 27 fs at p against steps of about
  60 fs. Runs kicked with +10 and −10 fC, 60 cycles apart (tt, 200 steps), showed what the slow term
  had fitted. Both charges leave a delay that grows by about 0.1 fs a cycle after each kick, with the
  same sign, so it is second order in the kick and builds up along the record. After a kick the step
  also settles with the swing, in about 2.5 cycles with a tail of about 12 cycles. At the second
  edge after a kick, one step at p read 19 % high and one at the centre tap 37 % of its settled
  value.
- **Opposite kicks, read after the recovery.** The fit now runs two transients from one settled
  start, with the same 24 kicks (12 into p, 12 into the centre tap, 4 cycles apart at first, 6 since, see below) at +10 and
  −10 fC. Half their difference is the linear response, with the settled oscillator's own drift and
  every even order gone, and the two runs share their time points. Each kick gets a step and a term that decays
  with one recovery time, searched from 0.5 to 4 cycles, and the fit fails when the search ends at 4
  cycles, since the swing has then not recovered before the next kick. The search found 2.5, 1.0
  and 1.9 cycles at tt, ss and ff. On the measured responses of the ±10 fC runs laid 4 cycles apart
  (offline), this read the settled steps within 0.5 fs rms, about 2 % of them. The two runs
  simulate the same 105 cycles as the old reference and kicked runs, with the same number of time
  points, so CI's cost is unchanged. The old kicked deck and the new plus deck at tt, run side by side, took 26.1 and 26.1
  CPU s.
- **Tail noise through frequency pushing.** The old combination took each source's white level at
  the carrier, and from the spectrum below 10 MHz it kept only the flicker term. The centre tap's
  short-circuit noise is about 2.1 nA/√Hz at every corner, flat to about 10 MHz and falling above
  30 MHz, and 36 dB above its level at the carrier. It comes from the tail source, whose mirror copies
  the bias current 98 times, though the devices were not split. That noise moves the phase through the
  cycle mean of the centre tap's sensitivity, which is frequency pushing. The combination now
  counts noise near DC through the sensitivity's mean and noise near the harmonics through the rest
  of it, and `l_white_1mhz_dbc` holds both. As a check, the study also runs the settled oscillator
  with ±100 µA of DC into the centre tap (coarse step). That gave −2.50, −0.54 and −4.82 MHz/mA at
  tt, ss and ff, against −2.54, −0.55 and −4.85 MHz/mA from the kicks at 200 steps. The plateau
  rolls off above about 30 MHz, and the model takes it as white up to 50 MHz, which adds little
  because L falls 20 dB a decade there.
- **The fit's step.** `make dco-noise CORNER=...` runs the fit at 200 and 400 steps a cycle from one
  settled start and the model at each (signoff sim at commit 4630991, schematic, model, noise codes
  7/16/32). Random jitter is an estimate from simulated sensitivities and device noise.

  | Corner | Steps a cycle | L(1 MHz) | White part | Flicker corner | DCO share of rj_ps | rj_ps |
  |---|---|---|---|---|---|---|
  | tt | 200 | −107.06 dBc/Hz | −108.30 dBc/Hz | 329 kHz | 0.357 ps | 0.440 ps |
  | tt | 400 | −107.21 dBc/Hz | −108.45 dBc/Hz | 329 kHz | 0.350 ps | 0.434 ps |
  | ss | 200 | −119.21 dBc/Hz | −119.70 dBc/Hz | 121 kHz | 0.083 ps | 0.310 ps |
  | ss | 400 | −119.34 dBc/Hz | −119.83 dBc/Hz | 119 kHz | 0.081 ps | 0.309 ps |
  | ff | 200 | −100.73 dBc/Hz | −102.58 dBc/Hz | 530 kHz | 1.138 ps | 1.157 ps |
  | ff | 400 | −100.65 dBc/Hz | −102.49 dBc/Hz | 531 kHz | 1.163 ps | 1.181 ps |

  From 200 to 400 steps L(1 MHz) moved by −0.15, −0.14 and +0.09 dB (tt, ss, ff), the flicker
  corner by −0.1, −2.4 and +0.05 kHz, and the DCO's share by −0.007, −0.001 and +0.025 ps. CI keeps
  200 steps a cycle.
- **Against Leeson.** We worked Leeson's estimate from each corner's own tank: the fit's carrier and
  swing, and the corner's coil_q taken at the carrier for the parallel loss, with a noise factor of 2.

  | Corner | Carrier | Swing per side | Parallel loss | Leeson | Fit, near the harmonics | Fit, near DC | Fit, total |
  |---|---|---|---|---|---|---|---|
  | tt | 3.115 GHz | 0.653 V | 215 Ω (Q 11) | −130.8 dBc/Hz | −126.5 dBc/Hz | −108.4 dBc/Hz | −107.1 dBc/Hz |
  | ss | 2.943 GHz | 0.469 V | 185 Ω (Q 10) | −127.0 dBc/Hz | −123.9 dBc/Hz | −121.8 dBc/Hz | −119.2 dBc/Hz |
  | ff | 3.288 GHz | 0.809 V | 248 Ω (Q 12) | −133.4 dBc/Hz | −126.6 dBc/Hz | −102.6 dBc/Hz | −100.7 dBc/Hz |

  The part near the harmonics sits 4.3, 3.1 and 6.8 dB above Leeson. The short-circuit noise at p at
  the carrier is 5.3, 3.8 and 8.0 times the tank's own loss, against the noise factor of 2 assumed
  (+4.3, +2.8 and +6.0 dB), and it holds the pair, the bank switches and the loads' inputs, which
  were not split. The ISF's rms at p is 0.37, 0.37 and 0.42 against 0.354 for a sinusoidal tank
  kicked on one side (+0.4, +0.4 and +1.4 dB). Together these account for the difference within
  0.6 dB. The part near DC, which Leeson's formula has no term for, is the tail noise through the
  pushing above. It dominates at tt and ff, and it follows the pushing, which is nine times larger
  at ff than at ss.
- **The DCO above its budget line.** With the repaired fit the DCO's share of rj_ps is 0.36, 0.08
  and 1.14 ps (tt, ss, ff), against the 0.3 ps of the loop budget, and L(1 MHz) at tt and ff is
  above the −110 dBc/Hz assumed there. rj_ps stays within its 2 ps row (1.16 ps at ff). The share
  comes from the tail's low-frequency noise and the pushing, so it belongs with the tank's changes.
  The fit runs at the wake codes 7/16/32, not at the lock codes, and the pushing at the lock codes
  was not measured.
- **Kicks too close for the centred tank at ff.** On the centred tank (commit ea3369a) the fit at ff
  failed: with kicks 4 cycles apart the recovery search ended at its top, 4 cycles. With 6 cycles
  between kicks the same study found a recovery of 2.04 cycles at both 200 and 400 steps, L(1 MHz)
  of −100.53 and −100.49 dBc/Hz (0.04 dB apart), a DCO share of 0.978 and 0.986 ps and rj_ps of 1.00
  and 1.01 ps, with pushing of −4.89 MHz/mA (`make dco-noise CORNER=ff`, signoff sim, schematic,
  model). The kicked runs are 1.5 times longer, about 13 CPU s more a fit. The study at tt and ss was
  not repeated on this tank; the model bench at tt and ss on the centred tank with 4-cycle spacing
  gave a DCO share of 0.37 and 0.10 ps (signoff sim, schematic, model).
- **A filtered tail gate was tried and dropped.** To keep the bias current's noise off the tail,
  150 kΩ of xhigh poly went between the mirror diode and the 98 tail gates (corner about 0.4 MHz
  with the 2.9 pF gate). The DCO law's fit at ff then missed the 31→32 carry by 1.92 tracking LSB,
  against 0.50 without the resistor, because a code change moves the centre tap, which couples
  through the tail's gate-drain capacitance onto the now slow gate, and the current then settles
  over microseconds and moves the frequency through the pushing. The tail noise stays as it is, and
  the DCO's share of rj_ps at ff stays near 1 ps, within the 2 ps row but over the budget's 0.3 ps.
- **The law's carry at ff is near its bound.** On the centred tank the law's fit at ff misses the
  0→31→32 carry by +0.498 tracking LSB against its 0.5 bound, where tt and ss read +0.17 and −0.08
  (model bench and dco-noise study, signoff sim, schematic). The misses of the other carries are 0.2
  at most, and the dco bench's direct steps show no such carry, so we take it for the window errors
  of the fastest band (the law's tracking chain runs at codes 0/0), where the dco bench's steps also
  scatter most at ff; that cause was not proven. The fit still passes, deterministically, but with
  no room.

## Rows out of reach

- **lock_corners at ss and ff, a fault of the start and not of the circuit.** The ten-cycle runs
  started at the normal gains 3 ps beyond the detector's threshold, where one decision moves the
  phase only 0.066 ps (ss) or 0.032 ps (ff), so ten equal decisions followed and the lock rule
  (no run of more than 8) could never hold. An earlier version of these notes called the row out of
  reach because undoing 3 ps within eight decisions needs a Kp of 1.4 to 2.9 tracking LSB. That
  analysis judged the start, not the loop. Run A, handed over within about 0.25 ps of the threshold,
  and run B, a step on the wake schedule for the sign and the model comparison, replace it, and
  the row stays on the pending list until they are built.

## Crossings

`make crossings` ran each block's shortest bench once (the six unit decks, div32, bbpd without
mismatch, and dco at the crossing's own temperature) at ss with 1.71 V and −40 °C, ff with 1.71 V
and 125 °C, ss transistors with low passives at 125 °C, and ff transistors with high passives at
−40 °C. The last run was on the centred tank with the unit-cell pad, the binary banks, the core
with the enable in the tail's drain and the retimed divider (signoff sim at commit 6120129 and its
parent's circuits, schematic). Every block worked and every row of the dco, bias, divider and
detector benches was met, so no crossing became a row. The record:

| Crossing | fmin / fmax | Range margins after the wiring shift | Tracking steps | Swing | Largest device voltage |
|---|---|---|---|---|---|
| ss, −40 °C | 2.707 / 3.386 GHz | 3.37 % / 14.1 % | 19.6 to 33.8 ppm | 0.531 V | 1.729 V |
| ff, high passives, −40 °C | 2.704 / 3.413 GHz | 4.18 % / 14.1 % | 20.6 to 37.0 ppm | 0.556 V | 1.914 V |
| ff, 1.71 V, 125 °C | 3.065 / 3.762 GHz | 14.7 % / 2.77 % | 19.5 to 32.1 ppm | 0.612 V | 1.721 V |
| ss, low passives, 125 °C | 3.069 / 3.732 GHz | 13.8 % / 2.64 % | 18.4 to 29.6 ppm | 0.613 V | 1.723 V |

- The thinnest margins are the range's bottom at the hot crossings (2.64 % with low passives) and
  the largest step with high passives (37.0 ppm, 7.5 % under 40). The step error reached 0.79 ppm
  with high passives, the same window scatter that the fastest band shows at ff.
- The divider counts 32 up to 5.4 GHz at ss and −40 °C and to the search's top, 5.6 GHz, at the
  other three, against 4.7 GHz (1.25 times the DCO's highest frequency). Its setup margin is at
  least 273 ps and its hold margin at least 278 ps, and successive periods differ by 0.094 ps at
  most. cml2cmos is weakest at ss and −40 °C: 1.54 V high and 40.5 % duty at 1.6 GHz, and the chain
  after it still counts.
- The bias starts everywhere, within 0.16 us, and sinks 90.3 to 117.8 uA for the DCO. The
  detector's offset without mismatch is 2.4 to 6.8 ps, and it resolves within 0.65 ns.
- Standby leakage at ff, 1.71 V and 125 °C reaches 4.45 uA in outbuf, with its output held low. No
  row limits it, and the standby check is still open.
- The div32 deck's speed search loses its third edge above the divider's limit at ss and −40 °C,
  and sign-off then voids the run on that failed measure, although the deck's own figures are
  right. The crossings configuration runs a copy of the bench that allows those two measures to
  fail.

## Model sweeps

`make model-sweep` ran at tt, ss and ff from the fitted plant of each corner, every case from reset
at the register defaults (Kp 2/8, Ki 2^-8). It moved the lock target across one PVT code and one
acquisition code at 0.02-code steps with four restart phases (204 cases each), forced acquisition
residuals of −1 to +1 LSB at the cold tracking entry (164 cases), and woke the loop at 20 restart
phases over the realign window at div_preset 13 and 0. These are model figures.

| | tt | ss | ff |
|---|---|---|---|
| Cold lock over the PVT and acquisition sweeps, worst / mean | 13.44 / 11.2 us | 14.59 / 11.0 us | 15.58 / 11.4 us |
| Cold locks over 20 us, without lock, or with cal_fail | 0 | 0 | 0 |
| Acquisition residual left by the gears | −0.55 to +0.49 LSB | −0.56 to +0.48 LSB | −0.58 to +0.68 LSB |
| Tracking entry with a forced residual, worst (from the entry) | 19.64 us at +0.85 LSB | 15.06 us | 12.92 us |
| Relock at div_preset 13, worst / mean | 1.04 / 0.84 us | 0.97 / 0.80 us | 1.08 / 0.82 us |
| Relock at div_preset 0, worst (cases over 2 us) | 2.31 us (8 of 20) | 1.99 us (0) | 2.49 us (17 of 20) |
| Cold locks in which lost rose after the first lock | 9 of 572 | 17 of 572 | 8 of 572 |

- **lost after the first lock.** In 1.4 to 3 % of cold locks the lock flag rose, and 25 to 41
  cycles later a run of more than 32 equal decisions set lost and irq while I was still settling.
  Lock returned 17 to 78 cycles later, but lost is sticky, and with autorecal set this would start
  a recalibration after a good cold lock. The 16-cycle lock qualification does not yet wait for I.
  Not fixed yet, and on the pending list. A settling check was tried in the logic: after every load
  of I the halving schedule holds at the normal Kp until the 32 decisions of a window balance to
  within 4, still doubling after 8 equal decisions and integrating with Ki of at least 2^-8. In the
  sweeps (every group, plants of the model runs, relock sleep at cycle 2000) it gave no lost after
  lock at any corner, the longest run after lock fell from 81 to 16 decisions, worst cold lock moved
  to 13.87, 13.98 and 14.14 us, and the logic bench's Ki = 2^-12 cases with div_preset 13 and with
  kp_wake 3 held lock. The settle bench's cold entry at tt then took 351 cycles (13.6 minutes)
  against 186, and its ff run already comes near its CI limit, so the check waits for a shorter
  settle run.
- **lost after a wake with drift.** In logic runs on the nominal plant with the frequency moved by
  0.3 to 1.5 tracking LSB in standby, lost rose after relock in 2 of 48 wakes, with and without the
  settling check, by the same mechanism. On the pending list.
- **Residual past DR-1's bound at ff.** The gears left up to +0.68 LSB at ff against the ±0.6 LSB
  of the review's case. Forced residuals of 0.85 to 0.95 LSB took up to 19.6 us from the entry at
  tt, where the tracking code settled near the top of the bank, but no case that went through the
  gears from reset came near 20 us.
- **div_preset at its reset value.** At 0 the relock misses 2 us at tt and ff, so the datasheet
  makes writing 13 part of the start-up.

## Sign-off run time

- **Loop runs queued behind the others.** Sign-off gives each bench run one of its slots, one a
  core, and starts the benches in the order of their rows. The first CI attempt of this work had
  all eight slots taken by the six dco runs and two model runs, so no loop run had started after
  ten minutes, and the loops would have ended about 70 minutes in. That run was stopped. The
  check now runs with 16 slots, so every bench run starts at once, and the dco, model and settle
  benches lower their own priority so that the three loop runs keep theirs.
- **Time-outs at the lowered priority.** With every bench run started at once, the loop runs
  finished (tt in 50.4 minutes, spec check 50.5 minutes), but the dco and model runs passed their
  20-minute limits and the settle run at ff its 40 minutes, starved by the loops and by each other,
  so that CI run ended in ERROR. The limits are now 60 minutes (75 for the loop). The whole CI then
  takes longer than its 60-minute bound, and fitting it needs less work in the benches themselves:
  the model and settle benches each repeat the DCO's block runs, and the loops' preset rounds take
  about half of each loop run.
- **Long serial runs started last.** A CI run of the retimed divider (`.ci/run` on a clean clone of
  commit 765bbba, with a dco bench run at tt beside it from minute 38 to 48) took 3526 s in the spec
  check alone. At the lowered priority the settle bench's block fits shared two or three cores with
  about twenty other low-priority runs, so its three closed runs, each one serial deck of about ten
  minutes, started 47 to 49 minutes in and ended the check. The div32 runs, whose rows come last,
  waited 38 minutes for a slot behind the detector bench's 60 decks. The tt loop took 47.2 minutes
  against 39.7 minutes in a signoff sim run beside a few single-corner bench runs. Now the settle
  bench lowers its priority less than the other benches, the loop runs raise theirs where the
  machine allows it, and sign-off runs with 24 slots, so the div32 runs start once the detector
  decks have, a few minutes in. The dco bench runs at the loops' 5 ps step over 1.5 to 4 ns, and the
  div32 bench's speed search bisects from 4.8 GHz, over 8 steady periods. In the next two CI runs
  the loops at raised priority and nine detector decks at normal priority left each low-priority dco
  run with half a minute of CPU in its first 16 minutes (commit 8b90625, stopped at 37 minutes for
  another fault), and in the run of commit 1cde1d4 the div32 and logic runs, started 21 minutes in,
  reached their 15- and 10-minute wall-clock limits without a figure. That run was stopped at 44
  minutes. Those limits are now 45 and 30 minutes, and the detector decks' 15.
- **Priorities by bench starved the long serial runs.** In the CI run of commit 387cd26 (24 slots,
  78 minutes) nice levels were set by bench: the loops at −5, the settle runs at 5 and the dco,
  model, div32 and logic runs at 10, beside the detector decks at sign-off's own level. A dco deck
  at nice 10 got 8.5 % of a core and took 40 minutes of wall time. Every command bench now sets its
  nice level from the serial CPU minutes it has left (`set_priority` in `kauri/runs.py`). One level
  is a factor of 1.25 in CFS weight, and 4 minutes left is nice 0, the level of the detector decks,
  so the tt loop starts at nice −8 and a 0.5-minute run sits at 9. Runs that each fit on one core
  then share the cores in proportion to the work they have left, which brings them to a common end
  with the longest chain on a core of its own. The loop and settle runs lower their priority as
  their closed runs' cycles pass, and each bench prints its CPU and wall minutes
  (`BENCH_cpu_minutes`, `BENCH_wall_minutes`, counted over the bench and all its ended children).
  Sign-off runs with 32 slots, so every long run takes one of the first slots, and 17 detector decks
  at a time hold the slots that the logic, div32 and bias runs wait for. A short run now stretches
  towards the end of the check, so the wall-clock limits allow for the whole check.
- **Preset rounds extrapolated past their pair.** In the same CI run, preset rounds extrapolated 11
  to 18 codes past a pair that did not bracket the target, and the ss run's first round of
  neighbouring codes did not bracket it either and moved 0.85 LSB. A round now counts only when its two codes
  bracket the target. Otherwise one more round is centred on the target, at most the pair's span
  beyond the pair, because the bank's step is not linear enough to extrapolate over many codes.
- **One span a round cost a round at tt.** In a loop run at tt with the binary tracking bank
  (`signoff sim signoff/kauri.toml loop --corner tt`) the tank deck's guess put the first pair at
  22/34 against a target of 52.3, because the open-loop tank deck reads a few hundred ppm off the
  whole-loop deck. With one span a round the next pairs were 40/52 and 46/58, three rounds of
  about five minutes each. The binary bank steps evenly, so a round now moves up to twice its
  pair's span, and the same case brackets in the second round.
- **The model bench's block runs.** One model bench run at tt (`signoff sim signoff/kauri.toml model
  --corner tt`, schematic, all its processes on one shared core) spent 21.5 CPU minutes in ngspice
  and 0.2 in the RTL cases. The block runs split as follows.

  | Block runs | Decks | CPU s |
  |---|---|---|
  | DCO law | 4 settling runs, 1 resettling run, 5 windows at 1.3 ps | 488 |
  | Detector | edge times, 2 coarse walks, 2 fine walks, 7 noise decks | 367 |
  | DCO noise | settling run, reference and kicked runs, noise sources | 204 |
  | DCO wake | one run of 240 ns | 129 |
  | Divider | release, 4 noise decks | 98 |
  | Output buffer | edges, 5 noise decks | 8 |

  The settle bench repeats the law and the divider's release deck, 566 s a run. The detector's
  coarse walk flipped between −0.5 and 3.4 ps in its first deck, so its second deck (97 s) was
  spent on ten cycles that were all late, and it now runs only when the first has not turned. The
  DCO's fits now take three processes beside the path's two in the model bench, and the settle
  bench runs the divider's deck beside the law's, which shortens both benches' serial chains. A
  second run at tt with these changes, its five processes on one shared core, gave the same
  figures (bw_mhz 2.0577, threshold_ps 2.5502, cold_lock_us 9.9, relock_us 0.75) from one coarse
  deck, and model_cpu_minutes 23.6. Decks that shared the core with four others took 23 to 40 %
  more CPU than the same decks in the first run, so a CPU record holds only for a like load.
- **Model bench block runs, second pass.** We measured each deck's CPU with `/usr/bin/time` around
  ngspice, in `signoff sim signoff/kauri.toml model --corner tt` runs (schematic) with at most two
  decks at once. The run of commit 6fd3e75 and the run after the changes below are compared here.
  The later run shared the machine with a heavier load (load average about 11 on 8 cores), which
  made the unchanged DCO law deck 24 % dearer, so the changed decks are also given from an earlier
  run of the new code under a lighter load, whose noise fit started from the wake's end (see below).

  | Block runs | 6fd3e75 (CPU s) | Now (CPU s) | Change |
  |---|---|---|---|
  | DCO law, bits and PVT chains | 536 | 550, 679 | none |
  | DCO wake | 111 (240 ns) | 46, 51 (80 ns) | stops at 80 ns |
  | DCO noise | 207 | 282 (loaded) | none |
  | Detector fine walks | 151 | 106, 121 | 1 ps steps, 7 cycles each |
  | Rest of the detector | 84 | 106 (loaded) | none |
  | Divider | 102 | 115 (loaded) | none |
  | Output buffer | 9 | 9 | none |
  | model_cpu_minutes | 20.2 | 18.0 (noise from the wake's end), 23.0 | |
  | model_wall_minutes | 14.4 | 9.4, 12.2 | two decks at once |

  At a like load the cuts save about 110 CPU seconds a run, so the bench takes about 18 CPU minutes
  at tt, of which the DCO law alone takes 9. It is still above the plan's 14 minutes.

  The wake's swing settles about 6 ns after the enable at tt (21 ns at ss and 125 °C), so the wake
  run now stops at 80 ns and runs again to 240 ns only when the swing has not settled with its
  40 ns tail, and it fails when the swing still moves by more than 3 % over that tail. Refitted on
  the first 80 ns of the old 240 ns record, the wake gave an offset of −556 ppm and a time constant
  of 8.1 ns against −533 ppm and 7.1 ns, and the base plant with only this wake relocked in the same
  0.75 µs. The fine threshold walks step by 1 ps, and the down walk's grid is shifted by half a
  step, so the mean of the two flip midpoints lies within 0.25 ps of the flip, as with 0.5 ps steps
  on one grid. The threshold moved from 2.5502 to 2.5555 ps, and that alone moved relock_us from
  0.75 to 0.73 (two reference cycles) in the RTL cases. Every fit now takes its ngspice runs from
  one pool of `BLOCK_PROCESSES` (3) slots, and the detector, divider and output buffer fits run side
  by side.
- **Noise fit from the wake's end state.** Started from the wake run's last point (all vectors,
  codes 7/16/32, 80 ns after the enable) instead of its own 80 ns settling run, the DCO noise fit
  gave the centre tap an ISF mean of −0.036 against −0.047 and −0.046 from the settling run
  (settled for 80 and 80.1 ns), so the flicker corner fell from 14 to 8.7 MHz and rj_dco_ps from
  0.124 to 0.097 at tt, while the white walk stayed within 1 %. The wake's supply current, swing
  and common mode were flat from 60 ns on, so we did not find the slower node behind it. The noise
  fit keeps its own settling run.
- **Model bench block runs, third pass.** With the DCO law cut to about 5.5 CPU minutes, we
  measured every deck again with `/usr/bin/time` around ngspice in `signoff sim signoff/kauri.toml
  model --corner tt` runs (schematic, three decks at once). The release deck now runs at 9.9 ps,
  32 steps a cycle of its 3.2 GHz drive, and the coarse threshold walk starts at −6 ps with 3 ps steps over 5 cycles, walking down instead when its first decision
  is already late, so that each fine walk needs 6 cycles instead of 7.

  | Block runs | Before (CPU s) | After (CPU s) |
  |---|---|---|
  | DCO noise (settling, reference, kicked, sources) | 203 | 187 |
  | DCO wake | 35 | about 35, ended with its process group so not timed |
  | Detector (edges, coarse walk, fine walks, noise) | 201 | 150 |
  | Divider (release, noise) | 80 | 55 |
  | Output buffer | 8 | 7 |
  | All but the law | 527 | about 434 |
  | model_cpu_minutes | 14.7 | 12.2 |

  The two columns come from runs one after the other on a lightly loaded machine (load average 2 to
  4), before and after both changes here. The noise decks are the same in both, so their 8 %
  difference is the scatter of a CPU record.

  The DCO noise, wake and law figures came out identical. The divider's delay moved by +0.6 ps at
  tt and +0.7 ps at ss (0.1 %), its release samples by 0.8 ps at most and its edge noise by −0.7 %
  at tt and −2.6 % at ss. The threshold moved from 2.5555 to 2.5177 ps at tt and from 2.611 to
  2.604 ps at ss, inside the walks' quarter step, and the detector's noise by 0.1 %. The model at tt
  gave bw_mhz 2.2008 against 2.1873, peaking_db 0.951 against 0.955, rj_ps 0.604 against 0.607,
  cold_lock_us 9.89 against 10.38 and relock_us 0.81 against 0.78 (RTL cases, fitted plant). Walks
  at 9.9 ps saved another 28 s but moved the threshold by 0.25 ps, so they stay at 4.9 ps. The ss
  figures come from the path fits run alone under sign-off's setup. The cut falls short of half,
  because the noise fit and the wake, about 220 s, did not hold their figures at a coarser step
  (below).
- **DCO noise fit not resolved in its step.** The kicked and reference runs at 100, 200 and 400
  steps a cycle (tt, fit runs alone, same settling run) gave a p-node ISF mean of −0.11, −0.33 and
  −0.21, a centre-tap ISF mean of 0.001, 0.19 and 0.07, and L(1 MHz) of −126.0, −102.2 and
  −110.5 dBc (flicker corner 0.06, 145 and 32 MHz), while their white levels stayed within 2.4 dB.
  The phase delay records of the three runs agreed within about 20 fs out of 350 fs, so the
  split between each kick's prompt step and its slow term amplifies small differences. Between the
  CI run of commit e0c9896 and this run, with the kicked start and the new tracking unit in
  between, rj_dco_ps at tt moved from 0.14 to 0.54. The fit's step stays at 200 a cycle until the
  measurement is redefined. The cause and the repair are under Model and defaults. The wake at 20 ps moved its offset from −771 to −844 ppm and its time
  constant from 9.2 to 7.5 ns, so it stays at 10 ps.
- **The wake run repeated its first 80 ns at ss.** At ss and 125 °C the frequency settles with
  about 42 ns, so the 80 ns wake run always failed its fit and the run to 240 ns started again from
  standby (31 and 108 CPU s). A stop at 160 ns instead moved the fitted time constant to 49 ns, so
  the record stays 240 ns long. The wake is now one run that halts at 80 ns (`stop when`), writes
  its record and resumes, and it is ended there when the 80 ns record passes. At tt the figures came
  out identical to the separate 80 ns run. At ss the one run took 104 CPU s and gave an offset of
  210.25 ppm and a time constant of 41.84 ns against 210.52 ppm and 41.54 ns from the separate
  240 ns run, with the same start time (wake fits run alone under sign-off's setup, schematic). The
  run is started in a process group of its own and ended with it, so no ngspice is left behind a
  wrapper.
- **Repeated crossings before the enable.** A wake run outside sign-off (without its ngspice
  initialisation file, so without the compatibility mode) had an exactly zero difference before
  dco_en, and two crossings fell on one sample, which stopped the swing fit with an empty slice. The
  fit now drops repeated crossings. That run also gave a settled frequency 0.16 % lower than the
  same deck under sign-off, so block runs are compared only under sign-off's setup.
- **Limits below the whole check.** In the CI run of commit e0c9896 (`.ci/run` on a clean clone)
  the spec check's work came to about 550 CPU minutes. Under the priority rule the bias runs, with
  well under a CPU minute left, sat at nice 12 and got almost no CPU until the long runs ended, and
  the settle runs shared the cores with the three loops. The bias runs reached their limit of 10
  minutes and the settle runs theirs of 60, mid-run, so that CI run ended in FAIL. Every bench's
  limit now covers the whole check (100 minutes, 110 for the loop and settle benches), because the
  rule lets a short run wait until the end by design. The bias bench at every point and the settle
  bench at ss and ff were run again with `signoff sim` on the same circuits.
- **The divider bench over its CPU budget.** In the CI run of commit e0c9896 a div32 run took 5.2
  to 9.2 CPU minutes against the plan's 2. A run of that bench at ss and 125 °C (`signoff sim
  signoff/kauri.toml div32 --corner ss --at temp=125`, schematic, on one shared core) took 6.4 CPU
  minutes. Its steady run held a 12 ps step over 126 ns, the windows took 24 runs (13 coarse, 11
  fine), and the speed search stepped up from 4.8 GHz by 1.6 GHz and bisected to 0.2 GHz in six
  decks of about 20 ns each. The bench now works as follows.
  - Every window edge is bisected from the old coarse span (−250 to 350 ps at the sources) to
    4.7 ps, in 8 runs. The edge is still interpolated at 1.1 times the nominal delay, or taken at
    the last good skew where the flop fails outright.
  - The speed search walks a 0.2 GHz grid down from 5.6 GHz, 1.5 times the DCO's highest
    frequency, to 4.8 GHz and stops at the first point that counts right. A divider that counts at
    5.6 GHz takes one deck, and ss at −40 °C takes two. The speed decks keep their step of 1/25 of
    the input period. At 1/16 the ss −40 °C deck at 5.6 GHz counted 32 and 32, where at 1/25 it
    counted 28 and 32, so the coarser step would have raised that figure to 5.6 GHz.
  - The steady run was tried at a 20 ps step with the release at 5 ns instead of 20 ns. At ss and
    125 °C the period difference read 0.077 ps at 12 ps and 0.086 ps with both changes, but in the
    CI run of commit 6372de2 it read 1.574 ps at tt and 125 °C, a point the trial had not run,
    against the 0.2 ps row. The steady run is back at 12 ps with the release at 20 ns, the deck of
    the CI run of e0c9896, and gave 0.036 ps at tt and 125 °C (signoff sim, 2.1 CPU minutes).

  The trial bench, with the 20 ps steady run, gave these figures with `signoff sim` at four points
  (schematic, one shared core).

  | Figure | ss 125 °C, old bench | ss 125 °C | ss −40 °C | ff −40 °C | tt −40 °C |
  |---|---|---|---|---|---|
  | div32_cpu_minutes | 6.37 | 1.72 | 2.29 | 2.25 | 2.33 |
  | fmax_in_ghz | 7.8 | 5.6 | 5.4 | 5.6 | 5.6 |
  | period_diff_ps | 0.077 | 0.086 | 0.076 | 0.031 | 0.071 |
  | setup_margin_ps | 322.2 | 321.6 | 272.1 | 580.7 | 459.7 |
  | hold_margin_ps | 465.4 | 466.4 | 491.4 | 279.6 | 363.7 |
  | release_delay_ns | 3.146 | 3.147 | 3.255 | 2.976 | 3.073 |

  The worst figures of the CI run of e0c9896 were 272.5 ps setup margin (ss −40 °C), 278.5 ps hold
  margin (ff −40 °C), 0.099 ps period difference (tt −40 °C) and 5.4 GHz (ss −40 °C). The margins
  moved by 1.1 ps or less with the window resolution and the step. A divider faster than 5.6 GHz
  now reads 5.6.
- **The dco bench at a coarser step, tried and set aside.** Half of the dco bench's 1.05 µs of
  simulated time goes to starts with PVT units off, whose bank node takes about 100 ns to settle at
  ss and 125 °C, while a PVT change that clears units settles in 24 to 74 ns. A rework of the bench
  on a branch took the PVT bits from single-bit clears inside the slow chain and ran the chains at
  10 ps. It took 6.7 to 7.0 CPU minutes at ss and 125 °C, but at ff and −40 °C ngspice cut about a
  tenth of the 10 ps steps short, and the window halves then differed by up to 11 ppm at five to
  eleven code sets against the 0.2 LSB gate (about 3.8 ppm there). At 8 ps five sets still failed,
  and a looser trtol cured the halves but moved the 31/32 carry from 19.2 to 15.5 ppm. Back at the
  loops' 5 ps step the reworked bench took 13.3 CPU minutes at ss and 125 °C and 16.8 at ff and
  −40 °C, no better than the bench it would replace, and its acquisition step ratio at ss and 125 °C
  read 1.022 against 1.048 for a reason not found, so the bench was left as it was (signoff sim runs,
  schematic, on a machine loaded by other runs).
- **The CI run of commit 6372de2.** `.ci/run` on a clean clone took 4790 s, with the spec check
  at 4385 s and the faults check at 381 s. The spec check's work came to about 480 CPU minutes, and
  the same decks took about a third more CPU than in runs on a lightly loaded machine. Every long
  run starts at once with a nice level between −6 and −8, so the tt loop's first preset round got
  about a third of a core (15.5 minutes against 5.0 in a signoff sim run), and the three loops and
  the settle run at ff then ended the check alone. The detector decks took up to 16.3 minutes of
  wall time at sign-off's own level, past the 15-minute limit of the landed commit before it, which
  is the likely cause of that landing's FAIL; their limit now covers the whole check.
- **The tank deck read 640 ppm off the whole loop.** In the CI run of 6372de2 the first preset round
  missed its target at every corner (41 against 69 at tt, 31 against 23.6 at ss, 27 against 3.2 at
  ff), which cost a round of two 90 ns whole-loop runs each. The open-loop tank deck had no
  decoupling on avdd and dvdd and read the frequency 6 to 14 ns after the start, before the bank mid
  nodes settle. At tt and codes 5/11/41 it read 3.200241 GHz at 75 to 90 ns without the decoupling
  and 3.202244 GHz with kauri's 100 pF and 50 pF, against 3.20229 GHz interpolated from the whole-loop
  runs at 35 and 47. The short window alone moved the reading by 70 ppm. The tank search now steps
  PVT and acquisition on short runs and places the tracking code from one settled run (60 to 80 ns)
  with kauri's decoupling. Its first pair bracketed the target at every corner: 29/41 against 35.29
  at tt, 15/27 against 23.66 at ss and 29/41 against 38.32 at ff (tank search and first round run
  alone through the loop bench's functions on the CI run's corner netlists, schematic). At ff the
  search now lands on acquisition code 22 with the tracking code near mid-range, where the CI run
  preset 23 and 3.25.
- **A threshold walk longer than the offsets need.** Each preset round of neighbouring codes walked
  the reference 2 ps a cycle from 16 ps beyond the walk's centre, 17 cycles, while the loops' mean
  thresholds were 2.1, 2.4 and 1.8 ps at tt, ss and ff (CI run of 6372de2) and the detector bench's
  largest offset over its mismatch samples was 6.2 ps. The walk now starts 12 ps beyond its centre and runs 13 cycles, on the same
  2 ps grid, which takes 40 ns off each of the two runs of the round.
- **Priorities in proportion to the work left.** With every run's CFS weight in proportion to its
  serial work left, the tt loop's first preset pair got about a third of a core each in the CI run of
  6372de2, because the six dco runs, three model runs and three settle runs each claimed a nice
  level within two of the loop's. The weight now grows with the square of the work left (six nice
  levels for twice the work), so the tt loop starts at nice −15 and the ss and ff loops near −12,
  and the shorter runs share what is left. No run drops below nice 0, because sign-off's own
  detector decks run there and can't lower theirs, and a loop in its last minutes would otherwise
  queue behind a dozen of them.
- **The DCO law fitted twice at each corner.** The model and settle benches each fitted the same
  law from the same netlist at the same corner, about five CPU minutes a fit. The law is now fitted
  once for a netlist at a corner and kept in build/shared_law, and the other bench waits for it on a
  file lock. A planted fault changes the netlist, so a fault's run fits its own law.
- **Two keys for one law.** The first shared law was keyed on the netlist file as sign-off writes
  it, and sign-off heads each bench's netlist with the bench's name, so the model and settle runs
  at tt (signoff sim, side by side) took two locks and each fitted the law. The key now leaves out
  comment lines, and the rerun fitted the law once in the settle run and read it in the model run,
  whose figures equalled those of the CI run of 6372de2.
- **A slow settle at ff.** In the same run the settle bench locked at tt and ss after 206 and 220
  cycles, but at ff only after 460. The proportional pass left the phase on one side of the
  threshold, and the tracking gear's decisions were all early for about 300 cycles while the
  integrator took up the residue at 2^-8 LSB a cycle, because one tracking LSB moves the phase only
  about 0.2 ps a cycle at ff. That is the behaviour DR-27 describes for the tracking entry. The run
  now stops at 800 cycles, so a run that never settles ends with locked = 0 inside the bench limit.
- **The settle deck's divider tail.** In the CI run of commit 6372de2 the settle bench took 20.8,
  20.8 and 37.5 CPU minutes at tt, ss and ff. Its closed deck kept three TSPC stages, the retiming
  flop and the toggle stage of div32 on transistors, clocked by q0 from the oscillator model, so
  q0 and its stages switched every 625 ps through the whole run. The ff deck needed 439k time points
  (110k rejected) for 5.55 µs. The oscillator model now runs div32's counter itself, with the
  presets, the release on the second clk edge with div_rst_n high, the retiming of the ripple
  output and the toggle stage. It drives the retiming flop's inner node m and div_tog, and the
  flop's own output stage, copied from the netlist, drives div into the detector. A tail run of
  64 ns keeps the transistor stages and times m and div_tog from q0 as the median over five edges,
  because single edges scattered by about 1 ps. The model emits each edge early by the
  co-simulation delay and half its ramp, and it logs an edge it could not send in time, a code
  change that would move an edge already sent, and any drop of an enable or of div_rst_n. The bench
  fails on each of these. With div_preset at 13 (scratch decks at ff, the logic held in reset) the
  model's first three div edges came at 7.055, 15.805 and 25.805 ns and the transistor tail's at
  7.680, 16.429 and 26.429 ns, the same 625 ps apart as with div_preset at 0. The tail deck's front
  end releases one clk edge later, and the phase run places the edge in the closed deck's own mode.

  A linear ramp on div itself, with the tail's 20 to 80 % time (231 ps at ff) and its mid-rail
  timing, moved the detector's flip. In open-loop walks at ff (0.1 ps a cycle, scratch decks on the
  netlist of the CI run) the flip lay at about 3.2 ps with that ramp, 2.65 ps with the transistor
  tail and about 2.7 ps with m driving the output stage, which is within the walk's 0.5 ps scatter
  of the phase error. The step stays at 100 ps. A walk at 250 ps flipped at about 2.6 ps, but the
  scatter can't resolve a few tenths of a picosecond, and only about 40 % of the closed run's
  points lie between the edges (82 ps a step there at tt), so 250 ps would save under a minute a run.

  | Figure | tt | ss | ff |
  |---|---|---|---|
  | cycles_to_lock | 190 (206) | 286 (220) | 398 (460) |
  | final_mean_ps | 2.61 (2.36) | 2.34 (2.45) | 2.50 (2.42) |
  | final_spread_ps | 0.62 (0.41) | 0.79 (0.51) | 0.57 (0.80) |
  | Closed run points | 79k (182k) | 93k (178k) | 136k (439k) |
  | Closed run, ngspice seconds | 74 | 99 | 164 |
  | settle_cpu_minutes | 7.54 (20.83) | 7.96 (20.66) | 9.37 (37.53) |
  | settle_wall_minutes | 6.52 (57.0) | 7.14 (57.2) | 8.30 (73.0) |

  The figures come from `signoff sim signoff/kauri.toml settle --corner CORNER` (behavioural DCO and
  divider, other blocks schematic), one corner at a time on two cores, with the CI run of 6372de2 in
  parentheses. Every run locked. The block fits now take about 6 of the bench's CPU minutes. The
  lock cycle moves by tens of cycles with sub-picosecond changes, because it follows where the
  proportional pass leaves the phase. At ff the logic spent 21 cycles in the pull-in, 145 in the
  proportional pass, 22 in the halving schedule and 244 in the tracking gear. There the decisions
  were early from about cycle 190 to 410, with the phase error at −1 to −3.6 ps against a threshold
  near 2.5 ps, while the integrator took up the pass's residue at 2^-8 LSB a cycle, as in the CI
  run.
- **The model fault broke the DCO's swing floor at ss.** In the CI run of 6372de2 the series
  capacitors at four times their area loaded the tank so far that the DCO settled at 0.332 V per
  side on the PVT top at ss, below the 0.35 V floor that the DCO law now holds every window to, so
  the model bench stopped there without a figure and sign-off counted no catch. The planted model
  fault is now the pad capacitors at a quarter of their area, which raise the tracking units'
  coupling without that loading: 8.00, 7.53 and 8.76 MHz at tt, ss and ff against the 5 MHz limit
  (model bench on a patched copy, signoff sim, schematic).
- **The dco bench's code buffers stood in for.** In the CI run of 6372de2 the dco bench took 20.0
  to 22.4 CPU minutes a run, against the plan's 4, and the 17 kit buffers (sky130_fd_sc_hd__buf_2)
  on its code and enable lines took close to half of it. Every code line and bias_en is now driven
  by a switch to dvdd or ground with the cell's on-resistance at that rail, and loaded by the cell's
  output capacitance. The bench reads both from a DC and an AC run of the cell at its own corner,
  for example 2101 Ω high, 570 Ω low and 1.72 fF at tt and −40 °C, and 1836 Ω, 475 Ω and 1.65 fF
  at ff and −40 °C. dco_en keeps the cell, because the start is timed from its edge. A first
  stand-in without the capacitance moved a carry's departure from superposition by up to 1.74 ppm
  at tt and −40 °C, because 1.4 to 1.9 fF is about the gate of one tracking switch.

  We compared the bench with the same bench with the cell on every line (`DCO_DRIVE=cell`), whose
  figures equal those of the CI run of 6372de2 exactly, and with the cell bench whose seed was
  raised by 1 % (50.5 µV), which changes nothing but the numerical history of the runs (signoff
  sim, schematic). The moves are against the cell bench, and an LSB is the point's smallest
  tracking LSB (20.0 ppm at tt and −40 °C, 23.3 ppm at ss and 125 °C).

  | Move against the cell bench | Stand-in, tt −40 °C | Stand-in, ss 125 °C | Seed +1 %, tt −40 °C |
  |---|---|---|---|
  | Largest move of a code set's frequency | 2.15 ppm | 0.95 ppm | 2.00 ppm |
  | Spread of those moves (rms) | 0.67 ppm | 0.36 ppm | 0.60 ppm |
  | Largest move of a single tracking step | 0.045 LSB | 0.044 LSB | 0.101 LSB |
  | Largest move of a carry's departure from superposition | 0.071 LSB | 0.049 LSB | 0.206 LSB |
  | Tracking LSB at either band | 0.0008 LSB | 0.0003 LSB | 0.0008 LSB |
  | trk_step_min_ppm | −0.55 ppm | −0.49 ppm | −0.80 ppm |
  | trk_step_max_ppm | −0.07 ppm | +0.22 ppm | +0.58 ppm |
  | trk_carry_err_max_ppm | −0.93 ppm | −0.09 ppm | +1.32 ppm |
  | acq_step_max_ratio | +0.0011 | −0.0002 | |
  | swing_min_v, start_ns, vmax_v | 0.01 mV, 0.2 ps, 0.07 mV | 0.02 mV, 0.3 ps, 0.06 mV | |
  | dco_cpu_minutes | 8.2 (14.7 with the cells) | 6.9 (12.3 with the cells) | 14.8 |

  So the stand-in moves the steps and carries less than the bench's own resolution does, which a
  1 % change of the seed shows. Its frequencies move by up to 2.2 ppm. A carry's departure takes in
  code 0's window about four times over, so it is the least settled of these figures. At ff the
  windows scatter more. Against the CI run the stand-in moved the frequencies by up to 3.2 ppm, a
  carry's departure by up to 0.64 LSB at ff and −40 °C (trk_carry_err_max_ppm 4.64 to 13.88), and
  trk_step_min_ppm at ff and 125 °C from 15.53 to 14.90 ppm, below the 15 ppm row.
  The cell bench with its seed raised by 1 % read 15.22 ppm there, and moved trk_carry_err_max_ppm
  by 3.0 ppm, so the row's margin at ff and 125 °C (0.53 ppm in the CI run) is within the bench's
  own resolution, with the cells as with the stand-in.

  The tracking lines therefore keep the cell, and only the PVT and acquisition lines and bias_en
  are stood in for. With that bench the smallest tracking step at ff read 15.69 ppm at −40 °C and
  15.35 ppm at 125 °C, and every dco row at ff was met, in 8.9 and 7.9 CPU minutes (`signoff sim
  signoff/kauri.toml dco --corner ff`, schematic, beside two loop runs).

  The step-rule runs keep the cells, because with the stand-in their operating point, found with
  the DCO enabled, had not converged at ff and −40 °C after 5.5 CPU minutes of its transient
  operating point, and that run was stopped.
- **The dco bench's decks three at a time.** The bench runs three decks at once where the machine
  has the cores, longest first, so the PVT sums run one after another beside the slow and fast
  chains, and the pair and the step-rule runs follow. A run's serial work is then the drive deck,
  the fast chain, and the pair or the step-rule runs, 2.9 to 4.3 CPU minutes in the signoff sim runs
  at the six points, where the whole run took 6.9 to 10.1 CPU minutes and 2.9 to 4.3 minutes of wall
  time on a machine with other runs on it. Its priority is now set from 4.3 minutes instead of 18.
  That is still about twice the plan's 4 CPU minutes a run. The holds were left as they were,
  because the drift at ss and 125 °C (0.11 LSB at the pair's start against the 0.2 LSB gate) leaves
  little room, and a step's error follows the drift left between code sets more than the halves.
- **The CI run of commit 69721fb.** `.ci/run` on a clean clone (empty HOME, nothing else running)
  ended green after 3029 s, the spec check 2602 s and the faults check 408 s, half a minute over the
  50-minute budget. The spec check's work came to about 310 CPU minutes against 480 in the CI run of
  6372de2. The tt loop's preset decks ran at nice −15 with about 96 % of a core each, and the three
  loops ended together at 42 to 43 minutes. About 50 ngspice processes ran at once in the first
  half (18 of them dco decks, three a run), and the dco bench took 11.5 to 13.8 CPU minutes a run
  against 7.9 and 8.9 at ff in a signoff sim run beside two loops, so a full machine costs each deck
  about half as much again. Near the end the ff loop's closed run, 17 cycles, had dropped its
  priority with its cycles to nice 0 and took 16 minutes at about half a core. The faults check's
  longest run was the model fault's DCO law, whose one chain of code sets took 6.1 minutes.
- **The law's chain in two.** The law's tracking and acquisition code sets now run as two decks side
  by side, each from its own coarse settle and hand-over, and the model bench runs four block decks
  at once. In signoff sim runs of the model bench at tt and ss (schematic, beside one another) the
  two chains took 4.2 and 4.9 minutes of wall time at tt, against 6.1 for the one chain in the
  faults check of CI 69721fb. bw_mhz moved from 2.20085 to 2.20075 at tt, from 2.17413 to 2.17423
  at ss and from 2.23383 to 2.23321 at ff (a run alone), the cold lock at ss and ff from 10.86 and
  10.94 to 9.90 and 10.68 us and the relock from 0.78 and 0.80 to 0.75 us; the RTL cases move by
  tens of cycles with such small changes of the plant.
- **The tank search's start.** The tank search started at codes 8/15/32 and took a short run and two
  settled runs at tt, because the first settled run moved the acquisition code. It now starts at
  the tt codes 5/12/32 and took one short and one settled run there, and it still found 1/12/21 at
  ss in two runs instead of four and 9/22/35 at ff in four instead of three (tank search alone
  through the loop bench's functions on the corner netlists of CI 69721fb), so the longest chain of
  the check loses one settled run. A loop run at ff from the new start (signoff sim, schematic)
  gave every figure of CI 69721fb again.
- **A loop's closed run starved at the end.** In the same CI run the loops lowered their priority as
  their closed runs' cycles passed, so the ff loop's 17-cycle closed run reached nice 0 beside
  about 16 dco decks and the detector decks, took 16 minutes at about half a core and ended the
  check with the tt loop. The loops now keep the level of their preset rounds until they end,
  because they are the check's longest serial chains and the dco and detector decks can fill the
  cores around them. This change comes after the CI run and has not been measured in a whole run.
- **A plain deck's run time.** The detector bench is a plain deck, and ngspice's own `rusage time`
  is no CPU figure: on a core shared with a busy loop (both bound to one core by taskset) a deck
  printed a total analysis time of 5.12 s against 1.51 s of user and 1.05 s of system time from
  `/usr/bin/time`, so it counts wall time. The deck now reads its own CPU and wall minutes from
  `/proc` through a short script started by a backquote in its control block, which finds the
  ngspice process above its shell; a failure leaves fewer than two numbers and the deck quits with
  an error. In a signoff sim run of the bench at tt (20 decks on 8 cores) each deck printed 0.27 to
  0.29 CPU minutes, and the 20 summed to 5.6 minutes against 5.6 minutes of user time for the
  whole command.
- **The CI run of commit f7942d3.** `.ci/run` on a clean clone (empty HOME, nothing else running)
  ended green after 1101 s: the spec check 916 s for about 120 CPU minutes and the faults check
  174 s. It is the first whole run of the law in two chains, the tank search from the tt codes and
  the loops holding their level. The loops ended at 11 to 13 minutes and the dco and settle runs
  ended the check at about 15, and the model fault's laws took 2.6 to 2.9 minutes. Every figure of
  the CI run of 69721fb came out again, except those that follow the DCO law: the model's
  bandwidth by 0.03 % at most, the cold lock at ss and ff (9.90 and 10.68 us against 10.86 and
  10.94), the relock at ss and ff (0.75 us against 0.78 and 0.80), and the settle runs' lock after
  201, 182 and 314 cycles against 190, 286 and 398. Each run took 2.3 to 3.1 times less CPU than
  the same run in CI 69721fb on another machine of the same kind; the CI run of f30c9bb at its
  landing, with the same benches but for the detector deck's timing lines, took 2872 s, so the
  fall from 2872 to 1101 s lies in the machine, not in the changes.
- **Over the detector-deck ceiling.** The CI run of commit a992561 (`.ci/run` on a clean clone,
  empty HOME, nothing else running) ended green after 1696 s, but its 216.3 CPU minutes are 583
  detector decks of 0.371 minutes against the ceiling of 450. The dco bench's direct carry walk
  took 7.6 to 8.8 CPU minutes a run against 4.4 to 5.3 for the superposed walk, and the restored
  series-capacitor fault runs the model bench, with a DCO law of its own, at three corners (8.4 to
  9.3 CPU minutes a run). The model bench now fits the DCO law that the settle bench reads, so its
  share grew while the settle bench's fell. Nothing has yet taken those minutes back, and
  `ci_decks` stays on the pending list. The levers seen so far are the dco bench's fastest band,
  where the 5 ps step grid beats with the period and forces 8 ns windows (3.5 to 4.7 CPU minutes
  of its fast chain), and the two tracking-bank faults, which share their target row and their
  bench.
- **Path fits stored by content.** The detector, divider and outbuf fits take about 1.5 CPU minutes
  of each model run, and the six fault runs of the two tracking-bank faults repeated them, although
  neither patch touches a cell they simulate. Each fit is now stored in build/path_fits, which
  sign-off copies into the faults check, under a key of all that it can depend on: the corner's
  header, the supply, the text of the subcircuits reachable from the cells its decks instantiate,
  the parent files they include or read (div32.spice, whose wire loads the detector's output stage
  copies) and the source of `kauri/fit_path.py` and the modules it uses, with comments left out.
  The cells are listed in `fit_path.FIT_CELLS`. A fresh fit checks each of its decks against that
  list and fails, storing nothing, on a cell or an included file outside its key, so a deck that
  grows a new cell can't read a stale fit. A patch to dco_core or the banks keeps every key, and a
  patch to any cell on the detector's, divider's or buffer's path refits that fit.
- **The law at the loops' 5 ps step, tried again and undone.** We ran the law's chains at 5 ps with
  the trapezoidal correction and compared them with 2.6 ps in signoff sim runs of the model bench at
  tt, ss and ff (schematic, commit 1432107 at 2.6 ps and d07b34e at 5 ps).

  | Figure | tt 2.6 ps | tt 5 ps | ss 2.6 ps | ss 5 ps | ff 2.6 ps | ff 5 ps |
  |---|---|---|---|---|---|---|
  | f0 (GHz) | 3.565105 | 3.565216 | 3.375348 | 3.375330 | 3.760645 | 3.761158 |
  | PVT unit (1e-3) | 30.979 | 30.985 | 32.458 | 32.458 | 29.867 | 29.892 |
  | acq0 (1e-3) | 2.1632 | 2.1640 | 2.3761 | 2.3750 | 1.9720 | 1.9730 |
  | acq1 (1e-3) | 4.3033 | 4.3073 | 4.7154 | 4.7149 | 3.9690 | 3.9772 |
  | acq2 (1e-3) | 8.6167 | 8.6172 | 9.4512 | 9.4549 | 7.9417 | 7.9494 |
  | acq3 (1e-3) | 17.199 | 17.207 | 18.909 | 18.909 | 15.806 | 15.822 |
  | acq4 (1e-3) | 34.433 | 34.446 | 37.832 | 37.836 | 31.668 | 31.710 |
  | trk0 (1e-3) | 0.058776 | 0.058043 | 0.059679 | 0.059294 | 0.060323 | 0.061190 |
  | trk1 (1e-3) | 0.12483 | 0.12608 | 0.12282 | 0.12290 | 0.12570 | 0.12506 |
  | trk2 (1e-3) | 0.26003 | 0.25961 | 0.25509 | 0.25525 | 0.26017 | 0.25962 |
  | trk3 (1e-3) | 0.51949 | 0.51938 | 0.51252 | 0.51199 | 0.52389 | 0.52500 |
  | trk4 (1e-3) | 1.0342 | 1.0353 | 1.0210 | 1.0213 | 1.0464 | 1.0437 |
  | trk5 (1e-3) | 2.0743 | 2.0746 | 2.0327 | 2.0337 | 2.1170 | 2.1154 |
  | Tracking LSB at the carries (ppm) | 32.249 to 32.311 | 32.259 to 32.322 | 31.713 to 31.773 | 31.717 to 31.778 | 32.738 to 32.802 | 32.710 to 32.774 |
  | Tracking carry misses from 1, 3, 7, 15 and 31 (LSB) | 0.00, 0.13, 0.17, 0.08, 0.17 | 0.00, 0.14, 0.15, 0.08, 0.17 | 0.00, 0.11, 0.15, 0.09, −0.08 | 0.00, 0.13, 0.17, 0.09, −0.09 | 0.00, 0.10, 0.20, 0.11, 0.498 | 0.00, 0.13, 0.17, 0.12, 0.490 |
  | Acquisition carry miss (LSB) | −0.001 | −0.001 | 0.000 | 0.000 | −0.001 | −0.001 |
  | Largest window drift (LSB) | 0.080 | 0.068 | 0.115 | 0.129 | 0.081 | 0.074 |
  | Lock codes | 6/25/23.82 | 6/25/24.03 | 2/19/43.40 | 2/19/43.17 | 12/10/44.38 | 12/10/45.09 |
  | trk_step_ps | 0.26131 | 0.26159 | 0.28660 | 0.28678 | 0.23548 | 0.23492 |
  | bw_mhz | 1.8512 | 1.8485 | 1.8228 | 1.8257 | 1.2277 | 1.2165 |
  | peaking_db | 1.0763 | 1.0774 | 1.0885 | 1.0873 | 1.4779 | 1.4889 |
  | rj_ps | 0.4545 | 0.4547 | 0.2981 | 0.2982 | 1.003 | 1.009 |
  | relock_us | 0.75 | 0.81 | 0.70 | 0.69 | 1.39 | 1.40 |
  | cold_lock_us | 10.21 | 9.62 | 9.83 | 9.88 | 9.88 | 9.60 |

  The slopes held: the tracking LSB moved by 0.085 % at most, every window and carry gate passed at
  both steps, and bw_mhz moved by 0.9 % at most (ff). The level did not. f0 moved by +31, −5 and
  +137 ppm and the PVT unit by up to 0.09 % (ff), as in the first trial, so the lock codes moved by
  0.2 to 0.7 tracking LSB. At 5 ps the loaded DCO departs from (ωh)²/12 by up to 137 ppm, which is
  outside the plan's rule for a corrected frequency (2.6 ps, checked by the dco bench), so the law
  stays at 2.6 ps and gives up about 40 CPU seconds a model run. The worst tracking carry at ff
  misses by 0.498 LSB at 2.6 ps against its gate of 0.5, so that gate has almost no margin.

- **The model bench's run time.** We ran the model bench at each corner before and after the
  stored path fits and the law at 5 ps, and then with the tracking bank's pad fault
  (tests/faults/trk_pad_quarter.patch) in a copy of the project that kept build/, as the faults
  check sees it. The fault runs read all three path fits, fitted the law and the noise again and
  failed track_bandwidth_max with 8.16, 7.01 and 6.65 MHz (8.17, 7.01 and 6.56 before). The figures
  are the bench's model_cpu_minutes (signoff sim, schematic, one corner at a time, commit 1432107
  before and d07b34e after).

  | Run | tt | ss | ff |
  |---|---|---|---|
  | Spec run, before | 5.99 | 6.51 | 7.30 |
  | Spec run, after | 5.53 | 6.54 | 6.19 |
  | Fault run, before | 5.78 | 6.26 | 7.69 |
  | Fault run, after | 4.17 | 4.96 | 4.49 |

  A dco bench ran beside these runs, and the same decks took up to 40 % more CPU from one run to
  the next, so a difference of less than about 10 % is noise. The spec run at ss shows no gain
  because its noise and wake decks took 26 s more than before. With the law back at 2.6 ps, each
  fault run keeps the saving of the path fits (82 to 118 CPU seconds here) and the spec runs save
  nothing. Over the six fault runs of CI that is about 10 CPU minutes at this machine's speed and
  about 35 detector decks at CI's (a model run took 8.0 to 9.4 CPU minutes there against 6.0 to 7.3
  here).
- **The deck ceiling, second attempt.** The CI run of commit 0f09f53 (`.ci/run` on a clean clone,
  empty HOME, nothing else running) ended green after 1702 s with 217.9 CPU minutes, 548 detector
  decks of 0.398 minutes against the ceiling of 450. The tracking-bank faults read the stored path
  fits and took 6.8 to 7.4 CPU minutes a model run against 8.4 to 9.4, and the faults check fell
  from about 53 to about 43 CPU minutes. The dco bench's new walk, which resolves every step to
  0.2 ppm, took 53 CPU minutes over its six runs against 49, and the loops 53 against 50.5, so the
  whole run's CPU minutes barely moved, and most of the fall in decks comes from the slower deck.
  The law at 5 ps, which would have saved about 40 CPU seconds a model run, was undone (above).
  The remaining work is spread over benches that each need what they run: the three loops (53),
  the dco bench (53, its walk set by the 0.2 ppm resolution), the model and settle benches with
  their shared law (31), the sixty detector decks (23) and the two tracking-bank faults (about 42,
  each fitting the law and the noise of its own DCO at three corners). `ci_decks` stays on the
  pending list with this figure.
- **One chain for the law's tracking and acquisition bits (third attempt at the ceiling).** The
  law ran its tracking and acquisition walks as two chains, each with its own 70 ns settling run at
  10 ps and its own 24 ns hand-over at 2.6 ps. The tracking walk ends at 0/0/32, where the
  acquisition walk starts, so they now run as one chain after one settling run and one hand-over,
  which takes about 70 ns at 10 ps and 24 ns at 2.6 ps off every law fit (nine a CI run: three in
  the spec check and six in the tracking-bank faults). The chain at the law's step is now the model
  bench's longest deck, about 100 s alone. Against the law of the CI run of 0f09f53 (model bench at
  tt, ss and ff run side by side, signoff sim, schematic, model) f0 moved by 0.07 ppm at most, the
  tracking weights by 0.10 % at most (trk0 at ff), the acquisition weights by 0.56 % at most (acq0 at
  tt, about 0.2 tracking LSB), the worst carry miss at ff from 0.498 to 0.482 LSB and the largest
  window drift by 0.016 LSB. bw_mhz moved by 0.4 % at most (1.8508, 1.8235 and 1.2329 MHz) and rj_ps
  by 0.3 % (0.455, 0.298 and 1.000 ps). The cold lock and relock, which move by tens of cycles with
  any change of the plant, read 11.28, 9.83 and 10.38 us and 0.81, 0.75 and 1.39 us.
  The CI run of commit 018cc4d (`.ci/run` on a clean clone, empty HOME, nothing else running)
  gave the same model figures and ended green after 1597 s with 204.5 CPU minutes, 515 detector
  decks of 0.397 minutes, against 548 for 0f09f53 and 583 for a992561. The tracking-bank faults'
  model runs took 5.3 to 5.8 CPU minutes against 6.8 to 7.4, and the faults check about 35 CPU
  minutes against 43. The settle bench, which reads the same law, locked after 236, 189 and 342
  cycles at tt, ss and ff, against 252, 174 and 178. After these three attempts the ceiling is still
  missed by 65 decks before the drawn core and the flow, and no bench holds a share that a change of
  step or schedule alone could take back: the loops, the dco bench's walk and the faults' law and
  noise fits are each set by a resolution or a row they must show.
  The CI run of commit ea11bbe, in which the law and the path fits share one store
  (`kauri/runs.py`, `stored`) and no figure moved, ended green after 1536 s with 197.4 CPU minutes,
  503 decks of 0.393 minutes, with the fault runs at 4.9 to 5.4 CPU minutes.
