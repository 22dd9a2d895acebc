#!/usr/bin/env python3
import argparse
import csv
import importlib.util
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kauri import fit_dco, fit_path, model  # noqa: E402
from kauri.measure import MeasureError  # noqa: E402
from kauri.plant import bank_load, capacitance, f0_for_target  # noqa: E402
from kauri.rtl_loop import RtlLoopError, run_cases  # noqa: E402
from kauri.runs import run_minutes, set_priority  # noqa: E402

bench_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(model_bench)

PERIOD = 10e-9
SWEEP_MINUTES = 20.0  # serial CPU minutes of fits and sweeps at one corner, for the run's priority
COLD_LIMIT = 20e-6  # the specification's cold-lock limit
RELOCK_LIMIT = 2e-6  # the specification's relock limit
COLD_CYCLES = 3000  # a lock past the limit is still timed, and lost is watched for the rest of the run
FINE = 0.02  # target step, in codes of the swept bank
PHASES = (0.0, 0.25, 0.5, 0.75)
RESIDUALS = np.round(np.arange(-1.0, 1.0 + 1e-9, 0.05), 3)  # acquisition codes at the tracking entry
WAKE_PHASES = np.round(np.arange(0.0, 1.0 - 1e-9, 0.05), 3)
WAKE_PRESETS = (model_bench.DIV_PRESET, 0)
ACQ_BASE = 15
TRK_MID = 32
STATE_P_PASS = 7
GROUPS = ("pvt", "acq", "entry", *(f"relock_p{preset}" for preset in WAKE_PRESETS))
COLUMNS = ["group", "name", "target_pvt", "target_acq", "restart_phase", "start_theta_ps", "div_preset", "seed",
           "lock_us", "relock_us", "entry_pvt", "entry_acq", "residual_acq", "cal_fail", "lost", "irq", "slips",
           "slips_locked", "outcome", "failures"]


class SweepError(RuntimeError):
    pass


# CASES

def target_case(plant, group, name, pvt, acq, phase, seed, parameters=None, start_theta_s=None):
    f0 = f0_for_target(plant, pvt, acq, TRK_MID)
    case = {"name": name, "parameters": dict(parameters or {}), "cycles": COLD_CYCLES, "seed": seed,
            "restart_phase": phase, "plant": {"dco": {"f0_hz": f0}}, "stop": None}
    if start_theta_s is not None:
        case["start_theta_s"] = start_theta_s
    info = {"group": group, "name": name, "target_pvt": pvt, "target_acq": acq, "restart_phase": phase,
            "start_theta_ps": None if start_theta_s is None else start_theta_s * 1e12,
            "div_preset": case["parameters"].get("DIV_PRESET", 0), "seed": seed}
    return case, info


def entry_theta(plant, phase):
    """theta of a release at div_preset 0, as the divider leaves it before the tracking entry."""
    fast_period = 2.0 / (plant["n_div"] * plant["f_ref_hz"])
    return plant["divider"]["release_delay_s"] + phase * fast_period


def sweep_cases(plant):
    """(group name, cases, case descriptions) for every group of the sweep."""
    pvt_base = model.lock_codes(plant)[0]
    steps = np.round(np.arange(0.0, 1.0 + 1e-9, FINE), 3)
    groups, seed = [], 1

    # PVT AND ACQUISITION TARGETS FROM RESET
    for group, targets in (("pvt", [(pvt_base + x, ACQ_BASE) for x in steps]),
                           ("acq", [(pvt_base, ACQ_BASE + x) for x in steps])):
        cases, infos = [], []
        for pvt, acq in targets:
            for phase in PHASES:
                case, info = target_case(plant, group, f"{group}_{pvt:.2f}_{acq:.2f}_p{phase:g}", pvt, acq, phase, seed)
                cases.append(case)
                infos.append(info)
                seed += 1
        groups.append((group, cases, infos))

    # TRACKING ENTRY AT A SET ACQUISITION RESIDUAL
    # The logic leaves reset at the pull-in of a cold entry with the base codes, so the residual is
    # exactly the target's offset, and the restart phase sets theta at the entry.
    entry = {"START_TRACK": 1, "START_COLD": 1, "PVT_INIT": pvt_base, "ACQ_INIT": ACQ_BASE}
    cases, infos = [], []
    for residual in RESIDUALS:
        for phase in PHASES:
            case, info = target_case(plant, "entry", f"entry_{residual:+.2f}_p{phase:g}", pvt_base,
                                     ACQ_BASE + residual, phase, seed, entry, entry_theta(plant, phase))
            cases.append(case)
            infos.append(info)
            seed += 1
    groups.append(("entry", cases, infos))

    # STANDBY AND WAKE
    wake = model_bench.SLEEP_AT + model_bench.SLEEP_CYCLES
    for preset in WAKE_PRESETS:
        cases, infos = [], []
        for phase in WAKE_PHASES:
            name = f"relock_p{preset}_{phase:.2f}"
            cases.append({"name": name, "parameters": {"DIV_PRESET": preset},
                          "cycles": wake + model_bench.RELOCK_CYCLES, "seed": seed, "restart_phase": float(phase),
                          "sleep": [[model_bench.SLEEP_AT, wake]], "stop": "lock"})
            infos.append({"group": f"relock_p{preset}", "name": name, "target_pvt": None, "target_acq": None,
                          "restart_phase": float(phase), "start_theta_ps": None, "div_preset": preset,
                          "seed": seed})
            seed += 1
        groups.append((f"relock_p{preset}", cases, infos))
    return groups


# MEASUREMENTS

def acquisition_lsb(plant):
    weights = plant["dco"]["weights"]["acq"]
    top = 2 ** len(weights) - 1
    return bank_load(weights, top) / top


def residual_acq(plant, target_pvt, target_acq, pvt, acq):
    """The target's load minus that of the entry codes, in acquisition codes, both at the middle tracking code.

    Positive when the target needs more capacitance than the codes give (the DCO runs fast).
    """
    target = capacitance(plant, target_pvt, target_acq, TRK_MID)
    return (target - capacitance(plant, pvt, acq, TRK_MID)) / acquisition_lsb(plant)


def entry_codes(records):
    """pvt and acq at the start of the last tracking pass, or None when none ran."""
    states = [record["state"] for record in records]
    starts = [index for index, state in enumerate(states)
              if state == STATE_P_PASS and (index == 0 or states[index - 1] != STATE_P_PASS)]
    if not starts:
        return None
    record = records[starts[-1]]
    return record["pvt"], record["acq"]


def case_row(plant, info, result, wake=None):
    """One CSV row from a case's result. wake is the wake cycle of a relock case."""
    records = result.get("records")
    if not records:
        raise SweepError(f"{info['name']}: the case has no records")
    for key in ("cycle", "state", "pvt", "acq", "lock", "lost", "cal_fail", "irq", "slip", "sleep"):
        if key not in records[0]:
            raise SweepError(f"{info['name']}: records have no {key}")
    row = {**info, "failures": "; ".join(result.get("failures", []))}
    row["cal_fail"] = max(record["cal_fail"] for record in records)
    row["lost"] = max(record["lost"] for record in records)
    row["irq"] = max(record["irq"] for record in records)
    row["slips"] = sum(record["slip"] for record in records)

    lock = result.get("lock_time_s")
    cold_end = COLD_CYCLES if wake is None else model_bench.SLEEP_AT
    if lock is not None and lock >= cold_end * PERIOD:
        lock = None
    row["lock_us"] = None if lock is None else lock * 1e6
    locked_at = None if lock is None else round(lock / PERIOD)
    row["slips_locked"] = sum(record["slip"] for record in records
                              if locked_at is not None and record["cycle"] >= locked_at and not record["sleep"])

    codes = entry_codes(records)
    row["entry_pvt"], row["entry_acq"] = codes if codes else (None, None)
    row["residual_acq"] = None
    if codes and info.get("target_pvt") is not None:
        row["residual_acq"] = residual_acq(plant, info["target_pvt"], info["target_acq"], *codes)

    row["relock_us"] = None
    if wake is not None:
        relock = result.get("relock_time_s")
        if relock is not None and any(record["lock"] for record in records if record["cycle"] == wake):
            relock = None  # a lock flag held through standby times nothing
        row["relock_us"] = None if relock is None else relock * 1e6
    row["outcome"] = outcome(row, wake is not None)
    return row


def outcome(row, relock):
    if row["cal_fail"]:
        return "cal_fail"
    if row["lock_us"] is None:
        return "no_lock"
    if relock:
        if row["relock_us"] is None:
            return "no_relock"
        return "over_limit" if row["relock_us"] > RELOCK_LIMIT * 1e6 else "locked"
    return "over_limit" if row["lock_us"] > COLD_LIMIT * 1e6 else "locked"


def flagged(row):
    return bool(row["cal_fail"] or row["lost"] or row["slips_locked"] or row["failures"])


def summary(rows):
    """name = value figures over the rows of each group, and the worst case of each group by name."""
    figures, worst_names = {}, {}
    for group in GROUPS:
        members = [row for row in rows if row["group"] == group]
        if not members:
            continue
        relock = group.startswith("relock")
        key, limit = ("relock_us", RELOCK_LIMIT) if relock else ("lock_us", COLD_LIMIT)
        timed = [row for row in members if row[key] is not None]
        figures[f"{group}_cases"] = len(members)
        figures[f"{group}_no_lock"] = len(members) - len(timed)
        figures[f"{group}_flagged"] = sum(flagged(row) for row in members)
        figures[f"{group}_over_limit"] = sum(row[key] > limit * 1e6 for row in timed)
        if timed:
            worst = max(timed, key=lambda row: row[key])
            figures[f"{group}_worst_us"] = worst[key]
            figures[f"{group}_mean_us"] = float(np.mean([row[key] for row in timed]))
            figures[f"{group}_worst_phase"] = worst["restart_phase"]
            if group == "pvt":
                figures["pvt_worst_target"] = worst["target_pvt"]
            elif group in ("acq", "entry"):
                figures[f"{group}_worst_target"] = worst["target_acq"]
            worst_names[group] = worst["name"]
        residuals = [row["residual_acq"] for row in members if row["residual_acq"] is not None]
        if residuals and group in ("pvt", "acq"):
            figures[f"{group}_residual_min"] = min(residuals)
            figures[f"{group}_residual_max"] = max(residuals)
    return figures, worst_names


# OUTPUT

def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: "" if row[key] is None else (f"{row[key]:.6g}" if isinstance(row[key], float)
                                                               else row[key]) for key in COLUMNS})


def summary_text(figures, worst_names, unusual):
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"{group}_worst_case = {name}" for group, name in worst_names.items()]
    lines += [f"case {row['name']}: {row['outcome']}" + (f" ({row['failures']})" if row["failures"] else "")
              + (" cal_fail" if row["cal_fail"] else "") + (" lost" if row["lost"] else "")
              + (f" {row['slips_locked']} slips after lock" if row["slips_locked"] else "") for row in unusual]
    return "\n".join(lines) + "\n"


# MAIN

def corner_plant(arguments, folder):
    if arguments.plant:
        plant = json.loads(Path(arguments.plant).read_text())
        model.check_plant(plant)
        return plant
    if not os.environ.get("SIGNOFF_CORNER"):
        raise SweepError("SIGNOFF_CORNER is not set: run through signoff, or give --plant")
    fit_path.PARALLEL = 1
    return model_bench.fitted_plant(folder / "blocks", processes=2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plant", help="a saved plant.json in place of the block fits")
    parser.add_argument("--out", help="result folder (default build/model_sweep/CORNER)")
    parser.add_argument("--groups", default=",".join(GROUPS), help="groups to run, with commas between them")
    arguments = parser.parse_args()
    chosen = arguments.groups.split(",")
    if set(chosen) - set(GROUPS):
        raise SweepError(f"unknown groups {sorted(set(chosen) - set(GROUPS))}")

    began = time.time()
    set_priority(SWEEP_MINUTES)
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model_sweep" / "work")
    plant = corner_plant(arguments, work)
    corner = plant["corner"]
    out = Path(arguments.out) if arguments.out else ROOT / "build" / "model_sweep" / corner
    out.mkdir(parents=True, exist_ok=True)
    (out / "plant.json").write_text(json.dumps(plant, indent=1))
    fitted = time.time()

    rows = []
    wake = model_bench.SLEEP_AT + model_bench.SLEEP_CYCLES
    for group, cases, infos in sweep_cases(plant):
        if group not in chosen:
            continue
        start = time.time()
        results = run_cases(out / "loop" / group, plant, cases)
        relock = group.startswith("relock")
        rows += [case_row(plant, info, result, wake if relock else None) for info, result in zip(infos, results)]
        print(f"{group}: {len(cases)} cases in {(time.time() - start) / 60:.1f} min", file=sys.stderr)
        write_rows(out / "cases.csv", rows)

    figures, worst_names = summary(rows)
    figures["fit_minutes"] = (fitted - began) / 60
    figures["sweep_minutes"] = (time.time() - fitted) / 60
    figures |= run_minutes("model_sweep", began)
    unusual = [row for row in rows if row["outcome"] != "locked" or flagged(row)]
    (out / "summary.txt").write_text(summary_text(figures, worst_names, unusual))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, model_bench.BenchError, model.ModelError, fit_dco.FitError, fit_path.FitError,
            MeasureError, RtlLoopError, OSError, ValueError, KeyError) as error:
        print(f"model sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
