import subprocess
import sys
import time

import pytest

from scripts import memory

MEMINFO = """MemTotal:       24670000 kB
MemFree:         1000000 kB
MemAvailable:    6144000 kB
Buffers:           10000 kB
"""


def test_meminfo_gives_total_and_available_in_mb():
    total, available = memory.read_meminfo(MEMINFO)
    assert total == pytest.approx(24091.8, abs=0.1)
    assert available == pytest.approx(6000.0)


def test_meminfo_without_available_fails():
    with pytest.raises(memory.MemoryReadError):
        memory.read_meminfo(MEMINFO.replace("MemAvailable:", "MemAvail:"))


def test_garbled_meminfo_fails():
    with pytest.raises(memory.MemoryReadError):
        memory.read_meminfo(MEMINFO.replace("6144000 kB", "6144000 MB"))
    with pytest.raises(memory.MemoryReadError):
        memory.read_meminfo(MEMINFO.replace("6144000", "six"))


def test_a_run_starts_only_with_its_peak_and_the_reserve_free():
    # 6000 MB free: a 3700 MB lane deck leaves 2300 MB, a second one would leave none
    assert memory.may_start(3700, 24000, 6000)
    assert not memory.may_start(3700, 24000, 5000)
    # the larger of two runs is the one held back
    assert memory.may_start(2300, 24000, 4400)
    assert not memory.may_start(3700, 24000, 4400)


def test_a_run_larger_than_the_machine_is_not_held_back():
    assert memory.may_start(30000, 24000, 1000)


def test_resident_memory_of_a_status_text():
    assert memory.resident_mb("Name:\tngspice\nVmRSS:\t  2048000 kB\n") == pytest.approx(2000.0)
    assert memory.resident_mb("Name:\tngspice\n") == 0.0
    with pytest.raises(memory.MemoryReadError):
        memory.resident_mb("VmRSS:\t2048000\n")


def test_small_runs_pass_without_the_lock(monkeypatch):
    def no_meminfo(path):
        raise AssertionError("a small run read meminfo")
    monkeypatch.setattr(memory, "_read", no_meminfo)
    with memory.Admission(900, print) as admission:
        admission.grown(1)


def test_a_held_run_waits_until_memory_is_free(monkeypatch, tmp_path):
    readings = iter([2000, 3000, 7000])
    waits = []
    monkeypatch.setattr(memory, "LOCK", str(tmp_path / "lock"))
    monkeypatch.setattr(memory, "_read", lambda path: MEMINFO.replace("6144000", str(next(readings) * 1024)))
    monkeypatch.setattr(memory.time, "sleep", waits.append)
    messages = []
    with memory.Admission(3700, messages.append) as admission:
        assert admission.waited_s == 2 * memory.POLL_S
    assert waits == [memory.POLL_S, memory.POLL_S]
    assert len(messages) == 2


def test_grown_returns_when_the_run_has_ended(monkeypatch, tmp_path):
    monkeypatch.setattr(memory, "LOCK", str(tmp_path / "lock"))
    monkeypatch.setattr(memory, "may_start", lambda *args: True)
    child = subprocess.Popen([sys.executable, "-c", "pass"])
    with memory.Admission(3700, print) as admission:
        start = time.monotonic()
        admission.grown(child.pid)
        assert time.monotonic() - start < 10
    child.wait()
