"""Start of a large ngspice run held back while the machine lacks the memory that it needs.

A sign-off run starts the lane and model benches at every corner at once, beside the pi sweeps that signoff
runs itself, and a lane deck holds 3.6 GB and an interpolator sweep 2.2 GB. In the CI run of 2fc0054 the
machine came within 0.6 GB of its 24.1 GB, and an earlier run lost its ff lane deck to the kernel. A large run
therefore starts only when the memory that the machine has free leaves a reserve beside the run's own peak.
Runs that start at once take turns at a lock shared by every process of the machine, and each holds it until
its simulator has taken most of its memory, so the next one reads what is really left. Only the start is
moved: the deck, its time points and its figures stay the same.
"""

import fcntl
import os
import tempfile
import time

MEMINFO = "/proc/meminfo"
LOCK = os.path.join(tempfile.gettempdir(), "hornbill-rx-memory.lock")
# left free for the runs that signoff starts itself, the bench scripts and the page cache
RESERVE_MB = 2048
# runs below this peak start at once: the trip decks (0.85 GB) and smaller
GATED_MB = 1500
POLL_S = 5
# a run counts as grown once it holds this share of its expected peak
GROWN_SHARE = 0.8
# longest hold of the lock for one run that never reaches that share
GROW_WAIT_S = 180


class MemoryReadError(ValueError):
    """/proc/meminfo or a process's status could not be read as expected."""


def read_meminfo(text):
    """MemTotal and MemAvailable in MB from the text of /proc/meminfo."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in ("MemTotal:", "MemAvailable:"):
            if len(fields) != 3 or fields[2] != "kB":
                raise MemoryReadError(f"unexpected meminfo line {line!r}")
            try:
                values[fields[0][:-1]] = int(fields[1]) / 1024.0
            except ValueError as error:
                raise MemoryReadError(f"unexpected meminfo line {line!r}") from error
    missing = {"MemTotal", "MemAvailable"} - set(values)
    if missing:
        raise MemoryReadError(f"meminfo has no {', '.join(sorted(missing))}")
    return values["MemTotal"], values["MemAvailable"]


def may_start(peak_mb, total_mb, available_mb, reserve_mb=RESERVE_MB):
    """True when a run of peak_mb leaves the reserve free, or could not do so even on an idle machine."""
    if peak_mb + reserve_mb > total_mb:
        return True
    return available_mb - peak_mb >= reserve_mb


def resident_mb(status_text):
    """Resident memory in MB from the text of /proc/PID/status; 0 for a process that has none yet."""
    for line in status_text.splitlines():
        fields = line.split()
        if fields and fields[0] == "VmRSS:":
            if len(fields) != 3 or fields[2] != "kB":
                raise MemoryReadError(f"unexpected status line {line!r}")
            return int(fields[1]) / 1024.0
    return 0.0


def _read(path):
    with open(path) as handle:
        return handle.read()


class Admission:
    """Lock held from the memory check until the started run has grown."""

    def __init__(self, peak_mb, log):
        self.peak_mb = peak_mb
        self.log = log
        self.handle = None
        self.waited_s = 0

    def __enter__(self):
        if self.peak_mb < GATED_MB:
            return self
        self.handle = open(LOCK, "a")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        while True:
            total, available = read_meminfo(_read(MEMINFO))
            if may_start(self.peak_mb, total, available):
                break
            if self.waited_s == 0:
                self.log(f"waiting for memory: {available:.0f} MB free, the run needs {self.peak_mb:.0f} MB and "
                         f"leaves {RESERVE_MB} MB")
            time.sleep(POLL_S)
            self.waited_s += POLL_S
        if self.waited_s:
            self.log(f"started after {self.waited_s} s of waiting for memory")
        return self

    def grown(self, pid):
        """Return once the run of pid holds most of its peak, has ended, or has had GROW_WAIT_S to grow."""
        if self.handle is None:
            return
        for _ in range(GROW_WAIT_S):
            try:
                # a child that has exited but not been reaped holds no memory
                if _read(f"/proc/{pid}/stat").rsplit(")", 1)[-1].split()[0] == "Z":
                    return
                if resident_mb(_read(f"/proc/{pid}/status")) >= GROWN_SHARE * self.peak_mb:
                    return
            except FileNotFoundError:
                return
            time.sleep(1)

    def __exit__(self, *exc):
        if self.handle is not None:
            fcntl.flock(self.handle, fcntl.LOCK_UN)
            self.handle.close()
            self.handle = None
        return False
