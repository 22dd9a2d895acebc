#!/usr/bin/env python3
import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kauri import logic_records  # noqa: E402
from kauri import plant as kp  # noqa: E402
from kauri.rtl_loop import RtlLoopError, reset_test, run_cases  # noqa: E402
from kauri.runs import run_minutes, set_priority  # noqa: E402

# The bench's nominal plant: the shared schema's typical values with binary bank weights. It is not
# fitted to any corner, and only the targets below move its f0.
PLANT = kp.NOMINAL
PERIOD = 1.0 / PLANT["f_ref_hz"]
THRESHOLD = PLANT["detector"]["threshold_s"]
TRK_PPM = 26.0

COLD_LIMIT = 2000            # cycles from the reset release, 20 us
RELOCK_LIMIT = 300           # cycles from the wake request, catches a stalled wake
DRIFT_RELOCK_LIMIT = 1000
RECAL_LIMIT = 2000           # cycles from lost to the next lock
PULL_EXIT_WINDOW = 60e-12    # a pull-in must end this close to the threshold
RECORDS = ROOT / "tests" / "cases" / "logic_records.txt.gz"
SERIAL_MINUTES = 5.0         # CPU minutes of the longest of the two case streams, for the run's priority

OFF, BIAS, START, RESTART, PVT_GEAR, ACQ_GEAR, PULL_IN, P_PASS, HALVING, TRACK, SLEEP, WAKE, OPEN, FAIL = range(14)
STATE_NAMES = ["off", "bias", "start", "restart", "pvt_gear", "acq_gear", "pull_in", "p_pass", "halving", "track",
               "sleep", "wake", "open", "fail"]
LOAD_MAX = kp.capacitance(PLANT, 15, 31, 63)
PVT_WEIGHT = PLANT["dco"]["weights"]["pvt"][0]
ACQ_WEIGHT = PLANT["dco"]["weights"]["acq"][0]
TRK_WEIGHT = PLANT["dco"]["weights"]["trk"][0]


def at(pvt, acq=15, trk=32):
    return {"dco": {"f0_hz": kp.f0_for_target(PLANT, pvt, acq, trk)}}


def at_load(load):
    return {"dco": {"f0_hz": kp.f0_for_load(PLANT, load)}}


NOMINAL_TARGET = at(6.37)


# RECORD HELPERS

def first(records, test, start=0):
    return next((r["cycle"] for r in records[start:] if test(r)), None)


def episodes(records, state):
    """(first, last) cycles of every run of a state."""
    runs, begin = [], None
    for index, record in enumerate(records):
        if record["state"] == state and begin is None:
            begin = index
        if begin is not None and (record["state"] != state or index == len(records) - 1):
            end = index - 1 if record["state"] != state else index
            runs.append((records[begin]["cycle"], records[end]["cycle"]))
            begin = None
    return runs


def ever(records, name, start=0):
    return any(r[name] for r in records[start:])


def stale_pull_ins(records):
    """Pull-ins that handed over to the next step with the phase still far from the threshold."""
    misses = []
    for begin, end in episodes(records, PULL_IN):
        if end + 1 >= len(records) or records[end + 1]["state"] not in (P_PASS, HALVING):
            continue
        theta = records[end]["theta_s"]
        if theta is None or abs(theta - THRESHOLD) > PULL_EXIT_WINDOW:
            shown = "none" if theta is None else f"{theta * 1e12:.0f} ps"
            misses.append(f"pull-in {begin}-{end} ended with theta {shown}")
    return misses


def standby_misses(records, sleep):
    """The DCO and divider must be off and the codes held through every standby request."""
    misses = []
    for begin, end in sleep:
        held = records[begin + 3:end + 3]
        if not held:
            continue
        running = [r["cycle"] for r in held if r["dco_en"] or r["div_rst_n"]]
        if running:
            misses.append(f"DCO or divider on in standby at cycle {running[0]}")
        moved = [r["cycle"] for r in held if (r["pvt"], r["acq"], r["trk"]) != (held[0]["pvt"], held[0]["acq"],
                                                                               held[0]["trk"])]
        if moved:
            misses.append(f"codes moved in standby at cycle {moved[0]}")
    return misses


def lock_misses(records, limit, start=0):
    lock = first(records, lambda r: r["lock"], start)
    if lock is None:
        return [f"no lock after cycle {start}"]
    misses = []
    if lock - start > limit:
        misses.append(f"lock {lock - start} cycles after cycle {start}, limit {limit}")
    if not records[-1]["lock"]:
        misses.append("lock not held at the end")
    return misses


def clean_misses(records, start=0):
    return [f"{name} seen" for name in ("cal_fail", "lost", "irq") if ever(records, name, start)]


def lock_detail(result):
    records = result["records"]
    lock = first(records, lambda r: r["lock"])
    last = records[-1]
    where = "no lock" if lock is None else f"lock at {lock * PERIOD * 1e6:.2f} us"
    if result.get("relock_time_s") is not None:
        where += f", relock {result['relock_time_s'] * 1e6:.2f} us after the wake request"
    return f"{where}, codes {last['pvt']}/{last['acq']}/{last['trk']}, state {STATE_NAMES[last['state']]}"


# CASES AND CHECKS

def cold_cases():
    """Cold locks across both banks, near each end, with several restart phases and both start signs."""
    phases = [0.0, 0.2, 0.4, 0.6, 0.8, 0.95]
    cases = []
    pvt_targets = [0.0, 0.6, 1.3, 2.5, 3.7, 5.0, 6.37, 8.0, 9.5, 10.8, 12.1, 14.4, 15.0]
    for index, pvt in enumerate(pvt_targets):
        cases.append({"name": f"cold_pvt_{pvt:g}", "plant": at(pvt), "restart_phase": phases[index % 6]})
    signed = [("cold_pvt_7.2_late", at(7.2), 0.4e-9), ("cold_pvt_7.2_early", at(7.2), -0.4e-9),
              ("cold_pvt_13.89_early", at(13.89), -47e-12), ("cold_acq_27.2_late", at(8, 27.2), 312e-12),
              ("cold_trk_residual_13_late", at(8, 20.45), 0.6e-9),
              ("cold_trk_residual_13_early", at(8, 20.45), -0.6e-9)]
    for name, plant, theta in signed:
        cases.append({"name": name, "plant": plant, "theta0_s": theta})
    acq_targets = [(8, 0.5), (8, 3.0), (8, 30.5), (0, 0.5), (0, 3.0), (15, 30.5), (15, 28.0), (4, 16.3)]
    for index, (pvt, acq) in enumerate(acq_targets):
        cases.append({"name": f"cold_pvt_{pvt}_acq_{acq:g}", "plant": at(pvt, acq),
                      "restart_phase": phases[(index + 3) % 6]})
    for index, case in enumerate(cases):
        case.update({"cycles": 3000, "seed": 100 + index, "stop": "lock+16"})
    return cases


def check_cold(result, case):
    records = result["records"]
    return lock_misses(records, COLD_LIMIT) + clean_misses(records) + stale_pull_ins(records)


def fail_cases():
    """Targets the banks cannot reach, past each end of the whole range, with both start signs."""
    cases = []
    for end, load_end, sign in (("slow", LOAD_MAX, 1.0), ("fast", 0.0, -1.0)):
        for label, past in (("pvt_0.2", 0.2 * PVT_WEIGHT), ("pvt_1", PVT_WEIGHT), ("pvt_4", 4 * PVT_WEIGHT),
                            ("pvt_8", 8 * PVT_WEIGHT), ("acq_2", 2 * ACQ_WEIGHT), ("acq_20", 20 * ACQ_WEIGHT)):
            for start, theta in (("late", 0.4e-9), ("early", -0.4e-9)):
                cases.append({"name": f"fail_{end}_{label}_{start}", "plant": at_load(load_end + sign * past),
                              "theta0_s": theta, "cycles": 6000, "seed": 200 + len(cases), "stop": "fail"})
    return cases


def check_fail(result, case):
    records = result["records"]
    misses = []
    if not records[-1]["cal_fail"]:
        misses.append("cal_fail not set")
    if any(r["state"] in (HALVING, TRACK) or r["lock"] for r in records):
        misses.append("tracking entered")
    return misses


def probe_cases():
    cases = [
        {"name": "probe_cold", "plant": NOMINAL_TARGET, "restart_phase": 0.3, "seed": 11, "cycles": 1800,
         "sleep": [[1400, 1450]]},
        {"name": "probe_fail", "plant": at_load(LOAD_MAX + PVT_WEIGHT), "theta0_s": 0.4e-9, "seed": 12,
         "cycles": 1500},
        {"name": "probe_open", "plant": NOMINAL_TARGET, "seed": 13, "cycles": 400, "apb": [[5, 0x00, 0x19]]},
    ]
    return cases


def calibrated_codes(plant=NOMINAL_TARGET):
    """The PVT and acquisition codes that leave the plant's lock point nearest the middle of the tracking bank."""
    load = (plant["dco"]["f0_hz"] / (PLANT["n_div"] * PLANT["f_ref_hz"])) ** 2 - 1.0
    pairs = [(pvt, acq) for pvt in range(16) for acq in range(32)]
    pvt, acq = min(pairs, key=lambda pair: abs((load - kp.capacitance(PLANT, *pair, 0)) / TRK_WEIGHT - 32.0))
    return pvt, acq, 32


def warm_parameters(codes, plant=NOMINAL_TARGET):
    """A warm start at the calibrated codes, with I at the plant's own lock point as a trained loop holds it."""
    pvt, acq, _ = codes
    load = (plant["dco"]["f0_hz"] / (PLANT["n_div"] * PLANT["f_ref_hz"])) ** 2 - 1.0
    trk = (load - kp.capacitance(PLANT, pvt, acq, 0)) / TRK_WEIGHT
    if not 0.0 <= trk < 63.0:
        raise RtlLoopError(f"codes {pvt}/{acq} leave the target outside the tracking bank")
    fraction = int(round((trk - int(trk)) * 4096))
    return {"SKIP_CAL": 1, "START_TRACK": 1, "PVT_INIT": pvt, "ACQ_INIT": acq, "TRK_INIT": int(trk),
            "TRK_FRAC": min(fraction, 4095)}


def warm(name, codes, plant=NOMINAL_TARGET, **extra):
    """A case that leaves reset in lock, 3 ps past the threshold, as a trained loop before standby."""
    case = {"name": name, "parameters": warm_parameters(codes, plant), "plant": plant,
            "start_theta_s": THRESHOLD + 3e-12}
    case.update(extra)
    return case


def warm_probe(codes):
    return warm("probe_warm", codes, restart_phase=0.7, seed=14, sleep=[[300, 350]], cycles=800)


class ProbeGap(Exception):
    pass


def middle(records, state, after=0):
    """Middle cycle of the first run of a state at or after a cycle of a probe."""
    runs = [run for run in episodes(records, state) if run[0] >= after]
    if not runs:
        raise ProbeGap(f"its probe never reached {STATE_NAMES[state]} after cycle {after}")
    begin, end = runs[0]
    return (begin + end) // 2


def built(builders):
    """Cases from (name, builder) pairs, and the reason for every case its probe could not place."""
    cases, gaps = [], {}
    for name, builder in builders:
        try:
            cases.append(dict(builder(), name=name))
        except ProbeGap as gap:
            gaps[name] = f"not run: {gap}"
    return cases, gaps


def sleep_state_cases(probes):
    """A standby request arriving in every state, then a wake."""
    cold, fail, open_loop = (probes[name]["records"] for name in ("probe_cold", "probe_fail", "probe_open"))
    base = {"plant": NOMINAL_TARGET, "restart_phase": 0.3, "seed": 11}
    uncalibrated = (BIAS, START, RESTART, PVT_GEAR, ACQ_GEAR, PULL_IN, P_PASS)
    builders = []

    def in_state(state):
        def build():
            cycle = middle(cold, state)
            return dict(base, sleep=[[cycle, cycle + 40]], cycles=cycle + 40 + 2600, stop="lock+16",
                        kind="relock_cold" if state in uncalibrated else "relock")
        return build

    def after_wake(state):
        def build():
            cycle = middle(cold, state, after=1450)
            return dict(base, sleep=[[1400, 1450], [cycle, cycle + 40]], cycles=cycle + 700, stop="lock+16",
                        kind="relock")
        return build

    def in_fail():
        cycle = middle(fail, FAIL)
        return {"plant": at_load(LOAD_MAX + PVT_WEIGHT), "theta0_s": 0.4e-9, "seed": 12,
                "sleep": [[cycle, cycle + 40]], "cycles": cycle + 200, "kind": "fail"}

    def in_open():
        cycle = middle(open_loop, OPEN)
        return {"plant": NOMINAL_TARGET, "seed": 13, "apb": [[5, 0x00, 0x19]], "sleep": [[cycle, cycle + 40]],
                "cycles": cycle + 100, "kind": "open"}

    def in_off():
        return dict(base, sleep=[[1310, 1400]], apb=[[1300, 0x00, 0x10], [1330, 0x00, 0x11]], cycles=1400 + 2600,
                    stop="lock+16", kind="relock_cold")

    for state in uncalibrated + (HALVING, TRACK):
        builders.append((f"sleep_in_{STATE_NAMES[state]}", in_state(state)))
    builders += [("sleep_in_wake", after_wake(WAKE)), ("sleep_in_wake_pull_in", after_wake(PULL_IN)),
                 ("sleep_in_off", in_off), ("sleep_in_fail", in_fail), ("sleep_in_open", in_open)]
    return built(builders)


def check_sleep_state(result, case):
    records, kind = result["records"], case["kind"]
    wake = case["sleep"][-1][1]
    misses = standby_misses(records, case["sleep"]) + stale_pull_ins(records)
    if kind == "fail":
        last = records[-1]
        if last["state"] != FAIL or not last["cal_fail"] or not last["dco_en"]:
            misses.append(f"state {STATE_NAMES[last['state']]}, cal_fail {last['cal_fail']} after the wake")
        if ever(records, "lock"):
            misses.append("lock seen")
        return misses
    if kind == "open":
        last = records[-1]
        if last["state"] != OPEN or (last["pvt"], last["acq"], last["trk"]) != (8, 15, 32) or not last["dco_en"]:
            misses.append(f"state {STATE_NAMES[last['state']]}, codes {last['pvt']}/{last['acq']}/{last['trk']}")
        return misses
    limit = COLD_LIMIT + 300 if kind == "relock_cold" else RELOCK_LIMIT
    return misses + lock_misses(records, limit, wake) + clean_misses(records)


def pull_in_sweep(probes, codes):
    """A standby request in every cycle of a wake pull-in, and in a spread of cycles of a cold one."""
    runs = episodes(probes["probe_warm"]["records"], PULL_IN)
    if not runs:
        return [], {"pull_in_wake_sweep": "not run: its probe never reached pull_in"}
    begin, end = runs[0]
    builders = []
    for cycle in range(begin, end + 1):
        builders.append((f"pull_in_wake_sleep_at_{cycle - begin}", lambda cycle=cycle: warm(
            "", codes, restart_phase=0.7, seed=14, sleep=[[300, 350], [cycle, cycle + 20]], cycles=cycle + 20 + 700,
            stop="lock+16", kind="relock")))
    runs = episodes(probes["probe_cold"]["records"], PULL_IN)
    if not runs:
        cases, gaps = built(builders)
        gaps["pull_in_cold_sweep"] = "not run: its probe never reached pull_in"
        return cases, gaps
    begin, end = runs[0]
    for cycle in sorted(set([begin, begin + 1, begin + 2, end - 2, end - 1, end] + list(range(begin, end, 8)))):
        builders.append((f"pull_in_cold_sleep_at_{cycle - begin}", lambda cycle=cycle: {
            "plant": NOMINAL_TARGET, "restart_phase": 0.3, "seed": 11, "sleep": [[cycle, cycle + 20]],
            "cycles": cycle + 20 + 2600, "stop": "lock+16", "kind": "relock_cold"}))
    return built(builders)


def drift_cases(codes):
    """Wakes with the held frequency a few tracking LSB off in both directions."""
    cases = []
    for index, lsb in enumerate((2.5, -2.5, 5.0, -5.0)):
        cases.append(warm(f"wake_drift_{lsb:+g}_lsb", codes, dict(NOMINAL_TARGET, drift_ppm=-lsb * TRK_PPM),
                          restart_phase=0.2 * index, seed=300 + index, sleep=[[300, 400]], cycles=1600,
                          stop="lock+16"))
    cases.append({"name": "wake_drift_cold_+4_lsb", "plant": dict(NOMINAL_TARGET, drift_ppm=-4 * TRK_PPM),
                  "restart_phase": 0.5, "seed": 310, "sleep": [[1400, 1500]], "cycles": 2700, "stop": "lock+16"})
    return cases


def check_drift(result, case):
    records = result["records"]
    wake = case["sleep"][-1][1]
    return lock_misses(records, DRIFT_RELOCK_LIMIT, wake) + clean_misses(records) + stale_pull_ins(records)


def lost_cases():
    """Loss of lock and auto-recalibration after a cold lock and after a wake, and drift over three PVT steps."""
    base = {"parameters": {"AUTORECAL": 1}, "plant": NOMINAL_TARGET, "restart_phase": 0.3}
    return [
        dict(base, name="lost_autorecal_after_cold", seed=401, shifts=[[1500, -50 * TRK_PPM]], cycles=4000,
             stop="lock+16"),
        dict(base, name="lost_autorecal_after_wake", seed=402, sleep=[[1300, 1400]],
             shifts=[[1800, 50 * TRK_PPM]], cycles=4300, stop="lock+16"),
        dict(base, name="drift_third_pvt_step", seed=403, shifts=[[1500, -35000.0], [4500, -15000.0]],
             apb=[[4400, 0x18, 0x20]], cycles=7500, stop=None, pvt_steps=3),
    ]


def check_lost(result, case):
    records = result["records"]
    misses = []
    start = 0
    for shift, _ in case["shifts"]:
        lost = first(records, lambda r: r["lost"] and r["irq"], shift)
        if lost is None:
            misses.append(f"no lost with irq after the frequency step at cycle {shift}")
            continue
        if first(records, lambda r: r["state"] == P_PASS, lost) is None:
            misses.append(f"no tracking pass in the recalibration after cycle {lost}")
        relock = first(records, lambda r: r["lock"], lost)
        if relock is None or relock - lost > RECAL_LIMIT:
            misses.append(f"no lock within {RECAL_LIMIT} cycles of lost at {lost}")
        start = lost
    if not records[-1]["lock"]:
        misses.append("not locked at the end")
    if ever(records, "cal_fail", start):
        misses.append("cal_fail seen")
    if "pvt_steps" in case:
        locked = first(records, lambda r: r["lock"])
        steps = 0 if locked is None else abs(records[-1]["pvt"] - records[locked]["pvt"])
        if steps != case["pvt_steps"]:
            misses.append(f"the recalibrations moved PVT by {steps} codes, not {case['pvt_steps']}")
    return misses + stale_pull_ins(records)


def register_cases(codes):
    """Register extremes, each against its own pass rule."""
    cases = []

    def cold(name, parameters, seed, **extra):
        case = {"name": name, "parameters": parameters, "plant": NOMINAL_TARGET, "restart_phase": 0.4, "seed": seed,
                "cycles": 3000, "stop": "lock+16", "kind": "cold"}
        case.update(extra)
        cases.append(case)

    # DR-18: a short window ends locked or flagged, and never loads a one-sided pass
    for index, window in enumerate((4, 2)):
        for target in (6.37, 11.5):
            cases.append({"name": f"window_log_{window}_pvt_{target:g}", "parameters": {"WINDOW_LOG": window},
                          "plant": at(target), "restart_phase": 0.4, "seed": 500 + index, "cycles": 4000,
                          "kind": "short_window"})
    # DR-19: the largest kp_wake, kp_wake past the 7-bit wrap and k_wake = 0, cold and on a wake
    for name, parameters, seed in (("kp_wake_15", {"KP_WAKE": 15}, 510), ("kp_wake_8", {"KP_WAKE": 8}, 511),
                                   ("k_wake_0", {"K_WAKE": 0}, 512)):
        cold(f"{name}_cold", parameters, seed)
        cold(f"{name}_wake", parameters, seed + 10, sleep=[[1500, 1550]], cycles=2200, kind="wake")
    # A held frequency beyond the wake Kp makes the schedule double at its top
    for name, kp_wake, lsb in (("kp_wake_8_wake_12_lsb_off", 8, 12.0), ("kp_wake_15_wake_20_lsb_off", 15, 20.0)):
        plant = dict(NOMINAL_TARGET, drift_ppm=-lsb * TRK_PPM)
        case = warm(name, codes, plant, restart_phase=0.5, seed=540 + kp_wake, sleep=[[300, 400]], cycles=1600,
                    stop="lock+16", kind="drift")
        case["parameters"]["KP_WAKE"] = kp_wake
        cases.append(case)
    # gain extremes
    for name, parameters, seed in (("kp_1", {"KP": 1}, 520), ("kp_15", {"KP": 15}, 521),
                                   ("ki_shift_4", {"KI_SHIFT": 4}, 522), ("ki_shift_15", {"KI_SHIFT": 15}, 523),
                                   ("sd_off", {"SD_EN": 0}, 524), ("autorecal_cold", {"AUTORECAL": 1}, 525)):
        cold(name, parameters, seed, stop=None, cycles=2600)
    # DR-6: wakes with I held near each end of the tracking bank
    pvt, acq, _ = codes
    for trk in (11, 52):
        cases.append(warm(f"wake_i_held_{trk}", codes, at(pvt, acq, trk + 0.3), restart_phase=0.6, seed=530 + trk,
                          sleep=[[300, 400]], cycles=1400, stop="lock+16", kind="wake"))
    return cases


def check_register(result, case):
    records, kind = result["records"], case["kind"]
    if kind == "short_window":
        last = records[-1]
        if last["cal_fail"]:
            return ["tracking entered before the flag"] if ever(records, "lock") else []
        return lock_misses(records, COLD_LIMIT) + clean_misses(records)
    if kind == "drift":
        return check_drift(result, case)
    if kind == "wake":
        wake = case["sleep"][-1][1]
        return lock_misses(records, RELOCK_LIMIT, wake) + clean_misses(records) + stale_pull_ins(records)
    return lock_misses(records, COLD_LIMIT) + clean_misses(records)


def wrap_probe_case():
    """trk pushed to 63 by a target past the tracking bank, then forced to 0: the no-wrap check must fire."""
    return {"name": "trk_wrap_assertion_fires", "parameters": {"SKIP_CAL": 1, "START_TRACK": 1, "TRK_INIT": 60},
            "plant": at_load(kp.capacitance(PLANT, 8, 15, 63) + 8 * TRK_WEIGHT), "theta0_s": 20e-12,
            "seed": 600, "cycles": 120, "deposits": [[100, "u_ctrl.u_pi.trk", 0], [100, "u_ctrl.u_seq.trk", 0]]}


FORCED_WRAP_FAILURES = ("trk wrapped", "trk jumped", "co-simulation wrapper differed")


def check_wrap_probe(result, case):
    records = result["records"]
    misses = []
    if records[99]["trk"] != 63:
        misses.append(f"trk {records[99]['trk']} before the forced wrap, not 63")
    if not any("trk wrapped" in failure for failure in result["failures"]):
        misses.append("the no-wrap assertion did not fire")
    return misses


# BENCH

def simulate(folder):
    """The probes, then every case placed from them: probe results, case groups with their checkers,
    results in the order of the groups, and the reason for every case that could not be placed."""
    codes = calibrated_codes()
    probe_results = run_cases(folder / "probes", PLANT, [strip(c) for c in probe_cases() + [warm_probe(codes)]])
    probes = {result["name"]: result for result in probe_results}
    sleep_states, gaps = sleep_state_cases(probes)
    pull_ins, more_gaps = pull_in_sweep(probes, codes)
    gaps.update(more_gaps)
    groups = [
        (cold_cases(), check_cold, False),
        (fail_cases(), check_fail, False),
        (sleep_states, check_sleep_state, False),
        (pull_ins, check_sleep_state, False),
        (drift_cases(codes), check_drift, False),
        (lost_cases(), check_lost, False),
        (register_cases(codes), check_register, False),
        ([wrap_probe_case()], check_wrap_probe, True),
    ]
    everything = [case for cases, _, _ in groups for case in cases]
    results = run_cases(folder / "cases", PLANT, [strip(case) for case in everything])
    return probe_results, groups, results, gaps


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    misses = {}

    def judge(results, cases, checker, forced=False):
        for result, case in zip(results, cases):
            found = list(checker(result, case))
            # A forced wrap also trips the step check and parts the controller from the wrapper.
            found += [failure for failure in result["failures"]
                      if not (forced and any(text in failure for text in FORCED_WRAP_FAILURES))]
            misses[case["name"]] = found
            status = "PASS" if not found else "MISS"
            detail = "; ".join(found) if found else lock_detail(result)
            print(f"{status} {case['name']}: {detail}", flush=True)

    probe_results, groups, results, gaps = simulate(folder)
    for result in probe_results:
        if result["failures"]:
            misses[result["name"]] = result["failures"]
            print(f"MISS {result['name']}: {'; '.join(result['failures'])}")
    for name, reason in gaps.items():
        misses[name] = [reason]
        print(f"MISS {name}: {reason}")
    by_name = {result["name"]: result for result in results}
    for cases, checker, expected in groups:
        judge([by_name[case["name"]] for case in cases], cases, checker, expected)

    # RECORDS
    # Every case must give the codes, I and status of the recorded RTL, cycle for cycle.
    try:
        changed = logic_records.differences(logic_records.read(RECORDS), probe_results + results)
    except logic_records.RecordsError as error:
        changed = [str(error)]
    misses["records_unchanged"] = changed
    compared = sum(len(result["records"]) for result in probe_results + results)
    print(f"{'PASS' if not changed else 'MISS'} records_unchanged: {len(probe_results + results)} cases, "
          f"{compared} cycles against {RECORDS.relative_to(ROOT)}"
          + (f"; {len(changed)} differ: {'; '.join(changed[:5])}" if changed else ""))

    fail_names = [case["name"] for case in fail_cases()]
    flagged = int(all(not misses[name] for name in fail_names))

    # RESET
    reset = reset_test(folder / "reset")
    reset_misses = [f"assertion: {message}" for message in reset["assertions"]]
    if reset["reset_x_outputs"]:
        reset_misses.append(f"{reset['reset_x_outputs']} unknown output bits")
    if reset["first_edge"] != 3:
        reset_misses.append(f"bias_en rose on edge {reset['first_edge']} after the release, not on edge 3 "
                            "behind the two-flop synchroniser")
    misses["reset_outputs_known"] = reset_misses
    print(f"{'PASS' if not reset_misses else 'MISS'} reset_outputs_known: {reset['checks']} port samples, "
          f"{reset['reset_x_outputs']} X or Z bits, first action on edge {reset['first_edge']} after the release"
          + (f"; {'; '.join(reset_misses)}" if reset_misses else ""))

    failed = [name for name, found in misses.items() if found]
    total_cycles = sum(len(result["records"]) for result in results + probe_results)
    print(f"{len(misses) - len(failed)} of {len(misses)} checks passed, {total_cycles} reference cycles simulated "
          f"in {time.time() - started:.0f} s")
    if failed:
        print("missed: " + ", ".join(failed))
    print(f"failures = {len(failed)}")
    print(f"cal_fail_flagged = {flagged}")
    print(f"reset_x_outputs = {reset['reset_x_outputs']}")
    for name, value in run_minutes("logic", started).items():
        print(f"{name} = {value:.6g}")


def strip(case):
    """The case as run_cases takes it, without the bench's own keys."""
    return {key: value for key, value in case.items() if key not in ("kind", "pvt_steps")}


def main():
    parser = argparse.ArgumentParser(description="Closed-loop cocotb bench of kauri_ctrl around the Python plant")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic" / "bench")))
    folder = Path(parser.parse_args().out).resolve()
    set_priority(SERIAL_MINUTES)
    try:
        run(folder)
    except (RtlLoopError, OSError, KeyError, ValueError) as error:
        print(f"logic bench could not run: {error}", flush=True)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
