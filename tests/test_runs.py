import subprocess
import sys
import time

from kauri.runs import cpu_seconds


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
