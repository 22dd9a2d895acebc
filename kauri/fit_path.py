import hashlib
import json
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from kauri import measure, runs
from kauri.devices import DeviceError, instance, logical_lines, parse_subckts
from kauri.decks import supply_feed
from kauri.runs import cpu_seconds

ROOT = Path(__file__).resolve().parents[1]

F_DCO = 3.2e9
REF_PERIOD = 10e-9
DIVIDE = 32
# Just under the loop's 5 ps: on an exact 5 ps grid a source corner fell within a few ulps of a step
# and ngspice stopped with timestep too small.
MAX_STEP = 4.9e-12
RELEASE_STEP = 9.9e-12  # 32 steps a cycle of the 3.2 GHz drive, delays within 0.8 ps of the 4.9 ps deck
OP_LIMIT = 120  # CPU seconds a deck may take to find its operating point
PARALLEL = 2
SLOTS = None  # a semaphore shared with the other fits of the process, if any

# Tank-like drive, as the div32 bench builds it
TANK_COMMON = 0.9
TANK_SWING = 0.5
TANK_RESISTANCE = 50
TANK_PAD = 20e-15

DIV_ROUTE = 10e-15  # divider to detector, as in the IP's top level
REF_WIRE = 10e-15
RELEASES = 4
RELEASE_AFTER_REF = 0.3e-9  # logic output after its reference edge
RELEASE_LOW_AFTER = 1.7  # reference periods from a release's div_rst_n rise to its fall, past the first divided edge
SAMPLE_AFTER_REF = 3e-9  # late is read this long after the reference edge
NOISE_BAND = (1e4, 1e11)  # from the lower edge of the jitter band
BISECTIONS = 14

# Threshold walks in skew (div minus ref). The coarse walk brackets the flip in decks of 5 cycles, each
# continuing the last upward, or downward when its first decision is already late, and a deck runs only
# while the decision has not yet turned. The fine walks cross the bracket both ways, the down walk on a
# grid shifted by half a step, so that the mean of the two flip midpoints lies within a quarter step of
# the threshold.
COARSE_START = -6e-12  # the threshold lies near 2.5 ps at every corner
COARSE_STEP = 3e-12
COARSE_CYCLES = 5
COARSE_DECKS = 3
FINE_STEP = 1e-12
FINE_MARGIN = 1e-12
WALK_WARMUP = 10e-9

REFERENCE = {"f_hz": 100e6, "floor_dbc": -150.0, "l_10khz_dbc": -130.0}


class FitError(RuntimeError):
    """A block run or measurement that gave no usable parameter."""


def setting(name):
    return runs.setting(name, FitError)


def supply_volts():
    return float(setting("VDD"))


# NETLIST TEXT

def subckt_ports(text, name):
    """Port names of a subcircuit in netlist text."""
    subckts = parse_subckts(text)
    if name not in subckts:
        raise FitError(f"no subcircuit {name}")
    return subckts[name][0]


def probe_subckt(text, name, nodes):
    """A copy of subcircuit `name` called NAME_probe with internal nodes appended to its ports."""
    subckts = parse_subckts(text)
    if name not in subckts:
        raise FitError(f"no subcircuit {name} to probe")
    ports, body = subckts[name]
    present = {word for line in body for word in line.split()}
    missing = [node for node in nodes if node not in present]
    if missing:
        raise FitError(f"{name} has no node {', '.join(missing)}")
    return "\n".join([f".subckt {name}_probe {' '.join(ports + list(nodes))}", *body, ".ends"])


def inline_subckt(text, name, connections, prefix, swaps=None):
    """The body of subcircuit `name` as top-level lines, its ports tied to `connections`.

    Internal nodes and element names get `prefix`. swaps maps an instance name to a model and extra
    nets appended to its nodes, which places a probe copy of a leaf inside the parent.
    """
    subckts = parse_subckts(text)
    if name not in subckts:
        raise FitError(f"no subcircuit {name} to inline")
    ports, body = subckts[name]
    unknown = set(connections) - set(ports)
    if unknown or len(connections) != len(ports):
        raise FitError(f"{name} has ports {' '.join(ports)}, given {' '.join(connections)}")
    swaps = dict(swaps or {})

    def net(node):
        if node in ("0", "gnd"):
            return "0"
        return connections.get(node, prefix + node)

    lines = []
    for line in body:
        if line.startswith("."):
            continue
        words = line.replace(" = ", "=").split()
        letter = words[0][0]
        if letter in "cr":
            lines.append(" ".join([letter + prefix + words[0][1:], net(words[1]), net(words[2])] + words[3:]))
        elif letter == "x":
            first = next((i for i, word in enumerate(words) if "=" in word), len(words))
            nodes, model, parameters = words[1:first - 1], words[first - 1], words[first:]
            nodes = [net(node) for node in nodes]
            if words[0] in swaps:
                model, extra = swaps.pop(words[0])
                nodes += list(extra)
            lines.append(" ".join([letter + prefix + words[0][1:], *nodes, model, *parameters]))
        else:
            raise FitError(f"{name}: can't inline the line {line[:60]!r}")
    if swaps:
        raise FitError(f"{name} has no instance {', '.join(swaps)}")
    return "\n".join(lines)


def netlist_text():
    return Path(setting("NETLIST")).read_text()


def div32_text():
    return (ROOT / "analog" / "div32.spice").read_text()


# DECK PIECES

def includes(*files):
    lines = [f".include {setting('HEADER')}", f".include {setting('NETLIST')}"]
    return "\n".join(lines + [f".include {ROOT / 'analog' / name}" for name in files])


def supplies():
    return supply_feed() + """xdec_avdd avdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
xdec_dvdd dvdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28"""


def static_levels(levels):
    """Logic outputs held by the bench, each through the kit buffer that the IP places on it."""
    vdd = supply_volts()
    lines = ["* STATIC LOGIC OUTPUTS"]
    for node, level in levels.items():
        lines.append(f"vset_{node} set_{node} 0 {vdd * level:.4f}")
        lines.append(f"xbuf_{node} set_{node} 0 0 dvdd dvdd {node}_b sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def bias_block(outbuf_present=False):
    lines = ["* BIAS",
             "xbias bias_en_b dco_en_b ib_dco ib_div ib_buf avdd 0 bias",
             "xdco_diode ib_dco ib_dco avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 "
             "pd=10.58 ps=21.16 $ dco_core reference diode"]
    if not outbuf_present:
        lines.append("xbuf_diode ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 "
                     "pd=16.58 ps=16.58 $ outbuf reference diode")
    return "\n".join(lines)


def tank_source(freq=F_DCO, small_signal=False):
    """Differential tank-like drive on nodes p and n. small_signal gives DC sources for .noise."""
    if small_signal:
        sources = [f"vtank_p tank_p 0 dc {TANK_COMMON} ac 1", f"vtank_n tank_n 0 dc {TANK_COMMON}"]
    else:
        sources = [f"vtank_p tank_p 0 sin({TANK_COMMON} {TANK_SWING} {freq:.6e} 0 0 0)",
                   f"vtank_n tank_n 0 sin({TANK_COMMON} {TANK_SWING} {freq:.6e} 0 0 180)"]
    return "\n".join(["* TANK-LIKE INPUT", *sources,
                      f"rtank_p tank_p p {TANK_RESISTANCE}", f"rtank_n tank_n n {TANK_RESISTANCE}",
                      f"cpad_p p 0 {TANK_PAD:.3e}", f"cpad_n n 0 {TANK_PAD:.3e}"])


def reference_path(delay, period):
    """The reference as the loop bench builds it: real edges through two kit inverters."""
    return f"""* REFERENCE
vref ref_src 0 pulse(0 {{vdd}} {delay:.6e} 60p 60p {REF_PERIOD / 2 - 60e-12:.6e} {period:.6e})
xref_a ref_src 0 0 bench bench ref_mid sky130_fd_sc_hd__inv_2
xref_b ref_mid 0 0 bench bench ref_in sky130_fd_sc_hd__inv_2
cwire_ref ref_in 0 {REF_WIRE:.3e}"""


def detector_load():
    """The detector with its output buffers, as the div node sees it in the IP."""
    return f"""* DETECTOR AND ROUTE
cwire_div_route div 0 {DIV_ROUTE:.3e}
xdet ref_in div late_i clk_ref dvdd 0 bbpd
xbuf_late late_i 0 0 dvdd dvdd late sky130_fd_sc_hd__buf_2
xclk_load clk_ref 0 0 dvdd dvdd clk_buf sky130_fd_sc_hd__buf_2"""


def divider_instance(rst_node, swaps=None):
    """div32 with its kit-buffered controls. With swaps it is inlined so that a probe leaf can sit inside."""
    nets = {"in_p": "p", "in_n": "n", "ib": "ib_div", "en": "dco_en_b", "rst_n_ref": rst_node,
            "div": "div", "div_tog": "div_tog_i", "avdd": "avdd", "dvdd": "dvdd", "vss": "0"}
    nets |= {f"preset{bit}": f"preset{bit}_b" for bit in range(4)}
    ports = subckt_ports(div32_text(), "div32")
    if set(ports) != set(nets):
        raise FitError(f"div32 ports changed: {' '.join(ports)}")
    loads = "xbuf_tog div_tog_i 0 0 dvdd dvdd div_tog sky130_fd_sc_hd__buf_2"
    if swaps is None:
        return f"* DIVIDER\nxdiv {' '.join(nets[port] for port in ports)} div32\n{loads}"
    return f"* DIVIDER\n{inline_subckt(div32_text(), 'div32', nets, 'xdiv_', swaps)}\n{loads}"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def transient_control(stop, saved, start=0.0, step=MAX_STEP):
    return f""".save {' '.join(saved)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
shell touch op.done
tran 1p {stop:.6e} {start:.6e} {step:.3e}
wrdata wave.txt {' '.join(saved)}
.endc
.end
"""


def probe_expression(output):
    """ngspice expressions for a node or a (plus, minus) pair: (for .noise, for a vector)."""
    if isinstance(output, str):
        return f"v({output})", f"v({output})"
    plus, minus = output
    return f"v({plus},{minus})", f"v({plus})-v({minus})"


def noise_control(output, force, level=None, search=None, gain=False):
    """Control block of a noise deck.

    With search=(low, high) the DC level of `force` is first moved to where `output` crosses `level`.
    With gain the AC response of the output to the sources' AC values goes to gain.txt. KLU gives
    wrong .noise results, so Sparse is chosen here.
    """
    noise_node, vector = probe_expression(output)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option sparse"]
    if search:
        # Bisection on separate operating points: a DC sweep through the trip point of a stage
        # inside the whole chain fell back to gmin stepping at every point.
        lines += ["setplot const",
                  f"let low = {search[0]:.5f}",
                  f"let high = {search[1]:.5f}",
                  f"alter {force} dc=$&const.low",
                  "op",
                  f"let side = {vector} - {level:.5f}",
                  'set low_side = "$&side"',
                  f"alter {force} dc=$&const.high",
                  "op",
                  f"let side = {vector} - {level:.5f}",
                  'set high_side = "$&side"',
                  "if $low_side * $high_side > 0",
                  f"  echo noise deck failed: the output never crosses {level:.4f} V",
                  "  quit 1",
                  "end",
                  "setplot const",
                  "let step = 0",
                  f"while step < {BISECTIONS}",
                  "  setplot const",
                  "  let middle = (low + high) / 2",
                  f"  alter {force} dc=$&const.middle",
                  "  op",
                  f"  let side = {vector} - {level:.5f}",
                  '  set middle_side = "$&side"',
                  "  setplot const",
                  "  if $middle_side * $low_side > 0",
                  "    let low = middle",
                  "  else",
                  "    let high = middle",
                  "  end",
                  "  let step = step + 1",
                  "end",
                  "let trip = (low + high) / 2",
                  f"alter {force} dc=$&const.trip",
                  "print trip"]
    lines += ["op", "shell touch op.done", f"let bias = {vector}", "print bias"]
    if gain:
        lines += [f"ac dec 20 {NOISE_BAND[0]:.3e} {NOISE_BAND[1]:.3e}",
                  f"let gain = mag({vector})",
                  "wrdata gain.txt gain"]
    lines += [f"noise {noise_node} {force} dec 20 {NOISE_BAND[0]:.3e} {NOISE_BAND[1]:.3e}",
              "setplot previous", "wrdata noise.txt onoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


# RUNS

class Run:
    """One ngspice deck in a folder of its own."""

    def __init__(self, folder, name, text):
        self.name = name
        self.folder = Path(folder) / name
        self.folder.mkdir(parents=True, exist_ok=True)
        for stale in ("op.done", "wave.txt", "noise.txt", "gain.txt"):
            (self.folder / stale).unlink(missing_ok=True)
        (self.folder / "deck.sp").write_text(text)
        self.log = open(self.folder / "deck.log", "w")
        self.began = time.time()
        self.process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=self.folder, stdout=self.log,
                                        stderr=subprocess.STDOUT)

    def finished(self):
        if self.process.poll() is not None:
            return True
        if not (self.folder / "op.done").is_file() and cpu_seconds(self.process.pid) > OP_LIMIT:
            self.stop()
            raise FitError(f"{self.name}: no operating point within {OP_LIMIT} s of CPU; see {self.folder / 'deck.log'}")
        return False

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def check(self):
        self.log.close()
        text = (self.folder / "deck.log").read_text(errors="replace")
        bad = re.search(r"(?im)^.*(error|timestep too small|aborted|deck failed).*$", text)
        if self.process.returncode or bad:
            reason = bad[0].strip() if bad else f"exit code {self.process.returncode}"
            raise FitError(f"{self.name}: {reason}; see {self.folder / 'deck.log'}")
        return self.folder


def take_slot(block):
    return SLOTS is None or SLOTS.acquire(blocking=block)


def give_slot():
    if SLOTS is not None:
        SLOTS.release()


def run_decks(folder, decks):
    """Run named deck texts, PARALLEL at a time and each in a shared slot. Returns each run's folder by name."""
    waiting = list(decks.items())
    running, done = [], {}
    try:
        while waiting or running:
            while waiting and len(running) < PARALLEL and take_slot(not running):
                name, text = waiting.pop(0)
                try:
                    running.append(Run(folder, name, text))
                except BaseException:
                    give_slot()
                    raise
            for run in [run for run in running if run.finished()]:
                running.remove(run)
                give_slot()
                done[run.name] = run.check()
            time.sleep(0.2)
    finally:
        for run in running:
            run.stop()
            give_slot()
    return done


def read_spectrum(path, column):
    """Frequency and one column of a wrdata file of an AC or noise plot."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no spectrum file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][0].lower() != "frequency" or column not in lines[0]:
        raise FitError(f"{path}: expected columns frequency and {column}")
    index = lines[0].index(column)
    try:
        table = np.array([[float(row[0]), float(row[index])] for row in lines[1:]])
    except (ValueError, IndexError):
        raise FitError(f"{path}: a row is not a pair of numbers") from None
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: {column} holds a value that is not finite")
    return table[:, 0], table[:, 1]


# EDGES AND SLOPES

def crossing_table(t, v, level=0.0):
    """Every crossing of level as (times, slopes), the slope from the sample interval around it."""
    t, v = np.asarray(t, float), np.asarray(v, float) - level
    if t.shape != v.shape or t.size < 2:
        raise FitError("time and value must be equal arrays of two or more samples")
    index = np.nonzero(((v[:-1] < 0) & (v[1:] >= 0)) | ((v[:-1] >= 0) & (v[1:] < 0)))[0]
    share = v[index] / (v[index] - v[index + 1])
    times = t[index] + share * (t[index + 1] - t[index])
    slopes = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    return times, slopes


def trace_edge(t, chain, when):
    """Walk an edge back through a chain of stages.

    chain lists (name, values, level) from the output back to the input. The output's crossing
    nearest `when` starts the walk, and each earlier signal contributes its latest crossing before
    the later one. A stage whose delay reaches 0.9 of its input's crossing interval is ambiguous.
    Returns a list of (name, time, slope), output first.
    """
    found = []
    later = None
    for name, values, level in chain:
        times, slopes = crossing_table(t, values, level)
        if times.size < 2:
            raise FitError(f"{name} has fewer than two crossings")
        if later is None:
            index = int(np.argmin(np.abs(times - when)))
        else:
            earlier = np.nonzero(times < later)[0]
            if earlier.size == 0:
                raise FitError(f"{name} has no crossing before {later:.4e} s")
            index = int(earlier[-1])
            spacing = float(np.median(np.diff(times)))
            if later - times[index] >= 0.9 * spacing:
                raise FitError(f"{name}: a stage delay of {(later - times[index]) * 1e12:.1f} ps against a "
                               f"crossing interval of {spacing * 1e12:.1f} ps can't be traced")
        found.append((name, float(times[index]), float(slopes[index])))
        later = times[index]
    return found


def sample_at(t, values, when):
    return float(np.interp(when, t, values))


# NOISE

def integrated_rms(freq, density, low=None, high=None):
    """RMS of a one-sided amplitude density (per root hertz) over [low, high], trapezoidal in frequency."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.size != density.size or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise FitError("the spectrum needs two or more points at rising frequencies")
    low = freq[0] if low is None else low
    high = freq[-1] if high is None else high
    if not freq[0] <= low < high <= freq[-1]:
        raise FitError(f"the band {low:g} to {high:g} Hz lies outside the spectrum")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    power = np.interp(grid, freq, density ** 2)
    return float(np.sqrt(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)))


def edge_jitter(rms_volts, slope):
    """Timing noise of an edge from the voltage noise at its crossing and its slope (V/s)."""
    if not np.isfinite(rms_volts) or rms_volts < 0:
        raise FitError(f"voltage noise {rms_volts!r} is not a non-negative number")
    if not np.isfinite(slope) or slope == 0:
        raise FitError("an edge with no slope gives no jitter")
    return rms_volts / abs(slope)


def quadrature(terms):
    values = np.asarray(list(terms), float)
    if values.size == 0 or np.any(~np.isfinite(values)) or np.any(values < 0):
        raise FitError("jitter terms must be one or more non-negative numbers")
    return float(np.sqrt(np.sum(values ** 2)))


def noise_deck_rms(folder):
    freq, density = read_spectrum(Path(folder) / "noise.txt", "onoise_spectrum")
    return integrated_rms(freq, density, *NOISE_BAND)


# DIVIDER

# The retiming flop takes every divided edge from a rising q0 edge, so stages 1 to 3 are off the path.
DIVIDER_CHAIN = ["v(div)", "v(xdiv.q0)", "v(xdiv.clk)"]
PRESCALER_NODES = ["v(xdiv.xprescaler.a_p)", "v(xdiv.xprescaler.a_n)", "v(xdiv.xprescaler.clk_p)",
                   "v(xdiv.xprescaler.clk_n)"]
# Blocks along the divided edge, output first, as divider_trace walks them.
DIVIDER_STAGES = ["retime", "stage0", "converter", "prescaler"]
DIVIDER_SAVED = ["v(p)", "v(n)", "v(div_rst_n)", "v(ref_in)", "v(xdiv.half_p)", "v(xdiv.half_n)", *DIVIDER_CHAIN,
                 *PRESCALER_NODES]


def divider_controls(released=True):
    levels = {"bias_en": 1, "dco_en": 1} | {f"preset{bit}": 0 for bit in range(4)}
    if released:
        levels["div_rst_n"] = 1
    return static_levels(levels)


def release_plan():
    """Rise times of div_rst_n, two reference periods apart, and the reference period.

    The period is longer than 10 ns by an eighth of the 1.6 GHz period, so each release meets the
    divider clock a quarter of that period later than the one before.
    """
    period = REF_PERIOD + 2 / F_DCO / RELEASES / 2
    first = 4e-9
    return [first + 2 * k * period for k in range(RELEASES)], period


def divider_release_deck():
    vdd = supply_volts()
    releases, period = release_plan()
    ramp = 50e-12
    points = [(0, 0)]
    for k, release in enumerate(releases):
        points += [(release, 0), (release + ramp, vdd)]
        if k < len(releases) - 1:
            low = release + RELEASE_LOW_AFTER * period
            points += [(low, vdd), (low + ramp, 0)]
    stop = releases[-1] + 2 * period + 5e-9
    delay = (releases[0] - RELEASE_AFTER_REF) % period
    return f"""divider delay and release
{includes('div32.spice')}

{supplies()}

{divider_controls(released=False)}
* RESET FROM THE LOGIC
* div_rst_n rises just after a reference edge, and the release flop takes it on the next one, as
* in the IP's top level.
vrst div_rst_n 0 {pwl(points)}
xbuf_div_rst_n div_rst_n 0 0 dvdd dvdd div_rst_n_b sky130_fd_sc_hd__buf_2
xrelease clk_ref div_rst_n_b div_rst_n_b 0 0 dvdd dvdd div_release sky130_fd_sc_hd__dfrtp_1
cwire_release div_release 0 5f

{bias_block()}

{tank_source()}

{divider_instance('div_release')}

{reference_path(delay, period)}

{detector_load()}

{transient_control(stop, DIVIDER_SAVED, step=RELEASE_STEP)}"""


def divider_trace(wave, when):
    """The divided edge nearest `when` traced back to the tank crossing that started it."""
    vdd = supply_volts()
    chain = [(name, wave[name], vdd / 2) for name in DIVIDER_CHAIN]
    chain.append(("half", wave["v(xdiv.half_p)"] - wave["v(xdiv.half_n)"], 0.0))
    chain.append(("tank", wave["v(p)"] - wave["v(n)"], 0.0))
    return trace_edge(wave["time"], chain, when)


def divider_delay(wave, when):
    """Delay from the tank's rising crossing at or before the edge's own crossing to the divided edge."""
    traced = divider_trace(wave, when)
    rising = measure.crossings(wave["time"], wave["v(p)"] - wave["v(n)"])
    start = traced[-1][1]
    rising = rising[rising <= start + 1e-15]
    if rising.size == 0:
        raise FitError("no rising tank crossing ahead of the divided edge")
    return traced[0][1] - rising[-1], traced


def release_delays(wave, releases, period):
    """First divided edge after each release, from the reference edge that the release flop took it on.

    Returns the delays, the divided edges and those reference edges (ref_in crossings).
    """
    vdd = supply_volts()
    raised = measure.crossings(wave["time"], wave["v(div_rst_n)"], vdd / 2)
    reference = measure.crossings(wave["time"], wave["v(ref_in)"], vdd / 2)
    divided = measure.crossings(wave["time"], wave["v(div)"], vdd / 2)
    if raised.size != len(releases):
        raise FitError(f"{raised.size} releases of div_rst_n where the deck has {len(releases)}")
    delays, taken = [], []
    for rise in raised:
        edges = reference[reference > rise]
        if edges.size == 0:
            raise FitError(f"no reference edge after div_rst_n rose at {rise:.4e} s")
        if divided[(divided > rise) & (divided < edges[0])].size:
            raise FitError(f"a divided edge came before the reference edge at {edges[0]:.4e} s that releases it")
        after = divided[(divided > edges[0]) & (divided < edges[0] + period / 2)]
        if after.size == 0:
            raise FitError(f"no divided edge within {period / 2 * 1e9:.1f} ns of the reference edge at {edges[0]:.4e} s")
        delays.append(after[0] - edges[0])
        taken.append(edges[0])
    return np.array(delays), divided, np.array(taken)


def shortest_release(delays):
    """Release delay of a release that just makes a 1.6 GHz edge, from releases at equal phase steps.

    The delay grows by the phase step from one release to the next until it wraps, so the shortest
    delay lies within one step below the shortest sample, and half a step below is taken.
    """
    delays = np.sort(np.asarray(delays, float))
    step = 2 / F_DCO / RELEASES
    if delays.size != RELEASES or np.any(np.abs(np.diff(delays) - step) > 0.2 * step):
        raise FitError(f"release delays {np.round(delays * 1e12, 1).tolist()} ps are not spaced by the "
                       f"{step * 1e12:.1f} ps phase step")
    return float(delays[0] - step / 2)


def divider_noise_decks(wave, traced):
    """Noise decks for the output stage of every block in the divided edge's path.

    Every TSPC stage has its d node held, and the retiming flop its m node, the searched one at its
    trip point and the others high. The prescaler's latch 2 is held as at the edge. rst_n_div is held
    high, because div_sync would keep the stages in reset at DC and take the next clock gate off each
    stage's output. A free stage, or the free prescaler, is a loop with an odd number of inversions at
    DC and left Newton stepping gmin at each point.
    """
    vdd = supply_volts()
    cells = netlist_text()
    t = wave["time"]
    when = dict((name, time_) for name, time_, _ in traced)["half"]
    probes = "\n".join([probe_subckt(cells, "div2_cml", ["a_p", "a_n", "clk_p", "clk_n"]),
                        probe_subckt(cells, "cml2cmos", ["copy"]), probe_subckt(cells, "tspc_div2", ["d"]),
                        probe_subckt(cells, "tspc_dff", ["m"])])
    stages = ["xstage0", "xstage1", "xstage2", "xstage3", "xtoggle"]
    held = {f"force_{stage}": vdd for stage in [*stages, "xretime"]} | {"xdiv_rst_n_div": vdd}
    tspc = {stage: ("tspc_div2_probe", [f"force_{stage}"]) for stage in stages}
    tspc["xretime"] = ("tspc_dff_probe", ["force_xretime"])

    def deck(name, swaps, forces, output, search=None):
        sources = []
        for index, (net, value) in enumerate(forces.items()):
            small = " ac 1" if index == 0 else ""
            sources.append(f"vforce_{net} {net} 0 dc {value:.5f}{small}")
        return f"""{name} noise
{includes()}
{probes}

{supplies()}

{divider_controls()}

{bias_block()}

{tank_source(small_signal=True)}

{divider_instance('div_rst_n_b', tspc | swaps)}

{reference_path(1e-9, REF_PERIOD)}

{detector_load()}

* BIAS POINT OF THE EDGE
{chr(10).join(sources)}

{noise_control(output, f"vforce_{next(iter(forces))}", vdd / 2, search)}"""

    # Latch 2 of the prescaler, its inputs balanced at their common level and its clocks as at the edge
    common = (sample_at(t, wave["v(xdiv.xprescaler.a_p)"], when)
              + sample_at(t, wave["v(xdiv.xprescaler.a_n)"], when)) / 2
    prescaler = {"force_a_p": common, "force_a_n": common,
                 "force_clk_p": sample_at(t, wave["v(xdiv.xprescaler.clk_p)"], when),
                 "force_clk_n": sample_at(t, wave["v(xdiv.xprescaler.clk_n)"], when)}
    tspc["xprescaler"] = ("div2_cml_probe", list(prescaler))
    decks = {"prescaler": deck("prescaler", {}, prescaler | held, ("xdiv_half_p", "xdiv_half_n"))}

    # Output inverter of the converter
    decks["converter"] = deck("converter", {"xconvert": ("cml2cmos_probe", ["force_copy"])},
                              {"force_copy": vdd / 2} | prescaler | held, "xdiv_clk", (0, vdd))

    # Output inverters of the first stage and the retiming flop
    for name, (instance, output) in {"stage0": ("xstage0", "xdiv_q0"), "retime": ("xretime", "div")}.items():
        subject = f"force_{instance}"
        forces = {subject: vdd / 2} | prescaler | {net: value for net, value in held.items() if net != subject}
        decks[name] = deck(name, {}, forces, output, (0, vdd))
    return decks


def divider(folder, noise=True):
    """Delay, release delay and edge noise (unless noise is False) of div32 at the corner.

    The release delay counts from the reference edge (ref_in) at which the release flop takes div_rst_n.

    The divider's highest input frequency is a row of the div32 bench, so the fit does not measure it.
    """
    folder = Path(folder)
    releases, period = release_plan()
    runs = run_decks(folder, {"divider_release": divider_release_deck()})

    # RELEASE AND DELAY
    wave = measure.read_wrdata(runs["divider_release"] / "wave.txt", DIVIDER_SAVED)
    delays, divided, taken = release_delays(wave, releases, period)
    last = taken[-1] + delays[-1]
    steady = divided[divided > last + REF_PERIOD / 2]
    if steady.size != 1:
        raise FitError(f"{steady.size} divided edges a cycle after the last release, where one is expected")
    counts = measure.cycle_counts(measure.crossings(wave["time"], wave["v(p)"] - wave["v(n)"]),
                                  divided[divided > last - REF_PERIOD / 2])
    if np.any(counts != DIVIDE):
        raise FitError(f"the divider counts {counts.tolist()} tank cycles a divided cycle at {F_DCO:g} Hz")
    delay, traced = divider_delay(wave, steady[0])
    first_delays = [divider_delay(wave, edge + value)[0] for edge, value in zip(taken, delays)]

    # EDGE NOISE
    terms = {}
    if noise:
        runs = run_decks(folder, divider_noise_decks(wave, traced))
        stages = dict(zip(DIVIDER_STAGES, traced[:-1]))
        terms = {name: edge_jitter(noise_deck_rms(runs[name]), slope) for name, (_, _, slope) in stages.items()}
    stage_delays = {name: traced[index][1] - traced[index + 1][1] for index, name in enumerate(DIVIDER_STAGES)}

    return {
        "delay_s": delay,
        "release_delay_s": shortest_release(delays),
        "edge_noise_rms_s": quadrature(terms.values()) if noise else None,
        "release_samples_s": delays.tolist(),
        "delay_spread_s": float(np.ptp(first_delays + [delay])),
        "stage_delays_s": stage_delays,
        "edge_noise_terms_s": terms,
        "noise_note": "estimate from simulated sensitivities and device noise",
    }


# DETECTOR

DETECTOR_PATHS = {
    "reference": ["v(xdet.ck)", "v(xdet.refb)", "v(ref_in)"],
    "divider": ["v(xdet.sample)", "v(xdet.divb)", "v(xdet.div_d)", "v(xdet.div_a)", "v(div)"],
}
DETECTOR_SAVED = ["v(ref_in)", "v(div)", "v(late)", "v(xdet.refb)", "v(xdet.ck)", "v(xdet.div_a)",
                  "v(xdet.div_d)", "v(xdet.divb)", "v(xdet.sample)", "v(xdet.sample_n)", "v(xdet.fa)", "v(xdet.fb)"]
# Buffer stages of the detector: the node forced to its trip point and the node it drives.
DETECTOR_BUFFERS = {"ref_buffer": ("ref_in", "refb"), "clock_driver": ("refb", "ck"),
                    "div_delay1": ("div", "div_a"), "div_delay2": ("div_a", "div_d"),
                    "div_buffer": ("div_d", "divb"), "sample_driver": ("divb", "sample")}


def div32_wire(node):
    """Total estimated wire capacitance that div32 places on one of its nodes."""
    _, body = parse_subckts(div32_text())["div32"]
    total = 0.0
    for line in body:
        words = line.split()
        if words[0].startswith("c") and node in words[1:3]:
            total += float(re.sub(r"f$", "e-15", words[3]))
    if total == 0:
        raise FitError(f"div32 has no wire capacitance on {node}")
    return total


def output_stage():
    """The divider's TSPC chain and retiming flop with their loads, clocked by a 1.6 GHz edge like clk.

    Stage 0 makes the real 800 MHz q0 edge that clocks the flop, and stages 1 to 3 its real ripple d.
    """
    vdd = supply_volts()
    sixteenth = REF_PERIOD / 16
    chain = [("clk", "q0"), ("q0", "q1"), ("q1", "q2"), ("q2", "ripple")]
    stages = [f"xstage{index} {clock} rst_n_div 0 {output} dvdd 0 tspc_div2"
              for index, (clock, output) in enumerate(chain)]
    wires = [f"cwire_{node} {node} 0 {div32_wire(node):.3e}"
             for node in ("clk", "q0", "q1", "q2", "ripple", "div", "div_tog_clk")]
    return "\n".join([
        "* DIVIDER OUTPUT STAGE",
        f"vclk clk_src 0 pulse(0 {{vdd}} 1n 60p 60p {sixteenth / 2 - 60e-12:.6e} {sixteenth:.6e})",
        "xclk_drive clk_src 0 0 bench bench clk sky130_fd_sc_hd__inv_2",
        f"vrst div_rst_n 0 {pwl([(0, 0), (0.5e-9, 0), (0.55e-9, vdd)])}",
        "xbuf_div_rst_n div_rst_n 0 0 dvdd dvdd rst_n_div sky130_fd_sc_hd__buf_2",
        *stages,
        "xretime q0 rst_n_div ripple div dvdd 0 tspc_dff",
        "* The toggle stage hangs behind its buffer, which is all that the ripple output sees of it.",
        "xtog_buf ripple 0 0 dvdd dvdd div_tog_clk sky130_fd_sc_hd__buf_2",
        *wires])


def detector_deck(delay, period, stop, start=0.0):
    return f"""detector threshold walk
{includes()}

{supplies()}

{output_stage()}

{reference_path(delay, period)}

{detector_load()}

{transient_control(stop, DETECTOR_SAVED, start)}"""


def edges(wave, node):
    return measure.crossings(wave["time"], wave[node], supply_volts() / 2)


def walk_deck(first_divided, first_skew, step, cycles, buffer_delay):
    """A deck whose skew is first_skew at the divided edge first_divided and moves by step a cycle."""
    period = REF_PERIOD - step
    delay = (first_divided - first_skew - buffer_delay) % period
    stop = first_divided + (cycles - 1) * REF_PERIOD + SAMPLE_AFTER_REF + 1e-9
    return detector_deck(delay, period, stop, WALK_WARMUP - 2e-9)


def walk_result(wave, first, cycles):
    """Skews and decisions of one walk, one per reference edge from the one nearest `first`."""
    reference = edges(wave, "v(ref_in)")
    reference = reference[reference >= first - REF_PERIOD / 2][:cycles]
    if reference.size < cycles:
        raise FitError(f"the walk has {reference.size} reference edges where {cycles} are planned")
    skews = measure.phase_errors(reference, edges(wave, "v(div)"))
    decisions = (np.interp(reference + SAMPLE_AFTER_REF, wave["time"], wave["v(late)"])
                 > supply_volts() / 2).astype(int)
    return skews, decisions, reference


def record(skews, decisions):
    return "; ".join(f"{skew * 1e12:.2f} ps {decision}" for skew, decision in zip(skews, decisions))


def walk_threshold(wave, first, cycles):
    skews, decisions, reference = walk_result(wave, first, cycles)
    try:
        return measure.walk_threshold(skews, decisions), skews, reference
    except measure.MeasureError as error:
        raise FitError(f"threshold walk: {error}: {record(skews, decisions)}") from None


def bracket(skews, decisions):
    """The two neighbouring skews of a rising walk between which the decision turns to late."""
    skews, decisions = np.asarray(skews, float), np.asarray(decisions)
    if skews.size < 2 or skews.size != decisions.size or np.any(np.diff(skews) <= 0):
        raise FitError("a bracket needs two or more rising skews, each with a decision")
    if np.any(np.diff(decisions) < 0) or decisions[0] != 0 or decisions[-1] != 1:
        raise FitError(f"the decision does not turn to late once over the walk: {record(skews, decisions)}")
    index = int(np.argmax(decisions))
    return float(skews[index - 1]), float(skews[index])


def detector_walks(folder, divided, buffer_delay):
    """Coarse bracket, then a fine walk each way. Returns both fine thresholds and the up walk's data."""
    first = divided[divided >= WALK_WARMUP][0]
    skews, decisions = np.empty(0), np.empty(0, int)
    lowest = highest = COARSE_START
    start = COARSE_START
    for part in range(COARSE_DECKS):
        name = f"coarse{part}"
        deck = walk_deck(first, start, COARSE_STEP, COARSE_CYCLES, buffer_delay)
        wave = measure.read_wrdata(run_decks(folder, {name: deck})[name] / "wave.txt", DETECTOR_SAVED)
        found_skews, found_decisions, _ = walk_result(wave, first, COARSE_CYCLES)
        skews = np.concatenate([skews, found_skews])
        decisions = np.concatenate([decisions, found_decisions])
        order = np.argsort(skews)
        skews, decisions = skews[order], decisions[order]
        lowest, highest = min(lowest, start), max(highest, start + (COARSE_CYCLES - 1) * COARSE_STEP)
        if decisions.all():
            start = lowest - COARSE_CYCLES * COARSE_STEP
        elif decisions.any():
            break
        else:
            start = highest + COARSE_STEP
    low, high = bracket(skews, decisions)

    cycles = int(np.ceil((high - low + 2 * FINE_MARGIN) / FINE_STEP)) + 1
    span = (cycles - 1) * FINE_STEP
    centre = (low + high) / 2
    decks = {"fine_up": walk_deck(first, centre - span / 2, FINE_STEP, cycles, buffer_delay),
             "fine_down": walk_deck(first, centre + span / 2 + FINE_STEP / 2, -FINE_STEP, cycles, buffer_delay)}
    runs = run_decks(folder, decks)
    fine = {}
    for name in decks:
        wave = measure.read_wrdata(runs[name] / "wave.txt", DETECTOR_SAVED)
        fine[name] = (*walk_threshold(wave, first, cycles), wave)
    return fine, (low, high)


def detector_noise_decks(wave, cycle_edge):
    """Noise decks for the detector's buffer stages and its latch, biased as at the decision instant.

    The decision instant is the crossing of sample and sample_n in the cycle at cycle_edge. The
    latch's inputs are held equal at that crossing, its clock at its level then, and fa and fb at
    their mean then. Holding fa and fb opens the regenerative loop, whose DC operating point
    otherwise has both sides collapsed and almost no gain from the inputs.
    """
    vdd = supply_volts()
    t = wave["time"]
    internal = ["refb", "ck", "div_a", "div_d", "divb", "sample", "sample_n", "fa", "fb", "xa", "xb"]
    probe = probe_subckt(netlist_text(), "bbpd", internal)
    times, slopes = crossing_table(t, wave["v(xdet.sample)"] - wave["v(xdet.sample_n)"])
    index = int(np.argmin(np.abs(times - cycle_edge)))
    instant = times[index]
    inputs = {node: sample_at(t, wave[f"v({node})"], instant) for node in ("ref_in", "div")}
    nets = {node: f"p_{node}" for node in internal} | {node: node for node in inputs}
    differential = {"sample": " ac 0.5", "sample_n": " ac 0.5 180"}

    def deck(name, forces, output, search=None, gain=False):
        lines = [f"vhold_{node} {node} 0 dc {value:.5f}" for node, value in inputs.items() if node not in forces]
        for position, (node, value) in enumerate(forces.items()):
            small = differential.get(node, "") if gain else " ac 1" if position == 0 else ""
            lines.append(f"vforce_{node} {nets[node]} 0 dc {value:.5f}{small}")
        return f"""{name} noise
{includes()}
{probe}

{supplies()}

* DETECTOR
xdet ref_in div late_i clk_ref dvdd 0 {' '.join(nets[node] for node in internal)} bbpd_probe
xbuf_late late_i 0 0 dvdd dvdd late sky130_fd_sc_hd__buf_2
xclk_load clk_ref 0 0 dvdd dvdd clk_buf sky130_fd_sc_hd__buf_2

* BIAS POINT OF THE DECISION
{chr(10).join(lines)}

{noise_control(output, f"vforce_{next(iter(forces))}", vdd / 2, search, gain)}"""

    decks = {name: deck(name, {source: vdd / 2}, nets[output], (0, vdd))
             for name, (source, output) in DETECTOR_BUFFERS.items()}
    level = (sample_at(t, wave["v(xdet.sample)"], instant) + sample_at(t, wave["v(xdet.sample_n)"], instant)) / 2
    held = (sample_at(t, wave["v(xdet.fa)"], instant) + sample_at(t, wave["v(xdet.fb)"], instant)) / 2
    decks["latch"] = deck("latch", {"sample": level, "sample_n": level, "ck": sample_at(t, wave["v(xdet.ck)"], instant),
                                    "fa": held, "fb": held},
                          (nets["xa"], nets["xb"]), gain=True)
    return decks, instant, float(slopes[index])


def latch_input_noise(folder, aperture):
    """Input-referred rms voltage of the latch over the noise bandwidth of its sampling aperture."""
    freq, density = read_spectrum(Path(folder) / "noise.txt", "onoise_spectrum")
    gain_freq, gain = read_spectrum(Path(folder) / "gain.txt", "gain")
    if gain_freq.shape != freq.shape or np.any(np.abs(gain_freq / freq - 1) > 1e-6):
        raise FitError("the latch's gain and noise lie on different frequencies")
    if np.any(gain <= 0):
        raise FitError("the latch has no gain from its input at some frequency")
    return integrated_rms(freq, density / gain, NOISE_BAND[0], 1 / (2 * aperture))


def detector(folder):
    """Threshold and input-referred noise of bbpd, div from the divider's own output stage."""
    folder = Path(folder)
    vdd = supply_volts()

    # EDGE TIMES
    stop = WALK_WARMUP + 4e-9
    runs = run_decks(folder, {"detector_pre": detector_deck(1e-9, REF_PERIOD, stop)})
    wave = measure.read_wrdata(runs["detector_pre"] / "wave.txt", DETECTOR_SAVED)
    divided = edges(wave, "v(div)")
    reference = edges(wave, "v(ref_in)")
    if divided.size != 2 or abs(divided[1] - divided[0] - REF_PERIOD) > 1e-12 or divided[1] < WALK_WARMUP:
        raise FitError(f"the divider output stage gives no steady 10 ns edge after {WALK_WARMUP:g} s: {divided}")
    buffer_delay = reference[0] - 1e-9

    # WALKS
    fine, coarse = detector_walks(folder, divided, buffer_delay)
    up, down = fine["fine_up"][0], fine["fine_down"][0]
    threshold = (up + down) / 2

    # NOISE AT THE CYCLE NEAREST THE FLIP
    _, skews, reference_edges, wave = fine["fine_up"]
    cycle = reference_edges[int(np.argmin(np.abs(skews - threshold)))]
    decks, instant, sample_slope = detector_noise_decks(wave, cycle)
    runs = run_decks(folder, decks)
    terms = {}
    for path, chain in DETECTOR_PATHS.items():
        traced = trace_edge(wave["time"], [(name, wave[name], vdd / 2) for name in chain],
                            instant if path == "divider" else cycle)
        slopes = {name: slope for name, _, slope in traced}
        for stage, (_, output) in DETECTOR_BUFFERS.items():
            if f"v(xdet.{output})" in slopes:
                terms[stage] = edge_jitter(noise_deck_rms(runs[stage]), slopes[f"v(xdet.{output})"])
    if set(terms) != set(DETECTOR_BUFFERS):
        raise FitError(f"no edge traced for {', '.join(set(DETECTOR_BUFFERS) - set(terms))}")
    # The latch's aperture is taken as the 10 to 90 % rise time of its clock at mid-rail slope.
    clock = trace_edge(wave["time"], [("ck", wave["v(xdet.ck)"], vdd / 2)], cycle)[0]
    aperture = 0.8 * vdd / abs(clock[2])
    terms["latch"] = edge_jitter(latch_input_noise(runs["latch"], aperture), sample_slope)

    return {
        "threshold_s": threshold,
        "noise_rms_s": quadrature(terms.values()),
        "threshold_up_s": up,
        "threshold_down_s": down,
        "coarse_bracket_s": list(coarse),
        "noise_terms_s": terms,
        "aperture_s": aperture,
        "noise_note": "estimate from simulated sensitivities and device noise",
    }


# OUTPUT BUFFER

OUTBUF_CHAIN = ["v(clk_out)", "v(xout.drv2)", "v(xout.drv1)", "v(xout.mid_p)"]
OUTBUF_SAVED = ["v(p)", "v(n)", "v(xout.amp_p)", "v(xout.amp_n)", *OUTBUF_CHAIN]
# Inverting stages of outbuf: the node forced to its trip point and the node it drives.
OUTBUF_STAGES = {"converter": ("conv_p", "mid_p"), "chain1": ("mid_p", "drv1"), "chain2": ("drv1", "drv2"),
                 "chain3": ("drv2", "out")}


def outbuf_body(instance):
    return f"""{supplies()}

{static_levels({"bias_en": 1, "dco_en": 1})}

{bias_block(outbuf_present=True)}
xdiv_diode ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ div2_cml reference

* OUTPUT BUFFER AND ITS LOAD
{instance}
cload clk_out 0 100f
xload clk_out 0 0 bench bench load_out sky130_fd_sc_hd__inv_4"""


def outbuf_deck():
    stop = 10e-9
    return f"""outbuf edge slopes
{includes()}

{tank_source()}

{outbuf_body('xout p n dco_en_b ib_buf clk_out avdd 0 outbuf')}

{transient_control(stop, OUTBUF_SAVED, 5e-9)}"""


def outbuf_noise_decks():
    """Noise decks for every stage of outbuf: the pre-amplifier balanced, each inverter at its trip point."""
    vdd = supply_volts()
    internal = ["amp_p", "amp_n", "conv_p", "mid_p", "drv1", "drv2"]
    probe = probe_subckt(netlist_text(), "outbuf", internal)
    nets = {node: f"p_{node}" for node in internal} | {"out": "clk_out"}
    instance = f"xout p n dco_en_b ib_buf clk_out avdd 0 {' '.join(nets[node] for node in internal)} outbuf_probe"

    def deck(name, force, control):
        return f"""{name} noise
{includes()}
{probe}

{tank_source(small_signal=True)}

{outbuf_body(instance)}

* BIAS POINT OF THE EDGE
{force}

{control}"""

    # The pre-amplifier is balanced at DC, because the tank-like drive is.
    decks = {"preamp": deck("preamp", "", noise_control((nets["amp_p"], nets["amp_n"]), "vtank_p"))}
    for name, (source, output) in OUTBUF_STAGES.items():
        decks[name] = deck(name, f"vforce_{source} {nets[source]} 0 dc {vdd / 2:.4f} ac 1",
                           noise_control(nets[output], f"vforce_{source}", vdd / 2, (0, vdd)))
    return decks


def outbuf(folder):
    """Added jitter of outbuf on the rising clk_out edge, from its stages' noise over their slopes."""
    folder = Path(folder)
    vdd = supply_volts()
    runs = run_decks(folder, {"outbuf": outbuf_deck(), **outbuf_noise_decks()})
    wave = measure.read_wrdata(runs["outbuf"] / "wave.txt", OUTBUF_SAVED)
    rising = measure.crossings(wave["time"], wave["v(clk_out)"], vdd / 2)
    if rising.size < 3:
        raise FitError(f"clk_out has {rising.size} rising edges in the window")
    chain = [(name, wave[name], vdd / 2) for name in OUTBUF_CHAIN]
    chain.append(("amp", wave["v(xout.amp_p)"] - wave["v(xout.amp_n)"], 0.0))
    traced = trace_edge(wave["time"], chain, rising[-1])
    slopes = {name: slope for name, _, slope in traced}
    stage_slopes = {"preamp": slopes["amp"], "converter": slopes["v(xout.mid_p)"],
                    "chain1": slopes["v(xout.drv1)"], "chain2": slopes["v(xout.drv2)"],
                    "chain3": slopes["v(clk_out)"]}
    terms = {name: edge_jitter(noise_deck_rms(runs[name]), slope) for name, slope in stage_slopes.items()}
    return {
        "noise_rms_s": quadrature(terms.values()),
        "noise_terms_s": terms,
        "delay_s": traced[0][1] - traced[-1][1],
        "noise_note": "estimate from simulated sensitivities and device noise",
    }


# SHARED FITS
# Cells that each fit's decks instantiate, and the project files that they include or read besides
# the header and the netlist. A stored fit is keyed on the subcircuits reachable from these cells
# alone, so a patch to the DCO's cells leaves the path fits of the spec run standing.
FIT_CELLS = {
    "detector": ["bbpd", "tspc_div2", "tspc_dff", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2"],
    "divider": ["div32", "bias", "bbpd", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfrtp_1"],
    "outbuf": ["outbuf", "bias", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_4"],
}
FIT_FILES = {"detector": ["div32.spice"], "divider": ["div32.spice"], "outbuf": []}  # the detector reads div32's wire loads
FIT_SOURCES = ["fit_path.py", "measure.py", "devices.py", "decks.py", "runs.py"]
KIT_DEVICES = "sky130_fd_pr__"
STORE = ROOT / "build" / "path_fits"


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FitError(f"can't read {path}: {error.strerror}") from None


def spice_lines(text, where):
    """Logical lines of SPICE text, with comments and the control block left out."""
    try:
        lines = logical_lines(text)
    except DeviceError as error:
        raise FitError(f"{where}: {error}") from None
    kept, control = [], False
    for line in lines:
        word = line.split()[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control:
            kept.append(line)
    return kept


def split_netlist(lines, where):
    """Subcircuits (name -> (ports, body)) and the lines outside them."""
    try:
        subckts = parse_subckts("\n".join(lines))
    except DeviceError as error:
        raise FitError(f"{where}: {error}") from None
    outside, depth = [], 0
    for line in lines:
        word = line.split()[0]
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            outside.append(line)
    return subckts, outside


def instance_model(line):
    try:
        return instance(line)[2]
    except DeviceError as error:
        raise FitError(str(error)) from None


def reachable(subckts, cells):
    """The given cells and every subcircuit they instantiate, down to the kit's devices."""
    found, waiting = set(), list(cells)
    while waiting:
        name = waiting.pop()
        if name in found:
            continue
        if name not in subckts:
            raise FitError(f"no subcircuit {name}")
        found.add(name)
        waiting += [model for model in (instance_model(line) for line in subckts[name][1] if line.startswith("x"))
                    if not model.startswith(KIT_DEVICES)]
    return found


def fit_cells(name):
    """Subcircuits of the netlist and of the fit's project files, the netlist's lines outside them,
    and the fit's files by path."""
    netlist = setting("NETLIST")
    subckts, outside = split_netlist(spice_lines(read_text(netlist), netlist), netlist)
    files = {ROOT / "analog" / file: spice_lines(read_text(ROOT / "analog" / file), file) for file in FIT_FILES[name]}
    for path, lines in files.items():
        own, _ = split_netlist(lines, path.name)
        twice = set(own) & set(subckts)
        if twice:
            raise FitError(f"{path.name} defines {', '.join(sorted(twice))} again")
        subckts |= own
    return subckts, outside, files


def source_text(path):
    return "\n".join(line for line in read_text(path).splitlines() if not line.lstrip().startswith("#"))


def fit_key(name):
    """Hash of all that a path fit can depend on: the corner's header, the supply, the text of the
    subcircuits reachable from the fit's cells, its other files and the fit's code, comments left out."""
    if name not in FIT_CELLS:
        raise FitError(f"no path fit {name}")
    header = setting("HEADER")
    subckts, outside, files = fit_cells(name)
    parts = [f"fit {name}", *spice_lines(read_text(header), header), f"vdd {supply_volts():.6f}", *outside]
    for cell in sorted(reachable(subckts, FIT_CELLS[name])):
        ports, body = subckts[cell]
        parts += [f".subckt {cell} {' '.join(ports)}", *body, ".ends"]
    for path, lines in files.items():
        parts += [f"file {path.name}", *lines]
    for source in FIT_SOURCES:
        parts += [f"source {source}", source_text(ROOT / "kauri" / source)]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def check_decks(name, folder):
    """Fail when a deck of the fit instantiates a cell or includes a file that its key leaves out."""
    subckts, _, files = fit_cells(name)
    cells = reachable(subckts, FIT_CELLS[name])
    allowed = {Path(setting("HEADER")).resolve(), Path(setting("NETLIST")).resolve(), *(path.resolve() for path in files)}
    decks = sorted(Path(folder).glob("*/deck.sp"))
    if not decks:
        raise FitError(f"the {name} fit left no deck in {folder}")
    for deck in decks:
        text = read_text(deck)
        for match in re.finditer(r"(?im)^[ \t]*\.(?:include|inc|lib)[ \t]+(\S+)", text):
            if Path(match[1].strip("'\"")).resolve() not in allowed:
                raise FitError(f"{deck} includes {match[1]}, which the {name} fit's key leaves out")
        local, outside = split_netlist(spice_lines(text, deck), deck)
        lines = outside + [line for _, body in local.values() for line in body]
        for model in {instance_model(line) for line in lines if line.startswith("x")}:
            if not (model in cells or model in local or model.startswith(KIT_DEVICES)):
                raise FitError(f"{deck} instantiates {model}, which the {name} fit's key leaves out")


def shared_fit(name, folder, store=None):
    """A path fit, read from the store when one with the same key is there, else fitted and stored.

    Two runs at one key take turns on a lock, and the second reads what the first stored. A failed
    fit stores nothing, so the next run fits again.
    """
    key = fit_key(name)

    def fit():
        result = globals()[name](folder)
        check_decks(name, folder)
        return result

    return runs.stored(Path(store or STORE) / f"{name}_{key[:20]}.json", key, fit, f"path fit {name}", FitError)


# REFERENCE

def reference():
    """The assumed reference source. Nothing is simulated."""
    return {"f_hz": REFERENCE["f_hz"], "floor_dbc": REFERENCE["floor_dbc"],
            "l_10khz_dbc": REFERENCE["l_10khz_dbc"], "assumed": True}


# MAIN

def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m kauri.fit_path OUTFOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    result = {"corner": setting("CORNER")}
    seconds = {}
    for name, function in (("divider", divider), ("detector", detector), ("outbuf", outbuf)):
        began = time.time()
        result[name] = function(folder)
        seconds[name] = round(time.time() - began, 1)
    result["reference"] = reference()
    result["assumed"] = ["reference"]
    result["seconds"] = seconds
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (FitError, measure.MeasureError) as error:
        print(f"fit_path failed: {error}", file=sys.stderr)
        sys.exit(1)
