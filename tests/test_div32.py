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

@pytest.mark.parametrize("limit, found", [(8.3e9, 8.2e9), (5.05e9, 5.0e9), (4.9e9, 4.8e9), (11.9e9, 11.8e9),
                                          (20e9, 12.0e9)])
def test_speed_search_lands_on_the_grid_below_the_limit(limit, found):
    tried = []

    def counts_at(freq):
        tried.append(freq)
        return freq <= limit

    assert div32.speed_search(counts_at) == pytest.approx(found, abs=1e6)
    assert max(tried) <= div32.FMAX_LIMIT


def test_speed_search_that_fails_at_its_start_is_zero():
    assert div32.speed_search(lambda freq: False) == 0.0
    assert div32.speed_search(lambda freq: freq <= 4.6e9) == 0.0


def test_speed_search_takes_fewer_runs_than_a_walk_at_its_resolution():
    tried = []
    div32.speed_search(lambda freq: tried.append(freq) or freq <= 8.3e9)
    assert len(tried) <= 7
    assert len(set(round(f / 1e6) for f in tried)) == len(tried)
