from pathlib import Path

import numpy as np
import pytest

from kauri import fit_dco
from kauri.measure import MeasureError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"

# A two-point ASCII raw file, written by hand in the layout ngspice uses
SNAPSHOT = (
    'Title: dco settling settle\n'
    'Date: test case\n'
    'Plotname: Transient Analysis\n'
    'Flags: real\n'
    'No. Variables: 6\n'
    'No. Points: 2\n'
    'Variables:\n'
    '\t0\ttime\ttime\n'
    '\t1\tv(p)\tvoltage\n'
    '\t2\tv(n)\tvoltage\n'
    '\t3\tv(m.xa.msky130#body)\tvoltage\n'
    '\t4\ti(l.xdco.xcoil.lp)\tcurrent\n'
    '\t5\ti(lfeed_a)\tcurrent\n'
    'Values:\n'
    ' 0\t0.000000000000000e+00\n'
    '\t7.000000000000000e-01\n'
    '\t7.000000000000000e-01\n'
    '\t0.000000000000000e+00\n'
    '\t-2.500000000000000e-03\n'
    '\t6.900000000000000e-03\n'
    '\n'
    ' 1\t1.000000000000000e-11\n'
    '\t1.05\n'
    '\t0.35\n'
    '\t1.800000000000000e+00\n'
    '\t3.100000000000000e-03\n'
    '\t7.000000000000000e-03\n'
    '\n'
)
# Non-binary bits, in the ratios the kit model gives the tracking bank, on a 2.9e-5 tracking unit
TRK_BITS = [0.58 * 2.9e-5, 1.51 * 2.9e-5, 3.54 * 2.9e-5, 7.75 * 2.9e-5, 16.3 * 2.9e-5, 33.4 * 2.9e-5]
ACQ_BITS = [2.3e-3, 3.9e-3, 7.6e-3, 1.55e-2, 3.1e-2]
PVT_UNIT = 0.0305
WEIGHTS = {"pvt": [PVT_UNIT * 2 ** bit for bit in range(4)], "acq": ACQ_BITS, "trk": TRK_BITS}


def law_results(f0=3.5e9, weights=WEIGHTS, sets=fit_dco.LAW_SETS):
    return {codes: fit_dco.law_frequency(f0, weights, codes) for codes in sets}


def law_windows(results, drift=1e-7):
    return {codes: (f, drift, 0.5, 6.8e-3) for codes, f in results.items()}


# FREQUENCY LAW

def test_law_recovers_known_bit_weights():
    f0, weights, residual = fit_dco.fit_law(law_results())
    assert f0 == pytest.approx(3.5e9, rel=1e-9)
    for bank, known in WEIGHTS.items():
        assert weights[bank] == pytest.approx(known, rel=1e-6)
    assert residual < 1e-3


def test_law_keeps_the_bits_apart():
    swapped = {**WEIGHTS, "trk": [TRK_BITS[1], TRK_BITS[0]] + TRK_BITS[2:]}
    _, weights, _ = fit_dco.fit_law(law_results(weights=swapped))
    assert weights["trk"][0] == pytest.approx(TRK_BITS[1], rel=1e-6)
    assert weights["trk"][1] == pytest.approx(TRK_BITS[0], rel=1e-6)
    doubled = {**WEIGHTS, "acq": [2 * ACQ_BITS[0]] + ACQ_BITS[1:]}
    _, weights, _ = fit_dco.fit_law(law_results(weights=doubled))
    assert weights["acq"][0] == pytest.approx(2 * ACQ_BITS[0], rel=1e-6)
    assert weights["acq"][1:] == pytest.approx(ACQ_BITS[1:], rel=1e-6)


def test_law_step_at_the_tracking_carry():
    f0, weights, _ = fit_dco.fit_law(law_results())
    step = fit_dco.law_frequency(f0, weights, (0, 0, 31)) / fit_dco.law_frequency(f0, weights, (0, 0, 32)) - 1
    load = 1 + sum(TRK_BITS[:5])
    assert step == pytest.approx(np.sqrt((load - sum(TRK_BITS[:5]) + TRK_BITS[5]) / load) - 1, rel=1e-6)
    assert step > 1.5 * sum(TRK_BITS) / 63 / 2  # the carry is far from a mean step


def test_law_misses_a_broken_carry():
    results = law_results()
    high = (0, 0, 32)
    lsb = fit_dco.tracking_lsb(WEIGHTS, (0, 0, 31))
    f0, weights, _ = fit_dco.fit_law(results)
    assert max(map(abs, fit_dco.carry_misses(f0, weights, results, fit_dco.TRK_CARRIES))) < 1e-6
    for sign in (1, -1):
        broken = dict(results)
        broken[high] = results[high] * (1 + sign * 3.0 * lsb)  # the carry steps 3 LSB less (sign 1) or more
        f0, weights, residual = fit_dco.fit_law(broken)
        misses = fit_dco.carry_misses(f0, weights, broken, fit_dco.TRK_CARRIES)
        worst = max(misses, key=abs)
        assert misses.index(worst) == 4
        assert 0.3 < sign * worst < 3.0  # the fit takes part of it up
        assert residual > 10
    with pytest.raises(fit_dco.FitError):
        fit_dco.carry_misses(f0, weights, {k: v for k, v in results.items() if k != high}, fit_dco.TRK_CARRIES)


@pytest.mark.parametrize("change", [
    lambda sets: [codes for codes in sets if codes[2] & 3 in (0, 3)],  # tracking bits 0 and 1 always together
    lambda sets: [codes for codes in sets if codes[1] != 16 and codes[1] != 15],  # acquisition bit 3 never alone
    lambda sets: [codes for codes in sets if (codes[2] < 32 or codes[1] > 0) and codes[1] != 16],  # tracking bit 5 with acquisition bit 0
])
def test_law_needs_every_bit_separated(change):
    sets = change(fit_dco.LAW_SETS)
    with pytest.raises(fit_dco.FitError):
        fit_dco.fit_law(law_results(sets=sets), sets)


def test_law_rejects_a_missing_or_bad_frequency():
    results = law_results()
    del results[(0, 3, 32)]
    with pytest.raises(fit_dco.FitError):
        fit_dco.fit_law(results)
    for bad in (-1.0, np.nan):
        results = law_results()
        results[(0, 0, 7)] = bad
        with pytest.raises(fit_dco.FitError):
            fit_dco.fit_law(results)


def test_law_figures_pass_settled_windows():
    law = fit_dco.law_figures(law_windows(law_results()))
    assert law["weights"]["trk"] == pytest.approx(TRK_BITS, rel=1e-6)
    assert abs(law["carry_miss_lsb"]) < 1e-4 and abs(law["acq_carry_miss_lsb"]) < 1e-4
    assert len(law["runs"]) == len(fit_dco.LAW_SETS)
    slowest = fit_dco.tracking_lsb(WEIGHTS, fit_dco.PVT_TOP)
    assert law["drift_max_lsb"] == pytest.approx(1e-7 / slowest, rel=1e-9)


def test_law_figures_fail_an_unsettled_window():
    windows = law_windows(law_results())
    lsb = fit_dco.tracking_lsb(WEIGHTS, (0, 7, 32))
    f, _, swing, current = windows[(0, 7, 32)]
    windows[(0, 7, 32)] = (f, 0.25 * lsb, swing, current)
    with pytest.raises(fit_dco.FitError, match="0/7/32"):
        fit_dco.law_figures(windows)
    windows[(0, 7, 32)] = (f, 0.15 * lsb, swing, current)
    fit_dco.law_figures(windows)


def test_law_figures_fail_a_missed_carry():
    results = law_results()
    results[(0, 0, 16)] *= 1 + 2.0 * fit_dco.tracking_lsb(WEIGHTS, (0, 0, 15))
    with pytest.raises(fit_dco.FitError, match="carry from"):
        fit_dco.law_figures(law_windows(results))


def test_tracking_lsb_is_the_mean_step():
    top = fit_dco.tracking_lsb(WEIGHTS, (0, 0, 0))
    bottom = fit_dco.tracking_lsb(WEIGHTS, (15, 31, 63))
    mean = sum(TRK_BITS) / 63
    assert top == pytest.approx(1 - 1 / np.sqrt(1 + mean), rel=1e-9)
    load = 1 + 15 * PVT_UNIT + sum(ACQ_BITS) + sum(TRK_BITS)
    assert bottom == pytest.approx(1 - np.sqrt(load / (load + mean)), rel=1e-9)
    assert bottom < top


def test_trap_law_correction():
    f = 3.5e9
    assert fit_dco.trap_corrected(f, 2.6e-12) == pytest.approx(f * (1 + (2 * np.pi * f * 2.6e-12) ** 2 / 12), rel=1e-12)
    assert fit_dco.trap_corrected(f, 2.6e-12) / f - 1 == pytest.approx(2.72e-4, rel=0.01)


# CHAINS

def test_chain_plan_windows_and_edges():
    run = [((0, 0, 0), 10e-9, True), ((0, 0, 1), 4e-9, False), ((0, 0, 3), 5e-9, True)]
    edges, windows, stop = fit_dco.code_plan(run)
    edge = fit_dco.EDGE_TIME
    assert edges == [(pytest.approx(10e-9 + edge), (0, 0, 1)), (pytest.approx(14e-9 + 3 * edge), (0, 0, 3))]
    assert [codes for codes, _ in windows] == [(0, 0, 0), (0, 0, 3)]
    assert windows[0][1] == pytest.approx((10e-9 - fit_dco.WINDOW_TIME, 10e-9))
    assert windows[1][1] == pytest.approx((19e-9 + 4 * edge - fit_dco.WINDOW_TIME, 19e-9 + 4 * edge))
    assert stop == pytest.approx(19e-9 + 4 * edge)


def source_level(expression, time_s):
    return eval(expression[2:], {"tanh": np.tanh, "time": time_s})


def test_chain_sources_step_the_bits():
    run = [((0, 0, 0), 10e-9, True), ((0, 0, 32), 6e-9, True), ((0, 3, 32), 6e-9, True)]
    sources, windows, _ = fit_dco.chain_sources(run, 1.8)
    assert sources["trk0"] == "0.0000" and sources["pvt3"] == "0.0000" and sources["acq2"] == "0.0000"
    for name, levels in (("trk5", (0.0, 1.8, 1.8)), ("acq1", (0.0, 0.0, 1.8))):
        for (_, (start, stop)), level in zip(windows, levels):
            assert source_level(sources[name], start) == pytest.approx(level, abs=1e-3)
            assert source_level(sources[name], stop) == pytest.approx(level, abs=1e-3)
    middle = 10e-9 + fit_dco.EDGE_TIME
    assert source_level(sources["trk5"], middle) == pytest.approx(0.9, abs=1e-6)
    ten, ninety = (middle + sign * 12.5e-12 for sign in (-1, 1))
    assert source_level(sources["trk5"], ten) == pytest.approx(0.18, abs=0.01)
    assert source_level(sources["trk5"], ninety) == pytest.approx(1.62, abs=0.01)
    text = fit_dco.testbench(sources)
    assert "bset_trk5 set_trk5 0 v=" in text and "vset_trk5" not in text and "vset_trk0 set_trk0 0 0.0000" in text


def chain_record(segments, step=2.6e-12):
    """A wrdata record whose frequency takes the given value in each (start, stop, f) segment."""
    t = np.arange(0, segments[-1][1], step)
    f = np.zeros_like(t)
    for start, stop, value in segments:
        f[(t >= start) & (t < stop)] = value
    phase = 2 * np.pi * np.cumsum(f) * step
    return {"time": t, "v(p)": 0.9 + 0.4 * np.sin(phase), "v(n)": 0.9 - 0.4 * np.sin(phase),
            "i(vmeter_dco)": np.full_like(t, 6.8e-3)}


def test_chain_figures_known_frequencies():
    waves = chain_record([(0, 10e-9, 3.5e9), (10e-9, 16e-9, 3.49e9)])
    windows = [((0, 0, 0), (7e-9, 10e-9)), ((0, 0, 1), (13e-9, 16e-9))]
    figures = fit_dco.chain_figures(waves, windows)
    assert figures[(0, 0, 0)][0] == pytest.approx(fit_dco.trap_corrected(3.5e9), rel=2e-6)
    assert figures[(0, 0, 1)][0] == pytest.approx(fit_dco.trap_corrected(3.49e9), rel=2e-6)
    assert figures[(0, 0, 0)][1] < 1e-6 and figures[(0, 0, 0)][2] == pytest.approx(0.4, rel=1e-3)


def test_chain_figures_fail_a_dead_or_unbiased_core():
    waves = chain_record([(0, 10e-9, 3.5e9)])
    for name in ("v(p)", "v(n)"):
        waves[name] = 0.9 + (waves[name] - 0.9) * 0.1
    with pytest.raises(fit_dco.FitError, match="oscillate"):
        fit_dco.chain_figures(waves, [((0, 0, 0), (7e-9, 10e-9))])
    waves = chain_record([(0, 10e-9, 3.5e9)])
    waves["i(vmeter_dco)"][:] = 1e-3
    with pytest.raises(fit_dco.FitError, match="biased"):
        fit_dco.chain_figures(waves, [((0, 0, 0), (7e-9, 10e-9))])


def test_chain_figures_need_the_sustained_swing():
    waves = chain_record([(0, 10e-9, 3.5e9)])
    for name in ("v(p)", "v(n)"):
        waves[name] = 0.9 + (waves[name] - 0.9) * 0.8
    with pytest.raises(fit_dco.FitError, match="0.320 V per side"):
        fit_dco.chain_figures(waves, [((0, 0, 0), (7e-9, 10e-9))])


def test_law_plan_measures_every_carry_and_settles_every_hold():
    for low, high in fit_dco.TRK_CARRIES + fit_dco.ACQ_CARRIES:
        assert low in fit_dco.LAW_SETS and high in fit_dco.LAW_SETS
    assert len(set(fit_dco.LAW_SETS)) == len(fit_dco.LAW_SETS)
    assert fit_dco.LAW_RUNS["bits"][0][1] >= fit_dco.HANDOVER_TIME + fit_dco.WINDOW_TIME
    assert fit_dco.COARSE_SETTLES["bits"] >= fit_dco.LAW_SETTLE > 0
    walk = [codes for codes, _, _ in fit_dco.LAW_RUNS["bits"]]
    assert walk.index(fit_dco.TRK_CHAIN[-1]) + 1 == walk.index(fit_dco.ACQ_CHAIN[0])
    assert fit_dco.TRK_CHAIN[-1][1:] == (0, fit_dco.ACQ_CHAIN[0][2])
    assert fit_dco.LAW_RUNS["pvt"][0][1] >= fit_dco.PVT_SETTLE + fit_dco.WINDOW_TIME
    for run in fit_dco.LAW_RUNS.values():
        assert all(hold - fit_dco.WINDOW_TIME > 1.9e-9 for _, hold, _ in run)


def write_record(path, waves):
    names = ["time", "v(p)", "v(n)", "i(vmeter_dco)"]
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


@pytest.fixture
def law_decks(monkeypatch):
    """measure_chain with the settling run and ngspice replaced, recording what each was given."""
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    calls = {"settle": [], "decks": []}

    def settle(folder, name, levels, stop, start=None):
        calls["settle"].append((name, levels, stop))
        return [".ic v(p)=1.05", ".ic v(n)=0.35"], ["alter @l.xdco.xcoil.lp[ic]=0.0031"]

    def simulate(folder, name, text):
        calls["decks"].append(text)
        folder.mkdir(parents=True, exist_ok=True)
        write_record(folder / f"{name}.txt", chain_record([(0, 8e-9, 3.5e9), (8e-9, 15e-9, 3.49e9)]))

    monkeypatch.setattr(fit_dco, "settle", settle)
    monkeypatch.setattr(fit_dco, "simulate", simulate)
    return calls


CHAIN = [((0, 0, 0), 8e-9, True), ((0, 0, 1), 7e-9, True)]


def test_chain_hands_over_from_the_coarse_settling_run(law_decks, tmp_path):
    figures = fit_dco.measure_chain(tmp_path, "bits", CHAIN, 1.8, 70e-9)
    assert law_decks["settle"] == [("bits_settle", fit_dco.code_sources((0, 0, 0), 1.8), 70e-9)]
    lines = law_decks["decks"][0].split("\n")
    assert ".ic v(p)=1.05" in lines and ".ic v(n)=0.35" in lines and not any(line.startswith("ikick") for line in lines)
    tran = next(line for line in lines if line.startswith("tran "))
    assert tran.endswith(" uic") and float(tran.split()[1]) == float(tran.split()[4]) == fit_dco.LAW_STEP
    assert lines.index("alter @l.xdco.xcoil.lp[ic]=0.0031") < lines.index(tran)
    assert figures[(0, 0, 0)][0] == pytest.approx(fit_dco.trap_corrected(3.5e9), rel=2e-6)
    assert figures[(0, 0, 1)][0] == pytest.approx(fit_dco.trap_corrected(3.49e9), rel=2e-6)


def test_chain_without_coarse_settling_starts_kicked(law_decks, tmp_path):
    fit_dco.measure_chain(tmp_path, "pvt", CHAIN, 1.8)
    assert law_decks["settle"] == []
    lines = law_decks["decks"][0].split("\n")
    assert any(line.startswith("ikick ") for line in lines) and not any(line.startswith(".ic ") for line in lines)
    assert not next(line for line in lines if line.startswith("tran ")).endswith("uic")


def test_chain_stops_when_its_settling_run_fails(law_decks, monkeypatch, tmp_path):
    def broken(*_):
        raise fit_dco.FitError("settling run failed")

    monkeypatch.setattr(fit_dco, "settle", broken)
    with pytest.raises(fit_dco.FitError, match="settling"):
        fit_dco.measure_chain(tmp_path, "bits", CHAIN, 1.8, 70e-9)
    assert law_decks["decks"] == []


def test_chain_record_garbled_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text((CASES / "law_chain_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        read_wrdata(path, ["time", "v(p)", "v(n)", "i(vmeter_dco)"])
    waves = chain_record([(0, 10e-9, 3.5e9)])
    with pytest.raises(MeasureError):
        fit_dco.chain_figures(waves, [((0, 0, 0), (12e-9, 15e-9))])


# WINDOW FIGURES

def test_window_frequency_and_drift():
    t = np.arange(0, 10e-9, 1e-12)
    f = 3.2e9 * (1 + 10e-6 * t / 10e-9)
    phase = 2 * np.pi * np.cumsum(f) * 1e-12
    p, n = 0.7 + 0.3 * np.sin(phase), 0.7 - 0.3 * np.sin(phase)
    frequency, drift, swing, current = fit_dco.window_figures(t, p, n, np.full_like(t, 6e-3), (3e-9, 9e-9))
    assert frequency == pytest.approx(3.2e9 * (1 + 6e-6), rel=1e-6)
    assert drift == pytest.approx(3e-6, rel=0.15)
    assert swing == pytest.approx(0.3, rel=1e-3)
    assert current == pytest.approx(6e-3)


def harmonic_tank(f_start, f_stop, step, stop=10e-9):
    """A tank wave with a strong third harmonic, sampled at the law's step, whose frequency ramps linearly."""
    t = np.arange(0, stop, step)
    f = f_start + (f_stop - f_start) * t / stop
    phase = 2 * np.pi * np.cumsum(f) * step
    wave = 0.4 * np.sin(phase) + 0.06 * np.sin(3 * phase + 0.4)
    return t, 0.9 + wave, 0.9 - wave


def test_window_at_the_law_step_reads_no_drift_from_the_grid():
    t, p, n = harmonic_tank(3.47e9, 3.47e9, 5e-12)
    frequency, drift, swing, _ = fit_dco.window_figures(t, p, n, np.full_like(t, 6e-3), (3e-9, 9e-9))
    assert frequency == pytest.approx(3.47e9, rel=3e-7)
    assert drift < 0.5e-6
    assert swing == pytest.approx(0.4, rel=0.1)


def test_window_at_the_law_step_reads_a_ramp():
    t, p, n = harmonic_tank(3.47e9, 3.47e9 * (1 + 20e-6), 5e-12)
    frequency, drift, _, _ = fit_dco.window_figures(t, p, n, np.full_like(t, 6e-3), (3e-9, 9e-9))
    assert frequency == pytest.approx(3.47e9 * (1 + 12e-6), rel=5e-7)
    assert drift == pytest.approx(6e-6, rel=0.2)
    _, reverse, _, _ = fit_dco.window_figures(*harmonic_tank(3.47e9 * (1 + 20e-6), 3.47e9, 5e-12),
                                              np.full_like(t, 6e-3), (3e-9, 9e-9))
    assert reverse == pytest.approx(6e-6, rel=0.2)


def test_window_without_cycles_fails():
    t = np.linspace(0, 10e-9, 1000)
    flat = np.full_like(t, 0.7)
    with pytest.raises(MeasureError):
        fit_dco.window_figures(t, flat, flat, flat, (1e-9, 9e-9))


# RAW FILES AND SNAPSHOTS

@pytest.fixture
def snapshot(tmp_path):
    path = tmp_path / "snapshot.raw"
    path.write_text(SNAPSHOT)
    return path


def test_raw_reads_every_vector(snapshot):
    vectors = fit_dco.read_raw(snapshot)
    assert set(vectors) == {"time", "v(p)", "v(n)", "v(m.xa.msky130#body)", "i(l.xdco.xcoil.lp)", "i(lfeed_a)"}
    assert vectors["v(p)"][-1] == pytest.approx(1.05)
    assert vectors["i(l.xdco.xcoil.lp)"][0] == pytest.approx(-2.5e-3)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.replace("1.05", "x"),
    lambda text: text.replace("Variables:", "Names:"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
])
def test_raw_garbled_fails(tmp_path, edit):
    path = tmp_path / "bad.raw"
    path.write_text(edit(SNAPSHOT))
    with pytest.raises(MeasureError):
        fit_dco.read_raw(path)


def test_snapshot_sets_nodes_and_coil_currents(snapshot):
    ics, alters = fit_dco.snapshot(fit_dco.read_raw(snapshot))
    assert ".ic v(p)=1.05" in ics and ".ic v(n)=0.35" in ics
    assert not any("#" in line for line in ics)
    assert alters == ["alter @l.xdco.xcoil.lp[ic]=0.0031", "alter @lfeed_a[ic]=0.007"]


def test_snapshot_without_tank_fails(snapshot):
    vectors = fit_dco.read_raw(snapshot)
    del vectors["v(p)"]
    with pytest.raises(fit_dco.FitError):
        fit_dco.snapshot(vectors)


def test_testbench_sets_sources_and_start():
    text = fit_dco.testbench({"trk5": "1.8000", "dco_en": "pwl(0 0 1n 1.8)"}, [".ic v(p)=1"])
    assert "vset_trk5 set_trk5 0 1.8000" in text and "vset_dco_en set_dco_en 0 pwl(0 0 1n 1.8)" in text
    assert ".ic v(p)=1" in text and "vdd/2+" not in text and "ikick" not in text
    assert fit_dco.kick_source(fit_dco.KICK) in fit_dco.testbench({})


def test_kick_carries_the_charge_of_its_swing():
    line = fit_dco.kick_source(1e-3)
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    charge = np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2)
    assert charge == pytest.approx(2e-3 * fit_dco.TANK_CAP, rel=1e-3)
    with pytest.raises(fit_dco.FitError):
        fit_dco.testbench({"nokit": "0"})


def test_held_tank_moves_the_coil():
    text = fit_dco.held_tank(fit_dco.code_sources((7, 16, 32), 1.8))
    lines = text.split("\n")
    assert not any(line.startswith("xdco ") for line in lines)
    assert "xcoil coil_p coil_n coil_ct coil" in lines
    core = next(line for line in lines if line.startswith("xcore "))
    assert core.split()[1:4] == ["p", "n", "ct"] and core.endswith("dco_en ib_dco avdd_dco 0 dco_core")
    assert "vhold_ct ct 0 0" in lines


# WAKE

def test_decay_fit_known_answer():
    t = np.linspace(40e-9, 120e-9, 250)
    for offset in (80e-6, -300e-6):
        f = 3.2e9 * (1 + offset * np.exp(-(t - 36e-9) / 20e-9))
        settled, found, tau = fit_dco.fit_decay(t, f, 36e-9)
        assert settled == pytest.approx(3.2e9, rel=1e-8)
        assert found == pytest.approx(offset, rel=0.02)
        assert tau == pytest.approx(20e-9, rel=0.02)


def test_decay_fit_without_decay_fails():
    t = np.linspace(40e-9, 120e-9, 250)
    with pytest.raises(MeasureError):
        fit_dco.fit_decay(t, 3.2e9 + 10 * t / 120e-9, 36e-9)
    with pytest.raises(MeasureError):
        fit_dco.fit_decay(t[:5], np.full(5, 3.2e9), 36e-9)


def test_swing_times_follow_the_envelope():
    t = np.arange(0, 60e-9, 5e-12)
    envelope = 0.5 / (1 + np.exp(-(t - 30e-9) / 1e-9))
    difference = envelope * np.sin(2 * np.pi * 3.2e9 * t)
    half, most = fit_dco.swing_times(t, difference, (0.5, 0.9))
    assert half == pytest.approx(30e-9, abs=0.4e-9)
    assert most == pytest.approx(30e-9 + np.log(9) * 1e-9, abs=0.4e-9)
    with pytest.raises(MeasureError):
        fit_dco.swing_times(t, np.zeros_like(t), (0.5,))


# IMPULSE SENSITIVITY

PERIOD = 312.5e-12
TAU_CYCLES = fit_dco.RECOVERY_CYCLES[10]  # on the search grid, so the fit is exact


def synthetic_pair(isf, charge=1e-14, q_max=1e-12, recovery=0.4, even=0.0, drift=0.0, tau_cycles=TAU_CYCLES):
    """Edges of two runs kicked with +charge and -charge, whose kicks into p shift the phase by isf(phase) dq / q_max.

    Each kick's phase also moves by `recovery` of its step while the swing recovers, decaying with
    tau_cycles. `even` (s) is a delay that grows with the time since each kick in both runs alike,
    the way a kick's square drifts the bias nodes, and `drift` (s) a slow drift of both runs.
    Kicks into the centre tap shift the phase by a quarter of isf(0) at every phase.
    """
    plan = fit_dco.kick_plan(fit_dco.KICK_LEAD * PERIOD, PERIOD)
    count = int(plan[-1][0] / PERIOD) + fit_dco.KICK_SPACING + 2
    reference = np.arange(count) * PERIOD + 0.1 * PERIOD
    reference = reference + drift * (reference / reference[-1]) ** 2
    delay = np.zeros(count)
    common = np.zeros(count)
    for time, node in plan:
        after = reference > time
        elapsed = reference[after] - time
        phase = 2 * np.pi * ((time - reference[0]) % PERIOD) / PERIOD
        shift = (isf(phase) if node == "p" else isf(0.0) / 4) * charge / q_max  # rad
        step = -shift / (2 * np.pi) * PERIOD  # s, a phase advance moves later edges earlier
        delay[after] += step * (1 + recovery * np.exp(-elapsed / (tau_cycles * PERIOD)))
        common[after] += even * elapsed / (30 * PERIOD)
    return plan, reference + common + delay, reference + common - delay


def test_phase_steps_recover_a_sine_isf():
    isf = lambda phase: 0.2 + np.cos(phase)
    plan, plus, minus = synthetic_pair(isf)
    phases, steps, tau = fit_dco.phase_steps(plus, minus, [time for time, _ in plan])
    kicked_p = np.array([node == "p" for _, node in plan])
    assert steps[kicked_p] == pytest.approx(isf(phases[kicked_p]) * 1e-2, abs=1e-8)
    assert steps[~kicked_p] == pytest.approx(np.full((~kicked_p).sum(), 0.3e-2), abs=1e-8)
    assert tau == pytest.approx(TAU_CYCLES * PERIOD, rel=1e-3)
    coefficients = fit_dco.fourier_fit(phases[kicked_p], steps[kicked_p] / 1e-14)
    dc, rms = fit_dco.isf_figures(coefficients * 1e-12)
    assert dc == pytest.approx(0.2, rel=1e-4)
    assert rms == pytest.approx(np.sqrt(0.2 ** 2 + 0.5), rel=1e-4)


def test_phase_steps_are_read_after_the_recovery():
    isf = lambda phase: 0.2 + np.cos(phase)
    plan, plus, minus = synthetic_pair(isf, recovery=-0.6)
    phases, steps, _ = fit_dco.phase_steps(plus, minus, [time for time, _ in plan])
    kicked_p = np.array([node == "p" for _, node in plan])
    assert steps[kicked_p] == pytest.approx(isf(phases[kicked_p]) * 1e-2, abs=1e-8)


def test_phase_steps_take_out_the_even_order_and_the_drift():
    isf = lambda phase: 0.2 + np.cos(phase)
    plan, plus, minus = synthetic_pair(isf, even=20e-15, drift=3e-15)
    _, steps, _ = fit_dco.phase_steps(plus, minus, [time for time, _ in plan])
    kicked_p = np.array([node == "p" for _, node in plan])
    phases = np.array([2 * np.pi * ((time - 0.1 * PERIOD) % PERIOD) / PERIOD for time, _ in plan])
    assert steps[kicked_p] == pytest.approx(isf(phases[kicked_p]) * 1e-2, rel=1e-3, abs=1e-6)
    assert steps[~kicked_p] == pytest.approx(np.full((~kicked_p).sum(), 0.3e-2), rel=1e-3)


def test_phase_steps_sign():
    plan, plus, minus = synthetic_pair(lambda phase: np.ones_like(phase))
    times = [time for time, _ in plan]
    _, steps, _ = fit_dco.phase_steps(plus, minus, times)
    assert np.all(steps > 0)
    _, steps, _ = fit_dco.phase_steps(minus, plus, times)
    assert np.all(steps < 0)


def test_phase_steps_fail_when_the_swing_does_not_recover():
    plan, plus, minus = synthetic_pair(np.cos, recovery=-0.8, tau_cycles=3 * fit_dco.KICK_SPACING)
    with pytest.raises(MeasureError):
        fit_dco.phase_steps(plus, minus, [time for time, _ in plan])


def test_phase_steps_need_edges_between_kicks():
    plan, plus, minus = synthetic_pair(np.cos)
    times = [time for time, _ in plan]
    close = list(times)
    close[3] = close[2] + 1e-12
    with pytest.raises(MeasureError):
        fit_dco.phase_steps(plus, minus, close)
    with pytest.raises(MeasureError):
        fit_dco.phase_steps(plus, minus[:-5], times)
    with pytest.raises(MeasureError):
        fit_dco.phase_steps(plus, minus[1:], times)
    with pytest.raises(MeasureError):
        fit_dco.phase_steps(plus, minus, times[::-1])


def test_kick_pulses_carry_the_charge():
    plan = fit_dco.kick_plan(1e-9, PERIOD)
    assert len(plan) == fit_dco.KICKS and {node for _, node in plan} == set(fit_dco.KICK_NODES)
    assert 20 <= fit_dco.KICKS <= 50
    for charge in (1e-14, -1e-14):
        for line in fit_dco.kick_sources(plan, charge):
            values = np.array(line[line.index("(") + 1:-1].split(), float).reshape(-1, 2)
            pulses = sum(node in line.split()[2] for _, node in plan if node == line.split()[2])
            assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(pulses * charge, rel=1e-6)
    plus, minus = fit_dco.kick_sources(plan, 1e-14), fit_dco.kick_sources(plan, -1e-14)
    assert all(a.split()[:3] == b.split()[:3] and len(a.split()) == len(b.split()) for a, b in zip(plus, minus))


# NOISE SOURCES AND COMBINATION

def test_spectrum_terms_known_answer():
    f = np.logspace(3, 10, 15)
    density = np.sqrt(4e-23 + 3e-18 * (f <= 1e7) + 4e-17 / f)
    carrier, floor, flicker = fit_dco.spectrum_terms(f, density, 3.2e9)
    assert carrier == pytest.approx(4e-23 + 4e-17 / 3.2e9, rel=1e-3)
    assert floor == pytest.approx(3e-18 + 4e-23, rel=1e-3)
    assert flicker == pytest.approx(4e-17, rel=0.02)


@pytest.mark.parametrize("bad", [np.nan, -1e-12, 0.0])
def test_spectrum_terms_reject_bad_density(bad):
    f = np.logspace(3, 10, 15)
    density = np.full(15, 1e-11)
    density[7] = bad
    with pytest.raises(MeasureError):
        fit_dco.spectrum_terms(f, density, 3.2e9)


def test_spectrum_terms_reject_a_garbled_sweep():
    f = np.logspace(3, 10, 15)
    with pytest.raises(MeasureError):
        fit_dco.spectrum_terms(f[::-1], np.full(15, 1e-11), 3.2e9)
    with pytest.raises(MeasureError):
        fit_dco.spectrum_terms(f[:8], np.full(8, 1e-11), 3.2e9)


def test_hajimiri_lee_matches_leeson_for_a_noisy_tank():
    # LC tank with its parallel loss as the only source: L = kT R / V0^2 (f0 / (Q df))^2
    kt, resistance, capacitance, f0, v0 = 1.380649e-23 * 300, 500.0, 1e-12, 3.2e9, 0.5
    q_max = capacitance * v0
    phases = 2 * np.pi * np.arange(64) / 64
    sensitivity = -np.sin(phases) / q_max
    white = np.full(64, 4 * kt / resistance)
    result = fit_dco.hajimiri_lee([(sensitivity, white, white, np.zeros(64))], f0)
    quality = 2 * np.pi * f0 * resistance * capacitance
    expected = 10 * np.log10(kt * resistance / v0 ** 2 * (f0 / (quality * 1e6)) ** 2)
    assert result["l_1mhz_dbc"] == pytest.approx(expected, abs=0.01)
    assert result["flicker_corner_hz"] == 0.0


def test_hajimiri_lee_takes_the_dc_term_from_the_low_frequencies():
    # Frequency pushing: a constant sensitivity s0 turns white noise near DC into L = s0^2 Sw / (2 (2 pi df)^2)
    s0, near_dc, at_carrier = 2e10, 4e-18, 1e-21
    result = fit_dco.hajimiri_lee([(np.full(12, s0), np.full(12, at_carrier), np.full(12, near_dc), np.zeros(12))], 3.2e9)
    assert result["l_1mhz_dbc"] == pytest.approx(10 * np.log10(s0 ** 2 * near_dc / (2 * (2 * np.pi * 1e6) ** 2)), abs=1e-9)
    # An ISF of 0.3 + cos: the cosine sees the carrier's density and the 0.3 the density near DC
    phases = 2 * np.pi * np.arange(64) / 64
    q_max = 1e-12
    mixed = fit_dco.hajimiri_lee([((0.3 + np.cos(phases)) / q_max, np.full(64, at_carrier), np.full(64, near_dc),
                                   np.zeros(64))], 3.2e9)
    rate = (0.5 * at_carrier + 0.09 * near_dc) / (2 * q_max ** 2)
    assert mixed["phase_diffusion_rad2_per_s"] == pytest.approx(rate, rel=1e-9)


def test_hajimiri_lee_corner_and_walk():
    phases = 2 * np.pi * np.arange(64) / 64
    isf = 0.3 + np.cos(phases)
    q_max, white, flicker = 1e-12, 1e-22, 1e-16
    result = fit_dco.hajimiri_lee([(isf / q_max, np.full(64, white), np.full(64, white), np.full(64, flicker))], 3.2e9)
    rms2 = 0.3 ** 2 + 0.5
    assert result["flicker_corner_hz"] == pytest.approx(flicker / white * 0.3 ** 2 / rms2, rel=1e-9)
    rate = rms2 * white / (2 * q_max ** 2)
    assert result["walk_rms_s"] == pytest.approx(np.sqrt(rate * 10e-9) / (2 * np.pi * 3.2e9), rel=1e-9)
    assert result["l_white_1mhz_dbc"] == pytest.approx(10 * np.log10(rate / (2 * np.pi * 1e6) ** 2), abs=1e-9)


def test_hajimiri_lee_adds_its_sources():
    phases = 2 * np.pi * np.arange(16) / 16
    one = (np.cos(phases) * 1e12, np.full(16, 1e-22), np.full(16, 1e-22), np.zeros(16))
    two = (np.full(16, 3e10), np.full(16, 1e-21), np.full(16, 2e-18), np.full(16, 1e-14))
    both = fit_dco.hajimiri_lee([one, two], 3.2e9)["phase_diffusion_rad2_per_s"]
    alone = [fit_dco.hajimiri_lee([source], 3.2e9)["phase_diffusion_rad2_per_s"] for source in (one, two)]
    assert both == pytest.approx(sum(alone), rel=1e-12)
    assert fit_dco.hajimiri_lee([two, one], 3.2e9)["phase_diffusion_rad2_per_s"] == pytest.approx(both, rel=1e-12)


def test_hajimiri_lee_rejects_mismatched_samples():
    with pytest.raises(MeasureError):
        fit_dco.hajimiri_lee([(np.ones(8), np.ones(6), np.ones(8), np.zeros(8))], 3.2e9)
    with pytest.raises(MeasureError):
        fit_dco.hajimiri_lee([(np.ones(8), -np.ones(8), np.ones(8), np.zeros(8))], 3.2e9)
    with pytest.raises(MeasureError):
        fit_dco.hajimiri_lee([(np.ones(8), np.ones(8), np.full(8, np.nan), np.zeros(8))], 3.2e9)
    with pytest.raises(MeasureError):
        fit_dco.hajimiri_lee([(np.zeros(8), np.ones(8), np.ones(8), np.zeros(8))], 3.2e9)


def test_read_columns(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-12\n 1e4 1e-12\n")
    table = fit_dco.read_columns(path, ["frequency", "onoise_spectrum"])
    assert table["onoise_spectrum"][1] == 1e-12
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-12\n 1e4 x\n")
    with pytest.raises(MeasureError):
        fit_dco.read_columns(path, ["frequency", "onoise_spectrum"])


# WAKE STOP

def wake_waves(stop, start=20e-9, growth=1e-9, offset=60e-6, tau=15e-9, step=10e-12):
    """A wake record: dco_en at 1 ns, a logistic swing envelope centred on `start`, a decaying frequency offset."""
    t = np.arange(0, stop + step / 2, step)
    envelope = 0.45 / (1 + np.exp(-(t - start) / growth))
    frequency = 3.2e9 * (1 + offset * np.exp(-np.maximum(t - start, 0) / tau))
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)))
    difference = 2 * envelope * np.sin(phase)
    return {"time": t, "v(p)": 0.9 + difference / 2, "v(n)": 0.9 - difference / 2,
            "v(dco_en)": np.where(t > fit_dco.WAKE_ENABLE, 1.8, 0.0), "i(vmeter_dco)": np.full_like(t, 5e-3)}


def test_wake_figures_known_answer():
    figures = fit_dco.wake_figures(wake_waves(100e-9), 1.8)
    assert figures["start_s"] == pytest.approx(19e-9, abs=0.3e-9)
    assert figures["tau_s"] == pytest.approx(15e-9, rel=0.1)
    assert figures["offset_ppm"] > 0


def test_swing_drift_of_a_growing_swing():
    settled = wake_waves(100e-9)
    growing = wake_waves(100e-9, start=75e-9, growth=8e-9)
    assert fit_dco.swing_drift(settled["time"], settled["v(p)"] - settled["v(n)"], 40e-9) < 0.01
    assert fit_dco.swing_drift(growing["time"], growing["v(p)"] - growing["v(n)"], 40e-9) > 0.5
    with pytest.raises(MeasureError):
        fit_dco.swing_drift(settled["time"][:100], (settled["v(p)"] - settled["v(n)"])[:100], 40e-9)


def fake_wake(monkeypatch, start):
    stops = []

    def records(folder, vdd):
        for stop in fit_dco.WAKE_STOPS:
            stops.append(stop)
            yield stop, wake_waves(stop, start=start)

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(fit_dco, "wake_records", records)
    return stops


def test_wake_control_halts_at_the_first_stop_and_resumes():
    control = fit_dco.wake_control([80e-9, 240e-9])
    assert [line.split()[0] for line in control] == ["save", "stop", "tran", "wrdata", "shell", "delete", "resume",
                                                     "wrdata"]
    assert control[1] == "stop when time > 8.0000e-08"
    assert control[2].split()[2] == "2.4000e-07"
    assert control[3].startswith("wrdata wake0.txt") and control[-1].startswith("wrdata wake1.txt")


def test_record_cut_at_a_stop_ends_on_it():
    waves = {"time": np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9, "v(p)": np.array([0.0, 1.0, 3.0, 5.0])}
    cut = fit_dco.record_until(waves, 1.5e-9)
    assert cut["time"].tolist() == pytest.approx([0.0, 1e-9, 1.5e-9])
    assert cut["v(p)"].tolist() == pytest.approx([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        fit_dco.record_until(waves, 4e-9)


def test_wake_stops_at_the_first_stop_once_settled(monkeypatch, tmp_path):
    stops = fake_wake(monkeypatch, 20e-9)
    assert fit_dco.dco_wake(tmp_path)["stop_s"] == pytest.approx(fit_dco.WAKE_STOPS[0])
    assert stops == [fit_dco.WAKE_STOPS[0]]


def test_late_wake_runs_to_the_longer_stop(monkeypatch, tmp_path):
    stops = fake_wake(monkeypatch, 80e-9)
    figures = fit_dco.dco_wake(tmp_path)
    assert stops == list(fit_dco.WAKE_STOPS)
    assert figures["start_s"] == pytest.approx(79e-9, abs=0.3e-9)


def test_wake_never_settled_fails(monkeypatch, tmp_path):
    fake_wake(monkeypatch, 230e-9)
    with pytest.raises(MeasureError):
        fit_dco.dco_wake(tmp_path)


# SHARED LAW

def shared_setup(tmp_path, monkeypatch, netlist="* cells\n"):
    from kauri import fit_dco
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 27\n")
    cells.write_text(netlist)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    calls = []

    def fake_law(folder):
        calls.append(folder)
        return {"f0_hz": 3.7e9 + len(calls), "weights": {"trk": [0.001, 0.002]}, "minutes": 5.0}

    monkeypatch.setattr(fit_dco, "dco_law", fake_law)
    return fit_dco, calls


def test_shared_law_is_fitted_once_and_read_after(tmp_path, monkeypatch):
    fit_dco, calls = shared_setup(tmp_path, monkeypatch)
    first = fit_dco.shared_law(tmp_path / "model", cache=tmp_path / "cache")
    second = fit_dco.shared_law(tmp_path / "settle", cache=tmp_path / "cache")
    assert len(calls) == 1
    assert first["f0_hz"] == second["f0_hz"] == 3.7e9 + 1
    assert second["weights"] == {"trk": [0.001, 0.002]}
    assert second["minutes"] == 0.0


def test_shared_law_ignores_the_netlists_comment_lines(tmp_path, monkeypatch):
    fit_dco, calls = shared_setup(tmp_path, monkeypatch, netlist="* The cells of bench model\nr1 a b 1k\n")
    fit_dco.shared_law(tmp_path / "model", cache=tmp_path / "cache")
    (tmp_path / "cells.spice").write_text("* The cells of bench settle\nr1 a b 1k\n")
    fit_dco.shared_law(tmp_path / "settle", cache=tmp_path / "cache")
    assert len(calls) == 1


def test_shared_law_of_another_netlist_is_fitted_again(tmp_path, monkeypatch):
    fit_dco, calls = shared_setup(tmp_path, monkeypatch, netlist="r1 a b 1k\n")
    fit_dco.shared_law(tmp_path / "a", cache=tmp_path / "cache")
    (tmp_path / "cells.spice").write_text("r1 a b 2k\n")
    other = fit_dco.shared_law(tmp_path / "b", cache=tmp_path / "cache")
    assert len(calls) == 2
    assert other["f0_hz"] == 3.7e9 + 2


def test_shared_law_failure_leaves_nothing(tmp_path, monkeypatch):
    fit_dco, _ = shared_setup(tmp_path, monkeypatch)

    def broken(folder):
        raise fit_dco.FitError("code sets not settled")

    monkeypatch.setattr(fit_dco, "dco_law", broken)
    with pytest.raises(fit_dco.FitError):
        fit_dco.shared_law(tmp_path / "a", cache=tmp_path / "cache")
    assert not list((tmp_path / "cache").glob("*.json"))


def test_shared_law_needs_its_environment(tmp_path, monkeypatch):
    from kauri import fit_dco
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(fit_dco.FitError):
        fit_dco.shared_law(tmp_path / "a", cache=tmp_path / "cache")


# FREQUENCY PUSHING

def test_pushing_sensitivity_known_answer():
    # 2.5 MHz/mA, a higher frequency with current into the node
    assert fit_dco.pushing_sensitivity(3.2e9 + 250e3, 3.2e9 - 250e3, 100e-6) == pytest.approx(2 * np.pi * 2.5e9, rel=1e-9)
    assert fit_dco.pushing_sensitivity(3.2e9 - 250e3, 3.2e9 + 250e3, 100e-6) == pytest.approx(-2 * np.pi * 2.5e9, rel=1e-9)


@pytest.mark.parametrize("f_plus, current", [(np.nan, 1e-4), (-1.0, 1e-4), (3.2e9, 0.0)])
def test_pushing_sensitivity_rejects_bad_input(f_plus, current):
    with pytest.raises(MeasureError):
        fit_dco.pushing_sensitivity(f_plus, 3.2e9, current)
