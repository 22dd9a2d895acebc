#!/usr/bin/env python3
import csv
import json
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kauri import constraints, fit_dco, fit_path, model  # noqa: E402
from kauri.measure import MeasureError  # noqa: E402
from kauri.rtl_loop import RtlLoopError, run_cases  # noqa: E402
from kauri.runs import run_minutes, set_priority  # noqa: E402

KP, KI_SHIFT = 2, 8  # register defaults
DIV_PRESET = 10  # the datasheet's setting, which centres the first divided edge at every corner behind the release flop
PERIOD = 10e-9
PHASES = (0.0, 0.25, 0.5, 0.75)  # restart phase in the 1.6 GHz period, at every divider release
SLEEP_AT = 3000  # 30 us, so that a cold lock past the specification's 20 us is still timed
SLEEP_CYCLES = 50
RELOCK_CYCLES = 400  # 4 us, twice the specification's relock limit
BLOCK_PROCESSES = 4  # ngspice runs at once over every block fit
# The controller's outputs that the plant sees, whose latest arrival the logic's SDC bounds
ANALOG_OUTPUTS = ([f"pvt[{bit}]" for bit in range(4)] + [f"acq[{bit}]" for bit in range(5)]
                  + [f"trk[{bit}]" for bit in range(6)] + ["dco_en", "div_rst_n"] + [f"div_preset[{bit}]" for bit in range(4)])
# Serial CPU minutes of the block fits and of the RTL cases, for the run's priority
FIT_MINUTES = 5.0
CASE_MINUTES = 0.5


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return value


# BLOCK RUNS

def fitted_plant(folder, processes=BLOCK_PROCESSES, noise=None):
    """The plant at the corner, from the blocks' own runs, with `processes` ngspice runs at once.

    `noise` stands in for the DCO noise fit, called with its folder.
    """
    folder.mkdir(parents=True, exist_ok=True)
    slots = threading.Semaphore(processes)
    fit_dco.SLOTS = fit_path.SLOTS = slots
    with ThreadPoolExecutor(4) as pool:
        oscillator = pool.submit(dco_part, folder / "dco", noise or fit_dco.dco_noise)
        parts = [pool.submit(fit_path.shared_fit, name, folder / "path" / name)
                 for name in ("detector", "divider", "outbuf")]
        dco, wake = oscillator.result()
        detector, divider, outbuf = (part.result() for part in parts)
    plant = {
        "corner": setting("CORNER"),
        "f_ref_hz": 100e6,
        "n_div": 32,
        "dco": dco,
        "detector": detector,
        "divider": divider,
        "outbuf": outbuf,
        "wake": wake,
        "drift_ppm": 0.0,
        "assumed": ["reference", "drift_ppm"],
    }
    model.check_plant(plant)
    return plant


def dco_part(folder, noise=fit_dco.dco_noise):
    jobs = fit_dco.Jobs()
    for name, fit in (("law", fit_dco.shared_law), ("noise", noise), ("wake", fit_dco.dco_wake)):
        jobs.add(name, lambda _, fit=fit, name=name: fit(folder / name))
    done = jobs.run()
    return {**done["law"], **done["noise"]}, done["wake"]


# TIME-DOMAIN LOOP

def lock_cases(output_delay_s=0.0, tag=""):
    """Cold locks from reset at each restart phase, then standby and a wake, with div_preset written.

    Nothing in the plant moves in standby at unchanged supply and temperature, so a short sleep
    stands for the specification's 1 ms. The wake starts the DCO by the fitted wake transient.
    The controller's outputs reach the plant output_delay_s after their reference edge.
    """
    return [{"name": f"{tag}phase_{phase:g}", "parameters": {"DIV_PRESET": DIV_PRESET},
             "cycles": SLEEP_AT + SLEEP_CYCLES + RELOCK_CYCLES, "seed": 1, "output_delay_s": output_delay_s,
             "restart_phase": phase, "sleep": [[SLEEP_AT, SLEEP_AT + SLEEP_CYCLES]], "stop": "lock"}
            for phase in PHASES]


def lock_times(results):
    """Worst cold-lock and relock times over the cases, each None with its reason when a case has none.

    A loop that never locks is a measured outcome, not a failed simulation, so the other figures are
    still printed and the missing one leaves its row unmeasured.
    """
    cold, relock, missing = [], [], []
    for result in results:
        if result["failures"]:
            raise BenchError(f"{result['name']}: {'; '.join(result['failures'])}")
        first = result.get("lock_time_s")
        if first is None or first >= SLEEP_AT * PERIOD:
            missing.append(f"{result['name']}: no cold lock within {SLEEP_AT} cycles")
        else:
            cold.append(first)
        if result.get("relock_time_s") is None:
            missing.append(f"{result['name']}: no relock within {RELOCK_CYCLES} cycles of the wake")
        else:
            relock.append(result["relock_time_s"])
    worst_cold = max(cold) if len(cold) == len(results) else None
    worst_relock = max(relock) if len(relock) == len(results) else None
    return worst_cold, worst_relock, missing


# MAIN

def write_noise(folder, figures):
    carrier = 3.2e9
    names = list(figures["sources"])
    total = sum(figures["sources"].values())
    with open(folder / "phase_noise.csv", "w", newline="") as out:
        table = csv.writer(out)
        table.writerow(["offset_hz", *names, "total"])
        for k, f in enumerate(figures["f"]):
            table.writerow([f"{f:.6g}", *(f"{model.to_dbc(figures['sources'][n][k], carrier):.3f}" for n in names),
                            f"{model.to_dbc(total[k], carrier):.3f}"])


def main():
    began = time.time()
    set_priority(FIT_MINUTES + CASE_MINUTES)
    folder = Path(setting("DIR"))
    plant = fitted_plant(folder / "blocks")
    (folder / "plant.json").write_text(json.dumps(plant, indent=1))
    set_priority(CASE_MINUTES)

    linear = model.tracking_figures(plant, KP, KI_SHIFT)
    write_noise(folder, linear)
    # The same locks with every controller output at the latest arrival that the logic's SDC allows
    late = constraints.latest_arrival_s(ANALOG_OUTPUTS)
    if linear["reaches"]:
        cases = lock_cases() + lock_cases(late, "late_")
        results = run_cases(folder / "loop", plant, cases)
        cold, relock, missing = lock_times(results[:len(PHASES)])
        cold_late, relock_late, missing_late = lock_times(results[len(PHASES):])
        missing += [f"with the outputs {late * 1e9:.2f} ns late, {reason}" for reason in missing_late]
    else:
        cold, relock, cold_late, relock_late = None, None, None, None
        missing = [f"cold lock and relock: 3.2 GHz is out of the DCO's range, so the tracking figures are "
                   f"taken at its nearest end, codes {linear['codes'][0]}/{linear['codes'][1]}/{linear['codes'][2]}"]

    figures = {
        "lock_pvt": linear["codes"][0],
        "lock_acq": linear["codes"][1],
        "lock_trk": linear["codes"][2],
        "trk_step_ps": linear["step_s"] * 1e12,
        "sigma_ps": linear["sigma_s"] * 1e12,
        "bw_mhz": linear["bw_hz"] / 1e6,
        "peaking_db": linear["peaking_db"],
        "rj_ps": linear["rj_s"] * 1e12,
        **{f"rj_{name}_ps": value * 1e12 for name, value in linear["shares"].items()},
        "threshold_ps": plant["detector"]["threshold_s"] * 1e12,
        "cold_lock_us": None if cold is None else cold * 1e6,
        "relock_us": None if relock is None else relock * 1e6,
        "output_delay_ns": late * 1e9,
        "cold_lock_late_us": None if cold_late is None else cold_late * 1e6,
        "relock_late_us": None if relock_late is None else relock_late * 1e6,
        **run_minutes("model", began),
    }
    for reason in missing:
        print(f"not measured, {reason}")
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, fit_dco.FitError, fit_path.FitError, MeasureError, RtlLoopError,
            constraints.ConstraintError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
