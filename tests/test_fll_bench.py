import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "blocks" / "fll.sp"
NS = 1e-9
FC = 1e-15
OFFSETS = np.round(np.arange(-12, 13) * 0.15, 2) * NS


def figures_section():
    text = DECK.read_text()
    start = text.index("* INPUT CHECK")
    end = text.index(".endc", start)
    return text[start:end]


def run_figures(folder, charge, count=25, lowest=None, highest=None):
    """Runs the figures part of the fll bench on given charges and returns its exit code and figures."""
    lines = ["* figures of the fll bench on known charges", "r1 a 0 1", "v1 a 0 1", ".control", "set num_threads=1", "set failed = 0",
             f"let count = {count}", "let offsets = vector(count)", "let k = 0",
             "while k < count", "  let offsets[k] = -1.8n + 0.15n*k", "  let k = k + 1", "end"]
    if charge is not None:
        for name, values in (("charge", charge), ("lowest", charge if lowest is None else lowest),
                             ("highest", charge if highest is None else highest)):
            lines.append(f"let {name} = vector({len(values)})")
            lines += [f"let {name}[{index}] = {value:.6e}" for index, value in enumerate(values)]
    lines += [figures_section(), "quit 0", ".endc", ".end"]
    (folder / "figures.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "figures.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}
    return done.returncode, figures


def ideal(current=250e-6, dead_zone=0.5 * NS):
    return np.sign(OFFSETS) * current * np.clip(np.abs(OFFSETS) - dead_zone, 0, None)


# KNOWN ANSWERS

def test_ideal_pump_gives_dead_zone_and_full_reach(tmp_path):
    code, figures = run_figures(tmp_path, ideal())
    assert code == 0
    assert figures["sign_error_fc"] == 0
    assert figures["dz_lead_ps"] == pytest.approx(570, abs=0.5)
    assert figures["dz_lag_ps"] == pytest.approx(570, abs=0.5)
    assert figures["reach_lead_ns"] == pytest.approx(1.8)
    assert figures["reach_lag_ns"] == pytest.approx(1.8)


def test_doubled_current_narrows_the_dead_zone(tmp_path):
    code, figures = run_figures(tmp_path, ideal(current=500e-6))
    assert code == 0
    assert figures["dz_lead_ps"] == pytest.approx(510, abs=0.5)


def test_swapped_pump_is_a_sign_error(tmp_path):
    code, figures = run_figures(tmp_path, -ideal())
    assert code == 0
    assert figures["sign_error_fc"] == pytest.approx(325, abs=0.1)
    assert figures["reach_lead_ns"] == 0
    assert figures["reach_lag_ns"] == 0


def test_charge_that_falls_back_ends_the_reach(tmp_path):
    charge = ideal()
    charge[np.abs(OFFSETS) > 1.55 * NS] *= 0.01
    code, figures = run_figures(tmp_path, charge)
    assert code == 0
    assert figures["reach_lead_ns"] == pytest.approx(1.5)
    assert figures["reach_lag_ns"] == pytest.approx(1.5)


# WORST OF TWO

@pytest.mark.parametrize("lead, lag, worst, where", [(-40, 70, 70, -0.9), (-70, 40, 70, 1.2)])
def test_larger_wrong_charge_is_the_sign_error(tmp_path, lead, lag, worst, where):
    charge = ideal()
    charge[np.isclose(OFFSETS, 1.2 * NS, rtol=0, atol=1e-13)] = lead * FC
    charge[np.isclose(OFFSETS, -0.9 * NS, rtol=0, atol=1e-13)] = lag * FC
    code, figures = run_figures(tmp_path, charge)
    assert code == 0
    assert figures["sign_error_fc"] == pytest.approx(worst, abs=0.01)
    assert figures["sign_error_at_ns"] == pytest.approx(where)
    assert figures["reach_lead_ns"] == pytest.approx(1.05)


@pytest.mark.parametrize("lead, lag, worst, spread", [(-40, 70, 70, 215), (-70, 40, 70, 245)])
def test_larger_wrong_cycle_is_the_cycle_sign_error(tmp_path, lead, lag, worst, spread):
    lowest, highest = ideal(), ideal()
    lowest[np.isclose(OFFSETS, 1.2 * NS, rtol=0, atol=1e-13)] = lead * FC
    highest[np.isclose(OFFSETS, -0.9 * NS, rtol=0, atol=1e-13)] = lag * FC
    code, figures = run_figures(tmp_path, ideal(), lowest=lowest, highest=highest)
    assert code == 0
    assert figures["sign_error_fc"] == 0
    assert figures["cycle_sign_error_fc"] == pytest.approx(worst, abs=0.01)
    assert figures["worst_spread_fc"] == pytest.approx(spread, abs=0.01)


# BAD INPUT

def test_missing_charge_fails(tmp_path):
    code, _ = run_figures(tmp_path, None)
    assert code != 0


def test_short_charge_fails(tmp_path):
    code, _ = run_figures(tmp_path, ideal()[:-1])
    assert code != 0


def test_missing_cycle_extremes_fail(tmp_path):
    code, _ = run_figures(tmp_path, ideal(), lowest=ideal()[:-2])
    assert code != 0


def test_failed_measure_value_fails(tmp_path):
    charge = ideal()
    charge[3] = 1.0
    code, _ = run_figures(tmp_path, charge)
    assert code != 0
