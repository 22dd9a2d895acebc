import numpy as np
import pytest

from kauri import fit_dco
from kauri.measure import MeasureError

# A two-point ASCII raw file, written by hand in the layout ngspice uses
SNAPSHOT = (
    'Title: dco settling settle\n'
    'Date: test case\n'
    'Plotname: Transient Analysis\n'
    'Flags: real\n'
    'No. Variables: 6\n'
    'No. Points: 2\n'
    'Variables:\n'
    '\t0\ttime\ttime\n'
    '\t1\tv(p)\tvoltage\n'
    '\t2\tv(n)\tvoltage\n'
    '\t3\tv(m.xa.msky130#body)\tvoltage\n'
    '\t4\ti(l.xdco.xcoil.lp)\tcurrent\n'
    '\t5\ti(lfeed_a)\tcurrent\n'
    'Values:\n'
    ' 0\t0.000000000000000e+00\n'
    '\t7.000000000000000e-01\n'
    '\t7.000000000000000e-01\n'
    '\t0.000000000000000e+00\n'
    '\t-2.500000000000000e-03\n'
    '\t6.900000000000000e-03\n'
    '\n'
    ' 1\t1.000000000000000e-11\n'
    '\t1.05\n'
    '\t0.35\n'
    '\t1.800000000000000e+00\n'
    '\t3.100000000000000e-03\n'
    '\t7.000000000000000e-03\n'
    '\n'
)
LAW_WEIGHTS = {"pvt": 0.026, "acq": 0.0043, "trk": 6.0e-5}


def law_results(f0=3.5e9, bank=LAW_WEIGHTS, sets=fit_dco.LAW_SETS):
    return {codes: f0 / np.sqrt(1 + sum(w * c for w, c in zip(bank.values(), codes))) for codes in sets}


# FREQUENCY LAW

def test_law_recovers_known_weights():
    f0, weights, residual = fit_dco.fit_law(law_results())
    assert f0 == pytest.approx(3.5e9, rel=1e-9)
    for bank, weight in LAW_WEIGHTS.items():
        assert weights[bank] == pytest.approx([weight * 2 ** bit for bit in range(fit_dco.BANK_WIDTHS[bank])], rel=1e-6)
    assert residual < 1e-3


def test_law_keeps_the_banks_apart():
    swapped = {"pvt": LAW_WEIGHTS["acq"], "acq": LAW_WEIGHTS["pvt"], "trk": LAW_WEIGHTS["trk"]}
    _, weights, _ = fit_dco.fit_law(law_results(bank=swapped))
    assert weights["pvt"][0] == pytest.approx(LAW_WEIGHTS["acq"], rel=1e-6)
    assert weights["acq"][0] == pytest.approx(LAW_WEIGHTS["pvt"], rel=1e-6)


def test_law_residual_shows_a_misfit():
    results = law_results()
    results[(15, 31, 0)] *= 1 + 20e-6
    _, _, residual = fit_dco.fit_law(results)
    assert 3 < residual < 20


def test_law_keeps_f0_at_code_0():
    results = law_results()
    results[(15, 0, 0)] *= 1 - 300e-6
    f0, _, residual = fit_dco.fit_law(results)
    assert f0 == results[(0, 0, 0)]
    assert 50 < residual < 300
    del results[(0, 0, 0)]
    with pytest.raises(MeasureError):
        fit_dco.fit_law(results)


@pytest.mark.parametrize("sets", [
    [(0, 0, 0), (15, 31, 0), (15, 31, 63), (0, 0, 63)],
    [(0, 0, 0), (0, 0, 63), (15, 31, 0), (15, 31, 63), (8, 16, 32)],
])
def test_law_needs_separable_sets(sets):
    with pytest.raises(MeasureError):
        fit_dco.fit_law(law_results(sets=sets))


def test_law_rejects_a_bad_frequency():
    results = law_results()
    results[(8, 16, 32)] = -1.0
    with pytest.raises(MeasureError):
        fit_dco.fit_law(results)


def test_tracking_lsb_follows_the_load():
    weights = {bank: [w * 2 ** bit for bit in range(fit_dco.BANK_WIDTHS[bank])] for bank, w in LAW_WEIGHTS.items()}
    top = fit_dco.tracking_lsb(weights, (0, 0, 0))
    bottom = fit_dco.tracking_lsb(weights, (15, 31, 63))
    assert top == pytest.approx(1 - 1 / np.sqrt(1 + 6e-5), rel=1e-9)
    load = 1 + 15 * 0.026 + 31 * 0.0043 + 63 * 6e-5
    assert bottom == pytest.approx(1 - np.sqrt(load / (load + 6e-5)), rel=1e-9)
    assert bottom < top


# WINDOW FIGURES

def test_window_frequency_and_drift():
    t = np.arange(0, 10e-9, 1e-12)
    f = 3.2e9 * (1 + 10e-6 * t / 10e-9)
    phase = 2 * np.pi * np.cumsum(f) * 1e-12
    p, n = 0.7 + 0.3 * np.sin(phase), 0.7 - 0.3 * np.sin(phase)
    frequency, drift, swing, current = fit_dco.window_figures(t, p, n, np.full_like(t, 6e-3), (3e-9, 9e-9))
    assert frequency == pytest.approx(3.2e9 * (1 + 6e-6), rel=1e-6)
    assert drift == pytest.approx(3e-6, rel=0.15)
    assert swing == pytest.approx(0.3, rel=1e-3)
    assert current == pytest.approx(6e-3)


def test_window_without_cycles_fails():
    t = np.linspace(0, 10e-9, 1000)
    flat = np.full_like(t, 0.7)
    with pytest.raises(MeasureError):
        fit_dco.window_figures(t, flat, flat, flat)


# RAW FILES AND SNAPSHOTS

@pytest.fixture
def snapshot(tmp_path):
    path = tmp_path / "snapshot.raw"
    path.write_text(SNAPSHOT)
    return path


def test_raw_reads_every_vector(snapshot):
    vectors = fit_dco.read_raw(snapshot)
    assert set(vectors) == {"time", "v(p)", "v(n)", "v(m.xa.msky130#body)", "i(l.xdco.xcoil.lp)", "i(lfeed_a)"}
    assert vectors["v(p)"][-1] == pytest.approx(1.05)
    assert vectors["i(l.xdco.xcoil.lp)"][0] == pytest.approx(-2.5e-3)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.replace("1.05", "x"),
    lambda text: text.replace("Variables:", "Names:"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
])
def test_raw_garbled_fails(tmp_path, edit):
    path = tmp_path / "bad.raw"
    path.write_text(edit(SNAPSHOT))
    with pytest.raises(MeasureError):
        fit_dco.read_raw(path)


def test_snapshot_sets_nodes_and_coil_currents(snapshot):
    ics, alters = fit_dco.snapshot(fit_dco.read_raw(snapshot))
    assert ".ic v(p)=1.05" in ics and ".ic v(n)=0.35" in ics
    assert not any("#" in line for line in ics)
    assert alters == ["alter @l.xdco.xcoil.lp[ic]=0.0031", "alter @lfeed_a[ic]=0.007"]


def test_snapshot_without_tank_fails(snapshot):
    vectors = fit_dco.read_raw(snapshot)
    del vectors["v(p)"]
    with pytest.raises(fit_dco.FitError):
        fit_dco.snapshot(vectors)


def test_testbench_sets_sources_and_start():
    text = fit_dco.testbench({"trk5": "1.8000", "dco_en": "pwl(0 0 1n 1.8)"}, [".ic v(p)=1"])
    assert "vset_trk5 set_trk5 0 1.8000" in text and "vset_dco_en set_dco_en 0 pwl(0 0 1n 1.8)" in text
    assert ".ic v(p)=1" in text and "vdd/2+" not in text
    with pytest.raises(fit_dco.FitError):
        fit_dco.testbench({"nokit": "0"})


def test_held_tank_moves_the_coil():
    text = fit_dco.held_tank(fit_dco.code_sources((7, 16, 32), 1.8))
    lines = text.split("\n")
    assert not any(line.startswith("xdco ") for line in lines)
    assert "xcoil coil_p coil_n coil_ct coil" in lines
    core = next(line for line in lines if line.startswith("xcore "))
    assert core.split()[1:4] == ["p", "n", "ct"] and core.endswith("dco_en ib_dco avdd_dco 0 dco_core")
    assert "vhold_ct ct 0 0" in lines


# WAKE

def test_decay_fit_known_answer():
    t = np.linspace(40e-9, 120e-9, 250)
    for offset in (80e-6, -300e-6):
        f = 3.2e9 * (1 + offset * np.exp(-(t - 36e-9) / 20e-9))
        settled, found, tau = fit_dco.fit_decay(t, f, 36e-9)
        assert settled == pytest.approx(3.2e9, rel=1e-8)
        assert found == pytest.approx(offset, rel=0.02)
        assert tau == pytest.approx(20e-9, rel=0.02)


def test_decay_fit_without_decay_fails():
    t = np.linspace(40e-9, 120e-9, 250)
    with pytest.raises(MeasureError):
        fit_dco.fit_decay(t, 3.2e9 + 10 * t / 120e-9, 36e-9)
    with pytest.raises(MeasureError):
        fit_dco.fit_decay(t[:5], np.full(5, 3.2e9), 36e-9)


def test_swing_times_follow_the_envelope():
    t = np.arange(0, 60e-9, 5e-12)
    envelope = 0.5 / (1 + np.exp(-(t - 30e-9) / 1e-9))
    difference = envelope * np.sin(2 * np.pi * 3.2e9 * t)
    half, most = fit_dco.swing_times(t, difference, (0.5, 0.9))
    assert half == pytest.approx(30e-9, abs=0.4e-9)
    assert most == pytest.approx(30e-9 + np.log(9) * 1e-9, abs=0.4e-9)
    with pytest.raises(MeasureError):
        fit_dco.swing_times(t, np.zeros_like(t), (0.5,))


# IMPULSE SENSITIVITY

def synthetic_record(isf, charge=1e-14, q_max=1e-12, period=312.5e-12, slow=0.0, tau=6e-9):
    """Edges of a reference run and of a kicked run whose kicks shift the phase by isf(phase) dq / q_max.

    Kicks into the centre tap only start a slow delay of slow (1 - exp(-t / tau)) seconds.
    """
    plan = fit_dco.kick_plan(4 * period, period)
    count = int(plan[-1][0] / period) + fit_dco.KICK_SPACING + 2
    reference = np.arange(count) * period + 0.1 * period
    kicked = reference.copy()
    for time, node in plan:
        after = reference > time
        if node != "p":
            kicked[after] += slow * (1 - np.exp(-(reference[after] - time) / tau))
            continue
        phase = 2 * np.pi * ((time - reference[0]) % period) / period
        shift = isf(phase) * charge / q_max  # rad, a phase advance moves later edges earlier
        kicked[after] -= shift / (2 * np.pi) * period
        kicked[np.nonzero(after)[0][:fit_dco.KICK_SKIP]] += 0.3e-15  # swing recovery right after the kick
    return plan, reference, kicked


def test_phase_steps_recover_a_sine_isf():
    isf = lambda phase: 0.2 + np.cos(phase)
    plan, reference, kicked = synthetic_record(isf)
    phases, steps = fit_dco.phase_steps(reference, kicked, [time for time, _ in plan])
    kicked_p = np.array([node == "p" for _, node in plan])
    assert steps[kicked_p] == pytest.approx(isf(phases[kicked_p]) * 1e-2, abs=1e-7)
    assert np.all(np.abs(steps[~kicked_p]) < 1e-9)
    coefficients = fit_dco.fourier_fit(phases[kicked_p], steps[kicked_p] / 1e-14)
    dc, rms = fit_dco.isf_figures(coefficients * 1e-12)
    assert dc == pytest.approx(0.2, rel=1e-3)
    assert rms == pytest.approx(np.sqrt(0.2 ** 2 + 0.5), rel=1e-3)


def test_phase_steps_count_the_slow_drift():
    plan, reference, kicked = synthetic_record(lambda phase: 0.2 + np.cos(phase), slow=40e-15)
    groups = [fit_dco.KICK_NODES.index(node) for _, node in plan]
    phases, steps = fit_dco.phase_steps(reference, kicked, [time for time, _ in plan], groups)
    centre = np.array(groups) == 1
    assert steps[centre] == pytest.approx(np.full(centre.sum(), -2 * np.pi * 40e-15 / 312.5e-12), rel=0.05)
    assert steps[~centre] == pytest.approx((0.2 + np.cos(phases[~centre])) * 1e-2, abs=2e-5)


def test_phase_steps_sign():
    plan, reference, kicked = synthetic_record(lambda phase: np.ones_like(phase))
    _, steps = fit_dco.phase_steps(reference, kicked, [time for time, _ in plan])
    assert np.all(steps[::2] > 0)
    _, steps = fit_dco.phase_steps(reference, 2 * reference - kicked, [time for time, _ in plan])
    assert np.all(steps[::2] < 0)


def test_phase_steps_need_edges_between_kicks():
    plan, reference, kicked = synthetic_record(np.cos)
    times = [time for time, _ in plan]
    times[3] = times[2] + 1e-12
    with pytest.raises(MeasureError):
        fit_dco.phase_steps(reference, kicked, times)
    with pytest.raises(MeasureError):
        fit_dco.phase_steps(reference, kicked[:-5], [time for time, _ in plan])


def test_kick_pulses_carry_the_charge():
    plan = fit_dco.kick_plan(1e-9, 312.5e-12)
    assert len(plan) == fit_dco.KICKS and {node for _, node in plan} == set(fit_dco.KICK_NODES)
    for line in fit_dco.kick_sources(plan, 1e-14):
        values = np.array(line[line.index("(") + 1:-1].split(), float).reshape(-1, 2)
        pulses = sum(node in line.split()[2] for _, node in plan if node == line.split()[2])
        assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(pulses * 1e-14, rel=1e-6)
    quiet = fit_dco.kick_sources(plan, 0.0)
    assert all(len(a.split()) == len(b.split()) for a, b in zip(quiet, fit_dco.kick_sources(plan, 1e-14)))


# NOISE SOURCES AND COMBINATION

def test_spectrum_terms_known_answer():
    f = np.logspace(3, 10, 15)
    density = np.sqrt(4e-23 + 4e-17 / f)
    white, flicker = fit_dco.spectrum_terms(f, density, 3.2e9)
    assert white == pytest.approx(4e-23 + 4e-17 / 3.2e9, rel=1e-3)
    assert flicker == pytest.approx(4e-17, rel=0.02)


@pytest.mark.parametrize("bad", [np.nan, -1e-12, 0.0])
def test_spectrum_terms_reject_bad_density(bad):
    f = np.logspace(3, 10, 15)
    density = np.full(15, 1e-11)
    density[7] = bad
    with pytest.raises(MeasureError):
        fit_dco.spectrum_terms(f, density, 3.2e9)


def test_hajimiri_lee_matches_leeson_for_a_noisy_tank():
    # LC tank with its parallel loss as the only source: L = kT R / V0^2 (f0 / (Q df))^2
    kt, resistance, capacitance, f0, v0 = 1.380649e-23 * 300, 500.0, 1e-12, 3.2e9, 0.5
    q_max = capacitance * v0
    phases = 2 * np.pi * np.arange(64) / 64
    sensitivity = -np.sin(phases) / q_max
    white = np.full(64, 4 * kt / resistance)
    result = fit_dco.hajimiri_lee([(sensitivity, white, np.zeros(64))], f0)
    quality = 2 * np.pi * f0 * resistance * capacitance
    expected = 10 * np.log10(kt * resistance / v0 ** 2 * (f0 / (quality * 1e6)) ** 2)
    assert result["l_1mhz_dbc"] == pytest.approx(expected, abs=0.01)
    assert result["flicker_corner_hz"] == 0.0


def test_hajimiri_lee_corner_and_walk():
    phases = 2 * np.pi * np.arange(64) / 64
    isf = 0.3 + np.cos(phases)
    q_max, white, flicker = 1e-12, 1e-22, 1e-16
    result = fit_dco.hajimiri_lee([(isf / q_max, np.full(64, white), np.full(64, flicker))], 3.2e9)
    rms2 = 0.3 ** 2 + 0.5
    assert result["flicker_corner_hz"] == pytest.approx(flicker / white * 0.3 ** 2 / rms2, rel=1e-9)
    rate = rms2 * white / (2 * q_max ** 2)
    assert result["walk_rms_s"] == pytest.approx(np.sqrt(rate * 10e-9) / (2 * np.pi * 3.2e9), rel=1e-9)
    assert result["l_white_1mhz_dbc"] == pytest.approx(10 * np.log10(rate / (2 * np.pi * 1e6) ** 2), abs=1e-9)


def test_hajimiri_lee_rejects_mismatched_samples():
    with pytest.raises(MeasureError):
        fit_dco.hajimiri_lee([(np.ones(8), np.ones(6), np.zeros(8))], 3.2e9)
    with pytest.raises(MeasureError):
        fit_dco.hajimiri_lee([(np.ones(8), -np.ones(8), np.zeros(8))], 3.2e9)


def test_read_columns(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-12\n 1e4 1e-12\n")
    table = fit_dco.read_columns(path, ["frequency", "onoise_spectrum"])
    assert table["onoise_spectrum"][1] == 1e-12
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-12\n 1e4 x\n")
    with pytest.raises(MeasureError):
        fit_dco.read_columns(path, ["frequency", "onoise_spectrum"])
