import importlib.util
import io
import os
import subprocess
import time
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / ".ci" / "cpu_by_bench.py"
SPEC = importlib.util.spec_from_file_location("cpu_by_bench", SCRIPT)
cpu_by_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_by_bench)


def fake_simulator(folder):
    """An idle shell whose command name is ngspice, started in folder."""
    folder.mkdir(parents=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\nwhile :; do sleep 1; done\n")
    script.chmod(0o755)
    return subprocess.Popen([str(script)], cwd=folder)


@pytest.fixture
def simulator(tmp_path):
    process = fake_simulator(tmp_path / "spec" / "loop" / "tt")
    time.sleep(0.2)
    yield process
    process.kill()
    process.wait()


# ANCESTRY

def test_grandchild_descends():
    table = {10: (1, "run", 0, None, 0.0), 20: (10, "signoff", 0, None, 0.0), 30: (20, "ngspice", 0, "/x", 1.0)}
    assert cpu_by_bench.descends(30, 10, table)
    assert not cpu_by_bench.descends(30, 99, table)


def test_orphan_does_not_descend():
    table = {10: (1, "run", 0, None, 0.0), 30: (1, "ngspice", 0, "/x", 1.0)}
    assert not cpu_by_bench.descends(30, 10, table)


# LIVE PROCESSES

def test_own_simulator_is_counted_by_bench_and_corner(simulator):
    seen = {}
    cpu_by_bench.scan(os.getpid(), seen)
    keys = [key for (pid, _), (key, _) in seen.items() if pid == simulator.pid]
    assert keys == [("loop", "tt")]


def test_simulator_of_another_process_is_left_out(simulator):
    other = subprocess.Popen(["sleep", "30"])
    try:
        seen = {}
        cpu_by_bench.scan(other.pid, seen)
        assert all(pid != simulator.pid for pid, _ in seen)
    finally:
        other.kill()
        other.wait()


def test_report_lists_each_corner():
    seen = {(1, 0): (("loop", "tt"), 120.0), (2, 0): (("loop", "slow"), 60.0), (3, 0): (("vco", "tt"), 30.0)}
    out = io.StringIO()
    cpu_by_bench.report(7, seen, out)
    lines = out.getvalue().splitlines()
    assert lines[1].split() == ["loop", "3.0", "(slow", "1.0,", "tt", "2.0)"]
    assert lines[2].split() == ["vco", "0.5", "(tt", "0.5)"]
    assert lines[3].split() == ["all", "3.5"]
