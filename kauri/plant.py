import copy
import math

import numpy as np

REQUIRED = {
    "corner": None,
    "f_ref_hz": None,
    "n_div": None,
    "dco": {"f0_hz": None, "weights": {"pvt": None, "acq": None, "trk": None}, "walk_rms_s": None,
            "l_1mhz_dbc": None, "flicker_corner_hz": None},
    "detector": {"threshold_s": None, "noise_rms_s": None},
    "divider": {"delay_s": None, "release_delay_s": None, "edge_noise_rms_s": None},
    "outbuf": {"noise_rms_s": None},
    "wake": {"start_s": None, "offset_ppm": None, "tau_s": None},
    "drift_ppm": None,
    "assumed": None,
}
BANK_BITS = {"pvt": 4, "acq": 5, "trk": 6}

# The bench's nominal plant: typical values with binary bank weights, not fitted to any corner.
NOMINAL = {
    "corner": "tt",
    "f_ref_hz": 100e6,
    "n_div": 32,
    "dco": {
        "f0_hz": 3.70e9,
        "weights": {"pvt": [0.035 * 2 ** bit for bit in range(4)],
                    "acq": [0.002 * 2 ** bit for bit in range(5)],
                    "trk": [7.0e-5 * 2 ** bit for bit in range(6)]},
        "walk_rms_s": 2e-14,
        "l_1mhz_dbc": -115.0,
        "flicker_corner_hz": 1e5,
    },
    "detector": {"threshold_s": 5e-12, "noise_rms_s": 3e-13},
    "divider": {"delay_s": 3e-10, "release_delay_s": 1.2e-9, "edge_noise_rms_s": 2e-13},
    "outbuf": {"noise_rms_s": 2e-13},
    "wake": {"start_s": 3e-8, "offset_ppm": 200.0, "tau_s": 1e-7},
    "drift_ppm": 0.0,
    "assumed": ["reference", "dco", "detector", "divider", "outbuf", "wake", "drift_ppm"],
}


def check(parameters, required=REQUIRED, path=""):
    """Raise KeyError naming the first key of the shared schema that is missing."""
    if not isinstance(parameters, dict):
        raise TypeError(f"plant parameter {path.rstrip('.') or 'dict'} must be a dict")
    for key, inner in required.items():
        if key not in parameters:
            raise KeyError(f"plant parameter {path}{key} is missing")
        if inner is not None:
            check(parameters[key], inner, f"{path}{key}.")
    if path:
        return
    for bank, bits in BANK_BITS.items():
        if len(parameters["dco"]["weights"][bank]) != bits:
            raise ValueError(f"plant parameter dco.weights.{bank} needs {bits} weights")


def merged(parameters, overrides):
    """A deep copy of parameters with the nested overrides laid over it."""
    result = copy.deepcopy(parameters)
    for key, value in (overrides or {}).items():
        if isinstance(value, dict) and isinstance(result.get(key), dict):
            result[key] = merged(result[key], value)
        else:
            result[key] = copy.deepcopy(value)
    return result


def bank_load(weights, code):
    """Relative capacitance of one bank at an integer code, or linearly between codes for a fraction."""
    top = 2 ** len(weights) - 1
    if not 0 <= code <= top:
        raise ValueError(f"code {code} outside 0 to {top}")

    def load(integer):
        return sum(weight for bit, weight in enumerate(weights) if (integer >> bit) & 1)

    low = int(math.floor(code))
    if code == low:
        return load(low)
    return load(low) + (code - low) * (load(low + 1) - load(low))


def capacitance(parameters, pvt, acq, trk):
    weights = parameters["dco"]["weights"]
    return bank_load(weights["pvt"], pvt) + bank_load(weights["acq"], acq) + bank_load(weights["trk"], trk)


def code_frequency(parameters, pvt, acq, trk):
    """DCO frequency at the codes, with no wake offset or drift."""
    return parameters["dco"]["f0_hz"] / math.sqrt(1.0 + capacitance(parameters, pvt, acq, trk))


def f0_for_target(parameters, pvt, acq=15, trk=32):
    """f0 that puts the locked frequency (N times the reference) at the given, possibly fractional, codes."""
    target = parameters["n_div"] * parameters["f_ref_hz"]
    return target * math.sqrt(1.0 + capacitance(parameters, pvt, acq, trk))


def f0_for_load(parameters, load):
    """f0 that puts the locked frequency at a total relative capacitance, which may lie past either end."""
    return parameters["n_div"] * parameters["f_ref_hz"] * math.sqrt(1.0 + load)


class Plant:
    """One loop run. Call cycle() once at every rising reference edge, after the logic has set its codes.

    theta is the divided edge time minus the reference edge time. The codes set at an edge hold for
    the cycle after it, so the decision at edge k depends on the codes of edge k - 1 and earlier.
    theta0_s, when given, replaces the release model at every release, and start_theta_s at the first
    one only. A DCO that is enabled at the first edge counts as settled, with no start delay or offset,
    and a divider running from that edge starts at start_theta_s, theta0_s or else the threshold.
    The logic's outputs reach the analog top output_delay_s after their edge: a new code then acts
    over the rest of the cycle, and dco_en that much later. The analog top takes div_rst_n on the next
    reference edge, so the divider starts one edge after the logic releases it, whatever the delay.
    A divider released in the logic's reset state runs from the first edge.
    """

    def __init__(self, parameters, seed, restart_phase=0.0, theta0_s=None, start_theta_s=None, output_delay_s=0.0):
        check(parameters)
        if not 0.0 <= restart_phase < 1.0:
            raise ValueError("restart_phase must lie in [0, 1)")
        if not 0.0 <= output_delay_s < 1.0 / parameters["f_ref_hz"]:
            raise ValueError("output_delay_s must lie within one reference period")
        self.p = parameters
        self.rng = np.random.default_rng(seed)
        self.restart_phase = restart_phase
        self.theta0_s = theta0_s
        self.start_theta_s = start_theta_s
        self.output_delay_s = output_delay_s
        self.codes_before = None
        self.div_rst_n_before = None
        self.releases = 0
        self.period = 1.0 / parameters["f_ref_hz"]
        self.n_div = parameters["n_div"]
        self.edge = 0
        self.theta = math.nan
        self.running = False
        self.div_tog = 0
        self.skip_toggle = False
        self.dco_on = False
        self.dco_start_s = None
        self.ran_before = False
        self.scale = 1.0
        self.slips = 0

    def shift(self, ppm):
        """Move the frequency by a relative amount from now on, as a temperature step would."""
        self.scale *= 1.0 + ppm * 1e-6

    def wake_offset(self, start, stop):
        """Mean relative wake offset over [start, stop)."""
        wake = self.p["wake"]
        begin = self.dco_start_s + wake["start_s"]
        start = max(start, begin)
        if stop <= start:
            return 0.0
        tau = wake["tau_s"]
        area = tau * (math.exp(-(start - begin) / tau) - math.exp(-(stop - begin) / tau))
        return wake["offset_ppm"] * 1e-6 * area / (stop - start)

    def frequency(self, pvt, acq, trk, time_s=None):
        f = code_frequency(self.p, pvt, acq, trk) * self.scale
        if time_s is not None and self.dco_start_s is not None:
            f *= 1.0 + self.wake_offset(time_s, time_s + self.period)
        return f

    def release_theta(self, pvt, acq, trk, div_preset, time_s):
        """theta of the first divided edge after a release at time_s."""
        self.releases += 1
        if self.releases == 1 and self.start_theta_s is not None:
            return self.start_theta_s
        if self.theta0_s is not None:
            return self.theta0_s
        if self.edge == 1:
            return self.p["detector"]["threshold_s"]
        f = self.frequency(pvt, acq, trk, time_s)
        fast_period = 2.0 / f
        # div_preset delays the first edge by that many 1.6 GHz periods, so a delay past half a
        # reference period pairs the first edge with the next reference edge. The release delay counts
        # from the reference edge at which the release flop takes div_rst_n.
        theta = (self.p["divider"]["release_delay_s"] + (self.restart_phase + div_preset) * fast_period
                 + self.n_div / f - self.period)
        if theta > self.period / 2:
            theta -= self.period
        # The divider counts nothing until the DCO has started.
        late_start = self.dco_start_s + self.p["wake"]["start_s"] - time_s
        return theta + max(0.0, late_start)

    def cycle(self, pvt, acq, trk, dco_en, div_rst_n, div_preset=0):
        """Decision and div_tog at this reference edge, then theta advanced to the next one."""
        time_s = self.edge * self.period
        self.edge += 1
        theta_now = self.theta

        # DCO ENABLE AND STANDBY DRIFT
        if dco_en and not self.dco_on:
            if self.ran_before:
                self.scale *= 1.0 + self.p["drift_ppm"] * 1e-6
            settled = self.p["wake"]["start_s"] + 20 * self.p["wake"]["tau_s"]
            self.dco_start_s = time_s + self.output_delay_s if self.edge > 1 else time_s - settled
            self.ran_before = True
        self.dco_on = bool(dco_en)

        codes_before = self.codes_before or (pvt, acq, trk)
        self.codes_before = (pvt, acq, trk)

        # RELEASE FLOP
        # It holds the level of div_rst_n from the edge before, and a low div_rst_n clears it at once.
        taken = div_rst_n if self.div_rst_n_before is None else self.div_rst_n_before
        self.div_rst_n_before = div_rst_n

        # NO DIVIDED EDGES
        if not (dco_en and div_rst_n and taken):
            self.running = False
            self.div_tog = 0
            self.theta = math.nan
            return 1, 0, math.nan

        # RELEASE
        if not self.running:
            self.running = True
            self.skip_toggle = False
            self.theta = self.release_theta(pvt, acq, trk, div_preset, time_s)
            return 1, self.div_tog, math.nan

        # DECISION
        noise = (self.p["divider"]["edge_noise_rms_s"] * self.rng.standard_normal()
                 + self.p["detector"]["noise_rms_s"] * self.rng.standard_normal())
        late = int(theta_now + noise > self.p["detector"]["threshold_s"])
        if not self.skip_toggle:
            self.div_tog ^= 1
        self.skip_toggle = False

        # PHASE AND CYCLE SLIPS
        # A divided edge more than half a period from its reference edge belongs to the
        # neighbouring one, so div_tog misses or gains a toggle.
        f = self.frequency(pvt, acq, trk, time_s)
        if self.output_delay_s:
            # The codes of the edge before hold until the new ones arrive.
            late_share = self.output_delay_s / self.period
            f = late_share * self.frequency(*codes_before, time_s) + (1.0 - late_share) * f
        self.theta += self.n_div / f - self.period
        self.theta += self.p["dco"]["walk_rms_s"] * self.rng.standard_normal()
        if abs(self.theta) > self.period / 2:
            self.theta -= math.copysign(self.period, self.theta)
            self.skip_toggle = True
            self.slips += 1
        return late, self.div_tog, theta_now
