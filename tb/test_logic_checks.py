import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic_bench as bench  # noqa: E402
from kauri import rtl_loop  # noqa: E402


def records(states, theta=None, **columns):
    rows = []
    for cycle, state in enumerate(states):
        row = {"cycle": cycle, "state": state, "theta_s": theta[cycle] if theta else 5e-12, "lock": 0, "lost": 0,
               "cal_fail": 0, "irq": 0, "dco_en": 1, "div_rst_n": 1, "pvt": 6, "acq": 21, "trk": 45}
        for name, values in columns.items():
            row[name] = values[cycle]
        rows.append(row)
    return rows


def test_episodes_in_order():
    rows = records([3, 6, 6, 8, 6, 6])
    assert bench.episodes(rows, bench.PULL_IN) == [(1, 2), (4, 5)]
    assert bench.episodes(rows, bench.TRACK) == []


def test_pull_in_that_ends_far_from_the_threshold():
    near = records([6, 6, 8], theta=[1.3e-9, 20e-12, 6e-12])
    far = records([6, 6, 8], theta=[1.3e-9, 1.3e-9, 1.2e-9])
    slept = records([6, 6, 10], theta=[1.3e-9, 1.3e-9, None])
    assert bench.stale_pull_ins(near) == []
    assert len(bench.stale_pull_ins(far)) == 1
    assert bench.stale_pull_ins(slept) == []


def test_standby_with_the_dco_on_or_codes_moving():
    off = [0] * 12
    quiet = records([10] * 12, dco_en=off, div_rst_n=off)
    assert bench.standby_misses(quiet, [[0, 8]]) == []
    running = records([10] * 12, dco_en=[0] * 6 + [1] * 6, div_rst_n=off)
    assert "DCO or divider on" in bench.standby_misses(running, [[0, 8]])[0]
    moved = records([10] * 12, dco_en=off, div_rst_n=off, trk=[45] * 7 + [46] * 5)
    assert "codes moved" in bench.standby_misses(moved, [[0, 8]])[0]


def test_lock_limit_from_a_start_cycle():
    rows = records([9] * 10, lock=[0] * 6 + [1] * 4)
    assert bench.lock_misses(rows, 6) == []
    assert bench.lock_misses(rows, 5) == ["lock 6 cycles after cycle 0, limit 5"]
    assert bench.lock_misses(rows, 2, start=4) == []
    assert bench.lock_misses(records([9] * 4), 10) == ["no lock after cycle 0"]


def test_case_validation():
    with pytest.raises(ValueError, match="not a kauri_cosim parameter"):
        rtl_loop.checked_case({"name": "a", "cycles": 10, "parameters": {"KP_NOW": 1}}, 0)
    with pytest.raises(ValueError, match="no cycles"):
        rtl_loop.checked_case({"name": "a"}, 0)
    with pytest.raises(ValueError, match="unknown keys"):
        rtl_loop.checked_case({"name": "a", "cycles": 10, "sleeping": []}, 0)
    case = rtl_loop.checked_case({"name": "a", "cycles": 10, "parameters": {"KP": 5}}, 0)
    assert case["parameters"]["KP"] == 5 and case["parameters"]["KI_SHIFT"] == 8


def test_assertion_lines_and_times():
    log = "PASS\nERROR: rtl/kauri_pi.sv:134: trk wrapped from 63 to 0\n       Time: 1005001  Scope: top\nError: x\n"
    assert rtl_loop.assertion_errors(log) == [(1005001, "rtl/kauri_pi.sv:134: trk wrapped from 63 to 0"),
                                              (None, "x")]
