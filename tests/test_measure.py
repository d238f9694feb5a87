import numpy as np
import pytest

from filament.measure import (MeasurementError, check_regular, crossings, frequency, mean_period, oscillator_fom, phase_error,
                              phase_spacing, tank_loss, tank_resistance, worst_phase_error)

NS = 1e-9
PS = 1e-12


def triangle(time, period=NS, high=1.2):
    share = (time / period) % 1.0
    return high * np.where(share < 0.5, 2 * share, 2 - 2 * share)


# CROSSINGS

def test_rising_and_falling_on_a_triangle():
    time = np.arange(0, 4 * NS, 7 * PS)
    signal = triangle(time)
    assert np.allclose(crossings(time, signal, 0.6, "rising"), (np.arange(4) + 0.25) * NS, rtol=0, atol=1e-18)
    assert np.allclose(crossings(time, signal, 0.6, "falling"), (np.arange(4) + 0.75) * NS, rtol=0, atol=1e-18)


def test_level_off_the_middle():
    time = np.arange(0, 3 * NS, 11 * PS)
    signal = triangle(time)
    assert np.allclose(crossings(time, signal, 0.3, "rising"), (np.arange(3) + 0.125) * NS, rtol=0, atol=1e-18)
    assert np.allclose(crossings(time, signal, 0.3, "falling"), (np.arange(3) + 0.875) * NS, rtol=0, atol=1e-18)


def test_hysteresis_takes_the_last_pass_of_a_noisy_edge():
    time = np.arange(8.0)
    signal = np.array([0.0, 0.5, 0.62, 0.58, 0.65, 1.2, 1.2, 0.0])
    assert np.allclose(crossings(time, signal, 0.6), [1 + 0.1 / 0.12, 3 + 0.02 / 0.07])
    assert np.allclose(crossings(time, signal, 0.6, hysteresis=0.1), [3 + 0.02 / 0.07])
    assert np.allclose(crossings(time, signal, 0.6, "falling", hysteresis=0.1), [6 + 0.6 / 1.2])


def test_hysteresis_counts_each_edge_of_a_noisy_sine_once():
    random = np.random.default_rng(7)
    time = np.arange(0, 20 * NS, 2 * PS)
    clean = np.sin(2 * np.pi * 1e9 * (time - 0.1 * NS))
    noisy = clean + 0.02 * random.standard_normal(len(time))
    edges = crossings(time, noisy, 0.0, hysteresis=0.2)
    assert len(crossings(time, noisy, 0.0)) > 20
    assert len(edges) == 20
    assert np.max(np.abs(edges - (np.arange(20) + 0.1) * NS)) < 10 * PS


def test_no_crossing_gives_no_edges():
    time = np.arange(10) * PS
    assert len(crossings(time, np.full(10, 0.2), 0.6)) == 0


@pytest.mark.parametrize("change", ["nan", "length", "time", "direction", "hysteresis"])
def test_crossings_reject_bad_input(change):
    time = np.arange(10) * PS
    signal = np.linspace(0, 1.2, 10)
    arguments = {"direction": "rising", "hysteresis": 0.0}
    if change == "nan":
        signal[3] = np.nan
    elif change == "length":
        signal = signal[:-1]
    elif change == "time":
        time[5] = time[4]
    elif change == "direction":
        arguments["direction"] = "up"
    else:
        arguments["hysteresis"] = -0.1
    with pytest.raises(MeasurementError):
        crossings(time, signal, 0.6, **arguments)


# FREQUENCY

def test_frequency_of_a_tank():
    edges = 3 * PS + np.arange(200) * 62.5 * PS
    assert frequency(edges) == pytest.approx(16e9, rel=1e-12)


def test_frequency_over_a_window():
    edges = np.concatenate([np.arange(10) * NS, 10 * NS + np.arange(1, 21) * 0.5 * NS])
    assert frequency(edges, stop=9.5 * NS) == pytest.approx(1e9, rel=1e-12)
    assert frequency(edges, start=10.1 * NS) == pytest.approx(2e9, rel=1e-12)
    assert mean_period(edges, start=10.1 * NS) == pytest.approx(0.5 * NS, rel=1e-12)


@pytest.mark.parametrize("edges", [[], [1 * NS], [1 * NS, 2 * NS, np.nan]])
def test_frequency_needs_two_edges(edges):
    with pytest.raises(MeasurementError):
        frequency(edges)


def test_frequency_window_with_one_edge():
    with pytest.raises(MeasurementError, match="1 crossings"):
        frequency(np.arange(10) * NS, start=2.5 * NS, stop=3.5 * NS)


# EDGE REGULARITY

def test_regular_edges_pass():
    check_regular(3 * PS + np.arange(50) * 62.5 * PS, "tank crossings")


@pytest.mark.parametrize("damage", ["lost", "extra"])
def test_irregular_edges_fail(damage):
    edges = 3 * PS + np.arange(50) * 62.5 * PS
    edges = np.delete(edges, 20) if damage == "lost" else np.insert(edges, 20, edges[19] + 5 * PS)
    with pytest.raises(MeasurementError, match="lost or extra"):
        check_regular(edges, "tank crossings")


# QUADRATURE

PERIOD = 125 * PS


def quadrature_edges(spacing, count=40):
    i_edges = 10 * PS + np.arange(count) * PERIOD
    return i_edges, i_edges + spacing / 360 * PERIOD


@pytest.mark.parametrize("lag, spacing, error", [
    (87, 87, 3), (93, 93, 3), (-87, 273, 183), (-93, 267, 177)])
def test_phase_spacing_in_both_orders(lag, spacing, error):
    i_edges, q_edges = quadrature_edges(lag)
    measured = phase_spacing(i_edges, q_edges)
    assert measured == pytest.approx(spacing, abs=1e-9)
    assert phase_error(measured) == pytest.approx(error, abs=1e-9)


def test_phase_spacing_depends_on_argument_order():
    i_edges, q_edges = quadrature_edges(87)
    assert phase_spacing(q_edges, i_edges) == pytest.approx(273, abs=1e-9)


def test_phase_spacing_of_sampled_clocks():
    time = np.arange(0, 5 * NS, 1 * PS)
    in_phase = 0.3 * np.sin(2 * np.pi * 8e9 * time)
    for lag, spacing in [(87, 87), (93, 93), (-87, 273), (-93, 267)]:
        quadrature = 0.3 * np.sin(2 * np.pi * 8e9 * time - np.radians(lag))
        measured = phase_spacing(crossings(time, in_phase, 0.0), crossings(time, quadrature, 0.0))
        assert measured == pytest.approx(spacing, abs=0.01)


def test_phase_spacing_averages_around_zero():
    i_edges, q_edges = quadrature_edges(0, count=41)
    q_edges = q_edges + np.where(np.arange(41) % 2 == 0, 1, -1) / 360 * PERIOD
    measured = phase_spacing(i_edges, q_edges)
    assert min(measured, 360 - measured) < 1e-9


def test_phase_spacing_rejects_two_frequencies():
    i_edges, _ = quadrature_edges(90)
    with pytest.raises(MeasurementError, match="differ"):
        phase_spacing(i_edges, 20 * PS + np.arange(40) * PERIOD * 1.05)


def test_phase_spacing_rejects_a_lost_q_edge():
    i_edges, q_edges = quadrature_edges(90, count=400)
    with pytest.raises(MeasurementError, match="Q edges interval"):
        phase_spacing(i_edges, np.delete(q_edges, 200))


@pytest.mark.parametrize("spacings, worst", [
    ([87.0, 93.5], 3.5), ([93.5, 87.0], 3.5), ([86.0, 93.0], 4.0), ([93.0, 86.0], 4.0)])
def test_worst_phase_error_in_both_orders(spacings, worst):
    assert worst_phase_error(spacings) == pytest.approx(worst, abs=1e-12)


def test_phase_error_rejects_nan():
    with pytest.raises(MeasurementError):
        phase_error(np.nan)
    with pytest.raises(MeasurementError):
        worst_phase_error([88.0, np.nan])


# OSCILLATOR AND TANK

# Low power 2.4 GHz quadrature generation for Body Area Network applications, Table I
def test_figure_of_merit_of_the_published_oscillator():
    fom = oscillator_fom(-115.7, 1e6, 2.4e9, 0.32e-3)
    assert round(fom, 1) == 188.3


def test_figure_of_merit_scales():
    reference = oscillator_fom(-100.0, 1e6, 16e9, 12e-3)
    assert oscillator_fom(-100.0, 1e6, 16e9, 24e-3) == pytest.approx(reference - 10 * np.log10(2), abs=1e-12)
    assert oscillator_fom(-120.0, 10e6, 16e9, 12e-3) == pytest.approx(reference, abs=1e-12)
    assert oscillator_fom(-103.0, 1e6, 16e9, 12e-3) == pytest.approx(reference + 3, abs=1e-12)


@pytest.mark.parametrize("arguments", [
    (115.7, 1e6, 2.4e9, 0.32e-3), (-115.7, 0, 2.4e9, 0.32e-3), (-115.7, 1e6, 2.4e9, -0.32e-3),
    (np.nan, 1e6, 2.4e9, 0.32e-3)])
def test_figure_of_merit_rejects_bad_input(arguments):
    with pytest.raises(MeasurementError):
        oscillator_fom(*arguments)


# Low power 2.4 GHz quadrature generation for Body Area Network applications, Section II
def test_tank_resistance_of_the_published_coil():
    resistance = tank_resistance(4.6e-9, 12, 4.9e9)
    assert round(resistance / 1e3, 2) == 1.71
    assert tank_loss(4.6e-9, 12, 4.9e9) == pytest.approx(1 / resistance, rel=1e-12)


def test_tank_resistance_approaches_q_times_reactance():
    reactance = 2 * np.pi * 16e9 * 450e-12
    assert tank_resistance(450e-12, 1000, 16e9) == pytest.approx(1000 * reactance, rel=1e-5)
    assert tank_resistance(450e-12, 10, 16e9) == pytest.approx(reactance * 101 / 10, rel=1e-12)


@pytest.mark.parametrize("arguments", [(0, 12, 4.9e9), (4.6e-9, -12, 4.9e9), (4.6e-9, 12, np.nan)])
def test_tank_rejects_bad_input(arguments):
    with pytest.raises(MeasurementError):
        tank_loss(*arguments)
