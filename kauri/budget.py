import json
import math
import re
import sys
from pathlib import Path

DECK_CEILING = 450  # detector decks, the whole CI with the drawn core and the flow
DECK_FIGURE = "spec.detector_deck_minutes"  # sign-off's mean of the tt decks' bbpd_cpu_minutes

# bash prints the locale's decimal mark, so a comma is read as a point.
TIME = re.compile(r"(\d+)m(\d+(?:[.,]\d+)?)s")


class BudgetError(RuntimeError):
    """A run time that can't be read."""


def shell_cpu_minutes(text):
    """User and system minutes of a shell and of every child it waited for, from bash's `times`."""
    lines = text.strip().splitlines()
    fields = [line.split() for line in lines]
    if len(fields) != 2 or any(len(pair) != 2 for pair in fields):
        raise BudgetError(f"bash times prints two lines of two times, not {text.strip()!r}")
    seconds = 0.0
    for field in fields[0] + fields[1]:
        found = TIME.fullmatch(field)
        if not found:
            raise BudgetError(f"{field!r} in the output of bash times is no time")
        seconds += int(found[1]) * 60 + float(found[2].replace(",", "."))
    return seconds / 60


def deck_minutes(report):
    """CPU minutes of one detector deck at tt, from sign-off's report.json."""
    path = Path(report)
    try:
        figures = json.loads(path.read_text())["figures"]
        value = figures[DECK_FIGURE]
    except OSError as error:
        raise BudgetError(f"can't read sign-off's report {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise BudgetError(f"sign-off's report {path} is not JSON: {error}") from None
    except (KeyError, TypeError):
        raise BudgetError(f"sign-off's report {path} has no figure {DECK_FIGURE}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise BudgetError(f"{DECK_FIGURE} in {path} is {value!r}, not a positive number of minutes")
    return float(value)


def in_decks(cpu_minutes, minutes_a_deck):
    """A run's CPU minutes as a number of detector decks."""
    if not 0 < minutes_a_deck < math.inf or not 0 <= cpu_minutes < math.inf:
        raise BudgetError(f"{cpu_minutes!r} CPU minutes at {minutes_a_deck!r} a deck can't be counted")
    return cpu_minutes / minutes_a_deck


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m kauri.budget TIMES_FILE REPORT_JSON", file=sys.stderr)
        return 2
    try:
        whole = shell_cpu_minutes(Path(argv[0]).read_text())
        deck = deck_minutes(argv[1])
        decks = in_decks(whole, deck)
    except OSError as error:
        print(f"CI budget: can't read {argv[0]}: {error.strerror}", file=sys.stderr)
        return 1
    except BudgetError as error:
        print(f"CI budget: {error}", file=sys.stderr)
        return 1
    print("== CI run time")
    print(f"whole run: {whole:.1f} CPU minutes")
    print(f"detector deck at tt: {deck:.3f} CPU minutes")
    print(f"whole run: {decks:.0f} detector decks (ceiling {DECK_CEILING})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
