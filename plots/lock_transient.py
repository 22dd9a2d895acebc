#!/usr/bin/env python3
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


WINDOW = 16


def main(source, target):
    with open(source) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{source} holds no cycles")
    cycle = [int(row["cycle"]) for row in rows]
    error = [float(row["phase_error_ps"]) for row in rows]
    code = [int(row["trk"]) for row in rows]
    late = [int(row["late"]) for row in rows]
    normal = [int(row["normal"]) for row in rows]
    judged = error[-WINDOW:]
    mean = sum(judged) / len(judged)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, dpi=100)
    top.plot(cycle, error, "o-", markersize=3)
    top.fill_between(cycle[-WINDOW:], mean - 3, mean + 3, color="0.88", label="lock window, ±3 ps about the mean")
    if "threshold_ps" in rows[0]:
        top.axhline(float(rows[0]["threshold_ps"]), color="0.3", linestyle="--", linewidth=0.8,
                    label="detector threshold in the loop")
    first_normal = next((c for c, n in zip(cycle, normal) if n), None)
    if first_normal is not None:
        top.axvline(first_normal, color="0.5", linestyle=":", label="normal gains from here")
    top.set_ylabel("phase error (ps)")
    top.legend(loc="upper right", fontsize=8)
    bottom.step(cycle, code, where="post", label="trk code")
    bottom.plot(cycle, [min(code) - 1.5 + 0.8 * d for d in late], "k.", markersize=3, label="late (scaled)")
    bottom.set_ylabel("tracking code")
    bottom.set_xlabel("reference cycle")
    bottom.legend(loc="upper right", fontsize=8)
    top.set_title("Transistor loop at typical, logic co-simulated (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lock_transient.py CYCLES_CSV PNG")
    main(*sys.argv[1:])
