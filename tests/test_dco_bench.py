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
        for code in [0, 1, 2, 4, 8, 16, 32, 15, 31, 47, 48, 63]:
            assert (*band, code) in results
    for code in (0, 1, 2, 4, 8, 16):
        assert (15, code, 0) in results
    for code in (8, 12, 14, 15):
        assert (code, 0, 0) in results
    assert (0, 31, 63) in results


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


def test_bank_steps_read_the_right_codes():
    results = all_sets()
    steps, errors = dco.bank_steps(results, dco.HIGH_BAND, 6, "trk")
    assert steps.mean() == pytest.approx(25 / (1 + 0.02 * 15 + 2.5e-3 * 31), rel=0.01) and max(abs(e) for e in errors.values()) < 1e-6
    acq, _ = dco.bank_steps(results, (15, 0), 5, "acq")
    assert acq.mean() == pytest.approx(2.5e-3 / 2 * 1e6 / (1 + 0.02 * 15), rel=0.05)


def test_schedule_holds_and_windows():
    rows = dco.schedule([(0, 0, 0), (0, 0, 1), (0, 1, 1), (0, 2, 0), (0, 31, 0)])
    assert rows[0][1] == 0 and rows[0][2] == pytest.approx(dco.ENABLE + dco.START_HOLDS["walk"])
    assert dco.schedule([(0, 0, 0)])[0][2] == pytest.approx(dco.ENABLE + dco.START_HOLDS["open"])
    starts = [dco.schedule([(pvt, 0, 0)])[0][2] for pvt in (15, 14, 12, 8, 1)]
    assert starts[0] == pytest.approx(dco.ENABLE + dco.START_HOLDS["clamped"]) and np.all(np.diff(starts) > 0)
    gaps = [rows[i][2] - rows[i][1] for i in range(1, 5)]
    assert gaps == pytest.approx([dco.HOLDS["trk"], dco.HOLDS["acq_small"], dco.HOLDS["acq_small"], dco.HOLDS["acq_large"]])
    assert dco.hold((0, 0, 0), (0, 16, 0)) == dco.HOLDS["acq"] > dco.HOLDS["acq_small"]
    assert all(row[3] - row[2] == pytest.approx(dco.WINDOW) for row in rows)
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
