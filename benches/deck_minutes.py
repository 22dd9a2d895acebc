"""CPU and wall minutes of the ngspice run that calls this script, for a plain deck.

The deck reads the two numbers through a backquote in its control block:

    set minutes = ( `python3 $ROOT/benches/deck_minutes.py` )

and prints them under its bench's names. A failure prints nothing and exits 1; the deck then finds
fewer than two numbers and quits with status 1, which voids the run.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kauri.runs import BenchError, ancestor, process_minutes  # noqa: E402


def main():
    try:
        cpu, wall = process_minutes(ancestor("ngspice", os.getppid()))
    except BenchError as error:
        print(f"deck_minutes: {error}", file=sys.stderr)
        return 1
    print(f"{cpu:.4f} {wall:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
