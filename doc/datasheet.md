# Kauri datasheet

Kauri is a 3.2 GHz integer-N bang-bang digital PLL for the command path and DQS strobe timing of a
DRAM PHY, built on SKY130. It multiplies a 100 MHz reference by 32 with an NMOS cross-coupled LC
DCO tuned by three switched MIM banks, a sense-amplifier bang-bang detector, a CML and TSPC divider,
and a controller at the reference rate that calibrates the banks by gear shifting and then tracks
with a proportional-integral filter.

Every figure below names the run that made it. Nothing is drawn or extracted yet, so transistor
figures are schematic figures.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply (avdd, dvdd) | 1.8 V ± 5 % |
| Temperature | −40 to 125 °C |
| Reference | 100 MHz |
| Output | 3.2 GHz, N = 32 |
| Coil | 1 nH differential pi model, Q of 10 to 12 at 3.2 GHz, outside the drawn circuit |
| Supply feed assumed | 1 nH and 0.5 Ω per domain, with on-chip MIM decoupling of 100 pF (avdd) and 50 pF (dvdd) |

## Pins

| Pin | Dir | Domain | Function |
|---|---|---|---|
| ref_in | in | dvdd | 100 MHz reference. The benches drive it from a kit inv_2 through 10 fF of wire, and the detector offset and loop rows hold for that edge; a slower edge moves the detector's threshold |
| clk_out | out | avdd | 3.2 GHz output, rail to rail, low in standby |
| clk_ref | out | dvdd | Buffered reference for the controller |
| late, div_tog | out | dvdd | Detector decision and divider toggle, to the controller |
| pvt[3:0], acq[4:0], trk[5:0] | in | dvdd | Bank codes from the controller; a higher code lowers the frequency |
| dco_en, bias_en, div_rst_n, preset[3:0] | in | dvdd | Analog control from the controller. div_rst_n is taken by a flop on the next rising edge of clk_ref, and its fall resets the divider at once |
| avdd, dvdd, vss | supply | | avdd feeds the DCO, bias, CML divider and output buffer, dvdd the rest |

The controller's own ports and registers are listed in `doc/registers.md`.

## Performance

Transistor figures are schematic figures. Model figures come from the behavioural model, whose
plant is fitted to block runs made by the model bench at the same corner. The loops and the dco
bench run at a 5 ps maximum step, and the loops find their presets in their own deck. The Source
column names the bench and the run. "CI 681bb3e" is the CI run of this version, `.ci/run` on a
clean clone of commit 681bb3e, which ran every bench at every point. Its dco, bias, divider and
detector figures that were compared (the worst of each row) equal those of CI ea11bbe, the run of
the same blocks before the release flop, whose name those rows keep.

| Parameter | Condition | Value | Specification | Source |
|---|---|---|---|---|
| Lowest frequency, every bank full | tt, ss, ff at −40 and 125 °C | 2.696 to 3.062 GHz | ≤ 3.14 GHz | dco bench, CI ea11bbe, schematic |
| Highest frequency, every bank empty | same | 3.372 to 3.759 GHz | ≥ 3.26 GHz | dco bench, CI ea11bbe, schematic |
| Overlap of adjacent PVT bands | same | 108.8 to 131.3 % of a PVT step | ≥ 25 % | dco bench, CI ea11bbe, schematic |
| Tracking LSB, mean over the code | lowest and highest band, same points | 20.3 to 32.6 ppm | 15 to 40 ppm | dco bench, CI ea11bbe, schematic |
| Tracking step, every carry and bit 0 at both ends measured directly | same | 19.4 to 33.9 ppm, each resolved to 0.2 ppm or better (0.05 to 0.20 ppm) | 15 to 40 ppm | dco bench, CI ea11bbe, schematic |
| Range margin after the estimated wiring shift (0.29 to 0.57 %) | same | 2.96 % at the top (ss 125 °C), 2.85 % at the bottom (ff 125 °C) | ≥ 2 % | dco bench, CI ea11bbe, schematic |
| Acquisition step, largest over mean | highest band, same points | 1.047 at most | ≤ 1.2 | dco bench, CI ea11bbe, schematic |
| Settled swing per side, every code set | same | 0.382 V at least (ss 125 °C) | ≥ 0.35 V | dco bench, CI ea11bbe, schematic |
| Start, dco_en to 90 % of the swing, slowest codes, 50 µV seed | same | 5.1 to 16.6 ns | ≤ 60 ns | dco bench, CI ea11bbe, schematic |
| DCO current | same | 8.3 to 12.5 mA | | dco bench, CI ea11bbe, schematic |
| Largest voltage on a 1.8 V device in the DCO bench | same | 1.925 V | ≤ 1.95 V | dco bench, CI ea11bbe, schematic |
| Bias start from a supply ramp, no nodeset | same | started, settled within 0.16 us, ib_dco 86 to 130 µA | started, ≤ 2 us | bias bench, CI ea11bbe, schematic |
| Detector offset, 20 mismatch seeds, div from the divider's own output stage | tt, ss, ff | 6.15 ps at worst (ss) | ≤ 15 ps | bbpd bench, CI ea11bbe, schematic |
| Divider: retiming setup and hold margins, 0.35 V per side in | tt, ss, ff at −40 and 125 °C | 272.9 ps and 278.3 ps at worst | ≥ 0 ps and ≥ 50 ps | div32 bench, CI ea11bbe, schematic |
| Divider: difference of successive divided periods | same | 0.099 ps at worst (tt −40 °C) | ≤ 0.2 ps | div32 bench, CI ea11bbe, schematic |
| Divider: highest input frequency | same | 5.4 GHz at worst (ss −40 °C), 5.6 GHz (the search's top) elsewhere | ≥ 4.7 GHz | div32 bench, CI ea11bbe, schematic |
| Divider alone: release delay from its rst_n_ref input, preset 0 | same | 2.97 to 3.25 ns | | div32 bench, CI ea11bbe, schematic |
| Divider release from the reference edge on which the release flop takes div_rst_n, preset 0 | tt, ss, ff | 3.20, 3.45 and 3.11 ns | | model bench fit, CI 681bb3e, schematic |
| Tracking bandwidth, closed loop −3 dB | tt, ss, ff | 1.85, 1.82 and 1.23 MHz | 1 to 5 MHz | model bench, CI 681bb3e, model |
| Peaking | tt, ss, ff | 1.08, 1.09 and 1.47 dB | ≤ 2 dB | model bench, CI 681bb3e, model |
| rms time error at the detector (sigma of the linearisation) | tt, ss, ff | 0.61, 0.67 and 0.83 ps | | model bench, CI 681bb3e, model |
| Random jitter, 10 kHz to 50 MHz, an estimate from simulated sensitivities and device noise | tt, ss, ff | 0.45, 0.30 and 1.00 ps rms | ≤ 2 ps | model bench, CI 681bb3e, model |
| Cold lock from reset, div_preset = 10, worst of four restart phases, controller outputs at the reference edge | tt, ss, ff | 12.22, 9.59 and 10.38 us | ≤ 20 us | model bench, CI 681bb3e, model |
| The same with every controller output 5 ns after its edge, the latest that its constraints allow | tt, ss, ff | 10.07, 10.01 and 12.71 us | ≤ 20 us | model bench, CI 681bb3e, model |
| Relock after standby, div_preset = 10, worst of four restart phases, sleep at 30 us, controller outputs at the reference edge | tt, ss, ff | 1.19, 0.80 and 1.28 us | ≤ 2 us (stretch 1 us, missed at tt and ff) | model bench, CI 681bb3e, model |
| The same with every controller output 5 ns after its edge | tt, ss, ff | 1.19, 2.18 and 1.49 us (missed at ss, on the pending list) | ≤ 2 us | model bench, CI 681bb3e, model |
| Lock in 40 cycles from 5 ps beyond the threshold, kp_wake = 3 | tt | locked, last 16 cycles within 0.30 ps of their mean | locked | loop bench, CI 681bb3e, schematic |
| Lock, ten cycles from 3 ps beyond the threshold at normal gains | ss, ff | not locked: one run of ten equal decisions while slewing, a fault of that start (see the pending list) | locked | loop bench, CI 681bb3e, schematic |
| Settling from 8 tracking LSB and 150 ps | tt, ss, ff | locked after 190, 176 and 183 cycles | locked | settle bench, CI 681bb3e, behavioural DCO and divider up to the retiming flop, other blocks schematic |
| Count and correction sign | tt, ss, ff | right | right | loop bench, CI 681bb3e, schematic |
| Model against transistors, phase step | tt, ss, ff | 8.0, 8.3 and 0.8 % (no crossing at ss and ff) | ≤ 20 % | loop bench, CI 681bb3e, schematic |
| Reference spur | tt, ss, ff | −88.8, −94.1 and −88.7 dBc | ≤ −42 dBc | loop bench, CI 681bb3e, schematic |
| Limit-cycle jitter, peak to peak | tt, ss, ff | 0.45, 0.33 and 0.07 ps (ss and ff not locked) | ≤ 3 ps | loop bench, CI 681bb3e, schematic |
| Power, whole loop on transistors | tt | 27.3 mW (logic not included) | ≤ 50 mW | loop bench, CI 681bb3e, schematic |

## Noise budget

The model integrates each source's phase noise at the output from 10 kHz to 50 MHz, shaped by the
loop (reference, detector and divider low-passed, DCO and quantisation high-passed, output buffer
outside the loop). These are estimates from simulated sensitivities and device noise, with the
reference assumed. The figures are the model bench's runs in CI 681bb3e at each corner (equal to CI ea11bbe's), and
`plots/phase_noise.png` shows the spectrum by source from the tt run.

| Source, rms time error | tt | ss | ff |
|---|---|---|---|
| Reference (assumed: −130 dBc/Hz at 10 kHz, −150 dBc/Hz floor) | 0.209 ps | 0.209 ps | 0.194 ps |
| Detector | 0.034 ps | 0.055 ps | 0.019 ps |
| Divider | 0.110 ps | 0.141 ps | 0.069 ps |
| DCO | 0.375 ps | 0.100 ps | 0.975 ps |
| Sigma-delta and bank quantisation | 0.078 ps | 0.085 ps | 0.069 ps |
| Output buffer | 0.053 ps | 0.073 ps | 0.038 ps |
| Total | 0.455 ps | 0.298 ps | 1.000 ps |

The DCO's noise fit reads each kick's phase step from a pair of opposite kicks after the swing has
recovered, and it agrees within 0.15 dB between 200 and 400 steps a cycle at every corner (`make
dco-noise`, recorded in the design notes). Most of the DCO's share comes from the tail current's
low-frequency noise through frequency pushing (−4.9 MHz/mA at ff), so at tt and ff it is above the
0.3 ps that the plan's budget gives the DCO, while the total stays within its 2 ps row.

## Loop settings

The register defaults are Kp = 2/8 LSB and Ki = 2^-8, chosen with the model: Kp = 3/8 gave 4.6 to
5.1 MHz of bandwidth (model runs before the divider was retimed). Write div_preset = 10 before the
first start. Each count delays the divider's first edge after a release by one 1.6 GHz period, and
10 puts that edge between −0.64 and +0.32 ns of its reference edge at every corner (model bench
fits, CI 681bb3e, schematic), which is what the cold lock and relock figures above assume. The analog
top releases the divider on the reference edge after div_rst_n rises, so this holds for any arrival
of div_rst_n from 0.2 to 5 ns after its edge, the window that the controller's constraints allow.
The routed controller delivers it 2.83 to 3.20 ns after the edge at the slow Liberty corner (flow
script, development run on the logic of commit 011a0a1, routed logic).

At the reset value of 0 the loop still calibrates, but the relock misses 2 us (register map). The
`make model-sweep` relock sweep over 20 wake phases has not been run since the release flop was
added.

## Standby and wake-up

In standby the controller holds every code and the integrator, and drops dco_en and div_rst_n.
dco_en also gates the bias currents of the CML divider and the output buffer, and clk_out is held
low. The bias reference stays on. On wake the controller raises dco_en, waits t_start reference
cycles (10), releases the divider on a reference edge through the release flop, pulls the phase in on the acquisition bank
and re-enters the tracking gear through the Kp halving schedule.

The DCO starts from dco_en in 5.1 to 16.6 ns to 90 % of its swing at the slowest codes (dco bench,
50 µV differential seed, CI ea11bbe, schematic), because the tail's enable switch sits in its drain and the
mirror gate stays biased in standby. The relock time from the wake request to the lock flag is
given above. The standby supply current is not measured yet: the transistor standby check is on
the pending list.

## Controller

`kauri_ctrl` runs at the reference rate and goes through the stock OpenROAD flow on sky130hd,
timed after routing at the slow corner (ss, 100 °C, 1.60 V) and the fast corner (ff, −40 °C,
1.95 V) with a 5 % derate. The figures are from the flow script's run in CI 681bb3e.

| Parameter | Value |
|---|---|
| Cells (without tap and fill cells) | 11,689 |
| Cell area | 93,878 µm² |
| Setup slack, slow and fast | −0.25 (slow, a miss on the pending list) and +2.80 (fast) ns |
| Hold slack, slow and fast | +0.26 (slow) and +0.11 (fast) ns |
| Violations after routing | 0 (no DRC and no antenna violation) |
| Power at the flow's default switching activity, typical, slow, fast | 16.6, 13.6 and 18.6 mW |

The power is OpenROAD's estimate at the flow's default switching activity, not a figure from the
controller's own activity, and it is not part of the loop's power row above.

## Area

No analog block is drawn yet. The controller's cells take 93,878 µm² (above).
