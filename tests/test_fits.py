import numpy as np
import pytest

from filament.fits import (charge_delay, cycle_charges, dead_zone, edge_phases, falling_zero, filter_elements, hinge,
                           sampler, settling_time, sine_fit, trap_corrected, values_after, wrapped_time)
from filament.measure import MeasurementError

PS = 1e-12
NS = 1e-9
TREF = 2 * NS
TANK = 62.5 * PS


# TRAPEZOIDAL STEP

def test_trap_correction_adds_the_toolnote_error():
    # trap at 1.25 ps reads a 16 GHz tank about 21 MHz low
    read = 16e9 * (1 - (2 * np.pi * 16e9 * 1.25 * PS) ** 2 / 12)
    assert trap_corrected(read, 1.25 * PS) == pytest.approx(16e9, abs=0.2e6)


def test_trap_correction_rejects_a_step_over_half_a_period():
    with pytest.raises(MeasurementError):
        trap_corrected(16e9, 40 * PS)


# EDGE SAMPLES

def test_edge_phase_from_the_crossing_before():
    crossings = np.arange(0, 20) * TANK
    edges = np.array([3.25, 7.5, 11.9]) * TANK
    phase, period = edge_phases(edges, crossings)
    assert np.allclose(phase, 2 * np.pi * np.array([0.25, 0.5, 0.9]))
    assert np.allclose(period, TANK)


def test_edge_without_a_crossing_after_fails():
    with pytest.raises(MeasurementError, match="no tank crossing"):
        edge_phases([10.5 * TANK], np.arange(0, 10) * TANK)


def test_cycle_charge_of_a_known_current():
    time = np.linspace(0, 6 * NS, 6001)
    current = np.where((time % TREF) < 1 * NS, 10e-6, 0.0)
    charges = cycle_charges(time, current, np.array([0, 2, 4]) * NS)
    assert np.allclose(charges, 10e-15, rtol=2e-3)


def test_charge_edge_outside_the_run_fails():
    time = np.linspace(0, 4 * NS, 401)
    with pytest.raises(MeasurementError, match="outside the run"):
        cycle_charges(time, np.zeros_like(time), [1 * NS, 5 * NS])


def test_value_after_the_end_fails():
    time = np.linspace(0, 4 * NS, 401)
    with pytest.raises(MeasurementError, match="before the sample"):
        values_after(time, time, [3.5 * NS], 0.9 * NS)


# SINE FIT AND DETECTOR

def test_sine_fit_recovers_its_terms():
    phase = np.linspace(0, 2 * np.pi, 9, endpoint=False)
    offset, c, s, rms = sine_fit(phase, 0.1 + 0.3 * np.cos(phase) - 0.2 * np.sin(phase))
    assert (offset, c, s) == pytest.approx((0.1, 0.3, -0.2))
    assert rms == pytest.approx(0, abs=1e-12)


def test_falling_zero_of_a_plain_sine():
    # cos falls through zero at pi/2 with slope -1
    angle, slope = falling_zero(0.0, 1.0, 0.0)
    assert angle == pytest.approx(np.pi / 2)
    assert slope == pytest.approx(-1.0)


def test_falling_zero_with_an_offset():
    angle, slope = falling_zero(0.5, 0.0, 1.0)
    assert np.sin(angle) + 0.5 == pytest.approx(0, abs=1e-12)
    assert np.cos(angle) < 0
    assert slope == pytest.approx(-np.sqrt(0.75))


def held_fit(a_s=0.3, zero=-9 * PS):
    # held = -A_s sin(theta - theta0), which falls through zero at theta0
    angle = 2 * np.pi * zero / TANK
    return (0.0, a_s * np.sin(angle), -a_s * np.cos(angle))


def test_sampler_slope_from_sliding_samples():
    phase = 2 * np.pi * np.arange(8) / 8 + 0.1
    fit = held_fit()
    held = fit[0] + fit[1] * np.cos(phase) + fit[2] * np.sin(phase)
    found, slope = sampler(phase, held)
    assert slope == pytest.approx(0.3)
    assert found == pytest.approx(fit, abs=1e-12)


def test_garbled_sampler_samples_fail():
    phase = 2 * np.pi * np.arange(8) / 8
    held = 0.3 * np.sin(phase) * np.array([1, -1, 1, 1, -1, 1, 1, 1])
    with pytest.raises(MeasurementError, match="stray"):
        sampler(phase, held)


def test_sampler_samples_that_leave_half_the_period_open_fail():
    phase = 2 * np.pi * np.arange(8) / 40
    with pytest.raises(MeasurementError, match="open"):
        sampler(phase, 0.3 * np.sin(phase))


def test_wrapped_time_stays_within_half_a_period():
    assert wrapped_time(2 * np.pi * 0.9, TANK) == pytest.approx(-0.1 * TANK)
    assert wrapped_time(2 * np.pi * 0.2, TANK) == pytest.approx(0.2 * TANK)


# DEAD ZONE

def zone_charges(offsets, up=(500 * PS, 20e-6), dn=(450 * PS, 25e-6)):
    offsets = np.asarray(offsets)
    lead = up[1] * np.maximum(0, offsets - up[0])
    lag = -dn[1] * np.maximum(0, -offsets - dn[0])
    return lead + lag


OFFSETS = np.array([-0.9, -0.75, -0.6, -0.45, -0.3, 0.3, 0.45, 0.6, 0.75, 0.9]) * NS


def test_dead_zone_edges_and_currents_on_each_side():
    sides = dead_zone(OFFSETS, zone_charges(OFFSETS))
    assert sides["up"] == pytest.approx((500 * PS, 20e-6), rel=1e-4)
    assert sides["dn"] == pytest.approx((450 * PS, 25e-6), rel=1e-4)


def test_dead_zone_sides_in_either_order():
    reverse = OFFSETS[::-1]
    charges = zone_charges(reverse, up=(450 * PS, 25e-6), dn=(500 * PS, 20e-6))
    sides = dead_zone(reverse, charges)
    assert sides["up"] == pytest.approx((450 * PS, 25e-6), rel=1e-4)
    assert sides["dn"] == pytest.approx((500 * PS, 20e-6), rel=1e-4)


def test_pump_that_turns_the_wrong_way_fails():
    with pytest.raises(MeasurementError, match="wrong way"):
        dead_zone(OFFSETS, -zone_charges(OFFSETS))


def test_hinge_needs_two_offsets_beyond_the_edge():
    offsets = np.array([0.3, 0.45, 0.6, 0.9]) * NS
    with pytest.raises(MeasurementError, match="two offsets"):
        hinge(offsets, 20e-6 * np.maximum(0, offsets - 0.8 * NS))


def test_garbled_dead_zone_fails():
    charges = zone_charges(OFFSETS)
    charges[7] = 30e-15
    with pytest.raises(MeasurementError, match="stray"):
        dead_zone(OFFSETS, charges)


# SETTLING

def test_settling_time_of_an_exponential():
    time = np.linspace(0, 1.5e-6, 15001)
    start, tau = 20 * NS, 30 * NS
    signal = 100e-6 * (1 - np.exp(-np.maximum(0, time - start) / tau))
    assert settling_time(time, signal, start, 0.05) == pytest.approx(tau * np.log(20), rel=1e-3)


def test_settling_time_of_a_falling_signal():
    time = np.linspace(0, 1.5e-6, 15001)
    start, tau = 20 * NS, 40 * NS
    signal = 1.55 + 0.9 * np.exp(-np.maximum(0, time - start) / tau)
    band = 0.05 * 1.55
    assert settling_time(time, signal, start, 0.05) == pytest.approx(tau * np.log(0.9 / band), rel=1e-3)


def test_signal_still_moving_fails():
    time = np.linspace(0, 1.5e-6, 1501)
    with pytest.raises(MeasurementError, match="still moves"):
        settling_time(time, time * 1e3, 20 * NS)


def test_signal_that_never_moves_fails():
    time = np.linspace(0, 1.5e-6, 1501)
    with pytest.raises(MeasurementError, match="settled already"):
        settling_time(time, np.full_like(time, 1.0), 20 * NS)


# LOOP FILTER

def network(frequency, r1=4e3, c1=30e-12, c2=1.8e-12):
    s = 2j * np.pi * frequency
    series = r1 + 1 / (s * c1)
    return series / (1 + s * c2 * series)


def test_filter_elements_of_the_ideal_network():
    frequency = np.logspace(5, np.log10(2e9), 200)
    assert filter_elements(frequency, network(frequency)) == pytest.approx((4e3, 30e-12, 1.8e-12), rel=2e-3)


def test_filter_elements_tell_c1_from_c2():
    frequency = np.logspace(5, np.log10(2e9), 200)
    r1, c1, c2 = filter_elements(frequency, network(frequency, c1=15e-12, c2=3e-12))
    assert (c1, c2) == pytest.approx((15e-12, 3e-12), rel=2e-3)


def test_filter_without_series_capacitor_fails():
    frequency = np.logspace(5, np.log10(2e9), 200)
    resistor = 4e3 / (1 + 2j * np.pi * frequency * 4e3 * 1.8e-12)
    with pytest.raises(MeasurementError):
        filter_elements(frequency, resistor)


def test_short_sweep_fails():
    frequency = np.logspace(7, 9, 50)
    with pytest.raises(MeasurementError, match="span"):
        filter_elements(frequency, network(frequency))


# CHARGE DELAY

def pump_run(values, begin=0.4e-9, end=1.4e-9, memory=0.0, standing=3e-6, period=2e-9, dt=1e-12):
    """Current of a pump that delivers each cycle's value over begin to end after its edge, with the
    share memory of the last cycle's drive carried into the next, on a standing current."""
    edges = period * np.arange(len(values) + 1)
    time = np.arange(0.0, edges[-1] + 2 * dt, dt)
    drive, driven = 0.0, []
    for value in values:
        drive = memory * drive + (1 - memory) * value
        driven.append(drive)
    cycle = np.minimum((time // period).astype(int), len(values) - 1)
    inside = (time - edges[cycle] >= begin) & (time - edges[cycle] < end)
    return time, standing + np.where(inside, np.array(driven)[cycle] / (end - begin), 0.0), edges


@pytest.mark.parametrize("first, second", [(-4e-15, 6e-15), (6e-15, -4e-15)])
def test_charge_delay_of_a_prompt_window_is_its_centre(first, second):
    time, current, edges = pump_run([first] * 5 + [second] * 8)
    delay, charge = charge_delay(time, current, edges, 5)
    assert delay == pytest.approx(0.9e-9, abs=10e-12)
    assert charge == pytest.approx(second - first, rel=1e-3)


def test_charge_delay_counts_the_cycles_of_memory():
    time, current, edges = pump_run([-4e-15] * 5 + [6e-15] * 10, memory=0.3)
    delay, charge = charge_delay(time, current, edges, 5)
    assert delay == pytest.approx(0.9e-9 + 2e-9 * 0.3 / 0.7, abs=10e-12)
    assert charge == pytest.approx(10e-15, rel=1e-3)


def test_charge_delay_of_a_later_window_is_later():
    early, late = (charge_delay(*pump_run([0.0] * 4 + [5e-15] * 6, begin=begin, end=begin + 1e-9), 4)[0]
                   for begin in (0.2e-9, 0.7e-9))
    assert late - early == pytest.approx(0.5e-9, abs=10e-12)


def test_charge_delay_that_has_not_settled_fails():
    time, current, edges = pump_run([-4e-15] * 5 + [6e-15] * 4, memory=0.6)
    with pytest.raises(MeasurementError, match="not settled"):
        charge_delay(time, current, edges, 5)


@pytest.mark.parametrize("switch", [0, 7, 8])
def test_charge_delay_without_cycles_either_side_fails(switch):
    time, current, edges = pump_run([-4e-15] * 4 + [6e-15] * 4)
    with pytest.raises(MeasurementError, match="switch"):
        charge_delay(time, current, edges, switch)


def test_charge_delay_without_a_step_fails():
    time, current, edges = pump_run([5e-15] * 10)
    with pytest.raises(MeasurementError, match="too little"):
        charge_delay(time, current, edges, 5)
