import math

import pytest

from kauri import plant as kp


def quiet(overrides=None):
    base = kp.merged(kp.NOMINAL, {"detector": {"noise_rms_s": 0.0}, "divider": {"edge_noise_rms_s": 0.0},
                                  "dco": {"walk_rms_s": 0.0}, "wake": {"offset_ppm": 0.0}})
    return kp.merged(base, overrides)


def running(parameters, codes, theta0_s=0.0, seed=1):
    model = kp.Plant(parameters, seed=seed, theta0_s=theta0_s)
    model.cycle(*codes, dco_en=1, div_rst_n=1)
    return model


def test_law_and_sign():
    p = kp.NOMINAL
    assert kp.code_frequency(p, 0, 0, 0) == pytest.approx(3.70e9)
    assert kp.code_frequency(p, 1, 0, 0) == pytest.approx(3.70e9 / math.sqrt(1.035))
    assert kp.code_frequency(p, 0, 0, 63) == pytest.approx(3.70e9 / math.sqrt(1 + 63 * 7e-5))
    assert kp.code_frequency(p, 8, 15, 33) < kp.code_frequency(p, 8, 15, 32)
    assert kp.code_frequency(p, 9, 15, 32) < kp.code_frequency(p, 8, 15, 32)


def test_target_codes():
    p = quiet()
    p["dco"]["f0_hz"] = kp.f0_for_target(p, 7.5, 15, 32)
    assert kp.code_frequency(p, 7, 15, 32) > 3.2e9 > kp.code_frequency(p, 8, 15, 32)
    halfway = kp.capacitance(p, 7, 15, 32) + 0.5 * 0.035
    assert kp.capacitance(p, 7.5, 15, 32) == pytest.approx(halfway)
    with pytest.raises(ValueError):
        kp.capacitance(p, 16, 15, 32)


def test_one_tracking_lsb_slow_moves_theta_late():
    p = quiet()
    p["dco"]["f0_hz"] = kp.f0_for_target(p, 8, 15, 32)
    model = running(p, (8, 15, 33))
    thetas = [model.cycle(8, 15, 33, 1, 1)[2] for _ in range(5)]
    lsb = kp.code_frequency(p, 8, 15, 32) / kp.code_frequency(p, 8, 15, 33) - 1.0
    assert 2.5e-5 < lsb < 2.9e-5
    for before, after in zip(thetas, thetas[1:]):
        assert after - before == pytest.approx(1e-8 * lsb, rel=1e-6)


def test_one_tracking_lsb_fast_moves_theta_early():
    p = quiet()
    p["dco"]["f0_hz"] = kp.f0_for_target(p, 8, 15, 32)
    model = running(p, (8, 15, 31))
    first = model.cycle(8, 15, 31, 1, 1)[2]
    second = model.cycle(8, 15, 31, 1, 1)[2]
    assert second - first == pytest.approx(-0.26e-12, rel=0.05)


def test_decision_against_threshold():
    p = quiet()
    p["dco"]["f0_hz"] = kp.f0_for_target(p, 8, 15, 32)
    assert running(p, (8, 15, 32), theta0_s=5.5e-12).cycle(8, 15, 32, 1, 1)[0] == 1
    assert running(p, (8, 15, 32), theta0_s=4.5e-12).cycle(8, 15, 32, 1, 1)[0] == 0


def test_release_delay_and_restart_phase():
    p = quiet()
    p["dco"]["f0_hz"] = kp.f0_for_target(p, 8, 15, 32)
    model = kp.Plant(p, seed=1, restart_phase=0.5)
    for _ in range(20):
        model.cycle(8, 15, 32, 1, 0)
    # The release flop takes div_rst_n at the next edge, and the divider has no edge at that one.
    assert model.cycle(8, 15, 32, 1, 1) == (1, 0, pytest.approx(math.nan, nan_ok=True))
    assert model.cycle(8, 15, 32, 1, 1)[0] == 1
    assert model.cycle(8, 15, 32, 1, 1)[2] == pytest.approx(1.2e-9 + 0.5 * 625e-12, abs=1e-15)


def test_dco_off_gives_no_edges():
    p = quiet()
    model = running(p, (8, 15, 32))
    for _ in range(5):
        assert model.cycle(8, 15, 32, 0, 0) == (1, 0, pytest.approx(math.nan, nan_ok=True))


def test_slip_misses_a_toggle():
    p = quiet()
    p["dco"]["f0_hz"] = kp.f0_for_target(p, 8, 15, 32) * 1.05
    model = running(p, (8, 15, 32))
    toggles = [model.cycle(8, 15, 32, 1, 1)[1] for _ in range(40)]
    assert model.slips >= 1
    assert any(a == b for a, b in zip(toggles, toggles[1:]))


def test_wake_start_and_offset():
    p = quiet({"wake": {"offset_ppm": 200.0}})
    p["dco"]["f0_hz"] = kp.f0_for_target(p, 8, 15, 32)
    model = kp.Plant(p, seed=1, restart_phase=0.0)
    model.cycle(8, 15, 32, 1, 1)
    assert model.theta == pytest.approx(5e-12, abs=1e-15)
    model = kp.Plant(p, seed=1, restart_phase=0.0)
    model.cycle(8, 15, 32, 0, 0)
    model.cycle(8, 15, 32, 1, 1)
    model.cycle(8, 15, 32, 1, 1)
    assert model.theta == pytest.approx(1.2e-9 + 30e-9 - 10e-9, rel=1e-3)

    model = kp.Plant(p, seed=1, restart_phase=0.0, theta0_s=0.0)
    model.cycle(8, 15, 32, 0, 0)
    for _ in range(8):
        model.cycle(8, 15, 32, 1, 0)
    thetas = [model.cycle(8, 15, 32, 1, 1)[2] for _ in range(5)][2:]
    steps = [after - before for before, after in zip(thetas, thetas[1:])]
    first = 200e-6 * math.exp(-(110e-9 - 30e-9) / 100e-9) * 10e-9
    assert -first * 1.1 < steps[0] < -first * 0.8
    assert steps[0] < steps[1] < 0.0


def test_standby_drift():
    p = quiet({"drift_ppm": 100.0})
    p["dco"]["f0_hz"] = kp.f0_for_target(p, 8, 15, 32)
    model = running(p, (8, 15, 32))
    model.cycle(8, 15, 32, 0, 0)
    model.cycle(8, 15, 32, 1, 0)
    assert model.frequency(8, 15, 32) == pytest.approx(3.2e9 * 1.0001)


def test_seeded_noise_repeats():
    p = kp.merged(kp.NOMINAL, {"detector": {"noise_rms_s": 1e-11}})
    p["dco"]["f0_hz"] = kp.f0_for_target(p, 8, 15, 32)
    runs = []
    for seed in (3, 3, 4):
        model = running(p, (8, 15, 32), theta0_s=5e-12, seed=seed)
        runs.append([model.cycle(8, 15, 32, 1, 1)[0] for _ in range(64)])
    assert runs[0] == runs[1] != runs[2]


def test_missing_key_fails():
    p = kp.merged(kp.NOMINAL, {})
    del p["detector"]["threshold_s"]
    with pytest.raises(KeyError, match="detector.threshold_s"):
        kp.Plant(p, seed=1)
    p = kp.merged(kp.NOMINAL, {})
    p["dco"]["weights"]["acq"] = [0.002] * 4
    with pytest.raises(ValueError):
        kp.check(p)


# First counted div edges of the retimed transistor divider after a release at tt, from the div32 bench's
# deck with the presets set. An edge past half a period pairs with the next reference edge.
@pytest.mark.parametrize("preset, expected", [(0, 3.051e-9), (1, 3.674e-9), (8, 8.050e-9 - 10e-9),
                                              (13, 11.175e-9 - 10e-9)])
def test_div_preset_delays_the_first_edge(preset, expected):
    p = quiet({"divider": {"release_delay_s": 3.051e-9}})
    p["dco"]["f0_hz"] = kp.f0_for_target(p, 8, 15, 32)
    model = kp.Plant(p, seed=1)
    model.cycle(8, 15, 32, dco_en=1, div_rst_n=0)
    model.cycle(8, 15, 32, dco_en=1, div_rst_n=1, div_preset=preset)
    model.cycle(8, 15, 32, dco_en=1, div_rst_n=1, div_preset=preset)
    assert model.cycle(8, 15, 32, dco_en=1, div_rst_n=1, div_preset=preset)[2] == pytest.approx(expected, abs=3e-12)


def test_output_delay_leaves_the_release_and_shortens_a_new_code():
    p = quiet()
    p["dco"]["f0_hz"] = kp.f0_for_target(p, 8, 15, 32)
    for delay in (0.0, 3e-9, 9e-9):
        model = kp.Plant(p, seed=1, restart_phase=0.5, output_delay_s=delay)
        for _ in range(20):
            model.cycle(8, 15, 32, 1, 0)
        model.cycle(8, 15, 32, 1, 1)
        model.cycle(8, 15, 32, 1, 1)
        assert model.cycle(8, 15, 32, 1, 1)[2] == pytest.approx(1.2e-9 + 0.5 * 625e-12, abs=1e-15)

    held = kp.Plant(p, seed=1, theta0_s=0.0)
    late = kp.Plant(p, seed=1, theta0_s=0.0, output_delay_s=2.5e-9)
    for model in (held, late):
        model.cycle(8, 15, 32, 1, 1)
        model.cycle(8, 15, 32, 1, 1)
        model.cycle(8, 15, 33, 1, 1)
    step = held.cycle(8, 15, 33, 1, 1)[2]
    assert step > 0.2e-12
    assert late.cycle(8, 15, 33, 1, 1)[2] == pytest.approx(0.75 * step, rel=1e-3)


def test_output_delay_past_a_period_fails():
    with pytest.raises(ValueError):
        kp.Plant(quiet(), seed=1, output_delay_s=10e-9)


def test_one_low_cycle_of_div_rst_n_holds_the_divider_for_two():
    p = quiet()
    p["dco"]["f0_hz"] = kp.f0_for_target(p, 8, 15, 32)
    model = running(p, (8, 15, 32))
    assert not math.isnan(model.cycle(8, 15, 32, 1, 1)[2])
    levels = [0, 1, 1, 1]
    thetas = [model.cycle(8, 15, 32, 1, level)[2] for level in levels]
    assert [math.isnan(theta) for theta in thetas] == [True, True, True, False]
