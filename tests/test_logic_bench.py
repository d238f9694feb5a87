import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

BENCH_LOG = "case normal\ncold_start_us = 13.6\ncase normal passed\nfailures = 0\ncases = 9\n"
RESET_LOG = "reset_unknown_outputs = 0\n"


def test_models_hold_their_known_answers(tmp_path):
    models = sorted(str(path) for path in (ROOT / "models").glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "models_tb.vvp"), "-s", "models_tb",
                               *models, str(ROOT / "benches/logic/models_tb.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "models_tb.vvp")], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "model misses 0" in run.stdout
    assert "miss " not in run.stdout


def run_script(tmp_path, bench_log, reset_log, bench_status=0):
    """Runs benches/logic/run.sh with a make that prints the given logs."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (tmp_path / "bench.txt").write_text(bench_log)
    (tmp_path / "reset.txt").write_text(reset_log)
    (fake / "make").write_text(
        "#!/bin/sh\n"
        f'case "$*" in *logic-bench*) cat {tmp_path}/bench.txt; exit {bench_status};; '
        f"*logic-reset*) cat {tmp_path}/reset.txt;; esac\n")
    (fake / "make").chmod(0o755)
    environment = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run(["sh", str(ROOT / "benches/logic/run.sh")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_prints_the_three_figures(tmp_path):
    done = run_script(tmp_path, BENCH_LOG, RESET_LOG)
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if " = " in line]
    assert figures == ["failures = 0", "cases = 9", "reset_unknown_outputs = 0"]


@pytest.mark.parametrize("bench_log, reset_log, bench_status", [
    (BENCH_LOG.replace("failures = 0\n", ""), RESET_LOG, 0),
    (BENCH_LOG.replace("cases = 9\n", ""), RESET_LOG, 0),
    (BENCH_LOG.replace("failures = 0", "failures = x"), RESET_LOG, 0),
    (BENCH_LOG.replace("failures = 0", "failures = "), RESET_LOG, 0),
    (BENCH_LOG.replace("cases = 9", "cases = nine"), RESET_LOG, 0),
    (BENCH_LOG, RESET_LOG.replace("= 0", "= x"), 0),
    (BENCH_LOG, "", 0),
    (BENCH_LOG, RESET_LOG, 2),
], ids=["no failures", "no cases", "garbled failures", "empty failures", "garbled cases", "garbled reset figure",
         "no reset figure", "bench crashed"])
def test_script_fails_on_a_missing_figure_or_a_crash(tmp_path, bench_log, reset_log, bench_status):
    assert run_script(tmp_path, bench_log, reset_log, bench_status).returncode != 0
