import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parents[1] / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def result(name, cold, relock, failures=()):
    return {"name": name, "lock_time_s": cold, "relock_time_s": relock, "failures": list(failures)}


def test_worst_times_either_order():
    early, late = result("a", 9.8e-6, 0.84e-6), result("b", 11.3e-6, 1.02e-6)
    for order in ([early, late], [late, early]):
        cold, relock, missing = bench.lock_times(order)
        assert cold == pytest.approx(11.3e-6)
        assert relock == pytest.approx(1.02e-6)
        assert missing == []


def test_late_cold_lock_is_timed():
    cold, _, missing = bench.lock_times([result("a", 25e-6, 1e-6)])
    assert cold == pytest.approx(25e-6)
    assert missing == []


def test_missing_lock_leaves_figure_out():
    cold, relock, missing = bench.lock_times([result("a", 10e-6, 1e-6), result("b", None, None)])
    assert cold is None and relock is None
    assert len(missing) == 2 and all(reason.startswith("b:") for reason in missing)


def test_lock_after_sleep_is_not_a_cold_lock():
    cold, _, missing = bench.lock_times([result("a", bench.SLEEP_AT * bench.PERIOD, 1e-6)])
    assert cold is None and "no cold lock" in missing[0]


def test_failures_stop_the_bench():
    with pytest.raises(bench.BenchError):
        bench.lock_times([result("a", 10e-6, 1e-6, ["assertion"])])
