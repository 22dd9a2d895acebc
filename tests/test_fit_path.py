from pathlib import Path

import numpy as np
import pytest

from kauri import fit_path

LEAF = """.subckt leaf a b vss
xm1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cwire mid vss 2f $ estimated wire
xm2 mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt parent in out vss
xfirst in inner vss leaf
xsecond inner out vss leaf
cwire_inner inner vss 3f $ estimated wire
.ends
"""


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


# NETLIST TEXT

def test_probe_exposes_internal_nodes():
    text = fit_path.probe_subckt(LEAF, "leaf", ["mid"])
    assert text.splitlines()[0] == ".subckt leaf_probe a b vss mid"
    assert text.splitlines()[-1] == ".ends"
    assert any(line.startswith("xm2 mid b") for line in text.splitlines())


def test_probe_of_missing_node_fails():
    with pytest.raises(fit_path.FitError):
        fit_path.probe_subckt(LEAF, "leaf", ["nowhere"])


def test_probe_of_missing_subckt_fails():
    with pytest.raises(fit_path.FitError):
        fit_path.probe_subckt(LEAF, "nokit_cell", ["mid"])


def test_inline_maps_ports_and_swaps_a_leaf():
    lines = fit_path.inline_subckt(LEAF, "parent", {"in": "a1", "out": "b1", "vss": "0"}, "xp_",
                                   {"xsecond": ("leaf_probe", ["force_mid"])}).splitlines()
    assert lines[0] == "xxp_first a1 xp_inner 0 leaf"
    assert lines[1] == "xxp_second xp_inner b1 0 force_mid leaf_probe"
    assert lines[2].startswith("cxp_wire_inner xp_inner 0 3f")


@pytest.mark.parametrize("connections, swaps", [
    ({"in": "a1", "out": "b1"}, None),
    ({"in": "a1", "out": "b1", "vss": "0"}, {"xthird": ("leaf_probe", ["x"])}),
])
def test_inline_with_wrong_ports_or_swap_fails(connections, swaps):
    with pytest.raises(fit_path.FitError):
        fit_path.inline_subckt(LEAF, "parent", connections, "xp_", swaps)


def test_div32_ports_match_the_deck(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    text = fit_path.divider_instance("div_rst_n_b")
    assert "xdiv p n ib_div dco_en_b div_rst_n_b" in text


def test_release_deck_at_its_own_step_and_walks_at_the_loop_step(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    release = next(line for line in fit_path.divider_release_deck().split("\n") if line.startswith("tran "))
    walk = next(line for line in fit_path.detector_deck(1e-9, 10e-9, 14e-9).split("\n") if line.startswith("tran "))
    assert float(release.split()[-1]) == pytest.approx(fit_path.RELEASE_STEP)
    assert float(walk.split()[-1]) == pytest.approx(fit_path.MAX_STEP)
    assert fit_path.RELEASE_STEP < 1 / (30 * fit_path.F_DCO)


def test_missing_corner_setting_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(fit_path.FitError):
        fit_path.supply_volts()


# RUNS

def test_deck_runs_and_a_failed_deck_raises(tmp_path):
    good = "good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nshell touch op.done\n.endc\n.end\n"
    bad = "bad\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nshell touch op.done\nquit 1\n.endc\n.end\n"
    runs = fit_path.run_decks(tmp_path, {"good": good})
    assert (runs["good"] / "op.done").is_file()
    with pytest.raises(fit_path.FitError):
        fit_path.run_decks(tmp_path, {"bad": bad})


# EDGES

def test_crossing_table_gives_times_and_signed_slopes():
    t = np.linspace(0, 1e-9, 1001)
    v = 0.5 * np.sin(2 * np.pi * 2e9 * t)
    times, slopes = fit_path.crossing_table(t, v)
    assert times[:2] == pytest.approx([0.25e-9, 0.5e-9], abs=1e-15)
    assert slopes[0] == pytest.approx(-0.5 * 2 * np.pi * 2e9, rel=1e-3)
    assert slopes[1] == pytest.approx(0.5 * 2 * np.pi * 2e9, rel=1e-3)


def ramp_edges(t, centres, rise, low=0.0, high=1.8):
    """A waveform that alternates level with linear edges of length rise centred on each time."""
    v = np.full_like(t, low)
    level = low
    for centre in centres:
        level = high if level == low else low
        share = np.clip((t - centre) / rise + 0.5, 0, 1)
        v = np.where(t >= centre - rise / 2, (high + low - level) + (2 * level - high - low) * share, v)
    return v


def test_trace_walks_back_through_stages():
    t = np.linspace(0, 20e-9, 200001)
    first = ramp_edges(t, np.arange(1e-9, 20e-9, 1e-9), 40e-12)
    second = ramp_edges(t, np.arange(1e-9, 20e-9, 2e-9) + 150e-12, 60e-12)
    traced = fit_path.trace_edge(t, [("out", second, 0.9), ("in", first, 0.9)], 9.1e-9)
    assert traced[0][1] == pytest.approx(9.15e-9, abs=1e-13)
    assert traced[1][1] == pytest.approx(9e-9, abs=1e-13)
    assert abs(traced[0][2]) == pytest.approx(1.8 / 60e-12, rel=1e-3)
    assert abs(traced[1][2]) == pytest.approx(1.8 / 40e-12, rel=1e-3)


def test_trace_of_a_stage_slower_than_its_input_fails():
    t = np.linspace(0, 20e-9, 200001)
    first = ramp_edges(t, np.arange(1e-9, 20e-9, 0.2e-9), 20e-12)
    second = ramp_edges(t, np.arange(1e-9, 20e-9, 2e-9) + 0.195e-9, 20e-12)
    with pytest.raises(fit_path.FitError):
        fit_path.trace_edge(t, [("out", second, 0.9), ("in", first, 0.9)], 9.2e-9)


# NOISE

def test_flat_density_integrates_to_root_bandwidth():
    freq = np.logspace(3, 11, 161)
    density = np.full_like(freq, 1e-9)
    assert fit_path.integrated_rms(freq, density) == pytest.approx(1e-9 * np.sqrt(1e11 - 1e3), rel=1e-9)
    assert fit_path.integrated_rms(freq, density, 1e3, 1e9) == pytest.approx(1e-9 * np.sqrt(1e9 - 1e3), rel=1e-9)


def test_band_outside_the_spectrum_fails():
    freq = np.logspace(3, 9, 10)
    with pytest.raises(fit_path.FitError):
        fit_path.integrated_rms(freq, np.ones(10), 1e3, 1e10)


def test_jitter_is_noise_over_slope_either_sign():
    assert fit_path.edge_jitter(2e-3, 4e10) == pytest.approx(5e-14)
    assert fit_path.edge_jitter(2e-3, -4e10) == pytest.approx(5e-14)
    with pytest.raises(fit_path.FitError):
        fit_path.edge_jitter(2e-3, 0.0)
    with pytest.raises(fit_path.FitError):
        fit_path.edge_jitter(float("nan"), 1e10)


def test_quadrature_sum():
    assert fit_path.quadrature([3e-13, 4e-13]) == pytest.approx(5e-13)
    with pytest.raises(fit_path.FitError):
        fit_path.quadrature([])


def test_spectrum_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-9\n 1e4 1e-9\n 1e5 1e-9\n")
    freq, density = fit_path.read_spectrum(path, "onoise_spectrum")
    assert freq[1] == 1e4 and density[0] == 2e-9


@pytest.mark.parametrize("text", ["frequency onoise_spectrum\n1e3 1\n", "time onoise_spectrum\n1 1\n2 2\n3 3\n",
                                  "frequency onoise_spectrum\n1 1\n2 x\n3 3\n", "frequency other\n1 1\n2 2\n3 3\n",
                                  "frequency onoise_spectrum\n1 1\n2 nan\n3 3\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(fit_path.FitError):
        fit_path.read_spectrum(path, "onoise_spectrum")


def test_latch_noise_is_referred_through_its_gain(tmp_path):
    freq = np.logspace(3, 11, 161)
    rows = "\n".join(f" {f:.8e} {4e-8:.8e}" for f in freq)
    (tmp_path / "noise.txt").write_text(" frequency onoise_spectrum\n" + rows + "\n")
    rows = "\n".join(f" {f:.8e} {4.0:.8e}" for f in freq)
    (tmp_path / "gain.txt").write_text(" frequency gain\n" + rows + "\n")
    rms = fit_path.latch_input_noise(tmp_path, 50e-12)
    assert rms == pytest.approx(1e-8 * np.sqrt(1e10 - fit_path.NOISE_BAND[0]), rel=1e-9)


def test_noise_control_uses_sparse_and_checks_its_search():
    text = fit_path.noise_control("out", "vforce", 0.9, (0, 1.8))
    assert "option sparse" in text and "quit 1" in text and "alter vforce dc=$&const.trip" in text
    assert "noise v(out) vforce" in text
    text = fit_path.noise_control(("a", "b"), "vforce")
    assert "noise v(a,b) vforce" in text and "trip" not in text


# DETECTOR WALK

def walk_wave(skews, flip, period=10e-9, vdd=1.8, step=1e-12):
    """Reference and div edges with given skews, and late high whenever the skew lies above flip."""
    stop = (len(skews) + 1) * period
    t = np.arange(0, stop, step)
    ref_times = period * (np.arange(len(skews)) + 0.5)
    div_times = ref_times + np.asarray(skews)
    ref = ramp_edges(t, np.sort(np.concatenate((ref_times, ref_times + period / 2))), 50e-12, high=vdd)
    div = ramp_edges(t, np.sort(np.concatenate((div_times, div_times + period / 2))), 50e-12, high=vdd)
    late = np.zeros_like(t)
    for edge, skew in zip(ref_times, skews):
        late = np.where((t > edge + 1e-9) & (t < edge + period), vdd * (skew > flip), late)
    return {"time": t, "v(ref_in)": ref, "v(div)": div, "v(late)": late}, ref_times


@pytest.mark.parametrize("flip", [7.3e-12, -4.1e-12])
@pytest.mark.parametrize("sign", [1, -1])
def test_walk_finds_a_known_flip(corner, flip, sign):
    skews = flip + sign * np.arange(-10.25, 10.5, 1.0) * 1e-12
    wave, ref_times = walk_wave(skews, flip)
    threshold, measured, _ = fit_path.walk_threshold(wave, ref_times[0], len(skews))
    assert measured == pytest.approx(skews, abs=2e-15)
    assert threshold == pytest.approx(flip, abs=0.51e-12)


def test_walk_with_inverted_decisions_fails(corner):
    skews = np.arange(-10, 11) * 1e-12
    wave, ref_times = walk_wave(skews, 0.0)
    wave["v(late)"] = 1.8 - wave["v(late)"]
    with pytest.raises(fit_path.FitError):
        fit_path.walk_threshold(wave, ref_times[0], len(skews))


def test_walk_short_of_cycles_fails(corner):
    skews = np.arange(-5, 6) * 1e-12
    wave, ref_times = walk_wave(skews, 0.0)
    with pytest.raises(fit_path.FitError):
        fit_path.walk_threshold(wave, ref_times[0], len(skews) + 3)


def test_bracket_of_a_rising_walk():
    skews = np.arange(-24, 56, 4) * 1e-12
    decisions = (skews > 9e-12).astype(int)
    assert fit_path.bracket(skews, decisions) == (pytest.approx(8e-12), pytest.approx(12e-12))


@pytest.mark.parametrize("decisions", [[0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [1, 1, 0, 0]])
def test_bracket_without_one_turn_to_late_fails(decisions):
    with pytest.raises(fit_path.FitError):
        fit_path.bracket(np.arange(4) * 1e-12, decisions)


def fake_walks(monkeypatch, flip):
    """Walk decks as (start, step, cycles), each deck's late high above flip. Returns the decks run, in order."""
    ran, decks = [], {}

    def walk_deck(first, start, step, cycles, buffer_delay):
        return (start, step, cycles)

    def run_decks(folder, named):
        ran.extend(named)
        decks.update(named)
        return {name: Path(name) for name in named}

    def walk_result(wave, first, cycles):
        start, step, _ = wave
        skews = start + step * np.arange(cycles)
        return skews, (skews > flip).astype(int), skews

    monkeypatch.setattr(fit_path, "walk_deck", walk_deck)
    monkeypatch.setattr(fit_path, "run_decks", run_decks)
    monkeypatch.setattr(fit_path.measure, "read_wrdata", lambda path, names: decks[path.parent.name])
    monkeypatch.setattr(fit_path, "walk_result", walk_result)
    monkeypatch.setattr(fit_path, "walk_threshold", lambda wave, first, cycles: (flip, *walk_result(wave, first, cycles)[::2]))
    return ran


def test_coarse_walk_stops_once_the_decision_turns(monkeypatch, tmp_path):
    ran = fake_walks(monkeypatch, 1.2e-12)
    fine, coarse = fit_path.detector_walks(tmp_path, np.array([3e-9, 13e-9]), 0.4e-9)
    assert ran == ["coarse0", "fine_up", "fine_down"]
    assert coarse == (pytest.approx(0.0, abs=1e-16), pytest.approx(3e-12, abs=1e-16))


def test_coarse_walk_continues_while_the_decision_has_not_turned(monkeypatch, tmp_path):
    ran = fake_walks(monkeypatch, 17e-12)
    _, coarse = fit_path.detector_walks(tmp_path, np.array([3e-9, 13e-9]), 0.4e-9)
    assert ran == ["coarse0", "coarse1", "fine_up", "fine_down"]
    assert coarse == (pytest.approx(15e-12, abs=1e-16), pytest.approx(18e-12, abs=1e-16))


def test_coarse_walk_goes_down_when_the_first_decision_is_late(monkeypatch, tmp_path):
    ran = fake_walks(monkeypatch, -10e-12)
    _, coarse = fit_path.detector_walks(tmp_path, np.array([3e-9, 13e-9]), 0.4e-9)
    assert ran == ["coarse0", "coarse1", "fine_up", "fine_down"]
    assert coarse == (pytest.approx(-12e-12, abs=1e-16), pytest.approx(-9e-12, abs=1e-16))


@pytest.mark.parametrize("flip", [-60e-12, 80e-12])
def test_coarse_walk_without_a_turn_fails(monkeypatch, tmp_path, flip):
    fake_walks(monkeypatch, flip)
    with pytest.raises(fit_path.FitError):
        fit_path.detector_walks(tmp_path, np.array([3e-9, 13e-9]), 0.4e-9)


# DIVIDER RELEASE

def test_release_delays_follow_each_release(corner):
    t = np.arange(0, 50e-9, 2e-12)
    releases = [4e-9, 14.15e-9, 24.3e-9, 34.45e-9]
    delays = [1.1e-9, 1.4e-9, 0.9e-9, 1.2e-9]
    rst = ramp_edges(t, np.sort(np.concatenate((releases, np.array(releases[:-1]) + 5e-9))), 50e-12)
    div = ramp_edges(t, np.sort(np.concatenate(([r + d for r, d in zip(releases, delays)],
                                                [r + d + 0.4e-9 for r, d in zip(releases, delays)]))), 50e-12)
    found, _ = fit_path.release_delays({"time": t, "v(div_rst_n)": rst, "v(div)": div}, releases, 10.15e-9)
    assert found == pytest.approx(delays, abs=1e-13)


def test_release_without_divided_edge_fails(corner):
    t = np.arange(0, 30e-9, 2e-12)
    rst = ramp_edges(t, [4e-9, 9e-9, 14e-9], 50e-12)
    div = ramp_edges(t, [5e-9, 5.4e-9], 50e-12)
    with pytest.raises(fit_path.FitError):
        fit_path.release_delays({"time": t, "v(div_rst_n)": rst, "v(div)": div}, [4e-9, 14e-9], 10e-9)


def chain_wave(delays, stop=24e-9, step=1e-12, freq=3.2e9):
    """A tank and a divider path in which each stage moves a fixed delay after its input's edges."""
    t = np.arange(0, stop, step)
    tank = 0.5 * np.sin(2 * np.pi * freq * t)
    falling = (np.arange(int(stop * freq)) + 0.5) / freq
    wave = {"time": t, "v(p)": 0.9 + tank / 2, "v(n)": 0.9 - tank / 2}
    half = falling + delays["prescaler"]
    wave["v(xdiv.half_p)"] = ramp_edges(t, half, 30e-12, 1.0, 1.5)
    wave["v(xdiv.half_n)"] = 2.5 - wave["v(xdiv.half_p)"]
    clk = half + delays["converter"]
    wave["v(xdiv.clk)"] = ramp_edges(t, clk, 40e-12)
    q0 = clk[0::2] + delays["stage0"]
    wave["v(xdiv.q0)"] = ramp_edges(t, q0, 50e-12)
    # The retiming flop rises on every eighth rising q0 edge and falls four later.
    divided = q0[0::2][0::4] + delays["retime"]
    wave["v(div)"] = ramp_edges(t, divided, 50e-12)
    return wave, divided[0::2]


def test_divider_delay_counts_from_the_rising_tank_crossing(corner):
    delays = {"prescaler": 40e-12, "converter": 150e-12, "stage0": 130e-12, "retime": 110e-12}
    wave, rising = chain_wave(delays)
    delay, traced = fit_path.divider_delay(wave, rising[1])
    assert delay == pytest.approx(sum(delays.values()) + 0.5 / 3.2e9, abs=0.05e-12)
    found = {name: traced[index][1] - traced[index + 1][1] for index, name in enumerate(fit_path.DIVIDER_STAGES)}
    assert found == pytest.approx(delays, abs=0.05e-12)


def test_shortest_release_lies_half_a_step_below_the_shortest_sample():
    step = 2 / 3.2e9 / fit_path.RELEASES
    samples = 2.0e-9 + step * np.array([1, 2, 3, 0]) + 30e-12
    assert fit_path.shortest_release(samples) == pytest.approx(2.03e-9 - step / 2, abs=1e-15)


@pytest.mark.parametrize("samples", [[2.0e-9, 2.1e-9, 2.3e-9, 2.4e-9], [2.0e-9, 2.15625e-9, 2.3125e-9]])
def test_release_samples_off_the_phase_steps_fail(samples):
    with pytest.raises(fit_path.FitError):
        fit_path.shortest_release(samples)


# REFERENCE

def test_reference_is_assumed():
    found = fit_path.reference()
    assert found["assumed"] is True and found["f_hz"] == 100e6
    assert found["floor_dbc"] == -150.0 and found["l_10khz_dbc"] == -130.0


@pytest.mark.parametrize("flip", np.linspace(0.01e-12, 3.99e-12, 23))
def test_fine_walks_give_the_threshold_within_a_quarter_step(monkeypatch, tmp_path, flip):
    fake_walks(monkeypatch, flip)

    def threshold(wave, first, cycles):
        start, step, _ = wave
        skews = start + step * np.arange(cycles)
        return fit_path.measure.walk_threshold(skews, (skews > flip).astype(int)), skews, skews

    monkeypatch.setattr(fit_path, "walk_threshold", threshold)
    fine, _ = fit_path.detector_walks(tmp_path, np.array([3e-9, 13e-9]), 0.4e-9)
    up, down = fine["fine_up"][0], fine["fine_down"][0]
    assert abs(up - down) == pytest.approx(fit_path.FINE_STEP / 2)
    assert abs((up + down) / 2 - flip) <= fit_path.FINE_STEP / 4 + 1e-16


def test_shared_slots_cap_runs_over_threads(monkeypatch, tmp_path):
    import threading
    running, peak, lock = [0], [0], threading.Lock()

    class FakeRun:
        def __init__(self, folder, name, text):
            self.name, self.polls = name, 0
            with lock:
                running[0] += 1
                peak[0] = max(peak[0], running[0])

        def finished(self):
            self.polls += 1
            if self.polls < 20:
                return False
            with lock:
                running[0] -= 1
            return True

        def check(self):
            return tmp_path / self.name

        def stop(self):
            pass

    monkeypatch.setattr(fit_path, "Run", FakeRun)
    pause = fit_path.time.sleep
    monkeypatch.setattr(fit_path.time, "sleep", lambda seconds: pause(0.001))
    monkeypatch.setattr(fit_path, "SLOTS", threading.Semaphore(3))
    results = {}
    threads = [threading.Thread(target=lambda k=k: results.update(fit_path.run_decks(tmp_path, {f"{k}{n}": "" for n in range(4)})))
               for k in "ab"]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(results) == 8 and peak[0] == 3
    assert [fit_path.SLOTS.acquire(blocking=False) for _ in range(4)] == [True, True, True, False]
