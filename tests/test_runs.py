import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from kauri.runs import BenchError, ancestor, cpu_seconds, process_minutes


def test_busy_process_counts_cpu_and_sleeping_one_does_not():
    busy = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 0.6\n"
                             "while time.process_time() < end: pass\ntime.sleep(30)"])
    idle = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"])
    try:
        for _ in range(100):  # a loaded machine gives the busy process its 0.6 s slowly
            if cpu_seconds(busy.pid) >= 0.6:
                break
            time.sleep(0.2)
        time.sleep(0.5)
        assert 0.6 <= cpu_seconds(busy.pid) < 1.2
        assert cpu_seconds(idle.pid) < 0.3
    finally:
        busy.kill()
        idle.kill()
        busy.wait()
        idle.wait()


def test_gone_process_reads_zero():
    assert cpu_seconds(2 ** 22 + 12345) == 0.0


# RUN TIME

def test_run_minutes_count_ended_children_and_wall_time():
    from kauri.runs import cpu_minutes, run_minutes
    began = time.time() - 90
    before = cpu_minutes()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.6\n"
                    "while time.process_time() < end: pass"], check=True)
    figures = run_minutes("loop", began)
    assert set(figures) == {"loop_cpu_minutes", "loop_wall_minutes"}
    assert 0.6 / 60 <= figures["loop_cpu_minutes"] - before < 1.2 / 60
    assert 1.5 <= figures["loop_wall_minutes"] < 1.6


def test_run_minutes_need_a_name_and_a_start():
    from kauri.runs import run_minutes
    for name, began in (("", time.time()), ("loop", 0), ("loop", None)):
        with pytest.raises(ValueError):
            run_minutes(name, began)


# PRIORITY

def test_niceness_follows_the_work_left():
    from kauri.runs import niceness
    assert niceness(4) == 0
    assert niceness(16) == -12  # a loop at ss or ff at its start
    assert niceness(26) == -15  # the tt loop at its start, at the top of the range
    assert niceness(2) == 0  # not below the detector decks' level
    assert niceness(8) == -6  # twice the work, six levels, 1.25 ** 6 = 3.8 in weight
    assert niceness(1e6) == -15
    assert niceness(1e-6) == 0
    assert niceness(10) < niceness(5) < niceness(4)


def test_niceness_of_garbled_work_fails():
    from kauri.runs import niceness
    for minutes in (0, -3, float("nan"), float("inf"), None):
        with pytest.raises(ValueError):
            niceness(minutes)


def test_set_priority_reaches_every_thread_and_running_child():
    # In a process of its own, so the test run keeps its level. Without root a raised priority is
    # refused, and every thread and child keeps the level it had.
    script = """
import os, subprocess, sys, threading, time
from kauri.runs import set_priority
stop = threading.Event()
worker = threading.Thread(target=stop.wait)
worker.start()
child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"])
level = set_priority(16)
tids = [int(t) for t in os.listdir("/proc/self/task")]
levels = {os.getpriority(os.PRIO_PROCESS, tid) for tid in tids}
print(level, len(tids), sorted(levels), os.getpriority(os.PRIO_PROCESS, child.pid))
child.kill(); child.wait(); stop.set(); worker.join()
"""
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True,
                          cwd=Path(__file__).resolve().parents[1])
    level, threads, levels, child = done.stdout.replace("[", "").replace("]", "").split()
    expected = "-12" if os.geteuid() == 0 else str(os.getpriority(os.PRIO_PROCESS, 0))
    assert level == "-12"
    assert (levels, child) == (expected, expected)
    assert int(threads) >= 2


# RUN TIME OF A PLAIN DECK

def _fake_process(proc, pid, name, parent, utime=0, stime=0, start=0):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    # Fields 3 to 22 of /proc/PID/stat: state, ppid, 9 others, utime, stime, 6 others, starttime.
    rest = ["S", str(parent)] + ["0"] * 9 + [str(utime), str(stime)] + ["0"] * 6 + [str(start), "0", "0"]
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(rest) + "\n")


def test_process_minutes_known_answer(tmp_path):
    # 60 s of user and 12 s of system time at 100 ticks a second is 1.2 CPU minutes; started 400 s
    # after boot with an uptime of 1000 s is 10 wall minutes.
    _fake_process(tmp_path, 7, "ngspice", 1, utime=6000, stime=1200, start=40000)
    (tmp_path / "uptime").write_text("1000.00 5000.00\n")
    cpu, wall = process_minutes(7, proc=tmp_path, tick=100)
    assert cpu == pytest.approx(1.2)
    assert wall == pytest.approx(10.0)


def test_process_minutes_of_a_live_process():
    cpu, wall = process_minutes(os.getpid())
    assert 0 < cpu <= wall * os.cpu_count()


def test_process_minutes_missing_or_garbled_fail(tmp_path):
    (tmp_path / "uptime").write_text("1000.00 5000.00\n")
    with pytest.raises(BenchError):
        process_minutes(9, proc=tmp_path, tick=100)
    (tmp_path / "9").mkdir()
    (tmp_path / "9" / "stat").write_text("9 (ngspice) S 1 x y\n")
    with pytest.raises(BenchError):
        process_minutes(9, proc=tmp_path, tick=100)
    # A start after the present uptime can't be.
    _fake_process(tmp_path, 8, "ngspice", 1, utime=10, stime=0, start=200000)
    with pytest.raises(BenchError):
        process_minutes(8, proc=tmp_path, tick=100)


def test_ancestor_finds_the_simulator_above_its_shell(tmp_path):
    _fake_process(tmp_path, 30, "python3", 20)
    _fake_process(tmp_path, 20, "sh", 10)
    _fake_process(tmp_path, 10, "ngspice", 5)
    _fake_process(tmp_path, 5, "python3", 1)
    assert ancestor("ngspice", 30, proc=tmp_path) == 10
    assert ancestor("python3", 30, proc=tmp_path) == 30
    with pytest.raises(BenchError):
        ancestor("xyce", 30, proc=tmp_path)


def test_deck_minutes_script_fails_without_a_simulator_above_it():
    script = Path(__file__).resolve().parents[1] / "benches" / "deck_minutes.py"
    done = subprocess.run([sys.executable, str(script)], capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
