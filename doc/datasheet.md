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

PERFORMANCE_TABLE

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
