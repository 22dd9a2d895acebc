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


def test_kick_carries_the_charge_of_its_swing():
    # 0.4 V up on p and down on n across the tank's differential capacitance
    line = dco.kick_source(0.4, at=1e-9)
    values = [float(v) for v in re.findall(r"[-+0-9.e]+", line.split("PWL(")[1])]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    charge = np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2)
    assert charge == pytest.approx(0.8 * dco.TANK_CAP, rel=1e-3)
    assert times[1] == pytest.approx(1e-9)
