import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dco_bench", ROOT / "benches" / "dco.py")
dco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dco)

VDD = 1.8


def law(codes, f0=3.7e9, weights=(0.02, 2.5e-3, 5e-5), cross=0.0):
    """Frequency of a code set under capacitive loads, with an acquisition load that falls with the band."""
    pvt, acq, trk = codes
    return f0 / np.sqrt(1 + weights[0] * pvt + weights[1] * acq * (1 - cross * pvt) + weights[2] * trk)


def all_sets():
    sets = {codes for chain in dco.CHAINS.values() for codes in chain}
    return {codes: law(codes) for codes in sets}


def test_chains_hold_every_set_the_figures_need():
    results = all_sets()
    for band in (dco.LOW_BAND, dco.HIGH_BAND):
        for code in (0, 63):
            assert (*band, code) in results
    for code in (0, 1, 2, 4, 8, 16):
        assert (15, code, 0) in results
    for code in (8, 12, 14, 15):
        assert (code, 0, 0) in results
    assert (0, 31, 63) in results


def test_walk_records_every_step_with_alternating_repeats():
    for chain, (band, first) in dco.WALKS.items():
        records, codes = dco.RECORDS[band], dco.WALK[band]
        assert sorted(records) == [0, 1, 3, 7, 15, 31, 47, 55, 59, 61, 62]
        assert dco.REPEATS[band] >= 4
        for step, rows in records.items():
            assert [codes[row] for row in rows] == [step + 1, step] * dco.REPEATS[band]
            assert rows == list(range(rows[0], rows[0] + len(rows)))
        assert codes[0] == 63 and codes[-1] == 0
        jumps = [a ^ b for a, b in zip(codes, codes[1:])]
        assert max(jump for jump in jumps if jump not in (63, 31)) <= 15
        assert dco.CHAINS[chain][first:first + len(codes)] == [(*band, code) for code in codes]


def test_holds_follow_the_units_switched():
    track = [dco.hold((0, 0, a), (0, 0, b)) for a, b in ((63, 62), (62, 61), (60, 59), (56, 55), (48, 47), (32, 31))]
    assert np.all(np.diff(track) > 0)
    assert track[0] == pytest.approx(dco.TRACK_HOLD + dco.TRACK_HOLD_BIT)
    assert track[-1] == pytest.approx(dco.TRACK_HOLD + 6 * dco.TRACK_HOLD_BIT)
    assert dco.hold((0, 0, 31), (0, 0, 32)) == dco.hold((0, 0, 32), (0, 0, 31)) == track[-1]
    assert dco.hold((0, 0, 1), (0, 0, 0)) == dco.hold((0, 0, 62), (0, 0, 63))


def chain_windows(chain, law_of=law, error=None):
    windows = [{"codes": codes, "f": law_of(codes)} for codes in dco.CHAINS[chain]]
    for index, values in enumerate(windows):
        values["f"] *= 1 + (error(index) if error else 0.0)
    return windows


def exact_step(band, step, law_of=law):
    high, low = law_of((*band, step)), law_of((*band, step + 1))
    return (high - low) / ((high + low) / 2) * 1e6


def test_track_steps_of_a_walked_bank():
    for chain, (band, first) in dco.WALKS.items():
        steps = dco.track_steps(chain_windows(chain), band, first)
        assert sorted(steps) == sorted(dco.RECORDS[band])
        for step, (value, scatter, error) in steps.items():
            assert value == pytest.approx(exact_step(band, step), abs=1e-6) and scatter < 1e-6 and error < 1e-6


def test_track_steps_find_a_light_carry_under_drift():
    # 55 to 56 a fifth light, and the chain drifting by 3 ppm a window
    def light(codes):
        pvt, acq, trk = codes
        units = trk - 0.2 * (trk >= 56)
        return 3.7e9 / np.sqrt(1 + 0.02 * pvt + 2.5e-3 * acq + 5e-5 * units)

    band, first = dco.WALKS["slow"]
    steps = dco.track_steps(chain_windows("slow", light, lambda index: 3e-6 * index), band, first)
    assert steps[55][0] == pytest.approx(0.8 * exact_step(band, 55), abs=0.05)
    assert min(steps.values())[0] == steps[55][0]
    assert steps[47][0] == pytest.approx(exact_step(band, 47, law), abs=0.05)


def chain_trace(chain, law_of=law, grid=5e-12, beat=2e-15):
    """Windows, sample times and rising edges of a chain run on a time grid that restarts at every change,
    with an edge error periodic in the edge's place within its step."""
    rows = dco.schedule(dco.CHAINS[chain])
    samples, edges, phase = [], [], 0.0
    for index, (codes, change, opens, closes) in enumerate(rows):
        start = change if index else 0.0
        stop = rows[index + 1][1] if index + 1 < len(rows) else closes
        frequency = law_of(codes)
        cycles = np.arange(np.ceil(phase), phase + (stop - start) * frequency)
        true = start + (cycles - phase) / frequency
        place = (true - start) / grid % 1
        samples.append(np.arange(start, stop - grid / 2, grid))
        edges.append(true + beat * np.sin(2 * np.pi * place + 0.7))
        phase += (stop - start) * frequency
    samples.append([rows[-1][3] + grid])
    edges = np.concatenate(edges)
    windows = [{"codes": codes, "span": (opens, closes), "f": dco.window_frequency(edges, opens, closes)[0]}
               for codes, _, opens, closes in rows]
    return windows, (np.concatenate(samples), edges)


def test_track_steps_from_the_grid_fit_of_each_record():
    for chain, (band, first) in dco.WALKS.items():
        windows, trace = chain_trace(chain)
        steps = dco.track_steps(windows, band, first, trace)
        for step, (value, scatter, error) in steps.items():
            assert value == pytest.approx(exact_step(band, step), abs=0.01) and error < 0.01


def test_track_steps_of_a_short_or_garbled_chain_fail():
    band, first = dco.WALKS["fast"]
    windows = chain_windows("fast")
    with pytest.raises(dco.BenchError):
        dco.track_steps(windows[:-1], band, first)
    with pytest.raises(dco.BenchError):
        dco.track_steps(windows, band, first + 1)
    with pytest.raises(dco.BenchError):
        dco.track_steps(windows, dco.HIGH_BAND, first)
    windows[first + 3]["f"] = float("nan")
    with pytest.raises(dco.BenchError):
        dco.track_steps(windows, band, first)


def write_limits(folder, high=3.26, low=3.14, step_min=15, step_max=40):
    spec = folder / "limits.toml"
    own = folder / "own.toml"
    spec.write_text(f'[[spec]]\nname = "range_low"\nmax = {low}\n\n[[spec]]\nname = "range_high"\nmin = {high}\n')
    own.write_text(f'[[spec]]\nname = "dco_track_step_min"\nmin = {step_min}\n\n'
                   f'[[spec]]\nname = "dco_track_step_max"\nmax = {step_max}\n')
    return spec, own


def test_limits_read_both_files(tmp_path):
    bounds = dco.limits(*write_limits(tmp_path))
    assert bounds == {"high": pytest.approx(3.26e9), "low": pytest.approx(3.14e9), "step_min": 15, "step_max": 40}
    assert dco.limits() == bounds


def test_limits_missing_or_garbled_fail(tmp_path):
    spec, own = write_limits(tmp_path)
    own.write_text('[[spec]]\nname = "dco_track_step_min"\nmin = 15\n')
    with pytest.raises(dco.BenchError):
        dco.limits(spec, own)
    spec, own = write_limits(tmp_path, high='"x"')
    with pytest.raises(dco.BenchError):
        dco.limits(spec, own)
    spec.write_text("[[spec]\n")
    with pytest.raises(dco.BenchError):
        dco.limits(spec, own)


def test_range_margins_after_the_wiring_shift():
    bounds = {"high": 3.26e9, "low": 3.14e9}
    margins = dco.range_margins(3.40e9, 3.00e9, {"high": 0.02, "low": 0.01}, bounds)
    assert margins["high"] == pytest.approx((3.40 * 0.98 / 3.26 - 1) * 100)
    assert margins["low"] == pytest.approx((1 - 3.00 * 0.99 / 3.14) * 100)
    assert margins["high"] == pytest.approx(2.209, abs=1e-3) and margins["low"] == pytest.approx(5.414, abs=1e-3)
    # a larger shift leaves less at the top and more at the bottom
    wider = dco.range_margins(3.40e9, 3.00e9, {"high": 0.03, "low": 0.02}, bounds)
    assert wider["high"] < margins["high"] and wider["low"] > margins["low"]
    with pytest.raises(dco.BenchError):
        dco.range_margins(3.0e9, 3.4e9, {"high": 0.02, "low": 0.01}, bounds)
    with pytest.raises(dco.BenchError):
        dco.range_margins(3.4e9, 3.0e9, {"high": -0.02, "low": 0.01}, bounds)


def test_no_chain_changes_its_pvt_code():
    for chain in dco.CHAINS.values():
        assert len({codes[0] for codes in chain}) == 1
    with pytest.raises(dco.BenchError):
        dco.schedule([(0, 0, 0), (1, 0, 0)])


def test_superposed_band_edges_of_an_additive_bank():
    results = all_sets()
    tops, bottoms, placed = dco.band_edges(results)
    for pvt in range(16):
        assert tops[pvt] == pytest.approx(law((pvt, 0, 0)), rel=1e-9)
        assert bottoms[pvt] == pytest.approx(law((pvt, 31, 63)), rel=1e-9)


def test_band_bottoms_follow_an_acquisition_load_that_falls_with_the_band():
    results = {codes: law(codes, cross=0.02) for codes in all_sets()}
    _, bottoms, _ = dco.band_edges(results)
    assert bottoms[15] == pytest.approx(law((15, 31, 63), cross=0.02), rel=1e-9)
    assert bottoms[7] == pytest.approx(law((7, 31, 63), cross=0.02), rel=1e-6)


def test_acquisition_steps_read_the_right_codes():
    results = all_sets()
    acq = dco.acquisition_steps(results, (15, 0))
    assert acq.mean() == pytest.approx(2.5e-3 / 2 * 1e6 / (1 + 0.02 * 15), rel=0.05)


def test_schedule_holds_and_windows():
    rows = dco.schedule([(0, 0, 0), (0, 0, 1), (0, 1, 1), (0, 2, 0), (0, 31, 0)])
    assert rows[0][1] == 0 and rows[0][2] == pytest.approx(dco.ENABLE + dco.START_HOLDS["walk"])
    assert dco.schedule([(0, 0, 0)])[0][2] == pytest.approx(dco.ENABLE + dco.START_HOLDS["open"])
    starts = [dco.schedule([(pvt, 0, 0)])[0][2] for pvt in (15, 14, 12, 8, 1)]
    assert starts[0] == pytest.approx(dco.ENABLE + dco.START_HOLDS["clamped"]) and np.all(np.diff(starts) > 0)
    gaps = [rows[i][2] - rows[i][1] for i in range(1, 5)]
    assert gaps == pytest.approx([dco.TRACK_HOLD + dco.TRACK_HOLD_BIT, dco.HOLDS["acq_small"], dco.HOLDS["acq_small"], dco.HOLDS["acq_large"]])
    assert dco.hold((0, 0, 0), (0, 16, 0)) == dco.HOLDS["acq"] > dco.HOLDS["acq_small"]
    windows = [row[3] - row[2] for row in rows]
    assert windows == pytest.approx([dco.WINDOW, dco.TRACK_WINDOWS[dco.LOW_BAND]] + [dco.WINDOW] * 3)
    high = dco.schedule([(15, 31, 63), (15, 31, 62), (15, 16, 62)])
    assert [row[3] - row[2] for row in high] == pytest.approx([dco.WINDOW, dco.TRACK_WINDOWS[dco.HIGH_BAND], dco.WINDOW])
    assert all(later[1] == pytest.approx(earlier[3]) for earlier, later in zip(rows, rows[1:]))
    clamped = dco.schedule([(15, 31, 63)])
    assert clamped[0][2] == pytest.approx(dco.ENABLE + dco.START_HOLDS["clamped"])
    assert clamped[0][2] < rows[0][2]


def test_circuit_starts_from_dco_en_with_a_small_seed_and_no_nodeset():
    rows = dco.schedule(dco.CHAINS["slow"])
    text = dco.circuit(rows, VDD)
    assert ".nodeset" not in text and ".ic" not in text
    enable = re.search(r"^vset_dco_en set_dco_en 0 PWL\((.*?)\)", text, re.M | re.S).group(1).replace("\n+", " ").split()
    assert [float(word) for word in enable[:4]] == [0, 0, dco.ENABLE, 0]
    assert dco.SEED <= dco.SEED_MAX <= 1e-3
    seed = re.search(r"^iseed n p PWL\((.*?)\)", text, re.M | re.S).group(1).replace("\n+", " ").split()
    points = np.array(seed, float).reshape(-1, 2)
    charge = np.trapezoid(points[:, 1], points[:, 0]) / ((points[-1, 0] - dco.ENABLE) / dco.SEED_EVERY + 1)
    assert charge / dco.TANK_CAP == pytest.approx(dco.SEED, rel=0.05)
    assert points[-1, 0] < rows[0][2]


def test_circuit_steps_the_codes():
    rows = dco.schedule([(0, 0, 0), (0, 0, 1)])
    text = dco.circuit(rows, VDD)
    line = re.search(r"^vset_trk0 set_trk0 0 PWL\((.*?)\)", text, re.M | re.S).group(1).replace("\n+", " ").split()
    values = np.array(line, float).reshape(-1, 2)
    assert values[0, 1] == 0 and values[-1, 1] == VDD and values[-1, 0] == pytest.approx(rows[1][1] + dco.EDGE)


def test_kicked_circuit_keeps_the_fit_sources():
    text = dco.circuit(fixed={"pvt0": VDD})
    for name in dco.CODES:
        assert re.search(rf"^vset_{name} set_{name} 0 \S+$", text, re.M)
    assert re.search(r"^vset_pvt0 set_pvt0 0 1.8$", text, re.M)
    assert ".nodeset" not in text and ".ic" not in text and "ikick n p" in text
    kicked = dco.circuit(kick=0.4)
    assert dco.kick_source(0.4) in kicked


def test_stand_in_drives_the_pvt_and_acquisition_lines_and_keeps_the_tracking_and_enable_cells():
    rows = dco.schedule([(0, 0, 0), (0, 0, 1)])
    text = dco.circuit(rows, VDD, drive={"high": 2100.0, "low": 570.0, "farad": 1.6e-15})
    tracking = [f"trk{bit}" for bit in range(6)]
    assert sorted(dco.DRIVEN) == sorted([name for name in dco.CODES if name not in tracking] + ["bias_en"])
    for name in tracking + ["dco_en"]:
        assert re.search(rf"^xbuf_{name} set_{name} 0 0 dvdd dvdd {name} sky130_fd_sc_hd__buf_2$", text, re.M)
        assert f"sdrive_high_{name} " not in text
    for name in dco.DRIVEN:
        assert re.search(rf"^sdrive_high_{name} dvdd {name} set_{name} 0 drive_high$", text, re.M)
        assert re.search(rf"^sdrive_low_{name} {name} 0 0 set_{name} drive_low$", text, re.M)
        assert re.search(rf"^cdrive_{name} {name} 0 1.6000e-15$", text, re.M)
        assert f"xbuf_{name} " not in text
    high = re.search(r"^\.model drive_high sw vt=(\S+) vh=0 ron=(\S+) roff=(\S+)$", text, re.M)
    low = re.search(r"^\.model drive_low sw vt=(\S+) vh=0 ron=(\S+) roff=(\S+)$", text, re.M)
    assert float(high.group(1)) == pytest.approx(VDD / 2) and float(low.group(1)) == pytest.approx(-VDD / 2)
    assert float(high.group(2)) == 2100 and float(low.group(2)) == 570
    assert text.count(".model drive_") == 2
    real = dco.circuit(rows, VDD)
    assert "sdrive_" not in real and real.count("sky130_fd_sc_hd__buf_2") == len(dco.CODES) + 2


@pytest.mark.parametrize("drive", [{"high": 2100.0, "farad": 1e-15}, {"high": 0.0, "low": 570.0, "farad": 1e-15},
                                   {"high": 2100.0, "low": 1e9, "farad": 1e-15}, {"high": 2100.0, "low": 570.0},
                                   {"high": 2100.0, "low": 570.0, "farad": -1e-15}])
def test_stand_in_needs_both_resistances(drive):
    with pytest.raises(dco.BenchError):
        dco.circuit(fixed={}, vdd=VDD, drive=drive)


def test_drive_deck_sweeps_each_rail():
    text = dco.drive_deck(Path("header.spice"), Path("cells.spice"), VDD)
    assert re.search(r"^dc vforce_high 1\.78 1\.8225 0\.005$", text, re.M)
    assert re.search(r"^dc vforce_low -0\.02 0\.0225 0\.005$", text, re.M)
    assert "wrdata drive_high.txt i(vforce_high)" in text and "wrdata drive_low.txt i(vforce_low)" in text
    assert re.search(r"^ac lin 5 2.6e\+09 3.7e\+09$", text, re.M) and "wrdata drive_ac.txt" in text


def write_drive(folder, high=2100.0, low=570.0, farads=("1.9e-15", "1.4e-15")):
    for level, rail, ohm in (("high", VDD, high), ("low", 0.0, low)):
        voltage = np.linspace(rail - 0.02, rail + 0.02, 9)
        rows = "".join(f" {v:.6e} {(rail - v) / ohm:.6e}\n" for v in voltage)
        (folder / f"drive_{level}.txt").write_text(f" v-sweep i(vforce_{level})\n" + rows)
    (folder / "drive_ac.txt").write_text(" frequency real(c_high) real(c_low)\n"
                                         f" 2.6e9 {farads[0]} {farads[1]}\n 3.7e9 {farads[0]} {farads[1]}\n")


def test_buffer_drive_reads_both_rails_and_the_capacitance(tmp_path):
    write_drive(tmp_path)
    drive = dco.buffer_drive(tmp_path, VDD)
    assert drive["high"] == pytest.approx(2100, rel=1e-4) and drive["low"] == pytest.approx(570, rel=1e-4)
    assert drive["farad"] == pytest.approx(1.65e-15)


@pytest.mark.parametrize("farads", [("1.9e-15", "-1.4e-15"), ("1.9e-15", "nan"), ("1.9e-15", "x")])
def test_buffer_drive_rejects_a_bad_capacitance(tmp_path, farads):
    write_drive(tmp_path, farads=farads)
    with pytest.raises((dco.BenchError, dco.MeasureError)):
        dco.buffer_drive(tmp_path, VDD)


def test_buffer_drive_needs_every_file(tmp_path):
    write_drive(tmp_path)
    (tmp_path / "drive_low.txt").unlink()
    with pytest.raises(dco.MeasureError):
        dco.buffer_drive(tmp_path, VDD)


def test_kick_carries_the_charge_of_its_swing():
    # 0.4 V up on p and down on n across the tank's differential capacitance
    line = dco.kick_source(0.4, at=1e-9)
    values = [float(v) for v in re.findall(r"[-+0-9.e]+", line.split("PWL(")[1])]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    charge = np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2)
    assert charge == pytest.approx(0.8 * dco.TANK_CAP, rel=1e-3)
    assert times[1] == pytest.approx(1e-9)
