import hashlib
import json
import os
import re
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from kauri.devices import DeviceError, flatten, logical_lines, parse_subckts
from kauri.measure import MeasureError, crossings, fine_crossings, read_wrdata
from kauri.runs import stored

ROOT = Path(__file__).resolve().parents[1]
PARENT = ROOT / "analog" / "dco.spice"

COARSE_STEP = 10e-12  # settling only, the slow bank bias nodes don't see the step
LAW_STEP = 2.6e-12  # about T/100 at the highest frequency, corrected by the trap law
SETTLE_TIME = 80e-9  # five times the 16 ns of the PVT bank's mid node
LAW_SETTLE = 70e-9  # at the coarse step, before the tracking and acquisition chains
HANDOVER_TIME = 20e-9  # at the law's step, while the 30 ppm left by the change of step decays
PVT_SETTLE = 26e-9  # from the operating point, where the PVT top settles within 20 ns at ss
WINDOW_TIME = 4e-9
EDGE_TIME = 50e-12  # on either side of a code edge, which takes 25 ps from 10 to 90 %
TRK_HOLD = 6e-9  # a tracking change settles within 1 ns
SNAPSHOT_SPAN = 1.0e-9
DRIFT_LSB = 0.2
CARRY_LSB = 0.5  # largest miss of the fitted step at a tracking carry
MIN_CURRENT = 2e-3
MIN_SWING = 0.35  # per side, the swing the divider is proven with; a 1 mV seed must grow to it
KICK = 1e-3  # seed on each side; the swing must grow from it on its own
TANK_CAP = 1 / ((2 * np.pi * 2.7e9) ** 2 * 1e-9)  # differential, 1 nH coil at the slowest codes
WORKERS = 2

CODES = [f"pvt{i}" for i in range(4)] + [f"acq{i}" for i in range(5)] + [f"trk{i}" for i in range(6)]
BANK_WIDTHS = {"pvt": 4, "acq": 5, "trk": 6}
ZERO = (0, 0, 0)

# Windows of the law, one run at the law's step a chain. The bits chain settles at the coarse step
# from the operating point, hands its last point over to the law's step, and then steps the tracking
# code through its carries and the acquisition code through its own, one hold a code set. The tracking
# walk ends at 0/0/32, where the acquisition walk starts, so one settling run and one hand-over serve
# both banks. Every bit takes its own weight from a least-squares fit over all of them. The bits of a
# bank are not quite additive (DR-21's bias resistors load every switch node), so the fit is judged by
# its step at each measured tracking carry. The PVT bank takes one unit weight from its top, because a
# PVT code change resettles with 16 ns against about 7 ns in the other banks and the loop never moves it.
TRK_CODES = (1, 2, 3, 4, 7, 8, 15, 16, 31, 63, 32)
ACQ_CODES = (1, 3, 7, 15, 31, 16)
ACQ_HOLDS = (8e-9, 12e-9, 16e-9, 21e-9, 19e-9, 27e-9)  # bias tails of about 6 ns at ss, up to 8 tracking LSB at 16
TRK_CHAIN = [(0, 0, code) for code in TRK_CODES]
ACQ_CHAIN = [(0, code, 32) for code in ACQ_CODES]
PVT_TOP = (15, 0, 0)
LAW_RUNS = {
    "bits": [(ZERO, HANDOVER_TIME + WINDOW_TIME, True)] + [(codes, TRK_HOLD, True) for codes in TRK_CHAIN]
            + [(codes, hold, True) for codes, hold in zip(ACQ_CHAIN, ACQ_HOLDS)],
    "pvt": [(PVT_TOP, PVT_SETTLE + WINDOW_TIME, True)],
}
COARSE_SETTLES = {"bits": LAW_SETTLE, "pvt": 0.0}
LAW_SETS = [codes for run in LAW_RUNS.values() for codes, _, measured in run if measured]
TRK_CARRIES = [((0, 0, code), (0, 0, code + 1)) for code in (1, 3, 7, 15, 31)]
ACQ_CARRIES = [((0, 15, 32), (0, 16, 32))]
UNKNOWNS = ["pvt"] + [f"acq{bit}" for bit in range(5)] + [f"trk{bit}" for bit in range(6)]
MAX_CONDITION = 50  # of the code matrix with every column scaled to its largest entry


class FitError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"missing environment: {' '.join(missing)}")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"])


# RAW FILES AND SNAPSHOTS

def read_raw(path):
    """Every vector of an ngspice ASCII raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    lines = path.read_text().split("\n")
    fields = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no variable list")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if fields.get("Flags", "real") != "real":
        raise MeasureError(f"{path}: only real plots are read")
    names = [line.split()[1].lower() for line in lines[index + 1:index + 1 + count]]
    start = index + 1 + count
    if len(names) != count or not lines[start].startswith("Values:"):
        raise MeasureError(f"{path}: garbled variable list")
    words = " ".join(lines[start + 1:]).split()
    if points < 1 or len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} values where {points} points of {count} vectors need {points * (count + 1)}")
    try:
        table = np.array(words, float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path}: a value that is not a number") from None
    return {name: table[:, column] for column, name in enumerate(names)}


def snapshot(vectors):
    """Node voltages and inductor currents at the last point, as .ic lines and control lines."""
    ics, alters = [], []
    for name, values in vectors.items():
        # Device-internal nodes (m.x1.msky130_fd_pr__nfet_01v8#body) can't take an .ic and start at 0 V.
        # Nets of the kit cells can end in # (a_27_47#) and must be set, or the code buffers glitch.
        internal = "#" in name and not name.endswith("#)")
        if name.startswith("v(") and not internal:
            ics.append(f".ic {name}={values[-1]:.12g}")
        elif name.startswith("i(l"):
            alters.append(f"alter @{name[2:-1]}[ic]={values[-1]:.12g}")
    if not any(line.startswith(".ic v(p)=") for line in ics) or len(alters) < 2:
        raise FitError("the snapshot holds no tank voltage or no coil current")
    return ics, alters


# TEST CIRCUIT
# The fits keep their own copy of the DCO test circuit, so that the dco bench can change its own.

def kick_source(kick, at=0.2e-9):
    """A charge pulse across the tank that moves p up and n down by about kick each.

    An .ic on p and n is lost in the operating point, because the coil shorts them at DC, so
    the tank would start from roundoff.
    """
    current = 2 * kick * TANK_CAP / 30e-12  # 10 ps edges around 20 ps flat
    points = [(0.0, 0.0), (at, 0.0), (at + 10e-12, current), (at + 30e-12, current), (at + 40e-12, 0.0)]
    return "ikick n p pwl(" + " ".join(f"{t:.4e} {value:.6e}" for t, value in points) + ")"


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
        kick_source(KICK),
    ]
    return "\n".join(lines) + "\n"


def code_levels(codes, vdd):
    levels = {}
    for (bank, width), value in zip(BANK_WIDTHS.items(), codes):
        for bit in range(width):
            levels[f"{bank}{bit}"] = vdd if (value >> bit) & 1 else 0.0
    return levels


# DECKS

def testbench(levels, start=None):
    """The DCO test circuit with the given source values, and a snapshot start in place of the kick."""
    text = circuit()
    for name, value in levels.items():
        line = f"bset_{name} set_{name} 0 {value}" if value.startswith("v=") else f"vset_{name} set_{name} 0 {value}"
        text, count = re.subn(rf"^vset_{name} set_{name} 0 .*$", lambda _: line, text, flags=re.M)
        if count != 1:
            raise FitError(f"no source vset_{name} in the DCO test circuit")
    if start is not None:
        text = "\n".join(line for line in text.split("\n") if not line.startswith((".ic ", "ikick "))) + "\n" + "\n".join(start) + "\n"
    return text


def code_sources(codes, vdd):
    return {name: f"{level:.4f}" for name, level in code_levels(codes, vdd).items()}


def deck(title, top_text, control, solver="klu"):
    header, netlist, _ = environment()
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {PARENT}",
        top_text,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"option {solver}",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


SLOTS = threading.Semaphore(WORKERS)  # ngspice processes at once, over every fit running in this process


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with SLOTS, log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    fatal = [line for line in body.split("\n")
             if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if result.returncode != 0 or fatal:
        raise FitError(f"{path.name} failed (exit {result.returncode}): {' | '.join(fatal[:3])}; see {log}")


def settle(folder, name, levels, stop, start=None):
    """Coarse-step run that ends on a settled oscillator, returning its last-point snapshot.

    The bank bias networks take about 80 ns to settle from the operating point. The noise fit's runs
    and the law's bits chain continue from the snapshot (uic with every node voltage and coil current).
    """
    ics, alters = start if start is not None else (None, [])
    control = alters + [
        f"tran {COARSE_STEP:.4e} {stop:.4e} {stop - SNAPSHOT_SPAN:.4e} {COARSE_STEP:.4e}" + (" uic" if ics else ""),
        "set filetype=ascii",
        f"write {name}.raw",
    ]
    simulate(folder, name, deck(f"dco settling {name}", testbench(levels, ics), control))
    return snapshot(read_raw(folder / f"{name}.raw"))


def window_figures(t, p, n, current, window):
    """Mean frequency over whole cycles in the window, drift between its halves, swing and mean current."""
    edges = fine_crossings(t, p - n)
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if edges.size < 5:
        raise MeasureError(f"only {edges.size} rising crossings in the window")
    f = (edges.size - 1) / (edges[-1] - edges[0])
    middle = edges.size // 2
    first = middle / (edges[middle] - edges[0])
    second = (edges.size - 1 - middle) / (edges[-1] - edges[middle])
    inside = (t >= edges[0]) & (t <= edges[-1])
    last = (t >= edges[-2]) & (t <= edges[-1])
    swing = min(np.ptp(p[last]), np.ptp(n[last])) / 2
    return f, float(abs(second / first - 1)), float(swing), float(np.mean(current[inside]))


def trap_corrected(f, step=LAW_STEP):
    """Frequency with the trapezoidal slowing of an LC tank, (wh)^2/12, taken out."""
    return f * (1 + (2 * np.pi * f * step) ** 2 / 12)


def code_plan(run):
    """Code edge times (the middle of each edge) and measured windows of a chain of holds."""
    edges, windows, time_s = [], [], 0.0
    for index, (codes, hold, measured) in enumerate(run):
        stop = time_s + hold
        if measured:
            windows.append((codes, (stop - WINDOW_TIME, stop)))
        if index + 1 < len(run):
            edges.append((stop + EDGE_TIME, run[index + 1][0]))
        time_s = stop + 2 * EDGE_TIME
    return edges, windows, stop


def chain_sources(run, vdd):
    """Code sources that step through a chain of holds, and the chain's windows and stop time.

    A bit that changes is driven by a behavioural source with tanh edges. PWL corners are
    breakpoints, and one that fell a few ulps from a time point stopped the run with "timestep too
    small".
    """
    edges, windows, stop = code_plan(run)
    levels = [code_levels(run[0][0], vdd)] + [code_levels(codes, vdd) for _, codes in edges]
    sources = {}
    for name in CODES:
        terms = [f"{levels[0][name]:.4f}"]
        for (time_s, _), before, after in zip(edges, levels, levels[1:]):
            change = after[name] - before[name]
            if change:
                terms.append(f"{change / 2:+.4f}*(1+tanh((time-{time_s:.6e})/{EDGE_TIME / 4.4:.4e}))")
        sources[name] = f"v={''.join(terms)}" if len(terms) > 1 else terms[0]
    return sources, windows, stop


def chain_figures(waves, windows):
    """Frequency (trap law taken out), drift, swing and current of every window of a chain's record."""
    figures = {}
    for codes, window in windows:
        f, drift, swing, current = window_figures(waves["time"], waves["v(p)"], waves["v(n)"], waves["i(vmeter_dco)"], window)
        label = "{}/{}/{}".format(*codes)
        if current < MIN_CURRENT:
            raise FitError(f"{label}: the DCO draws {current * 1e3:.3f} mA, so it is not biased")
        if swing < MIN_SWING:
            raise FitError(f"{label}: {swing:.3f} V per side, so the DCO does not oscillate on its own")
        figures[codes] = (trap_corrected(f), drift, swing, current)
    return figures


def measure_chain(folder, name, run, vdd, coarse=0.0):
    """One run at the law's step through a chain of code holds, from the operating point or, given a
    coarse settling time, from the last point of a coarse-step run at the first codes."""
    ics, alters, uic = None, [], ""
    if coarse > 0:
        ics, alters = settle(folder, f"{name}_settle", code_sources(run[0][0], vdd), coarse)
        uic = " uic"
    sources, windows, stop = chain_sources(run, vdd)
    first = windows[0][1][0] - 1e-9
    control = alters + [
        "save p n vmeter_dco#branch",
        f"tran {LAW_STEP:.4e} {stop:.4e} {first:.4e} {LAW_STEP:.4e}{uic}",
        f"wrdata {name}.txt v(p) v(n) i(vmeter_dco)",
    ]
    simulate(folder, name, deck(f"dco law {name}", testbench(sources, ics), control))
    waves = read_wrdata(folder / f"{name}.txt", ["time", "v(p)", "v(n)", "i(vmeter_dco)"])
    return chain_figures(waves, windows)


class Jobs:
    """Deck runs on threads, each started once the run it continues from has finished."""

    def __init__(self):
        self.threads, self.results, self.errors = {}, {}, []

    def add(self, name, work, after=None):
        def body():
            if after is not None:
                self.threads[after].join()
                if after not in self.results:
                    return
            if self.errors:
                return
            try:
                self.results[name] = work(self.results[after] if after is not None else None)
            except Exception as problem:  # re-raised by run, so a crash on a thread still fails the fit
                self.errors.append(problem)

        self.threads[name] = threading.Thread(target=body, name=str(name))

    def run(self):
        for thread in self.threads.values():
            thread.start()
        for thread in self.threads.values():
            thread.join()
        if self.errors:
            raise self.errors[0]
        return self.results


# FREQUENCY LAW

def code_columns(codes):
    """Columns of the law's code matrix: the PVT code, then every acquisition and tracking bit."""
    for (bank, width), code in zip(BANK_WIDTHS.items(), codes):
        if not 0 <= code < 2 ** width or code != int(code):
            raise FitError(f"{bank} code {code} outside 0 to {2 ** width - 1}")
    pvt, acq, trk = codes
    return [pvt] + [(acq >> bit) & 1 for bit in range(5)] + [(trk >> bit) & 1 for bit in range(6)]


def fit_law(results, sets=None):
    """f0 and per-bit weights of f = f0 / sqrt(1 + sum of w * bit), with the worst residual in ppm.

    1/f^2 is linear in the bits under this law, so 1/f0^2 and the weights over f0^2 are a least-squares
    fit in relative terms over the given sets. The PVT bank has one unit weight, binary over its bits.
    """
    sets = list(LAW_SETS if sets is None else sets)
    missing = [codes for codes in sets if codes not in results]
    if missing:
        raise FitError("the law misses the code sets " + ", ".join("{}/{}/{}".format(*codes) for codes in missing))
    frequencies = np.array([results[codes] for codes in sets], float)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise FitError("frequencies must be positive numbers")
    matrix = np.array([[1] + code_columns(codes) for codes in sets], float)
    tops = np.abs(matrix).max(axis=0)
    if np.any(tops == 0) or len(sets) < matrix.shape[1] or np.linalg.cond(matrix / tops) > MAX_CONDITION:
        raise FitError("the code sets do not separate every bit")
    inverse = frequencies ** -2.0
    solution, *_ = np.linalg.lstsq(matrix / inverse[:, None], np.ones(len(sets)), rcond=None)
    if solution[0] <= 0:
        raise FitError("the law has no positive 1/f0^2")
    f0 = float(solution[0] ** -0.5)
    unit = dict(zip(UNKNOWNS, solution[1:] / solution[0]))
    weights = {"pvt": [float(unit["pvt"] * 2 ** bit) for bit in range(4)],
               "acq": [float(unit[f"acq{bit}"]) for bit in range(5)],
               "trk": [float(unit[f"trk{bit}"]) for bit in range(6)]}
    errors = [law_frequency(f0, weights, codes) / results[codes] - 1 for codes in results]
    return f0, weights, float(np.max(np.abs(errors)) * 1e6)


def law_load(weights, codes):
    return 1 + sum(weight * ((code >> bit) & 1)
                   for (bank, code) in zip(BANK_WIDTHS, codes) for bit, weight in enumerate(weights[bank]))


def law_frequency(f0, weights, codes):
    return f0 / np.sqrt(law_load(weights, codes))


def tracking_lsb(weights, codes):
    """Relative frequency step of the mean tracking LSB (the bank's span over 63) at a code set."""
    load = law_load(weights, codes)
    return float(1 - np.sqrt(load / (load + sum(weights["trk"]) / 63)))


def carry_misses(f0, weights, results, pairs):
    """Fitted minus measured step (tracking LSB at the lower set) at each pair of neighbouring code sets."""
    misses = []
    for low, high in pairs:
        if low not in results or high not in results:
            raise FitError("no run at the carry from {}/{}/{}".format(*low))
        fitted = law_frequency(f0, weights, low) / law_frequency(f0, weights, high)
        misses.append(float((fitted - results[low] / results[high]) / tracking_lsb(weights, low)))
    return misses


def law_figures(figures):
    """The fitted law and its window records, failing on an unsettled window or a missed carry.

    The settling check takes each window's drift between halves against the mean tracking LSB at its
    codes.
    """
    results = {codes: values[0] for codes, values in figures.items()}
    f0, weights, residual = fit_law(results)
    tracking = carry_misses(f0, weights, results, TRK_CARRIES)
    acquisition = carry_misses(f0, weights, results, ACQ_CARRIES)
    carry = max(tracking, key=abs)
    runs, unsettled = [], []
    for codes in LAW_SETS:
        if codes not in figures:
            raise FitError("no window at {}/{}/{}".format(*codes))
        f, drift, swing, current = figures[codes]
        lsb = tracking_lsb(weights, codes)
        run = {"pvt": codes[0], "acq": codes[1], "trk": codes[2], "f_hz": f, "drift_ppm": drift * 1e6,
               "swing_v": swing, "idco_a": current, "lsb_ppm": lsb * 1e6, "drift_lsb": drift / lsb,
               "fit_error_ppm": float((law_frequency(f0, weights, codes) / f - 1) * 1e6)}
        runs.append(run)
        label = "{}/{}/{}".format(*codes)
        print(f"dco law {label}: {f / 1e9:.6f} GHz, drift {run['drift_ppm']:.2f} ppm ({run['drift_lsb']:.3f} tracking LSB)",
              file=sys.stderr)
        if run["drift_lsb"] > DRIFT_LSB:
            unsettled.append(f"{label} ({run['drift_lsb']:.3f} LSB)")
    if unsettled:
        raise FitError(f"code sets not settled, window halves more than {DRIFT_LSB} tracking LSB apart: "
                       + ", ".join(unsettled))
    for (low, _), miss in zip(TRK_CARRIES + ACQ_CARRIES, tracking + acquisition):
        print(f"dco law carry from {low[1]}/{low[2]}: fitted step misses by {miss:+.3f} tracking LSB", file=sys.stderr)
    if not abs(carry) <= CARRY_LSB:
        worst = TRK_CARRIES[tracking.index(carry)][0][2]
        raise FitError(f"the law misses the tracking carry from {worst} by {carry:.3f} LSB, beyond {CARRY_LSB}")
    return {"f0_hz": f0, "weights": weights, "residual_ppm": residual, "carry_miss_lsb": carry,
            "acq_carry_miss_lsb": acquisition[0],
            "drift_max_lsb": max(run["drift_lsb"] for run in runs), "law_step_s": LAW_STEP, "runs": runs}


def dco_law(folder):
    folder = Path(folder)
    _, _, vdd = environment()
    started = time.time()
    jobs = Jobs()
    for chain, run in LAW_RUNS.items():
        jobs.add(chain, lambda _, chain=chain, run=run: measure_chain(folder / chain, chain, run, vdd, COARSE_SETTLES[chain]))
    done = jobs.run()
    figures = {codes: values for chain in LAW_RUNS for codes, values in done[chain].items()}
    return {**law_figures(figures), "minutes": (time.time() - started) / 60}


def shared_law(folder, cache=None):
    """dco_law, fitted once for a netlist at a corner and read by every bench run that needs it.

    The model and settle benches run side by side at each corner. The first to take the lock fits the
    law and the other waits for it. A failed fit leaves nothing behind, so the next run tries again.
    """
    header, netlist, vdd = environment()
    # Comment lines are left out, because sign-off heads each bench's netlist with the bench's name.
    key = hashlib.sha256()
    for path in (header, netlist, ROOT / "analog" / "dco.spice", Path(__file__), ROOT / "kauri" / "measure.py"):
        text = Path(path).read_text(errors="replace")
        key.update("\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*")).encode())
    key.update(f"{vdd:.6f}".encode())
    cache = Path(cache or ROOT / "build" / "shared_law")
    digest, fitted = key.hexdigest(), []

    def fit():
        fitted.append(True)
        return dco_law(folder)

    law = stored(cache / f"{digest[:20]}.json", digest, fit, "dco law", FitError)
    # A law read from the store took no fitting time in this run.
    return law if fitted else law | {"minutes": 0.0}


# WAKE

WAKE_CODES = (7, 16, 32)  # mid-range codes, near 3.2 GHz at tt
WAKE_STEP = 10e-12  # 31 steps a cycle; the fit takes only ratios of frequency, so the trapezoidal slowing cancels
WAKE_ENABLE = 1e-9
WAKE_STOPS = (80e-9, 240e-9)  # one run, halted at 80 ns; at ss and 125 C the frequency settles with about 42 ns
WAKE_TAIL = 40e-9  # least record after the swing has settled
SWING_DRIFT = 0.03  # largest change of the settled swing over the tail
START_SHARE = 0.5  # cycles count once the swing reaches this share of its settled value
FIT_SHARE = 0.9  # the frequency fit starts once the swing is nearly settled


def swing_times(t, difference, shares, tail=5e-9):
    """First times at which the half-cycle peaks of the differential swing reach each share of their final value."""
    edges = crossings(t, difference, edge="both")
    if edges.size < 8:
        raise MeasureError(f"only {edges.size} crossings of the differential swing")
    # Before the enable the difference is exactly zero or roundoff, and crossings can share a sample.
    index, first = np.unique(np.searchsorted(t, edges), return_index=True)
    edges = edges[first]
    peaks = np.array([np.abs(difference[a:b]).max() for a, b in zip(index[:-1], index[1:])])
    times = edges[:-1]
    final = np.median(peaks[times >= t[-1] - tail])
    found = []
    for share in shares:
        reached = np.nonzero(peaks >= share * final)[0]
        if final <= 0 or reached.size == 0:
            raise MeasureError("the oscillator never reaches its settled swing")
        found.append(float(times[reached[0]]))
    return found


def fit_decay(t, f, start, taus=None):
    """f_settled, relative offset and time constant of f = f_settled (1 + offset exp(-(t - start) / tau)).

    The time constant is searched on a log grid and refined by golden sections, and the other two
    come from a linear fit at each trial.
    """
    t, f = np.asarray(t, float), np.asarray(f, float)
    if t.shape != f.shape or t.size < 8:
        raise MeasureError("need eight or more frequency points")
    span = t.max() - start
    if span <= 0 or t.max() - t.min() <= 0:
        raise MeasureError("no frequency points after the start")
    taus = np.geomspace((t.max() - t.min()) / 1000, 3 * span, 400) if taus is None else np.asarray(taus, float)

    def trial(tau):
        basis = np.column_stack((np.ones_like(t), np.exp(-(t - start) / tau)))
        solution, *_ = np.linalg.lstsq(basis, f, rcond=None)
        return float(np.sum((basis @ solution - f) ** 2)), solution

    errors = [trial(tau)[0] for tau in taus]
    best = int(np.argmin(errors))
    if best in (0, taus.size - 1):
        raise MeasureError(f"the time constant {taus[best]:.3g} s sits at the end of the search range")
    low, high = np.log(taus[best - 1]), np.log(taus[best + 1])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if trial(np.exp(left))[0] < trial(np.exp(right))[0]:
            high = right
        else:
            low = left
    tau = float(np.exp((low + high) / 2))
    settled, change = trial(tau)[1]
    if settled <= 0:
        raise MeasureError("the fit gives no positive settled frequency")
    return float(settled), float(change / settled), tau


WAKE_NAMES = ["time", "v(p)", "v(n)", "v(dco_en)", "i(vmeter_dco)"]


def wake_control(stops):
    """One run to the last stop that halts at each earlier stop, writes its record so far and resumes."""
    control = ["save p n dco_en vmeter_dco#branch"]
    for index, stop in enumerate(stops[:-1]):
        control += [f"stop when time > {stop:.4e}"]
        control += [f"tran {WAKE_STEP:.4e} {stops[-1]:.4e} 0 {WAKE_STEP:.4e}"] if index == 0 else ["resume"]
        control += [f"wrdata wake{index}.txt v(p) v(n) v(dco_en) i(vmeter_dco)", f"shell touch wake{index}.done",
                    "delete all"]
    control += ["resume" if len(stops) > 1 else f"tran {WAKE_STEP:.4e} {stops[-1]:.4e} 0 {WAKE_STEP:.4e}",
                f"wrdata wake{len(stops) - 1}.txt v(p) v(n) v(dco_en) i(vmeter_dco)"]
    return control


def record_until(waves, stop):
    """A record cut at `stop`, ending on a point at `stop` as a run that ended there would."""
    t = waves["time"]
    kept = t < stop * (1 - 1e-9)
    if np.count_nonzero(kept) < 2 or t[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the record ends before {stop * 1e9:.1f} ns")
    return {name: np.append(values[kept], stop if name == "time" else np.interp(stop, t, values))
            for name, values in waves.items()}


def wake_records(folder, vdd, stops=WAKE_STOPS):
    """Yield (stop, record) at each stop of one wake run from standby; the run is ended once the caller stops asking.

    A halted run resumes with the same time steps, so each record is the one a run to that stop gives.
    """
    edge = f"pwl(0 0 {WAKE_ENABLE:.4e} 0 {WAKE_ENABLE + 50e-12:.4e} {vdd:.4f})"
    levels = {**code_sources(WAKE_CODES, vdd), "dco_en": edge}
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("wake*.txt"), *folder.glob("wake*.done")]:
        stale.unlink()
    (folder / "wake.sp").write_text(deck("dco wake", testbench(levels, []), wake_control(list(stops))))
    with SLOTS, (folder / "wake.log").open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", "wake.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            for index, stop in enumerate(stops):
                if index == len(stops) - 1:
                    process.wait()
                while not (folder / f"wake{index}.done").is_file() and process.poll() is None:
                    time.sleep(0.2)
                body = (folder / "wake.log").read_text(errors="replace")
                fatal = [line for line in body.split("\n")
                         if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
                if fatal or (process.poll() not in (None, 0)) or not (folder / f"wake{index}.txt").is_file():
                    raise FitError(f"wake.sp failed at {stop * 1e9:.0f} ns (exit {process.poll()}): "
                                   f"{' | '.join(fatal[:3])}; see {folder / 'wake.log'}")
                yield stop, record_until(read_wrdata(folder / f"wake{index}.txt", WAKE_NAMES), stop)
        finally:
            # The whole group is ended, so that no ngspice is left behind a wrapper.
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
            process.wait()


def wake_figures(waves, vdd):
    """Start delay and frequency settling of a wake record, failing on a swing not settled with its tail."""
    t, difference = waves["time"], waves["v(p)"] - waves["v(n)"]
    enabled = crossings(t, waves["v(dco_en)"], vdd / 2)
    if enabled.size != 1:
        raise MeasureError(f"dco_en rises {enabled.size} times, not once")
    begin, steady = swing_times(t, difference, (START_SHARE, FIT_SHARE))
    if begin <= enabled[0]:
        raise MeasureError("the tank swings before dco_en rises")
    if t[-1] - steady < WAKE_TAIL:
        raise MeasureError(f"the swing settles {(t[-1] - steady) * 1e9:.1f} ns before the end of the run")
    drift = swing_drift(t, difference, WAKE_TAIL)
    if drift > SWING_DRIFT:
        raise MeasureError(f"the swing still moves by {drift * 100:.1f} % over the last {WAKE_TAIL * 1e9:.0f} ns")
    edges = crossings(t, difference)
    edges = edges[edges >= steady]
    middles = (edges[1:] + edges[:-1]) / 2
    settled, offset, tau = fit_decay(middles, 1 / np.diff(edges), begin)
    current = float(np.mean(waves["i(vmeter_dco)"][t >= t[-1] - 5e-9]))
    if current < MIN_CURRENT:
        raise FitError(f"the DCO draws {current * 1e3:.3f} mA after the enable, so it is not biased")
    return {"start_s": float(begin - enabled[0]), "offset_ppm": offset * 1e6, "tau_s": tau,
            "settled_hz": settled, "codes": list(WAKE_CODES), "stop_s": float(t[-1])}


def swing_drift(t, difference, span, window=5e-9):
    """Relative change of the differential swing's peak between a window `span` before the end and the last one."""
    def peak(stop):
        inside = (t > stop - window) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError("the record is too short for the swing's drift")
        return np.ptp(difference[inside]) / 2

    last = peak(t[-1])
    if last <= 0:
        raise MeasureError("no swing at the end of the record")
    return float(abs(peak(t[-1] - span) / last - 1))


def dco_wake(folder):
    """Start delay and frequency settling after dco_en rises from standby with the bias on.

    The transient starts from the standby operating point. The tank is not kicked: the loads' own
    asymmetry gives it a swing of about 0.1 mV while the tail current ramps up, near its thermal
    level, and the start time depends on that seed only through its logarithm. The run is taken at
    the first of WAKE_STOPS that holds the settled swing and its tail, and ended there.
    """
    folder = Path(folder)
    _, _, vdd = environment()
    records = wake_records(folder, vdd)
    try:
        for stop, waves in records:
            try:
                return wake_figures(waves, vdd)
            except MeasureError as problem:
                if stop == WAKE_STOPS[-1]:
                    raise
                print(f"dco wake: {problem} at {stop * 1e9:.0f} ns, run on to {WAKE_STOPS[-1] * 1e9:.0f} ns",
                      file=sys.stderr)
    finally:
        records.close()
    raise FitError("the wake run gave no record")


# PHASE NOISE
# Every figure here is an estimate from simulated sensitivities and device noise: the phase response
# to small charge kicks on the settled oscillator, and .noise current densities at bias points along
# its cycle, combined as in Hajimiri and Lee, "A general theory of phase noise in electrical
# oscillators" (cyclostationary noise sources and the 1/f^3 corner).

NOISE_CODES = WAKE_CODES
KICKS = 24  # alternately into p and into the centre tap
# At ff the centred tank's recovery fit ran to the top of its search with kicks 4 cycles apart, and
# found 2.0 cycles at both time steps with 6.
KICK_SPACING = 6  # cycles from one kick to the next
KICK_LEAD = 4  # quiet cycles before the first kick
KICK_SKIP = 1  # edges after a kick left out, inside the kick's own disturbance
KICK_CHARGE = 10e-15  # about 0.3 % of q_max at p, well inside the linear range
KICK_WIDTH = 8e-12
STEPS_PER_CYCLE = 200
HARMONICS = 4
BIAS_POINTS = 12
NOISE_SWEEP = "dec 2 1e3 1e10"
FLICKER_TOP = 1e7  # the flicker fit uses the spectrum up to here
COIL_HALF = 0.5e-9  # half of the 1 nH coil, used only to express q_max
REFERENCE_PERIOD = 10e-9
KICK_NODES = ("p", "xdco.ct")
RECOVERY_CYCLES = np.geomspace(0.5, KICK_SPACING, 24)  # search range of the swing's recovery time


def kick_plan(first, period, count=KICKS, spacing=KICK_SPACING):
    """Kick times and nodes. Each node's kicks step through the cycle in equal phase increments."""
    per_node = count // len(KICK_NODES)
    return [(first + k * spacing * period + (k // len(KICK_NODES)) / per_node * period, KICK_NODES[k % len(KICK_NODES)])
            for k in range(count)]


def kick_sources(plan, charge, width=KICK_WIDTH):
    """Triangular current pulses of the given charge into each kicked node."""
    lines = []
    for index, node in enumerate(KICK_NODES):
        points = ["0 0"]
        for time, target in plan:
            if target == node:
                peak = 2 * charge / width
                points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + width / 2:.6e} 0"]
        lines.append(f"ikick{index} 0 {node} pwl({' '.join(points)})")
    return lines


def phase_steps(plus, minus, kick_times, skip=KICK_SKIP, recovery=RECOVERY_CYCLES):
    """Phase of each kick in the cycle (rad), the phase step it leaves (rad) and the recovery time (s).

    plus and minus are the rising edges of two runs kicked with opposite charges at the same times.
    Half their difference is the linear response, with the settled oscillator's own drift and every
    even order of the kick (the swing's and the bias nodes' response to its square) taken out. After each
    kick the swing recovers, and the edge delay settles with it. The delays, less the first `skip`
    edges after each kick, are fitted with a step and a decaying term a exp(-t / tau) per kick, with
    one tau searched over `recovery` periods. The step is the delay once the swing has recovered.
    """
    plus, minus = np.asarray(plus, float), np.asarray(minus, float)
    kick_times = np.asarray(kick_times, float)
    if abs(plus.size - minus.size) > 1 or min(plus.size, minus.size) < 4:
        raise MeasureError(f"the runs have {plus.size} and {minus.size} edges")
    if kick_times.size < 1 or np.any(np.diff(kick_times) <= 0):
        raise MeasureError("kick times must rise")
    count = min(plus.size, minus.size)
    reference = (plus[:count] + minus[:count]) / 2
    delay = (plus[:count] - minus[:count]) / 2
    period = float(np.median(np.diff(reference)))
    if np.any(np.abs(delay) > period / 4):
        raise MeasureError("the two runs' edges are not paired")
    bounds = np.concatenate((kick_times, [reference[-1] + 1e-15]))
    if np.count_nonzero(reference < bounds[0]) < 2:
        raise MeasureError("fewer than two edges before the first kick")
    used = list(np.nonzero(reference < bounds[0])[0])
    for index in range(kick_times.size):
        since = np.nonzero((reference > bounds[index]) & (reference < bounds[index + 1]))[0]
        if since.size < skip + 2:
            raise MeasureError(f"only {since.size} edges between kick {index} and the next")
        used += list(since[skip:])
    times, values = reference[used], delay[used]
    elapsed = times[:, None] - kick_times[None, :]
    after = elapsed > 0
    taus = np.asarray(recovery, float) * period
    fits = []
    for tau in taus:
        decay = np.where(after, np.exp(-np.where(after, elapsed, 0.0) / tau), 0.0)
        basis = np.column_stack([np.ones_like(times), after.astype(float), decay])
        solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
        fits.append((float(np.sum((basis @ solution - values) ** 2)), tau, solution))
    best = int(np.argmin([error for error, _, _ in fits]))
    if best == taus.size - 1:
        raise MeasureError(f"the swing takes {recovery[-1]:.1f} cycles or more to recover, "
                           "so a kick's step can't be read before the next")
    _, tau, solution = fits[best]
    eventual = solution[1:1 + kick_times.size]
    phases, steps = [], []
    for index, time in enumerate(kick_times):
        previous = np.nonzero(reference <= time)[0]
        if previous.size == 0 or previous[-1] + 1 >= reference.size:
            raise MeasureError("a kick outside the record's edges")
        edge = reference[previous[-1]]
        local = reference[previous[-1] + 1] - edge
        phases.append(2 * np.pi * (time - edge) / local)
        steps.append(-2 * np.pi * eventual[index] / local)
    return np.array(phases), np.array(steps), float(tau)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a least-squares Fourier series in the phase."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 3:
        raise MeasureError(f"need {2 * harmonics + 3} or more samples for {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(fourier_basis(phases, harmonics), values, rcond=None)
    return coefficients


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    return fourier_basis(np.asarray(phases, float), (len(coefficients) - 1) // 2) @ coefficients


def isf_figures(coefficients):
    """DC and rms of the periodic function with these Fourier coefficients."""
    return float(coefficients[0]), float(np.sqrt(coefficients[0] ** 2 + np.sum(coefficients[1:] ** 2) / 2))


def spectrum_terms(frequencies, density, carrier, flicker_top=FLICKER_TOP):
    """White level at the carrier, and white level W and flicker coefficient K of S(f) = W + K/f at low
    frequencies, from a current noise density (A/rtHz)."""
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    if frequencies.shape != density.shape or frequencies.size < 4:
        raise MeasureError("need four or more points of noise spectrum")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the noise frequencies must rise")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("a noise density that is not a positive number")
    if not frequencies[0] < carrier <= frequencies[-1]:
        raise MeasureError(f"the sweep does not reach the carrier at {carrier:.4g} Hz")
    psd = density ** 2
    white = float(np.exp(np.interp(np.log(carrier), np.log(frequencies), np.log(psd))))
    low = frequencies <= flicker_top
    if np.count_nonzero(low) < 3:
        raise MeasureError("fewer than three points below the flicker limit")
    basis = np.column_stack((np.ones(np.count_nonzero(low)), 1 / frequencies[low])) / psd[low, None]
    (floor, flicker), *_ = np.linalg.lstsq(basis, np.ones(np.count_nonzero(low)), rcond=None)
    return white, max(float(floor), 0.0), max(float(flicker), 0.0)


def diffusion_parts(sensitivity, carrier_white, low_white, flicker):
    """Phase diffusion (rad^2/s) of one source from noise near the harmonics and from white noise near
    DC, and its flicker coefficient (rad^2), as hajimiri_lee combines them."""
    sensitivity, carrier_white, low_white, flicker = (
        np.asarray(x, float) for x in (sensitivity, carrier_white, low_white, flicker))
    if not sensitivity.shape == carrier_white.shape == low_white.shape == flicker.shape or sensitivity.size < 2:
        raise MeasureError("sensitivity and noise must be sampled at the same phases")
    if not all(np.all(np.isfinite(x)) for x in (sensitivity, carrier_white, low_white, flicker)):
        raise MeasureError("a sensitivity or noise density that is not a number")
    if np.any(carrier_white < 0) or np.any(low_white < 0) or np.any(flicker < 0):
        raise MeasureError("negative noise density")
    harmonics = (np.mean(sensitivity ** 2 * carrier_white) - np.mean(sensitivity * np.sqrt(carrier_white)) ** 2) / 2
    return np.array([max(float(harmonics), 0.0), np.mean(sensitivity * np.sqrt(low_white)) ** 2 / 2,
                     np.mean(sensitivity * np.sqrt(flicker)) ** 2 / 2])


def hajimiri_lee(sources, carrier, reference_period=REFERENCE_PERIOD):
    """Phase noise figures from sources sampled at equal phases of the cycle, each a tuple of its
    sensitivity (rad/C), white density at the carrier (A^2/Hz), and white density (A^2/Hz) and
    flicker coefficient (A^2) at low frequencies.

    A source i(t) with sensitivity s(t) moves the phase at s i. Noise near each harmonic of the carrier
    reaches low offsets through that harmonic of s sqrt(S), and noise near DC through its mean, so the
    phase diffuses at
        (mean(s^2 Sc) - mean(s sqrt(Sc))^2 + mean(s sqrt(Sw))^2) / 2 rad^2/s,
    with Sc the density at the carrier, which stands for every harmonic, and Sw the white density near
    DC. For stationary white noise this is Gamma_rms^2 S / (2 q_max^2), and L(df) = rate / (2 pi df)^2.
    Flicker enters through mean(s sqrt(K)).
    """
    parts = np.sum([diffusion_parts(*source) for source in sources], axis=0)
    white_rate, flicker_rate = float(parts[0] + parts[1]), float(parts[2])
    if white_rate <= 0:
        raise MeasureError("no white phase noise")
    omega = 2 * np.pi * carrier

    def level(offset):
        return 10 * np.log10((white_rate + flicker_rate / offset) / (2 * np.pi * offset) ** 2)

    return {
        "l_1mhz_dbc": float(level(1e6)),
        "l_white_1mhz_dbc": float(10 * np.log10(white_rate / (2 * np.pi * 1e6) ** 2)),
        "flicker_corner_hz": float(flicker_rate / white_rate),
        "walk_rms_s": float(np.sqrt(white_rate * reference_period) / omega),
        "phase_diffusion_rad2_per_s": float(white_rate),
    }


def read_columns(path, names):
    """Columns of a wrdata file whose first column is not time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3 or [word.lower() for word in lines[0]] != names:
        raise MeasureError(f"{path}: columns must be {' '.join(names)}")
    try:
        table = np.array(lines[1:], float)
    except ValueError:
        raise MeasureError(f"{path}: a value that is not a number") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def held_tank(levels):
    """The test circuit with the tank nodes held by sources that sense their short-circuit noise currents.

    The coil is a short at DC, so it sits on nodes of its own, held at 0 V.
    """
    text = testbench(levels, [])
    parent = PARENT.read_text().split("\n")
    header = next(line.split() for line in parent if line.lower().startswith(".subckt dco "))
    ports = header[2:]
    instance = next(line for line in text.split("\n") if line.startswith("xdco "))
    nodes = instance.split()[1:-1]
    nets = dict(zip(ports, nodes))
    if len(nodes) != len(ports):
        raise FitError("the DCO instance and its subcircuit have different port counts")
    children = []
    inside = False
    for line in parent:
        words = line.split()
        if line.lower().startswith(".subckt dco "):
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and words[0].lower().startswith("x"):
            if words[-1] == "coil":
                children.append(f"{words[0]} coil_p coil_n coil_ct coil")
            else:
                children.append(" ".join([words[0]] + [nets.get(node, node) for node in words[1:-1]] + [words[-1]]))
    if not any(line.endswith(" coil") for line in children):
        raise FitError("no coil in the DCO subcircuit")
    holds = [
        "vhold_p p 0 0", "vhold_n n 0 0", "vhold_ct ct 0 0",
        "hsense_p sense_p 0 vhold_p 1", "hsense_ct sense_ct 0 vhold_ct 1",
        "vcoil_p coil_p 0 0", "vcoil_n coil_n 0 0", "vcoil_ct coil_ct 0 0",
        "hsense_coil sense_coil 0 vcoil_p 1",
        "vnoise_input noise_input 0 dc 0 ac 1",
    ]
    return text.replace(instance, "\n".join(children + holds))


def trapped_switches(top_text):
    """Devices of the noise deck that the kit models with negative thermal noise when fully on."""
    _, netlist, _ = environment()
    subckts = parse_subckts(netlist.read_text() + "\n" + PARENT.read_text())
    try:
        devices = flatten(logical_lines(top_text), subckts)
    except DeviceError as problem:
        raise FitError(str(problem)) from None
    return [device.name for device in devices if "g5v0d10v5" in device.model]


def noise_spectra(folder, levels, points):
    """Short-circuit noise current densities into p and the centre tap at each bias point, and the coil's at p."""
    text = held_tank(levels)
    trapped = trapped_switches(text)
    if trapped:
        raise FitError(f"{', '.join(trapped[:3])} would read low or nan in .noise (nfet_g5v0d10v5 switch)")
    control = []
    for index, (p, n, ct) in enumerate(points):
        control += [f"alter vhold_p dc={p:.6f}", f"alter vhold_n dc={n:.6f}", f"alter vhold_ct dc={ct:.6f}"]
        for node in ("p", "ct"):
            control += [f"noise v(sense_{node}) vnoise_input {NOISE_SWEEP}", "setplot noise1",
                        f"wrdata noise_{node}{index}.txt onoise_spectrum", "destroy all"]
    control += [f"noise v(sense_coil) vnoise_input {NOISE_SWEEP}", "setplot noise1", "wrdata noise_coil.txt onoise_spectrum"]
    # KLU gives wrong .noise results, so this deck uses the Sparse solver
    simulate(folder, "noise", deck("dco noise sources", text, control, solver="sparse"))
    names = ["frequency", "onoise_spectrum"]
    spectra = {node: [read_columns(folder / f"noise_{node}{index}.txt", names) for index in range(len(points))]
               for node in ("p", "ct")}
    return spectra, read_columns(folder / "noise_coil.txt", names)


def noise_start(folder):
    """The settled oscillator at the noise codes: its snapshot and its period at the fine step.

    The runs at any number of steps a cycle can start from one such snapshot, because the coarse
    step only settles the bias and bank nodes.
    """
    folder = Path(folder)
    _, _, vdd = environment()
    state = settle(folder, "settle", code_sources(NOISE_CODES, vdd), SETTLE_TIME)
    vectors = read_raw(folder / "settle.raw")
    edges = crossings(vectors["time"], vectors["v(p)"] - vectors["v(n)"], edge="both")
    if edges.size < 3:
        raise MeasureError("the settling run ends without a swing")
    coarse = 2 * np.mean(np.diff(edges))
    return {"state": state, "period_s": coarse * (1 - (2 * np.pi * COARSE_STEP / coarse) ** 2 / 12)}


def kick_runs(folder, start, levels, plan, step, stop):
    """Records of the two runs kicked with opposite charges at the plan's times, from the settled start."""
    jobs = Jobs()
    for name, charge in (("plus", KICK_CHARGE), ("minus", -KICK_CHARGE)):
        def run(_, name=name, charge=charge):
            control = start["state"][1] + [
                "save p n xdco.ct",
                f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
                f"wrdata {name}.txt v(p) v(n) v(xdco.ct)",
            ]
            text = testbench(levels, start["state"][0]) + "\n".join(kick_sources(plan, charge)) + "\n"
            simulate(folder / name, name, deck(f"dco isf {name}", text, control))
            return read_wrdata(folder / name / f"{name}.txt", ["time", "v(p)", "v(n)", "v(xdco.ct)"])
        jobs.add(name, run)
    return jobs.run()


def dco_noise(folder, steps_per_cycle=STEPS_PER_CYCLE, start=None):
    folder = Path(folder)
    _, _, vdd = environment()
    levels = code_sources(NOISE_CODES, vdd)
    start = start or noise_start(folder / "settle")
    period = start["period_s"]
    step = period / steps_per_cycle
    plan = kick_plan(KICK_LEAD * period, period)
    stop = plan[-1][0] + (KICK_SPACING + 1) * period

    # KICKED RUNS
    waves = kick_runs(folder, start, levels, plan, step, stop)
    plus, minus = (fine_crossings(waves[name]["time"], waves[name]["v(p)"] - waves[name]["v(n)"])
                   for name in ("plus", "minus"))
    shared = waves["plus"]["time"].size == waves["minus"]["time"].size and bool(
        np.all(waves["plus"]["time"] == waves["minus"]["time"]))
    if not shared:
        print("dco noise: the kicked runs took different time points", file=sys.stderr)
    carrier = (plus.size - 1) / (plus[-1] - plus[0])
    phases, steps, recovery = phase_steps(plus, minus, [time for time, _ in plan])

    # BIAS POINTS
    # The last cycle of the plus run, where the kicks' own disturbance is 0.3 % of the swing.
    t = waves["plus"]["time"]
    last, first = plus[-1], plus[-2]
    cycle = np.arange(BIAS_POINTS) / BIAS_POINTS
    times = first + cycle * (last - first)
    points = [tuple(float(np.interp(time, t, waves["plus"][key])) for key in ("v(p)", "v(n)", "v(xdco.ct)"))
              for time in times]
    bias_phases = 2 * np.pi * cycle
    spectra, coil = noise_spectra(folder / "sources", levels, points)
    coil_white, _, _ = spectrum_terms(coil["frequency"], coil["onoise_spectrum"], carrier)

    # COMBINATION
    # The coil's series loss is counted at the carrier only: near DC its noise current flows in the
    # held short and does not reach the tank.
    inside = t >= first
    swing = float(np.max(np.abs(waves["plus"]["v(p)"][inside] - waves["plus"]["v(xdco.ct)"][inside])))
    q_max = swing / ((2 * np.pi * carrier) ** 2 * COIL_HALF)
    sources, figures = [], {}
    for label, node in (("p", "p"), ("ct", "xdco.ct")):
        chosen = np.array([target == node for _, target in plan])
        coefficients = fourier_fit(phases[chosen], steps[chosen] / KICK_CHARGE)
        sensitivity = fourier_value(coefficients, bias_phases)
        terms = np.array([spectrum_terms(s["frequency"], s["onoise_spectrum"], carrier) for s in spectra[label]])
        carrier_white = terms[:, 0] + (coil_white if label == "p" else 0.0)
        source = (sensitivity, carrier_white, terms[:, 1], terms[:, 2])
        copies = 2 if label == "p" else 1  # n mirrors p half a cycle later
        sources += [source] * copies
        harmonics, low, flicker = diffusion_parts(*source) * copies
        dc, rms = isf_figures(coefficients * q_max)
        figures[label] = {"isf_dc": dc, "isf_rms": rms, "white_a2_per_hz": float(np.mean(carrier_white)),
                          "low_white_a2_per_hz": float(np.mean(terms[:, 1])), "flicker_a2": float(np.mean(terms[:, 2])),
                          "rate_harmonics_rad2_per_s": float(harmonics), "rate_low_rad2_per_s": float(low),
                          "rate_flicker_rad2": float(flicker)}
    result = hajimiri_lee(sources, carrier)
    result.update({
        "isf_rms": figures["p"]["isf_rms"], "isf_dc": figures["p"]["isf_dc"], "q_max_c": q_max,
        "isf_ct_rms": figures["ct"]["isf_rms"], "isf_ct_dc": figures["ct"]["isf_dc"],
        "nodes": figures, "carrier_hz": carrier, "kicks": len(plan), "noise_codes": list(NOISE_CODES),
        "steps_per_cycle": steps_per_cycle, "recovery_cycles": recovery / period, "shared_time_points": shared,
        "basis": "estimate from simulated sensitivities and device noise",
    })
    return result


# FREQUENCY PUSHING
# A check of the DC sensitivity at the centre tap: a steady current into ct moves the frequency by
# s_dc I / 2 pi, where s_dc is the cycle mean of the sensitivity the kicks give.

PUSH_CURRENT = 100e-6  # about 1 % of the tail
PUSH_TIME = 40e-9
PUSH_WINDOW = 20e-9  # the last part of the run, after the bias and bank nodes have settled


def pushing_sensitivity(f_plus, f_minus, current):
    """Sensitivity (rad/C) from the frequencies with +current and -current into a node."""
    if not current > 0 or not all(np.isfinite([f_plus, f_minus])) or min(f_plus, f_minus) <= 0:
        raise MeasureError("pushing needs a positive current and two positive frequencies")
    return float(2 * np.pi * (f_plus - f_minus) / (2 * current))


def dco_pushing(folder, start, current=PUSH_CURRENT):
    """The centre tap's DC sensitivity from two runs at the coarse step with +current and -current into ct."""
    folder = Path(folder)
    _, _, vdd = environment()
    levels = code_sources(NOISE_CODES, vdd)
    jobs = Jobs()
    for name, sign in (("plus", 1), ("minus", -1)):
        def run(_, name=name, sign=sign):
            control = start["state"][1] + [
                "save p n",
                f"tran {COARSE_STEP:.4e} {PUSH_TIME:.4e} {PUSH_TIME - PUSH_WINDOW:.4e} {COARSE_STEP:.4e} uic",
                f"wrdata {name}.txt v(p) v(n)",
            ]
            text = testbench(levels, start["state"][0]) + f"ipush 0 xdco.ct dc {sign * current:.6e}\n"
            simulate(folder / name, name, deck(f"dco pushing {name}", text, control))
            waves = read_wrdata(folder / name / f"{name}.txt", ["time", "v(p)", "v(n)"])
            edges = fine_crossings(waves["time"], waves["v(p)"] - waves["v(n)"])
            if edges.size < 10:
                raise MeasureError(f"only {edges.size} rising crossings in the pushing run {name}")
            return (edges.size - 1) / (edges[-1] - edges[0])
        jobs.add(name, run)
    done = jobs.run()
    return {"push_plus_hz": done["plus"], "push_minus_hz": done["minus"], "push_current_a": current,
            "push_sensitivity_rad_per_c": pushing_sensitivity(done["plus"], done["minus"], current)}


# ENTRY

FITS = {"dco": dco_law, "noise": dco_noise, "wake": dco_wake}


def main(argv):
    if len(argv) < 2 or any(name not in FITS for name in argv[2:]):
        print(f"usage: python3 -m kauri.fit_dco OUTFOLDER [{'|'.join(FITS)} ...]", file=sys.stderr)
        return 2
    folder, chosen = Path(argv[1]), argv[2:] or list(FITS)
    started = time.time()
    jobs = Jobs()
    for name in chosen:
        jobs.add(name, lambda _, name=name: FITS[name](folder / name))
    try:
        done = jobs.run()
    except (FitError, MeasureError, OSError) as problem:
        print(f"dco fit failed: {problem}", file=sys.stderr)
        return 1
    plant = {"corner": os.environ.get("SIGNOFF_CORNER", "")}
    if "dco" in done or "noise" in done:
        plant["dco"] = {**done.get("dco", {}), **done.get("noise", {})}
    if "wake" in done:
        plant["wake"] = done["wake"]
    plant["minutes"] = (time.time() - started) / 60
    print(json.dumps(plant, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
