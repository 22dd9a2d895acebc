#!/usr/bin/env python3
import csv
import importlib.util
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PARENT = ROOT / "analog" / "dco.spice"
sys.path.insert(0, str(ROOT))

from kauri.devices import DeviceError, flatten, input_devices, logical_lines, max_terminal_voltage, needed_nodes, parse_subckts  # noqa: E402
from kauri.measure import (MeasureError, band_overlap_pct, crossings, read_wrdata, trap_law_error_ppm,  # noqa: E402
                           tracking_lsb_ppm)


def _loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The code sets run at the loops' maximum step, so the codes and figures found here hold in the loop
# decks. Started from the operating point, the swing has grown by 1.5 ns, and the window runs to 4 ns.
STEP = _loop_bench().MAX_STEP
STOP = 4.0e-9
SETTLE = 1.5e-9
LAW_STOP = 4.0e-9  # longer window for the step-rule runs, which compare ppm-sized shifts
KICK = 0.05  # initial imbalance on each side
PVT_CODES, ACQ_TOP, TRK_TOP = 16, 31, 63
CODES = [f"pvt{i}" for i in range(4)] + [f"acq{i}" for i in range(5)] + [f"trk{i}" for i in range(6)]
CHUNK = 40  # nodes per wrdata file
MIN_CURRENT = 2e-3
MAX_DRIFT = 3e-3  # between the two halves of the window; beyond this the tank has not settled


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


# TEST CIRCUIT

def circuit():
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
    for name in CODES + ["dco_en", "bias_en"]:
        level = "{vdd}" if name.endswith("_en") else "0"
        lines.append(f"vset_{name} set_{name} 0 {level}")
        lines.append(f"xbuf_{name} set_{name} 0 0 dvdd dvdd {name} sky130_fd_sc_hd__buf_2")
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
        "* The bias reference has a second, nearly unbiased operating point at ss and 125 C that the",
        "* solver can land on; the nodeset picks the running one and measure_run checks the DCO current.",
        ".nodeset v(ib_dco)=0.6",
        f".ic v(p)={{vdd/2+{KICK}}} v(n)={{vdd/2-{KICK}}}",
    ]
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

def deck(header, netlist, top_text, runs, watch, prefix="run", stop=STOP):
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap", "option klu"]
    state = {}
    for index, (codes, step, stress) in enumerate(runs):
        for name in CODES:
            level = codes[name]
            if state.get(name) != level:
                control.append(f"alter vset_{name} dc={level:.4f}")
                state[name] = level
        saved = ["p", "n", "vmeter_dco#branch"] + (watch if stress else [])
        control.append("delete all")
        for part in range(0, len(saved), CHUNK):
            control.append("save " + " ".join(saved[part:part + CHUNK]))
        control.append(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
        control.append(f"wrdata {prefix}{index}.txt v(p) v(n) i(vmeter_dco)")
        if stress:
            for part in range(0, len(watch), CHUNK):
                nodes = " ".join(f"v({node})" for node in watch[part:part + CHUNK])
                control.append(f"wrdata {prefix}{index}_nodes{part // CHUNK}.txt {nodes}")
        control.append("destroy all")
    return "\n".join([
        "dco bench",
        f".include {header}",
        f".include {netlist}",
        f".include {PARENT}",
        top_text,
        ".control",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def simulate(run_dir, name, text):
    path = run_dir / f"{name}.sp"
    path.write_text(text)
    log = run_dir / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    fatal = [line for line in body.split("\n") if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if result.returncode != 0 or fatal:
        raise BenchError(f"{path.name} failed (exit {result.returncode}): {' | '.join(fatal[:3])}; see {log}")


def code_levels(pvt, acq, trk, vdd):
    levels = {}
    for prefix, value, width in (("pvt", pvt, 4), ("acq", acq, 5), ("trk", trk, 6)):
        for bit in range(width):
            levels[f"{prefix}{bit}"] = vdd if (value >> bit) & 1 else 0.0
    return levels


def measure_run(run_dir, index, prefix="run"):
    waves = read_wrdata(run_dir / f"{prefix}{index}.txt", ["time", "v(p)", "v(n)", "i(vmeter_dco)"])
    t, p, n = waves["time"], waves["v(p)"], waves["v(n)"]
    edges = crossings(t, p - n)
    edges = edges[edges >= SETTLE]
    if edges.size < 4:
        raise BenchError(f"{prefix} {index}: only {edges.size} rising crossings after {SETTLE * 1e9:g} ns")
    f = (edges.size - 1) / (edges[-1] - edges[0])
    middle = edges.size // 2
    first = middle / (edges[middle] - edges[0])
    second = (edges.size - 1 - middle) / (edges[-1] - edges[middle])
    window = t >= edges[0]
    current = np.mean(waves["i(vmeter_dco)"][window])
    if current < MIN_CURRENT:
        raise BenchError(f"{prefix} {index}: the DCO draws {current * 1e3:.3f} mA, so it is not biased")
    last = (t >= edges[-2]) & (t <= edges[-1])
    swing = min(np.ptp(p[last]), np.ptp(n[last])) / 2
    return f, swing, abs(second / first - 1), current


def stress_waves(run_dir, index, watch):
    waves = {}
    for part in range(0, len(watch), CHUNK):
        columns = read_wrdata(run_dir / f"run{index}_nodes{part // CHUNK}.txt")
        for key, values in columns.items():
            waves[key[2:-1] if key.startswith("v(") else key] = values
    return waves


# FIGURES

def band_figures(results):
    codes = range(PVT_CODES)
    return band_overlap_pct([results[(pvt, 0, 0)] for pvt in codes], [results[(pvt, ACQ_TOP, TRK_TOP)] for pvt in codes])


def tracking_lsb(results):
    return [tracking_lsb_ppm(results[(pvt, acq, 0)], results[(pvt, acq, TRK_TOP)], TRK_TOP)
            for pvt, acq in ((0, 0), (PVT_CODES - 1, ACQ_TOP))]


def main():
    os.nice(10)  # the loop runs are the critical path of sign-off, so this bench yields its cores
    started = time.time()
    header, netlist, run_dir, vdd = environment()
    top_text = circuit()
    core, inputs = stressed_devices(netlist.read_text() + "\n" + PARENT.read_text(), top_text)
    watch = needed_nodes(core + inputs)

    # TUNING RUNS
    sets = []
    for pvt in range(PVT_CODES):
        sets += [(pvt, 0, 0), (pvt, ACQ_TOP, TRK_TOP)]
    sets += [(0, 0, TRK_TOP), (PVT_CODES - 1, ACQ_TOP, 0)]
    stress = {(0, 0, 0), (PVT_CODES - 1, ACQ_TOP, TRK_TOP)}
    runs = [(code_levels(*s, vdd), STEP, s in stress) for s in sets]
    simulate(run_dir, "dco_tuning", deck(header, netlist, top_text, runs, watch))

    results, swings, currents, drifts = {}, [], [], []
    vmax = {"dco": (-1.0,), "loads": (-1.0,)}
    for index, codes in enumerate(sets):
        f, swing, drift, current = measure_run(run_dir, index)
        currents.append(current)
        drifts.append(drift)
        if drift > MAX_DRIFT:
            raise BenchError(f"code set {codes} has not settled: {drift * 1e6:.0f} ppm between window halves")
        results[codes] = f
        swings.append(swing)
        if codes in stress:
            waves = stress_waves(run_dir, index, watch)
            for group, members in (("dco", core), ("loads", inputs)):
                worst = max_terminal_voltage(members, waves, start=(SETTLE + STOP) / 2)
                if worst[0] > vmax[group][0]:
                    vmax[group] = worst

    # STEP RULE
    middle = min(((p, 0, 0) for p in range(PVT_CODES)), key=lambda s: abs(results[s] - 3.2e9))
    period = 1 / results[middle]
    law_runs = [(code_levels(*middle, vdd), period / steps, False) for steps in (50, 100, 200)]
    simulate(run_dir, "dco_step", deck(header, netlist, top_text, law_runs, watch, prefix="step", stop=LAW_STOP))
    f50, f100, f200 = (measure_run(run_dir, index, prefix="step")[0] for index in range(3))

    overlap, _ = band_figures(results)
    lsb = tracking_lsb(results)
    with (run_dir / "tuning.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pvt", "acq", "trk", "f_ghz"])
        for (pvt, acq, trk), f in sorted(results.items()):
            writer.writerow([pvt, acq, trk, f"{f / 1e9:.6f}"])

    figures = {
        "fmin_ghz": results[(PVT_CODES - 1, ACQ_TOP, TRK_TOP)] / 1e9,
        "fmax_ghz": results[(0, 0, 0)] / 1e9,
        "overlap_pct": overlap,
        "trk_lsb_min_ppm": min(lsb),
        "trk_lsb_max_ppm": max(lsb),
        "vmax_v": max(vmax["dco"][0], vmax["loads"][0]),
        "vmax_dco_v": vmax["dco"][0],
        "vmax_loads_v": vmax["loads"][0],
        "swing_v": min(swings),
        "swing_band_v": min((s for s, f in zip(swings, results.values()) if 3.14e9 <= f <= 3.26e9), default=min(swings)),
        "idco_ma": float(np.mean(currents)) * 1e3,
        "drift_max_ppm": max(drifts) * 1e6,
        "step_code_pvt": middle[0],
        "f50_ghz": f50 / 1e9,
        "f100_ghz": f100 / 1e9,
        "f200_ghz": f200 / 1e9,
        "trap_law_err_ppm": trap_law_error_ppm(f50, f100, f200),
        "dco_minutes": (time.time() - started) / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for group, worst in vmax.items():
        print(f"{group}: worst device voltage on {worst[1]} between {worst[2]} and {worst[3]} at {worst[4] * 1e9:.3f} ns", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeviceError, MeasureError, OSError) as problem:
        print(f"dco bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
