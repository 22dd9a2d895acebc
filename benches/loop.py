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
from kauri import measure, model  # noqa: E402
from kauri.plant import code_frequency  # noqa: E402
from kauri.rtl_loop import RtlLoopError, run_cases  # noqa: E402
from kauri.decks import supply_feed  # noqa: E402
from kauri.runs import BenchError, cpu_seconds, run_minutes, set_priority, setting  # noqa: E402

F_TARGET = 3.2e9
REF_PERIOD = 10e-9
DIVIDE = 32
MAX_STEP = float(os.environ.get("KAURI_LOOP_STEP", "5e-12"))
SETTLE = 60e-9
FREQ_CYCLES = 5
GUESS_CYCLES = 3
WALK = 2e-12
WALK_FROM = 12e-12  # the walk covers +-12 ps about its centre, past the detector bench's largest offset (6.2 ps)
WALK_CYCLES = 13
SPAN = 12  # codes between the two runs of a first round
ROUNDS = 4  # of each kind; each round that does not bracket the target adds one
RESET_SYNC = 2  # reference edges from the release of rst_n to the logic's own
# The release flop in the top level takes div_rst_n on a clk_ref edge, so every run has one reference
# pulse at RELEASE_EDGE, after the divider's enable at 2 ns, and its periodic reference from TRAIN_START.
RELEASE_EDGE = 3e-9
TRAIN_START = 5e-9
START_LIMIT = 120  # CPU seconds of a deck without a reference cycle
CPU_PER_NS = 2.0 / 60 * 5e-12 / MAX_STEP  # CPU minutes a simulated ns of the whole loop, beside other runs
# Tank decks: short ones step PVT and acquisition, and a settled one, whose window starts once the
# bank mid nodes have settled as the preset rounds' windows do, places the tracking code.
TANK_WINDOWS = {"short": (6e-9, 14e-9), "settled": (60e-9, 80e-9)}
KICK = 0.01

# Closed run: reference cycles, start beyond the threshold, Kp_wake (0 starts at normal gains), cycles judged.
# At tt the run writes kp_wake = 3: from the register's reset value of 4 the schedule reached the
# normal gains at cycle 26 of 40, too late for 16 judged cycles.
PLANS = {"tt": (40, 5e-12, 3, 16)}
IN_LOCK = (11, 3e-12, 0, 10)

STEP_GUESS = {"pvt": 1.3e-2, "acq": 7.5e-4, "trk": 2.6e-5}
CODE_MAX = {"pvt": 15, "acq": 31}
START_CODES = (7, 14, 32)  # the codes at tt, so the search at tt takes one short and one settled run

CODE_NODES = [f"pvt{b}" for b in range(4)] + [f"acq{b}" for b in range(5)] + [f"trk{b}" for b in range(6)]
CONTROL_NODES = ["dco_en", "bias_en", "div_rst_n"] + [f"preset{b}" for b in range(4)]
SAVED = ["v(ref_in)", "v(xkauri.div)", "v(late)", "v(normal)", "v(xkauri.p)", "v(xkauri.n)", "v(clk_out)",
         *[f"v(trk{bit})" for bit in range(6)], "i(vavdd)", "i(vdvdd)"]


# LOGIC

def compile_logic(folder, parameters):
    command = ["iverilog", "-g2012", "-s", "kauri_cosim", "-o", str(folder / "logic.vvp"), "-c", "rtl/files.f"]
    command += [f"-Pkauri_cosim.{key}={value}" for key, value in parameters.items()]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return "./logic.vvp"


def logic_parameters(codes, frozen, fraction=0.0, kp_wake=4):
    pvt, acq, trk = codes
    # The bench releases the divider itself at 2 ns, so the preset only sets the phase that every
    # run of the bench shares.
    parameters = {"SKIP_CAL": 1, "START_TRACK": 1, "PVT_INIT": pvt, "ACQ_INIT": acq, "TRK_INIT": trk, "DIV_PRESET": 0,
                  "TRACE": 2}
    if frozen:
        parameters |= {"OPEN_LOOP": 1}
    else:
        parameters |= {"TRK_FRAC": int(round(fraction * 4096)), "KP_WAKE": kp_wake}
    return parameters


# DECKS

def analysis(stop, saved):
    return f"""
.tran 1p {stop:.6e} 0 {MAX_STEP:.3e}
.save {' '.join(saved)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage all
wrdata wave.txt {' '.join(saved)}
.endc
.end
"""


def tank_deck(codes, stop, kick):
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
    return f"""* kauri open-loop tank
.include {setting('HEADER')}
.include {setting('NETLIST')}
.include {ROOT}/analog/dco.spice

{supply_feed()}
* CODES
{sources}

* DECOUPLING AS IN KAURI
* Without the 100 pF on avdd the tank deck read 640 ppm below the whole-loop deck at tt.
xdec_avdd avdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
xdec_dvdd dvdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28

* OSCILLATOR AND ITS LOADS
xbias bias_en_b dco_en_b ib_dco ib_div ib_buf avdd 0 bias
xdco p n {bits} dco_en_b ib_dco avdd 0 dco
xcml p n ib_div half_p half_n avdd 0 div2_cml
xconv half_p half_n dco_en_b half dvdd 0 cml2cmos
chalf half 0 15f
xout p n dco_en_b ib_buf clk_out avdd 0 outbuf
xload clk_out 0 0 bench bench load_out sky130_fd_sc_hd__inv_4
cload clk_out 0 100f
{kick}
{analysis(stop, ["v(p)", "v(n)"])}"""


def reset_levels(codes):
    """The logic's outputs in reset with START_TRACK: the preset codes, everything enabled, preset 0."""
    levels = []
    for code, width in zip(codes, (4, 5, 6)):
        levels += [(code >> bit) & 1 for bit in range(width)]
    return levels + [1, 1, 1, 0, 0, 0, 0]


def loop_deck(vvp, ref_delay, ref_period, stop, codes, kick, release):
    vdd = float(setting("VDD"))
    bridges = []
    for bit, (node, level) in enumerate(zip(CODE_NODES + CONTROL_NODES, reset_levels(codes))):
        source = f"o{bit}"
        if node == "div_rst_n":
            bridges.append(f"ahold{bit} [o{bit} d_divider_on] held{bit} hold_low")
            source = f"held{bit}"
        elif level:
            bridges.append(f"ahold{bit} [o{bit} d_power_on] held{bit} hold_high")
            source = f"held{bit}"
        bridges.append(f"aout{bit} [{source}] [{node}] logic_out")
    bridges = "\n".join(bridges)
    outputs = " ".join(f"o{bit}" for bit in range(27))
    status = " ".join(f"o{bit}" for bit in range(22, 27))
    return f"""* kauri whole loop
.include {setting('HEADER')}
.include {setting('NETLIST')}
.include {ROOT}/analog/dco.spice
.include {ROOT}/analog/div32.spice
.include {ROOT}/analog/kauri.spice

{supply_feed()}
* REFERENCE
* One pulse releases the divider at the same time in every run, whatever the delay of the periodic
* reference after it.
vrelease ref_release 0 pwl(0 0 {RELEASE_EDGE:.6e} 0 {RELEASE_EDGE + 60e-12:.6e} {{vdd}} {RELEASE_EDGE + 1e-9:.6e} {{vdd}} {RELEASE_EDGE + 1.06e-9:.6e} 0)
vref ref_src ref_release pulse(0 {{vdd}} {ref_delay:.6e} 60p 60p {REF_PERIOD / 2 - 60e-12:.6e} {ref_period:.6e})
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
* The divider is held in reset at the operating point and enabled at 2 ns, and the release pulse of the
* reference then releases it. With its clock at mid-rail and the chain running, Newton found no
* operating point at ff.
vdivider_on divider_on 0 pwl(0 0 2n 0 2.05n {vdd:.4f})
adivider_on [divider_on] [d_divider_on] logic_in
.model hold_low d_and(rise_delay=1p fall_delay=1p input_load=1e-15)
{bridges}
.model logic_out dac_bridge(out_low=0 out_high={vdd:.4f} out_undef=0 input_load=1f t_rise=50p t_fall=50p)
astatus [{status}] [lock lost cal_fail irq normal] logic_out

* PLL
xkauri ref_in clk_out clk_ref late div_tog {' '.join(CODE_NODES + CONTROL_NODES)} avdd dvdd 0 kauri
xload clk_out 0 0 bench bench load_out sky130_fd_sc_hd__inv_4
cload clk_out 0 100f

{kick}
{analysis(stop, SAVED)}"""


# RUNS

class Run:
    """One ngspice run in a folder of its own, started in the background."""

    def __init__(self, folder, name, text, saved, parameters=None, progress=0):
        self.folder = folder / name
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name, self.saved, self.progress = name, saved, progress
        text = text.replace("{vvp}", compile_logic(self.folder, parameters) if parameters else "")
        (self.folder / "deck.sp").write_text(text)
        self.log = open(self.folder / "deck.log", "w")
        self.began = time.time()
        self.process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=self.folder, stdout=self.log,
                                        stderr=subprocess.STDOUT)
        self.traced = parameters is not None

    def cycles(self):
        trace = self.folder / "kauri_trace.csv"
        return max(0, len(trace.read_text().splitlines()) - 1) if trace.is_file() else 0

    def poll(self):
        """True once finished. A deck with logic that has no reference cycle after START_LIMIT is stopped."""
        if self.process.poll() is not None:
            return True
        if self.traced and self.cycles() == 0 and cpu_seconds(self.process.pid) > START_LIMIT:
            self.process.kill()
            self.process.wait()
            raise BenchError(f"run {self.name} reached no reference cycle in {START_LIMIT} s of CPU: its operating point "
                             f"did not converge; see {self.folder / 'deck.log'}")
        return False

    def result(self):
        self.log.close()
        text = (self.folder / "deck.log").read_text(errors="replace")
        bad = re.search(r"(?im)^.*(error|timestep too small|aborted).*$", text)
        if self.process.returncode or bad:
            raise BenchError(f"run {self.name} failed: {bad[0].strip() if bad else self.process.returncode}; "
                             f"see {self.folder / 'deck.log'}")
        return measure.read_wrdata(self.folder / "wave.txt", [node.lower() for node in self.saved])


def run_all(runs):
    """Wait for runs started together, printing the closed run's progress."""
    shown = 0
    while not all(run.poll() for run in runs):
        for run in runs:
            if run.progress and run.cycles() >= shown + 5:
                shown = run.cycles()
                print(f"{run.name}: reference cycle {shown} of {run.progress}", file=sys.stderr, flush=True)
        time.sleep(2)
    return [run.result() for run in runs]


def tank_operating_point(folder, codes):
    """Tank nodes at the operating point of the open-loop deck, with a small differential kick.

    A large .ic difference across the tank drives the coil's DC current through its few ohms at the
    operating point, and the released current then swings the tank by volts. The whole-loop deck has
    the same tank bias, so its kick comes from here too.
    """
    text = tank_deck(codes, TANK_WINDOWS["short"][1], "")
    text = text.replace(".control\n", ".control\nop\nprint v(p) v(n)\nquit\n", 1)
    text = re.sub(r"(?m)^\.(tran|save) .*$", "", text)
    (folder / "tank_op.sp").write_text(text)
    with open(folder / "tank_op.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "tank_op.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        while process.poll() is None:
            if cpu_seconds(process.pid) > START_LIMIT:
                process.kill()
                process.wait()
                raise BenchError(f"the tank deck's operating point did not converge in {START_LIMIT} s of CPU; "
                                 f"see {folder / 'tank_op.log'}")
            time.sleep(0.5)
    output = (folder / "tank_op.log").read_text(errors="replace")
    values = dict(re.findall(r"(?m)^v\((\S+)\) = (\S+)", output))
    try:
        return float(values["p"]) + KICK, float(values["n"]) - KICK
    except (KeyError, ValueError):
        raise BenchError(f"no operating point for the tank: {output[-300:]}") from None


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


def settled_frequency(wave, start, stop):
    """DCO frequency over [start, stop] and the drift between the window's halves, as a share."""
    difference = wave["v(xkauri.p)"] - wave["v(xkauri.n)"]
    middle = (start + stop) / 2
    whole = measure.frequency(wave["time"], difference, start, stop)
    first = measure.frequency(wave["time"], difference, start, middle)
    second = measure.frequency(wave["time"], difference, middle, stop)
    return whole, (second - first) / whole


# PRESET SEARCH

def search_tank(folder):
    """Open-loop runs of the loaded oscillator, stepping PVT and acquisition until tracking can reach 3.2 GHz.

    The short window reads up to about 700 ppm off the settled one, so the tracking code comes from a
    settled run, which may still move the acquisition code.
    """
    codes = list(START_CODES)
    kick = kick_line(tank_operating_point(folder, codes))
    history = []
    window = "short"
    for attempt in range(8):
        start, stop = TANK_WINDOWS[window]
        run = Run(folder, f"tank{attempt}", tank_deck(codes, stop, kick), ["v(p)", "v(n)"])
        wave = run_all([run])[0]
        freq = measure.frequency(wave["time"], wave["v(p)"] - wave["v(n)"], start, stop)
        history.append((tuple(codes), window, freq))
        error = freq / F_TARGET - 1
        need = codes[2] + error / STEP_GUESS["trk"]
        if abs(error) > 0.6 * STEP_GUESS["pvt"]:
            codes[0] = int(np.clip(codes[0] + round(error / STEP_GUESS["pvt"]), 0, CODE_MAX["pvt"]))
        elif not 12 <= need <= 51:
            codes[1] = int(np.clip(codes[1] + round(error / STEP_GUESS["acq"]), 0, CODE_MAX["acq"]))
        elif window == "settled":
            return codes[0], codes[1], int(round(need))
        window = "settled"
        if history[-1][:2] == (tuple(codes), window):
            break
    raise BenchError("no tank preset: " + ", ".join(f"{c} {w} {f / 1e9:.6f} GHz" for c, w, f in history))


def frozen_runs(folder, tag, runs, kick):
    """Whole-loop runs with the logic frozen at each run's codes. runs: (codes, ref_delay, ref_period, stop)."""
    started = [Run(folder, f"{tag}_{codes[2]}", loop_deck("{vvp}", delay, period, stop, codes, kick, 15e-9),
                   SAVED, logic_parameters(codes, frozen=True))
               for codes, delay, period, stop in runs]
    return run_all(started)


def bracket(low, high, freq_low, freq_high):
    """Fractional tracking code for F_TARGET, and the LSB, from two codes' frequencies."""
    lsb = (freq_low - freq_high) / F_TARGET / (high - low)
    if lsb <= 0:
        raise BenchError(f"tracking codes {low} and {high} give {freq_low:.1f} and {freq_high:.1f} Hz: no step")
    return low + (freq_low / F_TARGET - 1) / lsb, lsb


def next_centre(low, high, target):
    """None when the codes low and high bracket the target code, else the centre of one more round.

    A pair whose two codes lie on one side of the target does not count: the next round is centred
    on the target, and never further than twice the pair's span beyond the pair. The open-loop tank
    deck reads a few hundred ppm off the whole-loop deck, so the first pair can miss the target by
    more than its span (22/34 against 52.3 at tt), and a limit of one span cost a round of five
    minutes there.
    """
    if not high > low:
        raise BenchError(f"a round needs two rising codes, not {low} and {high}")
    if not np.isfinite(target):
        raise BenchError(f"the round between codes {low} and {high} gave no target code")
    if low <= target <= high:
        return None
    span = high - low
    return float(np.clip(target, low - 2 * span, high + 2 * span))


def predicted_edges(waves, codes, code):
    """Divider edges at a tracking code, interpolated between two runs that started alike."""
    first, second = (edges(wave, "v(xkauri.div)") for wave in waves)
    count = min(first.size, second.size)
    share = (code - codes[0]) / (codes[1] - codes[0])
    divided = first[:count] + share * (second[:count] - first[:count])
    period = np.median(np.diff(divided[-3:]))
    extra = divided[-1] + period * np.arange(1, 40)
    return np.concatenate((divided, extra))


def reference_delay(target, period, buffer_delay):
    """Pulse delay, from TRAIN_START to one period after it, that puts a reference edge at ref_in at time target."""
    delay = (target - buffer_delay) % period
    return delay + period if delay < TRAIN_START else delay


def walk_run(wave, start):
    """Phase errors and decisions of a threshold walk from the reference edge nearest start."""
    reference = edges(wave, "v(ref_in)")
    reference = reference[reference >= start - REF_PERIOD / 2]
    reference = reference[reference <= wave["time"][-1] - 4e-9]
    errors = measure.phase_errors(reference, edges(wave, "v(xkauri.div)"))
    decisions = sample(wave, "v(late)", reference + 3e-9).astype(int)
    return errors, decisions


def round_minutes(kind):
    """Serial CPU minutes of one preset round: its two runs go side by side."""
    span = SETTLE + (GUESS_CYCLES * REF_PERIOD if kind == "a" else WALK_CYCLES * REF_PERIOD + 4e-9)
    return span * 1e9 * CPU_PER_NS


def presets(folder, walk_centre=0.0, after=0.0):
    """Codes, the fractional preset, the tracking LSB, and the walks that give the detector's threshold.

    Each walk starts WALK_FROM beyond walk_centre and crosses it at WALK a cycle. after: the serial
    CPU minutes that follow the presets, for the run's priority.
    """
    set_priority(round_minutes("a") + round_minutes("b") + after)
    codes = search_tank(folder)
    kick = kick_line(tank_operating_point(folder, codes), "xkauri.")
    stop = SETTLE + GUESS_CYCLES * REF_PERIOD
    pvt, acq, guess = codes
    rounds = []

    # TWO CODES ABOUT THE TANK'S GUESS
    centre = guess
    for attempt in range(ROUNDS):
        low = int(np.clip(round(centre) - SPAN // 2, 0, 63 - SPAN))
        high = low + SPAN
        waves = frozen_runs(folder, f"a{attempt}", [((pvt, acq, low), TRAIN_START, REF_PERIOD, stop),
                                                     ((pvt, acq, high), TRAIN_START, REF_PERIOD, stop)], kick)
        (f_low, drift_low), (f_high, drift_high) = (settled_frequency(w, SETTLE, stop) for w in waves)
        target, lsb = bracket(low, high, f_low, f_high)
        rounds.append(("a", low, high, f_low, f_high, target, max(abs(drift_low), abs(drift_high)) / lsb))
        if not 2 <= target <= 61:
            acq = int(np.clip(acq + round((target - 32) * lsb / STEP_GUESS["acq"]), 0, CODE_MAX["acq"]))
            centre = 32
            continue
        centre = next_centre(low, high, target)
        if centre is None:
            break
    else:
        raise BenchError(f"no pair of tracking codes bracketed the target in {ROUNDS} rounds: "
                         + ", ".join(f"{r[1]}/{r[2]} at acquisition {acq} gave {r[5]:.2f}" for r in rounds))
    reference = edges(waves[0], "v(ref_in)")
    buffer_delay = reference[reference > TRAIN_START][0] - TRAIN_START
    set_priority(round_minutes("b") + after)

    # NEIGHBOURING CODES, WALKING THE REFERENCE THROUGH THE THRESHOLD
    estimate = target
    pair = (low, high)
    for attempt in range(ROUNDS):
        whole = int(np.clip(np.floor(estimate), 0, 62))
        divided = [predicted_edges(waves, pair, code) for code in (whole, whole + 1)]
        runs, starts = [], []
        for code, predicted, sign in zip((whole, whole + 1), divided, (1, -1)):
            first = predicted[predicted >= SETTLE][0]
            period = REF_PERIOD + sign * WALK
            delay = reference_delay(first - walk_centre - sign * WALK_FROM, period, buffer_delay)
            runs.append(((pvt, acq, code), delay, period, first + WALK_CYCLES * REF_PERIOD + 4e-9))
            starts.append(first)
        waves = frozen_runs(folder, f"b{attempt}", runs, kick)
        pair = (whole, whole + 1)
        (f_low, drift_low), (f_high, drift_high) = (settled_frequency(w, SETTLE, SETTLE + FREQ_CYCLES * REF_PERIOD)
                                                    for w in waves)
        measured, lsb = bracket(whole, whole + 1, f_low, f_high)
        rounds.append(("b", whole, whole + 1, f_low, f_high, measured, max(abs(drift_low), abs(drift_high)) / lsb))
        change = measured - estimate
        estimate = next_centre(whole, whole + 1, measured)
        if estimate is None:
            estimate = measured
            break
    else:
        raise BenchError(f"no pair of neighbouring codes bracketed the target in {ROUNDS} rounds: "
                         + ", ".join(f"{r[1]}/{r[2]} gave {r[5]:.3f}" for r in rounds if r[0] == "b"))

    walks = [walk_run(wave, first) for wave, first in zip(waves, starts)]
    try:
        thresholds = [measure.walk_threshold(*walk) for walk in walks]
    except measure.MeasureError as error:
        records = ["; ".join(f"{e * 1e12:.2f} ps {d}" for e, d in zip(*walk)) for walk in walks]
        raise BenchError(f"threshold walk: {error}. Down: {records[0]}. Up: {records[1]}") from None
    return {"codes": (pvt, acq, whole), "preset": estimate, "change": change, "lsb": lsb, "kick": kick,
            "thresholds": thresholds, "divided": edges(waves[0], "v(xkauri.div)"), "buffer_delay": buffer_delay,
            "rounds": rounds, "wave": waves[0]}


# MODEL FROM THE SAME START

def model_comparison(folder, found, errors, kp_wake):
    """The model's phase error from the closed run's own start, and step_err_pct against the run.

    The model's plant has this run's preset, tracking LSB and threshold, and its controller is the
    RTL with the closed run's parameters. Its record starts at the reset release, RESET_SYNC edges
    before the logic's first decision, at the reset code.
    """
    threshold = float(np.mean(found["thresholds"]))
    codes, preset = found["codes"], found["preset"]
    plant = model.loop_plant(F_TARGET, preset, found["lsb"], threshold, 1 / REF_PERIOD, DIVIDE)
    held = DIVIDE / code_frequency(plant, *codes) - REF_PERIOD
    parameters = logic_parameters(codes, frozen=False, fraction=preset - codes[2], kp_wake=kp_wake)
    parameters.pop("TRACE")
    case = {"name": "step", "parameters": parameters, "cycles": errors.size + RESET_SYNC,
            "start_theta_s": errors[0] - (RESET_SYNC - 1) * held}
    result = run_cases(folder / "model", plant, [case])[0]
    if result["failures"]:
        raise BenchError(f"model run: {'; '.join(result['failures'])}")
    theta = np.array([record["theta_s"] for record in result["records"]], float)[RESET_SYNC:]
    if theta.size != errors.size or np.isnan(theta).any():
        raise BenchError(f"the model run gave {theta.size} phase errors for {errors.size} cycles")
    figure, crossing, rms = model.step_error_pct(theta - threshold, errors - threshold)
    return {"step_err_pct": figure, "step_crossing_err_pct": crossing, "step_rms_err_pct": rms}


# MAIN

def closed_minutes(cycles):
    """CPU minutes of the closed run of `cycles` reference cycles."""
    return (SETTLE + cycles * REF_PERIOD) * 1e9 * CPU_PER_NS


def closed_run(folder, found, cycles, beyond, kp_wake):
    """The closed loop from the presets, started `beyond` past the threshold. Returns its wave and start."""
    threshold = float(np.mean(found["thresholds"]))
    codes, preset = found["codes"], found["preset"]

    # The closed run is the frozen run at the whole preset code until the logic leaves reset, so its
    # divider edges are known. rst_n is released two reference edges early, because the logic's reset
    # synchroniser holds it for two edges; the logic then leaves reset at the start edge, so its first
    # update follows a decision of this run.
    divided = found["divided"]
    first = divided[divided >= SETTLE][0]
    delay = reference_delay(first - threshold - beyond, REF_PERIOD, found["buffer_delay"])
    start = first - threshold - beyond
    stop = start + cycles * REF_PERIOD + 1e-9
    release = start + 2e-9 - RESET_SYNC * REF_PERIOD
    # The closed run keeps the level of the preset rounds. The loops are the check's longest serial
    # chains, and the ff loop's closed run, lowered to nice 0 as its cycles passed, took 16 minutes at
    # about half a core beside the dco decks and ended the check with the tt loop (CI run of 69721fb).
    closed = Run(folder, "closed", loop_deck("{vvp}", delay, REF_PERIOD, stop, codes, found["kick"], release),
                 SAVED, logic_parameters(codes, frozen=False, fraction=preset - codes[2], kp_wake=kp_wake),
                 progress=int(stop / REF_PERIOD))
    return run_all([closed])[0], start


def loop_figures(folder, wave, found, start, cycles, window):
    """The loop's figures over the closed run, judged over its last `window` cycles, and why it is not locked."""
    threshold = float(np.mean(found["thresholds"]))
    reference = edges(wave, "v(ref_in)")
    reference = reference[np.argmin(np.abs(reference - start)):][:cycles]
    if reference.size < cycles or abs(reference[0] - start) > 1e-9:
        raise BenchError(f"the closed run has {reference.size} reference edges from {start * 1e9:.3f} ns")
    divided = edges(wave, "v(xkauri.div)")
    errors = measure.phase_errors(reference, divided)
    decisions = sample(wave, "v(late)", reference + 3e-9).astype(int)
    codes_run = trk_codes(wave, reference + 5e-9)
    normal = sample(wave, "v(normal)", reference + 5e-9)
    before = np.concatenate(([reference[0] - REF_PERIOD], reference))
    paired = np.array([divided[np.argmin(np.abs(divided - edge))] for edge in before])
    counts = measure.cycle_counts(dco_edges(wave), paired)
    locked, reasons = measure.lock_state(errors, decisions, counts, codes_run, normal, window=window)
    sign_ok = measure.correction_sign_ok(errors, decisions, threshold)

    # The spectrum window spans exactly `window` reference periods, so both sidebands fall on bins.
    last = reference[-1] - window * REF_PERIOD, reference[-1]
    out_edges = edges(wave, "v(clk_out)")
    dj = measure.tie_pp(out_edges[(out_edges >= last[0]) & (out_edges <= last[1])])
    spur = measure.spur_dbc(wave["time"], wave["v(clk_out)"], F_TARGET, 1 / REF_PERIOD, *last)
    vdd = float(setting("VDD"))
    power = (measure.mean_power(wave["time"], -wave["i(vavdd)"], vdd, *last)
             + measure.mean_power(wave["time"], -wave["i(vdvdd)"], vdd, *last))

    with open(folder / "cycles.csv", "w", newline="") as out:
        table = csv.writer(out)
        table.writerow(["cycle", "time_ns", "phase_error_ps", "late", "trk", "count", "normal", "threshold_ps"])
        for k in range(cycles):
            table.writerow([k, f"{reference[k] * 1e9:.4f}", f"{errors[k] * 1e12:.3f}", decisions[k], codes_run[k],
                            counts[k], int(normal[k]), f"{threshold * 1e12:.3f}"])
    with open(folder / "presets.csv", "w", newline="") as out:
        table = csv.writer(out)
        table.writerow(["round", "low", "high", "f_low_hz", "f_high_hz", "target_code", "drift_lsb"])
        table.writerows(found["rounds"])

    figures = {
        "max_step_ps": MAX_STEP * 1e12,
        "preset_pvt": found["codes"][0],
        "preset_acq": found["codes"][1],
        "preset_trk": found["preset"],
        "preset_err_lsb": found["change"],
        "trk_step_ppm": found["lsb"] * 1e6,
        "window_drift_lsb": found["rounds"][-1][-1],
        "drift_lsb": float(np.mean(codes_run[-window:])) - found["preset"],
        "threshold_ps": threshold * 1e12,
        "threshold_spread_ps": abs(found["thresholds"][0] - found["thresholds"][1]) * 1e12,
        "start_error_ps": errors[0] * 1e12,
        "final_spread_ps": np.abs(errors[-window:] - errors[-window:].mean()).max() * 1e12,
        "final_mean_ps": errors[-window:].mean() * 1e12,
        "locked": int(locked),
        "count_ok": int(np.all(counts == DIVIDE)),
        "sign_ok": int(sign_ok),
        "ref_spur_dbc": spur,
        "dj_pp_ps": dj * 1e12,
        "power_mw": power * 1e3,
    }
    return figures, reasons, errors


def main():
    began = time.time()
    folder = Path(setting("DIR"))
    cycles, beyond, kp_wake, window = PLANS.get(setting("CORNER"), IN_LOCK)
    found = presets(folder, after=closed_minutes(cycles))
    wave, start = closed_run(folder, found, cycles, beyond, kp_wake)
    figures, reasons, errors = loop_figures(folder, wave, found, start, cycles, window)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    if reasons:
        print("not locked: " + "; ".join(reasons), file=sys.stderr)

    # A failed comparison leaves step_err_pct out, so its row fails, and the transistor figures stand.
    try:
        compared = model_comparison(folder, found, errors, kp_wake)
    except (BenchError, RtlLoopError, model.ModelError) as error:
        print(f"model comparison failed: {error}", file=sys.stderr)
        compared = {}
    for name, value in (compared | run_minutes("loop", began)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
