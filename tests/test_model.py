import numpy as np
import pytest

from kauri import model


def plant(lsb=2.5e-5):
    # Binary tracking weights: one code adds 2*lsb of relative capacitance, so -lsb of frequency
    return {
        "corner": "tt", "f_ref_hz": 100e6, "n_div": 32, "drift_ppm": 0.0, "assumed": [],
        "dco": {"f0_hz": 3.6e9, "weights": {"pvt": [0.02 * 2 ** b for b in range(4)],
                                            "acq": [0.0015 * 2 ** b for b in range(5)],
                                            "trk": [2 * lsb * 2 ** b for b in range(6)]},
                "walk_rms_s": 0.0, "l_1mhz_dbc": -200.0, "l_white_1mhz_dbc": -200.0,
                "flicker_corner_hz": 0.0},
        "detector": {"threshold_s": 0.0, "noise_rms_s": 0.0},
        "divider": {"delay_s": 0.0, "release_delay_s": 1e-9, "edge_noise_rms_s": 0.0},
        "outbuf": {"noise_rms_s": 0.0},
        "wake": {"start_s": 0.0, "offset_ppm": 0.0, "tau_s": 1e-9},
    }


# PLANT

def test_frequency_law():
    p = plant()
    assert model.frequency(p, 0, 0, 0) == pytest.approx(3.6e9)
    assert model.frequency(p, 1, 0, 0) == pytest.approx(3.6e9 / np.sqrt(1.02))
    assert model.frequency(p, 0, 0, 1) < model.frequency(p, 0, 0, 0)


def test_fractional_code_interpolates():
    p = plant()
    half = model.frequency(p, 0, 0, 2.5)
    assert model.frequency(p, 0, 0, 3) < half < model.frequency(p, 0, 0, 2)


def test_tracking_step_is_the_lsb_over_the_reference_rate():
    p = plant(lsb=2.5e-5)
    step = model.tracking_step_s(p, (0, 0, 32.0))
    assert step == pytest.approx(2.5e-5 / 100e6, rel=0.01)


def test_lock_codes_reach_the_target():
    p = plant()
    pvt, acq, trk = model.lock_codes(p)
    assert model.frequency(p, pvt, acq, trk) == pytest.approx(3.2e9, rel=1e-6)
    assert 0 <= trk <= 63


def test_target_out_of_range_fails():
    with pytest.raises(model.ModelError):
        model.lock_codes(plant(), target=5e9)


def test_nearest_codes_take_the_end_beside_the_target():
    p = plant()
    fastest = max(((a, b, 0) for a in range(16) for b in range(32)), key=lambda c: model.frequency(p, *c))
    slowest = min(((a, b, 63) for a in range(16) for b in range(32)), key=lambda c: model.frequency(p, *c))
    assert model.nearest_codes(p, target=5e9) == fastest
    assert model.nearest_codes(p, target=1e9) == slowest


def test_out_of_range_figures_at_the_nearest_end():
    p = plant()
    p["n_div"] = 50
    figures = model.tracking_figures(p)
    assert figures["reaches"] is False
    assert figures["codes"] == model.nearest_codes(p)
    assert np.isfinite(figures["bw_hz"]) and figures["bw_hz"] > 0
    assert model.tracking_figures(plant())["reaches"] is True


def test_missing_key_fails():
    p = plant()
    del p["detector"]["noise_rms_s"]
    with pytest.raises(model.ModelError):
        model.check_plant(p)
    p = plant()
    del p["dco"]["l_white_1mhz_dbc"]
    with pytest.raises(model.ModelError):
        model.check_plant(p)
    p = plant()
    p["dco"]["weights"]["trk"] = p["dco"]["weights"]["trk"][:5]
    with pytest.raises(model.ModelError):
        model.check_plant(p)


# TRACKING RUN

def test_late_start_walks_toward_zero():
    step = 2.5e-13
    early = model.tracking_run(step, 3, 8, 60, seed=1, theta0_s=5e-12)
    late = model.tracking_run(step, 3, 8, 60, seed=1, theta0_s=-5e-12)
    assert early[40] < 4e-12 and late[40] > -4e-12
    assert early[1] == early[0]  # one cycle of latency


def test_sigma_grows_with_input_noise():
    step = 2.5e-13
    quiet = model.limit_cycle_sigma(step, 3, 8, 0.0, 0.0, cycles=4000)
    noisy = model.limit_cycle_sigma(step, 3, 8, 1e-12, 0.0, cycles=4000)
    assert 0 < quiet < 0.3e-12
    assert noisy > 1e-12


# LINEAR LOOP

def test_detector_gain():
    assert model.detector_gain(1e-12) == pytest.approx(0.7979e12, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.detector_gain(0.0)


def test_bandwidth_is_the_3db_point_and_scales_with_gain():
    step = 2.5e-13
    gain = model.detector_gain(2e-12)
    bw, peaking = model.bandwidth_and_peaking(gain, step, 3, 8, 100e6)
    h, _ = model.closed_loop([bw], gain, step, 3, 8, 100e6)
    assert abs(h[0]) == pytest.approx(1 / np.sqrt(2), rel=0.01)
    bw_double, _ = model.bandwidth_and_peaking(2 * gain, step, 3, 8, 100e6)
    assert 1.6 < bw_double / bw < 2.4
    # Crossover Kp * step * gain * f_ref / 2 pi, about 1.6 times lower than the closed-loop -3 dB point
    crossover = 3 / 8 * step * gain * 100e6 / (2 * np.pi)
    assert 1.1 < bw / crossover < 2.2
    assert 0 <= peaking < 3


def test_transfer_passes_low_and_rejects_high():
    gain = model.detector_gain(0.5e-12)
    h, e = model.closed_loop([1e3, 40e6], gain, 2.5e-13, 3, 8, 100e6)
    assert abs(h[0]) == pytest.approx(1.0, abs=0.02) and abs(e[0]) < 0.05
    assert abs(h[1]) < 0.2


# NOISE

def test_phase_noise_to_time():
    assert model.time_psd(-100.0, 1e9) == pytest.approx(2e-10 / (2 * np.pi * 1e9) ** 2)


def test_white_detector_noise_passes_in_band():
    p = plant()
    p["detector"]["noise_rms_s"] = 1e-12
    gain = 1e15  # H is 1 through the band
    _, _, shares, total = model.noise_budget(p, gain, 2.5e-13, 3, 8)
    expected = 1e-12 * np.sqrt(2 * (50e6 - 1e4) / 100e6)
    assert shares["detector"] == pytest.approx(expected, rel=0.05)
    assert total >= shares["detector"]


def test_dco_noise_is_high_passed():
    p = plant()
    p["dco"]["l_white_1mhz_dbc"] = -110.0
    narrow = model.noise_budget(p, model.detector_gain(2e-12), 2.5e-13, 3, 8)[2]["dco"]
    wide = model.noise_budget(p, model.detector_gain(0.3e-12), 2.5e-13, 3, 8)[2]["dco"]
    assert wide < narrow


# STEP RESPONSE

def test_step_error_of_equal_records_is_zero():
    record = 5e-12 * np.exp(-np.arange(20) / 5.0) - 1e-12
    assert model.step_error_pct(record, record)[0] == 0.0


def test_step_error_offset_and_crossing():
    record = np.linspace(5e-12, -5e-12, 11)  # crosses at cycle 5
    shifted = record + 1e-12  # crosses at cycle 6
    figure, crossing, rms = model.step_error_pct(shifted, record)
    assert rms == pytest.approx(20.0)
    assert crossing == pytest.approx(20.0)
    assert figure == pytest.approx(20.0)
    # Both orders
    figure_back, crossing_back, _ = model.step_error_pct(record, shifted)
    assert crossing_back == pytest.approx(100 / 6)


def test_step_error_one_sided_crossing_is_full_scale():
    record = np.linspace(5e-12, 1e-12, 11)
    crossed = np.linspace(5e-12, -1e-12, 11)
    assert model.step_error_pct(crossed, record)[1] == 100.0
    assert model.step_error_pct(record, record + 1e-13)[1] == 0.0


def test_step_error_bad_records_fail():
    with pytest.raises(model.ModelError):
        model.step_error_pct(np.ones(5), np.ones(6))
    with pytest.raises(model.ModelError):
        model.step_error_pct(np.zeros(5), np.zeros(5))
