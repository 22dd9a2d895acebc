import numpy as np
import pytest

from kauri import measure


def uneven_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    return np.cumsum(np.concatenate(([0.0], step * rng.uniform(0.5, 1.0, int(stop / step * 1.4)))))


# FILES

def test_wrdata_reads_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 -4\n")
    table = measure.read_wrdata(path, ["v(a)"])
    assert table["v(b)"][1] == -4 and table["time"][1] == 1e-9


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n1e-9 x\n", "time v(a)\n0 1\n1e-9\n", "0 1\n1 2\n", "time v(a)\n0 1\n"])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_wrdata_reads_a_dc_sweep_only_as_one(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" v-sweep i(vforce)\n 1.78 2e-6\n 1.82 -2e-6\n")
    assert measure.read_wrdata(path, ["i(vforce)"], scale="v-sweep")["v-sweep"][1] == 1.82
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_wrdata_missing_column_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 1\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(c)"])


# EDGES

def test_crossings_rising_and_falling():
    t = np.linspace(0, 1e-9, 2001)
    v = np.sin(2 * np.pi * 3e9 * t)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert rise[0] == pytest.approx(1 / 3e9, abs=1e-15)
    assert fall[0] == pytest.approx(0.5 / 3e9, abs=1e-15)


def test_crossings_bad_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], edge="up")


def test_frequency_of_uneven_samples():
    t = uneven_time(20e-9, 1e-12)
    v = 0.4 * np.sin(2 * np.pi * 3.2e9 * t + 0.3)
    assert measure.frequency(t, v, 2e-9, 18e-9) == pytest.approx(3.2e9, rel=2e-6)


def test_frequency_needs_cycles():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, np.sin(2 * np.pi * 1e9 * t), 0, 1e-9)


# PHASE, COUNT, TIE

def test_phase_error_sign():
    reference = np.arange(5) * 10e-9
    assert measure.phase_errors(reference, reference + 10e-12) == pytest.approx(np.full(5, 10e-12))
    assert measure.phase_errors(reference, reference - 4e-12) == pytest.approx(np.full(5, -4e-12))


def test_phase_error_missing_edge_fails():
    reference = np.arange(5) * 10e-9
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(reference, reference[:2])


def test_cycle_counts():
    fast = np.arange(200) * 0.3125e-9
    divided = np.array([1, 33, 65, 96]) * 0.3125e-9 + 0.1e-9
    assert list(measure.cycle_counts(fast, divided)) == [32, 32, 31]


def test_tie_pp_removes_drift():
    index = np.arange(64)
    edges = index * 312.5e-12 * 1.0001 + 1e-12 * np.sin(2 * np.pi * index / 8)
    assert measure.tie_pp(edges) == pytest.approx(2e-12, rel=0.02)


# SPUR

def phase_modulated(beta, amplitude=0.0, up=True):
    t = np.arange(0, 200e-9, 0.5e-12)
    modulation = beta * np.sin(2 * np.pi * 100e6 * t)
    carrier = 2 * np.pi * 3.2e9 * t
    signal = np.cos(carrier + modulation)
    if amplitude:
        shift = 2 * np.pi * 100e6 * t * (1 if up else -1)
        signal += amplitude * np.cos(carrier + shift)
    return t, signal


def test_spur_of_phase_modulation():
    t, v = phase_modulated(0.02)
    assert measure.spur_dbc(t, v, 3.2e9, 100e6, 20e-9, 180e-9) == pytest.approx(20 * np.log10(0.01), abs=0.2)


# The lower phase-modulation sideband has the opposite sign, so the added tone gives 0.011 above and 0.009 below.
@pytest.mark.parametrize("up, larger", [(True, 0.011), (False, 0.009)])
def test_spur_takes_larger_sideband(up, larger):
    t, v = phase_modulated(0.002, amplitude=0.01, up=up)
    assert measure.spur_dbc(t, v, 3.2e9, 100e6, 20e-9, 180e-9) == pytest.approx(20 * np.log10(larger), abs=0.2)


def test_spur_window_must_hold_whole_periods():
    t, v = phase_modulated(0.02)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(t, v, 3.2e9, 100e6, 20e-9, 175e-9)


# LOCK AND SIGN

def locked_record(cycles=20, offset=10e-12):
    errors = offset + np.tile([1e-12, -1e-12], cycles // 2)
    decisions = np.tile([1, 0], cycles // 2)
    return errors, decisions, np.full(cycles, 32), np.full(cycles, 30), np.ones(cycles, bool)


def test_lock_with_detector_offset():
    assert measure.lock_state(*locked_record(offset=10e-12)) == (True, [])


@pytest.mark.parametrize("what", ["spread", "offset", "run", "count", "code", "halving"])
def test_lock_each_failure(what):
    errors, decisions, counts, codes, normal = locked_record()
    if what == "spread":
        errors[-3] += 5e-12
    if what == "offset":
        errors += 6e-12
    if what == "run":
        decisions[-10:-1] = 1
    if what == "count":
        counts[-1] = 31
    if what == "code":
        codes[-5] = 63
    if what == "halving":
        normal[-16:-12] = False
    locked, reasons = measure.lock_state(errors, decisions, counts, codes, normal)
    assert not locked and len(reasons) == 1, reasons


def test_lock_fails_on_drift():
    errors, decisions, counts, codes, normal = locked_record()
    errors += np.arange(20) * 0.5e-12
    assert not measure.lock_state(errors, decisions, counts, codes, normal)[0]


def test_lock_run_of_eight_passes_nine_fails():
    errors, decisions, counts, codes, normal = locked_record()
    decisions[4:12] = 1
    decisions[12] = 0
    assert measure.lock_state(errors, decisions, counts, codes, normal)[0]
    decisions[12] = 1
    assert not measure.lock_state(errors, decisions, counts, codes, normal)[0]


def test_lock_needs_cycles_and_equal_arrays():
    with pytest.raises(measure.MeasureError):
        measure.lock_state(*(a[:10] for a in locked_record()))
    errors, decisions, counts, codes, normal = locked_record()
    with pytest.raises(measure.MeasureError):
        measure.lock_state(errors, decisions[:-1], counts, codes, normal)


def test_longest_run():
    assert measure.longest_run([1, 1, 0, 0, 0, 1]) == 3
    assert measure.longest_run([0, 1, 1, 1, 1]) == 4
    with pytest.raises(measure.MeasureError):
        measure.longest_run([])


def pull_in(start, threshold=4.5e-12):
    errors = threshold + start * np.array([5, 4, 3, 2, 1, -0.5, 0.5, -0.5]) * 1e-12
    decisions = (errors > threshold).astype(int)
    return errors, decisions, threshold


@pytest.mark.parametrize("start", [1, -1])
def test_correction_sign_right(start):
    assert measure.correction_sign_ok(*pull_in(start))


@pytest.mark.parametrize("start", [1, -1])
def test_correction_sign_swapped_decisions(start):
    errors, decisions, threshold = pull_in(start)
    assert not measure.correction_sign_ok(errors, 1 - decisions, threshold)


def test_correction_sign_taken_against_threshold():
    errors, decisions, threshold = pull_in(1, threshold=4.5e-12)
    # Judged against zero, the decisions at 5.5 to 6.5 ps would be called wrong; against the threshold they are right.
    assert measure.correction_sign_ok(errors, decisions, threshold)
    assert not measure.correction_sign_ok(errors - 10e-12, decisions, threshold)


def test_correction_sign_error_growing_fails():
    threshold = 4.5e-12
    errors = threshold + np.array([3, 4, 5, 6]) * 1e-12
    assert not measure.correction_sign_ok(errors, np.ones(4, int), threshold)


def test_correction_needs_clear_start_and_equal_arrays():
    errors, decisions, threshold = pull_in(1)
    with pytest.raises(measure.MeasureError):
        measure.correction_sign_ok(errors, decisions[:-1], threshold)
    with pytest.raises(measure.MeasureError):
        measure.correction_sign_ok(errors[4:], decisions[4:], threshold)


@pytest.mark.parametrize("sign", [1, -1])
def test_walk_threshold(sign):
    errors = (sign * np.arange(-6, 7) + 0.3) * 1e-12
    decisions = (errors > 2.0e-12).astype(int)
    assert measure.walk_threshold(errors, decisions) == pytest.approx(1.8e-12, abs=1e-16)


def test_walk_threshold_bad_records_fail():
    errors = np.arange(-6, 7) * 1e-12
    decisions = (errors > 0).astype(int)
    with pytest.raises(measure.MeasureError):
        measure.walk_threshold(errors, 1 - decisions)
    with pytest.raises(measure.MeasureError):
        measure.walk_threshold(errors, np.zeros(13, int))
    with pytest.raises(measure.MeasureError):
        measure.walk_threshold(np.abs(errors), decisions)


# POWER

def test_mean_power():
    t = np.linspace(0, 10e-9, 1001)
    current = 5e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert measure.mean_power(t, current, 1.8, 0, 10e-9) == pytest.approx(9e-3, rel=1e-4)


def test_mean_power_window_outside_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(t, np.ones(11), 1.8, 0, 11e-9)


# DCO TUNING FIGURES

def bands(step=0.0125, span=1.3, order=None):
    codes = np.arange(16) if order is None else np.array(order)
    capacitance = 2.0 + step * codes
    tops = 3.6e9 / np.sqrt(capacitance / 2.0)
    bottoms = tops * (1 - span * 0.5 * step / capacitance)
    return tops, bottoms


def test_band_overlap_known():
    tops, bottoms = bands()
    smallest, overlaps = measure.band_overlap_pct(tops, bottoms)
    steps = tops[:-1] - tops[1:]
    assert smallest == pytest.approx(((tops[1:] - bottoms[:-1]) / steps * 100).min(), rel=0.02)
    assert smallest == pytest.approx(30, abs=1.5)


def test_band_overlap_catches_swapped_bits():
    order = list(range(16))
    order[1], order[2] = order[2], order[1]
    tops, bottoms = bands(order=order)
    assert measure.band_overlap_pct(tops, bottoms)[0] < 0


def test_band_overlap_bad_input_fails():
    tops, bottoms = bands()
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct(tops, tops * 1.01)
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct(tops[::-1], bottoms[::-1])


def test_tracking_lsb():
    assert measure.tracking_lsb_ppm(3.2e9 * (1 + 63 * 26e-6), 3.2e9) == pytest.approx(26, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.tracking_lsb_ppm(3.2e9, 3.2e9 * 1.002)


def test_trap_law():
    law = (2 * np.pi) ** 2 / 12
    f0 = 3.2e9
    f50, f100, f200 = (f0 * (1 - law / n ** 2) for n in (50, 100, 200))
    assert measure.trap_law_error_ppm(f50, f100, f200) < 1
    assert measure.trap_law_error_ppm(f0 * (1 - 2 * law / 50 ** 2), f100, f200) > 1000
