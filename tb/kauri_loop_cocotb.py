import json
import math
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from kauri.plant import Plant, merged

PERIOD_PS = 10_000
RESET_CYCLES = 3
FIELDS = {"pvt": (0, 4), "acq": (4, 5), "trk": (9, 6), "state": (15, 4), "dco_en": (19, 1), "div_rst_n": (20, 1),
          "lock": (21, 1), "lost": (22, 1), "cal_fail": (23, 1), "irq": (24, 1), "bias_en": (25, 1),
          "slip": (26, 1), "track_normal": (27, 1), "cosim_match": (28, 1)}
OUTPUTS = ["prdata", "pready", "pvt", "acq", "trk", "dco_en", "bias_en", "div_rst_n", "div_preset", "lock", "lost",
           "cal_fail", "irq"]


def unpack(word):
    return {name: (word >> low) & ((1 << width) - 1) for name, (low, width) in FIELDS.items()}


def idle_inputs(dut):
    dut.late.value = 1
    dut.div_tog.value = 0
    dut.sleep.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0


def schedule(case):
    """Per-cycle input events of a case and the cycle after which the stop rule may end it."""
    sleep = [(int(start), int(stop)) for start, stop in case.get("sleep", [])]
    apb = {}
    for cycle, address, data in case.get("apb", []):
        apb.setdefault(int(cycle), []).append(("setup", int(address), int(data)))
        apb.setdefault(int(cycle) + 1, []).append(("enable", int(address), int(data)))
        apb.setdefault(int(cycle) + 2, []).append(("idle", 0, 0))
    shifts = {int(cycle): float(ppm) for cycle, ppm in case.get("shifts", [])}
    deposits = {}
    for cycle, name, value in case.get("deposits", []):
        deposits.setdefault(int(cycle), []).append((name, int(value)))
    last = max([stop for _, stop in sleep] + list(apb) + list(shifts) + list(deposits) + [0])
    wake = max([stop for _, stop in sleep], default=None)
    return sleep, apb, shifts, deposits, last, wake


async def run_case(dut, plant, case):
    """One case from reset. The simulator sits 1 ps after a rising reference edge on entry and exit."""
    model = Plant(merged(plant, case.get("plant")), seed=int(case.get("seed", 1)),
                  restart_phase=float(case.get("restart_phase", 0.0)), theta0_s=case.get("theta0_s"),
                  start_theta_s=case.get("start_theta_s"), output_delay_s=float(case.get("output_delay_s", 0.0)))
    sleep, apb, shifts, deposits, last, wake = schedule(case)
    cycles = int(case["cycles"])
    stop_rule = case.get("stop")
    extra = {"lock": 0, "lock+16": 16, "fail": 16, None: None}[stop_rule]
    watched = "cal_fail" if stop_rule == "fail" else "lock"
    check_wrapper = not case.get("apb")

    # RESET
    entry_ps = get_sim_time("ps")
    idle_inputs(dut)
    dut.rst_n.value = 0
    await Timer(RESET_CYCLES * PERIOD_PS, "ps")
    dut.rst_n.value = 1
    start_ps = get_sim_time("ps")

    records, failures = [], []
    lock_cycle = relock_cycle = stop_at = None
    watched_before = 1
    wrapper_misses = 0
    for cycle in range(cycles):
        word = int(dut.status.value)
        outputs = unpack(word)

        # SCHEDULED INPUTS
        asleep = int(any(start <= cycle < stop for start, stop in sleep))
        dut.sleep.value = asleep
        for phase, address, data in apb.get(cycle, []):
            if phase == "setup":
                dut.psel.value, dut.pwrite.value, dut.penable.value = 1, 1, 0
                dut.paddr.value, dut.pwdata.value = address, data
            elif phase == "enable":
                dut.penable.value = 1
            else:
                dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
        if cycle in shifts:
            model.shift(shifts[cycle])
        for name, value in deposits.get(cycle, []):
            handle = dut
            for part in name.split("."):
                handle = getattr(handle, part)
            handle.value = value

        # PLANT
        late, toggle, theta = model.cycle(outputs["pvt"], outputs["acq"], outputs["trk"], outputs["dco_en"],
                                          outputs["div_rst_n"], int(dut.div_preset.value))
        dut.late.value = late
        dut.div_tog.value = toggle

        if check_wrapper and not outputs["cosim_match"]:
            wrapper_misses += 1
        record = {"cycle": cycle, "time_s": cycle * PERIOD_PS * 1e-12,
                  "theta_s": None if math.isnan(theta) else theta, "late": late, "sleep": asleep}
        record.update({name: outputs[name] for name in ("state", "pvt", "acq", "trk", "lock", "lost", "cal_fail",
                                                        "irq", "slip", "track_normal", "dco_en", "bias_en",
                                                        "div_rst_n")})
        record["integ"] = int(dut.u_ctrl.u_pi.integ.value)
        records.append(record)

        # STOP RULE
        if outputs["lock"] and lock_cycle is None:
            lock_cycle = cycle
        if outputs["lock"] and wake is not None and relock_cycle is None and cycle >= wake:
            relock_cycle = cycle
        rose = outputs[watched] and not watched_before
        watched_before = outputs[watched]
        if extra is not None and stop_at is None and rose and cycle >= last:
            stop_at = cycle + extra
        if stop_at is not None and cycle >= stop_at:
            break
        await Timer(PERIOD_PS, "ps")

    if wrapper_misses:
        failures.append(f"co-simulation wrapper differed from the controller in {wrapper_misses} cycles")
    end_ps = get_sim_time("ps")
    period = PERIOD_PS * 1e-12
    return {
        "name": case["name"],
        "records": records,
        "lock_time_s": None if lock_cycle is None else lock_cycle * period,
        "relock_time_s": None if relock_cycle is None else (relock_cycle - wake) * period,
        "failures": failures,
        "span_ps": [entry_ps, end_ps],
        "start_ps": start_ps,
    }


@cocotb.test()
async def loop_cases(dut):
    with open(os.environ["KAURI_CASES"]) as handle:
        job = json.load(handle)
    idle_inputs(dut)
    dut.rst_n.value = 0
    await Timer(PERIOD_PS // 2 + 1, "ps")
    results = []
    for case in job["cases"]:
        results.append(await run_case(dut, job["plant"], case))
        with open(os.environ["KAURI_RESULTS"], "w") as handle:
            json.dump(results, handle)


@cocotb.test()
async def reset_outputs(dut):
    """X or Z output bits of kauri_ctrl, sampled twice a cycle in reset and after it, and the edge at
    which it first acts after a release 3 ns past a rising edge."""
    cycles = int(os.environ.get("KAURI_RESET_CYCLES", "64"))
    idle_inputs(dut)
    dut.rst_n.value = 0
    unknown, checks, first_edge = 0, 0, None

    def count_unknown():
        return sum(1 for name in OUTPUTS for bit in str(getattr(dut, name).value) if bit not in "01")

    # IN RESET
    await Timer(PERIOD_PS // 2 + 1, "ps")
    for _ in range(6):
        await Timer(PERIOD_PS // 2, "ps")
        unknown += count_unknown()
        checks += len(OUTPUTS)

    # RELEASE BETWEEN EDGES
    await Timer(3000 - 1, "ps")
    dut.rst_n.value = 1
    await Timer(PERIOD_PS - 3000 + 1, "ps")
    for edge in range(1, cycles + 1):
        unknown += count_unknown()
        if first_edge is None and int(dut.bias_en.value):
            first_edge = edge
        await Timer(PERIOD_PS // 2, "ps")
        unknown += count_unknown()
        checks += 2 * len(OUTPUTS)
        await Timer(PERIOD_PS // 2, "ps")
    with open(os.environ["KAURI_RESULTS"], "w") as handle:
        json.dump({"reset_x_outputs": unknown, "checks": checks, "first_edge": first_edge}, handle)
