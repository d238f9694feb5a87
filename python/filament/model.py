from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

REFERENCE_PERIOD = 2e-9
RATIO = 32


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class LoopParameters:
    kvco: float                                # rad/s/V at the lock code
    kss: float                                 # A per rad of tank phase, mean over a reference cycle
    r1: float                                  # ohm
    c1: float                                  # F
    c2: float                                  # F
    window: float = REFERENCE_PERIOD / 2       # pump window after each sample, s
    reference_period: float = REFERENCE_PERIOD
    ratio: int = RATIO
    delay: float = REFERENCE_PERIOD / 2        # s, from the sample to the centre of the charge that it moves

    def __post_init__(self):
        for name in ("kvco", "kss", "r1", "c1", "reference_period"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be positive and finite, it is {value}")
        if not np.isfinite(self.c2) or self.c2 < 0:
            raise ModelError(f"c2 must be finite and not negative, it is {self.c2}")
        if not 0 < self.window <= self.reference_period:
            raise ModelError(f"the pump window {self.window} s must lie within the reference period")
        if not np.isfinite(self.delay) or self.delay < 0:
            raise ModelError(f"the delay must be finite and not negative, it is {self.delay}")

    @property
    def omega_vco(self):
        return 2 * np.pi * self.ratio / self.reference_period


# Plan values: Kvco 2 pi 400 MHz/V, Kss 3.3 uA/rad, R1 4 kohm, C1 30 pF, C2 1.8 pF
NOMINAL = LoopParameters(kvco=2 * np.pi * 400e6, kss=3.3e-6, r1=4e3, c1=30e-12, c2=1.8e-12)


# OPEN LOOP

def impedance(p, s):
    """(R1 + 1/(s C1)) parallel 1/(s C2)."""
    series = p.r1 + 1 / (s * p.c1)
    return series / (1 + s * p.c2 * series)


def hold(p, s):
    # The sampled error reaches the filter as charge whose centre comes p.delay after the sample. Far
    # below the reference frequency the sampler, the pump's window and its settling are that delay.
    return np.exp(-s * p.delay)


def open_loop(p, frequency):
    """L(s) = Kss Z(s) Kvco / s, with the loop's delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return p.kss * impedance(p, s) * p.kvco / s * hold(p, s)


def open_loop_phase_deg(p, frequency):
    # Summed from its parts, so the delay does not wrap the angle
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    phase = np.angle(impedance(p, s)) - np.pi / 2 - 2 * np.pi * frequency * p.delay
    return np.degrees(phase)


def closed_loop(p, frequency):
    gain = open_loop(p, frequency)
    return gain / (1 + gain)


# LOOP FIGURES

def grid(p, points=4000):
    return np.logspace(3, np.log10(0.5 / p.reference_period), points)


def first_root(function, frequencies, name):
    values = function(frequencies)
    changes = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if len(changes) == 0:
        raise ModelError(f"no {name} between {frequencies[0]:.3g} and {frequencies[-1]:.3g} Hz")
    low, high = frequencies[changes[0]], frequencies[changes[0] + 1]
    return np.exp(brentq(lambda x: function(np.exp(x)), np.log(low), np.log(high), xtol=1e-12))


def crossover_hz(p):
    return first_root(lambda f: np.abs(open_loop(p, f)) - 1, grid(p), "unity-gain crossover")


def phase_margin_deg(p):
    return float(180 + open_loop_phase_deg(p, crossover_hz(p)))


def bandwidth_hz(p):
    """Closed-loop -3 dB point of L/(1+L), the first fall below 1/sqrt(2) above the peaking."""
    return first_root(lambda f: np.abs(closed_loop(p, f)) - 1 / np.sqrt(2), grid(p), "closed-loop -3 dB point")


def peaking_db(p):
    return float(20 * np.log10(np.max(np.abs(closed_loop(p, grid(p))))))


def loop_figures(p):
    return {"bandwidth_mhz": bandwidth_hz(p) * 1e-6, "phase_margin_deg": phase_margin_deg(p),
            "crossover_mhz": crossover_hz(p) * 1e-6, "peaking_db": peaking_db(p),
            "filter_zero_mhz": 1e-6 / (2 * np.pi * p.r1 * p.c1),
            "filter_pole_mhz": 1e-6 * (p.c1 + p.c2) / (2 * np.pi * p.r1 * p.c1 * p.c2) if p.c2 > 0 else np.inf}


# SAMPLED LOOP

def filter_states(p):
    """dx/dt = A x + B i for x = (v(C1), vtune, tank phase in rad) and the pump current i."""
    a = np.array([[-1 / (p.r1 * p.c1), 1 / (p.r1 * p.c1), 0.0],
                  [1 / (p.r1 * p.c2), -1 / (p.r1 * p.c2), 0.0],
                  [0.0, p.kvco, 0.0]])
    b = np.array([0.0, 1 / p.c2, 0.0])
    return a, b


def pulse_matrices(p):
    """State after one reference cycle, and what the charge of each earlier sample adds to it.

    The pump carries a constant current over its window, centred p.delay after its sample, so the
    window of sample k can fall in cycle k + n for several n. Returns the transition and a list of
    (n, drive) pairs.
    """
    if p.c2 <= 0:
        raise ModelError("the sampled loop needs C2 above zero")
    begin, end = p.delay - p.window / 2, p.delay + p.window / 2
    if begin < 0:
        raise ModelError(f"the pump's window would open {-begin:.3g} s before its sample; the delay must be "
                         f"at least half the window")
    a, b = filter_states(p)
    period = p.reference_period
    drives = []
    for cycle in range(int(begin // period), int(np.ceil(end / period))):
        low, high = max(begin - cycle * period, 0.0), min(end - cycle * period, period)
        if high <= low:
            continue
        augmented = np.zeros((4, 4))
        augmented[:3, :3] = a
        augmented[:3, 3] = b
        during = expm(augmented * (high - low))[:3, 3]
        drives.append((cycle, expm(a * (period - high)) @ during))
    return expm(a * period), drives


def step_response(p, cycles, start_error_s, linear=True):
    """Phase error at each reference edge, in seconds, from start_error_s at edge 0.

    The error is the reference edge minus its lock point against the tank, so a positive error
    means a late reference, and the loop answers by slowing the tank. The pump delivers
    Kss Tref / window amperes per rad over its window, centred the loop's delay after the sample, the
    mean Kss of the s-domain loop. With linear False, the detector follows the sine of the tank phase,
    with the same slope at lock.
    """
    if cycles < 1:
        raise ModelError(f"cycles must be at least 1, it is {cycles}")
    if not np.isfinite(start_error_s):
        raise ModelError(f"start error must be finite, it is {start_error_s}")
    transition, drives = pulse_matrices(p)
    peak = p.kss * p.reference_period / p.window

    # Tank ahead of the reference by the start error, filter at rest, no charge from before the start
    state = np.array([0.0, 0.0, p.omega_vco * start_error_s])
    currents = []
    errors = [start_error_s]
    for edge in range(cycles):
        phase = state[2]
        currents.append(-peak * (phase if linear else np.sin(phase)))
        state = transition @ state + sum(drive * currents[edge - cycle] for cycle, drive in drives if edge >= cycle)
        errors.append(state[2] / p.omega_vco)
    return np.array(errors)


def settling_cycles(errors, tolerance_s):
    """First edge from which every later error stays within tolerance_s."""
    outside = np.flatnonzero(np.abs(np.asarray(errors)) > tolerance_s)
    return 0 if len(outside) == 0 else int(outside[-1] + 1)


def with_factors(p, **factors):
    return replace(p, **{name: getattr(p, name) * factor for name, factor in factors.items()})
