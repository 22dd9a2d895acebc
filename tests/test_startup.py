import math

import numpy as np
import pytest

from kauri import startup

RAMP = 1e-6
STOP = 7e-6
LOW, HIGH = 75e-6, 155e-6


def record(shape, step=10e-9):
    t = np.arange(0.0, STOP + step / 2, step)
    return t, np.array([shape(x) for x in t])


def exponential(final, tau, start=RAMP, sign=-1):
    """Zero before `start`, then final with an exponential tail from below (sign -1) or above (+1)."""
    return lambda x: 0.0 if x < start else final * (1 + sign * math.exp(-(x - start) / tau))


# SETTLING

def test_settle_time_of_an_exponential():
    t, i = record(exponential(100e-6, 0.2e-6, sign=-1), step=1e-9)
    assert startup.settle_time(t, i, RAMP) == pytest.approx(0.2e-6 * math.log(50), rel=0.01)


def test_settle_time_from_above_and_below_agree():
    below = record(exponential(100e-6, 0.3e-6, sign=-1), step=1e-9)
    above = record(exponential(100e-6, 0.3e-6, sign=+1), step=1e-9)
    assert startup.settle_time(*below, RAMP) == pytest.approx(startup.settle_time(*above, RAMP), rel=0.01)


def test_settle_time_takes_the_last_excursion():
    def shape(x):
        if 2e-6 <= x < 2.5e-6:
            return 90e-6  # 10 % low
        return 0.0 if x < RAMP else 100e-6
    t, i = record(shape, step=1e-9)
    assert startup.settle_time(t, i, RAMP) == pytest.approx(1.5e-6, abs=2e-9)


def test_settle_time_is_zero_when_settled_at_the_ramp_end():
    t, i = record(lambda x: 100e-6 if x > 0.5e-6 else 0.0)
    assert startup.settle_time(t, i, RAMP) == 0.0


def test_final_value_is_the_last_microsecond():
    t, i = record(lambda x: 100e-6 if x < STOP - 1e-6 else 120e-6, step=1e-9)
    assert startup.final_value(t, i) == pytest.approx(120e-6, rel=1e-3)


# STARTED

def test_a_running_start_is_started():
    t, i = record(exponential(100e-6, 0.2e-6))
    result = startup.startup(t, i, RAMP, LOW, HIGH)
    assert result.started == 1
    assert result.final == pytest.approx(100e-6, rel=1e-4)
    assert result.settle == pytest.approx(0.2e-6 * math.log(50), abs=0.02e-6)


def test_a_record_that_never_starts_fails():
    t, i = record(lambda x: 2e-9 * x / STOP)
    result = startup.startup(t, i, RAMP, LOW, HIGH)
    assert result.started == 0
    assert result.settle == pytest.approx(STOP - RAMP)


def test_a_half_started_bias_fails():
    t, i = record(exponential(50e-6, 0.2e-6))
    assert startup.startup(t, i, RAMP, LOW, HIGH).started == 0


def test_a_start_that_collapses_fails():
    t, i = record(lambda x: 100e-6 if RAMP < x < 4e-6 else 1e-9)
    result = startup.startup(t, i, RAMP, LOW, HIGH)
    assert result.started == 0
    assert result.settle > 2e-6


def test_a_dip_out_of_range_fails_even_when_it_recovers():
    t, i = record(lambda x: 0.0 if x < RAMP else (40e-6 if 3e-6 < x < 3.2e-6 else 100e-6))
    assert startup.startup(t, i, RAMP, LOW, HIGH).started == 0


def test_a_current_above_the_range_fails():
    t, i = record(exponential(200e-6, 0.2e-6))
    assert startup.startup(t, i, RAMP, LOW, HIGH).started == 0


def test_an_empty_range_fails():
    t, i = record(exponential(100e-6, 0.2e-6))
    with pytest.raises(startup.StartupError):
        startup.startup(t, i, RAMP, HIGH, LOW)


# GARBLED OR SHORT RECORDS

def test_a_short_record_fails():
    t, i = record(exponential(100e-6, 0.2e-6))
    keep = t < 2.5e-6
    with pytest.raises(startup.StartupError):
        startup.startup(t[keep], i[keep], RAMP, LOW, HIGH)


def test_too_few_points_fail():
    t = np.linspace(0, STOP, 10)
    with pytest.raises(startup.StartupError):
        startup.startup(t, np.full(10, 100e-6), RAMP, LOW, HIGH)


def test_a_nan_fails():
    t, i = record(exponential(100e-6, 0.2e-6))
    i[len(i) // 2] = np.nan
    with pytest.raises(startup.StartupError):
        startup.startup(t, i, RAMP, LOW, HIGH)


def test_time_that_goes_back_fails():
    t, i = record(exponential(100e-6, 0.2e-6))
    t[100], t[101] = t[101], t[100]
    with pytest.raises(startup.StartupError):
        startup.settle_time(t, i, RAMP)


def test_unequal_lengths_fail():
    t, i = record(exponential(100e-6, 0.2e-6))
    with pytest.raises(startup.StartupError):
        startup.startup(t, i[:-1], RAMP, LOW, HIGH)


# DC STATES

def test_one_stable_state():
    force = np.linspace(0, 1.8, 361)
    net = 2e-6 - 100e-6 * np.clip(force - 1.38, 0, None)
    states = startup.dc_states(force, net)
    assert len(states) == 1
    voltage, stable = states[0]
    assert voltage == pytest.approx(1.38 + 0.02, abs=1e-3) and stable


def test_a_second_state_is_counted_with_its_stability():
    force = np.linspace(0, 1.8, 361)
    net = np.where(force < 0.7, -1e-6 * (0.4 - force), 2e-6 - 100e-6 * np.clip(force - 1.38, 0, None))
    states = startup.dc_states(force, net)
    assert [round(voltage, 2) for voltage, _ in states] == [0.4, 1.4]
    assert [stable for _, stable in states] == [False, True]


def test_a_stable_low_state_reads_stable():
    force = np.linspace(0, 1.8, 361)
    net = np.where(force < 0.7, 1e-6 * (0.2 - force), 2e-6 - 100e-6 * np.clip(force - 1.38, 0, None))
    states = startup.dc_states(force, net)
    assert states[0][1] and states[0][0] == pytest.approx(0.2, abs=1e-3)
    assert len(states) == 3


def test_a_garbled_sweep_fails():
    force = np.linspace(0, 1.8, 361)
    net = 2e-6 - 100e-6 * np.clip(force - 1.38, 0, None)
    net[5] = np.inf
    with pytest.raises(startup.StartupError):
        startup.dc_states(force, net)
    with pytest.raises(startup.StartupError):
        startup.dc_states(force[:10], net[:10])


def test_sweep_file(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = "\n".join(f" {0.005 * k:.6e} {2e-6 - 1e-4 * max(0.0, 0.005 * k - 1.38):.6e}" for k in range(361))
    path.write_text(" v-sweep i(vforce)\n" + rows + "\n")
    force, net = startup.read_sweep(path, "i(vforce)")
    assert len(force) == 361 and net[0] == pytest.approx(2e-6)
    path.write_text(" v-sweep i(vforce)\n 0 1e-6\n 0.005 nonsense\n")
    with pytest.raises(startup.StartupError):
        startup.read_sweep(path, "i(vforce)")
    with pytest.raises(startup.StartupError):
        startup.read_sweep(tmp_path / "missing.txt", "i(vforce)")
