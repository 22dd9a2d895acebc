#!/usr/bin/env python3
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    with open(source) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{source} holds no cycles")
    cycle = [int(row["cycle"]) for row in rows]
    error = [float(row["phase_error_ps"]) for row in rows]
    code = [int(row["trk"]) for row in rows]
    late = [int(row["late"]) for row in rows]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, dpi=100)
    top.plot(cycle, error, "o-", markersize=3)
    top.axhspan(-3, 3, color="0.9", label="lock window ±3 ps")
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
