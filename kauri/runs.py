import os
from pathlib import Path


def cpu_seconds(pid):
    """CPU time used so far by a running process, from /proc; 0 once it has gone.

    Watchdogs count CPU rather than wall time, so a loaded machine stops no healthy run.
    """
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return 0.0
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
