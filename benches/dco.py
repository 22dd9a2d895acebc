#!/usr/bin/env python3
import csv
import importlib.util
import os
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PARENT = ROOT / "analog" / "dco.spice"
sys.path.insert(0, str(ROOT))

from kauri.devices import DeviceError, flatten, input_devices, logical_lines, max_terminal_voltage, needed_nodes, parse_subckts  # noqa: E402
from kauri.floorplan import wiring_shift  # noqa: E402
from kauri.runs import run_minutes, set_priority  # noqa: E402
from kauri.measure import (MeasureError, band_overlap_pct, binary_steps_ppm, cycle_envelope,  # noqa: E402
                           fine_crossings, grid_window_frequencies, rail_resistance, read_raw_binary, read_wrdata,
                           repeated_step_ppm, start_time, sustained_envelope, swing_per_side, trap_law_error_ppm,
                           tracking_lsb_ppm, window_frequency)


def _loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The code sets run at the loops' maximum step, so the codes and figures found here hold in the loop decks.
STEP = _loop_bench().MAX_STEP
PVT_CODES, ACQ_TOP, TRK_TOP = 16, 31, 63
CODES = [f"pvt{i}" for i in range(4)] + [f"acq{i}" for i in range(5)] + [f"trk{i}" for i in range(6)]
MIN_CURRENT = 2e-3
KICK = 0.05  # initial imbalance on each side of the kicked circuit()
LAW_KICK = 0.1  # a third of the smallest settled swing, so the swing grows to it within a few ns at ss
LAW_SETTLE = 8e-9
LAW_STOP = 12e-9
LAW_HOLD = 0.05  # a ring the core can't sustain loses most of its swing over the window
SERIAL_MINUTES = 3.4  # drive deck, slow chain, then the pair
SLOTS = min(3, len(os.sched_getaffinity(0)))  # decks at once

# CODE LINE DRIVE
# The PVT and acquisition lines and bias_en are driven by a switch to dvdd or ground with the
# on-resistance that the kit's sky130_fd_sc_hd__buf_2 has at that rail, read from a DC run of the
# cell at the corner, and loaded by the cell's output capacitance at the DCO's frequencies, from an
# AC run of the same deck. That capacitance (about 1.5 to 2 fF) is as large as a tracking unit's
# switch gate, so it is kept. The lines load only gates, so the cell sits at its rail in linear
# operation, and a code change is a step instead of the cell's edge, which has settled long before
# the next window opens. The tracking lines keep the real cell: with the stand-in on them too the
# smallest tracking step at ff and 125 C read 14.90 ppm against 15.53 with the cells, a move of
# 0.04 LSB on a row with 0.5 ppm of margin. dco_en keeps the real cell, because the start is timed
# from its edge. DCO_DRIVE=cell puts the cell back on every line, to compare the two.
DRIVEN = [name for name in CODES if not name.startswith("trk")] + ["bias_en"]
DRIVE_SWEEP = 0.02  # each side of the rail
DRIVE_POINTS = 9
DRIVE_OFF = 1e9
DRIVE_BAND = (2.6e9, 3.7e9)  # AC run of the cell's output capacitance

# START
# dco_en rises once the bias has settled from its operating point. The seed is a train of differential
# charge kicks of SEED each, one every SEED_EVERY (about the tank's decay time), standing in for the
# tank's own noise. The train pulls the frequency (by 14 ppm at the codes 15/0/0, ss and 125 C), so it
# stops 20 ns before the first window, and the start hold covers its recovery.
ENABLE = 2e-9
EDGE = 50e-12
SEED = 50e-6  # differential, about the tank's kT/C at 125 C
SEED_EVERY = 1e-9
TANK_CAP = 1 / ((2 * np.pi * 2.7e9) ** 2 * 1e-9)  # differential, 1 nH coil at the slowest codes
SEED_MAX = 1e-3

# SETTLING
# Each code set is held for its settling time and then measured over WINDOW. An off PVT bit leaves its
# unit nodes on the PVT bank's mid node, which follows the swing after the start with up to 37 ns (ss,
# 125 C), so a start holds longer the more PVT units are off, and no chain changes its PVT code. A
# chain that walks codes after such a start holds longest, because the drift left adds to the steps
# between its code sets. An acquisition change moves the swing and settles with about 10 ns, from an
# offset that follows the units switched. A tracking change holds TRACK_HOLD and TRACK_HOLD_BIT more
# for every bit of the units it switches (1 unit for 62 to 63, 63 units for 31 to 32): one to three bits
# settle within 0.5 ns, while 31 and 63 units still move the step by over 1 ppm 1.5 ns after. Every
# window's halves are gated, so a window too short for the loads' period scatter fails loudly. The
# tracking windows are 3.2 ns at the highest band, the least that holds 8 edges at 2.70 GHz (ss), and
# 4 ns at the lowest, where the halves of 2.8 ns windows read up to 3.3 ppm apart at ff and 125 C
# against a gate of about 3.9 ppm.
START_HOLDS = {"clamped": 50e-9, "open": 110e-9, "walk": 150e-9}
HOLDS = {"acq_small": 14e-9, "acq": 28e-9, "acq_large": 60e-9}
ACQ_SMALL, ACQ_LARGE = 4, 16  # units switched
TRACK_HOLD = 0.5e-9
TRACK_HOLD_BIT = 0.35e-9
WINDOW = 6e-9
DRIFT_LSB = 0.2
ENVELOPE_HOLD = 0.01
GROWTH = 100.0
START_SHARE = 0.9

# CODE SETS
# The slow chain starts at the slowest codes for the timed start, walks the tracking steps at the
# highest band and then the acquisition bits alone. The fast chain starts at the bottom of the lowest
# band and walks the tracking steps there after one more acquisition hold. The PVT bits come from
# single code sets that clear one more low bit each, so the sets with fewer units off start sooner,
# and every band edge follows by superposition.
#
# Each tracking step k to k+1 is a record of windows that alternate between the two codes, REPEATS at
# each, from which repeated_step_ppm takes the step and its scatter. The walk runs down from code 63:
# every record starts at k+1 and ends at k, so the change into the next record switches at most 15
# units. The steps are the carries into every bit with the bits above it clear and set, and bit 0 at
# both ends of the code. A window's error is mostly a wander of 0.1 to 0.3 ppm that does not shrink
# with its length, so the records hold many short windows rather than a few long ones. The fixed time
# step beats with the period and moves each edge by up to 2 fs with its place within the step (lowest
# band, 125 C), which biased a 4 ns window by tenths of a ppm, so the record's windows are fitted
# together with that beat taken out (grid_window_frequencies).
LOW_BAND, HIGH_BAND = (0, 0), (PVT_CODES - 1, ACQ_TOP)
TRACK_WINDOWS = {LOW_BAND: 4e-9, HIGH_BAND: 3.2e-9}
TRACK_STEPS = [62, 61, 59, 55, 47, 31, 15, 7, 3, 1, 0]
REPEATS = {LOW_BAND: 4, HIGH_BAND: 5}  # k+1, k pairs in each record
PVT_SUMS = [0b1000, 0b1100, 0b1110, 0b1111]


def track_walk(repeats):
    """Tracking codes of the walk from 63 down to 0, and the indexes of each step's record in it."""
    codes, records = [], {}
    for step in TRACK_STEPS:
        records[step] = list(range(len(codes), len(codes) + 2 * repeats))
        codes += [step + 1, step] * repeats
    return codes, records


WALK = {band: track_walk(repeats)[0] for band, repeats in REPEATS.items()}
RECORDS = {band: track_walk(repeats)[1] for band, repeats in REPEATS.items()}
CHAINS = {
    "slow": [(*HIGH_BAND, code) for code in WALK[HIGH_BAND]] + [(PVT_CODES - 1, code, 0) for code in (16, 0, 1, 2, 4, 8)],
    "fast": [(0, ACQ_TOP, TRK_TOP)] + [(*LOW_BAND, code) for code in WALK[LOW_BAND]],
    **{f"pvt{code}": [(code, 0, 0)] for code in PVT_SUMS[:-1]},
}
WALKS = {"slow": (HIGH_BAND, 0), "fast": (LOW_BAND, 1)}  # band and the walk's first row
STRESSED = {(0, 0, 0), (PVT_CODES - 1, ACQ_TOP, TRK_TOP)}


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {' '.join(missing)}")
    run = Path(os.environ["SIGNOFF_DIR"])
    run.mkdir(parents=True, exist_ok=True)
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), run, float(os.environ["SIGNOFF_VDD"])


def code_levels(pvt, acq, trk, vdd):
    levels = {}
    for prefix, value, width in (("pvt", pvt, 4), ("acq", acq, 5), ("trk", trk, 6)):
        for bit in range(width):
            levels[f"{prefix}{bit}"] = vdd if (value >> bit) & 1 else 0.0
    return levels


# SCHEDULE

def start_hold(codes, walks):
    off = PVT_CODES - 1 - codes[0]
    if off and walks:
        return START_HOLDS["walk"]
    return START_HOLDS["clamped"] + (START_HOLDS["open"] - START_HOLDS["clamped"]) * np.log1p(off) / np.log(PVT_CODES)


def hold(previous, codes):
    if codes[0] != previous[0]:
        raise BenchError(f"a chain changes its PVT code from {previous[0]} to {codes[0]}")
    units = abs(codes[1] - previous[1])
    if units > ACQ_LARGE:
        return HOLDS["acq_large"]
    if units:
        return HOLDS["acq" if units > ACQ_SMALL else "acq_small"]
    return TRACK_HOLD + TRACK_HOLD_BIT * (codes[2] ^ previous[2]).bit_length()


def schedule(chain):
    """(codes, change time, window start, window end) for each code set of a chain."""
    rows, now, previous = [], ENABLE, None
    for codes in chain:
        settle = start_hold(codes, len(chain) > 1) if previous is None else hold(previous, codes)
        window = WINDOW
        if previous is not None and previous[:2] == codes[:2]:
            window = TRACK_WINDOWS.get(codes[:2], WINDOW)
        rows.append((codes, now if previous is not None else 0.0, now + settle, now + settle + window))
        now += settle + window
        previous = codes
    return rows


def pwl(points):
    pairs = [f"{t:.6e} {v:.4g}" for t, v in points]
    return "PWL(" + "\n+ ".join(" ".join(pairs[part:part + 8]) for part in range(0, len(pairs), 8)) + ")"


def code_sources(rows, vdd):
    lines = []
    for name in CODES:
        points, level = [], None
        for codes, change, _, _ in rows:
            new = code_levels(*codes, vdd)[name]
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points += [(change, level), (change + EDGE, new)]
            level = new
        lines.append(f"vset_{name} set_{name} 0 {pwl(points)}")
    return lines


def kick_source(kick, at=0.2e-9):
    """One charge pulse across the tank that moves p up and n down by about kick each.

    An .ic on p and n is lost in the operating point, because the coil shorts them at DC.
    """
    current = 2 * kick * TANK_CAP / 30e-12
    return f"ikick n p {pwl([(0.0, 0.0), (at, 0.0), (at + 10e-12, current), (at + 30e-12, current), (at + 40e-12, 0.0)])}"


def seed_source(stop):
    charge = SEED * TANK_CAP
    current = charge / 30e-12  # 10 ps edges around 20 ps flat
    points, kick = [(0.0, 0.0)], ENABLE
    while kick < stop:
        points += [(kick, 0.0), (kick + 10e-12, current), (kick + 30e-12, current), (kick + 40e-12, 0.0)]
        kick += SEED_EVERY
    return f"iseed n p {pwl(points)}"


# TEST CIRCUIT

def drivers(names, drive, vdd):
    """The code lines' buffers: the kit cell, or its stand-in with drive = {"high": ohm, "low": ohm,
    "farad": output capacitance}."""
    if drive is None:
        return {name: [f"xbuf_{name} set_{name} 0 0 dvdd dvdd {name} sky130_fd_sc_hd__buf_2"] for name in names}
    if not all(0 < drive.get(level, 0) < DRIVE_OFF / 1e3 for level in ("high", "low")) \
            or not 0 < drive.get("farad", 0) < 1e-12:
        raise BenchError(f"the buffer stand-in needs a high and a low resistance and a capacitance, not {drive}")
    lines = {name: [f"sdrive_high_{name} dvdd {name} set_{name} 0 drive_high",
                    f"sdrive_low_{name} {name} 0 0 set_{name} drive_low",
                    f"cdrive_{name} {name} 0 {drive['farad']:.4e}"] for name in names}
    first = next(iter(names))
    lines[first] = [
        f".model drive_high sw vt={vdd / 2:.4g} vh=0 ron={drive['high']:.6g} roff={DRIVE_OFF:g}",
        f".model drive_low sw vt={-vdd / 2:.4g} vh=0 ron={drive['low']:.6g} roff={DRIVE_OFF:g}",
    ] + lines[first]
    return lines


def circuit(rows=None, vdd=None, fixed=None, kick=KICK, drive=None):
    """The test circuit. With rows from schedule(), the codes step and the DCO starts from dco_en with
    the seed train. Without, the codes hold their fixed levels (0 unless given), dco_en is high from
    the operating point and the tank starts kicked (the step-rule runs and the block fits). drive
    sets the code lines' stand-in (drivers()); vdd is needed with it."""
    lines = [
        "* SUPPLIES",
        "vsupply supply 0 {vdd}",
        "rfeed_a supply feed_a 0.5",
        "lfeed_a feed_a avdd 1n",
        "rfeed_d supply feed_d 0.5",
        "lfeed_d feed_d dvdd 1n",
        "xdecap_a avdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56",
        "xdecap_d dvdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56",
        "",
        "* CODES AND ENABLES",
    ]
    if rows is None:
        sources = [f"vset_{name} set_{name} 0 {(fixed or {}).get(name, 0):.4g}" for name in CODES]
        sources.append("vset_dco_en set_dco_en 0 {vdd}")
    else:
        enable = pwl([(0.0, 0.0), (ENABLE, 0.0), (ENABLE + EDGE, vdd)])
        sources = code_sources(rows, vdd) + [f"vset_dco_en set_dco_en 0 {enable}"]
    sources.append("vset_bias_en set_bias_en 0 {vdd}")
    buffers = drivers([name for name in CODES + ["dco_en", "bias_en"] if name not in DRIVEN], None, vdd)
    buffers.update(drivers(DRIVEN, drive, vdd))
    for name, source in zip(CODES + ["dco_en", "bias_en"], sources):
        lines.append(source)
        lines += buffers[name]
    lines += [
        "",
        "* OSCILLATOR",
        "vmeter_dco avdd avdd_dco 0",
        "xdco p n " + " ".join(CODES) + " dco_en ib_dco avdd_dco 0 dco",
        "xbias bias_en dco_en ib_dco ib_div ib_buf avdd 0 bias",
        "",
        "* LOADS",
        "xdiv p n ib_div div_p div_n avdd 0 div2_cml",
        "xconv div_p div_n dco_en div_out dvdd 0 cml2cmos",
        "cload_conv div_out 0 5f",
        "xout p n dco_en ib_buf clk_out avdd 0 outbuf",
        "cload_out clk_out 0 100f",
        "xload_out clk_out 0 0 dvdd dvdd clk_load sky130_fd_sc_hd__inv_4",
        "",
        "* START",
    ]
    if rows is None:
        lines.append(kick_source(kick))
    else:
        lines.append(seed_source(rows[0][2] - 20e-9))
    return "\n".join(lines) + "\n"


def stressed_devices(netlist_text, top_text):
    subckts = parse_subckts(netlist_text)
    devices = flatten(logical_lines(top_text), subckts)
    core = [d for d in devices if d.name.startswith("xdco.")]
    loads = [d for d in devices if d.name.startswith(("xdiv.", "xout."))]
    inputs = input_devices(loads, ["p", "n"])
    if not core or not inputs:
        raise BenchError("no DCO devices or no load input devices found in the netlist")
    return core, inputs


# DECKS

def deck(header, netlist, top_text, control):
    return "\n".join([
        "dco bench",
        f".include {header}",
        f".include {netlist}",
        f".include {PARENT}",
        top_text,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        "option klu",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def drive_deck(header, netlist, vdd):
    """DC sweeps of a forced output of buf_2 around each rail, its input at that level, and an AC run
    of the output admittance at both levels."""
    lines = [
        "vdrive_supply dvdd 0 {vdd}",
        f"vdrive_in_high in_high 0 {vdd:.4g}",
        "vdrive_in_low in_low 0 0",
        "xdrive_high in_high 0 0 dvdd dvdd out_high sky130_fd_sc_hd__buf_2",
        "xdrive_low in_low 0 0 dvdd dvdd out_low sky130_fd_sc_hd__buf_2",
        f"vforce_high out_high 0 dc {vdd:.4g} ac 1",
        "vforce_low out_low 0 dc 0 ac 1",
    ]
    step = 2 * DRIVE_SWEEP / (DRIVE_POINTS - 1)
    control = []
    for level, rail in (("high", vdd), ("low", 0.0)):
        control += [
            f"dc vforce_{level} {rail - DRIVE_SWEEP:.6g} {rail + DRIVE_SWEEP + step / 2:.6g} {step:.6g}",
            f"wrdata drive_{level}.txt i(vforce_{level})",
            "destroy all",
        ]
    control += [
        f"ac lin 5 {DRIVE_BAND[0]:.4g} {DRIVE_BAND[1]:.4g}",
        "let c_high = imag(-i(vforce_high)) / (2 * pi * frequency)",
        "let c_low = imag(-i(vforce_low)) / (2 * pi * frequency)",
        "wrdata drive_ac.txt real(c_high) real(c_low)",
    ]
    return deck(header, netlist, "\n".join(lines) + "\n", control)


def buffer_drive(run_dir, vdd):
    """On-resistance of buf_2 at each rail and its mean output capacitance, from drive_deck()."""
    drive = {}
    for level, rail in (("high", vdd), ("low", 0.0)):
        sweep = read_wrdata(run_dir / f"drive_{level}.txt", ["v-sweep", f"i(vforce_{level})"], scale="v-sweep")
        drive[level] = rail_resistance(sweep["v-sweep"], sweep[f"i(vforce_{level})"], rail)
    admittance = read_wrdata(run_dir / "drive_ac.txt", ["real(c_high)", "real(c_low)"], scale="frequency")
    farads = np.concatenate([admittance["real(c_high)"], admittance["real(c_low)"]])
    if not np.all(np.isfinite(farads)) or not np.all(farads > 0):
        raise BenchError("the cell's output capacitance is not a positive number at every frequency")
    drive["farad"] = float(np.mean(farads))
    return drive


def chain_deck(header, netlist, rows, watch, name, vdd, drive):
    stop = rows[-1][3]
    vectors = " ".join(["p", "n", "vmeter_dco#branch"] + watch)
    control = [
        f"save {vectors}",
        f"tran 1p {stop:.6e} 0 {STEP:.4e}",
        f"write {name}.raw {vectors}",
    ]
    return deck(header, netlist, circuit(rows, vdd, drive=drive), control)


def law_deck(header, netlist, steps, fixed, vdd, drive):
    control = []
    for index, step in enumerate(steps):
        control += [
            "save p n vmeter_dco#branch",
            f"tran {step:.4e} {LAW_STOP:.4e} 0 {step:.4e}",
            f"wrdata step{index}.txt v(p) v(n) i(vmeter_dco)",
            "destroy all",
        ]
    return deck(header, netlist, circuit(vdd=vdd, fixed=fixed, kick=LAW_KICK, drive=drive), control)


def simulate(run_dir, name, text):
    path = run_dir / f"{name}.sp"
    path.write_text(text)
    log = run_dir / f"{name}.log"
    with log.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    print(f"dco deck {name}: {(usage.ru_utime + usage.ru_stime) / 60:.2f} CPU minutes", file=sys.stderr)
    body = log.read_text(errors="replace")
    fatal = [line for line in body.split("\n") if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if code != 0 or fatal:
        raise BenchError(f"{path.name} failed (exit {code}): {' | '.join(fatal[:3])}; see {log}")


def parallel(run_dir, jobs):
    """Run (name, text) decks, SLOTS at a time at most, and re-raise the first failure."""
    errors, slots = [], threading.Semaphore(SLOTS)

    def body(name, text):
        with slots:
            try:
                simulate(run_dir, name, text)
            except BenchError as problem:
                errors.append(problem)

    threads = [threading.Thread(target=body, args=job) for job in jobs]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]


# MEASUREMENT

def measure_chain(run_dir, name, rows, stressed_groups):
    """Frequency, drift, swing, envelope and current of each window in order, the start, device stress,
    and the chain's sample times and rising edges."""
    waves = read_raw_binary(run_dir / f"{name}.raw", ["time", "p", "n", "i(vmeter_dco)"])
    t, p, n, current = waves["time"], waves["p"], waves["n"], waves["i(vmeter_dco)"]
    difference = p - n
    edges = fine_crossings(t, difference)
    middles, envelope = cycle_envelope(t, difference, edges)
    windows, stress = [], {}
    for index, (codes, change, opens, closes) in enumerate(rows):
        label = "{}/{}/{}".format(*codes)
        inside = (t >= opens) & (t <= closes)
        drawn = float(np.mean(current[inside]))
        if drawn < MIN_CURRENT:
            raise BenchError(f"{name} {label}: the DCO draws {drawn * 1e3:.3f} mA, so it is not biased")
        try:
            settled = sustained_envelope(middles, envelope, (opens, closes),
                                         start=ENABLE if index == 0 else None, growth=GROWTH, hold=ENVELOPE_HOLD)
            f, drift = window_frequency(edges, opens, closes)
            swing = swing_per_side(t, p, n, edges, (opens, closes))
        except MeasureError as problem:
            raise BenchError(f"{name} {label}: {problem}") from None
        values = {"codes": codes, "span": (opens, closes), "f": f, "drift": drift, "swing": swing, "envelope": settled,
                  "current": drawn}
        windows.append(values)
        print(f"dco {name} {label}: {f / 1e9:.9f} GHz, drift {drift * 1e6:+.2f} ppm, swing {swing:.4f} V a side, "
              f"{drawn * 1e3:.2f} mA", file=sys.stderr)
        if index == 0:
            values["start"] = start_time(middles, envelope, ENABLE + EDGE / 2, settled, START_SHARE)
            # The seed is read over its first kick only, because at ff and -40 C the core has taken
            # it up to 0.9 V within 6 ns.
            early = envelope[(middles >= ENABLE + EDGE) & (middles <= ENABLE + SEED_EVERY)]
            if early.size == 0:
                raise BenchError(f"{name}: no cycles of the seed after dco_en")
            values["seed"] = float(np.median(early))
        if codes in STRESSED:
            window = {key: values[inside] for key, values in waves.items()}
            for group, members in stressed_groups.items():
                worst = max_terminal_voltage(members, window)
                if worst[0] > stress.get(group, (-1.0,))[0]:
                    stress[group] = worst
    return windows, stress, (t, edges)


# FIGURES

def load(f0, f):
    return (f0 / f) ** 2 - 1


def band_edges(results):
    """Band tops and bottoms, measured where the code set ran and otherwise by superposition.

    A top adds the PVT bits' loads to code 0, each bit's load being the difference of two successive
    PVT_SUMS sets. A bottom adds the acquisition and tracking tops' load, which falls with the band,
    by a straight line between the lowest and highest band.
    """
    f0 = results[(0, 0, 0)]
    sums = [0.0] + [load(f0, results[(code, 0, 0)]) for code in PVT_SUMS]
    bits = list(np.diff(sums))[::-1]
    low = load(f0, results[(0, ACQ_TOP, TRK_TOP)])
    high = load(f0, results[(PVT_CODES - 1, ACQ_TOP, TRK_TOP)]) - load(f0, results[(PVT_CODES - 1, 0, 0)])
    tops, bottoms, placed = [], [], {}
    for pvt in range(PVT_CODES):
        top = sum(weight for bit, weight in enumerate(bits) if (pvt >> bit) & 1)
        span = low + (high - low) * pvt / (PVT_CODES - 1)
        placed[(pvt, 0, 0)] = f0 / np.sqrt(1 + top)
        placed[(pvt, ACQ_TOP, TRK_TOP)] = f0 / np.sqrt(1 + top + span)
        tops.append(results.get((pvt, 0, 0), placed[(pvt, 0, 0)]))
        bottoms.append(results.get((pvt, ACQ_TOP, TRK_TOP), placed[(pvt, ACQ_TOP, TRK_TOP)]))
    return tops, bottoms, placed


def acquisition_steps(results, band):
    """Single steps of the acquisition code at a band (pvt, trk), from each bit alone against code 0."""
    codes = [0] + [1 << bit for bit in range(5)]
    return binary_steps_ppm({code: results[(band[0], code, band[1])] for code in codes}, 5)


def mean_frequencies(windows):
    """Mean frequency of each code set over its windows."""
    found = {}
    for values in windows:
        found.setdefault(values["codes"], []).append(values["f"])
    return {codes: float(np.mean(frequencies)) for codes, frequencies in found.items()}


def track_steps(windows, band, first, trace=None):
    """(step ppm, scatter ppm, error ppm) of each tracking step, from one chain's windows in order, whose
    walk at band begins at row first.

    With trace, the chain's (sample times, rising edges), each record's frequencies come from one fit
    of its windows' edges that takes out the time step's beat with the period
    (grid_window_frequencies); without, from the windows' own frequencies.
    """
    steps = {}
    for step, indexes in RECORDS[band].items():
        rows = [first + index for index in indexes]
        if rows[-1] >= len(windows):
            raise BenchError(f"the chain holds {len(windows)} windows, so the record of step {step} is cut short")
        codes = [windows[row]["codes"][2] for row in rows]
        if set(codes) != {step, step + 1}:
            raise BenchError(f"the record of step {step} holds codes {sorted(set(codes))}")
        try:
            if trace is None:
                frequencies = [windows[row]["f"] for row in rows]
            else:
                frequencies = grid_window_frequencies(trace[1], trace[0], [windows[row]["span"] for row in rows])
            steps[step] = repeated_step_ppm(list(zip(codes, frequencies)))
        except MeasureError as problem:
            raise BenchError(f"step {step} to {step + 1}: {problem}") from None
    return steps


def limits(spec=ROOT / "signoff" / "kauri.limits.toml", own=ROOT / "signoff" / "kauri.toml"):
    """The range rows' bounds (Hz) from the specification and the tracking step rows' (ppm) from the
    project's own configuration."""
    wanted = {"range_high": ("min", spec, "high"), "range_low": ("max", spec, "low"),
              "dco_track_step_min": ("min", own, "step_min"), "dco_track_step_max": ("max", own, "step_max")}
    bounds = {}
    for path in {spec, own}:
        try:
            rows = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as problem:
            raise BenchError(f"can't read {path}: {problem}") from None
        for row in rows:
            if row.get("name") in wanted and wanted[row["name"]][1] == path:
                key, _, name = wanted[row["name"]]
                if not isinstance(row.get(key), (int, float)) or not row[key] > 0:
                    raise BenchError(f"{path}: row {row['name']} has no positive {key}")
                bounds[name] = row[key] * (1e9 if name in ("high", "low") else 1.0)
    missing = sorted(set(name for _, _, name in wanted.values()) - set(bounds))
    if missing:
        raise BenchError(f"no bound for {', '.join(missing)} in {spec} or {own}")
    return bounds


def range_margins(fmax, fmin, shift, bounds):
    """Per cent left at each end of the range once the wiring's estimated shift is taken off."""
    if not (fmax > fmin > 0) or not all(0 <= shift[end] < 0.5 for end in ("high", "low")):
        raise BenchError(f"no range margins from fmax {fmax:g} Hz, fmin {fmin:g} Hz and shifts {shift}")
    return {"high": (fmax * (1 - shift["high"]) / bounds["high"] - 1) * 100,
            "low": (1 - fmin * (1 - shift["low"]) / bounds["low"]) * 100}


def main():
    started = time.time()
    set_priority(SERIAL_MINUTES)
    header, netlist, run_dir, vdd = environment()
    core, inputs = stressed_devices(netlist.read_text() + "\n" + PARENT.read_text(), circuit())
    watch = needed_nodes(core + inputs)
    groups = {"dco": core, "loads": inputs}
    drive = None
    if os.environ.get("DCO_DRIVE", "stand-in") not in ("cell", "stand-in"):
        raise BenchError(f"DCO_DRIVE must be cell or stand-in, not {os.environ['DCO_DRIVE']}")
    if os.environ.get("DCO_DRIVE") != "cell":
        simulate(run_dir, "drive", drive_deck(header, netlist, vdd))
        drive = buffer_drive(run_dir, vdd)
        print(f"dco buffer stand-in: {drive['high']:.1f} ohm high, {drive['low']:.1f} ohm low, "
              f"{drive['farad'] * 1e15:.3f} fF", file=sys.stderr)

    # CHAINS
    # Longest first, SLOTS at a time. With three the PVT sums run one after another beside the slow
    # and fast chains, and a run's serial work is the drive deck, the slow chain and the pair.
    plans = {name: schedule(chain) for name, chain in sorted(CHAINS.items(), key=lambda item: -schedule(item[1])[-1][3])}
    parallel(run_dir, [(name, chain_deck(header, netlist, rows, watch, name, vdd, drive)) for name, rows in plans.items()])
    windows, vmax, problems, traces = [], {}, [], {}
    for name, rows in plans.items():
        measured, stress, trace = measure_chain(run_dir, name, rows, groups)
        if name in WALKS:
            traces[name] = trace
        windows += [dict(values, chain=name, index=index) for index, values in enumerate(measured)]
        for group, worst in stress.items():
            if worst[0] > vmax.get(group, (-1.0,))[0]:
                vmax[group] = worst
        (run_dir / f"{name}.raw").unlink()
    results = mean_frequencies(windows)

    # WORST PAIR AND STEP RULE
    # The pair with the least overlap is run directly, each code set from its own start. With DCO_LAW=1
    # the step-rule runs go beside it: they compare one oscillation at three steps and feed no row, so
    # they start kicked from the operating point and each window must hold its envelope within
    # LAW_HOLD. The kick's overshoot still decays by 1.5 % over the window at ss and -40 C, and the
    # frequency drifts with the PVT bank's mid node equally at every step, so the halves are not gated.
    law_run = os.environ.get("DCO_LAW", "0")
    if law_run not in ("0", "1"):
        raise BenchError(f"DCO_LAW must be 0 or 1, not {law_run}")
    tops, bottoms, placed = band_edges(results)
    _, overlaps = band_overlap_pct(tops, bottoms)
    worst = int(np.argmin(overlaps))
    pair = [codes for codes in ((worst + 1, 0, 0), (worst, ACQ_TOP, TRK_TOP)) if codes not in results]
    middle = min(range(PVT_CODES), key=lambda pvt: abs(tops[pvt] - 3.2e9))
    period = 1 / tops[middle]
    law_steps = [period / steps for steps in (50, 100, 200)]
    pair_plans = {f"pair{index}": schedule([codes]) for index, codes in enumerate(pair)}
    jobs = [(name, chain_deck(header, netlist, rows, [], name, vdd, drive)) for name, rows in pair_plans.items()]
    # The step-rule runs keep the cells, because with the stand-in their operating point, found with
    # the DCO enabled, did not converge at ff and -40 C.
    if law_run == "1":
        jobs.append(("law", law_deck(header, netlist, law_steps, code_levels(middle, 0, 0, vdd), vdd, None)))
    parallel(run_dir, jobs)
    for name, rows in pair_plans.items():
        measured, _, _ = measure_chain(run_dir, name, rows, {})
        windows += [dict(values, chain=name, index=index) for index, values in enumerate(measured)]
        (run_dir / f"{name}.raw").unlink()
    results = mean_frequencies(windows)
    superposition = {codes: (placed[codes] / results[codes] - 1) * 1e6 for codes in placed if codes in results}
    tops, bottoms, _ = band_edges(results)
    overlap, _ = band_overlap_pct(tops, bottoms)
    law = []
    for index in range(3 if law_run == "1" else 0):
        waves = read_wrdata(run_dir / f"step{index}.txt", ["time", "v(p)", "v(n)"])
        difference = waves["v(p)"] - waves["v(n)"]
        edges = fine_crossings(waves["time"], difference)
        try:
            middles, envelope = cycle_envelope(waves["time"], difference, edges)
            sustained_envelope(middles, envelope, (LAW_SETTLE, LAW_STOP), hold=LAW_HOLD)
            law.append(window_frequency(edges, LAW_SETTLE, LAW_STOP)[0])
        except MeasureError as problem:
            raise BenchError(f"step-rule run {index}: {problem}") from None

    # TRACKING AND ACQUISITION STEPS
    lsb = [tracking_lsb_ppm(results[(*band, 0)], results[(*band, TRK_TOP)], TRK_TOP) for band in (LOW_BAND, HIGH_BAND)]
    steps = {}
    for chain, (band, first) in WALKS.items():
        for step, (value, scatter, error) in track_steps([values for values in windows if values["chain"] == chain], band, first,
                                                          traces[chain]).items():
            steps[(band, step)] = (value, scatter, error)
            print(f"dco step {band[0]}/{band[1]}/{step}->{step + 1}: {value:.3f} ppm, scatter {scatter:.3f} ppm, "
                  f"error {error:.3f} ppm", file=sys.stderr)
    step_values = [value for value, _, _ in steps.values()]
    acq_steps = acquisition_steps(results, (PVT_CODES - 1, 0))
    acq_placed = results[(PVT_CODES - 1, 0, 0)] / np.sqrt(1 + sum(
        load(results[(PVT_CODES - 1, 0, 0)], results[(PVT_CODES - 1, 1 << bit, 0)]) for bit in range(5)))

    # RANGE AND STEP MARGINS
    bounds = limits()
    shift = {end: wiring_shift(results[codes]) for end, codes in (("high", (0, 0, 0)), ("low", (PVT_CODES - 1, ACQ_TOP, TRK_TOP)))}
    margins = range_margins(results[(0, 0, 0)], results[(PVT_CODES - 1, ACQ_TOP, TRK_TOP)], shift, bounds)

    # SETTLING CHECK
    unsettled = []
    for values in windows:
        codes = values["codes"]
        label = f"{values['chain']} {values['index']} ({codes[0]}/{codes[1]}/{codes[2]})"
        values["drift_ppm"] = abs(values["drift"]) * 1e6
        values["drift_lsb"] = values["drift_ppm"] / min(lsb)
        print(f"dco drift {label}: {values['drift'] * 1e6:+.2f} ppm ({values['drift_lsb']:.3f} LSB)", file=sys.stderr)
        if values["drift_lsb"] > DRIFT_LSB:
            unsettled.append(f"{label} {values['drift_lsb']:.3f} LSB")
    for codes, error in sorted(superposition.items()):
        print(f"dco superposition at {codes[0]}/{codes[1]}/{codes[2]}: measured {error:+.1f} ppm from the placed value",
              file=sys.stderr)
    seeds = [values["seed"] for values in windows if "seed" in values]
    if max(seeds) > SEED_MAX:
        problems.append(f"the seed reached {max(seeds) * 1e3:.3f} mV, above {SEED_MAX * 1e3:g} mV")
    if unsettled:
        problems.append(f"windows not settled, halves more than {DRIFT_LSB} tracking LSB apart: " + ", ".join(unsettled))

    with (run_dir / "tuning.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pvt", "acq", "trk", "f_ghz", "source"])
        for codes in sorted(set(results) | set(placed)):
            source = "run" if codes in results else "superposed"
            writer.writerow([*codes, f"{results.get(codes, placed.get(codes)) / 1e9:.6f}", source])

    slow = next(values for values in windows if values["chain"] == "slow" and values["index"] == 0)
    figures = {
        "fmin_ghz": results[(PVT_CODES - 1, ACQ_TOP, TRK_TOP)] / 1e9,
        "fmax_ghz": results[(0, 0, 0)] / 1e9,
        "overlap_pct": overlap,
        "overlap_pair_pvt": worst,
        "trk_lsb_min_ppm": min(lsb),
        "trk_lsb_max_ppm": max(lsb),
        "trk_step_min_ppm": min(step_values),
        "trk_step_max_ppm": max(step_values),
        "trk_step_margin_low_pct": (min(step_values) / bounds["step_min"] - 1) * 100,
        "trk_step_margin_high_pct": (1 - max(step_values) / bounds["step_max"]) * 100,
        "trk_step_scatter_max_ppm": max(scatter for _, scatter, _ in steps.values()),
        "trk_step_error_max_ppm": max(error for _, _, error in steps.values()),
        "acq_step_max_ratio": float(acq_steps.max() / acq_steps.mean()),
        "acq_step_min_ratio": float(acq_steps.min() / acq_steps.mean()),
        "acq_superposition_ppm": float((acq_placed / results[(PVT_CODES - 1, ACQ_TOP, 0)] - 1) * 1e6),
        "superposition_max_ppm": float(max(abs(error) for error in superposition.values())),
        "wiring_shift_high_pct": shift["high"] * 100,
        "wiring_shift_low_pct": shift["low"] * 100,
        "range_margin_high_pct": margins["high"],
        "range_margin_low_pct": margins["low"],
        "swing_min_v": min(values["swing"] for values in windows),
        "start_ns": slow["start"] * 1e9,
        "seed_uv": max(seeds) * 1e6,
        "vmax_v": max(vmax["dco"][0], vmax["loads"][0]),
        "vmax_dco_v": vmax["dco"][0],
        "vmax_loads_v": vmax["loads"][0],
        "idco_ma": float(np.mean([values["current"] for values in windows])) * 1e3,
        "drift_max_ppm": max(values["drift_ppm"] for values in windows),
        "drift_max_lsb": max(values["drift_lsb"] for values in windows),
    }
    if law:
        figures.update({
            "step_code_pvt": middle,
            "f50_ghz": law[0] / 1e9,
            "f100_ghz": law[1] / 1e9,
            "f200_ghz": law[2] / 1e9,
            "trap_law_err_ppm": trap_law_error_ppm(*law),
        })
    figures.update(run_minutes("dco", started))
    for group, worst in vmax.items():
        print(f"{group}: worst device voltage on {worst[1]} between {worst[2]} and {worst[3]} at {worst[4] * 1e9:.3f} ns", file=sys.stderr)
    stream = sys.stderr if problems else sys.stdout
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)
    if problems:
        raise BenchError("; ".join(problems) + " (figures above are not judged)")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeviceError, MeasureError, OSError) as problem:
        print(f"dco bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
