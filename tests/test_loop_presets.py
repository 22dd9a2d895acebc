import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parents[1] / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def test_bracketing_pair_counts():
    assert loop.next_centre(20, 32, 25.3) is None
    assert loop.next_centre(20, 32, 20.0) is None
    assert loop.next_centre(20, 32, 32.0) is None
    assert loop.next_centre(20, 21, 20.4) is None


def test_pair_on_one_side_centres_the_next_round_on_the_target():
    assert loop.next_centre(20, 32, 36.5) == pytest.approx(36.5)
    assert loop.next_centre(20, 32, 14.0) == pytest.approx(14.0)
    assert loop.next_centre(20, 21, 21.85) == pytest.approx(21.85)
    assert loop.next_centre(20, 21, 19.15) == pytest.approx(19.15)


def test_never_beyond_the_pair_by_more_than_twice_its_span():
    assert loop.next_centre(20, 32, 60.0) == pytest.approx(56.0)
    assert loop.next_centre(20, 32, 52.3) == pytest.approx(52.3)
    assert loop.next_centre(20, 32, -10.0) == pytest.approx(-4.0)
    assert loop.next_centre(20, 21, 23.85) == pytest.approx(23.0)
    assert loop.next_centre(20, 21, 17.2) == pytest.approx(18.0)


def test_garbled_round_fails():
    with pytest.raises(loop.BenchError):
        loop.next_centre(20, 32, float("nan"))
    with pytest.raises(loop.BenchError):
        loop.next_centre(32, 20, 25.0)


# A bank whose step is LSB a code at the target code TARGET, bent by `curvature` LSB a code squared.
TARGET, LSB = 43.3, 26e-6


def fake_presets(monkeypatch, guess, curvature=0.0):
    started = []

    def frozen_runs(folder, tag, runs, kick):
        started.append((tag, [codes[2] for codes, *_ in runs]))
        return [{"code": codes[2]} for codes, *_ in runs]

    def settled_frequency(wave, start, stop):
        away = wave["code"] - TARGET
        return loop.F_TARGET * (1 + LSB * (curvature * away ** 2 - away)), 0.0

    monkeypatch.setattr(loop, "set_priority", lambda minutes: 0)
    monkeypatch.setattr(loop, "search_tank", lambda folder: (7, 16, guess))
    monkeypatch.setattr(loop, "tank_operating_point", lambda folder, codes: (0.9, 0.9))
    monkeypatch.setattr(loop, "frozen_runs", frozen_runs)
    monkeypatch.setattr(loop, "settled_frequency", settled_frequency)
    monkeypatch.setattr(loop, "edges", lambda wave, node: np.arange(0, 200e-9, 10e-9))
    monkeypatch.setattr(loop, "predicted_edges", lambda waves, pair, code: np.arange(0, 200e-9, 10e-9))
    monkeypatch.setattr(loop, "walk_run", lambda wave, first: (np.zeros(3), np.zeros(3)))
    monkeypatch.setattr(loop.measure, "walk_threshold", lambda errors, decisions: 8.8e-12)
    return started


def test_far_guess_adds_a_centred_round(monkeypatch, tmp_path):
    started = fake_presets(monkeypatch, guess=25)
    found = loop.presets(tmp_path)
    assert started == [("a0", [19, 31]), ("a1", [37, 49]), ("b0", [43, 44])]  # a1 centred on 43.3
    assert found["preset"] == pytest.approx(TARGET)
    assert found["codes"] == (7, 16, 43)


def test_farther_guess_moves_at_most_two_spans_a_round(monkeypatch, tmp_path):
    started = fake_presets(monkeypatch, guess=12)
    found = loop.presets(tmp_path)
    assert [runs for tag, runs in started if tag.startswith("a")] == [[6, 18], [36, 48]]
    assert found["preset"] == pytest.approx(TARGET)


def test_neighbours_on_one_side_step_at_most_two_codes_a_round(monkeypatch, tmp_path):
    # The first round's chord puts the target near 45; the neighbours then walk down to it.
    started = fake_presets(monkeypatch, guess=43, curvature=0.05)
    found = loop.presets(tmp_path)
    assert started == [("a0", [37, 49]), ("b0", [45, 46]), ("b1", [43, 44])]
    assert found["codes"][2] == 43
    assert found["preset"] == pytest.approx(TARGET, abs=0.02)
    assert found["rounds"][-1][1:3] == (43, 44)


def test_no_bracket_within_the_rounds_fails(monkeypatch, tmp_path):
    # A bank that folds back never brings the target between two neighbours.
    fake_presets(monkeypatch, guess=43, curvature=0.5)
    with pytest.raises(loop.BenchError):
        loop.presets(tmp_path)
