import numpy as np

from kauri.plant import check, code_frequency

C_SI = 2.0 * np.pi
TRK_TOP = 63
KP_UNIT = 1 / 8  # Kp register step in tracking LSB
BAND = (1e4, 50e6)  # random-jitter integration band


class ModelError(RuntimeError):
    """Parameters or records that the model can't use."""


# PLANT

def check_plant(parameters):
    """Raises ModelError on a plant dict that lacks a key of the shared schema."""
    try:
        check(parameters)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(str(error)) from None
    if "l_white_1mhz_dbc" not in parameters["dco"]:
        raise ModelError("plant parameter dco.l_white_1mhz_dbc is missing")


def frequency(parameters, pvt, acq, trk):
    return code_frequency(parameters, pvt, acq, trk)


def tracking_code(plant, pvt, acq, target):
    """Fractional tracking code that puts the DCO on target at pvt and acq, or None out of range."""
    low, high = frequency(plant, pvt, acq, 0), frequency(plant, pvt, acq, TRK_TOP)
    if not high <= target <= low:
        return None
    codes = np.arange(TRK_TOP + 1)
    freqs = np.array([frequency(plant, pvt, acq, c) for c in codes])
    return float(np.interp(-target, -freqs, codes))


def lock_codes(plant, target=None):
    """The codes a calibration ends at: the pvt and acq whose tracking code lies nearest mid range."""
    target = target or plant["f_ref_hz"] * plant["n_div"]
    best = None
    for pvt in range(16):
        for acq in range(32):
            trk = tracking_code(plant, pvt, acq, target)
            if trk is not None and (best is None or abs(trk - 31.5) < abs(best[2] - 31.5)):
                best = (pvt, acq, trk)
    if best is None:
        raise ModelError(f"{target / 1e9:.4f} GHz is out of the DCO's range")
    return best


def nearest_codes(plant, target=None):
    """The end of the DCO's range nearest target, where a calibration that can't reach it stops."""
    target = target or plant["f_ref_hz"] * plant["n_div"]
    ends = [(pvt, acq, trk) for pvt in range(16) for acq in range(32) for trk in (0, TRK_TOP)]
    return min(ends, key=lambda codes: abs(frequency(plant, *codes) - target))


def tracking_step_s(plant, codes):
    """Phase step at the detector per tracking LSB per reference cycle, over the four codes about the lock."""
    pvt, acq, trk = codes
    low = int(np.clip(np.floor(trk) - 2, 0, TRK_TOP - 4))
    f_low, f_high = frequency(plant, pvt, acq, low), frequency(plant, pvt, acq, low + 4)
    relative = (f_low - f_high) / 4 / (0.5 * (f_low + f_high))
    return relative / plant["f_ref_hz"]


def local_step_s(plant, pvt, acq, trk):
    """Phase step per reference cycle of the one-code tracking step from trk (rounded down) up.

    The weights are per bit, so a carry can step much further than the mean.
    """
    low = int(np.clip(np.floor(trk), 0, TRK_TOP - 1))
    f_low, f_high = frequency(plant, pvt, acq, low), frequency(plant, pvt, acq, low + 1)
    return (f_low - f_high) / (0.5 * (f_low + f_high)) / plant["f_ref_hz"]


def step_extremes(plant, pvt, acq):
    """Smallest and largest one-code tracking steps (s) over the bank at pvt and acq, with their lower codes."""
    steps = [local_step_s(plant, pvt, acq, code) for code in range(TRK_TOP)]
    low, high = int(np.argmin(steps)), int(np.argmax(steps))
    return (steps[low], low), (steps[high], high)


# TRACKING GEAR, CYCLE BY CYCLE

def tracking_run(step_s, kp, ki_shift, cycles, seed, input_noise_s=0.0, walk_s=0.0, theta0_s=0.0, delta_s=0.0):
    """Phase error at the detector over a tracking-gear run of the sign loop, threshold at zero.

    The code set by the decision at edge k holds from edge k + 1, so it moves theta at edge k + 2.
    delta_s is the per-cycle phase drift of the held code, which the integrator must take up.
    """
    rng = np.random.default_rng(seed)
    kp_lsb = kp * KP_UNIT
    ki = 2.0 ** -ki_shift
    theta = np.empty(cycles)
    theta[0] = theta0_s
    integral, residue, code = 0.0, 0.0, 0.0
    for k in range(cycles - 1):
        late = theta[k] + input_noise_s * rng.standard_normal() > 0
        error = -1.0 if late else 1.0  # late: the DCO is slow, so the code must fall

        # The code in cycle k to k + 1 came from the decision at edge k - 1
        theta[k + 1] = theta[k] + step_s * code + delta_s + walk_s * rng.standard_normal()
        y = kp_lsb * error + integral
        integral += ki * error
        wanted = y + residue
        code = np.floor(wanted)
        residue = wanted - code
    return theta


def limit_cycle_sigma(step_s, kp, ki_shift, input_noise_s, walk_s, cycles=20000, seed=7):
    """rms phase error at the detector, limit cycle and noise together, the sigma of the linearisation."""
    theta = tracking_run(step_s, kp, ki_shift, cycles, seed, input_noise_s, walk_s)
    steady = theta[cycles // 4:]
    return float(np.sqrt(np.mean((steady - steady.mean()) ** 2) + input_noise_s ** 2))


# LINEARISED LOOP

def detector_gain(sigma_s):
    """Da Dalt's gain of a sign detector driven by Gaussian jitter of rms sigma, per second."""
    if sigma_s <= 0:
        raise ModelError("sigma must be positive")
    return np.sqrt(2.0 / np.pi) / sigma_s


def open_loop(f, gain, step_s, kp, ki_shift, f_ref):
    """Open-loop gain at frequencies f: detector, PI filter, one cycle of latency and the DCO's integration."""
    z = np.exp(1j * C_SI * np.asarray(f, float) / f_ref)
    zi = 1.0 / z
    controller = kp * KP_UNIT + 2.0 ** -ki_shift * zi / (1.0 - zi)
    return gain * step_s * controller * zi * zi / (1.0 - zi)


def closed_loop(f, gain, step_s, kp, ki_shift, f_ref):
    """Jitter transfer H (reference to output) and error transfer E = 1 - H."""
    loop = open_loop(f, gain, step_s, kp, ki_shift, f_ref)
    return loop / (1.0 + loop), 1.0 / (1.0 + loop)


def bandwidth_and_peaking(gain, step_s, kp, ki_shift, f_ref):
    f = np.logspace(3, np.log10(f_ref / 2), 4000)
    transfer = np.abs(closed_loop(f, gain, step_s, kp, ki_shift, f_ref)[0])
    above = np.nonzero(transfer >= 1 / np.sqrt(2))[0]
    if above.size == 0 or above[-1] == f.size - 1:
        raise ModelError("the closed loop has no -3 dB point below half the reference rate")
    last = above[-1]
    share = (transfer[last] - 1 / np.sqrt(2)) / (transfer[last] - transfer[last + 1])
    bandwidth = f[last] * (f[last + 1] / f[last]) ** share
    return float(bandwidth), float(20 * np.log10(transfer.max()))


# NOISE

def reference_l(f):
    """Assumed reference source: -130 dBc/Hz at 10 kHz falling 10 dB a decade to a -150 dBc/Hz floor."""
    return 10 * np.log10(1e-13 * 1e4 / f + 1e-15)


def dco_l(plant, f):
    """DCO phase noise: the white-noise part at 1 MHz, 20 dB a decade, and 30 dB a decade below the flicker corner."""
    dco = plant["dco"]
    return dco["l_white_1mhz_dbc"] + 20 * np.log10(1e6 / f) + 10 * np.log10(1.0 + dco["flicker_corner_hz"] / f)


def time_psd(l_dbc, carrier):
    """One-sided PSD of time error (s^2/Hz) from single-sideband phase noise in dBc/Hz."""
    return 2.0 * 10 ** (np.asarray(l_dbc) / 10) / (C_SI * carrier) ** 2


def white_psd(rms_s, rate):
    """One-sided PSD of a white time error of rms_s sampled at rate."""
    return np.full_like(rate, 0.0) + 2.0 * rms_s ** 2 / rate


def noise_budget(plant, gain, step_s, kp, ki_shift, points=2000):
    """Output time-error PSD by source and each source's rms over the band: an estimate from device noise."""
    f_ref = plant["f_ref_hz"]
    carrier = f_ref * plant["n_div"]
    f = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), points)
    high, low = closed_loop(f, gain, step_s, kp, ki_shift, f_ref)
    high, low = np.abs(high) ** 2, np.abs(low) ** 2
    rate = np.full_like(f, f_ref)
    quantisation = step_s / np.sqrt(12)
    sources = {
        "reference": high * time_psd(reference_l(f), f_ref),
        "detector": high * white_psd(plant["detector"]["noise_rms_s"], rate),
        "divider": high * white_psd(plant["divider"]["edge_noise_rms_s"], rate),
        "dco": low * time_psd(dco_l(plant, f), carrier),
        "quantisation": low * white_psd(quantisation, rate),
        "outbuf": white_psd(plant["outbuf"]["noise_rms_s"], np.full_like(f, carrier)),
    }
    shares = {name: float(np.sqrt(np.trapezoid(psd, f))) for name, psd in sources.items()}
    total = float(np.sqrt(sum(value ** 2 for value in shares.values())))
    return f, sources, shares, total


def to_dbc(psd, carrier):
    return 10 * np.log10(psd * (C_SI * carrier) ** 2 / 2.0)


# LINEAR FIGURES

def tracking_figures(plant, kp=3, ki_shift=8):
    """Bandwidth, peaking, the self-consistent sigma and the random jitter at the corner's lock codes.

    A DCO that can't reach the target is judged at the end of its range nearest it, and reaches is False.
    """
    check_plant(plant)
    try:
        codes, reaches = lock_codes(plant), True
    except ModelError:
        codes, reaches = nearest_codes(plant), False
    step_s = tracking_step_s(plant, codes)
    input_noise = np.hypot(plant["detector"]["noise_rms_s"], plant["divider"]["edge_noise_rms_s"])
    sigma = limit_cycle_sigma(step_s, kp, ki_shift, input_noise, plant["dco"]["walk_rms_s"])
    gain = detector_gain(sigma)
    bw, peaking = bandwidth_and_peaking(gain, step_s, kp, ki_shift, plant["f_ref_hz"])
    f, sources, shares, total = noise_budget(plant, gain, step_s, kp, ki_shift)

    # BANDWIDTH AT THE EXTREME LOCAL STEPS
    extremes = {}
    for name, (local, code) in zip(("min", "max"), step_extremes(plant, codes[0], codes[1])):
        local_sigma = limit_cycle_sigma(local, kp, ki_shift, input_noise, plant["dco"]["walk_rms_s"])
        extremes[f"step_{name}_s"] = local
        extremes[f"step_{name}_code"] = code
        extremes[f"bw_step_{name}_hz"] = bandwidth_and_peaking(detector_gain(local_sigma), local, kp, ki_shift,
                                                                plant["f_ref_hz"])[0]
    return {"codes": codes, "reaches": reaches, "step_s": step_s, "sigma_s": sigma, "gain": gain, "bw_hz": bw, "peaking_db": peaking,
            "rj_s": total, "shares": shares, "f": f, "sources": sources, **extremes}


# STEP RESPONSE AGAINST TRANSISTORS

def first_crossing(errors):
    """Cycles to the first sign change of errors, interpolated, or None when it never changes sign."""
    errors = np.asarray(errors, float)
    if errors.size < 2 or errors[0] == 0:
        raise ModelError("a step response needs two or more cycles and a non-zero start")
    sign = np.sign(errors[0])
    for k in range(1, errors.size):
        if np.sign(errors[k]) != sign:
            return k - 1 + errors[k - 1] / (errors[k - 1] - errors[k])
    return None


def step_error_pct(model, transistors):
    """The larger of the crossing-time and rms-trajectory differences, in % (errors about the threshold).

    Returns the figure and its two parts. When neither record crosses, the crossing part is 0: both
    agree that the error keeps its sign over the run.
    """
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if model.shape != transistors.shape or model.size < 4:
        raise ModelError("the two records must be equal and four or more cycles long")
    initial = abs(transistors[0])
    if initial == 0:
        raise ModelError("the transistor record starts at zero error")
    crossing_model, crossing_transistors = first_crossing(model), first_crossing(transistors)
    if crossing_model is None and crossing_transistors is None:
        crossing = 0.0
    elif crossing_model is None or crossing_transistors is None:
        crossing = 100.0
    else:
        crossing = 100.0 * abs(crossing_model - crossing_transistors) / crossing_transistors
    rms = 100.0 * float(np.sqrt(np.mean((model - transistors) ** 2))) / initial
    return max(crossing, rms), crossing, rms


def loop_plant(f_target, preset, lsb, threshold_s, f_ref=100e6, n_div=32):
    """A noiseless plant with a loop run's own fractional preset, tracking LSB and threshold.

    Only the tracking bank moves it. Its binary weights give -lsb of frequency a code.
    """
    weight = 2.0 * lsb
    return {
        "corner": "loop", "f_ref_hz": f_ref, "n_div": n_div,
        "dco": {"f0_hz": f_target * np.sqrt(1.0 + weight * preset),
                "weights": {"pvt": [0.0] * 4, "acq": [0.0] * 5, "trk": [weight * 2 ** bit for bit in range(6)]},
                "walk_rms_s": 0.0, "l_1mhz_dbc": -200.0, "l_white_1mhz_dbc": -200.0, "flicker_corner_hz": 0.0},
        "detector": {"threshold_s": threshold_s, "noise_rms_s": 0.0},
        "divider": {"delay_s": 0.0, "release_delay_s": 0.0, "edge_noise_rms_s": 0.0},
        "outbuf": {"noise_rms_s": 0.0},
        "wake": {"start_s": 0.0, "offset_ppm": 0.0, "tau_s": 1e-9},
        "drift_ppm": 0.0,
        "assumed": ["noiseless: the transistor run it is compared with has no device noise"],
    }
