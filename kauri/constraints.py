import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SDC = ROOT / "flow" / "kauri_ctrl.sdc"


class ConstraintError(ValueError):
    """An SDC that the reader can't take, or a port it does not constrain."""


def _words(text, number):
    words = text.replace("{", " ").replace("}", " ").split()
    if not words or any(not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*(\[(\*|[0-9]+)\])?", word) for word in words):
        raise ConstraintError(f"line {number}: port names not understood in {text!r}")
    return words


def _ports(text, groups, number):
    """Port patterns of a [get_ports {...}] or a $group."""
    text = text.strip()
    if text.startswith("$"):
        if text[1:] not in groups:
            raise ConstraintError(f"line {number}: {text} is not set above")
        return groups[text[1:]]
    found = re.fullmatch(r"\[get_ports\s+(.+)\]", text)
    if not found:
        raise ConstraintError(f"line {number}: no ports in {text!r}")
    return _words(found.group(1), number)


def _matches(pattern, port):
    return re.fullmatch(re.escape(pattern).replace(r"\*", ".*"), port) is not None


def read(text):
    """The clock period and every set_output_delay of an SDC, in order, as (side, value, patterns)."""
    period, groups, delays = None, {}, []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("#"):
            continue
        line = line.split(";#", 1)[0].strip().rstrip(";").strip()
        if not line:
            continue
        if line.startswith("create_clock"):
            found = re.search(r"-period\s+(\S+)", line)
            if not found:
                raise ConstraintError(f"line {number}: create_clock without a period")
            period = float(found.group(1))
        elif line.startswith("set ") and "get_ports" in line:
            name, _, rest = line[4:].strip().partition(" ")
            groups[name] = _ports(rest, groups, number)
        elif line.startswith("set_output_delay"):
            found = re.fullmatch(r"set_output_delay\s+(?:(?:-clock\s+\S+|\{\*\}\$\S+)\s+)?(?:(-max|-min)\s+)?"
                                 r"(-?[0-9.]+)\s+(.+)", line)
            if not found or "-add_delay" in line:
                raise ConstraintError(f"line {number}: set_output_delay not understood: {raw.strip()!r}")
            sides = {"-max": ("max",), "-min": ("min",), None: ("max", "min")}[found.group(1)]
            for side in sides:
                delays.append((side, float(found.group(2)), _ports(found.group(3), groups, number)))
    if period is None:
        raise ConstraintError("the SDC creates no clock")
    return period, delays


def _chosen(delays, port, side):
    chosen = None
    for line_side, value, patterns in delays:
        if line_side == side and any(_matches(pattern, port) for pattern in patterns):
            chosen = value
    if chosen is None:
        raise ConstraintError(f"no {side} output delay constrains {port}")
    return chosen


def output_delay(text, port, side):
    """The output delay that holds for a port: the last set_output_delay of that side that names it."""
    return _chosen(read(text)[1], port, side)


def latest_arrival_s(ports, text=None):
    """Latest time after the clock edge at which the SDC lets any of the ports change, in seconds."""
    period, delays = read(SDC.read_text() if text is None else text)
    if not ports:
        raise ConstraintError("no ports given")
    return max(period - _chosen(delays, port, "max") for port in ports) * 1e-9
