import csv
import json
import logging
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kauri.plant import check

ROOT = Path(__file__).resolve().parents[1]
TOP = "kauri_logic_top"
TEST_MODULE = "kauri_loop_cocotb"

# kauri_cosim's parameters and their reset values
PARAMETERS = {"SKIP_CAL": 0, "START_TRACK": 0, "OPEN_LOOP": 0, "START_COLD": 0, "PVT_INIT": 8, "ACQ_INIT": 15, "TRK_INIT": 32, "TRK_FRAC": 0,
              "KP": 2, "KI_SHIFT": 8, "KP_WAKE": 4, "K_WAKE": 2, "DIV_PRESET": 0, "SKIP_LOG": 5,
              "WINDOW_LOG": 7, "T_START": 10, "BIAS_WAIT": 7, "AUTORECAL": 0, "SD_EN": 1}
CASE_KEYS = {"name", "parameters", "cycles", "seed", "restart_phase", "theta0_s", "sleep", "apb", "plant", "stop",
             "shifts", "deposits", "start_theta_s", "output_delay_s"}
STOPS = ("lock", "lock+16", "fail", None)
CHUNK = 12
COLUMNS = ["cycle", "time_s", "theta_s", "late", "sleep", "state", "pvt", "acq", "trk", "lock", "lost", "cal_fail",
           "irq", "slip", "track_normal", "dco_en", "bias_en", "div_rst_n", "integ"]
ERROR_LINE = re.compile(r"^(?:ERROR|Error): (.*)$")
TIME_LINE = re.compile(r"^\s*Time: (\d+)")


class RtlLoopError(RuntimeError):
    pass


def sources():
    listed = (ROOT / "rtl" / "files.f").read_text().split()
    return [ROOT / name for name in listed] + [ROOT / "tb" / f"{TOP}.sv"]


def runner():
    from cocotb_tools.runner import get_runner
    logging.getLogger("cocotb_tools.runner").setLevel(logging.WARNING)
    if str(ROOT / "tb") not in sys.path:
        sys.path.insert(0, str(ROOT / "tb"))
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    return get_runner("icarus")


def simulate(folder, parameters, test, environment):
    """Build the top with one parameter set and run one cocotb test in it. Returns the simulator's log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sim = runner()
    try:
        sim.build(sources=sources(), hdl_toplevel=TOP, parameters=parameters, build_dir=folder / "build",
                  always=True, log_file=folder / "build.log")
        sim.test(test_module=TEST_MODULE, hdl_toplevel=TOP, testcase=test, build_dir=folder / "build",
                 test_dir=folder, extra_env={key: str(value) for key, value in environment.items()},
                 results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    except (SystemExit, Exception) as error:
        raise RtlLoopError(f"simulation in {folder} failed ({error!r}); see sim.log there") from None
    from cocotb_tools.check_results import get_results
    try:
        tests, failed = get_results(folder / "results.xml")
    except RuntimeError:
        raise RtlLoopError(f"simulation in {folder} ended without results; see sim.log there") from None
    if tests != 1 or failed:
        raise RtlLoopError(f"cocotb test {test} in {folder} did not pass; see sim.log there")
    return (folder / "sim.log").read_text()


def assertion_errors(log):
    """(time in ps, message) for every $error the simulator printed."""
    errors, lines = [], log.splitlines()
    for index, line in enumerate(lines):
        found = ERROR_LINE.match(line)
        if found:
            time = TIME_LINE.match(lines[index + 1]) if index + 1 < len(lines) else None
            errors.append((int(time.group(1)) if time else None, found.group(1).strip()))
    return errors


def checked_case(case, index):
    unknown = set(case) - CASE_KEYS
    if unknown:
        raise ValueError(f"case {index} has unknown keys {sorted(unknown)}")
    for key in ("name", "cycles"):
        if key not in case:
            raise ValueError(f"case {index} has no {key}")
    if case.get("stop") not in STOPS:
        raise ValueError(f"case {case['name']}: stop must be one of {STOPS}")
    parameters = dict(PARAMETERS)
    for key, value in (case.get("parameters") or {}).items():
        if key not in PARAMETERS:
            raise ValueError(f"case {case['name']}: {key} is not a kauri_cosim parameter")
        parameters[key] = int(value)
    full = {"seed": 1, "restart_phase": 0.0, "theta0_s": None, "sleep": [], "apb": [], "plant": {},
            "stop": None, "shifts": [], "deposits": [], "start_theta_s": None, "output_delay_s": 0.0}
    full.update(case)
    full["parameters"] = parameters
    return full


def folder_name(name):
    return re.sub(r"[^A-Za-z0-9_.+-]", "_", name)


def write_records(folder, result):
    target = Path(folder) / folder_name(result["name"])
    target.mkdir(parents=True, exist_ok=True)
    with open(target / "records.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for record in result["records"]:
            writer.writerow({key: ("" if record[key] is None else record[key]) for key in COLUMNS})


def run_group(folder, plant, cases):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    job, results_file = folder / "cases.json", folder / "results.json"
    job.write_text(json.dumps({"plant": plant, "cases": cases}))
    results_file.unlink(missing_ok=True)
    log = simulate(folder, cases[0]["parameters"], "loop_cases",
                   {"KAURI_CASES": job, "KAURI_RESULTS": results_file})
    results = json.loads(results_file.read_text()) if results_file.exists() else []
    if len(results) != len(cases):
        raise RtlLoopError(f"{folder}: {len(results)} of {len(cases)} cases ran")
    for time, message in assertion_errors(log):
        owner = next((r for r in results if time is not None and r["span_ps"][0] <= time <= r["span_ps"][1]),
                     results[-1])
        cycle = "" if time is None else f" at cycle {(time - owner['start_ps']) / 1e4:.0f}"
        owner["failures"].append(f"assertion: {message}{cycle}")
    return results


def run_cases(folder, plant, cases, workers=2):
    """Closes kauri_ctrl in Icarus around the Python plant, case by case; returns one result a case, in order.

    Cases with equal parameters share one compiled simulator and run one after another in it, each
    from its own reset. Beyond the common keys a case may give "start_theta_s" (theta at the first
    release only, for runs that leave reset near lock), "output_delay_s" (the logic's outputs reach
    the plant that long after their edge), "shifts" ([[cycle, ppm], ...], frequency
    steps while running), "deposits" ([[cycle, hierarchical name under the top, value], ...], for
    checking that an assertion fires) and the stop rule "fail" (16 cycles after cal_fail rises).
    "lock" and "lock+16" stop after lock rises at or after the last scheduled event.
    """
    check(plant)
    folder = Path(folder).resolve()
    cases = [checked_case(case, index) for index, case in enumerate(cases)]
    names = [case["name"] for case in cases]
    if len(set(names)) != len(names):
        raise ValueError("case names must be unique")
    groups = {}
    for index, case in enumerate(cases):
        groups.setdefault(tuple(sorted(case["parameters"].items())), []).append(index)
    chunks = [indices[start:start + CHUNK] for indices in groups.values() for start in range(0, len(indices), CHUNK)]

    def work(item):
        number, indices = item
        return indices, run_group(folder / "sim" / f"group{number}", plant, [cases[i] for i in indices])

    results = [None] * len(cases)
    with ThreadPoolExecutor(max_workers=max(1, min(workers, 2))) as pool:
        for indices, group in pool.map(work, enumerate(chunks)):
            for index, result in zip(indices, group):
                result.pop("span_ps", None)
                result.pop("start_ps", None)
                write_records(folder, result)
                results[index] = result
    return results


def reset_test(folder, cycles=64):
    """X or Z output bits of kauri_ctrl at its reset values, from reset through `cycles` cycles after it."""
    folder = Path(folder)
    results_file = folder / "reset.json"
    results_file.unlink(missing_ok=True)
    log = simulate(folder, PARAMETERS, "reset_outputs", {"KAURI_RESULTS": results_file,
                                                         "KAURI_RESET_CYCLES": cycles})
    result = json.loads(results_file.read_text())
    result["assertions"] = [message for _, message in assertion_errors(log)]
    return result
