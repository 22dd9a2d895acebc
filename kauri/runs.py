import fcntl
import json
import math
import os
import sys
import resource
import time
from pathlib import Path

class BenchError(RuntimeError):
    """A bench run that can't give its figures."""


def setting(name, error=BenchError):
    """The sign-off setting SIGNOFF_<name> of this run; `error` is raised when it is not set."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise error(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return value



# STORED RESULTS

def stored(path, key, compute, label, error=BenchError):
    """compute(), fitted once for a key and read from path by every later run.

    Runs at one key take turns on a lock, and a later one reads what the first stored. A result is
    written whole and then renamed, so a failed or interrupted run leaves nothing and the next one
    computes it again.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            try:
                record = json.loads(path.read_text())
            except ValueError:
                record = {}
            if not isinstance(record, dict) or record.get("key") != key or "result" not in record:
                raise error(f"{path} holds no {label} at its key: delete it")
            print(f"{label} read from {path}", file=sys.stderr)
            return record["result"]
        text = json.dumps({"key": key, "result": compute()}, default=float)
        partial = path.with_suffix(".part")
        partial.write_text(text)
        partial.replace(path)
        return json.loads(text)["result"]


# PRIORITY RULE
# A run's CFS weight grows with the square of the serial CPU minutes it has left, so the longest
# chains (the loops) keep a core each while the short runs fill in around them. Weights in plain
# proportion to the work left gave the tt loop's preset pair about a third of a core each at the
# start of the check, and it ended last. One nice level is a weight ratio of 1.25, and a run with
# FULL_WEIGHT_MINUTES left keeps nice 0, the level at which sign-off starts every deck of its own.
NICE_RATIO = 1.25
WEIGHT_POWER = 2
FULL_WEIGHT_MINUTES = 4.0
# No run drops below nice 0, the level of sign-off's own detector decks, which can't lower theirs,
# so the last minutes of a long chain are never queued behind a dozen of them.
NICE_RANGE = (-15, 0)


def _stat(pid, proc):
    """The fields of /proc/PID/stat after the command name, and that name."""
    text = (Path(proc) / str(pid) / "stat").read_text()
    head, tail = text.rsplit(")", 1)
    return tail.split(), head.split("(", 1)[1]


def cpu_seconds(pid):
    """CPU time used so far by a running process, from /proc; 0 once it has gone.

    Watchdogs count CPU rather than wall time, so a loaded machine stops no healthy run.
    """
    try:
        fields, _ = _stat(pid, "/proc")
    except OSError:
        return 0.0
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


# RUN TIME

def cpu_minutes():
    """CPU minutes of this process, its threads and every child process that has ended."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def run_minutes(bench, began):
    """The figures BENCH_cpu_minutes and BENCH_wall_minutes of a run that began at time.time() `began`.

    Call it once every child has been waited for, because a child counts only after it has ended.
    """
    if not bench or not isinstance(began, (int, float)) or not began > 0:
        raise ValueError("run_minutes needs a bench name and the run's start time")
    return {f"{bench}_cpu_minutes": cpu_minutes(), f"{bench}_wall_minutes": (time.time() - began) / 60}


def ancestor(name, pid, proc="/proc", depth=4):
    """The nearest process named `name` among `pid` and its parents, at most `depth` steps up.

    A plain ngspice deck starts its timing script through a shell, so the simulator is the
    script's parent or grandparent.
    """
    for _ in range(depth + 1):
        fields, command = _stat(pid, proc)
        if command == name:
            return pid
        pid = int(fields[1])
        if pid <= 1:
            break
    raise BenchError(f"no process named {name} above this one")


def process_minutes(pid, proc="/proc", tick=None):
    """CPU minutes (user and system) and wall minutes since its start of a running process `pid`.

    From /proc/PID/stat: utime and stime are its 14th and 15th fields and starttime its 22nd, all in
    clock ticks; the wall time runs from that start to the uptime in /proc/uptime.
    """
    tick = tick or os.sysconf("SC_CLK_TCK")
    try:
        fields, _ = _stat(pid, proc)
        cpu = (int(fields[11]) + int(fields[12])) / tick
        started = int(fields[19]) / tick
        uptime = float((Path(proc) / "uptime").read_text().split()[0])
    except (OSError, IndexError, ValueError) as error:
        raise BenchError(f"can't read the run time of process {pid}: {error}") from error
    wall = uptime - started
    if cpu < 0 or wall < 0 or cpu > wall * os.cpu_count():
        raise BenchError(f"process {pid}: {cpu} CPU seconds in {wall} s of wall time can't be")
    return cpu / 60, wall / 60


# PRIORITY

def niceness(minutes_left):
    """Nice level for a run with `minutes_left` serial CPU minutes of work left."""
    if not isinstance(minutes_left, (int, float)) or not 0 < minutes_left < math.inf:
        raise ValueError(f"serial work left must be a positive number of minutes, not {minutes_left!r}")
    level = round(WEIGHT_POWER * math.log(FULL_WEIGHT_MINUTES / minutes_left) / math.log(NICE_RATIO))
    return int(min(max(level, NICE_RANGE[0]), NICE_RANGE[1]))


def _threads():
    return [int(name) for name in os.listdir("/proc/self/task")]


def _children():
    """Process ids whose parent is this process."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            parent = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
        except (OSError, IndexError, ValueError):
            continue
        if parent == os.getpid():
            found.append(int(entry.name))
    return found


def set_priority(minutes_left):
    """Nice every thread of this process, and its running children, by the serial work left.

    Later children inherit the level. On Linux the nice level belongs to a thread, so each thread
    is set, and a process that may not raise its priority (not root) keeps the level it has.
    Returns the level taken.
    """
    level = niceness(minutes_left)
    for who in _threads() + _children():
        try:
            os.setpriority(os.PRIO_PROCESS, who, level)
        except PermissionError:
            os.setpriority(os.PRIO_PROCESS, who, max(level, os.getpriority(os.PRIO_PROCESS, who)))
        except ProcessLookupError:
            continue
    return level
