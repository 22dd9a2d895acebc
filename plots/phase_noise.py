import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(table, picture):
    with open(table) as source:
        rows = list(csv.DictReader(source))
    if not rows:
        raise SystemExit(f"{table}: no rows")
    names = [name for name in rows[0] if name not in ("offset_hz", "total")]
    offset = [float(row["offset_hz"]) for row in rows]

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for name in names:
        axes.semilogx(offset, [float(row[name]) for row in rows], label=name, linewidth=1)
    axes.semilogx(offset, [float(row["total"]) for row in rows], label="total", color="black", linewidth=2)
    axes.set_xlabel("Offset from 3.2 GHz (Hz)")
    axes.set_ylabel("Phase noise (dBc/Hz)")
    axes.set_ylim(-170, -80)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, ncol=2)
    axes.set_title("Output phase noise by source, model estimate", fontsize=10)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
