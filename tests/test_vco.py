import subprocess
import sys
from pathlib import Path

import pytest

from filament import coil, vco

CASES = Path(__file__).resolve().parent / "cases"
PYTHON_DIR = Path(__file__).resolve().parents[1] / "python"


def run(name, codes=3):
    table = vco.read_points((CASES / name).read_text(), codes)
    return vco.figures(table)


# KNOWN ANSWERS

def test_second_pair_overlaps_least():
    result = run("vco_overlap_second.log")
    assert result["f_min_ghz"] == pytest.approx(15.00)
    assert result["f_max_ghz"] == pytest.approx(16.95)
    assert result["overlap_min_mhz"] == pytest.approx(50.0)
    assert result["lock_code"] == 1
    assert result["vtune_lock_v"] == pytest.approx(1.1)
    assert result["kvco_mhz_per_v"] == pytest.approx(500.0)
    assert result["vce_max_v"] == pytest.approx(1.423)
    assert result["vbc_max_v"] == pytest.approx(0.16)
    assert result["base_amp_min_v"] == pytest.approx(0.18)
    assert result["base_amp_max_v"] == pytest.approx(0.27)
    assert result["base_amp_lock_v"] == pytest.approx(0.222)


def test_first_pair_overlaps_least():
    result = run("vco_overlap_first.log")
    assert result["overlap_min_mhz"] == pytest.approx(100.0)
    assert result["f_min_ghz"] == pytest.approx(15.10)
    assert result["f_max_ghz"] == pytest.approx(16.65)
    assert result["lock_code"] == 1
    assert result["vtune_lock_v"] == pytest.approx(1.625)
    assert result["kvco_mhz_per_v"] == pytest.approx(400.0)


def test_gap_is_negative():
    assert run("vco_gap.log")["overlap_min_mhz"] == pytest.approx(-50.0)


def test_lock_code_nearest_the_middle_of_the_window():
    result = run("vco_two_locks.log")
    assert result["lock_code"] == 1
    assert result["vtune_lock_v"] == pytest.approx(1.625)


def test_overlap_sign_and_order():
    low = [16.35, 15.80, 15.00]
    high = [16.95, 16.50, 15.85]
    assert vco.overlaps(low, high) == pytest.approx([150.0, 50.0])
    assert vco.overlaps(low[::-1], high[::-1]) == pytest.approx([50.0, 150.0])


# BROKEN LOGS

def test_missing_point_fails():
    text = (CASES / "vco_overlap_second.log").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("t2_freq_ghz_c01")]
    with pytest.raises(vco.LogError, match="missing"):
        vco.read_points("\n".join(lines), 3)


def test_garbled_value_fails():
    text = (CASES / "vco_overlap_second.log").read_text()
    text = text.replace("t1_freq_ghz_c02 = 15.3", "t1_freq_ghz_c02 = ")
    with pytest.raises(vco.LogError, match="not a number"):
        vco.read_points(text, 3)


def test_empty_log_fails():
    with pytest.raises(vco.LogError):
        vco.read_points("ngspice stopped before the sweep\n", 3)


def test_missing_code_fails():
    with pytest.raises(vco.LogError, match="missing"):
        vco.read_points((CASES / "vco_overlap_second.log").read_text(), 4)


def test_command_line_exit_codes(tmp_path):
    broken = tmp_path / "truncated.log"
    broken.write_text((CASES / "vco_overlap_second.log").read_text()[:1500])
    environment = {"PYTHONPATH": str(PYTHON_DIR)}
    good = subprocess.run([sys.executable, "-m", "filament.vco", str(CASES / "vco_gap.log"), "--codes", "3"],
                          capture_output=True, text=True, env=environment)
    assert good.returncode == 0
    assert "overlap_min_mhz = -50" in good.stdout
    bad = subprocess.run([sys.executable, "-m", "filament.vco", str(broken), "--codes", "3"],
                         capture_output=True, text=True, env=environment)
    assert bad.returncode != 0
    absent = subprocess.run([sys.executable, "-m", "filament.vco", str(tmp_path / "none.log")],
                            capture_output=True, text=True, env=environment)
    assert absent.returncode != 0


# COIL

def test_tank_resistance_known_answer():
    assert coil.parallel_resistance(4.6e-9, 12, 4.9e9) == pytest.approx(1.71e3, rel=2e-3)


def test_coil_model_quality():
    assert coil.coil_quality(16e9, coil.HALF_INDUCTANCE, coil.HALF_RESISTANCE) == pytest.approx(10.0, rel=5e-3)


def test_loss_falls_with_inductance():
    assert coil.tank_loss(600e-12, 10, 16e9) < coil.tank_loss(450e-12, 10, 16e9)


def test_failed_measurement_preset_fails():
    text = (CASES / "vco_overlap_second.log").read_text()
    text = text.replace("t3_vce_max_v_c02 = 1.423", "t3_vce_max_v_c02 = 99")
    with pytest.raises(vco.LogError, match="vce_max_v"):
        vco.read_points(text, 3)
    text = (CASES / "vco_overlap_second.log").read_text().replace("t0_freq_ghz_c00 = 16.35", "t0_freq_ghz_c00 = 0")
    with pytest.raises(vco.LogError, match="oscillate"):
        vco.read_points(text, 3)
