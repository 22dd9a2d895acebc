import argparse
import bisect
import csv
import math
import sys

HALF_PERIOD_PS = 5000.0
STATE_NAMES = {
    0: "off", 1: "bias", 2: "start", 3: "restart", 4: "pvt_gear", 5: "acq_gear",
    6: "pull_in", 7: "p_pass", 8: "halving", 9: "track", 10: "sleep", 11: "wake",
    12: "open", 13: "fail",
}
COLUMNS = ["time_us", "state", "pvt", "acq", "trk", "late", "phase_error_ps", "lock"]


def read_controller(path):
    """Rows of the controller's cycle trace, as dicts of numbers."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"time_ps", "state", "pvt", "acq", "trk", "late", "lock"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise ValueError(f"{path}: missing columns {sorted(needed - set(reader.fieldnames or []))}")
        rows = []
        for line, row in enumerate(reader, start=2):
            try:
                rows.append({
                    "time_ps": float(row["time_ps"]),
                    **{name: int(row[name]) for name in needed - {"time_ps"}},
                })
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}:{line}: {error}") from None
    if not rows:
        raise ValueError(f"{path}: no cycles")
    return rows


def read_edges(path):
    """Rising divider edge times in ps, sorted."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["div_rise_ps"]:
            raise ValueError(f"{path}: expected a div_rise_ps column, found {header}")
        edges = []
        for line, row in enumerate(reader, start=2):
            try:
                edges.append(float(row[0]))
            except (IndexError, ValueError) as error:
                raise ValueError(f"{path}:{line}: {error}") from None
    return sorted(edges)


def phase_error(reference_ps, edges, output_delay_ps=0.0):
    """Divider edge minus reference edge for the divider edge nearest the reference edge.

    Returns NaN when no divider edge lies within half a reference period.
    """
    index = bisect.bisect_left(edges, reference_ps - output_delay_ps)
    best = math.nan
    for candidate in edges[max(index - 1, 0):index + 1]:
        error = candidate + output_delay_ps - reference_ps
        if abs(error) < HALF_PERIOD_PS and not abs(error) >= abs(best):
            best = error
    return best


def merge(rows, edges, output_delay_ps=0.0):
    merged = []
    for row in rows:
        error = phase_error(row["time_ps"], edges, output_delay_ps)
        merged.append({
            "time_us": row["time_ps"] * 1e-6,
            "state": STATE_NAMES.get(row["state"], str(row["state"])),
            "pvt": row["pvt"],
            "acq": row["acq"],
            "trk": row["trk"],
            "late": row["late"],
            "phase_error_ps": error,
            "lock": row["lock"],
        })
    return merged


def write(path, merged):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in merged:
            out = dict(row)
            out["time_us"] = f"{row['time_us']:.6f}"
            out["phase_error_ps"] = "" if math.isnan(row["phase_error_ps"]) else f"{row['phase_error_ps']:.3f}"
            writer.writerow(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Per-cycle trace of the behavioural loop with the phase error at the detector")
    parser.add_argument("controller_trace")
    parser.add_argument("divider_edges")
    parser.add_argument("output")
    # d_cosim holds every output event back by its delay parameter (1 ps in the deck).
    parser.add_argument("--output-delay-ps", type=float, default=1.0)
    args = parser.parse_args(argv)
    merged = merge(read_controller(args.controller_trace), read_edges(args.divider_edges),
                   args.output_delay_ps)
    write(args.output, merged)
    locked = [row["time_us"] for row in merged if row["lock"]]
    if locked:
        print(f"first_lock_us = {locked[0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
