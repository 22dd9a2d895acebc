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
| dco_en, bias_en, div_rst_n, preset[3:0] | in | dvdd | Analog control from the controller |
| avdd, dvdd, vss | supply | | avdd feeds the DCO, bias, CML divider and output buffer, dvdd the rest |

The controller's own ports and registers are listed in `doc/registers.md`.

## Performance

Transistor figures are schematic figures. Model figures come from the behavioural model, whose
plant is fitted to block runs made by the model bench at the same corner. The loops run at a 5 ps
maximum step with their presets found in their own deck. The Source column names the bench and the
run: "CI af83c60" is the CI run of this version (loop, detector, logic and settle at tt and ss),
"CI 87309bd" the previous green CI run (the DCO's circuits are unchanged since), and "sim" a
`signoff sim` run of this version's code (model, and settle at ff), because the model, dco and
ff settle runs of CI af83c60 timed out.

| Parameter | Condition | Value | Specification | Source |
|---|---|---|---|---|
| Lowest frequency, every bank full | tt, ss, ff at −40 and 125 °C | 2.681 to 3.049 GHz | ≤ 3.14 GHz | dco bench, CI 87309bd |
| Highest frequency, every bank empty | same | 3.341 to 3.716 GHz | ≥ 3.26 GHz | dco bench, CI 87309bd |
| Overlap of adjacent PVT bands | same | 92 to 121 % of a PVT step | ≥ 25 % | dco bench, CI 87309bd |
| Tracking LSB | lowest and highest band, same points | 16.0 to 36.5 ppm | 15 to 40 ppm | dco bench, CI 87309bd |
| Largest voltage on a 1.8 V device in the DCO bench | same | 1.91 V | ≤ 1.95 V | dco bench, CI 87309bd |
| Detector offset, 20 mismatch seeds | tt, ss, ff | 4.75, 6.25 and 3.65 ps at worst | ≤ 15 ps | bbpd bench, CI af83c60 |
| Tracking bandwidth, closed loop −3 dB | tt, ss, ff | 3.02, 2.84 and 3.12 MHz | 1 to 5 MHz | model bench, sim |
| Peaking | tt, ss, ff | 0.77, 0.80 and 0.76 dB | ≤ 2 dB | model bench, sim |
| rms time error at the detector (sigma of the linearisation) | tt, ss, ff | 0.36, 0.52 and 0.26 ps | | model bench, sim |
| Random jitter, 10 kHz to 50 MHz, an estimate from simulated sensitivities and device noise | tt, ss, ff | 0.27, 0.30 and 0.31 ps rms | ≤ 2 ps | model bench, sim |
| Cold lock from reset, worst of four restart phases | tt, ss, ff | 9.84, 10.38 and 11.31 us | ≤ 20 us | model bench, CI 3c84a7e |
| Relock after standby, div_preset = 13, worst of four restart phases, sleep at 30 us | tt, ss, ff | 0.90, 0.90 and 0.85 us | ≤ 2 us (stretch 1 us) | model bench, CI 3c84a7e |
| Lock in 40 cycles from 5 ps beyond the threshold, kp_wake = 3 | tt | locked, last 16 cycles within 0.11 ps of their mean | locked | loop bench, CI af83c60 |
| Lock, ten cycles from 3 ps beyond the threshold at normal gains | ss, ff | not locked: one run of ten equal decisions while slewing, out of reach at the bandwidth limit (see the pending list) | locked | loop bench, CI af83c60 |
| Settling from 8 tracking LSB and 150 ps | tt, ss, ff | locked after 186, 197 and 305 cycles | locked | settle bench, CI af83c60 and sim |
| Count and correction sign | tt, ss, ff | right at every corner | right | loop bench, CI af83c60 |
| Model against transistors, phase step | tt, ss, ff | 3.6, 6.4 and 0.3 % | ≤ 20 % | loop bench, CI af83c60 |
| Reference spur | tt, ss, ff | −93.5, −96.9 and −93.1 dBc | ≤ −42 dBc | loop bench, CI af83c60 |
| Limit-cycle jitter, peak to peak | tt, ss, ff | 0.26, 0.27 and 0.17 ps | ≤ 3 ps | loop bench, CI af83c60 |
| Power, whole loop on transistors | tt | 21.2 mW (logic not included) | ≤ 50 mW | loop bench, CI af83c60 |

## Noise budget

The model integrates each source's phase noise at the output from 10 kHz to 50 MHz, shaped by the
loop (reference, detector and divider low-passed, DCO and quantisation high-passed, output buffer
outside the loop). These are estimates from simulated sensitivities and device noise, with the
reference assumed. The figures are the model bench's `sim` runs at each corner, and
`plots/phase_noise.png` shows the spectrum by source from the tt run.

| Source, rms time error | tt | ss | ff |
|---|---|---|---|
| Reference (assumed: −130 dBc/Hz at 10 kHz, −150 dBc/Hz floor) | 0.233 ps | 0.230 ps | 0.235 ps |
| Detector | 0.041 ps | 0.063 ps | 0.028 ps |
| Divider | 0.091 ps | 0.122 ps | 0.066 ps |
| DCO | 0.042 ps | 0.073 ps | 0.170 ps |
| Sigma-delta and bank quantisation | 0.074 ps | 0.099 ps | 0.054 ps |
| Output buffer | 0.053 ps | 0.073 ps | 0.038 ps |
| Total | 0.273 ps | 0.304 ps | 0.306 ps |

## Loop settings

The register defaults are Kp = 2/8 LSB and Ki = 2^-8, chosen with the model: Kp = 3/8 gave 4.6 to
5.1 MHz of bandwidth (model runs before the divider was retimed). Write div_preset = 11 after reset.
Each count delays the divider's first edge after a release by one 1.6 GHz period, and 11 puts that
edge within about 0.8 ns of the next reference edge at every corner, which is what the relock time
above assumes. At the reset value of 0 the model relocks in 2.68 us at tt (an offline model run on
the plant fitted by a model-bench run of the retimed divider at tt). The `make model-sweep` relock
sweep over 20 wake phases has not been run again since the divider was retimed.

## Standby and wake-up

In standby the controller holds every code and the integrator, and drops dco_en and div_rst_n.
dco_en also gates the bias currents of the CML divider and the output buffer, and clk_out is held
low. The bias reference stays on. On wake the controller raises dco_en, waits t_start reference
cycles (10), releases the divider on a reference edge, pulls the phase in on the acquisition bank
and re-enters the tracking gear through the Kp halving schedule.

The DCO, enabled from its settled standby state, starts oscillating 36 ns (tt), 92 ns (ss) and 22
ns (ff) after dco_en, and its frequency then settles from +68, −4,433 and +1,618 ppm with a time
constant of 35, 1.6 and 3.1 ns (schematic block runs of the model bench, `sim` runs). The relock time from the wake
request to the lock flag is given above. The standby supply current is not measured yet: the
transistor standby check is on the pending list.

## Area

No block is drawn yet, so no area is given.
