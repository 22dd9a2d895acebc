import numpy as np
import pytest

from kauri import measure
from kauri.measure import MeasureError

F = 3.2e9
STEP = 5e-12


def ring(amplitude, stop=40e-9, frequency=F, step=STEP, harmonic=0.1):
    """A differential ring with a second harmonic, sampled at a slightly uneven step."""
    rng = np.random.default_rng(3)
    t = np.cumsum(np.concatenate(([0.0], step * rng.uniform(0.9, 1.0, int(stop / step * 1.12)))))
    t = t[t <= stop]
    phase = 2 * np.pi * frequency * t
    return t, amplitude(t) * (np.sin(phase) + harmonic * np.sin(2 * phase + 0.4))


def shape_peak(harmonic=0.1):
    x = np.linspace(0, 2 * np.pi, 200001)
    return np.ptp(np.sin(x) + harmonic * np.sin(2 * x + 0.4)) / 2


def envelope_of(t, v):
    edges = measure.fine_crossings(t, v)
    return measure.cycle_envelope(t, v, edges)


# RAW FILES

def raw_file(tmp_path, rows, names=("time", "v(p)"), points=None, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path = tmp_path / "run.raw"
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, "<f8").tobytes())
    return path


def test_binary_raw_reads_vectors(tmp_path):
    path = raw_file(tmp_path, [[0, 0.5], [1e-12, -0.25]])
    table = measure.read_raw_binary(path, ["p"])
    assert table["p"][1] == -0.25 and table["time"][1] == 1e-12


@pytest.mark.parametrize("rows, points", [([[0, 0.5], [1e-12, -0.25]], 3), ([[0, 0.5], [0, 0.2]], None),
                                          ([[0, 0.5], [1e-12, np.nan]], None), ([[0, 0.5]], None)])
def test_binary_raw_garbled_fails(tmp_path, rows, points):
    with pytest.raises(MeasureError):
        measure.read_raw_binary(raw_file(tmp_path, rows, points=points))


def test_binary_raw_missing_vector_or_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw_binary(raw_file(tmp_path, [[0, 1], [1, 2]]), ["n"])
    with pytest.raises(MeasureError):
        measure.read_raw_binary(tmp_path / "none.raw")


# CROSSINGS AND WINDOW FREQUENCY

def test_fine_crossings_place_edges_of_a_distorted_wave():
    t, v = ring(lambda t: np.ones_like(t), stop=5e-9)
    edges = measure.fine_crossings(t, v)
    cycle = 1 / F
    # the true rising crossings of sin(x) + 0.1 sin(2x + 0.4)
    x = np.linspace(-0.5, 0.5, 200001)
    shift = x[np.argmin(np.abs(np.sin(x) + 0.1 * np.sin(2 * x + 0.4)))] / (2 * np.pi * F)
    expected = np.arange(1, edges.size + 1) * cycle + shift
    assert np.max(np.abs(edges - expected)) < 2e-15


def test_window_frequency_with_known_drift():
    # frequency rising linearly by 40 ppm over the window: the halves differ by about 20 ppm
    start, span = 10e-9, 4e-9
    t = np.arange(0, 16e-9, 1e-13)
    slope = 40e-6 / span
    phase = 2 * np.pi * F * (t + slope * np.clip(t - start, 0, None) ** 2 / 2)
    edges = measure.fine_crossings(t, np.sin(phase))
    f, drift = measure.window_frequency(edges, start, start + span)
    assert f == pytest.approx(F * (1 + 20e-6), rel=2e-6)
    assert drift == pytest.approx(20e-6, rel=0.1)


def test_window_frequency_sign_of_falling_drift():
    t = np.arange(0, 8e-9, 1e-13)
    phase = 2 * np.pi * F * (t - 10e-6 / 8e-9 * t ** 2 / 2)
    _, drift = measure.window_frequency(measure.fine_crossings(t, np.sin(phase)), 0, 8e-9)
    assert drift == pytest.approx(-5e-6, rel=0.1)


def test_window_frequency_needs_edges():
    with pytest.raises(MeasureError):
        measure.window_frequency(np.arange(5) / F, 0, 1e-9)


# SUSTAINED OSCILLATION

def test_growing_ring_passes_and_times_its_start():
    # grows by e every 3 ns from 50 uV, limits at 0.7 V from about 30 ns
    t, v = ring(lambda t: 0.7 / (1 + (0.7 / 50e-6) * np.exp(-t / 3e-9)), stop=60e-9)
    middles, envelope = envelope_of(t, v)
    settled = measure.sustained_envelope(middles, envelope, (55e-9, 58e-9), start=0.0)
    assert settled == pytest.approx(0.7 * shape_peak(), rel=2e-3)
    # 90 % of a logistic from 50 uV: t = 3 ns * ln(9 * 0.7 / 50e-6)
    expected = 3e-9 * np.log(9 * (0.7 / 50e-6))
    assert measure.start_time(middles, envelope, 0.0, settled) == pytest.approx(expected, abs=0.4e-9)


def test_decaying_ring_fails():
    t, v = ring(lambda t: 0.05 * np.exp(-t / 1e-9), stop=8e-9)
    middles, envelope = envelope_of(t, v)
    with pytest.raises(MeasureError, match="decays"):
        measure.sustained_envelope(middles, envelope, (4e-9, 7e-9))


def test_slowly_decaying_ring_fails():
    t, v = ring(lambda t: 0.6 * np.exp(-t / 100e-9), stop=40e-9)
    middles, envelope = envelope_of(t, v)
    with pytest.raises(MeasureError, match="decays"):
        measure.sustained_envelope(middles, envelope, (30e-9, 33e-9))


def test_kicked_ring_that_holds_but_never_grew_fails():
    t, v = ring(lambda t: 0.5 + 0 * t, stop=20e-9)
    middles, envelope = envelope_of(t, v)
    assert measure.sustained_envelope(middles, envelope, (15e-9, 18e-9)) == pytest.approx(0.5 * shape_peak(), rel=2e-3)
    with pytest.raises(MeasureError, match="did not grow"):
        measure.sustained_envelope(middles, envelope, (15e-9, 18e-9), start=0.0)


def test_envelope_still_growing_fails():
    t, v = ring(lambda t: 1e-3 * np.exp(t / 3e-9), stop=12e-9)
    middles, envelope = envelope_of(t, v)
    with pytest.raises(MeasureError, match="grows"):
        measure.sustained_envelope(middles, envelope, (8e-9, 11e-9), start=0.0)


def test_start_time_never_reached_fails():
    with pytest.raises(MeasureError):
        measure.start_time(np.arange(10) * 1e-9, np.full(10, 0.1), 0.0, 0.5)


# SWING

def test_swing_takes_the_smaller_side():
    t, v = ring(lambda t: np.ones_like(t), stop=6e-9, harmonic=0)
    p, n = 0.8 + 0.42 * v, 0.8 - 0.40 * v
    edges = measure.fine_crossings(t, p - n)
    assert measure.swing_per_side(t, p, n, edges, (1e-9, 5e-9)) == pytest.approx(0.40, rel=3e-3)
    assert measure.swing_per_side(t, n, p, edges, (1e-9, 5e-9)) == pytest.approx(0.40, rel=3e-3)


def test_swing_from_short_record_fails():
    t, v = ring(lambda t: np.ones_like(t), stop=6e-9, harmonic=0)
    edges = measure.fine_crossings(t, v)
    with pytest.raises(MeasureError):
        measure.swing_per_side(t, v, -v, edges, (1e-9, 1.8e-9))
    with pytest.raises(MeasureError):
        measure.swing_per_side(t[:3], v[:3], -v[:3], edges, (0, 1e-9))


@pytest.mark.parametrize("spoil", ["nan", "length", "time"])
def test_swing_from_garbled_record_fails(spoil):
    t, v = ring(lambda t: np.ones_like(t), stop=6e-9, harmonic=0)
    edges = measure.fine_crossings(t, v)
    p, n = v.copy(), -v
    if spoil == "nan":
        p[400] = np.nan
    elif spoil == "length":
        p = p[:-5]
    else:
        t = t.copy()
        t[300] = t[299]
    with pytest.raises(MeasureError):
        measure.swing_per_side(t, p, n, edges, (1e-9, 5e-9))


# BINARY BANK STEPS

def bank(weights, f0=3.2e9):
    """Frequencies at 0 and each bit alone, and the exact frequency of every code, from unit loads."""
    codes = np.arange(1 << len(weights))
    loads = ((codes[:, None] >> np.arange(len(weights))) & 1) @ np.array(weights)
    exact = f0 / np.sqrt(1 + loads)
    return {code: exact[code] for code in [0] + [1 << b for b in range(len(weights))]}, exact


def test_binary_steps_of_an_exact_bank():
    weights = [5e-5 * 2 ** b for b in range(6)]
    frequencies, exact = bank(weights)
    steps = measure.binary_steps_ppm(frequencies, 6)
    assert steps == pytest.approx((exact[:-1] - exact[1:]) / ((exact[:-1] + exact[1:]) / 2) * 1e6, rel=1e-9)
    assert steps.min() == pytest.approx(25, rel=0.01) and steps.max() == pytest.approx(25, rel=0.01)


def test_binary_steps_light_bit_0_and_heavy_bit_5():
    # every even step is bit 0 (18.75 ppm); 31 to 32 is 48 - 30.75 units
    weights = [5e-5 * 2 ** b for b in range(6)]
    weights[0] *= 0.75
    weights[5] *= 1.5
    steps = measure.binary_steps_ppm(bank(weights)[0], 6)
    assert np.argmin(steps) % 2 == 0 and steps.min() == pytest.approx(0.75 * 25, rel=0.01)
    assert np.argmax(steps) == 31 and steps.max() == pytest.approx(25 * 17.25, rel=0.01)


def test_binary_steps_heavy_bit_0():
    # bit 0 at 1.4 units: the even steps are largest, every carry is 0.6 units
    weights = [5e-5 * 2 ** b for b in range(6)]
    weights[0] *= 1.4
    steps = measure.binary_steps_ppm(bank(weights)[0], 6)
    assert np.argmax(steps) % 2 == 0 and steps.max() == pytest.approx(1.4 * 25, rel=0.01)
    assert np.argmin(steps) % 2 == 1 and steps.min() == pytest.approx(0.6 * 25, rel=0.01)


def test_binary_steps_missing_bit_or_bad_input_fails():
    frequencies, _ = bank([1e-4, 2e-4, 4e-4])
    with pytest.raises(MeasureError):
        measure.binary_steps_ppm({k: v for k, v in frequencies.items() if k != 2}, 3)
    with pytest.raises(MeasureError):
        measure.binary_steps_ppm({**frequencies, 4: -1.0}, 3)


# REPEATED STEPS

STEP_PPM = 15.3


def alternating(count, error=lambda index: 0.0, low=31, f0=3.0e9, step=STEP_PPM, first_high=True):
    """Windows alternating between low + 1 and low, each off by error(index) ppm."""
    windows = []
    for index in range(count):
        code = low + 1 if (index % 2 == 0) == first_high else low
        frequency = f0 * (1 - step * 1e-6 * (code - low)) * (1 + error(index) * 1e-6)
        windows.append((code, frequency))
    return windows


def exact(step=STEP_PPM):
    return step / (1 - step * 1e-6 / 2)


@pytest.mark.parametrize("count", [4, 6, 12])
def test_repeated_step_of_a_clean_record(count):
    step, scatter, error = measure.repeated_step_ppm(alternating(count))
    assert step == pytest.approx(exact(), abs=1e-6) and scatter < 1e-6 and error < 1e-6


@pytest.mark.parametrize("first_high", [True, False])
def test_repeated_step_under_a_linear_drift(first_high):
    step, _, _ = measure.repeated_step_ppm(alternating(6, lambda index: 3.0 * index, first_high=first_high))
    assert step == pytest.approx(exact(), abs=0.05)


def test_repeated_step_under_a_settling_tail():
    # the change into the record leaves 5 ppm that decays with a time constant of two windows
    step, _, _ = measure.repeated_step_ppm(alternating(6, lambda index: 5.0 * np.exp(-(index + 0.5) / 2)))
    assert step == pytest.approx(exact(), abs=0.05)


def test_repeated_step_averages_a_window_error():
    # +-0.8 ppm a window (fixed seed): 200 windows at each code average it to within 0.05 ppm
    errors = np.random.default_rng(7).uniform(-0.8, 0.8, 400)
    step, scatter, error = measure.repeated_step_ppm(alternating(400, lambda index: errors[index]))
    assert step == pytest.approx(exact(), abs=0.05)
    # uniform errors have sigma 0.8 / sqrt(3); a window against its neighbours has 1.5 times the variance
    assert scatter == pytest.approx(0.8 / np.sqrt(3) * np.sqrt(1.5), rel=0.1)
    assert error == pytest.approx(0.8 / np.sqrt(3) * np.sqrt((8 * 200 - 11) / (4 * 199 ** 2)), rel=0.1)


def test_repeated_step_error_covers_a_short_noisy_record():
    errors = np.random.default_rng(11).uniform(-0.8, 0.8, 6)
    step, scatter, error = measure.repeated_step_ppm(alternating(6, lambda index: errors[index]))
    assert 0.1 < scatter < 2 and 0.05 < error < scatter
    assert abs(step - exact()) < 3 * error


def test_repeated_step_swapped_windows_give_the_opposite_sign():
    windows = alternating(6, lambda index: 3.0 * index + 0.4 * (-1) ** (index // 2))
    step, scatter, error = measure.repeated_step_ppm(windows)
    swapped = [(63 - code, frequency) for code, frequency in windows]  # 32 and 31 exchanged
    back = measure.repeated_step_ppm([(code - 31, frequency) for code, frequency in swapped])
    assert back == pytest.approx((-step, scatter, error))
    assert step > 0 and back[0] < 0


def test_repeated_step_reads_a_larger_step_in_both_orders():
    high, _, _ = measure.repeated_step_ppm(alternating(6, step=38.0))
    low, _, _ = measure.repeated_step_ppm(alternating(6, step=15.0, first_high=False))
    assert high == pytest.approx(exact(38.0), abs=1e-6) and low == pytest.approx(exact(15.0), abs=1e-6)


@pytest.mark.parametrize("spoil", ["missing", "odd", "few", "nan", "negative", "codes", "three", "shape", "text"])
def test_repeated_step_of_a_garbled_record_fails(spoil):
    windows = alternating(6)
    if spoil == "missing":
        windows = windows[:2] + windows[3:] + [windows[1]]
    elif spoil == "odd":
        windows = windows[:5]
    elif spoil == "few":
        windows = windows[:2]
    elif spoil == "nan":
        windows[2] = (windows[2][0], float("nan"))
    elif spoil == "negative":
        windows[3] = (windows[3][0], -windows[3][1])
    elif spoil == "codes":
        windows = [(code * 2, frequency) for code, frequency in windows]
    elif spoil == "three":
        windows[4] = (33, windows[4][1])
    elif spoil == "shape":
        windows = [frequency for _, frequency in windows]
    else:
        windows[0] = ("high", windows[0][1])
    with pytest.raises(MeasureError):
        measure.repeated_step_ppm(windows)


# GRID-CORRECTED RECORDS

GRID = 5e-12
GRID_ERROR = 2e-15  # edge error at the low band at 125 C, before the fit


def grid_record(count, error=lambda index: 0.0, f0=3.7557e9, step=30.0, first_high=True, hold=1.5e-9, window=4e-9):
    """Edges of windows alternating between codes 32 and 31, each off by error(index) ppm, on a time grid
    that restarts at every change, with an edge error periodic in the edge's place within its step."""
    samples, edges, spans, codes, phase = [], [], [], [], 0.0
    for index in range(count):
        code = 32 if (index % 2 == 0) == first_high else 31
        frequency = f0 * (1 - step * 1e-6 * (code - 31)) * (1 + error(index) * 1e-6)
        change = index * (hold + window)
        grid = change + GRID * np.arange(int(round((hold + window) / GRID)))
        cycles = np.arange(np.ceil(phase), phase + (hold + window) * frequency)
        true = change + (cycles - phase) / frequency
        place = (true - change) / GRID % 1
        samples.append(grid)
        edges.append(true + GRID_ERROR * (np.sin(2 * np.pi * place) + 0.5 * np.cos(4 * np.pi * place + 0.3)))
        spans.append((change + hold, change + hold + window))
        codes.append(code)
        phase += (hold + window) * frequency
    samples.append([count * (hold + window)])
    return np.concatenate(edges), np.concatenate(samples), spans, codes


def grid_step(count, **options):
    edges, samples, spans, codes = grid_record(count, **options)
    frequencies = measure.grid_window_frequencies(edges, samples, spans)
    return measure.repeated_step_ppm(list(zip(codes, frequencies)))


def test_grid_fit_removes_the_beat_that_a_window_line_keeps():
    edges, samples, spans, _ = grid_record(6, first_high=False)
    true = 3.7557e9 * (1 - 30e-6 * (np.arange(6) % 2 == 1))
    plain = np.array([measure.window_frequency(edges, *span)[0] for span in spans])
    fitted = measure.grid_window_frequencies(edges, samples, spans)
    assert np.max(np.abs(plain / true - 1)) * 1e6 > 0.2
    assert np.max(np.abs(fitted / true - 1)) * 1e6 < 1e-3


def test_grid_step_of_a_clean_record():
    step, scatter, error = grid_step(10)
    assert step == pytest.approx(exact(30.0), abs=0.01) and error < 0.01


def test_grid_step_under_a_linear_drift():
    step, _, _ = grid_step(10, error=lambda index: 3.0 * index)
    assert step == pytest.approx(exact(30.0), abs=0.05)


def test_grid_step_under_a_settling_tail():
    step, _, _ = grid_step(10, error=lambda index: 5.0 * np.exp(-(index + 0.5) / 2))
    assert step == pytest.approx(exact(30.0), abs=0.05)


def test_grid_step_averages_a_window_error():
    # +-0.4 ppm a window, the largest scatter seen on the walks, and a period close to 53 1/3 steps
    errors = np.random.default_rng(5).uniform(-0.4, 0.4, 200)
    step, scatter, error = grid_step(200, error=lambda index: errors[index], f0=3.75e9, hold=1e-9, window=2.8e-9)
    assert step == pytest.approx(exact(30.0), abs=0.05)
    assert scatter == pytest.approx(0.4 / np.sqrt(3) * np.sqrt(1.5), rel=0.15) and error < 0.05


def test_grid_step_swapped_windows_give_the_opposite_sign():
    forward = grid_step(10, error=lambda index: 0.3 * (-1) ** (index // 2))
    edges, samples, spans, codes = grid_record(10, error=lambda index: 0.3 * (-1) ** (index // 2))
    frequencies = measure.grid_window_frequencies(edges, samples, spans)
    back = measure.repeated_step_ppm([(63 - code, frequency) for code, frequency in zip(codes, frequencies)])
    assert back == pytest.approx((-forward[0], forward[1], forward[2]))
    assert forward[0] > 0 > back[0]


@pytest.mark.parametrize("spoil", ["empty", "short", "overlap", "order", "nan", "samples", "outside", "pairs"])
def test_grid_fit_of_a_garbled_record_fails(spoil):
    edges, samples, spans, _ = grid_record(4)
    if spoil == "empty":
        spans[2] = (spans[2][0], spans[2][0] + 0.2e-9)
    elif spoil == "short":
        edges = edges[edges < spans[3][0] + 1e-9]
    elif spoil == "overlap":
        spans[1] = (spans[0][0] + 1e-9, spans[1][1])
    elif spoil == "order":
        spans = spans[::-1]
    elif spoil == "nan":
        edges[5] = np.nan
    elif spoil == "samples":
        samples = samples[::-1]
    elif spoil == "outside":
        samples = samples[samples > 1e-9]
    else:
        spans = [start for start, _ in spans]
    with pytest.raises(MeasureError):
        measure.grid_window_frequencies(edges, samples, spans)


# DRIVERS

def driver_sweep(rail, ohm, level=None, points=9, span=0.02):
    """A forced-output sweep around rail of a driver whose own level is level (rail unless given)."""
    voltage = np.linspace(rail - span, rail + span, points)
    return voltage, ((rail if level is None else level) - voltage) / ohm


@pytest.mark.parametrize("rail, ohm", [(1.8, 2100.0), (0.0, 570.0), (1.62, 35.0)])
def test_rail_resistance_of_a_linear_driver(rail, ohm):
    voltage, current = driver_sweep(rail, ohm)
    assert measure.rail_resistance(voltage, current, rail) == pytest.approx(ohm, rel=1e-9)


def test_rail_resistance_reads_the_slope_not_the_level():
    voltage, current = driver_sweep(1.8, 500.0, level=1.805)
    assert measure.rail_resistance(voltage, current, 1.8) == pytest.approx(500.0)


@pytest.mark.parametrize("case", ["sign", "outside", "short", "nan", "unequal", "falling", "away"])
def test_rail_resistance_rejects_a_bad_sweep(case):
    voltage, current = driver_sweep(1.8, 500.0)
    rail = 1.8
    if case == "sign":
        current = -current
    elif case == "outside":
        rail = 1.9
    elif case == "short":
        voltage, current = voltage[:2], current[:2]
    elif case == "nan":
        current[3] = np.nan
    elif case == "unequal":
        current = current[:-1]
    elif case == "falling":
        voltage, current = voltage[::-1], current[::-1]
    elif case == "away":
        voltage, current = driver_sweep(1.8, 500.0, level=1.9)
    with pytest.raises(MeasureError):
        measure.rail_resistance(voltage, current, rail)
