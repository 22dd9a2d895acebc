import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import stimulus  # noqa: E402
import cycle_trace as trace  # noqa: E402


def write(path, text):
    path.write_text(text)
    return str(path)


def test_late_divider_edge_is_positive():
    assert trace.phase_error(10000.0, [10040.0]) == pytest.approx(40.0)
    assert trace.phase_error(10000.0, [9960.0]) == pytest.approx(-40.0)


def test_output_delay_is_added_to_the_divider_edge():
    assert trace.phase_error(21000.0, [20990.0], output_delay_ps=100.0) == pytest.approx(90.0)


def test_nearest_edge_wins_in_either_order():
    assert trace.phase_error(10000.0, [9000.0, 14100.0]) == pytest.approx(-1000.0)
    assert trace.phase_error(10000.0, [5900.0, 11000.0]) == pytest.approx(1000.0)


def test_no_edge_within_half_a_period_gives_nan():
    assert math.isnan(trace.phase_error(10000.0, [4000.0, 16000.0]))
    assert math.isnan(trace.phase_error(10000.0, []))


def test_merge_keeps_codes_and_names_the_state(tmp_path):
    rows = trace.read_controller(write(
        tmp_path / "c.csv",
        "time_ps,state,pvt,acq,trk,late,lock,cal_fail\n5000.0,9,7,10,36,1,1,0\n15000.0,4,0,15,32,0,0,0\n"))
    merged = trace.merge(rows, [5012.5, 15300.0])
    assert merged[0]["state"] == "track" and merged[1]["state"] == "pvt_gear"
    assert (merged[0]["pvt"], merged[0]["acq"], merged[0]["trk"]) == (7, 10, 36)
    assert merged[0]["phase_error_ps"] == pytest.approx(12.5)
    assert merged[1]["phase_error_ps"] == pytest.approx(300.0)
    assert merged[0]["time_us"] == pytest.approx(0.005)


def test_missing_column_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        trace.read_controller(write(tmp_path / "c.csv", "time_ps,state,pvt\n1,2,3\n"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError, match=":2:"):
        trace.read_controller(write(
            tmp_path / "c.csv", "time_ps,state,pvt,acq,trk,late,lock,cal_fail\nx,9,7,10,36,1,1,0\n"))


def test_empty_trace_fails(tmp_path):
    with pytest.raises(ValueError, match="no cycles"):
        trace.read_controller(write(tmp_path / "c.csv", "time_ps,state,pvt,acq,trk,late,lock,cal_fail\n"))


def test_edge_file_needs_its_header(tmp_path):
    with pytest.raises(ValueError, match="div_rise_ps"):
        trace.read_edges(write(tmp_path / "e.csv", "time\n1.0\n"))
    with pytest.raises(ValueError, match=":3:"):
        trace.read_edges(write(tmp_path / "e.csv", "div_rise_ps\n1.0\nbad\n"))


def test_stimulus_clock_reset_and_sleep():
    rows = stimulus.events(60e-9, 20e-9, [(30e-9, 40e-9)])
    clock = {round(t * 1e9, 3): c for t, c, _, _ in rows}
    assert clock[5.0] == 1 and clock[10.0] == 0 and clock[15.0] == 1 and clock[20.0] == 0
    reset = {round(t * 1e9, 3): r for t, _, r, _ in rows}
    assert reset[15.0] == 0 and reset[20.0] == 1
    asleep = {round(t * 1e9, 3): s for t, _, _, s in rows}
    assert asleep[25.0] == 0 and asleep[30.0] == 1 and asleep[35.0] == 1 and asleep[40.0] == 0
    times = [t for t, *_ in rows]
    assert times == sorted(times)
