from dataclasses import replace

import numpy as np
import pytest
from scipy import signal

from filament.model import (NOMINAL, LoopParameters, ModelError, bandwidth_hz, closed_loop, crossover_hz,
                            phase_margin_deg, settling_cycles, step_response, with_factors)

PS = 1e-12


# CLOSED FORMS

def type_one(delay=0.0):
    # C1 of 1 F shorts the series capacitor over the band of interest, and no C2
    return replace(NOMINAL, c1=1.0, c2=0.0, delay=delay)


def test_type_one_loop_without_delay():
    p = type_one()
    gain = p.kss * p.r1 * p.kvco
    assert bandwidth_hz(p) == pytest.approx(gain / (2 * np.pi), rel=1e-6)
    assert crossover_hz(p) == pytest.approx(gain / (2 * np.pi), rel=1e-6)
    assert phase_margin_deg(p) == pytest.approx(90, abs=1e-3)


def test_type_one_loop_loses_the_hold_delay_in_phase():
    p = type_one(delay=1.3e-9)
    crossing = p.kss * p.r1 * p.kvco
    assert crossover_hz(p) == pytest.approx(crossing / (2 * np.pi), rel=1e-6)
    assert phase_margin_deg(p) == pytest.approx(90 - np.degrees(crossing * 1.3e-9), abs=1e-3)


def test_second_order_type_two_loop():
    p = replace(NOMINAL, c2=0.0, delay=0.0)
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
    p = replace(NOMINAL, delay=NOMINAL.window / 2)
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


def test_a_whole_cycle_of_delay_holds_the_first_correction_back():
    prompt = step_response(replace(NOMINAL, delay=NOMINAL.window / 2), 4, 8 * PS)
    late = step_response(replace(NOMINAL, delay=NOMINAL.window / 2 + NOMINAL.reference_period), 4, 8 * PS)
    assert late[1] == pytest.approx(8 * PS, abs=1e-6 * PS)
    assert late[2] == pytest.approx(prompt[1], rel=1e-6)


def test_window_across_the_next_edge_splits_its_charge():
    # centred on the next edge, so part of the charge moves the tank before that edge and the rest after
    prompt = step_response(replace(NOMINAL, delay=NOMINAL.window / 2), 2, 8 * PS)
    split = step_response(replace(NOMINAL, delay=NOMINAL.reference_period), 2, 8 * PS)
    assert 0 < 8 * PS - split[1] < 0.5 * (8 * PS - prompt[1])
    assert split[2] < split[1]


def test_more_delay_costs_margin_and_raises_the_peaking():
    early, late = (replace(NOMINAL, delay=delay) for delay in (1e-9, 2.6e-9))
    lost = phase_margin_deg(early) - phase_margin_deg(late)
    assert lost == pytest.approx(360 * crossover_hz(early) * 1.6e-9, rel=0.05)
    assert bandwidth_hz(late) > bandwidth_hz(early)


def sampled_closed_loop(p, frequency, cycles=4000):
    """Closed-loop gain of the sampled loop from its step response: the error's steps are the impulse
    response of 1 - H."""
    steps = np.diff(step_response(p, cycles, 1.0), prepend=0.0)
    return 1 - np.sum(steps * np.exp(-2j * np.pi * frequency * p.reference_period * np.arange(len(steps))))


@pytest.mark.parametrize("delay", [0.5e-9, 1.0e-9, 2.6e-9])
def test_sampled_loop_has_the_closed_loop_gain_of_its_delay(delay):
    p = replace(NOMINAL, delay=delay)
    for frequency in (5.6e6, 10.4e6):
        sampled = sampled_closed_loop(p, frequency)
        assert abs(sampled) == pytest.approx(abs(closed_loop(p, frequency)), rel=2e-3)
        assert np.angle(sampled) == pytest.approx(np.angle(closed_loop(p, frequency)), abs=2e-3)
        other = closed_loop(replace(p, delay=delay + 1e-9), frequency)
        assert abs(abs(sampled) - abs(other)) > 5e-3 or abs(np.angle(sampled) - np.angle(other)) > 0.02


# BAD INPUT

@pytest.mark.parametrize("field, value", [("kss", 0.0), ("kvco", -1.0), ("r1", np.nan), ("c2", -1e-12),
                                          ("window", 3e-9), ("delay", -1e-9), ("delay", np.inf)])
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
    with pytest.raises(ModelError, match="before its sample"):
        step_response(replace(NOMINAL, delay=NOMINAL.window / 4), 10, PS)


def test_loop_without_crossover_fails():
    with pytest.raises(ModelError, match="crossover"):
        crossover_hz(LoopParameters(kvco=1.0, kss=1e-12, r1=1.0, c1=1e-12, c2=1e-12))
