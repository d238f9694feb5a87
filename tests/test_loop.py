import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from filament.loop import lock_errors, lock_figures, main, plot_errors, tone_response
from filament.measure import MeasurementError, crossings

NS = 1e-9
PS = 1e-12
REFERENCE_PERIOD = 2 * NS
FIRST_EDGE = 0.5 * NS
STEP = 1 * PS


# SYNTHETIC BENCH

def reference_wave(time, rise=30 * PS):
    edges = np.arange(FIRST_EDGE, time[-1] - REFERENCE_PERIOD / 2, REFERENCE_PERIOD)
    corners = np.sort(np.concatenate([edges - rise / 2, edges + rise / 2,
                                      edges + REFERENCE_PERIOD / 2 - rise / 2, edges + REFERENCE_PERIOD / 2 + rise / 2]))
    levels = np.tile([0.0, 1.2, 1.2, 0.0], len(edges))
    return np.interp(time, corners, levels)


def tank_wave(time, tank_frequency=16e9, delay=lambda t: 0.0 * t):
    # zero at FIRST_EDGE + delay, so the tank is aligned with the reference when delay is zero
    return 0.3 * np.sin(2 * np.pi * tank_frequency * (time - FIRST_EDGE - delay(time)))


def bench(stop=40 * NS, step=STEP, **tank):
    time = np.arange(0, stop + step / 2, step)
    return time, reference_wave(time), tank_wave(time, **tank)


def figures_of(time, reference, tank, edge="rising", **options):
    return lock_figures(crossings(time, reference, 0.6), crossings(time, tank, 0.0, edge), **options)


def settled_errors(reference_edges, delay):
    # the crossing paired with edge r lies where c - delay(c) = r
    paired = reference_edges.copy()
    for _ in range(20):
        paired = reference_edges + delay(paired)
    return reference_edges - paired


# LOCKED AND DRIFTING TANKS

def test_locked_tank_has_no_drift():
    figures, (reference, paired, error) = figures_of(*bench())
    assert figures["reference_edges"] == 20
    assert figures["lock_drift_ps"] < 0.005
    assert abs(figures["static_phase_error_ps"]) < 0.005
    assert figures["tank_frequency_ghz"] == pytest.approx(16.0, rel=1e-7)
    assert np.allclose(reference, FIRST_EDGE + np.arange(20) * REFERENCE_PERIOD, rtol=0, atol=1e-16)


@pytest.mark.parametrize("tank_frequency", [16.001e9, 15.999e9])
def test_frequency_offset_ramps(tank_frequency):
    figures, (reference, paired, error) = figures_of(*bench(tank_frequency=tank_frequency))
    slope = REFERENCE_PERIOD - 32 / tank_frequency
    assert abs(slope) == pytest.approx(0.125 * PS, rel=1e-3)
    assert figures["lock_drift_ps"] == pytest.approx(10 * abs(slope) / PS, abs=0.005)
    assert figures["static_phase_error_ps"] == pytest.approx(14 * slope / PS, abs=0.005)
    assert figures["tank_frequency_ghz"] == pytest.approx(tank_frequency / 1e9, rel=1e-8)
    assert np.allclose(np.diff(error), slope, rtol=0, atol=0.005 * PS)


def test_large_offset_is_never_re_paired():
    figures, (reference, paired, error) = figures_of(*bench(tank_frequency=16.1e9))
    slope = REFERENCE_PERIOD - 32 / 16.1e9
    assert figures["lock_drift_ps"] == pytest.approx(10 * slope / PS, abs=0.01)
    assert figures["lock_drift_ps"] > 62.5


def test_settling_phase_gives_its_peak_to_peak():
    def delay(t):
        return 10 * PS * np.exp(-t / (8 * NS))

    figures, (reference, paired, error) = figures_of(*bench(delay=delay))
    expected = settled_errors(reference, delay)[-11:]
    assert figures["lock_drift_ps"] == pytest.approx(np.ptp(expected) / PS, abs=0.005)
    assert figures["lock_drift_ps"] == pytest.approx(10 * (np.exp(-18.5 / 8) - np.exp(-38.5 / 8)), abs=0.01)
    assert figures["static_phase_error_ps"] == pytest.approx(np.mean(expected) / PS, abs=0.005)
    assert figures["static_phase_error_ps"] < 0


# PAIRING AND SIGN

@pytest.mark.parametrize("lag, edge, static", [
    (5 * PS, "rising", -5.0), (-20 * PS, "rising", 20.0), (40 * PS, "rising", 22.5), (5 * PS, "falling", 26.25)])
def test_static_phase_error(lag, edge, static):
    figures, _ = figures_of(*bench(delay=lambda t: lag + 0 * t), edge=edge)
    assert figures["static_phase_error_ps"] == pytest.approx(static, abs=0.005)
    assert figures["lock_drift_ps"] < 0.005


def test_window_start_pairs_its_first_edge():
    time, reference, tank = bench(tank_frequency=16.001e9)
    figures, (edges, paired, error) = figures_of(time, reference, tank, start=10 * NS)
    slope = REFERENCE_PERIOD - 32 / 16.001e9
    assert figures["reference_edges"] == 15
    assert edges[0] == pytest.approx(10.5 * NS, abs=1e-16)
    assert error[0] == pytest.approx(5 * slope, abs=0.005 * PS)
    assert figures["lock_drift_ps"] == pytest.approx(10 * slope / PS, abs=0.005)
    assert figures["static_phase_error_ps"] == pytest.approx(14 * slope / PS, abs=0.005)


# RUNS THAT MUST FAIL

def test_too_few_reference_edges():
    with pytest.raises(MeasurementError, match="reference edges"):
        figures_of(*bench(stop=20 * NS))


def test_too_few_edges_after_window_start():
    with pytest.raises(MeasurementError, match="reference edges"):
        figures_of(*bench(), start=20 * NS)


def test_lost_tank_crossing():
    time, reference, tank = bench()
    tank[(time > 25.01 * NS) & (time < 25.09 * NS)] = -0.3
    with pytest.raises(MeasurementError, match="lost or extra"):
        figures_of(time, reference, tank)


def test_lost_reference_edge():
    time, reference, tank = bench()
    reference[(time > 20 * NS) & (time < 23 * NS)] = 0.0
    with pytest.raises(MeasurementError, match="lost or extra"):
        figures_of(time, reference, tank)


def test_tank_stopping_before_the_last_edge():
    time, reference, tank = bench()
    tank[time > 36 * NS] = 0.3
    with pytest.raises(MeasurementError, match="needs tank crossing"):
        figures_of(time, reference, tank)


def test_nan_edge():
    reference_edges = FIRST_EDGE + np.arange(20) * REFERENCE_PERIOD
    tank_edges = FIRST_EDGE + np.arange(700) * 62.5 * PS
    tank_edges[300] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        lock_errors(reference_edges, tank_edges)


# COMMAND LINE

def write_bench(path, raw_writer, differential=False, **tank):
    time, reference, difference = bench(step=2 * PS, **tank)
    if differential:
        return raw_writer(path, {"time": time, "v(ref)": reference, "tank": difference})
    return raw_writer(path, {"time": time, "v(ref)": reference,
                             "v(tank_p)": 1.25 + difference / 2, "v(tank_n)": 1.25 - difference / 2})


def printed(output):
    figures = {}
    for line in output.strip().splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        figures[name] = float(value)
    return figures


def test_command_line(tmp_path, raw_writer, capsys):
    raw = write_bench(tmp_path / "loop.raw", raw_writer, tank_frequency=16.001e9)
    csv = tmp_path / "errors.csv"
    png = tmp_path / "errors.png"
    assert main([str(raw), "--csv", str(csv), "--plot", str(png)]) == 0
    figures = printed(capsys.readouterr().out)
    assert set(figures) == {"lock_drift_ps", "static_phase_error_ps", "tank_frequency_ghz", "reference_edges"}
    assert figures["lock_drift_ps"] == pytest.approx(1.25, abs=0.005)
    assert figures["tank_frequency_ghz"] == pytest.approx(16.001, rel=5e-7)

    table = np.loadtxt(csv, delimiter=",", skiprows=1)
    assert csv.read_text().splitlines()[0] == "edge,reference_ns,tank_ns,error_ps"
    assert table.shape == (20, 4)
    assert np.allclose(np.diff(table[:, 3]), 0.125, atol=0.005)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_line_with_differential_vector(tmp_path, raw_writer, capsys):
    raw = write_bench(tmp_path / "loop.raw", raw_writer, differential=True, delay=lambda t: 5 * PS + 0 * t)
    assert main([str(raw), "--tank", "TANK"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["static_phase_error_ps"] == pytest.approx(-5.0, abs=0.01)


@pytest.mark.parametrize("case", ["missing file", "missing vector", "truncated", "short run"])
def test_command_line_fails(tmp_path, raw_writer, capsys, case):
    raw = write_bench(tmp_path / "loop.raw", raw_writer)
    arguments = [str(raw)]
    if case == "missing file":
        arguments = [str(tmp_path / "absent.raw")]
    elif case == "missing vector":
        arguments += ["--ref", "v(ref_in)"]
    elif case == "truncated":
        raw.write_bytes(raw.read_bytes()[:-100])
    else:
        arguments += ["--stop", "15e-9"]
    with pytest.raises(SystemExit) as failure:
        main(arguments)
    assert failure.value.code not in (0, None)
    assert capsys.readouterr().out == ""


def test_module_runs_as_a_command(tmp_path, raw_writer):
    raw = write_bench(tmp_path / "loop.raw", raw_writer)
    python = Path(__file__).resolve().parents[1] / "python"
    environment = dict(os.environ, PYTHONPATH=str(python))
    result = subprocess.run([sys.executable, "-m", "filament.loop", str(raw)], capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["lock_drift_ps"] < 0.005

    result = subprocess.run([sys.executable, "-m", "filament.loop", str(tmp_path / "absent.raw")],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_plot_of_errors(tmp_path):
    reference = FIRST_EDGE + np.arange(20) * REFERENCE_PERIOD
    error = 0.125 * PS * np.arange(20)
    plot_errors(tmp_path / "errors.png", reference, error)
    assert (tmp_path / "errors.png").stat().st_size > 1000


# CLOSED-LOOP RESPONSE

def modulated_edges(tones, count=160, trend=0.0):
    """Reference edges moved by sum(a sin(2 pi f t)) and tank crossings that follow each tone with gain
    h, as (frequency, amplitude, h) triples, with a frequency error on the tank."""
    time = FIRST_EDGE + REFERENCE_PERIOD * np.arange(count)
    reference = time + sum(a * np.sin(2 * np.pi * f * time) for f, a, _ in tones)
    tank = time + sum(abs(h) * a * np.sin(2 * np.pi * f * time + np.angle(h)) for f, a, h in tones) + trend * time
    return reference, tank


def test_tone_response_recovers_gain_and_phase_of_two_tones():
    gains = (0.9 * np.exp(-0.5j), 0.62 * np.exp(-1.6j))
    reference, tank = modulated_edges([(5.6e6, 1.5 * PS, gains[0]), (10.4e6, 1.5 * PS, gains[1])], trend=1e-5)
    ratio, residual = tone_response(reference, tank, (5.6e6, 10.4e6), 60 * NS, 320 * NS)
    assert ratio == pytest.approx(gains, abs=2e-3)
    assert residual < 0.01 * PS


def test_tone_response_tells_the_tones_apart_in_either_order():
    gains = (1.2 * np.exp(-0.3j), 0.5 * np.exp(-2.0j))
    reference, tank = modulated_edges([(5.6e6, 1.5 * PS, gains[0]), (10.4e6, 1.5 * PS, gains[1])])
    ratio, _ = tone_response(reference, tank, (10.4e6, 5.6e6), 60 * NS, 320 * NS)
    assert ratio == pytest.approx(gains[::-1], abs=2e-3)


def test_tone_response_sign_of_a_lagging_tank():
    reference, tank = modulated_edges([(10.4e6, 2 * PS, 0.75 * np.exp(-1.57j))])
    ratio, _ = tone_response(reference, tank, 10.4e6, 60 * NS, 320 * NS)
    assert np.degrees(np.angle(ratio[0])) == pytest.approx(-90.0, abs=0.5)
    assert 20 * np.log10(abs(ratio[0])) == pytest.approx(-2.50, abs=0.02)
    grid = FIRST_EDGE + REFERENCE_PERIOD * np.arange(len(tank))
    inverted, _ = tone_response(reference, 2 * grid - tank, 10.4e6, 60 * NS, 320 * NS)
    assert np.degrees(np.angle(inverted[0])) == pytest.approx(90.0, abs=0.5)


def test_tone_response_without_modulation_fails():
    reference, tank = modulated_edges([(10.4e6, 0.0, 1.0)])
    with pytest.raises(MeasurementError, match="no modulation"):
        tone_response(reference, tank, 10.4e6, 60 * NS, 320 * NS)


@pytest.mark.parametrize("start, stop", [(60 * NS, 100 * NS), (400 * NS, 500 * NS)])
def test_tone_response_short_window_fails(start, stop):
    reference, tank = modulated_edges([(5.6e6, 1.5 * PS, 1.0)])
    with pytest.raises(MeasurementError):
        tone_response(reference, tank, 5.6e6, start, stop)


def test_tone_response_unequal_trains_fail():
    reference, tank = modulated_edges([(5.6e6, 1.5 * PS, 1.0)])
    with pytest.raises(MeasurementError, match="against"):
        tone_response(reference, tank[:-1], 5.6e6, 60 * NS, 320 * NS)
