import os
import stat

import numpy as np
import pytest

from filament import loopbench, spicerun
from filament.loopbench import (SOURCE_DELAY, BenchError, OperatingPointError, free_running, mean_power, phase_start,
                                reference_delay, secant, simulate)

PS = 1e-12
NS = 1e-9
STEP = 1.25 * PS
TANK = 15.9968e9
BUFFER = 31 * PS
TDEL = 2.6 * NS


# SYNTHETIC FREE-RUNNING PASS

def free_pass(phase=0.3, swap=False, stop=3 * NS, first_edge=TDEL, chirp=0.0):
    # chirp moves the tank frequency by that share after the first reference edge
    time = np.arange(0, stop + STEP / 2, STEP)
    edge = first_edge + SOURCE_DELAY + BUFFER
    frequency = TANK * (1 + chirp * (time > edge))
    angle = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))]) + phase
    wave = 0.4 * np.sin(angle)
    reference = np.interp(time, [edge - 15 * PS, edge + 15 * PS], [0.0, 1.2])
    tank_p, tank_n = (-wave / 2, wave / 2) if swap else (wave / 2, -wave / 2)
    return {"time": time, "v(xpll.tank_p)": tank_p, "v(xpll.tank_n)": tank_n, "v(xpll.ref)": reference,
            "v(xpll.vtune)": np.full_like(time, 1.35)}


def falling_times(phase, start, stop):
    # tank_p - tank_n = 0.4 sin(2 pi f t + phase) falls through zero where the angle is pi modulo 2 pi
    period = 1 / TANK
    first = (np.pi - phase) / (2 * np.pi) * period
    times = first + period * np.arange(-2, int(stop / period) + 2)
    return times[(times >= start) & (times <= stop)]


def test_free_running_frequency_follows_the_first_reference_edge():
    vectors = free_pass(first_edge=0.6 * NS, stop=2.8 * NS, chirp=5e-4)
    assert free_running(vectors) == pytest.approx(TANK * (1 + 5e-4), rel=2e-6)


def test_short_free_running_pass_fails():
    with pytest.raises(BenchError, match="33 are needed"):
        free_running(free_pass(first_edge=0.6 * NS, stop=2.4 * NS))


def test_phase_start_gives_crossings_and_buffer_delay():
    edges, delay = phase_start(free_pass(), TDEL)
    assert delay == pytest.approx(BUFFER, abs=0.05 * PS)
    assert np.allclose(edges, falling_times(0.3, 0, 3 * NS), rtol=0, atol=0.02 * PS)


def test_tank_polarity_sets_the_falling_crossings():
    edges, _ = phase_start(free_pass(), TDEL)
    swapped, _ = phase_start(free_pass(swap=True), TDEL)
    half = 0.5 / TANK
    assert abs(swapped[0] - edges[0]) == pytest.approx(half, abs=0.05 * PS)


@pytest.mark.parametrize("flat, message", [
    (("v(xpll.tank_p)", "v(xpll.tank_n)"), "did not start"),
    (("v(xpll.ref)",), "no reference edge"),
])
@pytest.mark.parametrize("measure", [lambda vectors: phase_start(vectors, TDEL), free_running])
def test_flat_signal_fails(flat, message, measure):
    vectors = free_pass()
    for name in flat:
        vectors[name] = np.zeros_like(vectors["time"])
    with pytest.raises(BenchError, match=message):
        measure(vectors)


# VTUNE SEARCH

def test_first_secant_step_uses_the_gain_guess():
    assert secant([(1.35, 15.990e9)], target=16e9, slope=0.4e9) == pytest.approx(1.375)
    assert secant([(1.35, 16.010e9)], target=16e9, slope=0.4e9) == pytest.approx(1.325)


def test_secant_is_exact_on_a_straight_line():
    def tank(vtune):
        return 15.5e9 + 0.43e9 * vtune
    points = [(1.2, tank(1.2)), (1.3, tank(1.3))]
    assert tank(secant(points, target=16e9)) == pytest.approx(16e9, rel=1e-12)
    assert secant(points + [(1.4, tank(1.4))], target=16e9) == pytest.approx((16e9 - 15.5e9) / 0.43e9)


def test_secant_on_a_flat_tank_fails():
    with pytest.raises(BenchError, match="did not move"):
        secant([(1.2, 16.01e9), (1.3, 16.01e9)])


def test_secant_passes_over_a_pass_at_the_same_vtune():
    def tank(vtune):
        return 15.5e9 + 0.43e9 * vtune
    points = [(1.2, tank(1.2)), (1.3, tank(1.3)), (1.3003, tank(1.3) + 0.2e6)]
    slope = (tank(1.3) + 0.2e6 - tank(1.2)) / 0.1003
    assert secant(points, target=16e9) == pytest.approx(1.3003 + (16e9 - tank(1.3) - 0.2e6) / slope)
    assert secant(points[1:], target=16e9, slope=0.4e9) == pytest.approx(1.3003 + (16e9 - tank(1.3) - 0.2e6) / 0.4e9)


def test_secant_reaches_past_a_pass_too_close_to_read_the_gain():
    points = [(1.4997, 15.9227e9), (1.6800, 15.9975e9), (1.6852, 15.99751e9)]
    slope = (15.99751e9 - 15.9227e9) / (1.6852 - 1.4997)
    assert secant(points, target=16e9) == pytest.approx(1.6852 + (16e9 - 15.99751e9) / slope)


# FILTER CHARGE

def test_moved_charges_both_nodes_to_the_same_voltage():
    parameters = loopbench.moved({"vtune0": 1.31}, 1.26, capacitance=(49e-12, 2.2e-12))
    assert parameters["charge_mid"] == pytest.approx(-0.05 * 49e-12)
    assert parameters["charge_tune"] == pytest.approx(-0.05 * 2.2e-12)


def test_recharged_moves_each_node_from_where_it_landed():
    parameters = {"vtune0": 1.31, "charge_mid": -2.0e-12, "charge_tune": -80e-15}
    again = loopbench.recharged(parameters, 1.27, (1.2663, 1.2709), (49e-12, 2.2e-12))
    assert again["charge_mid"] == pytest.approx(-2.0e-12 + 3.7e-3 * 49e-12)
    assert again["charge_tune"] == pytest.approx(-80e-15 - 0.9e-3 * 2.2e-12)


def test_learned_capacitance_of_each_node_between_two_passes():
    before = ((0.0, 0.0), (1.31, 1.30985))
    after = ((-2.1551e-12, -86.5e-15), (1.26628, 1.27093))
    c1, tune = loopbench.learned(before, after, loopbench.FILTER_CAPACITANCE)
    assert c1 == pytest.approx(2.1551e-12 / 43.72e-3)
    assert tune == pytest.approx(86.5e-15 / 38.92e-3)


def test_small_moves_keep_the_capacitance():
    before = ((0.0, 0.0), (1.42, 1.41983))
    after = ((-0.05e-12, -2e-15), (1.4189, 1.4188))
    assert loopbench.learned(before, after, (1.0, 2.0)) == (1.0, 2.0)


def test_a_node_that_moves_against_its_charge_fails():
    before = ((0.0, 0.0), (1.31, 1.31))
    after = ((-2e-12, -80e-15), (1.26, 1.33))
    with pytest.raises(BenchError, match="against its charge"):
        loopbench.learned(before, after, loopbench.FILTER_CAPACITANCE)


def test_landing_reads_both_nodes_at_the_end_of_the_pulse():
    time = np.linspace(0, 1e-9, 101)
    vectors = {"time": time, "v(xpll.xlpf.mid)": 1.3 - 0.01 * time / 1e-9, "v(xpll.vtune)": 1.3 + 0.02 * time / 1e-9}
    middle, tune = loopbench.landing(vectors)
    assert middle == pytest.approx(1.3 - 0.0052)
    assert tune == pytest.approx(1.3 + 0.0104)


# PHASE PRESET

@pytest.mark.parametrize("offset", [-1 * PS, 8 * PS, -17 * PS])
def test_reference_delay_puts_the_edge_at_its_offset(offset):
    crossings = falling_times(0.3, 0, TDEL)
    tdel = reference_delay(crossings, BUFFER, offset, before=TDEL, enable=2 * NS)
    edge = tdel + SOURCE_DELAY + BUFFER
    nearest = crossings[np.argmin(np.abs(crossings - edge))]
    assert edge - nearest == pytest.approx(offset, abs=1e-3 * PS)
    assert abs(edge - (2 * NS + SOURCE_DELAY + BUFFER)) <= 0.5 / TANK


def test_reference_delay_sign():
    crossings = falling_times(0.3, 0, TDEL)
    late = reference_delay(crossings, BUFFER, 4 * PS, before=TDEL, enable=2 * NS)
    early = reference_delay(crossings, BUFFER, -4 * PS, before=TDEL, enable=2 * NS)
    assert late - early == pytest.approx(8 * PS, abs=1e-3 * PS)


def test_reference_delay_without_crossings_fails():
    with pytest.raises(BenchError):
        reference_delay(np.array([2.7 * NS]), BUFFER, 0.0, before=TDEL)


# POWER

def test_mean_power_of_a_supply():
    time = np.linspace(0, 20 * NS, 2001)
    # ngspice gives a source's current into its positive node, so a supply that delivers 20 mA reads -20 mA
    current = -20e-3 * (1 + 0.5 * np.sin(2 * np.pi * 1e9 * time))
    vectors = {"time": time, "v(vdda)": np.full_like(time, 2.5), "i(vdda)": current}
    window = np.ones_like(time, dtype=bool)
    assert mean_power(vectors, "vdda", window) == pytest.approx(50e-3, rel=1e-3)
    vectors["i(vdda)"] = -current
    assert mean_power(vectors, "vdda", window) == pytest.approx(-50e-3, rel=1e-3)


# SIMULATOR FAILURES

def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.fixture
def bench_environment(tmp_path, monkeypatch):
    work = tmp_path / "run"
    work.mkdir()
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path, work


@pytest.mark.parametrize("body, message", [
    ("exit 1", "exit 1"),
    ("echo 'Error: Transient op failed, timestep too small'", "timestep too small"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'", "Timestep too small"),
    ("echo 'tran simulation(s) aborted'", "aborted"),
])
def test_failed_simulation_raises(bench_environment, monkeypatch, body, message):
    tmp_path, work = bench_environment
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, body)}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError, match=message):
        simulate(work, "free0", {"code": 6, "vtune0": 1.35}, 3 * NS)


def test_operating_point_failure_has_its_own_error(bench_environment, monkeypatch):
    tmp_path, work = bench_environment
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 'echo Error: Transient op failed, timestep too small')}"
                               f"{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(OperatingPointError):
        simulate(work, "phase0", {"code": 6, "vtune0": 1.35}, 3 * NS)


def test_other_simulation_failure_is_not_an_operating_point_error(bench_environment, monkeypatch):
    tmp_path, work = bench_environment
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 'echo doAnalyses: TRAN:  Timestep too small')}"
                               f"{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError) as raised:
        simulate(work, "free0", {"code": 6, "vtune0": 1.35}, 3 * NS)
    assert not isinstance(raised.value, OperatingPointError)


def test_missing_raw_file_fails(bench_environment, monkeypatch):
    tmp_path, work = bench_environment
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 'exit 0')}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(OSError):
        simulate(work, "free0", {"code": 6, "vtune0": 1.35}, 3 * NS)


def test_deck_holds_the_step_and_the_start_state(bench_environment):
    text = loopbench.deck("loop", {"code": 6, "vtune0": 1.379, "tdel": 2.001e-9}, "tran 1.25e-12 1e-07 0 1.25e-12")
    assert "set num_threads=1" in text
    assert ".param code=6 vtune0=1.379 tdel=2.001e-09" in text
    assert "tran 1.25e-12 1e-07 0 1.25e-12" in text
    assert spicerun.STEP <= 1.25e-12


# PHASE STEP AGAINST THE MODEL

def nominal_loop():
    from filament.model import LoopParameters
    return LoopParameters(kvco=2 * np.pi * 424e6, kss=2.74e-6, r1=4e3, c1=45e-12, c2=1.8e-12, delay=2.2e-9)


def test_step_agreement_is_zero_for_the_model_itself():
    from filament.model import step_response
    lock = -13.8 * PS
    error = lock + step_response(nominal_loop(), 35, 6 * PS, linear=False)
    percent, predicted = loopbench.step_agreement(error, lock, nominal_loop(), 6 * PS)
    assert percent == pytest.approx(0, abs=1e-9)
    assert predicted[0] == pytest.approx(6 * PS)


def test_step_agreement_uses_the_detector_sine():
    from filament.model import step_response
    lock = -13.8 * PS
    linear = lock + step_response(nominal_loop(), 35, -8 * PS)
    percent, _ = loopbench.step_agreement(linear, lock, nominal_loop(), -8 * PS)
    assert percent > 1


def test_step_agreement_measures_a_slower_loop_against_the_step():
    from filament.model import step_response, with_factors
    lock = -13.8 * PS
    slow = step_response(with_factors(nominal_loop(), kss=0.5), 35, 6 * PS, linear=False)
    percent, predicted = loopbench.step_agreement(lock + slow, lock, nominal_loop(), 6 * PS)
    assert percent == pytest.approx(100 * np.max(np.abs(slow - predicted)) / (6 * PS))
    assert 5 < percent < 100


def test_step_agreement_catches_a_reversed_response():
    from filament.model import step_response
    lock = -13.8 * PS
    model = step_response(nominal_loop(), 35, 6 * PS, linear=False)
    reversed_run = lock + 6 * PS + (6 * PS - model)  # moves away from the lock point
    percent, _ = loopbench.step_agreement(reversed_run, lock, nominal_loop(), 6 * PS)
    assert percent > 100


def test_step_agreement_catches_a_wrong_lock_point():
    from filament.model import step_response
    lock = -13.8 * PS
    error = lock + step_response(nominal_loop(), 35, 6 * PS, linear=False)
    percent, _ = loopbench.step_agreement(error, lock - 0.6 * PS, nominal_loop(), 6 * PS)
    assert percent == pytest.approx(10, rel=0.01)


def test_step_agreement_needs_a_step():
    with pytest.raises(BenchError):
        loopbench.step_agreement(np.full(36, -13.8 * PS), -13.8 * PS, nominal_loop(), 0.0)


# CLOSED-LOOP RESPONSE AGAINST THE MODEL

def slow_loop():
    # The model bench's figures at slow from the CI run of 2b86aea
    from filament.model import LoopParameters
    return LoopParameters(kvco=2 * np.pi * 424e6, kss=2.17e-6, r1=4.46e3, c1=49.3e-12, c2=1.99e-12, delay=3.39e-9)


def modulated_model_edges(p, settle):
    """Reference edges moved as top.sp moves them, each tone starting from zero half a period before edge
    settle, and the tank crossings of the model's sampled loop stepped edge by edge as step_response
    steps it. The tank is late by minus its phase over omega, and the detector sees both."""
    from filament.model import pulse_matrices
    edges = np.arange(settle + loopbench.RESPONSE_SETTLE + loopbench.RESPONSE_FIT + 1)
    since = np.maximum(edges - settle, 0) * p.reference_period + p.reference_period / 4
    moved = (edges >= settle) * loopbench.RESPONSE_PS * PS * sum(np.sin(2 * np.pi * f * since)
                                                                  for f in loopbench.RESPONSE_TONES)
    transition, drives = pulse_matrices(p)
    peak = p.kss * p.reference_period / p.window
    state, currents, tank = np.zeros(3), [], []
    for edge in edges:
        tank.append(-state[2] / p.omega_vco)
        currents.append(-peak * (state[2] + p.omega_vco * moved[edge]))
        state = transition @ state + sum(drive * currents[edge - cycle] for cycle, drive in drives if edge >= cycle)
    grid = TDEL + p.reference_period * edges
    return grid + moved, grid + np.array(tank)


def test_response_fit_reads_the_model_loop_at_slow_within_0p1_db():
    from filament.model import closed_loop
    p = slow_loop()
    reference, paired = modulated_model_edges(p, loopbench.SETTLE["slow"])
    ratios, _ = loopbench.response_gains(reference, paired, loopbench.SETTLE["slow"])
    expected = np.abs(closed_loop(p, np.array(loopbench.RESPONSE_TONES)))
    assert 20 * np.log10(np.abs(ratios)) == pytest.approx(20 * np.log10(expected), abs=0.1)


# LOCK POINT BEFORE THE STEP

def test_lock_point_is_the_mean_of_the_ten_cycles_before_the_step():
    error = np.concatenate([np.linspace(-20, -13, 4), np.full(11, -13.0), [-7.0, -8.0]]) * PS
    error[10] = -12.0 * PS
    lock, spread = loopbench.lock_point(error, 15)
    assert lock == pytest.approx((-13.0 * 10 - 12.0) / 11 * PS)
    assert spread == pytest.approx(1.0 * PS)


def test_lock_point_leaves_out_the_step_edge():
    error = np.concatenate([np.full(15, -13.0), np.full(5, -7.0)]) * PS
    lock, spread = loopbench.lock_point(error, 15)
    assert lock == pytest.approx(-13.0 * PS)
    assert spread == pytest.approx(0.0)


@pytest.mark.parametrize("edges, step_edge", [(40, 10), (12, 15), (15, 15)])
def test_lock_point_needs_ten_cycles_before_the_step_and_the_step_itself(edges, step_edge):
    with pytest.raises(BenchError):
        loopbench.lock_point(np.zeros(edges), step_edge)


# CORE OPERATING POINT

CORE_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
v(tank_p) = 1.9967833939e+00
v(tank_n) = 1.9967833979e+00
v(base_p) = 1.5345294867e+00
v(base_n) = 1.5345294867e+00
v(iq_ip) = 2.343157e+00
v(iq_in) = 2.343157e+00
v(iq_qp) = 2.343163e+00
v(iq_qn) = 2.343163e+00
v(xpk.pr) = 1.450501e+00
v(xpk.c1) = 1.437329e+00
v(xpk.x) = 7.142438e-01
v(xpk.nd) = 8.945453e-01
v(xpk.e) = 8.118855e-01
v(xpk.u) = 7.203676e-01
v(xpk.t) = 8.258310e-01
v(xpk.cm) = 1.534858e+00
"""


def test_core_values_hold_the_divider_at_the_mean_of_its_outputs():
    values = loopbench.core_values(CORE_LOG, 2.5)
    assert values["divider"] == pytest.approx(2.34316, abs=1e-6)


def test_core_values_are_the_means_of_each_pair():
    values = loopbench.core_values(CORE_LOG, 2.5)
    assert values["tank"] == pytest.approx(1.99678339590, abs=1e-9)
    assert values["base"] == pytest.approx(1.5345294867, abs=1e-9)


def test_core_values_carry_the_detector_nodes_into_the_start():
    values = loopbench.core_values(CORE_LOG, 2.5)
    assert values["pk_x"] == pytest.approx(0.7142438)
    assert values["pk_cm"] == pytest.approx(1.534858)
    state = loopbench.start_state(6, 8, 1.361, values)
    assert state["pk_pr"] == pytest.approx(1.450501) and state["pk_u"] == pytest.approx(0.7203676)
    assert state["tank0"] == pytest.approx(1.99678339590, abs=1e-9)


def test_core_values_without_a_detector_node_fail():
    with pytest.raises(BenchError, match="printed no v\\(xpk.nd\\)"):
        loopbench.core_values(CORE_LOG.replace("v(xpk.nd) = 8.945453e-01\n", ""), 2.5)


@pytest.mark.parametrize("log, message", [
    (CORE_LOG.replace("v(base_n) = 1.5345294867e+00\n", ""), "printed no v\\(base_n\\)"),
    (CORE_LOG.replace("v(iq_qn) = 2.343163e+00\n", ""), "printed no v\\(iq_qn\\)"),
    (CORE_LOG.replace("1.9967833979e+00", "nan"), "outside the supply"),
    (CORE_LOG.replace("1.9967833979e+00", "1.99678-3"), "not a number"),
    (CORE_LOG.replace("1.5345294867e+00", "-4.2e+00", 1), "outside the supply"),
    (CORE_LOG.replace("1.9967833979e+00", "1.2e+00"), "latched"),
    ("", "printed no"),
])
def test_missing_or_garbled_core_values_fail(log, message):
    with pytest.raises(BenchError, match=message):
        loopbench.core_values(log, 2.5)


def test_core_deck_runs_an_operating_point_at_the_preset(bench_environment):
    text = loopbench.core_deck({"code": 6, "trim": 8, "vtune0": 1.361})
    assert ".param code=6 trim=8 vtune0=1.361" in text
    assert "core_op.sp" in text
    assert "\nop\n" in text and "tran" not in text
    assert "set num_threads=1" in text


def test_core_operating_point_that_prints_nothing_fails(bench_environment, monkeypatch):
    tmp_path, work = bench_environment
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 'echo op simulation done')}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError, match="printed no"):
        loopbench.core_operating_point(work, 6, 8, 1.361, 2.5)


def test_core_operating_point_reads_its_own_log(bench_environment, monkeypatch):
    tmp_path, work = bench_environment
    body = "cat <<'LOG'\n" + CORE_LOG + "LOG"
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, body)}{os.pathsep}{os.environ['PATH']}")
    values, _ = loopbench.core_operating_point(work, 6, 8, 1.361, 2.5)
    assert values["tank"] == pytest.approx(1.9967834, abs=1e-6)


def test_presets_hold_codes_of_the_bank_and_the_dac():
    corners, _ = spicerun.preset_table()
    assert corners[:3] == ["tt", "slow", "fast"]
    for number in range(len(corners)):
        values = spicerun.preset(number)
        assert 0 <= values["band"] <= 15 and 0 <= values["trim"] <= 15
        assert 0.5 <= values["vtune"] <= 2.0 and abs(values["c1"] - values["vtune"]) < 5e-3


# START STATE

CORE = {"tank": 1.9377, "base": 1.4411, "divider": 2.3432}


def test_start_state_holds_the_core_values():
    state = loopbench.start_state(10, 5, 1.344, CORE)
    assert state["tank0"] == CORE["tank"] and state["base0"] == CORE["base"]
    assert state["iq0"] == CORE["divider"]
    assert state["code"] == 10 and state["trim"] == 5 and state["vtune0"] == 1.344 and state["charge_mid"] == 0 and state["charge_tune"] == 0


def test_start_states_walk_vtune_alone():
    states = loopbench.start_states(loopbench.start_state(10, 5, 1.346, CORE))
    assert [round(state["vtune0"], 4) for state in states][:6] == [1.346, 1.346, 1.344, 1.344, 1.348, 1.348]
    assert {(state["tank0"], state["base0"], state["trim"]) for state in states} == {(1.9377, 1.4411, 5)}


def test_start_states_try_each_vtune_with_the_divider_free_then_held():
    states = loopbench.start_states(loopbench.start_state(10, 5, 1.346, CORE))
    assert len(states) == 2 * len(loopbench.OPERATING_POINTS)
    assert [state.get("iq0") for state in states[:2]] == [None, CORE["divider"]]


def test_divider_hold_reaches_the_deck_only_when_held(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    free, held = loopbench.start_states(loopbench.start_state(10, 5, 1.346, CORE))[:2]
    assert ".ic v(xpll.iq_ip)={iq0}" not in loopbench.deck("free0", free, "tran 1p 1n")
    assert ".ic v(xpll.iq_ip)={iq0} v(xpll.iq_in)={iq0} v(xpll.iq_qp)={iq0} v(xpll.iq_qn)={iq0}" in \
        loopbench.deck("free0", held, "tran 1p 1n")


# DRIFT RUN

def crossings_at(frequencies, durations, start=0.0):
    # falling crossings of a tank that runs at each frequency for each duration in turn
    edges, time = [], start
    for frequency, duration in zip(frequencies, durations):
        count = int(round(duration * frequency))
        edges.append(time + np.arange(count) / frequency)
        time += count / frequency
    return np.concatenate(edges + [[time]])


def test_window_frequencies_of_a_frequency_step():
    edges = crossings_at([16.002e9, 15.999e9], [6 * NS, 9 * NS])
    starts, frequencies = loopbench.window_frequencies(edges)
    assert starts[0] >= 2 * NS and np.all(np.diff(starts) > 0)
    assert frequencies.max() == pytest.approx(16.002e9, abs=1e3)
    assert frequencies.min() == pytest.approx(15.999e9, abs=1e3)
    assert len(frequencies) == (len(edges[edges >= 2 * NS]) - 1) // 32


def test_window_frequencies_leave_out_the_first_two_nanoseconds():
    edges = crossings_at([15.95e9, 16.001e9], [2 * NS, 13 * NS])
    _, frequencies = loopbench.window_frequencies(edges)
    assert np.ptp(frequencies) == pytest.approx(0, abs=1e3)


def test_window_frequencies_need_two_windows():
    with pytest.raises(BenchError, match="two windows"):
        loopbench.window_frequencies(crossings_at([16e9], [4 * NS]))


def drift_pass(drop=3e6, step=0.5 * PS, stop=15 * NS):
    # tank at 16 GHz that falls by drop between 4 and 8 ns, vtune rising 1 mV over the same time under
    # a 20 mV ripple at twice the tank frequency
    time = np.arange(0, stop + step / 2, step)
    ramp = np.clip((time - 4 * NS) / (4 * NS), 0, 1)
    frequency = 16e9 - drop * ramp
    angle = 2 * np.pi * np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    wave = 0.4 * np.sin(angle + 0.3)
    return {"time": time, "v(xpll.tank_p)": wave / 2, "v(xpll.tank_n)": -wave / 2, "v(xpll.ref)": np.zeros_like(time),
            "v(xpll.vtune)": 1.3615 + 1e-3 * ramp + 10e-3 * np.cos(2 * angle)}


def test_free_drift_of_a_falling_tank():
    figures = loopbench.free_drift(drift_pass(), 1.361)
    assert figures["free_drift_mhz"] == pytest.approx(3.0, abs=0.05)
    assert figures["free_trend_mhz"] == pytest.approx(-3.0, abs=0.05)
    assert figures["free_settled_ghz"] == pytest.approx(15.997, abs=1e-4)
    assert figures["vtune_drift_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["vtune_shift_mv"] == pytest.approx(1.5, abs=0.02)


def test_free_drift_of_a_rising_tank_has_its_sign():
    figures = loopbench.free_drift(drift_pass(drop=-1.5e6), 1.3625)
    assert figures["free_drift_mhz"] == pytest.approx(1.5, abs=0.05)
    assert figures["free_trend_mhz"] == pytest.approx(1.5, abs=0.05)
    assert figures["vtune_shift_mv"] == pytest.approx(0.0, abs=0.02)


def test_window_means_of_a_ramp():
    time = np.linspace(0, 10 * NS, 8001)
    means = loopbench.window_means(time, 2 * time / NS, np.array([1.0, 4.0]) * NS, np.array([3.0, 4.5]) * NS)
    assert means == pytest.approx([4.0, 8.5])


def test_free_drift_of_a_dead_tank_fails():
    vectors = drift_pass()
    vectors["v(xpll.tank_p)"] = vectors["v(xpll.tank_n)"] = np.full_like(vectors["time"], 1.99)
    with pytest.raises(BenchError, match="did not start"):
        loopbench.free_drift(vectors, 1.361)


def fake_drift(tried, failures=0):
    def simulate(folder, name, parameters, stop, saved=loopbench.SAVED):
        tried.append(parameters)
        if len(tried) <= failures:
            raise OperatingPointError("Error: Transient op failed, timestep too small")
        assert name == "drift" and stop == pytest.approx(15 * NS) and parameters["tdel"] > stop
        return drift_pass(drop=0.2e6, step=1.25 * PS), 1.0
    return simulate


def test_drift_run_walks_out_to_a_converging_operating_point(monkeypatch, tmp_path):
    tried = []
    monkeypatch.setattr(loopbench, "simulate", fake_drift(tried, failures=2))
    state, figures, _ = loopbench.drift_run(tmp_path, loopbench.start_state(10, 8, 1.346, CORE))
    assert [round(parameters["vtune0"], 4) for parameters in tried] == [1.346, 1.346, 1.344]
    assert [parameters.get("iq0") for parameters in tried] == [None, CORE["divider"], None]
    assert state["vtune0"] == pytest.approx(1.344)
    assert figures["free_drift_mhz"] == pytest.approx(0.2, abs=0.05)


def test_drift_run_fails_when_no_operating_point_converges(monkeypatch, tmp_path):
    tried = []
    monkeypatch.setattr(loopbench, "simulate", fake_drift(tried, failures=100))
    with pytest.raises(BenchError, match="every vtune tried"):
        loopbench.drift_run(tmp_path, loopbench.start_state(10, 8, 1.346, CORE))
    assert len(tried) == 2 * len(loopbench.OPERATING_POINTS)


def test_drift_only_holds_the_core_values(bench_environment, monkeypatch, capsys):
    tmp_path, work = bench_environment
    for name, value in (("SIGNOFF_DIR", work), ("SIGNOFF_VDD", "2.5"), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_CORNER_ID", "0")):
        monkeypatch.setenv(name, str(value))
    tried = []
    monkeypatch.setattr(loopbench, "core_operating_point", lambda folder, code, trim, vtune, vdd: (CORE, 0.5))
    monkeypatch.setattr(loopbench, "simulate", fake_drift(tried))
    assert loopbench.main(["--drift-only"]) == 0
    assert tried[0]["tank0"] == CORE["tank"] and tried[0]["base0"] == CORE["base"]
    assert tried[0]["tank0"] != pytest.approx(2.5 - 0.5)
    assert (tried[0]["code"], tried[0]["trim"]) == (spicerun.preset(0)["band"], spicerun.preset(0)["trim"])
    assert tried[0]["c10"] == spicerun.preset(0)["c1"]
    printed = capsys.readouterr().out
    assert "core_tank_v = 1.9377" in printed
    assert "free_drift_mhz = " in printed and "vtune_drift_mv = " in printed


def test_failed_drift_measure_fails_the_bench(bench_environment, monkeypatch):
    tmp_path, work = bench_environment
    for name, value in (("SIGNOFF_DIR", work), ("SIGNOFF_VDD", "2.5"), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_CORNER_ID", "0")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(loopbench, "core_operating_point", lambda folder, code, trim, vtune, vdd: (CORE, 0.5))

    def dead(folder, name, parameters, stop, saved=loopbench.SAVED):
        vectors = drift_pass(step=1.25 * PS)
        vectors["v(xpll.tank_p)"] = vectors["v(xpll.tank_n)"] = np.full_like(vectors["time"], 1.99)
        return vectors, 1.0

    monkeypatch.setattr(loopbench, "simulate", dead)
    with pytest.raises(SystemExit) as raised:
        loopbench.main(["--drift-only"])
    assert "did not start" in str(raised.value.code)


# POWER

def test_power_walks_out_to_a_converging_operating_point(monkeypatch, tmp_path, capsys):
    tried = []

    def simulate(folder, name, parameters, stop, saved):
        tried.append(parameters)
        if len(tried) < 2:
            raise OperatingPointError("Error: Transient op failed, timestep too small")
        time = np.linspace(0, stop, 4001)
        return {"time": time, "v(vdda)": np.full_like(time, 2.625), "i(vdda)": np.full_like(time, -20e-3),
                "v(vdig)": np.full_like(time, 1.26), "i(vdig)": np.full_like(time, -1e-3)}, 1.0

    monkeypatch.setattr(loopbench, "simulate", simulate)
    loopbench.power(tmp_path, loopbench.start_state(12, 8, 1.444, CORE))
    assert [parameters["vtune0"] for parameters in tried] == pytest.approx([1.444, 1.444])
    assert "iq0" not in tried[0] and tried[1]["iq0"] == CORE["divider"]
    assert {parameters["tank0"] for parameters in tried} == {CORE["tank"]}
    assert "total_mw = 53.76" in capsys.readouterr().out


def test_power_fails_when_no_operating_point_converges(monkeypatch, tmp_path):
    def simulate(folder, name, parameters, stop, saved):
        raise OperatingPointError("Error: Transient op failed, timestep too small")

    monkeypatch.setattr(loopbench, "simulate", simulate)
    with pytest.raises(BenchError, match="every vtune tried"):
        loopbench.power(tmp_path, loopbench.start_state(12, 8, 1.444, CORE))


# VTUNE SEARCH WITH THE FILTER NODES

def filter_pass(c1, tune, offset_v=-0.15e-3, kvco=0.43e9, lock_vtune=1.2707):
    """A fake simulate whose C1 and vtune take their charges on their own capacitances, vtune with an
    offset of its own, and whose tank runs at 16 GHz at lock_vtune."""
    passes = []

    def simulate(folder, name, parameters, stop, saved=loopbench.SAVED, nodeset=None):
        passes.append((name, parameters))
        step = 2.5 * PS
        time = np.arange(0, stop + step / 2, step)
        middle = parameters["vtune0"] + parameters["charge_mid"] / c1
        vtune = parameters["vtune0"] + parameters["charge_tune"] / tune + offset_v
        wave = np.sin(2 * np.pi * (16e9 + kvco * (vtune - lock_vtune)) * time + 0.4)
        edge = parameters["tdel"]
        reference = np.where((time > edge) & (time < edge + 1e-9), 1.2, 0.0)
        return {"time": time, "v(xpll.tank_p)": wave / 2, "v(xpll.tank_n)": -wave / 2, "v(xpll.ref)": reference,
                "v(xpll.vtune)": np.full_like(time, vtune), "v(xpll.xlpf.mid)": np.full_like(time, middle)}, 1.0
    return simulate, passes


def test_search_lands_both_filter_nodes_on_the_tank_frequency(monkeypatch, tmp_path):
    simulate, passes = filter_pass(c1=49e-12, tune=2.2e-12)
    monkeypatch.setattr(loopbench, "simulate", simulate)
    start = loopbench.start_state(3, 15, 1.31, CORE)
    parameters, vtune, frequency, *_, points = loopbench.find_vtune(tmp_path, start, 1.31, -17.7 * PS)
    assert points == sum(len(np.arange(0, stop + 1.25 * PS, 2.5 * PS)) for stop in stops(passes))
    middle = parameters["vtune0"] + parameters["charge_mid"] / 49e-12
    assert abs(frequency - 16e9) <= loopbench.TOLERANCE
    assert vtune == pytest.approx(1.2707, abs=0.2e6 / 0.43e9 + 1e-5)
    assert abs(middle - vtune) <= loopbench.SPLIT


def test_search_that_cannot_bring_the_nodes_together_fails(monkeypatch, tmp_path):
    simulate, passes = filter_pass(c1=49e-12, tune=2.2e-12, offset_v=5e-3, lock_vtune=1.31 + 5e-3)
    monkeypatch.setattr(loopbench, "simulate", simulate)

    def stuck(before, after, capacitance):
        return loopbench.FILTER_CAPACITANCE
    monkeypatch.setattr(loopbench, "recharged", lambda parameters, vtune, landed, capacitance: parameters)
    monkeypatch.setattr(loopbench, "learned", stuck)
    with pytest.raises(BenchError, match="mV off C1"):
        loopbench.find_vtune(tmp_path, loopbench.start_state(3, 15, 1.31, CORE), 1.31, -17.7 * PS)


# NGSPICE LOG

STEPPING = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes q.xpll.xsspd.xq2.qnpn13g2#baseBI and xpll.xsspd.xr7.dt

Note: Dynamic gmin stepping {end}
"""


def test_singular_matrix_inside_a_completed_stepping_passes(tmp_path, monkeypatch):
    body = "cat <<'LOG'\n" + STEPPING.format(end="completed") + "LOG"
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, body)}{os.pathsep}{os.environ['PATH']}")
    assert spicerun.run_deck(tmp_path, "phase0", "* deck\n") >= 0


@pytest.mark.parametrize("log", [
    STEPPING.format(end="failed"),
    "Warning: singular matrix:  check nodes a and b\n",
    STEPPING.format(end="completed") + "Warning: singular matrix:  check nodes a and b\n",
    STEPPING.format(end="failed") + "Note: Starting source stepping\n" + STEPPING.format(end="completed"),
])
def test_singular_matrix_outside_a_completed_stepping_fails(tmp_path, monkeypatch, log):
    body = "cat <<'LOG'\n" + log + "LOG"
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, body)}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError, match="singular matrix"):
        spicerun.run_deck(tmp_path, "phase0", "* deck\n")


def stops(passes):
    return [loopbench.PHASE_STOP if name.startswith("phase") else parameters["tdel"] + loopbench.FREE_CYCLE
            for name, parameters in passes]


# OPERATING POINT REUSE

def test_nodeset_lines_take_every_node_but_the_inner_ones():
    vectors = {"time": np.array([0.0, 1e-12]), "v(xpll.vtune)": np.array([1.46, 1.47]),
               "v(n.xpll.xbias.xma.nsg13_hv_nmos#bi)": np.array([0.1, 0.1]), "i(vdda)": np.array([-0.02, -0.02]),
               "v(xpll.tank_p)": np.array([2.004, 2.1])}
    assert loopbench.nodeset_lines(vectors) == [".nodeset v(xpll.vtune)=1.46", ".nodeset v(xpll.tank_p)=2.004"]


@pytest.mark.parametrize("vectors, message", [
    ({"time": np.array([0.0]), "i(vdda)": np.array([-0.02])}, "no node voltage"),
    ({"time": np.array([0.0]), "v(xpll.vtune)": np.array([np.nan])}, "nan"),
])
def test_nodeset_lines_of_an_empty_or_broken_operating_point_fail(vectors, message):
    with pytest.raises(BenchError, match=message):
        loopbench.nodeset_lines(vectors)


def test_operating_point_is_stored_once_and_every_pass_starts_on_it(monkeypatch, tmp_path):
    simulate, passes = filter_pass(c1=49e-12, tune=2.2e-12)
    tried = []

    def stored(folder, name, parameters, stop, saved=loopbench.SAVED, nodeset=None):
        if name == "operating_point":
            tried.append(parameters)
            assert saved == "all" and nodeset is None and stop == pytest.approx(2 * spicerun.STEP)
            if len(tried) < 3:
                raise OperatingPointError("Error: Transient op failed, timestep too small")
            return {"time": np.array([0.0, stop]), "v(xpll.vtune)": np.array([parameters["vtune0"]] * 2),
                    "v(xpll.xlpf.mid)": np.array([parameters["c10"]] * 2)}, 1.0
        assert nodeset == tmp_path / "operating_point.sp"
        return simulate(folder, name, parameters, stop, saved)

    monkeypatch.setattr(loopbench, "simulate", stored)
    state, nodeset, _ = loopbench.held_start(tmp_path, loopbench.start_state(3, 15, 1.31, CORE))
    assert [round(parameters["vtune0"], 4) for parameters in tried] == [1.31, 1.31, 1.308]
    assert nodeset.read_text() == ".nodeset v(xpll.vtune)=1.308\n.nodeset v(xpll.xlpf.mid)=1.308\n"
    loopbench.find_vtune(tmp_path, state, 1.31, -17.7 * PS, nodeset)
    assert len(passes) >= 2 and all(parameters["vtune0"] == pytest.approx(1.308) for _, parameters in passes)


def test_deck_includes_the_stored_operating_point_only_when_given(bench_environment):
    text = loopbench.deck("free0", {"code": 6}, "tran 1.25e-12 3e-09 0 1.25e-12", nodeset="/run/operating_point.sp")
    assert '.include "/run/operating_point.sp"' in text
    assert "operating_point.sp" not in loopbench.deck("free0", {"code": 6}, "tran 1.25e-12 3e-09 0 1.25e-12")


# ARRANGEMENT

def test_arrangement_counts_the_passes_and_the_loop_run(capsys):
    planned = loopbench.arrangement(9000, 100e-9, budget=100000)
    assert planned == 9000 + 80000
    assert "one transistor run, 89000 whole-IP time points" in capsys.readouterr().out


def test_arrangement_past_the_budget_stops_the_bench():
    with pytest.raises(BenchError, match="two-run arrangement"):
        loopbench.arrangement(9000, 100e-9, budget=88999)


def test_start_states_try_the_divider_held_first_where_asked():
    start = loopbench.start_state(12, 5, 1.5567, CORE)
    states = loopbench.start_states(start, held_first=True)
    assert [state.get("iq0") for state in states[:2]] == [CORE["divider"], None]
    assert [round(state["vtune0"], 4) for state in states[:4]] == [1.5567, 1.5567, 1.5547, 1.5547]
    assert loopbench.DIVIDER_HELD_FIRST == ("fast",)


def test_operating_point_that_lost_the_filter_start_is_refused():
    state = {"c10": 1.5002, "vtune0": 1.5}
    vectors = {"v(xpll.xlpf.mid)": np.array([0.9009]), "v(xpll.vtune)": np.array([0.9014])}
    with pytest.raises(OperatingPointError, match="xlpf.mid"):
        loopbench.held_nodes(vectors, state)


def test_operating_point_at_the_filter_start_is_kept():
    state = {"c10": 1.5002, "vtune0": 1.5}
    loopbench.held_nodes({"v(xpll.xlpf.mid)": np.array([1.5001]), "v(xpll.vtune)": np.array([1.5003])}, state)


def test_operating_point_without_the_filter_nodes_fails():
    with pytest.raises(BenchError, match="saved no"):
        loopbench.held_nodes({"v(xpll.vtune)": np.array([1.5])}, {"c10": 1.5, "vtune0": 1.5})

