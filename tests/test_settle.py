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
    path.write_text("event,dco_cycle,time_ps\nstart,0,4000.0\nrelease,4,5250.0\ndiv,10,7679.8\n"
                    "late_code,42,0.000004\ndiv,42,17681.3\nq0,8,6900.9\n")
    cycles, times = settle.read_edges(path)
    assert cycles.tolist() == [10, 42] and times[1] == pytest.approx(17.6813e-9)
    with pytest.raises(settle.BenchError):
        settle.read_edges(path, "q0")


@pytest.mark.parametrize("row", ["disabled,40,12000.0\n", "late_edge,74,27000.0\n", "late_code,74,-0.08\n",
                                 "div,12\n", "div,x,8150.0\n"])
def test_edge_log_stop_or_garbled_fails(tmp_path, row):
    path = tmp_path / "settle_edges.csv"
    path.write_text("event,dco_cycle,time_ps\ndiv,10,7679.8\ndiv,42,17681.3\n" + row)
    with pytest.raises(settle.BenchError):
        settle.read_edges(path)


# COUNTS, RAMP AND LOCK

def test_counts_from_the_logged_edges():
    cycles = np.arange(10, 32 * 12, 32)
    times = 7.68e-9 + np.arange(cycles.size) * 10e-9
    divided = times + np.tile([0.4e-12, -0.4e-12], cycles.size // 2 + 1)[:cycles.size]
    assert settle.divided_counts(cycles, times, divided).tolist() == [32] * (cycles.size - 1)
    assert settle.divided_counts(cycles, times, np.delete(divided, 2)).tolist()[1] == 64
    assert settle.divided_counts(cycles, times, divided[::-1]).tolist()[0] == -32


@pytest.mark.parametrize("shift", [10e-12, -10e-12])
def test_counts_fail_off_the_logged_edge(shift):
    cycles, times = np.array([10, 42, 74]), np.array([7.68e-9, 17.68e-9, 27.68e-9])
    with pytest.raises(measure.MeasureError):
        settle.divided_counts(cycles, times, times + np.array([0, shift, 0]))
    with pytest.raises(measure.MeasureError):
        settle.divided_counts(cycles[:0], times[:0], times)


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


# TAIL AND OUTPUT STAGE

def edges(t, rises, falls, ramp, vdd=1.8):
    """A rail-to-rail wave crossing mid-rail at the given times with linear ramps."""
    v = np.zeros_like(t)
    for when in rises:
        v += vdd * np.clip((t - when) / ramp + 0.5, 0, 1)
    for when in falls:
        v -= vdd * np.clip((t - when) / ramp + 0.5, 0, 1)
    return v


def tail_wave(toggles=True):
    t = np.arange(0, 32e-9, 0.5e-12)
    q0 = 1e-9 + 1.25e-9 * np.arange(25)
    wave = {"time": t, "v(q0)": edges(t, q0, q0 + 0.625e-9, 60e-12)}
    up, down = q0[1::8] + 120e-12, q0[5::8] + 130e-12
    wave["v(div)"] = edges(t, up, down, 200e-12)
    wave["v(xretime.m)"] = 1.8 - edges(t, q0[1::8] + 20e-12, q0[5::8] + 45e-12, 40e-12)
    launches = q0[0::8] + 500e-12 if toggles else q0[:1] + 500e-12
    wave["v(div_tog_i)"] = edges(t, launches[0::2], launches[1::2], 60e-12)
    return wave


def test_tail_timing_known_answer():
    found = settle.tail_timing(tail_wave(), 1.8)
    assert found["tail"] == pytest.approx(120e-12, abs=0.1e-12)
    assert found["m_fall"] == pytest.approx(20e-12, abs=0.1e-12)
    assert found["m_rise"] == pytest.approx(45e-12, abs=0.1e-12)
    assert found["tog"] == pytest.approx(500e-12, abs=0.1e-12)
    assert found["m_fall_ramp"] == pytest.approx(40e-12, rel=0.02)
    assert found["div_ramp"] == pytest.approx(200e-12, rel=0.02)


def test_tail_timing_needs_every_edge():
    with pytest.raises(measure.MeasureError):
        settle.tail_timing(tail_wave(toggles=False), 1.8)
    wave = tail_wave()
    wave["v(div)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        settle.tail_timing(wave, 1.8)


FLOP = """.subckt tspc_div2 clk rst_n set q vdd vss
xq_p q d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
.ends
.subckt tspc_dff clk rst_n d q vdd vss
xm7 m n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xq_p q m vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075
xq_n q m vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
cwire_m m vss 1f
.ends
"""


def test_output_stage_from_the_flop():
    lines = settle.output_stage(FLOP).splitlines()
    assert lines == ["xdiv_q_p div div_m dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075",
                     "xdiv_q_n div div_m 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=0.15"]


@pytest.mark.parametrize("netlist", [FLOP.split(".subckt tspc_dff")[0],
                                     FLOP.replace("xq_n q m", "xq_n q n2"),
                                     FLOP.replace("xm7 m n2", "xm7 q n2")])
def test_output_stage_missing_or_changed_fails(netlist):
    with pytest.raises(settle.BenchError):
        settle.output_stage(netlist)


def test_top_parameters_choose_the_divided_model():
    weights = law()
    tail = settle.top_parameters(3.5e9, weights, 6, 14, 32.25, 4e-9, 430e-12)
    assert tail["DIVIDED"] == 0 and tail["TRK_FRAC"] == 1024 and "M_FALL_S" not in tail
    found = {"m_fall": 21e-12, "m_rise": 48e-12, "tog": 537e-12, "m_fall_ramp": 32e-12, "m_rise_ramp": 57e-12}
    divided = settle.top_parameters(3.5e9, weights, 6, 14, 32.25, 4e-9, 430e-12, found)
    assert divided["DIVIDED"] == 1 and float(divided["M_FALL_S"]) == 21e-12 and float(divided["TOG_S"]) == 537e-12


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
