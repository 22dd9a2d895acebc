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

RESULTS_TABLE

## Running it

Two commands do everything on a fresh machine of this kind (Debian with the SKY130 PDK, ngspice,
Icarus Verilog and `signoff` on the path):

| What | Command |
|---|---|
| Main job: the whole loop on transistors at typical, which writes `plots/lock_transient.png` | `make loop` |
| Set-up and every test, as CI runs them | `bash .ci/run` |

`.ci/run` installs the apt and pip packages that the checks use and then runs the test command,
`make check`. That runs the measurement tests (`pytest`), the logic's Icarus smoke test and
`signoff run signoff/kauri.toml`, and prints `signoff/pending`.

Other targets run one bench at one corner (`make dco CORNER=ss`, `make bbpd`, `make div32`) or the
behavioural loop (`make behave`, which writes `plots/behavioural_lock.png`).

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
| `benches/` | The sign-off benches (`dco.py`, `bbpd.sp`, `loop.py`), the divider bench, unit decks and the behavioural loop |
| `kauri/` | Measurement code used by the benches |
| `tests/` | Tests of the measurement code, test cases and planted faults |
| `tb/` | The logic's Icarus smoke test |
| `doc/` | Datasheet, register map, design review table and design notes |
| `plots/` | Plot scripts and the committed PNGs |
