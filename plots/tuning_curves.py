#!/usr/bin/env python3
import csv
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ACQ_TOP, TRK_TOP = 31, 63


def read_bands(path):
    rows = list(csv.DictReader(Path(path).open()))
    if not rows:
        raise SystemExit(f"{path}: no code sets")
    frequency = {(int(r["pvt"]), int(r["acq"]), int(r["trk"])): float(r["f_ghz"]) for r in rows}
    bands = []
    for pvt in sorted({code[0] for code in frequency}):
        top, bottom = frequency.get((pvt, 0, 0)), frequency.get((pvt, ACQ_TOP, TRK_TOP))
        if top is None or bottom is None:
            raise SystemExit(f"{path}: PVT code {pvt} lacks its band top or bottom")
        bands.append((pvt, bottom, top))
    return bands


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "tuning.csv")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else Path(__file__).with_name("tuning_curves.png"))
    bands = read_bands(source)

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    codes = [b[0] for b in bands]
    axes.vlines(codes, [b[1] for b in bands], [b[2] for b in bands], colors="tab:blue", linewidth=5,
                label="acquisition and tracking span")
    axes.plot(codes, [b[2] for b in bands], "o-", color="tab:blue", markersize=3, linewidth=0.8,
              label="band top (acq 0, trk 0)")
    axes.axhspan(3.14, 3.26, color="tab:green", alpha=0.15, label="3.14 to 3.26 GHz")
    axes.set_xlabel("PVT code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xticks(codes)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
