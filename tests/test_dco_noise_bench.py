import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("dco_noise_bench", Path(__file__).resolve().parents[1] / "benches" / "dco_noise.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def plant():
    return {
        "corner": "tt", "f_ref_hz": 100e6, "n_div": 32, "drift_ppm": 0.0, "assumed": [],
        "dco": {"f0_hz": 3.6e9, "weights": {"pvt": [0.02 * 2 ** b for b in range(4)],
                                            "acq": [0.0015 * 2 ** b for b in range(5)],
                                            "trk": [5e-5 * 2 ** b for b in range(6)]},
                "walk_rms_s": 0.0, "l_1mhz_dbc": -200.0, "l_white_1mhz_dbc": -200.0, "flicker_corner_hz": 0.0},
        "detector": {"threshold_s": 0.0, "noise_rms_s": 0.3e-12},
        "divider": {"delay_s": 0.0, "release_delay_s": 1e-9, "edge_noise_rms_s": 0.0},
        "outbuf": {"noise_rms_s": 0.0},
        "wake": {"start_s": 0.0, "offset_ppm": 0.0, "tau_s": 1e-9},
    }


def fit(level, corner=0.0):
    return {"l_1mhz_dbc": level + 10 * np.log10(1 + corner / 1e6), "l_white_1mhz_dbc": level, "flicker_corner_hz": corner,
            "walk_rms_s": 0.0, "isf_rms": 0.37, "isf_ct_dc": -0.05, "q_max_c": 3.4e-12, "recovery_cycles": 2.5}


def pushing():
    return {"push_sensitivity_rad_per_c": 2 * np.pi * 2.5e9}


def test_study_figures_known_differences():
    figures = bench.study_figures(plant(), {200: fit(-110.0), 400: fit(-110.0 + 20 * np.log10(2)), "pushing": pushing()})
    assert figures["l_1mhz_dbc_difference"] == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert figures["rj_dco_ps_400"] == pytest.approx(2 * figures["rj_dco_ps_200"], rel=1e-9)
    assert figures["rj_dco_ps_difference"] == pytest.approx(figures["rj_dco_ps_200"], rel=1e-9)
    assert figures["push_mhz_per_ma"] == pytest.approx(2.5, rel=1e-12)
    assert figures["ct_dc_mhz_per_ma_200"] == pytest.approx(-0.05 / 3.4e-12 / (2 * np.pi) * 1e-9, rel=1e-12)


def test_study_differences_keep_their_sign():
    figures = bench.study_figures(plant(), {200: fit(-104.0, 3e5), 400: fit(-110.0, 1e5), "pushing": pushing()})
    assert figures["l_1mhz_dbc_difference"] < 0
    assert figures["flicker_corner_khz_difference"] == pytest.approx(-200.0, rel=1e-9)
    assert figures["rj_dco_ps_difference"] < 0


def test_study_fails_on_a_missing_figure_or_run():
    broken = fit(-110.0)
    del broken["flicker_corner_hz"]
    with pytest.raises(bench.BenchError):
        bench.study_figures(plant(), {200: fit(-110.0), 400: broken, "pushing": pushing()})
    with pytest.raises(bench.BenchError):
        bench.study_figures(plant(), {200: fit(-110.0), 400: fit(-110.0)})
