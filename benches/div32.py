#!/usr/bin/env python3
import itertools
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kauri import fit_path, measure  # noqa: E402
from kauri.fit_path import FitError  # noqa: E402
from kauri.runs import BenchError, run_minutes, set_priority, setting  # noqa: E402

F_IN = 3.2e9
REF_PERIOD = 10e-9
DIVIDE = 32
RELEASE = 20e-9  # reference edge whose release the bench times
STEADY_PERIODS = 8  # divided periods after the first two, for the period differences; div_tog repeats every two
STEADY_STEP = 12e-12
FMAX_START = 4.8e9  # the first grid point above the row's 4.7 GHz bound
# The search starts at 5.6 GHz, 1.5 times the DCO's highest frequency (3.76 GHz), so a faster divider reads 5.6.
FMAX_RESOLUTION, FMAX_LIMIT = 0.2e9, 5.6e9
GROWTH = 1.1  # clk-to-q growth that marks the edge of the setup and hold windows
BUDGET_SHARE = 0.8  # ripple of stages 2 to 4 plus setup, as a share of the q0 period
CLOCK_PERIOD = 1.25e-9  # q0 at 3.2 GHz in
WINDOW_EDGES = [1e-9, 1e-9 + CLOCK_PERIOD]  # clock source edges of the window deck
WINDOW_STOP = 3.2e-9
WINDOW_STEP = 5e-12
WINDOW_SAFEST, WINDOW_RISKIEST = 350e-12, -250e-12  # at the sources, ahead of or after clock edge 1
WINDOW_RESOLUTION = 5e-12  # bracket at the sources where bisection stops


# TANK-LIKE INPUT
# The smallest swing per side that the DCO guarantees, below fit_path's 0.5 V.
TANK_SWING = 0.35
SERIAL_MINUTES = 2.3  # CPU minutes of one run at ss


def tank_source(freq):
    return "\n".join([
        "* TANK-LIKE INPUT",
        f"vtank_p tank_p 0 sin({fit_path.TANK_COMMON} {TANK_SWING} {freq:.6e} 0 0 0)",
        f"vtank_n tank_n 0 sin({fit_path.TANK_COMMON} {TANK_SWING} {freq:.6e} 0 0 180)",
        f"rtank_p tank_p p {fit_path.TANK_RESISTANCE}", f"rtank_n tank_n n {fit_path.TANK_RESISTANCE}",
        f"cpad_p p 0 {fit_path.TANK_PAD:.3e}", f"cpad_n n 0 {fit_path.TANK_PAD:.3e}"])


# FLOP WINDOWS

# Each copy's d starts at a level, may change half a period after clock edge 0, and changes once
# more at a skew from clock edge 1. A setup copy's d moves ahead of edge 1, which must take the new
# level, and a hold copy's d moves after edge 1, which must still take the old one. Either way q
# must end the cycle opposite to d's starting level. Entries: (d at the start, early change in
# periods after edge 0 or None, sign of the skew against edge 1).
COPIES = {
    "setup_rise": (0, None, -1),
    "setup_fall": (1, None, -1),
    "hold_rise": (1, 0.5, 1),
    "hold_fall": (0, 0.5, 1),
}


def copy_source(name, skew, vdd):
    """PWL points of one copy's d source, with the edge at `skew` from clock edge 1 of the source."""
    start, early, sign = COPIES[name]
    times = [] if early is None else [WINDOW_EDGES[0] + early * CLOCK_PERIOD]
    times.append(WINDOW_EDGES[1] + sign * skew)
    level = start
    points = [(0.0, level)]
    for when in times:
        points += [(when - 30e-12, level), (when + 30e-12, 1 - level)]
        level = 1 - level
    return " ".join(f"{t:.6e} {value * vdd:.4f}" for t, value in points)


def flop_copy(name):
    """One tspc_dff with pins driven and loaded like the divider's: a kit inverter shapes each source and
    a TSPC stage's output inverter drives each pin, loaded as q0, the ripple output and div are."""
    return f"""* COPY {name.upper()}
vd_src_{name} d_src_{name} 0 pwl(0 0)
xd_shape_{name} d_src_{name} 0 0 bench bench d_mid_{name} sky130_fd_sc_hd__inv_2
xd_p_{name} d_{name} d_mid_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd_n_{name} d_{name} d_mid_{name} 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd_load_{name} d_{name} 0 0 vdd vdd tog_{name} sky130_fd_sc_hd__buf_2
cwire_d_{name} d_{name} 0 {fit_path.div32_wire('ripple'):.3e}
xclk_shape_{name} clk_src 0 0 bench bench clk_mid_{name} sky130_fd_sc_hd__inv_2
xclk_p_{name} clk_{name} clk_mid_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclk_n_{name} clk_{name} clk_mid_{name} 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclk_load_{name} clk_{name} rst_n 0 next_{name} vdd 0 tspc_div2
cwire_clk_{name} clk_{name} 0 {fit_path.div32_wire('q0'):.3e}
xdut_{name} clk_{name} rst_n d_{name} q_{name} vdd 0 tspc_dff
xq_p_{name} q_next_{name} q_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xq_n_{name} q_next_{name} q_{name} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_q_{name} q_{name} 0 {fit_path.div32_wire('div') + fit_path.DIV_ROUTE:.3e}"""


WINDOW_SAVED = [f"v({node}_{name})" for name in COPIES for node in ("clk", "d", "q")]


def window_deck(skews):
    """Every copy once a run, at skews[name][run] from its clock edge. Each run's wave has its own file."""
    vdd = float(setting("VDD"))
    period = CLOCK_PERIOD
    counts = {len(values) for values in skews.values()}
    if set(skews) != set(COPIES) or len(counts) != 1:
        raise BenchError("every flop copy needs a skew in every run")
    runs = []
    for index in range(counts.pop()):
        runs += [f"alter @vd_src_{name}[pwl] = [ {copy_source(name, skews[name][index], vdd)} ]" for name in COPIES]
        runs += [f"tran 1p {WINDOW_STOP:.6e} 0 {WINDOW_STEP:.3e}", f"wrdata window{index}.txt {' '.join(WINDOW_SAVED)}",
                 "destroy all"]
    copies = "\n\n".join(flop_copy(name) for name in COPIES)
    return f"""flop setup and hold windows
.include {setting('HEADER')}
.include {setting('NETLIST')}

* SUPPLIES
vsupply vdd 0 {{vdd}}
vbench bench 0 {{vdd}}

* RESET
* Every copy starts in reset, so that no free TSPC loop is left to the operating point.
vreset rst_src 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.35n 0)
xreset rst_src 0 0 bench bench rst_n sky130_fd_sc_hd__inv_2

* CLOCK
vclk clk_src 0 pulse({{vdd}} 0 {WINDOW_EDGES[0] - period / 2:.6e} 60p 60p {period / 2 - 60e-12:.6e} {period:.6e})

{copies}

.save {' '.join(WINDOW_SAVED)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
shell touch op.done
{chr(10).join(runs)}
.endc
.end
"""


def capture(t, clk, d, q, vdd, rising):
    """Skew of d's edge against clock edge 1 at the pins (clock minus d), and the clk-to-q delay.

    The delay is NaN unless q ends the cycle on the new side of mid-rail. q's last crossing that way
    before the next clock edge is taken, so a glitch that comes back counts as late.
    """
    half = vdd / 2
    edges = measure.crossings(t, clk, half)
    if edges.size < 2:
        raise BenchError(f"the copy's clock has {edges.size} rising edges where two or more are expected")
    edge = edges[1]
    following = edges[2] if edges.size > 2 else t[-1]
    changes = measure.crossings(t, d, half, "both")
    if changes.size == 0:
        raise BenchError("the copy's d never crosses mid-rail")
    skew = edge - changes[np.argmin(np.abs(changes - edge))]
    end = float(np.interp(following - 50e-12, t, q))
    crossings = measure.crossings(t, q, half, "rise" if rising else "fall")
    crossings = crossings[(crossings > edge) & (crossings < following)]
    if crossings.size == 0 or (end > half) != rising:
        return skew, float("nan")
    return skew, float(crossings[-1] - edge)


def window_edge(skews, delays, nominal=None, growth=GROWTH):
    """Skew at which clk-to-q reaches `growth` times nominal, by default its value at the safest skew.

    skews run from risky to safe (larger is safer), delays are NaN where the flop failed. The walk
    starts at the safest skew and stops at the first failed or slow point, and the edge is
    interpolated between it and the point before. A failed point gives the last good skew.
    """
    skews, delays = np.asarray(skews, float), np.asarray(delays, float)
    if skews.size < 2 or skews.size != delays.size or np.any(np.diff(skews) <= 0):
        raise BenchError("a window needs two or more rising skews, each with a delay")
    nominal = delays[-1] if nominal is None else nominal
    if not np.isfinite(nominal) or nominal <= 0:
        raise BenchError("the flop fails at its safest skew")
    limit = growth * nominal
    if not delays[-1] <= limit:
        raise BenchError("the safest skew of the sweep is already inside the window")
    for index in range(skews.size - 2, -1, -1):
        delay = delays[index]
        if np.isfinite(delay) and delay <= limit:
            continue
        if not np.isfinite(delay):
            return float(skews[index + 1])
        share = (limit - delays[index + 1]) / (delay - delays[index + 1])
        return float(skews[index + 1] + share * (skews[index] - skews[index + 1]))
    raise BenchError(f"clk-to-q stays within {growth:g} times its nominal over the whole sweep, so the window "
                     "edge lies outside it")


def window_sweep(folder, name, grids):
    """One run of the window deck: each copy's pin skews and delays, in the order of its grid."""
    runs = fit_path.run_decks(folder, {name: window_deck(grids)})
    vdd = float(setting("VDD"))
    count = len(next(iter(grids.values())))
    found = {copy: ([], []) for copy in COPIES}
    for index in range(count):
        wave = measure.read_wrdata(runs[name] / f"window{index}.txt", ["time", *WINDOW_SAVED])
        for copy in COPIES:
            rising = COPIES[copy][0] == 0
            skew, delay = capture(wave["time"], wave[f"v(clk_{copy})"], wave[f"v(d_{copy})"],
                                  wave[f"v(q_{copy})"], vdd, rising)
            if copy.startswith("hold"):
                skew = -skew
            found[copy][0].append(skew)
            found[copy][1].append(delay)
    return {copy: (np.array(skews), np.array(delays)) for copy, (skews, delays) in found.items()}


def bisect_windows(sweep, safest=WINDOW_SAFEST, riskiest=WINDOW_RISKIEST, resolution=WINDOW_RESOLUTION):
    """Pin skews and delays of each copy from runs that bisect its window edge, and its nominal delay.

    sweep(grids) runs every copy at the source skews grids[copy] and gives back its pin skews and
    delays in that order. The first run also holds the safest skew, which sets the nominal delay.
    The riskiest skew is never run, so a copy that never fails leaves window_edge without an edge.
    """
    good = {copy: safest for copy in COPIES}
    bad = {copy: riskiest for copy in COPIES}
    samples = {copy: [] for copy in COPIES}
    nominal = {}
    grids = {copy: [safest, (safest + riskiest) / 2] for copy in COPIES}
    while True:
        found = sweep(grids)
        for copy in COPIES:
            skews, delays = found[copy]
            if len(skews) != len(grids[copy]) or len(delays) != len(grids[copy]):
                raise BenchError(f"{copy}: the window run gave {len(skews)} skews for {len(grids[copy])} runs")
            for source, skew, delay in zip(grids[copy], skews, delays):
                samples[copy].append((source, float(skew), float(delay)))
                if source == safest:
                    nominal[copy] = float(delay)
                    continue
                if not np.isfinite(nominal[copy]) or nominal[copy] <= 0:
                    raise BenchError(f"{copy}: the flop fails at its safest skew")
                if np.isfinite(delay) and delay <= GROWTH * nominal[copy]:
                    good[copy] = source
                else:
                    bad[copy] = source
        if max(good[copy] - bad[copy] for copy in COPIES) <= resolution * (1 + 1e-9):
            break
        grids = {copy: [(good[copy] + bad[copy]) / 2] for copy in COPIES}

    result = {}
    for copy, rows in samples.items():
        rows.sort()
        pins = np.array([row[1] for row in rows])
        if np.any(np.diff(pins) <= 0):
            raise BenchError(f"{copy}: the skews at the pins do not follow the skews at the sources")
        result[copy] = (pins, np.array([row[2] for row in rows]))
    return result, nominal


def windows(folder):
    """Setup and hold times of tspc_dff for each d direction, and its nominal clk-to-q delays."""
    runs = itertools.count()

    def sweep(grids):
        return window_sweep(folder, f"window_{next(runs)}", grids)

    swept, nominal = bisect_windows(sweep)
    times = {copy: window_edge(skews, delays, nominal[copy]) for copy, (skews, delays) in swept.items()}
    return times, nominal


# STEADY RUN

STEADY_SAVED = ["v(p)", "v(n)", "v(div_rst_n_b)", "v(div)", "v(div_tog_i)", "v(xdiv.q0)", "v(xdiv.q1)", "v(xdiv.q2)",
                "v(xdiv.ripple)"]


def steady_deck():
    """div32 in reset with every preset low, released 0.3 ns after a reference edge, then run steady.

    div is loaded by the detector, whose reference comes through the loop's reference path.
    """
    vdd = float(setting("VDD"))
    release = RELEASE + fit_path.RELEASE_AFTER_REF
    stop = release + (STEADY_PERIODS + 2) * REF_PERIOD + 6e-9
    return f"""div32 release and steady run
{fit_path.includes('div32.spice')}

{fit_path.supplies()}

{fit_path.divider_controls(released=False)}
* RESET FROM THE LOGIC
vrst div_rst_n 0 {fit_path.pwl([(0, 0), (release, 0), (release + 50e-12, vdd)])}
xbuf_div_rst_n div_rst_n 0 0 dvdd dvdd div_rst_n_b sky130_fd_sc_hd__buf_2

{fit_path.bias_block()}

{tank_source(F_IN)}

{fit_path.divider_instance('div_rst_n_b')}

{fit_path.reference_path(RELEASE % REF_PERIOD, REF_PERIOD)}

{fit_path.detector_load()}

{fit_path.transient_control(stop, STEADY_SAVED, step=STEADY_STEP)}"""


def rising_edges(wave, node, vdd, after=0.0):
    edges = measure.crossings(wave["time"], wave[node], vdd / 2)
    return edges[edges > after]


def release_time(wave, vdd):
    released = measure.crossings(wave["time"], wave["v(div_rst_n_b)"], vdd / 2)
    if released.size != 1:
        raise BenchError(f"div_rst_n rises {released.size} times where the deck releases it once")
    return float(released[0])


def toggle_ok(divided, rises, falls, period=REF_PERIOD):
    """1 when div_tog makes exactly one move within half a period of each divided edge but the last,
    the first a rise and then alternating."""
    moves = sorted([(float(t), 1) for t in rises] + [(float(t), -1) for t in falls])
    expected = 1
    for edge in divided[:-1]:
        near = [move for move in moves if abs(move[0] - edge) < period / 2]
        if len(near) != 1 or near[0][1] != expected:
            return 0
        expected = -expected
    return 1


def period_difference(divided, skip=2, periods=STEADY_PERIODS):
    """Largest difference of successive divided periods, from edge `skip` on, over `periods` or more."""
    divided = np.asarray(divided, float)[skip:]
    if divided.size < periods + 1:
        raise BenchError(f"{max(divided.size - 1, 0)} steady divided periods where {periods} or more are needed")
    return float(np.max(np.abs(np.diff(np.diff(divided)))))


def retiming(q0, q1, q2, ripple_rises, ripple_falls, setup, hold, share=BUDGET_SHARE):
    """Ripple delay, setup slack, setup margin and hold margin of every ripple transition against q0.

    Each transition is traced back to the q0 edge that launched it, through the rising q2 and q1
    edges that clocked the last two stages, so a ripple longer than a q0 period is still charged to
    the right edge. The flop must take it on the next q0 edge. setup and hold give the flop's times
    for a rising and a falling d. The setup slack is the time from the transition to that edge less
    the setup time, and the setup margin is what is left of `share` of the q0 period after the ripple
    and the setup time. Returns one row (ripple, setup slack, setup margin, hold margin) a transition.
    """
    q0, q1, q2 = (np.sort(np.asarray(edges, float)) for edges in (q0, q1, q2))
    moves = sorted([(float(t), "rise") for t in ripple_rises] + [(float(t), "fall") for t in ripple_falls])
    if not moves:
        raise BenchError("the ripple output never moves")
    rows = []
    for when, direction in moves:
        clocked = q2[q2 < when]
        if clocked.size == 0:
            raise BenchError(f"no rising q2 edge before the ripple edge at {when:.4e} s")
        clocked = q1[q1 < clocked[-1]]
        if clocked.size == 0:
            raise BenchError(f"no rising q1 edge before the ripple edge at {when:.4e} s")
        launch = q0[q0 < clocked[-1]]
        if launch.size == 0:
            raise BenchError(f"no rising q0 edge before the ripple edge at {when:.4e} s")
        index = int(np.searchsorted(q0, launch[-1]))
        if index + 1 >= q0.size:
            raise BenchError(f"no q0 edge after the one that launched the ripple edge at {when:.4e} s")
        ripple = when - q0[index]
        period = q0[index + 1] - q0[index]
        rows.append((ripple, q0[index + 1] - when - setup[direction], share * period - ripple - setup[direction],
                     ripple - hold[direction]))
    return np.array(rows)


# SPEED

def speed_deck(freq):
    """A release at 2 ns and three divided edges at input frequency freq, with the steady run's loads."""
    vdd = float(setting("VDD"))
    release = 2e-9
    stop = release + 3.5e-9 + (6 + 2 * DIVIDE) / freq
    return f"""div32 at {freq / 1e9:.2f} GHz
{fit_path.includes('div32.spice')}

{fit_path.supplies()}

{fit_path.divider_controls(released=False)}
vrst div_rst_n 0 {fit_path.pwl([(0, 0), (release, 0), (release + 50e-12, vdd)])}
xbuf_div_rst_n div_rst_n 0 0 dvdd dvdd div_rst_n_b sky130_fd_sc_hd__buf_2

{fit_path.bias_block()}

{tank_source(freq)}

{fit_path.divider_instance('div_rst_n_b')}

{fit_path.reference_path(1.7e-9, REF_PERIOD)}

{fit_path.detector_load()}

{fit_path.transient_control(stop, ['v(p)', 'v(n)', 'v(div)'], step=1 / (freq * 25))}"""


def counts_right(folder, freq):
    """Whether the first three divided edges after the release lie 32 input cycles apart at freq."""
    name = f"speed_{freq / 1e9:.2f}"
    runs = fit_path.run_decks(folder, {name: speed_deck(freq)})
    wave = measure.read_wrdata(runs[name] / "wave.txt", ["v(p)", "v(n)", "v(div)"])
    divided = measure.crossings(wave["time"], wave["v(div)"], float(setting("VDD")) / 2)
    if divided.size < 3:
        return False
    tank = measure.crossings(wave["time"], wave["v(p)"] - wave["v(n)"])
    return bool(np.all(measure.cycle_counts(tank, divided[:3]) == DIVIDE))


def speed_search(counts_at, start=FMAX_START, limit=FMAX_LIMIT, resolution=FMAX_RESOLUTION):
    """Highest input frequency at which counts_at(freq) holds, on a grid of `resolution` from `start` up
    to `limit`. The grid is walked down from its top, and 0 means that no point of it counted."""
    top = int(np.floor((limit - start) / resolution + 1e-9))
    for index in range(top, -1, -1):
        freq = start + index * resolution
        if counts_at(freq):
            return freq
    return 0.0


# FIGURES

def steady_figures(wave, setup, hold):
    """Release, toggle, period and retiming figures of the steady run."""
    vdd = float(setting("VDD"))
    release = release_time(wave, vdd)
    held = float(np.max(wave["v(div)"][(wave["time"] > 1e-9) & (wave["time"] < release)]))
    divided = rising_edges(wave, "v(div)", vdd, release)
    if divided.size < 3:
        raise BenchError(f"{divided.size} divided edges after the release")
    tank = measure.crossings(wave["time"], wave["v(p)"] - wave["v(n)"])
    counts = measure.cycle_counts(tank, divided)
    rises = rising_edges(wave, "v(div_tog_i)", vdd, release)
    falls = measure.crossings(wave["time"], wave["v(div_tog_i)"], vdd / 2, "fall")
    falls = falls[falls > release]

    # RETIMING, STEADY EDGES ONLY
    steady = divided[1]
    q0 = rising_edges(wave, "v(xdiv.q0)", vdd)
    ripple_rises = rising_edges(wave, "v(xdiv.ripple)", vdd, steady)
    ripple_falls = measure.crossings(wave["time"], wave["v(xdiv.ripple)"], vdd / 2, "fall")
    ripple_falls = ripple_falls[ripple_falls > steady]
    last = q0[-1] - CLOCK_PERIOD
    rows = retiming(q0, rising_edges(wave, "v(xdiv.q1)", vdd), rising_edges(wave, "v(xdiv.q2)", vdd),
                    ripple_rises[ripple_rises < last], ripple_falls[ripple_falls < last], setup, hold)
    clock = np.diff(q0[q0 > steady])
    return {
        "release_delay_ns": (divided[0] - release) * 1e9,
        "release_ok": int(held < 0.1 * vdd and np.all(counts == DIVIDE)),
        "toggle_ok": toggle_ok(divided, rises, falls),
        "held_v": held,
        "period_diff_ps": period_difference(divided) * 1e12,
        "q0_period_ps": float(np.median(clock)) * 1e12,
        "ripple_max_ps": float(rows[:, 0].max()) * 1e12,
        "ripple_min_ps": float(rows[:, 0].min()) * 1e12,
        "setup_slack_ps": float(rows[:, 1].min()) * 1e12,
        "setup_margin_ps": float(rows[:, 2].min()) * 1e12,
        "hold_margin_ps": float(rows[:, 3].min()) * 1e12,
    }


# MAIN

def run(folder):
    folder.mkdir(parents=True, exist_ok=True)

    def flop_and_speed():
        found = windows(folder)
        return found, speed_search(lambda freq: counts_right(folder, freq))

    with ThreadPoolExecutor(2) as pool:
        steady = pool.submit(fit_path.run_decks, folder, {"steady": steady_deck()})
        second = pool.submit(flop_and_speed)
        runs = steady.result()
        (times, nominal), fmax = second.result()
    wave = measure.read_wrdata(runs["steady"] / "wave.txt", STEADY_SAVED)
    setup = {"rise": times["setup_rise"], "fall": times["setup_fall"]}
    hold = {"rise": times["hold_rise"], "fall": times["hold_fall"]}
    figures = steady_figures(wave, setup, hold)
    return {
        "fmax_in_ghz": fmax / 1e9 if figures["release_ok"] else 0.0,
        **figures,
        **{f"{name}_ps": value * 1e12 for name, value in times.items()},
        "clk_to_q_rise_ps": nominal["setup_rise"] * 1e12,
        "clk_to_q_fall_ps": nominal["setup_fall"] * 1e12,
    }


def main():
    began = time.time()
    set_priority(SERIAL_MINUTES)
    figures = run(Path(setting("DIR"))) | run_minutes("div32", began)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, measure.MeasureError) as error:
        print(f"div32 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
