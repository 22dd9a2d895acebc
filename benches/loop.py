#!/usr/bin/env python3
import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kauri import measure  # noqa: E402

F_TARGET = 3.2e9
REF_PERIOD = 10e-9
MAX_STEP = 1.3e-12
CYCLES = 40
START_ERROR = 10e-12
RELEASE = 15e-9
REF_DELAY = 2e-9
TANK_FROM = 6e-9
TANK_STOP = 14e-9
KICK = 0.01

# Relative frequency per code, from the dco bench at typical; the search only starts from these.
STEP_GUESS = {"pvt": 1.3e-2, "acq": 7.5e-4, "trk": 2.6e-5}
CODE_MAX = {"pvt": 15, "acq": 31, "trk": 63}
START_CODES = {"tt": (8, 15, 32), "ss": (8, 15, 32), "ff": (8, 15, 32)}

SAVED = ["v(ref_in)", "v(xkauri.div)", "v(late)", "v(xkauri.p)", "v(xkauri.n)", "v(clk_out)",
         *[f"v(trk{bit})" for bit in range(6)], "i(vavdd)", "i(vdvdd)"]


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return value


# LOGIC

def compile_logic(folder, name, parameters):
    command = ["iverilog", "-g2012", "-s", "kauri_cosim", "-o", str(folder / f"{name}.vvp"), "-c", "rtl/files.f"]
    command += [f"-Pkauri_cosim.{key}={value}" for key, value in parameters.items()]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return f"./{name}.vvp"


def logic_parameters(codes, frozen, fraction=0):
    pvt, acq, trk = codes
    parameters = {"SKIP_CAL": 1, "START_TRACK": 1, "PVT_INIT": pvt, "ACQ_INIT": acq, "TRK_INIT": trk,
                  "TRK_FRAC": int(round(fraction * 4096)) if not frozen else 0}
    if frozen:
        parameters.update({"KP": 0, "KP_WAKE": 0, "KI_SHIFT": 15, "SD_EN": 0})
    return parameters


# DECKS

def supplies():
    return """* SUPPLIES
vavdd avdd_pin 0 {vdd}
ravdd avdd_pin avdd_feed 0.5
lavdd avdd_feed avdd 1n
vdvdd dvdd_pin 0 {vdd}
rdvdd dvdd_pin dvdd_feed 0.5
ldvdd dvdd_feed dvdd 1n
vbench bench 0 {vdd}
"""


def analysis(name, stop, saved):
    return f"""
.tran 1p {stop:.6e} 0 {MAX_STEP:.3e}
.save {' '.join(saved)}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage all
wrdata {name}.txt {' '.join(saved)}
.endc
.end
"""


def tank_deck(name, codes, stop, kick):
    """The oscillator with its real loads and code buffers, codes held by the bench."""
    vdd = float(setting("VDD"))
    levels = {}
    for bank, width, code in zip(("pvt", "acq", "trk"), (4, 5, 6), codes):
        levels |= {f"{bank}{bit}": (code >> bit) & 1 for bit in range(width)}
    levels |= {"dco_en": 1, "bias_en": 1}
    sources = "\n".join(f"vset_{node} set_{node} 0 {vdd * level:.4f}\n"
                         f"xbuf_{node} set_{node} 0 0 dvdd dvdd {node}_b sky130_fd_sc_hd__buf_2"
                         for node, level in levels.items())
    bits = " ".join(f"{node}_b" for node in levels if node[:3] in ("pvt", "acq", "trk"))
    return f"""* kauri open-loop tank: {name}
.include {setting('HEADER')}
.include {setting('NETLIST')}
.include {ROOT}/analog/dco.spice

{supplies()}
* CODES
{sources}

* OSCILLATOR AND ITS LOADS
xbias bias_en_b dco_en_b ib_dco ib_div ib_buf avdd 0 bias
xdco p n {bits} dco_en_b ib_dco avdd 0 dco
xcml p n ib_div half_p half_n avdd 0 div2_cml
xconv half_p half_n dco_en_b half dvdd 0 cml2cmos
chalf half 0 15f
xout p n dco_en_b ib_buf clk_out avdd 0 outbuf
xload clk_out 0 0 bench bench load_out sky130_fd_sc_hd__inv_4
cload clk_out 0 100f
* The bias has a second, nearly unbiased operating point at ss and 125 C; the nodeset picks the running one.
.nodeset v(ib_dco)=0.6
{kick}
{analysis(name, stop, ["v(p)", "v(n)"])}"""


def reset_levels(codes):
    """The logic's outputs in reset with START_TRACK: the preset codes, everything enabled, preset 0."""
    levels = []
    for code, width in zip(codes, (4, 5, 6)):
        levels += [(code >> bit) & 1 for bit in range(width)]
    return levels + [1, 1, 1, 0, 0, 0, 0]


def loop_deck(name, vvp, ref_delay, stop, codes, kick, release=RELEASE):
    vdd = float(setting("VDD"))
    code_nodes = [f"pvt{b}" for b in range(4)] + [f"acq{b}" for b in range(5)] + [f"trk{b}" for b in range(6)]
    control_nodes = ["dco_en", "bias_en", "div_rst_n"] + [f"preset{b}" for b in range(4)]
    outputs = " ".join(f"o{bit}" for bit in range(26))
    levels = reset_levels(codes)
    nodes = code_nodes + control_nodes
    bridges = []
    for bit, (node, level) in enumerate(zip(nodes, levels)):
        source = f"o{bit}"
        if level:
            bridges.append(f"ahold{bit} [o{bit} d_power_on] held{bit} hold_high")
            source = f"held{bit}"
        bridges.append(f"aout{bit} [{source}] [{node}] logic_out")
    bridges = "\n".join(bridges)
    status = " ".join(f"o{bit}" for bit in range(22, 26))
    return f"""* kauri whole loop: {name}
.include {setting('HEADER')}
.include {setting('NETLIST')}
.include {ROOT}/analog/dco.spice
.include {ROOT}/analog/div32.spice
.include {ROOT}/analog/kauri.spice

{supplies()}
* REFERENCE
vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 60p 60p {REF_PERIOD / 2 - 60e-12:.6e} {REF_PERIOD:.6e})
xref_a ref_src 0 0 bench bench ref_mid sky130_fd_sc_hd__inv_2
xref_b ref_mid 0 0 bench bench ref_in sky130_fd_sc_hd__inv_2
cwire_ref ref_in 0 10f

* LOGIC
vrst rst_src 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {{vdd}})
vsleep sleep_src 0 0
ain [clk_ref rst_src late div_tog sleep_src] [d_clk d_rst d_late d_tog d_sleep] logic_in
* Equal thresholds: a sample between two thresholds is X, and 0 to X to 1 gives Verilog two rising edges.
.model logic_in adc_bridge(in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f} rise_delay=1p fall_delay=1p)
actrl [d_clk d_rst d_late d_tog d_sleep] [{outputs}] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p
* The co-simulated outputs read 0 at the operating point, before the logic first runs. Bits that leave
* reset high are held high for the first half nanosecond, so the bias and DCO start from on.
vpower_on power_on 0 pwl(0 {vdd:.4f} 0.5n {vdd:.4f} 0.55n 0)
apower_on [power_on] [d_power_on] logic_in
.model hold_high d_or(rise_delay=1p fall_delay=1p input_load=1e-15)
{bridges}
.model logic_out dac_bridge(out_low=0 out_high={vdd:.4f} out_undef=0 input_load=1f t_rise=50p t_fall=50p)
astatus [{status}] [lock lost cal_fail irq] logic_out

* PLL
xkauri ref_in clk_out clk_ref late div_tog {' '.join(code_nodes + control_nodes)} avdd dvdd 0 kauri
xload clk_out 0 0 bench bench load_out sky130_fd_sc_hd__inv_4
cload clk_out 0 100f
* The bias has a second, nearly unbiased operating point at ss and 125 C; the nodeset picks the running one.
.nodeset v(xkauri.ib_dco)=0.6
{kick}
{analysis(name, stop, SAVED)}"""


def simulate(folder, name, text, saved):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = re.search(r"(?im)^.*(error|timestep too small|aborted).*$", text)
    if done.returncode or bad:
        raise BenchError(f"ngspice run {name} failed: {bad[0].strip() if bad else done.returncode}; see {log}")
    wave = measure.read_wrdata(folder / f"{name}.txt", [node.lower() for node in saved])
    (folder / f"{name}.txt").unlink()
    return wave


def start_kick(folder, codes):
    """Operating point of the tank nodes, from the open-loop tank deck, with a small differential kick.

    A large .ic difference across the tank drives the coil's DC current through its few ohms at the
    operating point, and the released current then swings the tank by volts. The whole-loop deck has
    the same tank bias, so its kick comes from here too.
    """
    text = tank_deck("tank_op", codes, TANK_STOP, "")
    text = text.replace(".control\n", ".control\nop\nprint v(p) v(n)\nquit\n", 1)
    text = re.sub(r"(?m)^\.(tran|save) .*$", "", text)
    (folder / "tank_op.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "tank_op.sp"], cwd=folder, capture_output=True, text=True)
    values = dict(re.findall(r"(?m)^v\((\S+)\) = (\S+)", done.stdout))
    try:
        return float(values["p"]) + KICK, float(values["n"]) - KICK
    except (KeyError, ValueError):
        raise BenchError(f"no operating point for the tank: {done.stdout[-300:]}") from None


def kick_line(kick, prefix=""):
    return f".ic v({prefix}p)={kick[0]:.6f} v({prefix}n)={kick[1]:.6f}"


# MEASUREMENT

def edges(wave, node):
    return measure.crossings(wave["time"], wave[node], float(setting("VDD")) / 2)


def dco_edges(wave):
    return measure.crossings(wave["time"], wave["v(xkauri.p)"] - wave["v(xkauri.n)"])


def sample(wave, node, times):
    return np.interp(times, wave["time"], wave[node]) > float(setting("VDD")) / 2


def trk_codes(wave, times):
    return sum(sample(wave, f"v(trk{bit})", times).astype(int) << bit for bit in range(6))


def first_cycle(reference, start):
    """The reference edge at which the run starts."""
    return int(np.argmin(np.abs(reference - start)))


# PRESET SEARCH

def tank_frequency(folder, name, codes, kick):
    wave = simulate(folder, name, tank_deck(name, codes, TANK_STOP, kick), ["v(p)", "v(n)"])
    return measure.frequency(wave["time"], wave["v(p)"] - wave["v(n)"], TANK_FROM, TANK_STOP)


def search_presets(folder, corner):
    """Open-loop runs of the loaded oscillator, stepping the banks until it is within half a tracking LSB."""
    codes = list(START_CODES.get(corner, (8, 15, 32)))
    kick = kick_line(start_kick(folder, codes))
    history = []
    trk_step = STEP_GUESS["trk"]
    for attempt in range(10):
        freq = tank_frequency(folder, f"tank{attempt}", codes, kick)
        error = freq / F_TARGET - 1
        history.append((tuple(codes), freq))
        if len(history) > 1 and history[-2][0][:2] == tuple(codes[:2]) and history[-2][0][2] != codes[2]:
            trk_step = (history[-2][1] - freq) / F_TARGET / (codes[2] - history[-2][0][2])
        if abs(error) < 0.5 * trk_step and 8 <= codes[2] <= 55:
            return tuple(codes), trk_step, history
        need = error / trk_step
        if abs(error) > 0.6 * STEP_GUESS["pvt"]:
            codes[0] = int(np.clip(codes[0] + round(error / STEP_GUESS["pvt"]), 0, CODE_MAX["pvt"]))
        elif not 8 <= codes[2] + need <= 55:
            codes[1] = int(np.clip(codes[1] + round(error / STEP_GUESS["acq"]), 0, CODE_MAX["acq"]))
            codes[2] = 32
        else:
            codes[2] = int(np.clip(codes[2] + round(need), 0, CODE_MAX["trk"]))
    raise BenchError(f"no preset within half a tracking LSB after {len(history)} open-loop runs: "
                     + ", ".join(f"{c} {f / 1e9:.6f} GHz" for c, f in history))


def open_loop(folder, codes, delay, kick):
    """The whole loop with the logic frozen at the presets, past the first divider edge after RELEASE.

    Returns the frequency, the reference delay that puts a reference edge START_ERROR ahead of that
    divider edge, and the time of that reference edge, where the closed-loop run starts.
    """
    vvp = compile_logic(folder, "open", logic_parameters(codes, frozen=True))
    stop = RELEASE + 1.5 * REF_PERIOD
    wave = simulate(folder, "open", loop_deck("open", vvp, delay, stop, codes, kick), SAVED)
    freq = measure.frequency(wave["time"], wave["v(xkauri.p)"] - wave["v(xkauri.n)"], TANK_FROM, stop)
    reference = edges(wave, "v(ref_in)")
    divided = edges(wave, "v(xkauri.div)")
    target = divided[divided > RELEASE]
    if target.size == 0:
        raise BenchError("no divider edge after RELEASE in the open-loop run")
    shift = (target[0] - START_ERROR - reference[0]) % REF_PERIOD
    return freq, delay + shift, target[0] - START_ERROR


# MAIN

def main():
    began = time.time()
    corner = setting("CORNER")
    folder = Path(setting("DIR"))
    codes, trk_step, history = search_presets(folder, corner)
    tank_freq = history[-1][1]
    kick = kick_line(start_kick(folder, codes), "xkauri.")
    freq, delay, start = open_loop(folder, codes, REF_DELAY, kick)

    # The integrator starts at the fractional code that the open-loop frequency asks for, since a
    # preset off by half an LSB takes the tracking gear hundreds of cycles to absorb.
    target = codes[2] + (freq / F_TARGET - 1) / trk_step
    if not 1 <= target <= 62:
        raise BenchError(f"the open-loop run asks for tracking code {target:.2f}")
    fraction = target - codes[2]
    whole = codes[2] + int(np.floor(fraction))
    fraction -= np.floor(fraction)
    preset = (codes[0], codes[1], whole)

    # The logic leaves reset after the first reference edge, so its first update follows a decision
    # of this run and not the reset value of its sampler.
    vvp = compile_logic(folder, "closed", logic_parameters(preset, frozen=False, fraction=fraction))
    stop = start + CYCLES * REF_PERIOD + 1e-9
    wave = simulate(folder, "closed", loop_deck("closed", vvp, delay, stop, preset, kick, release=start + 2e-9), SAVED)

    reference = edges(wave, "v(ref_in)")
    reference = reference[first_cycle(reference, start):][:CYCLES]
    if reference.size < CYCLES or abs(reference[0] - start) > 1e-9:
        raise BenchError(f"the closed-loop run has {reference.size} reference edges from {start * 1e9:.3f} ns")
    divided = edges(wave, "v(xkauri.div)")
    errors = measure.phase_errors(reference, divided)
    decisions = sample(wave, "v(late)", reference + 3e-9).astype(int)
    codes_run = trk_codes(wave, reference + 5e-9)
    before = np.concatenate(([reference[0] - REF_PERIOD], reference))
    paired = np.array([divided[np.argmin(np.abs(divided - edge))] for edge in before])
    counts = measure.cycle_counts(dco_edges(wave), paired)
    locked, reasons = measure.lock_state(errors, decisions, counts, codes_run)
    sign_ok = measure.correction_sign_ok(errors, decisions, codes_run, preset=whole)

    last = reference[-16], reference[-1]
    out_edges = edges(wave, "v(clk_out)")
    window = out_edges[(out_edges >= last[0]) & (out_edges <= last[1])]
    dj = measure.tie_pp(window)
    spur = measure.spur_dbc(wave["time"], wave["v(clk_out)"], F_TARGET, 1 / REF_PERIOD, last[0] - REF_PERIOD, last[1])
    vdd = float(setting("VDD"))
    power = (measure.mean_power(wave["time"], -wave["i(vavdd)"], vdd, *last)
             + measure.mean_power(wave["time"], -wave["i(vdvdd)"], vdd, *last))

    with open(folder / "cycles.csv", "w", newline="") as out:
        table = csv.writer(out)
        table.writerow(["cycle", "time_ns", "phase_error_ps", "late", "trk", "count"])
        for k in range(CYCLES):
            table.writerow([k, f"{reference[k] * 1e9:.4f}", f"{errors[k] * 1e12:.3f}", decisions[k], codes_run[k], counts[k]])

    print(f"preset_pvt = {codes[0]}")
    print(f"preset_acq = {codes[1]}")
    print(f"preset_trk = {target:.3f}")
    print(f"open_loop_runs = {len(history)}")
    print(f"tank_err_ppm = {(tank_freq / F_TARGET - 1) * 1e6:.3f}")
    print(f"preset_err_ppm = {(freq / F_TARGET - 1) * 1e6:.3f}")
    print(f"preset_err_lsb = {(freq / F_TARGET - 1) / trk_step:.3f}")
    print(f"trk_step_ppm = {trk_step * 1e6:.3f}")
    print(f"start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"final_error_ps = {np.abs(errors[-16:]).max() * 1e12:.3f}")
    print(f"locked = {int(locked)}")
    print(f"count_ok = {int(np.all(counts == 32))}")
    print(f"sign_ok = {int(sign_ok)}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"dj_pp_ps = {dj * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"loop_minutes = {(time.time() - began) / 60:.2f}")
    if reasons:
        print("not locked: " + "; ".join(reasons), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
