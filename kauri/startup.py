from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_POINTS = 50
FINAL_WINDOW = 1e-6  # the final value is the mean over the record's last microsecond
TOLERANCE = 0.02


class StartupError(RuntimeError):
    """A record that can't give a start-up figure."""


@dataclass(frozen=True)
class Startup:
    started: int
    settle: float  # seconds from the ramp's end to the last time outside the tolerance band
    final: float


def check_record(time, values, after):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise StartupError("time and values differ in shape")
    if len(time) < MIN_POINTS:
        raise StartupError(f"only {len(time)} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise StartupError("a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise StartupError("time does not increase")
    if time[-1] - after < 2 * FINAL_WINDOW:
        raise StartupError(f"the record ends {(time[-1] - after) * 1e6:.3g} us after the ramp, "
                           f"short of {2 * FINAL_WINDOW * 1e6:.3g} us")
    if np.count_nonzero(time >= time[-1] - FINAL_WINDOW) < MIN_POINTS // 5:
        raise StartupError("too few points in the final window")
    return time, values


def final_value(time, values):
    """Time-weighted mean over the final window."""
    window = time >= time[-1] - FINAL_WINDOW
    return float(np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0]))


def settle_time(time, values, after, tolerance=TOLERANCE):
    """Seconds from `after` to the last sample outside +-tolerance of the final value (0 if none)."""
    time, values = check_record(time, values, after)
    final = final_value(time, values)
    if final == 0:
        raise StartupError("the final value is zero, so no band around it")
    outside = np.nonzero((time >= after) & (np.abs(values - final) > tolerance * abs(final)))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[-1] - after)
    return float(time[last + 1] - after)


def startup(time, values, after, low, high, tolerance=TOLERANCE):
    """Started (1 when the value enters [low, high] after `after` and never leaves it), settling, final.

    A record that does not start settles over its whole span from `after`, so its settling time is
    as long as the record and fails any limit shorter than that.
    """
    if not low < high:
        raise StartupError(f"empty range {low} to {high}")
    time, values = check_record(time, values, after)
    final = final_value(time, values)
    inside = (values >= low) & (values <= high)
    late = time >= after
    entered = np.nonzero(inside & late)[0]
    started = 0
    if len(entered) and np.all(inside[entered[0]:]) and low <= final <= high:
        started = 1
    if started:
        settle = settle_time(time, values, after, tolerance)
    else:
        settle = float(time[-1] - after)
    return Startup(started, settle, final)


# DC STATES

def read_sweep(path, name):
    """Sweep values and one column of a DC wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"no sweep record {path}")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or lines[0][0] != "v-sweep" or name not in lines[0]:
        raise StartupError(f"{path}: the first line must name v-sweep and {name}")
    column = lines[0].index(name)
    try:
        rows = [(float(words[0]), float(words[column])) for words in lines[1:]]
    except (ValueError, IndexError):
        raise StartupError(f"{path}: a row without a number for v-sweep or {name}") from None
    if len(rows) < MIN_POINTS:
        raise StartupError(f"{path}: only {len(rows)} sweep points")
    sweep, values = np.array(rows).T
    if not np.all(np.isfinite(values)) or np.any(np.diff(sweep) <= 0):
        raise StartupError(f"{path}: the sweep does not increase or a value is not finite")
    return sweep, values


def dc_states(force, net_current):
    """Equilibria of a loop forced at its high-impedance node, as (voltage, stable) pairs.

    net_current is the current that the circuit drives into the node at each forced voltage. Every
    sign change is a DC solution of the closed loop, stable where the current falls through zero.
    """
    force, net = np.asarray(force, float), np.asarray(net_current, float)
    if force.shape != net.shape or force.ndim != 1 or force.size < MIN_POINTS:
        raise StartupError("the sweep and the currents must be equal arrays of enough points")
    if not (np.all(np.isfinite(force)) and np.all(np.isfinite(net))) or np.any(np.diff(force) <= 0):
        raise StartupError("the sweep does not increase or a value is not finite")
    above = net >= 0
    states = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = net[index] / (net[index] - net[index + 1])
        voltage = force[index] + share * (force[index + 1] - force[index])
        states.append((float(voltage), bool(above[index])))
    return states
