"""Processes of a command under test, read from /proc."""

import os
import signal
import time
from pathlib import Path


def children(pid):
    found = set()
    for task in Path(f"/proc/{pid}/task").iterdir():
        found.update(int(child) for child in (task / "children").read_text().split())
    return {child: started(child) for child in found}


def started(pid):
    """Start time of a live process, or None once it has gone or is a zombie."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rpartition(")")[2].split()
    except FileNotFoundError:
        return None
    return None if fields[0] in ("Z", "X") else fields[19]


def alive(processes):
    return [pid for pid, start in processes.items() if start and started(pid) == start]


def wait_until_gone(processes, polls=400, interval=0.025):
    for _ in range(polls):
        if not alive(processes):
            return []
        time.sleep(interval)
    return alive(processes)


def kill_left(processes):
    for pid in alive(processes):
        os.kill(pid, signal.SIGKILL)
