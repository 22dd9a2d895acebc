import importlib.util
from pathlib import Path

import pytest

from kauri.plant import NOMINAL, code_frequency, merged

spec = importlib.util.spec_from_file_location("model_sweep",
                                              Path(__file__).resolve().parents[1] / "benches" / "model_sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

PLANT = merged(NOMINAL, {"dco": {"l_white_1mhz_dbc": -150.0}})
WAKE = sweep.model_bench.SLEEP_AT + sweep.model_bench.SLEEP_CYCLES


def records(cycles, **changes):
    """Quiet records in tracking, with {field: {cycle: value}} laid over them."""
    rows = [{"cycle": cycle, "state": 9, "pvt": 6, "acq": 15, "lock": 0, "lost": 0, "cal_fail": 0, "irq": 0,
             "slip": 0, "sleep": 0} for cycle in range(cycles)]
    for field, values in changes.items():
        for cycle, value in values.items():
            rows[cycle][field] = value
    return rows


def info(name="case", target_pvt=6, target_acq=15.0, phase=0.0, group="acq"):
    return {"group": group, "name": name, "target_pvt": target_pvt, "target_acq": target_acq,
            "restart_phase": phase, "start_theta_ps": None, "div_preset": 0, "seed": 1}


# RESIDUAL

def test_residual_in_acquisition_codes_and_sign():
    assert sweep.residual_acq(PLANT, 6, 15.4, 6, 15) == pytest.approx(0.4)
    assert sweep.residual_acq(PLANT, 6, 15.0, 6, 16) == pytest.approx(-1.0)
    # one PVT step of 0.035 is 17.5 acquisition codes of 0.002
    assert sweep.residual_acq(PLANT, 7, 15, 6, 15) == pytest.approx(17.5)


def test_entry_codes_are_those_of_the_last_tracking_pass():
    trace = records(9, state=dict(enumerate([5, 5, 7, 7, 4, 5, 7, 7, 8])), acq={6: 14, 7: 14},
                    pvt={2: 5})
    assert sweep.entry_codes(trace) == (6, 14)
    assert sweep.entry_codes(records(5)) is None


# CASE ROWS

def test_cold_lock_time_slips_and_flags():
    trace = records(400, lock={cycle: 1 for cycle in range(100, 400)}, slip={50: 1, 200: 1, 300: 1},
                    lost={350: 1})
    row = sweep.case_row(PLANT, info(), {"records": trace, "lock_time_s": 1.0e-6, "failures": []})
    assert row["lock_us"] == pytest.approx(1.0)
    assert row["slips"] == 3 and row["slips_locked"] == 2
    assert row["lost"] == 1 and row["outcome"] == "locked" and sweep.flagged(row)


def test_cold_lock_over_limit_and_past_the_run():
    over = sweep.case_row(PLANT, info(), {"records": records(10), "lock_time_s": 25e-6, "failures": []})
    assert over["outcome"] == "over_limit" and not sweep.flagged(over)
    late = sweep.case_row(PLANT, info(), {"records": records(10), "lock_time_s": sweep.COLD_CYCLES * 10e-9,
                                          "failures": []})
    assert late["lock_us"] is None and late["outcome"] == "no_lock"
    failed = sweep.case_row(PLANT, info(), {"records": records(10, cal_fail={5: 1}), "lock_time_s": None,
                                            "failures": []})
    assert failed["outcome"] == "cal_fail" and sweep.flagged(failed)


def test_relock_time_and_lock_held_through_standby():
    trace = records(WAKE + 300, lock={1000: 1, WAKE + 150: 1})
    result = {"records": trace, "lock_time_s": 10e-6, "relock_time_s": 1.5e-6, "failures": []}
    row = sweep.case_row(PLANT, info(group="relock_p10"), result, WAKE)
    assert row["relock_us"] == pytest.approx(1.5) and row["outcome"] == "locked"
    slow = sweep.case_row(PLANT, info(group="relock_p10"), {**result, "relock_time_s": 2.5e-6}, WAKE)
    assert slow["outcome"] == "over_limit"
    trace[WAKE]["lock"] = 1
    held = sweep.case_row(PLANT, info(group="relock_p10"), result, WAKE)
    assert held["relock_us"] is None and held["outcome"] == "no_relock"


def test_no_cold_lock_before_standby_is_no_lock():
    result = {"records": records(WAKE + 10), "lock_time_s": (sweep.model_bench.SLEEP_AT + 5) * 10e-9,
              "relock_time_s": 0.5e-6, "failures": []}
    assert sweep.case_row(PLANT, info(group="relock_p0"), result, WAKE)["outcome"] == "no_lock"


@pytest.mark.parametrize("result", [{"records": [], "failures": []}, {"failures": []},
                                    {"records": [{"cycle": 0, "state": 9}], "failures": []}])
def test_missing_or_garbled_records_fail(result):
    with pytest.raises(sweep.SweepError):
        sweep.case_row(PLANT, info(), result)


# SUMMARY

def row(name, lock_us, phase=0.0, target_acq=15.0, outcome="locked", lost=0):
    return {**info(name, target_acq=target_acq, phase=phase), "lock_us": lock_us, "relock_us": None,
            "residual_acq": 0.1, "cal_fail": 0, "lost": lost, "slips_locked": 0, "failures": "", "outcome": outcome}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    rows = [row("fast", 5.0, 0.25, 15.2), row("slow", 23.0, 0.5, 15.6), row("none", None, outcome="no_lock"),
            row("flag", 8.0, lost=1)][::order]
    figures, names = sweep.summary(rows)
    assert figures["acq_worst_us"] == 23.0 and names["acq"] == "slow"
    assert figures["acq_worst_phase"] == 0.5 and figures["acq_worst_target"] == 15.6
    assert figures["acq_mean_us"] == pytest.approx(12.0)
    assert figures["acq_cases"] == 4 and figures["acq_no_lock"] == 1
    assert figures["acq_over_limit"] == 1 and figures["acq_flagged"] == 1


# CASES

def test_targets_put_the_lock_at_the_swept_codes():
    groups = {name: (cases, infos) for name, cases, infos in sweep.sweep_cases(PLANT)}
    cases, infos = groups["pvt"]
    assert len(cases) == 51 * len(sweep.PHASES)
    for case, described in zip(cases, infos):
        if described["target_pvt"] == int(described["target_pvt"]):
            moved = merged(PLANT, case["plant"])
            assert code_frequency(moved, described["target_pvt"], 15, 32) == pytest.approx(3.2e9, rel=1e-12)
    entry_cases, entry_infos = groups["entry"]
    offsets = {round(described["target_acq"] - sweep.ACQ_BASE, 3) for described in entry_infos}
    assert min(offsets) == -1.0 and max(offsets) == 1.0
    assert all(case["parameters"]["START_COLD"] == 1 for case in entry_cases)
    assert {case["parameters"]["DIV_PRESET"] for case in groups["relock_p10"][0]} == {10}
    assert {case["parameters"]["DIV_PRESET"] for case in groups["relock_p0"][0]} == {0}
