import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

GEAR_STATES = ("pvt_gear", "acq_gear", "pull_in", "p_pass", "halving", "track")


def read(path):
    columns = {"time_us": [], "state": [], "pvt": [], "acq": [], "trk": [], "phase_error_ps": [],
               "lock": []}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            columns["time_us"].append(float(row["time_us"]))
            columns["state"].append(row["state"])
            for name in ("pvt", "acq", "trk", "lock"):
                columns[name].append(int(row[name]))
            text = row["phase_error_ps"]
            columns["phase_error_ps"].append(float(text) if text else math.nan)
    if not columns["time_us"]:
        raise ValueError(f"{path}: no cycles")
    return columns


def state_spans(times, states):
    spans = []
    start = 0
    for index in range(1, len(states) + 1):
        if index == len(states) or states[index] != states[start]:
            spans.append((states[start], times[start], times[index - 1]))
            start = index
    return spans


def plot(columns, output):
    times = columns["time_us"]
    figure, (codes, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=110)

    codes.step(times, columns["pvt"], where="post", label="pvt")
    codes.step(times, columns["acq"], where="post", label="acq")
    codes.step(times, columns["trk"], where="post", label="trk", linewidth=0.6)
    codes.set_ylabel("code")
    codes.set_ylim(-2, 66)
    codes.legend(loc="center right", fontsize=7, frameon=False)

    shades = dict(zip(GEAR_STATES, ("#eef", "#efe", "#fee", "#ffe", "#eff", "#fff")))
    for name, start, stop in state_spans(times, columns["state"]):
        if name in shades:
            for axis in (codes, phase):
                axis.axvspan(start, stop, color=shades[name], linewidth=0)
            codes.text((start + stop) / 2, 64, name.replace("_", " "), fontsize=6, ha="center",
                       va="top", rotation=90 if stop - start < 1.0 else 0)

    phase.plot(times, columns["phase_error_ps"], linewidth=0.6, color="black")
    phase.set_yscale("symlog", linthresh=10.0)
    phase.set_ylabel("phase error (ps)")
    phase.set_xlabel("time (us)")
    locked = [t for t, flag in zip(times, columns["lock"]) if flag]
    if locked:
        for axis in (codes, phase):
            axis.axvline(locked[0], color="tab:red", linewidth=0.8)
        phase.text(locked[0], 2000, f" lock {locked[0]:.2f} us", color="tab:red", fontsize=7)

    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: behavioural_lock.py TRACE.csv OUTPUT.png", file=sys.stderr)
        return 2
    plot(read(argv[0]), argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
