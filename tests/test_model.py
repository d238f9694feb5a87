from dataclasses import replace

import numpy as np
import pytest
from scipy import signal

from filament.model import (NOMINAL, LoopParameters, ModelError, bandwidth_hz, crossover_hz, phase_margin_deg,
                            settling_cycles, step_response, with_factors)

PS = 1e-12


# CLOSED FORMS

def type_one(delay=False):
    # C1 of 1 F shorts the series capacitor over the band of interest, and no C2
    return replace(NOMINAL, c1=1.0, c2=0.0, delay=delay)


def test_type_one_loop_without_delay():
    p = type_one()
    gain = p.kss * p.r1 * p.kvco
    assert bandwidth_hz(p) == pytest.approx(gain / (2 * np.pi), rel=1e-6)
    assert crossover_hz(p) == pytest.approx(gain / (2 * np.pi), rel=1e-6)
    assert phase_margin_deg(p) == pytest.approx(90, abs=1e-3)


def test_type_one_loop_loses_the_hold_delay_in_phase():
    p = type_one(delay=True)
    crossing = p.kss * p.r1 * p.kvco
    assert crossover_hz(p) == pytest.approx(crossing / (2 * np.pi), rel=1e-6)
    assert phase_margin_deg(p) == pytest.approx(90 - np.degrees(crossing * p.reference_period / 2), abs=1e-3)


def test_second_order_type_two_loop():
    p = replace(NOMINAL, c2=0.0, delay=False)
    gain = p.kss * p.kvco
    crossing = np.sqrt((gain**2 * p.r1**2 + np.sqrt(gain**4 * p.r1**4 + 4 * gain**2 / p.c1**2)) / 2)
    natural = np.sqrt(gain / p.c1)
    damping = gain * p.r1 / (2 * natural)
    corner = natural * np.sqrt(1 + 2 * damping**2 + np.sqrt((1 + 2 * damping**2) ** 2 + 1))
    assert crossover_hz(p) == pytest.approx(crossing / (2 * np.pi), rel=1e-6)
    assert phase_margin_deg(p) == pytest.approx(np.degrees(np.arctan(crossing * p.r1 * p.c1)), abs=1e-4)
    assert bandwidth_hz(p) == pytest.approx(corner / (2 * np.pi), rel=1e-6)


# PLAN VALUES

def test_plan_values():
    assert bandwidth_hz(NOMINAL) * 1e-6 == pytest.approx(7.7, abs=0.25)
    assert crossover_hz(NOMINAL) * 1e-6 == pytest.approx(5.0, abs=0.1)
    assert phase_margin_deg(NOMINAL) == pytest.approx(61, abs=1)


def test_half_c1_raises_the_zero_and_costs_margin():
    half = with_factors(NOMINAL, c1=0.5)
    assert bandwidth_hz(half) > bandwidth_hz(NOMINAL)
    assert phase_margin_deg(half) < phase_margin_deg(NOMINAL) - 5


def test_gain_moves_the_bandwidth_with_it():
    low, high = (with_factors(NOMINAL, kss=factor) for factor in (0.75, 1.3))
    assert bandwidth_hz(low) < bandwidth_hz(NOMINAL) < bandwidth_hz(high)
    assert bandwidth_hz(low) * 1e-6 == pytest.approx(5.9, abs=0.3)


# SAMPLED LOOP

def test_step_settles_to_zero():
    errors = step_response(NOMINAL, 800, 8 * PS)
    assert abs(errors[-1]) < 1e-3 * PS
    assert settling_cycles(errors, 0.2 * PS) < 400


@pytest.mark.parametrize("start", [8 * PS, -8 * PS])
def test_first_step_moves_against_the_error(start):
    errors = step_response(NOMINAL, 3, start)
    assert errors[0] == start
    assert 0 < errors[1] / start < 1
    assert abs(errors[2]) < abs(errors[1])


def test_sampled_step_follows_the_continuous_loop():
    p = replace(NOMINAL, delay=False)
    total = p.c1 + p.c2
    pole = p.r1 * p.c1 * p.c2 / total
    gain = p.kss * p.kvco
    denominator = np.polyadd([total * pole, total, 0, 0], [gain * p.r1 * p.c1, gain])
    time = np.arange(201) * p.reference_period
    _, continuous = signal.step(signal.lti([total * pole, total, 0, 0], denominator), T=time)
    assert np.max(np.abs(step_response(p, 200, 1.0) - continuous)) < 0.03


def test_sine_detector_is_slower_from_a_large_error():
    start = 10 * PS
    linear = step_response(NOMINAL, 5, start)
    sine = step_response(NOMINAL, 5, start, linear=False)
    assert start - sine[1] < start - linear[1]
    assert (start - sine[1]) / (start - linear[1]) == pytest.approx(np.sin(1.005) / 1.005, rel=0.02)


# BAD INPUT

@pytest.mark.parametrize("field, value", [("kss", 0.0), ("kvco", -1.0), ("r1", np.nan), ("c2", -1e-12),
                                          ("window", 3e-9)])
def test_bad_parameters_fail(field, value):
    with pytest.raises(ModelError):
        replace(NOMINAL, **{field: value})


def test_bad_step_arguments_fail():
    with pytest.raises(ModelError):
        step_response(NOMINAL, 0, PS)
    with pytest.raises(ModelError):
        step_response(NOMINAL, 10, np.nan)
    with pytest.raises(ModelError):
        step_response(replace(NOMINAL, c2=0.0), 10, PS)


def test_loop_without_crossover_fails():
    with pytest.raises(ModelError, match="crossover"):
        crossover_hz(LoopParameters(kvco=1.0, kss=1e-12, r1=1.0, c1=1e-12, c2=1e-12))


# PUMP POLE

def test_pump_pole_costs_its_phase_at_crossover():
    slow = replace(NOMINAL, pump_pole=40e6)
    crossing = crossover_hz(slow)
    lost = phase_margin_deg(NOMINAL) - phase_margin_deg(slow)
    assert lost == pytest.approx(np.degrees(np.arctan(crossing / 40e6)), abs=0.5)
    assert bandwidth_hz(slow) > bandwidth_hz(NOMINAL)


def test_pump_memory_keeps_the_step_stable_and_signed():
    slow = replace(NOMINAL, pump_pole=40e6)
    assert slow.pump_memory == pytest.approx(np.exp(-2 * np.pi * 40e6 * 2e-9))
    errors = step_response(slow, 800, 8 * PS)
    assert 0 < errors[1] < 8 * PS
    assert abs(errors[-1]) < 1e-3 * PS


def test_sampled_step_with_pump_memory_follows_the_continuous_loop():
    p = replace(NOMINAL, delay=False, pump_pole=40e6)
    total = p.c1 + p.c2
    pole = p.r1 * p.c1 * p.c2 / total
    gain = p.kss * p.kvco
    pump = 1 / (2 * np.pi * p.pump_pole)
    loop_denominator = np.polymul([pump, 1], [total * pole, total, 0, 0])
    denominator = np.polyadd(loop_denominator, [gain * p.r1 * p.c1, gain])
    time = np.arange(201) * p.reference_period
    _, continuous = signal.step(signal.lti(loop_denominator, denominator), T=time)
    assert np.max(np.abs(step_response(p, 200, 1.0) - continuous)) < 0.05
