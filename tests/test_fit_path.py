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

def release_wave(rises, captures, divided, stop):
    t = np.arange(0, stop, 2e-12)
    falls = np.array(rises[:-1]) + 17e-9
    reference = np.concatenate([np.array(captures) - 10.08e-9, captures])
    return {"time": t, "v(div_rst_n)": ramp_edges(t, np.sort(np.concatenate((rises, falls))), 50e-12),
            "v(ref_in)": ramp_edges(t, np.sort(np.concatenate((reference, reference + 5e-9))), 50e-12),
            "v(div)": ramp_edges(t, np.sort(np.concatenate((divided, np.array(divided) + 0.4e-9))), 50e-12)}


def test_release_delays_count_from_the_reference_edge_that_takes_the_release(corner):
    rises = [4e-9, 24.15e-9, 44.3e-9, 64.45e-9]
    captures = [rise + 9.78e-9 for rise in rises]
    delays = [3.1e-9, 3.4e-9, 2.9e-9, 3.2e-9]
    wave = release_wave(rises, captures, [c + d for c, d in zip(captures, delays)], 90e-9)
    found, _, taken = fit_path.release_delays(wave, rises, 10.08e-9)
    assert found == pytest.approx(delays, abs=1e-13)
    assert taken == pytest.approx(captures, abs=1e-13)


def test_release_without_divided_edge_or_before_the_flop_fails(corner):
    rises = [4e-9, 24.15e-9]
    captures = [rise + 9.78e-9 for rise in rises]
    with pytest.raises(fit_path.FitError, match="no divided edge"):
        fit_path.release_delays(release_wave(rises, captures, [captures[0] + 3e-9], 50e-9), rises, 10.08e-9)
    early = [rises[0] + 3e-9, captures[0] + 3e-9, captures[1] + 3e-9]
    with pytest.raises(fit_path.FitError, match="came before"):
        fit_path.release_delays(release_wave(rises, captures, early, 50e-9), rises, 10.08e-9)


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


# SHARED FITS

def kit_cell(name, output):
    return (f".subckt {name} A VGND VNB VPB VPWR {output}\n"
            f"xm1 {output} A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            f"xm2 {output} A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")


CELLS = {
    "dco_core": ".subckt dco_core p n vss\nxm1 p n vss vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15\n"
                "xcser_p p sp sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4\n.ends\n",
    "bbpd": ".subckt bbpd ref div late clk_ref vdd vss\nxref ref vss vss vdd vdd refb sky130_fd_sc_hd__inv_2\n"
            "xm1 late div vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    "tspc_div2": ".subckt tspc_div2 clk rst_n set q vdd vss\nxm1 q clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    "tspc_dff": ".subckt tspc_dff clk rst_n d q vdd vss\nxm1 q d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    "div2_cml": ".subckt div2_cml in_p in_n ib out_p out_n avdd vss\nxm1 out_p in_p ib vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends\n",
    "cml2cmos": ".subckt cml2cmos in_p in_n en out vdd vss\nxm1 out in_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    "div_sync": ".subckt div_sync rst_n_ref clk rst_n_div vdd vss\nxff clk rst_n_ref rst_n_ref rst_n_div vdd vss tspc_dff\n.ends\n",
    "bias": ".subckt bias en en_clk ib_dco ib_div ib_buf avdd vss\nrref avdd ib_div 10k\n.ends\n",
    "outbuf": ".subckt outbuf in_p in_n en ib out avdd vss\nxinv in_p vss vss avdd avdd out sky130_fd_sc_hd__inv_4\n.ends\n",
    "sky130_fd_sc_hd__buf_2": kit_cell("sky130_fd_sc_hd__buf_2", "X"),
    "sky130_fd_sc_hd__inv_2": kit_cell("sky130_fd_sc_hd__inv_2", "Y"),
    "sky130_fd_sc_hd__inv_4": kit_cell("sky130_fd_sc_hd__inv_4", "Y"),
    "sky130_fd_sc_hd__dfrtp_1": (".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n"
                                 "xm1 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"),
}
DIV32 = """.subckt div32 in_p in_n ib en rst_n_ref div avdd dvdd vss
* FIRST DIVIDE BY TWO
xprescaler in_p in_n ib half_p half_n avdd vss div2_cml
xconvert half_p half_n en clk dvdd vss cml2cmos
xsync rst_n_ref clk rst_n_div dvdd vss div_sync
xstage0 clk rst_n_div vss q0 dvdd vss tspc_div2
xretime q0 rst_n_div q0 div dvdd vss tspc_dff
cwire_div div vss 2f
.ends
"""


class Project:
    """A corner's header and netlist, and a project root with div32 and the fit's sources."""

    def __init__(self, folder, monkeypatch):
        self.folder = folder
        self.header, self.netlist = folder / "header.spice", folder / "cells.spice"
        self.header.write_text("* tt\n.include /pdk/corners/tt.spice\n.temp 27\n.param vdd=1.8\n")
        self.write_netlist()
        (folder / "analog").mkdir()
        (folder / "analog" / "div32.spice").write_text(DIV32)
        (folder / "kauri").mkdir()
        for source in fit_path.FIT_SOURCES:
            (folder / "kauri" / source).write_text(f"# {source}\nSTEP = 1\n")
        monkeypatch.setattr(fit_path, "ROOT", folder)
        monkeypatch.setenv("SIGNOFF_HEADER", str(self.header))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(self.netlist))
        monkeypatch.setenv("SIGNOFF_VDD", "1.8")

    def write_netlist(self, cells=None, head="* The cells of bench model\n"):
        self.netlist.write_text(head + "\n".join((cells or CELLS).values()))

    def edit_cell(self, name, old, new):
        cells = dict(CELLS)
        assert old in cells[name]
        cells[name] = cells[name].replace(old, new)
        self.write_netlist(cells)

    @staticmethod
    def keys():
        return {name: fit_path.fit_key(name) for name in fit_path.FIT_CELLS}


@pytest.fixture
def project(tmp_path, monkeypatch):
    return Project(tmp_path, monkeypatch)


def changed(before, after):
    return {name for name in before if before[name] != after[name]}


def test_key_ignores_comment_lines(project):
    before = project.keys()
    cells = dict(CELLS)
    cells["bbpd"] = cells["bbpd"].replace("w=1 l=0.15\n", "w=1 l=0.15 $ latch input\n* the latch\n")
    project.write_netlist(cells, head="* The cells of bench settle\n")
    project.header.write_text("* tt corner\n" + project.header.read_text())
    assert project.keys() == before


def test_key_ignores_an_unreachable_cell(project):
    before = project.keys()
    project.edit_cell("dco_core", "w=23.4 l=23.4", "w=46.8 l=46.8")
    assert project.keys() == before


@pytest.mark.parametrize("cell, old, new, fits", [
    ("bbpd", "w=1 l=0.15", "w=2 l=0.15", {"detector", "divider"}),
    ("tspc_dff", "w=1 l=0.15", "w=2 l=0.15", {"detector", "divider"}),
    ("div2_cml", "w=2 l=0.15", "w=3 l=0.15", {"divider"}),
    ("bias", "10k", "12k", {"divider", "outbuf"}),
    ("sky130_fd_sc_hd__inv_4", "w=0.65", "w=0.75", {"outbuf"}),
    ("sky130_fd_sc_hd__buf_2", "w=0.65", "w=0.75", {"detector", "divider", "outbuf"}),
])
def test_key_follows_each_reachable_cell(project, cell, old, new, fits):
    before = project.keys()
    project.edit_cell(cell, old, new)
    assert changed(before, project.keys()) == fits


def test_key_follows_the_divider_parent(project):
    before = project.keys()
    (project.folder / "analog" / "div32.spice").write_text(DIV32.replace("2f", "3f"))
    assert changed(before, project.keys()) == {"detector", "divider"}


def test_key_follows_the_header_and_the_supply(project, monkeypatch):
    before = project.keys()
    project.header.write_text(project.header.read_text().replace(".temp 27", ".temp 125"))
    hot = project.keys()
    assert changed(before, hot) == set(fit_path.FIT_CELLS)
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert changed(hot, project.keys()) == set(fit_path.FIT_CELLS)


def test_key_follows_the_fit_code_but_not_its_comments(project):
    before = project.keys()
    source = project.folder / "kauri" / "measure.py"
    source.write_text("# another comment\n" + source.read_text())
    assert project.keys() == before
    source.write_text(source.read_text().replace("STEP = 1", "STEP = 2"))
    assert changed(before, project.keys()) == set(fit_path.FIT_CELLS)


def test_key_of_a_missing_subcircuit_fails(project):
    cells = dict(CELLS)
    del cells["tspc_dff"]
    project.write_netlist(cells)
    for name in ("detector", "divider"):
        with pytest.raises(fit_path.FitError, match="no subcircuit tspc_dff"):
            fit_path.fit_key(name)
    fit_path.fit_key("outbuf")


@pytest.mark.parametrize("text", [".subckt bbpd a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n",
                                  ".ends\n", "+ w=1\n"])
def test_key_of_a_garbled_netlist_fails(project, text):
    project.netlist.write_text(text + "\n".join(CELLS.values()))
    with pytest.raises(fit_path.FitError):
        fit_path.fit_key("detector")


def test_key_of_a_missing_file_fails(project):
    (project.folder / "analog" / "div32.spice").unlink()
    with pytest.raises(fit_path.FitError, match="div32.spice"):
        fit_path.fit_key("divider")


def fake_fit(project, monkeypatch, name="outbuf", model="outbuf"):
    calls = []

    def fit(folder):
        calls.append(folder)
        run = folder / "preamp"
        run.mkdir(parents=True)
        (run / "deck.sp").write_text(f"{name} noise\n.include {project.header}\n.include {project.netlist}\n"
                                     f".subckt {model}_probe a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
                                     f"xout p n en ib out avdd 0 {model}\nxp a b {model}_probe\n"
                                     ".control\nnoise v(out) vtank_p dec 20 1e4 1e11\n.endc\n.end\n")
        return {"noise_rms_s": np.float64(1e-15) * len(calls), "noise_terms_s": {"preamp": 1e-15}}

    monkeypatch.setattr(fit_path, name, fit)
    return calls


def test_shared_fit_is_fitted_once_and_read_after(project, monkeypatch):
    calls = fake_fit(project, monkeypatch)
    first = fit_path.shared_fit("outbuf", project.folder / "spec", project.folder / "store")
    project.edit_cell("dco_core", "w=23.4 l=23.4", "w=46.8 l=46.8")
    second = fit_path.shared_fit("outbuf", project.folder / "fault", project.folder / "store")
    assert len(calls) == 1
    assert first == second == {"noise_rms_s": 1e-15, "noise_terms_s": {"preamp": 1e-15}}


def test_shared_fit_of_a_patched_cell_is_fitted_again(project, monkeypatch):
    calls = fake_fit(project, monkeypatch)
    fit_path.shared_fit("outbuf", project.folder / "spec", project.folder / "store")
    project.edit_cell("outbuf", "avdd out", "avdd mid")
    second = fit_path.shared_fit("outbuf", project.folder / "fault", project.folder / "store")
    assert len(calls) == 2
    assert second["noise_rms_s"] == 2e-15


def test_shared_fit_failure_stores_nothing(project, monkeypatch):
    def broken(folder):
        raise fit_path.FitError("clk_out has 0 rising edges in the window")

    monkeypatch.setattr(fit_path, "outbuf", broken)
    with pytest.raises(fit_path.FitError):
        fit_path.shared_fit("outbuf", project.folder / "spec", project.folder / "store")
    assert not list((project.folder / "store").glob("*.json"))


def test_shared_fit_with_a_cell_outside_its_key_fails(project, monkeypatch):
    fake_fit(project, monkeypatch, model="dco_core")
    with pytest.raises(fit_path.FitError, match="instantiates dco_core"):
        fit_path.shared_fit("outbuf", project.folder / "spec", project.folder / "store")
    assert not list((project.folder / "store").glob("*.json"))


def test_shared_fit_with_a_garbled_record_fails(project, monkeypatch):
    calls = fake_fit(project, monkeypatch)
    fit_path.shared_fit("outbuf", project.folder / "spec", project.folder / "store")
    [stored] = (project.folder / "store").glob("*.json")
    stored.write_text(stored.read_text()[:-5])
    with pytest.raises(fit_path.FitError, match="holds no path fit outbuf"):
        fit_path.shared_fit("outbuf", project.folder / "again", project.folder / "store")
    assert len(calls) == 1


def test_shared_fit_of_an_unknown_name_fails(project):
    with pytest.raises(fit_path.FitError):
        fit_path.shared_fit("reference", project.folder / "spec", project.folder / "store")
