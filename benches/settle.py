#!/usr/bin/env python3
import csv
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "benches" / "settle"
sys.path.insert(0, str(ROOT))
from kauri import measure  # noqa: E402
from kauri.runs import BenchError, cpu_seconds, run_minutes, set_priority, setting  # noqa: E402

F_TARGET = 3.2e9
REF_PERIOD = 10e-9
DIVIDE = 32
TRK_OFFSET = 8             # LSB above the target code (DCO slow) where the bank has room, else below
PHASE_START = 150e-12      # late for a slow start and early for a fast one, as the frequency error pushes it
CYCLE_CAP = 800            # 8 us; the slowest run so far locked at cycle 460 (ff) and stopped at 555
WINDOW = 16
HOLD = 16                  # passing windows in a row before the deck may stop
# The step stays at 100 ps although nothing toggles faster than the reference now. About 40 % of a
# cycle's points lie between the edges, near this bound, so 250 ps would save under a minute a run.
# An open-loop threshold walk at ff gave the same flip at 250 ps, but only within the walk's 0.5 ps
# scatter of the phase error, which can't show a shift of a few tenths of a picosecond.
MAX_STEP = 100e-12
OUTPUT_DELAY = 150e-12     # d_cosim output delay, above MAX_STEP
REF_DELAY = 5e-9
START_EDGE = 35e-9         # reference source edge that starts the judged run
RELEASE_AFTER = 2e-9
OSC_START = 4e-9
RISE_GUESS = 80e-12
TAIL_CYCLES = 6            # the tail's edges move by about 1 ps from cycle to cycle, so several are taken
START_LIMIT = 120
# Serial CPU minutes of the stages, for the run's priority: the block fits, and the closed run to
# about the cycle count of a settled tt run, past which it lowers its priority as its cycles pass.
FIT_MINUTES = 4.5
CLOSED_MINUTES = 2.0
CLOSED_CYCLES = 300
BANKS = {"pvt": 4, "acq": 5, "trk": 6}
SAVED = {"tail": ["v(ref_in)", "v(div)", "v(xretime.m)", "v(q0)", "v(div_tog_i)", "v(late)", "v(normal)"],
         "divided": ["v(ref_in)", "v(div)", "v(late)", "v(normal)", "v(settled)"]}
COUNT_TOLERANCE = 3e-12   # a divided edge from its logged time: the output stage's delay moves by about 1 ps
LATE_CODE_LIMIT = 0.03e-12  # the phase step of one decision at normal gains at ff


class DeckTemplate(Template):
    delimiter = "@"


# FREQUENCY LAW AND PRESETS

def fitted(folder):
    """The DCO law and the divider delay from the corner's own block runs.

    The law is the one the model bench fits at the same corner, whichever bench fits it first.
    """
    try:
        from kauri.fit_dco import shared_law
        from kauri.fit_path import divider
    except ImportError as error:
        raise BenchError(f"the block fits can't be loaded: {error}") from None
    (folder / "fit_dco").mkdir(parents=True, exist_ok=True)
    (folder / "fit_path").mkdir(parents=True, exist_ok=True)
    # The divider's one deck runs beside the law's, which take two processes.
    with ThreadPoolExecutor(2) as pool:
        law = pool.submit(shared_law, folder / "fit_dco")
        path = pool.submit(divider, folder / "fit_path", noise=False)
        try:
            return law.result(), path.result()
        except RuntimeError as error:
            raise BenchError(f"block fit failed: {error}") from None


def checked_law(law, path):
    try:
        f0 = float(law["f0_hz"])
        weights = {bank: [float(w) for w in law["weights"][bank]] for bank in BANKS}
        delay = float(path["delay_s"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the fitted law or divider lacks {error}") from None
    for bank, width in BANKS.items():
        if len(weights[bank]) != width:
            raise BenchError(f"{len(weights[bank])} {bank} weights where the bank has {width} bits")
    if not f0 > 0 or not delay > 0:
        raise BenchError(f"f0 {f0:g} Hz and divider delay {delay:g} s must be positive")
    return f0, weights, delay


def bank_load(weights, code):
    return sum(w for bit, w in enumerate(weights) if (code >> bit) & 1)


def frequency(f0, weights, pvt, acq, trk):
    load = bank_load(weights["pvt"], pvt) + bank_load(weights["acq"], acq) + bank_load(weights["trk"], trk)
    return f0 / np.sqrt(1 + load)


def target_codes(f0, weights, target=F_TARGET):
    """PVT and acquisition codes whose fractional tracking code for `target` lies nearest mid-range.

    Only codes that leave room for the preset offset on one side are taken. The fractional code
    interpolates the tracking load between the whole codes around it.
    """
    need = (f0 / target) ** 2 - 1
    loads = np.array([bank_load(weights["trk"], code) for code in range(64)])
    best = None
    for pvt in range(16):
        for acq in range(32):
            rest = need - bank_load(weights["pvt"], pvt) - bank_load(weights["acq"], acq)
            below = np.nonzero((loads[:-1] <= rest) & (loads[1:] > rest))[0]
            codes = below + (rest - loads[below]) / (loads[below + 1] - loads[below])
            codes = codes[(codes >= 1) & (codes <= 62) & ((codes + TRK_OFFSET <= 62) | (codes - TRK_OFFSET >= 1))]
            if codes.size == 0:
                continue
            code = float(codes[np.argmin(np.abs(codes - 31.5))])
            if best is None or abs(code - 31.5) < abs(best[2] - 31.5):
                best = (pvt, acq, code)
    if best is None:
        raise BenchError(f"no codes reach {target / 1e9:g} GHz with room for a {TRK_OFFSET} LSB offset")
    return best


def offset_sign(target):
    """+1 where the preset offset fits above the target code, else -1."""
    if not 1 <= target <= 62:
        raise BenchError(f"tracking code {target:.2f} lies outside the bank")
    if target + TRK_OFFSET <= 62:
        return 1
    if target - TRK_OFFSET >= 1:
        return -1
    raise BenchError(f"no room for a {TRK_OFFSET} LSB offset at tracking code {target:.2f}")


# LOGIC AND DECK

def top_parameters(f0, weights, pvt, acq, preset, start, front, found=None):
    """iverilog parameters. With the tail's `found` timing the model emits div itself, else q0 for the tail."""
    whole = int(np.floor(preset))
    parameters = {"PVT_INIT": pvt, "ACQ_INIT": acq, "TRK_INIT": whole,
                  "TRK_FRAC": int(round((preset - whole) * 4096)), "HOLD": HOLD, "F0_HZ": f"{f0:.9e}",
                  "START_S": f"{start:.6e}", "FRONT_S": f"{front:.6e}", "DELAY_S": f"{OUTPUT_DELAY:.6e}",
                  "RAMP_S": f"{RISE_GUESS:.6e}", "DIVIDED": int(found is not None)}
    if found is not None:
        parameters |= {"M_FALL_S": f"{found['m_fall']:.6e}", "M_RISE_S": f"{found['m_rise']:.6e}",
                       "TOG_S": f"{found['tog']:.6e}", "M_FALL_RAMP_S": f"{found['m_fall_ramp']:.6e}",
                       "M_RISE_RAMP_S": f"{found['m_rise_ramp']:.6e}"}
    for bank in BANKS:
        parameters |= {f"W_{bank.upper()}{bit}": f"{w:.9e}" for bit, w in enumerate(weights[bank])}
    return parameters


def compile_logic(folder, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", "kauri_settle_top", "-o", str(folder / "settle.vvp"),
               str(HERE / "kauri_settle_top.sv"), str(HERE / "kauri_settle_osc.sv"), "-c", "rtl/files.f"]
    command += [f"-Pkauri_settle_top.{key}={value}" for key, value in parameters.items()]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode:
        errors = [line for line in done.stderr.splitlines() if "sorry: constant selects" not in line]
        raise BenchError(f"iverilog failed: {' '.join(errors)[:400]}")


def output_stage(netlist):
    """tspc_dff's output stage from the netlist, as devices of the deck that drive div from div_m."""
    body = re.search(r"(?ims)^\.subckt\s+tspc_dff\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if not body:
        raise BenchError("no tspc_dff in the netlist")
    ports = body[1].split()
    if len(ports) != 6:
        raise BenchError(f"tspc_dff has ports {' '.join(ports)}, not clk rst_n d q vdd vss")
    output, vdd, vss = ports[3], ports[4], ports[5]
    devices = [line.split() for line in body[2].splitlines() if line[:1].lower() == "x" and len(line.split()) > 5]
    stage = [device for device in devices if device[1] == output]
    if len(stage) != 2 or len({device[2] for device in stage}) != 1 or stage[0][2] in ports:
        raise BenchError(f"tspc_dff's output is not one inverter from an inner node ({len(stage)} devices on it)")
    names = {output: "div", stage[0][2]: "div_m", vdd: "dvdd", vss: "0"}
    lines = []
    for device in stage:
        nodes = [names.get(node, None) for node in device[1:5]]
        if None in nodes:
            raise BenchError(f"tspc_dff's output device {device[0]} reaches {' '.join(device[1:5])}")
        lines.append(" ".join([f"xdiv_{device[0][1:]}", *nodes, *device[5:]]))
    return "\n".join(lines)


def deck(stop, release, stop_early, found=None):
    """The deck with the transistor tail, or with the model's divided edges when the tail's timing is given."""
    vdd = float(setting("VDD"))
    divider = "tail" if found is None else "divided"
    values = {
        "header": setting("HEADER"), "netlist": setting("NETLIST"), "ref_delay": f"{REF_DELAY:.6e}",
        "release": f"{release:.6e}", "release_end": f"{release + 50e-12:.6e}", "half": f"{vdd / 2:.4f}",
        "supply": f"{vdd:.4f}", "output_delay": f"{OUTPUT_DELAY:.3e}", "ramp": f"{RISE_GUESS:.3e}",
        "rise": f"{(found or {}).get('m_rise_ramp', 0):.4e}", "fall": f"{(found or {}).get('m_fall_ramp', 0):.4e}",
        "stop": f"{stop:.6e}", "max_step": f"{MAX_STEP:.3e}", "saved": " ".join(SAVED[divider]),
        "stop_when": f"stop when v(settled) > {vdd / 2:.4f}" if stop_early else "",
    }
    text = (HERE / "settle.sp").read_text().replace("@divider", (HERE / f"{divider}.sp").read_text().strip())
    if found is not None:
        text = text.replace("@output_stage", output_stage(Path(setting("NETLIST")).read_text()))
    return DeckTemplate(text).substitute(values)


# RUNS

def run_deck(folder, text, saved, progress=0):
    """One ngspice run in its own folder. A deck whose logic sees no reference cycle in START_LIMIT CPU seconds is stopped."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("kauri_trace.csv", "settle_edges.csv", "settle.raw"):
        (folder / old).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    trace = folder / "kauri_trace.csv"
    began, shown = time.time(), 0
    with open(folder / "deck.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        while process.poll() is None:
            rows = max(0, len(trace.read_text().splitlines()) - 1) if trace.is_file() else 0
            if rows == 0 and cpu_seconds(process.pid) > START_LIMIT:
                process.kill()
                process.wait()
                raise BenchError(f"no reference cycle in {START_LIMIT} s of CPU: the operating point did not converge; "
                                 f"see {folder / 'deck.log'}")
            if progress and rows >= shown + 50:
                shown = rows
                print(f"settle: reference cycle {rows} of {progress}", file=sys.stderr, flush=True)
                set_priority(max(CLOSED_MINUTES * (1 - rows / CLOSED_CYCLES), 0.5))
            time.sleep(2)
    text = (folder / "deck.log").read_text(errors="replace")
    bad = re.search(r"(?im)^.*(error|timestep too small|aborted).*$", text)
    if process.returncode or bad:
        raise BenchError(f"ngspice failed in {folder.name}: {bad[0].strip() if bad else process.returncode}; "
                         f"see {folder / 'deck.log'}")
    return read_raw(folder / "settle.raw", saved)


def read_raw(path, names=()):
    """Vectors of a binary ngspice rawfile of real data, by lower-case name."""
    if not path.is_file():
        raise measure.MeasureError(f"no rawfile {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasureError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace")
    counts = [re.search(rf"(?m)^No\. {key}:\s*(\d+)", header) for key in ("Variables", "Points")]
    listed = re.search(r"(?ms)^Variables:\s*\n(.*)", header)
    if not all(counts) or not listed or "complex" in header.lower():
        raise measure.MeasureError(f"{path}: not a rawfile of real vectors")
    variables, points = (int(count[1]) for count in counts)
    rows = [line.split() for line in listed[1].strip().splitlines()]
    if len(rows) != variables or any(len(row) < 3 for row in rows):
        raise measure.MeasureError(f"{path}: {len(rows)} variables listed where the header gives {variables}")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != variables * points or points < 2:
        raise measure.MeasureError(f"{path}: {values.size} values for {variables} vectors of {points} points")
    table = values.reshape(points, variables)
    columns = {row[1].lower(): table[:, index] for index, row in enumerate(rows)}
    for name in ("time", *names):
        if name.lower() not in columns:
            raise measure.MeasureError(f"{path}: no vector {name}")
    return columns


def read_trace(path, edges):
    """late and trk from the logic's trace for each reference edge, from the row of the clk_ref edge after it.

    Rows before the first edge, such as the unknown row at time zero, are not read.
    """
    if not path.is_file():
        raise BenchError(f"no trace {path}")
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if not rows or rows[0][:8] != ["time_ps", "state", "pvt", "acq", "trk", "late", "lock", "cal_fail"]:
        raise BenchError(f"{path}: the header is not the logic's trace header")
    try:
        times = np.array([float(row[0]) * 1e-12 for row in rows[1:]])
    except (IndexError, ValueError):
        raise BenchError(f"{path}: a row without a time") from None
    index = np.searchsorted(times, edges)
    if np.any(index >= times.size) or np.any(times[np.minimum(index, times.size - 1)] - edges > 2e-9):
        raise BenchError(f"{path}: no row for some reference edges")
    late, trk = [], []
    for number in index:
        row = rows[number + 1]
        try:
            late.append(int(row[5]))
            trk.append(int(row[4]))
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number + 2}: garbled row {','.join(row)[:60]!r}") from None
    return np.array(late), np.array(trk)


def read_edges(path, kind="div"):
    """The oscillator model's rising `kind` edges (q0 or div): DCO cycle and mid-rail time (s).

    Fails on a logged stop, an edge the model sent too late, or a code change that moved a sent div edge
    by more than LATE_CODE_LIMIT.
    """
    if not path.is_file():
        raise BenchError(f"no edge log {path}")
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if not rows or rows[0] != ["event", "dco_cycle", "time_ps"]:
        raise BenchError(f"{path}: the header is not the oscillator's")
    cycles, times = [], []
    for number, row in enumerate(rows[1:], 2):
        try:
            event, cycle, when = row[0], int(row[1]), float(row[2]) * 1e-12
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number}: garbled row {','.join(row)[:60]!r}") from None
        if event == "disabled":
            raise BenchError(f"the logic dropped an enable or the divider reset at {when * 1e9:.3f} ns")
        if event == "late_edge":
            raise BenchError(f"the oscillator model sent the edge of DCO cycle {cycle} late at {when * 1e9:.3f} ns")
        if event == "late_code" and abs(when) > LATE_CODE_LIMIT:
            raise BenchError(f"a code change moved the sent div edge of DCO cycle {cycle} by {when * 1e12:.3f} ps")
        if event == kind:
            cycles.append(cycle)
            times.append(when)
    if len(times) < 2:
        raise BenchError(f"{path}: fewer than two {kind} edges")
    return np.array(cycles), np.array(times)


# MEASUREMENT

def rising(wave, node):
    return measure.crossings(wave["time"], wave[node], float(setting("VDD")) / 2)


def divided_counts(cycles, times, divided, tolerance=COUNT_TOLERANCE):
    """DCO cycles between consecutive divided edges, each edge matched to the model's own record of it.

    An edge of the deck with no logged edge within `tolerance` fails, so a wrong early emission shows.
    """
    times, divided = np.asarray(times, float), np.asarray(divided, float)
    if divided.size < 2 or times.size == 0:
        raise measure.MeasureError("need two or more divided edges and the model's record to count cycles")
    index = np.argmin(np.abs(times[None, :] - divided[:, None]), axis=1)
    miss = np.abs(times[index] - divided)
    if np.any(miss > tolerance):
        raise measure.MeasureError(f"a divided edge lies {miss.max() * 1e12:.3f} ps from the model's own")
    return np.diff(np.asarray(cycles)[index])


def rise_time(t, v, vdd):
    """Median 20 to 80 % rise time of a rail-to-rail signal, stretched to a linear full-swing ramp."""
    low, high = measure.crossings(t, v, 0.2 * vdd), measure.crossings(t, v, 0.8 * vdd)
    spans = [high[high > edge][0] - edge for edge in low if np.any(high > edge)]
    spans = [span for span in spans if span < 1e-9]
    if not spans:
        raise measure.MeasureError("no complete rising edge")
    return float(np.median(spans)) / 0.6


def first_lock(errors, decisions, counts, codes, normal, window=WINDOW):
    """Index of the first cycle whose `window`-cycle span passes the lock test, or None."""
    for start in range(errors.size - window + 1):
        span = slice(start, start + window)
        locked, _ = measure.lock_state(errors[span], decisions[span], counts[span], codes[span], normal[span],
                                       window=window)
        if locked:
            return start
    return None


def tail_timing(wave, vdd):
    """The transistor tail's edges from the q0 rising edge that clocks or launches them, and their ramps.

    tail: a rising div edge from the q0 edge before it. m_fall and m_rise: the retiming flop's node m
    from that q0 edge. tog: a div_tog edge from the q0 edge one period before the one that clocks the div
    edge nearest it. Each is the median over every edge but the first, which follows the release. Ramps
    are m's and div's 20 to 80 % times stretched to the whole swing.
    """
    t = wave["time"]
    q0 = measure.crossings(t, wave["v(q0)"], vdd / 2)
    up = measure.crossings(t, wave["v(div)"], vdd / 2)
    m_down = measure.crossings(t, -wave["v(xretime.m)"], -vdd / 2)
    m_up = measure.crossings(t, wave["v(xretime.m)"], vdd / 2)
    toggles = np.sort(np.concatenate([measure.crossings(t, wave["v(div_tog_i)"], vdd / 2),
                                      measure.crossings(t, -wave["v(div_tog_i)"], -vdd / 2)]))
    if min(up.size, m_down.size, m_up.size, toggles.size) < 2:
        raise measure.MeasureError("the tail gave fewer than two edges of div, m or div_tog")

    def clocking(edge):
        before = np.nonzero(q0 < edge)[0]
        if before.size == 0:
            raise measure.MeasureError(f"no q0 edge before the tail's edge at {edge * 1e9:.3f} ns")
        return before[-1]

    def launching(toggle):
        launch = clocking(up[np.argmin(np.abs(up - toggle))]) - 1
        if launch < 0 or q0[launch] > toggle:
            raise measure.MeasureError(f"no q0 edge launches the div_tog edge at {toggle * 1e9:.3f} ns")
        return launch

    def clocked(edges):
        return float(np.median([edge - q0[clocking(edge)] for edge in edges[1:]]))

    m = wave["v(xretime.m)"]
    return {"tail": clocked(up), "m_fall": clocked(m_down), "m_rise": clocked(m_up),
            "tog": float(np.median([edge - q0[launching(edge)] for edge in toggles[1:]])),
            "m_fall_ramp": rise_time(t, vdd - m, vdd), "m_rise_ramp": rise_time(t, m, vdd),
            "div_ramp": rise_time(t, wave["v(div)"], vdd)}


def tail_run(folder, plan):
    """Divided edges through the transistor tail with the logic held in reset: its timing from q0."""
    compile_logic(folder, top_parameters(*plan["law"], *plan["codes"], OSC_START, plan["delay"]))
    stop = OSC_START + TAIL_CYCLES * REF_PERIOD
    wave = run_deck(folder, deck(stop, stop + 1e-9, stop_early=False), SAVED["tail"])
    try:
        found = tail_timing(wave, float(setting("VDD")))
    except measure.MeasureError as error:
        raise BenchError(f"tail run by {stop * 1e9:.1f} ns: {error}") from None
    found["front"] = plan["delay"] - found["tail"]
    if found["front"] < 0:
        raise BenchError(f"the divider delay {plan['delay'] * 1e12:.1f} ps is shorter than its last stages' "
                         f"{found['tail'] * 1e12:.1f} ps")
    lead = OUTPUT_DELAY + max(found["m_fall_ramp"], found["m_rise_ramp"]) / 2
    if found["front"] + min(found["m_fall"], found["m_rise"], found["tog"]) <= lead:
        raise BenchError(f"a divided edge comes less than the {lead * 1e12:.0f} ps of its early emission after "
                         f"the DCO edge that starts it, so a code change could move it once sent")
    return found


def phase_run(folder, plan, found):
    """The deck up to the start edge with the logic held in reset: where the divided edge lands."""
    compile_logic(folder, top_parameters(*plan["law"], *plan["codes"], OSC_START, found["front"], found))
    stop = START_EDGE + REF_PERIOD / 2 + 2e-9
    wave = run_deck(folder, deck(stop, stop + 1e-9, stop_early=False, found=found), SAVED["divided"])
    reference = rising(wave, "v(ref_in)")
    start = reference[np.argmin(np.abs(reference - START_EDGE))]
    divided = rising(wave, "v(div)")
    edge = divided[np.argmin(np.abs(divided - start))]
    if abs(edge - start) > REF_PERIOD / 2:
        raise BenchError(f"no divided edge within half a period of the start edge at {start * 1e9:.3f} ns")
    return start, edge - start


def settle_run(folder, plan, found, start, error, phase):
    """The closed run, with the oscillator started later so that the start edge sees `phase`."""
    f0, weights = plan["law"]
    pvt, acq, preset = plan["codes"]
    period = DIVIDE / frequency(f0, weights, pvt, acq, int(np.floor(preset)))
    shift = (phase - error) % period
    compile_logic(folder, top_parameters(f0, weights, pvt, acq, preset, OSC_START + shift, found["front"], found))
    stop = start + CYCLE_CAP * REF_PERIOD + 5e-9
    return run_deck(folder, deck(stop, start + RELEASE_AFTER, stop_early=True, found=found), SAVED["divided"],
                    progress=CYCLE_CAP)


def settle_figures(folder, wave, start, found):
    """Per-cycle record from the start edge, and the figures over the run."""
    reference = rising(wave, "v(ref_in)")
    reference = reference[reference >= start - 1e-9]
    reference = reference[reference <= wave["time"][-1] - 6e-9]
    if reference.size < WINDOW + 1 or abs(reference[0] - start) > 1e-9:
        raise BenchError(f"{reference.size} reference edges from the start edge at {start * 1e9:.3f} ns")
    divided = rising(wave, "v(div)")
    errors = measure.phase_errors(reference, divided)
    late = (np.interp(reference + 3e-9, wave["time"], wave["v(late)"]) > float(setting("VDD")) / 2).astype(int)
    normal = np.interp(reference + 5e-9, wave["time"], wave["v(normal)"]) > float(setting("VDD")) / 2

    decisions, codes = read_trace(folder / "kauri_trace.csv", reference)
    if np.any(decisions != late):
        first = int(np.nonzero(decisions != late)[0][0])
        raise BenchError(f"the logic's late differs from the deck's at cycle {first}")

    # The model logs m's falling edge, and the output stage adds its delay in the deck.
    div_cycles, m_times = read_edges(folder / "settle_edges.csv", "div")
    paired = np.array([divided[np.argmin(np.abs(divided - edge))] for edge in reference])
    before = paired[0] - REF_PERIOD
    counts = divided_counts(div_cycles, m_times + found["tail"] - found["m_fall"],
                            np.concatenate(([divided[np.argmin(np.abs(divided - before))]], paired)))
    locked, reasons = measure.lock_state(errors, decisions, counts, codes, normal, window=WINDOW)
    settled = first_lock(errors, decisions, counts, codes, normal)

    with open(folder / "cycles.csv", "w", newline="") as out:
        table = csv.writer(out)
        table.writerow(["cycle", "time_ns", "phase_error_ps", "late", "trk", "count", "normal"])
        for k in range(reference.size):
            table.writerow([k, f"{reference[k] * 1e9:.4f}", f"{errors[k] * 1e12:.3f}", decisions[k], codes[k],
                            counts[k], int(normal[k])])
    last = errors[-WINDOW:]
    figures = {
        "locked": int(locked),
        "cycles_to_lock": settled if settled is not None else -1,
        "cycles_run": reference.size,
        "start_error_ps": errors[0] * 1e12,
        "final_mean_ps": last.mean() * 1e12,
        "final_spread_ps": np.abs(last - last.mean()).max() * 1e12,
    }
    return figures, reasons


# MAIN

def run(folder, law=None):
    """The settle bench at the environment's corner. law: (dco_law, divider) dicts, else the corner's fits."""
    folder.mkdir(parents=True, exist_ok=True)
    set_priority((0 if law else FIT_MINUTES) + CLOSED_MINUTES)
    law, path = law or fitted(folder)
    (folder / "plant.json").write_text(json.dumps({"dco": law, "divider": path}, indent=1, default=str))
    f0, weights, delay = checked_law(law, path)
    pvt, acq, target = target_codes(f0, weights)
    sign = offset_sign(target)
    preset = target + sign * TRK_OFFSET
    plan = {"law": (f0, weights), "codes": (pvt, acq, preset), "delay": delay}
    found = tail_run(folder / "tail", plan)
    start, error = phase_run(folder / "phase", plan, found)
    set_priority(CLOSED_MINUTES)
    wave = settle_run(folder / "closed", plan, found, start, error, sign * PHASE_START)
    figures, reasons = settle_figures(folder / "closed", wave, start, found)
    lsb = frequency(f0, weights, pvt, acq, 32) / frequency(f0, weights, pvt, acq, 33) - 1
    return {
        **figures,
        "preset_pvt": pvt,
        "preset_acq": acq,
        "target_trk": target,
        "preset_trk": preset,
        "preset_offset_lsb": preset - target,
        "trk_lsb_ppm": lsb * 1e6,
        "divider_delay_ps": delay * 1e12,
        "tail_delay_ps": found["tail"] * 1e12,
        "m_fall_ps": found["m_fall"] * 1e12,
        "m_rise_ps": found["m_rise"] * 1e12,
        "tog_delay_ps": found["tog"] * 1e12,
        "div_ramp_ps": found["div_ramp"] * 1e12,
        "max_step_ps": MAX_STEP * 1e12,
    }, reasons


def main():
    began = time.time()
    figures, reasons = run(Path(setting("DIR")))
    for name, value in (figures | run_minutes("settle", began)).items():
        print(f"{name} = {value:.6g}")
    if reasons:
        print("not locked: " + "; ".join(reasons), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
