import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("div32", Path(__file__).resolve().parents[1] / "benches" / "div32.py")
div32 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(div32)

PS = 1e-12


def ramps(t, centres, rise=40e-12, start=0.0, vdd=1.8):
    """A rail-to-rail waveform that starts at `start` (0 or 1) and toggles with a linear edge at each centre."""
    v = np.full_like(t, start * vdd)
    level = start
    for centre in centres:
        share = np.clip((t - centre) / rise + 0.5, 0, 1)
        v = np.where(t >= centre - rise / 2, vdd * (level + (1 - 2 * level) * share), v)
        level = 1 - level
    return v


# WINDOW EDGE

def slow_below(skews, knee, nominal=100 * PS, slope=2.0):
    return nominal + slope * np.clip(knee - skews, 0, None)


def test_window_edge_at_ten_percent_growth():
    skews = np.arange(0, 101, 10) * PS
    delays = slow_below(skews, 50 * PS)
    # 110 ps is reached 5 ps below the knee
    assert div32.window_edge(skews, delays) == pytest.approx(45 * PS, abs=0.01 * PS)


def test_window_edge_against_a_given_nominal():
    skews = np.arange(40, 51, 1) * PS
    delays = slow_below(skews, 50 * PS)
    assert div32.window_edge(skews, delays, nominal=100 * PS) == pytest.approx(45 * PS, abs=0.01 * PS)
    assert div32.window_edge(skews, delays, nominal=95 * PS) == pytest.approx(47.75 * PS, abs=0.01 * PS)


def test_window_edge_at_a_failure_is_the_last_good_skew():
    skews = np.arange(0, 101, 10) * PS
    delays = np.where(skews < 40 * PS, np.nan, 100 * PS)
    assert div32.window_edge(skews, delays) == pytest.approx(40 * PS)


@pytest.mark.parametrize("skews, delays", [
    (np.arange(5) * PS, np.full(5, 100 * PS)),  # never leaves the nominal
    (np.arange(5) * PS, [90 * PS, 100 * PS, 100 * PS, 100 * PS, np.nan]),  # fails at its safest skew
    (np.array([0, 2, 1, 3, 4]) * PS, [200 * PS, 100 * PS, 100 * PS, 100 * PS, 100 * PS]),  # unsorted
    (np.arange(5) * PS, [200 * PS, 100 * PS, 100 * PS]),  # lengths differ
])
def test_window_edge_undecided_or_garbled_fails(skews, delays):
    with pytest.raises(div32.BenchError):
        div32.window_edge(skews, delays)


def test_window_edge_whose_top_lies_inside_the_window_fails():
    skews = np.arange(5) * PS
    with pytest.raises(div32.BenchError):
        div32.window_edge(skews, np.full(5, 120 * PS), nominal=100 * PS)


# CAPTURE

@pytest.mark.parametrize("rising", [True, False])
def test_capture_gives_skew_and_delay(rising):
    t = np.arange(0, 4e-9, 1 * PS)
    clk = ramps(t, [0.8e-9, 1.4e-9, 2.05e-9, 2.65e-9, 3.3e-9])
    d = ramps(t, [2.0e-9], start=0 if rising else 1)
    q = ramps(t, [2.17e-9], start=0 if rising else 1)
    skew, delay = div32.capture(t, clk, d, q, 1.8, rising)
    assert skew == pytest.approx(50 * PS, abs=0.01 * PS)
    assert delay == pytest.approx(120 * PS, abs=0.01 * PS)


def test_capture_of_a_d_after_the_clock_gives_a_negative_skew():
    t = np.arange(0, 4e-9, 1 * PS)
    clk = ramps(t, [0.8e-9, 1.4e-9, 2.05e-9, 2.65e-9, 3.3e-9])
    skew, _ = div32.capture(t, clk, ramps(t, [2.08e-9]), ramps(t, [2.2e-9]), 1.8, True)
    assert skew == pytest.approx(-30 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("q_edges", [[], [2.17e-9, 2.4e-9]])
def test_capture_without_a_lasting_change_is_nan(q_edges):
    t = np.arange(0, 4e-9, 1 * PS)
    clk = ramps(t, [0.8e-9, 1.4e-9, 2.05e-9, 2.65e-9, 3.3e-9])
    _, delay = div32.capture(t, clk, ramps(t, [2.0e-9]), ramps(t, q_edges), 1.8, True)
    assert np.isnan(delay)


def test_capture_in_the_wrong_direction_is_nan():
    t = np.arange(0, 4e-9, 1 * PS)
    clk = ramps(t, [0.8e-9, 1.4e-9, 2.05e-9, 2.65e-9, 3.3e-9])
    _, delay = div32.capture(t, clk, ramps(t, [2.0e-9]), ramps(t, [2.17e-9]), 1.8, False)
    assert np.isnan(delay)


def test_capture_without_a_clock_edge_fails():
    t = np.arange(0, 4e-9, 1 * PS)
    with pytest.raises(div32.BenchError):
        div32.capture(t, np.zeros_like(t), ramps(t, [2.0e-9]), ramps(t, [2.17e-9]), 1.8, True)


# STEADY FIGURES

def test_toggle_follows_every_divided_edge():
    divided = np.array([10, 20, 30, 40]) * 1e-9
    assert div32.toggle_ok(divided, [9e-9, 29e-9], [19e-9]) == 1


@pytest.mark.parametrize("rises, falls", [
    ([19e-9], [9e-9, 29e-9]),  # starts with a fall
    ([9e-9], [29e-9]),  # none at the second edge
    ([9e-9, 12e-9], [11e-9, 19e-9, 29e-9]),  # three moves at the first edge
])
def test_toggle_wrong_or_missing_is_zero(rises, falls):
    divided = np.array([10, 20, 30, 40]) * 1e-9
    assert div32.toggle_ok(divided, rises, falls) == 0


@pytest.mark.parametrize("bump", [4, 14])
def test_period_difference_finds_the_largest_step(bump):
    periods = np.full(20, 10e-9) + np.tile([0.03, -0.03], 10) * PS
    periods[bump] += 0.25 * PS
    divided = np.concatenate(([0.0], np.cumsum(periods)))
    assert div32.period_difference(divided) == pytest.approx(0.31 * PS, abs=1e-4 * PS)


def test_period_difference_skips_the_first_periods():
    periods = np.full(20, 10e-9)
    periods[0] -= 0.5 * PS
    divided = np.concatenate(([0.0], np.cumsum(periods)))
    assert div32.period_difference(divided) == pytest.approx(0.0, abs=1e-6 * PS)


def test_period_difference_short_of_periods_fails():
    with pytest.raises(div32.BenchError):
        div32.period_difference(np.arange(10) * 10e-9)


def chain(ripple_delays, period=1.25e-9, stage=150 * PS, cycles=6):
    """q0, q1 and q2 rising edges of a ripple chain and its output's moves, each after its launching q0 edge."""
    q0 = 1e-9 + period * np.arange(4 * cycles + 2)
    q1 = q0[0::2] + stage
    q2 = q1[0::2] + stage
    launches = q0[0::4][:cycles]
    moves = launches + np.resize(ripple_delays, cycles)
    return q0, q1[q1 < q0[-1]], q2[q2 < q0[-1]], moves[0::2], moves[1::2]


SETUP = {"rise": -20 * PS, "fall": 80 * PS}
HOLD = {"rise": 50 * PS, "fall": -60 * PS}


def test_retiming_margins_of_a_known_chain():
    q0, q1, q2, rises, falls = chain([400 * PS, 460 * PS])
    rows = div32.retiming(q0, q1, q2, rises, falls, SETUP, HOLD)
    assert rows[:, 0] == pytest.approx(np.tile([400 * PS, 460 * PS], 3), abs=1e-3 * PS)
    # the fall sets the setup figures, the rise the hold margin
    assert rows[:, 1].min() == pytest.approx(1250 * PS - 460 * PS - 80 * PS, abs=1e-3 * PS)
    assert rows[:, 2].min() == pytest.approx(0.8 * 1250 * PS - 460 * PS - 80 * PS, abs=1e-3 * PS)
    assert rows[:, 3].min() == pytest.approx(400 * PS - 50 * PS, abs=1e-3 * PS)


def test_retiming_worst_is_found_in_either_order():
    first = div32.retiming(*chain([400 * PS, 460 * PS, 420 * PS, 480 * PS]), SETUP, HOLD)
    second = div32.retiming(*chain([420 * PS, 480 * PS, 400 * PS, 460 * PS]), SETUP, HOLD)
    assert first[:, 2].min() == pytest.approx(second[:, 2].min(), abs=1e-3 * PS)
    assert first[:, 2].min() == pytest.approx(1000 * PS - 480 * PS - 80 * PS, abs=1e-3 * PS)


def test_ripple_longer_than_a_q0_period_is_charged_to_its_own_edge():
    q0, q1, q2, rises, falls = chain([1400 * PS, 460 * PS])
    rows = div32.retiming(q0, q1, q2, rises, falls, SETUP, HOLD)
    assert rows[:, 0].max() == pytest.approx(1400 * PS, abs=1e-3 * PS)
    assert rows[:, 1].min() == pytest.approx(1250 * PS - 1400 * PS + 20 * PS, abs=1e-3 * PS)


def test_retiming_without_a_launching_edge_fails():
    q0, q1, q2, rises, falls = chain([400 * PS, 460 * PS])
    with pytest.raises(div32.BenchError):
        div32.retiming(q0[q0 > q2[1]], q1, q2, rises, falls, SETUP, HOLD)


# SPEED SEARCH

@pytest.mark.parametrize("limit, found, runs", [(20e9, 5.6e9, 1), (5.59e9, 5.4e9, 2), (5.45e9, 5.4e9, 2),
                                                (5.05e9, 5.0e9, 4), (4.9e9, 4.8e9, 5), (4.6e9, 0.0, 5)])
def test_speed_search_walks_down_to_the_highest_grid_point_that_counts(limit, found, runs):
    tried = []

    def counts_at(freq):
        tried.append(freq)
        return freq <= limit

    assert div32.speed_search(counts_at) == pytest.approx(found, abs=1e6)
    assert len(tried) == runs
    assert tried[0] == pytest.approx(div32.FMAX_LIMIT, abs=1e6)
    assert np.all(np.diff(tried) == pytest.approx(-div32.FMAX_RESOLUTION, abs=1e6))


def test_speed_search_takes_the_highest_of_two_counting_points():
    counting = {5.2e9, 4.8e9}
    assert div32.speed_search(lambda freq: round(freq, -6) in counting) == pytest.approx(5.2e9, abs=1e6)


def test_speed_search_that_never_counts_is_zero():
    assert div32.speed_search(lambda freq: False) == 0.0


# WINDOW BISECTION

def flop_sweep(edges, offsets, failing=(), log=None):
    """A window run of four copies whose pin skew is the source skew plus an offset, slow below each edge.

    A copy in `failing` fails outright below its edge instead of slowing down.
    """
    def sweep(grids):
        if log is not None:
            log.append(grids)
        found = {}
        for copy, sources in grids.items():
            pins = np.asarray(sources) + offsets[copy]
            delays = slow_below(pins, edges[copy])
            if copy in failing:
                delays = np.where(pins < edges[copy], np.nan, 100 * PS)
            found[copy] = (pins, delays)
        return found
    return sweep


EDGES = {"setup_rise": -20 * PS, "setup_fall": 90 * PS, "hold_rise": 50 * PS, "hold_fall": -70 * PS}
OFFSETS = {"setup_rise": 160 * PS, "setup_fall": 40 * PS, "hold_rise": -70 * PS, "hold_fall": 110 * PS}


def test_bisected_windows_find_each_copy_edge():
    log = []
    swept, nominal = div32.bisect_windows(flop_sweep(EDGES, OFFSETS, log=log))
    for copy, (skews, delays) in swept.items():
        # 110 ps is reached 5 ps below the knee
        edge = div32.window_edge(skews, delays, nominal[copy])
        assert edge == pytest.approx(EDGES[copy] - 5 * PS, abs=2.5 * PS)
        assert nominal[copy] == pytest.approx(100 * PS)
    assert len(log) == 7
    assert sum(len(grids["setup_rise"]) for grids in log) == 8


def test_bisected_window_at_a_failure_is_the_last_good_skew():
    swept, nominal = div32.bisect_windows(flop_sweep(EDGES, OFFSETS, failing={"hold_fall"}))
    edge = div32.window_edge(*swept["hold_fall"], nominal["hold_fall"])
    assert EDGES["hold_fall"] <= edge <= EDGES["hold_fall"] + div32.WINDOW_RESOLUTION


def test_bisected_window_that_never_fails_has_no_edge():
    edges = EDGES | {"setup_fall": -400 * PS}
    swept, nominal = div32.bisect_windows(flop_sweep(edges, OFFSETS))
    with pytest.raises(div32.BenchError):
        div32.window_edge(*swept["setup_fall"], nominal["setup_fall"])


def test_bisected_window_failing_at_its_safest_skew_fails():
    edges = EDGES | {"hold_rise": 600 * PS}
    with pytest.raises(div32.BenchError):
        div32.bisect_windows(flop_sweep(edges, OFFSETS, failing={"hold_rise"}))


def test_bisected_window_with_pins_against_the_sources_fails():
    sweep = flop_sweep(EDGES, OFFSETS)

    def reversed_pins(grids):
        found = sweep(grids)
        pins, delays = found["setup_rise"]
        found["setup_rise"] = (-pins, delays)
        return found

    with pytest.raises(div32.BenchError):
        div32.bisect_windows(reversed_pins)


def test_bisected_window_with_a_missing_run_fails():
    sweep = flop_sweep(EDGES, OFFSETS)

    def short(grids):
        found = sweep(grids)
        pins, delays = found["hold_rise"]
        found["hold_rise"] = (pins[:-1], delays[:-1])
        return found

    with pytest.raises(div32.BenchError):
        div32.bisect_windows(short)
