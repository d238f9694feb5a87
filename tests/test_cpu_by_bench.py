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
    runs = [run for (pid, _), run in seen.items() if pid == simulator.pid]
    assert [run[0] for run in runs] == [("loop", "tt")]
    key, seconds, start, last = runs[0]
    assert 0 <= last - start < 60


def test_flow_tool_is_counted_by_its_signoff_dir(tmp_path):
    folder = tmp_path / "tool"
    folder.mkdir()
    script = folder / "yosys"
    script.write_text("#!/bin/sh\nwhile :; do sleep 1; done\n")
    script.chmod(0o755)
    run = tmp_path / "build" / "signoff" / "txpll" / "spec" / "flow" / "tt"
    tool = subprocess.Popen([str(script)], cwd=folder, env={**os.environ, "SIGNOFF_DIR": str(run)})
    try:
        time.sleep(0.2)
        seen = {}
        cpu_by_bench.scan(os.getpid(), seen)
        assert [run[0] for (pid, _), run in seen.items() if pid == tool.pid] == [("flow", "tt")]
    finally:
        tool.kill()
        tool.wait()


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
    seen = {(1, 0): (("loop", "tt"), 120.0, 100.0, 400.0), (2, 0): (("loop", "slow"), 60.0, 100.0, 200.0),
            (3, 0): (("vco", "tt"), 30.0, 10.0, 70.0)}
    out = io.StringIO()
    cpu_by_bench.report(7, seen, out, {"loop": 60, "vco": 30})
    lines = out.getvalue().splitlines()
    assert lines[2].split() == ["loop", "3.0", "5.0", "60", "12.0", "(slow", "1.0,", "tt", "2.0)"]
    assert lines[3].split() == ["vco", "0.5", "1.0", "30", "30.0", "(tt", "0.5)"]
    assert lines[4].split() == ["all", "3.5"]


def test_wall_spans_every_run_of_a_corner():
    seen = {(1, 0): (("loop", "tt"), 10.0, 100.0, 160.0), (2, 0): (("loop", "tt"), 10.0, 170.0, 400.0),
            (3, 0): (("loop", "fast"), 10.0, 100.0, 220.0)}
    out = io.StringIO()
    cpu_by_bench.report(7, seen, out, {})
    assert out.getvalue().splitlines()[2].split()[:5] == ["loop", "0.5", "5.0", "-", "-"]


def test_fault_runs_are_kept_apart_from_their_bench():
    assert cpu_by_bench.run_key("/w/build/signoff/txpll/spec/model/slow") == ("model", "slow")
    assert cpu_by_bench.run_key("/tmp/x/build/signoff/txpll/faults/r1_double/run/spec/model/slow") == \
        ("model, fault r1_double", "slow")
    assert cpu_by_bench.run_key("/w/elsewhere") == ("other", "/w/elsewhere")


def test_time_outs_come_from_the_configurations(tmp_path):
    config = tmp_path / "a.toml"
    config.write_text('include = "x.toml"\n[[bench]]\nname = "loop"\nminutes = 60\n[[bench]]\nname = "iq"\n')
    assert cpu_by_bench.time_outs([config]) == {"loop": 60, "iq": cpu_by_bench.DEFAULT_MINUTES}


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "a.toml"
    config.write_text("[[bench]\nname = ")
    with pytest.raises(Exception):
        cpu_by_bench.time_outs([config])
