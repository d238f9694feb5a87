import numpy as np
import pytest

from filament import modelbench
from filament.measure import MeasurementError
from filament.fits import falling_zero
from filament.modelbench import (DETECTOR_START, SOURCE_DELAY, TANK_PERIOD, BenchError, base_lag, cold_start, compose,
                                 amplitude_model, logic_figures, logic_lock, logic_sources, logic_trim, plusargs, pump_delay, tank_frequency, window_charge)

PS = 1e-12
NS = 1e-9
STEP = 1.25 * PS

FIGURES = {"f_code0_ghz": 17.44, "f_code15_ghz": 14.3, "kvco_mhz_per_v": 417.0, "kss_ua_per_rad": 3.3,
           "lock_phase_ps": -9.0, "r1_kohm": 4.0, "c1_pf": 30.0, "c2_pf": 1.8, "dz_pump_ua": 300.0,
           "dead_zone_ps": 480.0, "bias_start_ns": 25.0, "amp_trim0_band8_v": 0.12, "amp_slope_per_trim": 0.045,
           "amp_slope_per_band": -0.01, "amp_trip_v": 0.155}


# OSCILLATOR RUNS

def oscillator_run(tank=16e9, lag=3 * PS, stop=3 * NS, edge=0.75 * NS):
    time = np.arange(0, stop, STEP)
    tank_wave = 0.6 * np.sin(2 * np.pi * tank * time)
    base_wave = 0.3 * np.sin(2 * np.pi * tank * (time - lag))
    reference = np.where((time - edge) % (2 * NS) < 1 * NS, 1.2, 0.0) * (time >= edge)
    return {"time": time, "v(tank_p)": tank_wave / 2, "v(tank_n)": -tank_wave / 2, "v(base_p)": 1.55 + base_wave / 2,
            "v(base_n)": 1.55 - base_wave / 2, "v(ref)": reference}


def test_tank_frequency_takes_out_the_trap_error():
    read = 16e9 * (1 - (2 * np.pi * 16e9 * STEP) ** 2 / 12)
    assert tank_frequency(oscillator_run(tank=read), 1.2) == pytest.approx(16e9, abs=0.5e6)


def test_base_lag_sign():
    assert base_lag(oscillator_run(lag=3 * PS)) == pytest.approx(3 * PS, abs=0.05 * PS)
    assert base_lag(oscillator_run(lag=-4 * PS)) == pytest.approx(-4 * PS, abs=0.05 * PS)


def test_base_level_is_the_mean_of_the_base_nodes():
    run = oscillator_run()
    assert modelbench.base_level(run) == pytest.approx(1.55, abs=1e-4)
    run["v(base_n)"] = run["v(base_n)"] - 0.1
    assert modelbench.base_level(run) == pytest.approx(1.50, abs=1e-4)


def test_run_without_reference_fails():
    run = oscillator_run()
    run["v(ref)"] = np.zeros_like(run["time"])
    with pytest.raises(MeasurementError, match="reference edges"):
        tank_frequency(run, 1.2)


def test_window_charge_of_a_known_pulse():
    time = np.linspace(0, 12 * NS, 12001)
    current = np.where(((time % (2 * NS)) > 0.2 * NS) & ((time % (2 * NS)) < 0.5 * NS), 300e-6, 0.0)
    assert window_charge({"time": time, "i(vpump)": current}) == pytest.approx(90e-15, rel=1e-2)


def test_pump_runs_sit_just_before_the_held_zero():
    fit = (0.0, 0.1, -0.15)
    zero, _ = falling_zero(*fit)
    lag, buffer_delay = 2 * PS, 180 * PS
    delay = pump_delay(fit, lag, buffer_delay)
    assert delay >= DETECTOR_START
    edge = delay + SOURCE_DELAY + buffer_delay
    phase = 2 * np.pi * ((edge - TANK_PERIOD / 2 - lag) / TANK_PERIOD % 1.0)
    assert np.angle(np.exp(1j * (phase - zero + 2 * np.pi * modelbench.LOCAL / TANK_PERIOD))) == pytest.approx(0, abs=1e-9)


# DETECTOR FIGURES

def pump_runs(zero=-9 * PS, lock=-9 * PS, gain=6e-15, window=(0.4 * NS, 1.4 * NS), dt=1 * PS):
    """Switching and held pump runs whose charge a cycle is -gain sin(phase - lock) over the window after
    each edge, on a current that both runs share and that dies away after the operating point."""
    count = modelbench.SWITCH_EDGE + modelbench.SWITCH_CYCLES + 1
    time = np.arange(0.0, 0.5 * NS + 2 * NS * (count + 1), dt)
    runs = []
    for shift in (2 * modelbench.LOCAL, 0.0):
        reference = np.zeros_like(time)
        current = 2e-6 * np.exp(-time / (2 * NS))
        for number in range(count):
            moved = shift if number >= modelbench.SWITCH_EDGE else 0.0
            edge = 0.5 * NS + 2 * NS * number + moved
            reference += np.clip((time - edge) / (10 * PS), 0, 1) * (time < edge + 1 * NS)
            phase = 2 * np.pi * (zero - modelbench.LOCAL + moved - lock) / TANK_PERIOD
            inside = (time >= edge + window[0]) & (time < edge + window[1])
            current = current - np.where(inside, gain * np.sin(phase) / (window[1] - window[0]), 0.0)
        runs.append({"time": time, "v(ref)": 1.2 * reference, "i(vpump)": current})
    return runs


def sampler_fit(zero):
    angle = 2 * np.pi * zero / TANK_PERIOD
    return (0.0, 0.3 * np.sin(angle), -0.3 * np.cos(angle))


@pytest.mark.parametrize("zero", [-9 * PS, 14 * PS])
def test_detector_figures_give_the_slope_at_the_zero(zero):
    figures = modelbench.detector_figures(sampler_fit(zero), 0.3, pump_runs(zero=zero, lock=zero), 1.2, 0.0)
    assert figures["kss_ua_per_rad"] == pytest.approx(6e-15 / (2 * NS) * 1e6, rel=3e-3)
    assert figures["lock_phase_ps"] == pytest.approx(zero / PS, abs=0.05)
    assert figures["loop_delay_ns"] == pytest.approx(0.9, abs=0.02)


def test_pump_offset_moves_the_lock_point():
    figures = modelbench.detector_figures(sampler_fit(-9 * PS), 0.3, pump_runs(lock=-7 * PS), 1.2, 0.0)
    assert figures["lock_phase_ps"] == pytest.approx(-7, abs=0.1)


def test_later_window_is_a_longer_delay():
    figures = modelbench.detector_figures(sampler_fit(-9 * PS), 0.3, pump_runs(window=(1.4 * NS, 2.4 * NS)), 1.2, 0.0)
    assert figures["loop_delay_ns"] == pytest.approx(1.9, abs=0.02)


def test_detector_that_speeds_the_tank_fails():
    with pytest.raises(MeasurementError, match="speed the tank up"):
        modelbench.detector_figures(sampler_fit(-9 * PS), 0.3, pump_runs(gain=-6e-15), 1.2, 0.0)


def test_compose_brackets_negative_values():
    assert compose("offsets", [-1e-9, 2e-9]) == "compose offsets values (-1e-09) (2e-09)"


# COLD START

def test_plusargs_carry_every_fitted_factor():
    arguments = plusargs(FIGURES, 2.375)
    assert "+kss_ua_per_rad=3.3" in arguments
    assert "+lock_phase_ps=-9" in arguments
    assert "+vdda_v=2.375" in arguments
    assert "+case=normal" in arguments
    assert len(arguments) == len(FIGURES) + 2


def test_plusargs_missing_a_factor_fail():
    with pytest.raises(KeyError):
        plusargs({key: value for key, value in FIGURES.items() if key != "dead_zone_ps"}, 2.5)


def test_logic_figures_read_the_cold_start():
    text = "state BAND 8.21 us\ncold_start_us = 13.25\nfailures = 0\ncases = 1\n"
    assert logic_figures(text) == 13.25


@pytest.mark.parametrize("text, match", [
    ("failures = 0\ncases = 1\n", "no cold_start_us"),
    ("cold_start_us = 13.2\n", "no failures"),
    ("cold_start_us = 13.2\nfailures = 2\n", "2 failures"),
    ("cold_start_us = nan\nfailures = 0\n", "no cold_start_us"),
    ("cold_start_us = 0\nfailures = 0\n", "cold start of 0"),
])
def test_logic_output_without_a_clean_cold_start_fails(text, match):
    with pytest.raises(BenchError, match=match):
        logic_figures(text)


def test_garbled_logic_figure_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        logic_figures("cold_start_us = 13.2us\nfailures = 0\n")


def test_missing_logic_bench_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "txpll_logic.sv").write_text("module txpll_logic; endmodule\n")
    with pytest.raises(BenchError, match="is not there"):
        cold_start(tmp_path, plusargs(FIGURES, 2.5), tmp_path / "logic_tb.sv", tmp_path / "rtl", tmp_path)


def test_missing_logic_top_fails(tmp_path):
    (tmp_path / "logic_tb.sv").write_text("module logic_tb; endmodule\n")
    with pytest.raises(BenchError, match="no txpll_logic.sv"):
        logic_sources(tmp_path / "logic_tb.sv", tmp_path / "rtl", tmp_path)


def write_bench(folder, body):
    (folder / "rtl").mkdir()
    (folder / "rtl" / "txpll_logic.sv").write_text("module txpll_logic; endmodule\n")
    (folder / "logic_tb.sv").write_text("`timescale 1ns/1ps\nmodule logic_tb;\n  real kss;\n  initial begin\n"
                                        "    if (!$value$plusargs(\"kss_ua_per_rad=%f\", kss)) kss = -1;\n"
                                        f"{body}    $finish;\n  end\nendmodule\n")
    return folder / "logic_tb.sv", folder / "rtl"


def test_cold_start_runs_the_logic_bench_with_the_plusargs(tmp_path):
    bench, rtl = write_bench(tmp_path, '    $display("failures = 0");\n'
                                       '    $display("cold_start_us = %0.3f", 10.0 + kss);\n')
    assert cold_start(tmp_path, plusargs(FIGURES, 2.5), bench, rtl, tmp_path / "models") == pytest.approx(13.3)


def test_logic_bench_that_does_not_compile_fails(tmp_path):
    bench, rtl = write_bench(tmp_path, "    this is not verilog;\n")
    with pytest.raises(BenchError, match="compile failed"):
        cold_start(tmp_path, plusargs(FIGURES, 2.5), bench, rtl, tmp_path / "models")


def test_logic_bench_that_stops_with_an_error_fails(tmp_path):
    bench, rtl = write_bench(tmp_path, '    $display("cold_start_us = 12.0");\n    $fatal(1, "no lock");\n')
    with pytest.raises(BenchError, match="run failed"):
        cold_start(tmp_path, plusargs(FIGURES, 2.5), bench, rtl, tmp_path / "models")


def test_logic_bench_that_hangs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(modelbench, "LOGIC_TIMEOUT", 2)
    bench, rtl = write_bench(tmp_path, "    forever #1;\n")
    with pytest.raises(BenchError, match="took over 2 s"):
        cold_start(tmp_path, plusargs(FIGURES, 2.5), bench, rtl, tmp_path / "models")


# COMMAND LINE

def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDIG"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        modelbench.main([])


def test_corner_without_preset_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDIG"):
        monkeypatch.setenv(name, "1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER_ID", "9")
    with pytest.raises(SystemExit, match="corner_id 9 has no column"):
        modelbench.main([])
    monkeypatch.delenv("SIGNOFF_CORNER_ID")
    with pytest.raises(SystemExit, match="SIGNOFF_CORNER_ID is not set"):
        modelbench.main([])


# AMPLITUDE MODEL

def amplitude(trim, band, base=0.12, slope=0.045, band_slope=-0.01):
    return base * (1 + slope * trim) * (1 + band_slope * (band - 8))


@pytest.mark.parametrize("code, trim", [(3, 13), (12, 4), (8, 8)])
def test_amplitude_model_returns_its_own_factors(code, trim):
    fit = amplitude_model(code, trim, amplitude(trim, code), (trim - 1, amplitude(trim - 1, 8)),
                          (trim + 1, amplitude(trim + 1, 8)))
    assert fit["amp_trim0_band8_v"] == pytest.approx(0.12)
    assert fit["amp_slope_per_trim"] == pytest.approx(0.045)
    assert fit["amp_slope_per_band"] == pytest.approx(0.0 if code == 8 else -0.01)


def test_amplitude_model_with_the_trim_codes_swapped_fails():
    with pytest.raises(MeasurementError):
        amplitude_model(7, 8, 0.15, (9, 0.16), (7, 0.14))


def test_amplitude_model_without_an_amplitude_fails():
    with pytest.raises(MeasurementError):
        amplitude_model(7, 8, 0.15, (7, 0.0), (9, 0.16))


def test_logic_trim_reads_the_held_code():
    text = "phase lock 2.234 us before lock\ntrim 5, amplitude 0.1499 V against a trip of 0.1550 V, 5 expected\n"
    assert logic_trim(text) == 5


@pytest.mark.parametrize("text", ["cold_start_us = 13.5\n", "trim five, amplitude 0.15 V\n",
                                  "trim 5, amplitude 0.15 V\ntrim 6, amplitude 0.16 V\n"])
def test_logic_trim_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        logic_trim(text)


LOCK_REPORT = ("after 25000 cycles in lock, band 10, vtune 1.0462 V, tank 16.00000 GHz, edge 0.012 ps from the "
               "lock point\n")


def test_logic_lock_reads_band_and_vtune():
    assert logic_lock(LOCK_REPORT) == (10, pytest.approx(1.0462))
    assert logic_lock(LOCK_REPORT.replace("band 10, vtune 1.0462", "band 4, vtune 1.3724")) == (4, pytest.approx(1.3724))


@pytest.mark.parametrize("text", ["cold_start_us = 13.5\n", LOCK_REPORT * 2, LOCK_REPORT.replace("1.0462", "high")])
def test_logic_lock_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        logic_lock(text)


# AMPLITUDE TRIP

def test_peakdet_figures_read_the_trip():
    assert modelbench.peakdet_figures("swing = 6.2e-01\ntrip_v = 0.155963\n") == {"amp_trip_v": 0.155963}


@pytest.mark.parametrize("log", ["swing = 6.2e-01\n", "trip_v = -0.25\n", "trip_v = 0.31\n", "trip_v = 0.15x\n"])
def test_peakdet_figures_missing_failed_or_garbled_fail(log):
    with pytest.raises(MeasurementError):
        modelbench.peakdet_figures(log)


def test_peakdet_deck_decides_at_the_comparator_midpoint(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = modelbench.peakdet_deck(1.14)
    assert "if out > 0.57" in text
    assert text.count("resume") == 2
    assert text.count("\ntran ") == 2


# TEMPERATURE SPAN

HEADER = ".lib models.lib mos_ff\n.option seed=1\n.temp -40\n.param vdd=2.625\n"


def test_kss_span_known_answer():
    # Trip 4 % over the held amplitude, a 5 % step to the code below, 3 % drift
    low, high = modelbench.kss_span(4.0, 0.150, 0.1425, 0.156, -0.03)
    assert low == pytest.approx(4.0 * 1.04 * 0.95 * 0.97)
    assert high == pytest.approx(4.0 * 1.04 * 1.03)
    assert modelbench.kss_span(4.0, 0.150, 0.1425, 0.156, 0.03) == (pytest.approx(low), pytest.approx(high))


@pytest.mark.parametrize("below", [0.150, 0.160, 0.0, np.nan])
def test_kss_span_without_a_step_down_fails(below):
    with pytest.raises(MeasurementError):
        modelbench.kss_span(4.0, 0.150, below, 0.156, 0.03)


def test_header_at_moves_the_temperature():
    moved = modelbench.header_at(HEADER, 125)
    assert ".temp 125\n" in moved
    assert "-40" not in moved
    assert moved.replace(".temp 125", ".temp -40") == HEADER
    assert modelbench.header_temperature(moved) == 125


@pytest.mark.parametrize("header", [HEADER.replace(".temp -40\n", ""), HEADER + ".TEMP 27\n",
                                   HEADER.replace(".temp -40", ".temp")])
def test_header_without_exactly_one_temperature_fails(header):
    with pytest.raises(BenchError, match=r"\.temp"):
        modelbench.header_at(header, 125)


@pytest.mark.parametrize("temperature, ends", [(-40, [125]), (125, [-40]), (27, [-40, 125])])
def test_other_ends_of_the_range(temperature, ends):
    assert modelbench.other_ends(temperature) == ends


def test_temperature_outside_the_range_fails():
    with pytest.raises(BenchError, match="outside"):
        modelbench.other_ends(150)


SPAN = {"kss_ua_per_rad": 3.5, "base_amp_v": 0.149, "base_amp_trim_below_v": 0.142, "amp_trip_v": 0.156,
        "base_amp_other_temp_v": 0.143}
PARAMETERS = modelbench.LoopParameters(kvco=2 * np.pi * 409e6, kss=3.5e-6, r1=4e3, c1=44.8e-12, c2=1.8e-12)


def test_span_figures_bracket_the_held_bandwidth():
    found = modelbench.span_figures(SPAN, PARAMETERS)
    held = modelbench.loop_figures(PARAMETERS)["bandwidth_mhz"]
    assert found["span_bandwidth_low_mhz"] < held < found["span_bandwidth_high_mhz"]
    assert found["kss_span_high_ua_per_rad"] == pytest.approx(3.5 * 0.156 / 0.149 * (1 + (1 - 0.143 / 0.149)))
    assert found["amp_drift_pct"] == pytest.approx(100 * (0.143 / 0.149 - 1))
    assert found["trim_step_pct"] == pytest.approx(100 * (1 - 0.142 / 0.149))


@pytest.mark.parametrize("name", SPAN)
def test_span_figures_with_a_figure_missing_fail(name):
    with pytest.raises(MeasurementError, match=name):
        modelbench.span_figures({key: value for key, value in SPAN.items() if key != name}, PARAMETERS)


def test_span_at_trim_code_zero_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no code below"):
        modelbench.temperature_span(tmp_path, 7, 0, 1.4, 1.2, 3.5, 0.15)


def test_one_point_oscillator_deck_indexes_no_vector(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = modelbench.oscillator_deck([(7, 5, 1.44, 1.5e-9)], header="moved.spice", name="below")
    assert "[$point]" not in text
    assert '.include "moved.spice"' in text
    assert "write below_$point[0].raw" in text


# HELD TRIM

def test_held_trim_takes_the_preset_or_the_variable():
    assert modelbench.held_trim({}, 6) == 6
    assert modelbench.held_trim({"MODEL_BENCH_TRIM": "9"}, 6) == 9


@pytest.mark.parametrize("value", ["16", "-1", "five", ""])
def test_held_trim_out_of_range_or_garbled_fails(value):
    with pytest.raises(modelbench.PresetError):
        modelbench.held_trim({"MODEL_BENCH_TRIM": value}, 6)
