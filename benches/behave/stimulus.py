import argparse
import sys

PERIOD_S = 10e-9


def events(stop_s, reset_release_s, sleeps):
    """Rows of (time, clk_ref, rst_n, sleep) at every reference edge and every control change."""
    times = set()
    edge = PERIOD_S / 2.0
    while edge <= stop_s:
        times.add(round(edge, 15))
        times.add(round(edge + PERIOD_S / 2.0, 15))
        edge += PERIOD_S
    times.add(round(reset_release_s, 15))
    for start, stop in sleeps:
        times.update((round(start, 15), round(stop, 15)))
    rows = [(0.0, 0, 0, 0)]
    for time in sorted(t for t in times if 0.0 < t <= stop_s):
        phase = (time - PERIOD_S / 2.0) % PERIOD_S
        clock = 1 if phase < PERIOD_S / 2.0 - 1e-15 or phase > PERIOD_S - 1e-15 else 0
        reset = 1 if time >= reset_release_s else 0
        asleep = 1 if any(start <= time < stop for start, stop in sleeps) else 0
        rows.append((time, clock, reset, asleep))
    return rows


def write(path, rows):
    with open(path, "w") as handle:
        handle.write("* time clk_ref rst_n sleep\n")
        for time, clock, reset, asleep in rows:
            handle.write(f"{time:.12e} {clock}s {reset}s {asleep}s\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Digital source file for the behavioural loop")
    parser.add_argument("output")
    parser.add_argument("--stop-us", type=float, default=16.0)
    parser.add_argument("--reset-ns", type=float, default=50.0)
    parser.add_argument("--sleep-us", type=float, nargs=2, action="append", default=[],
                        metavar=("START", "STOP"))
    args = parser.parse_args(argv)
    sleeps = [(start * 1e-6, stop * 1e-6) for start, stop in args.sleep_us]
    write(args.output, events(args.stop_us * 1e-6, args.reset_ns * 1e-9, sleeps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
