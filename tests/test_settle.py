import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kauri import measure

spec = importlib.util.spec_from_file_location("settle", Path(__file__).resolve().parents[1] / "benches" / "settle.py")
settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle)

TRACE_HEADER = "time_ps,state,pvt,acq,trk,late,lock,cal_fail\n"


def write_raw(path, names, table, points=None):
    rows = "".join(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}\n" for index, name in enumerate(names))
    header = (f"Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
              f"No. Points: {points if points is not None else len(table)}\nVariables:\n{rows}Binary:\n")
    path.write_bytes(header.encode() + np.asarray(table, "<f8").tobytes())


# RAWFILE

def test_raw_reads_vectors(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(div)", "v(late)"], [[0, 0.1, 1.8], [1e-9, 0.9, 0.0], [2e-9, 1.7, 1.8]])
    wave = settle.read_raw(path, ["v(div)", "v(late)"])
    assert wave["time"][1] == 1e-9 and wave["v(div)"][2] == 1.7 and wave["v(late)"][1] == 0.0


def test_raw_missing_vector_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(div)"], [[0, 0.1], [1e-9, 0.9]])
    with pytest.raises(measure.MeasureError):
        settle.read_raw(path, ["v(ref_in)"])


@pytest.mark.parametrize("points", [3, 1])
def test_raw_truncated_or_short_fails(tmp_path, points):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(div)"], [[0, 0.1], [1e-9, 0.9]][:points], points=3 if points == 3 else None)
    with pytest.raises(measure.MeasureError):
        settle.read_raw(path)


def test_raw_missing_or_text_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        settle.read_raw(tmp_path / "none.raw")
    path = tmp_path / "a.raw"
    path.write_text("time v(div)\n0 1\n")
    with pytest.raises(measure.MeasureError):
        settle.read_raw(path)


# TRACE AND EDGE LOG

def test_trace_rows_follow_their_edges(tmp_path):
    path = tmp_path / "kauri_trace.csv"
    path.write_text(TRACE_HEADER + "0.0,x,x,x,x,1,x,x\n10100.0,8,6,14,40,1,0,0\n20100.0,8,6,14,36,0,0,0\n")
    late, trk = settle.read_trace(path, np.array([10e-9, 20e-9]))
    assert late.tolist() == [1, 0] and trk.tolist() == [40, 36]


@pytest.mark.parametrize("rows", ["10100.0,8,6,14,x,1,0,0\n", "10100.0,8,6,14\n", "13000.0,8,6,14,40,1,0,0\n", ""])
def test_trace_garbled_or_missing_row_fails(tmp_path, rows):
    path = tmp_path / "kauri_trace.csv"
    path.write_text(TRACE_HEADER + rows)
    with pytest.raises(settle.BenchError):
        settle.read_trace(path, np.array([10e-9]))


def test_trace_wrong_header_or_no_file_fails(tmp_path):
    path = tmp_path / "kauri_trace.csv"
    path.write_text("time_ps,late\n10100.0,1\n")
    with pytest.raises(settle.BenchError):
        settle.read_trace(path, np.array([10e-9]))
    with pytest.raises(settle.BenchError):
        settle.read_trace(tmp_path / "none.csv", np.array([10e-9]))


def test_edge_log(tmp_path):
    path = tmp_path / "settle_edges.csv"
    path.write_text("event,dco_cycle,time_ps\nstart,0,4000.0\nq0,4,5650.5\nq0,8,6900.9\n")
    cycles, times = settle.read_edges(path)
    assert cycles.tolist() == [4, 8] and times[1] == pytest.approx(6.9009e-9)


@pytest.mark.parametrize("row", ["disabled,40,12000.0\n", "q0,12\n", "q0,x,8150.0\n"])
def test_edge_log_stop_or_garbled_fails(tmp_path, row):
    path = tmp_path / "settle_edges.csv"
    path.write_text("event,dco_cycle,time_ps\nq0,4,5650.5\nq0,8,6900.9\n" + row)
    with pytest.raises(settle.BenchError):
        settle.read_edges(path)


# COUNTS, RAMP AND LOCK

def test_counts_from_the_clocking_q0_edge():
    cycles = np.arange(4, 4 * 80, 4)
    times = cycles * 312.5e-12
    divided = times[7::8] + 120e-12
    assert settle.divided_counts(cycles, times, divided).tolist() == [32] * (divided.size - 1)
    skipped = np.delete(divided, 2)
    assert settle.divided_counts(cycles, times, skipped).tolist()[1] == 64


def test_counts_need_a_q0_edge_first():
    with pytest.raises(measure.MeasureError):
        settle.divided_counts([4, 8], [3e-9, 5e-9], [1e-9, 11e-9])


def test_rise_time_of_a_linear_ramp():
    t = np.linspace(0, 2e-9, 20001)
    v = np.clip((t - 1e-9) / 100e-12, 0, 1) * 1.8
    assert settle.rise_time(t, v, 1.8) == pytest.approx(100e-12, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        settle.rise_time(t, np.zeros_like(t), 1.8)


def test_first_lock_finds_the_window_start():
    cycles = 80
    errors = np.where(np.arange(cycles) < 30, 100e-12, 2e-12) + np.tile([0.5e-12, -0.5e-12], cycles // 2)
    decisions = np.tile([1, 0], cycles // 2)
    counts, codes, normal = np.full(cycles, 32), np.full(cycles, 40), np.arange(cycles) >= 20
    assert settle.first_lock(errors, decisions, counts, codes, normal) == 30
    normal = np.arange(cycles) >= 50
    assert settle.first_lock(errors, decisions, counts, codes, normal) == 50
    assert settle.first_lock(errors, decisions, counts, codes, np.zeros(cycles, bool)) is None


# LAW AND PRESETS

def law(f0=3.5289e9):
    total = (f0 / 3.2e9) ** 2
    trk, acq = 2 * 24.4e-6 * total, 2 * 7.5e-4 * total
    pvt = (total - 1 - 14 * acq - 32 * trk) / 6
    return {"pvt": [pvt * 2 ** b for b in range(4)], "acq": [acq * 2 ** b for b in range(5)],
            "trk": [trk * 2 ** b for b in range(6)]}


def test_target_codes_known_answer():
    pvt, acq, code = settle.target_codes(3.5289e9, law())
    assert (pvt, acq) == (6, 14) and code == pytest.approx(32.0, abs=1e-6)
    weights = law()
    assert settle.frequency(3.5289e9, weights, pvt, acq, 33) < 3.2e9 < settle.frequency(3.5289e9, weights, pvt, acq, 31)


def test_target_codes_follow_a_faster_dco():
    pvt, acq, code = settle.target_codes(3.5289e9 * (1 + 10 * 24.4e-6), law())
    assert (pvt, acq) == (6, 14) and code == pytest.approx(42.0, abs=0.1)


def test_offset_goes_below_near_the_top():
    assert settle.offset_sign(32.0) == 1 and settle.offset_sign(54.0) == 1
    assert settle.offset_sign(58.8) == -1
    with pytest.raises(settle.BenchError):
        settle.offset_sign(70.0)


def test_target_out_of_reach_fails():
    with pytest.raises(settle.BenchError):
        settle.target_codes(3.0e9, law())


def test_checked_law_rejects_missing_or_short_parts():
    good = {"f0_hz": 3.5e9, "weights": law()}
    assert settle.checked_law(good, {"delay_s": 4e-10})[2] == 4e-10
    with pytest.raises(settle.BenchError):
        settle.checked_law(good, {"release_delay_s": 1e-9})
    short = {"f0_hz": 3.5e9, "weights": {**law(), "trk": [1e-4] * 5}}
    with pytest.raises(settle.BenchError):
        settle.checked_law(short, {"delay_s": 4e-10})
