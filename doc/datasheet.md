# Kauri datasheet

Kauri is a 3.2 GHz integer-N bang-bang digital PLL for the command path and DQS strobe timing of a
DRAM PHY, built on SKY130. It multiplies a 100 MHz reference by 32 with an NMOS cross-coupled LC
DCO tuned by three switched MIM banks, a sense-amplifier bang-bang detector, a CML and TSPC divider,
and a controller at the reference rate that calibrates the banks by gear shifting and then tracks
with a proportional-integral filter.

Every figure below names the run that made it. All of them are schematic figures: nothing is drawn
or extracted yet.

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
| ref_in | in | dvdd | 100 MHz reference |
| clk_out | out | avdd | 3.2 GHz output, rail to rail, low in standby |
| clk_ref | out | dvdd | Buffered reference for the controller |
| late, div_tog | out | dvdd | Detector decision and divider toggle, to the controller |
| pvt[3:0], acq[4:0], trk[5:0] | in | dvdd | Bank codes from the controller; a higher code lowers the frequency |
| dco_en, bias_en, div_rst_n, preset[3:0] | in | dvdd | Analog control from the controller |
| avdd, dvdd, vss | supply | | avdd feeds the DCO, bias, CML divider and output buffer, dvdd the rest |

The controller's own ports and registers are listed in `doc/registers.md`.

## Performance

The figures come from the CI sign-off run of commit 87309bd on a clean clone (dco, detector and
loop benches). All are schematic figures. The loop runs at a 5 ps maximum step with its presets
found in its own deck.

| Parameter | Condition | Value | Specification |
|---|---|---|---|
| Lowest frequency, every bank full | tt, ss, ff at −40 and 125 °C | 2.681 to 3.049 GHz | ≤ 3.14 GHz |
| Highest frequency, every bank empty | same | 3.341 to 3.716 GHz | ≥ 3.26 GHz |
| Overlap of adjacent PVT bands | same | 92 to 121 % of a PVT step | ≥ 25 % |
| Tracking LSB | lowest and highest band, same points | 16.0 to 36.5 ppm | 15 to 40 ppm |
| Largest voltage on a 1.8 V device in the DCO bench | same | 1.91 V | ≤ 1.95 V |
| DCO current | same | 5.6 to 8.6 mA | 6 to 7 mA budget |
| Tank swing per side inside 3.14 to 3.26 GHz | same | 0.36 to 0.64 V | ≥ 0.35 V |
| Detector offset, 20 mismatch seeds | tt, ss, ff, detector bench | 4.75, 6.25 and 3.65 ps at worst | ≤ 15 ps |
| Detector threshold in the loop | tt, ss, ff, loop bench | +8.1, +12.6 and +3.3 ps | |
| Lock in 40 cycles from 5 ps beyond the threshold | tt, loop bench | locked, normal gains from cycle 20 | locked |
| Lock, ten cycles from 3 ps beyond the threshold | ss, ff, loop bench | not locked: one run of ten equal decisions while slewing (see the pending list) | locked |
| Count and correction sign | tt, ss, ff, loop bench | right at every corner | right |
| Reference spur | tt, ss, ff, loop bench | −92.2, −94.1 and −89.1 dBc | ≤ −42 dBc |
| Limit-cycle jitter, peak to peak | tt, ss, ff, loop bench | 0.45, 0.18 and 0.14 ps | ≤ 3 ps |
| Power, whole loop on transistors | tt, loop bench | 21.2 mW (logic not included) | ≤ 50 mW |

Random jitter, bandwidth, peaking, relock and cold lock come from the behavioural model, which is
not built yet.

## Standby and wake-up

In standby the controller holds every code and the integrator, and drops dco_en and div_rst_n.
dco_en also gates the bias currents of the CML divider and the output buffer, and clk_out is held
low. The bias reference stays on. On wake the controller raises dco_en, waits t_start reference
cycles, releases the divider on a reference edge and re-enters the tracking gear.

The standby wake-up time, the standby current and the relock time are not measured yet. They need
the behavioural model and a transistor run that enables the DCO from settled standby voltages, both
on the pending list.

## Area

No block is drawn yet, so no area is given.
