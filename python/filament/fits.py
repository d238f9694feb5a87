import numpy as np
from scipy.optimize import minimize_scalar

from filament.measure import MeasurementError, finite_array, increasing_array, positive


# TRAPEZOIDAL STEP

def trap_corrected(frequency, step):
    """Tank frequency without the warping of trap at a fixed step, w = (2/h) tan(w_h h/2)."""
    frequency = np.asarray(frequency, dtype=float)
    step = positive(step, "step")
    if np.any(np.pi * frequency * step >= np.pi / 2):
        raise MeasurementError(f"step {step:.3g} s is too long for {np.max(frequency):.4g} Hz")
    return np.tan(np.pi * frequency * step) / (np.pi * step)


# SAMPLES AT REFERENCE EDGES

def edge_phases(reference_edges, falling_crossings):
    """Tank phase at each reference edge, 0 to 2 pi from the falling crossing before it."""
    reference = increasing_array(reference_edges, "reference edges")
    tank = increasing_array(falling_crossings, "tank crossings", minimum=2)
    after = np.searchsorted(tank, reference, side="right")
    if after[0] == 0 or after[-1] == len(tank):
        raise MeasurementError("a reference edge has no tank crossing on one side")
    before = tank[after - 1]
    return 2 * np.pi * (reference - before) / (tank[after] - before), tank[after] - before


def cycle_charges(time, current, edges):
    """Charge of current between consecutive edges, one value per edge but the last."""
    time = increasing_array(time, "time", minimum=2)
    current = finite_array(current, "current", minimum=2)
    edges = increasing_array(edges, "edges", minimum=2)
    if len(current) != len(time):
        raise MeasurementError(f"time holds {len(time)} points and current {len(current)}")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("an edge lies outside the run")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(edges, time, charge))


def charge_delay(time, current, edges, switch, resolution=1e-12, settled=0.01):
    """Delay from a sample to the centre of the charge that it moves, from a run whose sampled value steps
    at edge switch. Returns the delay in seconds and the charge a cycle of the step's impulse response.

    The current after the switch less the cycle before it, repeated, is the response to a step of the
    sample from that edge on. That response less itself one period later is the response to one sample,
    whose first moment is the delay. Memory in the sampler or the pump, which carries charge into later
    cycles, moves the centre with it. The last cycle must hold less than settled of the charge.
    """
    time = increasing_array(time, "time", minimum=2)
    current = finite_array(current, "current", minimum=2)
    edges = increasing_array(edges, "edges", minimum=3)
    if len(current) != len(time):
        raise MeasurementError(f"time holds {len(time)} points and current {len(current)}")
    if not 1 <= switch <= len(edges) - 3:
        raise MeasurementError(f"the switch at edge {switch} needs a cycle before it and two after it, "
                               f"the run holds {len(edges)} edges")
    if edges[switch - 1] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("an edge lies outside the run")
    period = float(np.mean(np.diff(edges)))
    cycles = len(edges) - 1 - switch
    grid = np.arange(0.0, cycles * period, resolution)
    before = np.interp(edges[switch - 1] + np.mod(grid, period), time, current)
    step = np.interp(edges[switch] + grid, time, current) - before
    impulse = step - np.where(grid >= period, np.interp(grid - period, grid, step), 0.0)
    charge = np.trapezoid(impulse, grid)
    if abs(charge) < 1e-18:
        raise MeasurementError(f"the step moves {charge * 1e15:.3g} fC a cycle, too little for a delay")
    last = grid >= (cycles - 1) * period
    if abs(np.trapezoid(impulse[last], grid[last])) > settled * abs(charge):
        raise MeasurementError(f"the last cycle still holds {np.trapezoid(impulse[last], grid[last]) / charge:.3g} "
                               f"of the charge, over {settled:g}; the response has not settled")
    return float(np.trapezoid(impulse * grid, grid) / charge), float(charge)


def values_after(time, signal, edges, delay):
    time = increasing_array(time, "time", minimum=2)
    signal = finite_array(signal, "signal", minimum=2)
    moments = np.asarray(edges, dtype=float) + delay
    if moments[-1] > time[-1]:
        raise MeasurementError(f"the run ends at {time[-1]:.4g} s, before the sample at {moments[-1]:.4g} s")
    return np.interp(moments, time, signal)


# SINE FIT

def sine_fit(phase, values):
    """values = offset + c cos(phase) + s sin(phase) by least squares; returns offset, c, s, rms residual."""
    phase = finite_array(phase, "phase", minimum=4)
    values = finite_array(values, "values", minimum=4)
    if len(phase) != len(values):
        raise MeasurementError(f"{len(phase)} phases and {len(values)} values")
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return (*coefficients, float(np.sqrt(np.mean(residual**2))))


def falling_zero(offset, c, s):
    """Phase where offset + c cos + s sin falls through zero, and its slope there (negative)."""
    amplitude = np.hypot(c, s)
    if amplitude <= abs(offset):
        raise MeasurementError(f"the fitted sine of amplitude {amplitude:.4g} never crosses zero with offset {offset:.4g}")
    angle = np.arctan2(s, c) + np.arccos(-offset / amplitude)
    return float(angle % (2 * np.pi)), -float(np.sqrt(amplitude**2 - offset**2))


def checked_fit(phase, values, name, spread=0.15):
    phase = finite_array(phase, f"{name} phases", minimum=6)
    covered = np.sort(phase % (2 * np.pi))
    gaps = np.diff(np.concatenate([covered, [covered[0] + 2 * np.pi]]))
    if gaps.max() > np.pi:
        raise MeasurementError(f"the {name} samples leave {np.degrees(gaps.max()):.0f} degrees of the tank period open")
    offset, c, s, rms = sine_fit(phase, values)
    if rms > spread * np.hypot(c, s):
        raise MeasurementError(f"the {name} samples stray {rms:.3g} rms from their sine of amplitude {np.hypot(c, s):.3g}")
    return offset, c, s


def wrapped_time(phase, period):
    """Phase as a time from the nearest falling crossing, within half a period."""
    return ((phase / (2 * np.pi) + 0.5) % 1.0 - 0.5) * period


def sampler(phase, held):
    """Fit of the held differential voltage against the tank phase, and A_s, its slope where it falls."""
    fit = checked_fit(phase, held, "held voltage")
    return fit, -falling_zero(*fit)[1]


# DEAD ZONE

def hinge(offsets, charges):
    """charge = I max(0, offset - edge) by least squares over offsets above zero; returns edge, I."""
    offsets = finite_array(offsets, "offsets", minimum=3)
    charges = finite_array(charges, "charges", minimum=3)
    if len(offsets) != len(charges) or np.any(offsets <= 0):
        raise MeasurementError("offsets must be positive and as many as the charges")

    def fit(edge):
        drive = np.maximum(0.0, offsets - edge)
        current = drive @ charges / (drive @ drive) if np.any(drive > 0) else 0.0
        return current, float(np.sum((charges - current * drive) ** 2))

    grid = np.linspace(0, offsets.max(), 400, endpoint=False)
    start = grid[np.argmin([fit(edge)[1] for edge in grid])]
    width = offsets.max() / 400
    edge = minimize_scalar(lambda x: fit(x)[1], bounds=(max(0.0, start - width), start + width),
                           method="bounded", options={"xatol": 1e-16}).x
    current, error = fit(edge)
    if np.sum(offsets > edge) < 2:
        raise MeasurementError(f"fewer than two offsets beyond the dead zone edge at {edge:.4g} s")
    return float(edge), float(current), float(np.sqrt(error / len(charges)))


def dead_zone(offsets, charges, spread=0.1):
    """Dead zone edge and pump current on each side, from the charge per cycle against the reference
    lead over fb. A lead pumps into vtune and a lag out of it."""
    offsets = finite_array(offsets, "offsets", minimum=6)
    charges = finite_array(charges, "charges", minimum=6)
    if len(offsets) != len(charges):
        raise MeasurementError(f"{len(offsets)} offsets and {len(charges)} charges")
    sides = {}
    for name, sign in (("up", 1.0), ("dn", -1.0)):
        chosen = sign * offsets > 0
        edge, current, rms = hinge(sign * offsets[chosen], sign * charges[chosen])
        if current <= 0:
            raise MeasurementError(f"the {name} side pumps the wrong way ({sign * current:.3g} A)")
        if rms > spread * np.max(np.abs(charges[chosen])):
            raise MeasurementError(f"the {name} charges stray {rms:.3g} C rms from the dead-zone line")
        sides[name] = (edge, current)
    return sides


# SETTLING

def settling_time(time, signal, start, tolerance=0.05):
    """Time from start until signal stays within tolerance of its final value for good."""
    time = increasing_array(time, "time", minimum=2)
    signal = finite_array(signal, "signal", minimum=2)
    if len(signal) != len(time):
        raise MeasurementError(f"time holds {len(time)} points and signal {len(signal)}")
    final = signal[-1]
    band = tolerance * abs(final)
    if band == 0:
        raise MeasurementError("the signal ends at zero")
    tail = time >= time[0] + 0.9 * (time[-1] - time[0])
    if np.ptp(signal[tail]) > band / 2:
        raise MeasurementError("the signal still moves over the last tenth of the run")
    outside = np.flatnonzero((np.abs(signal - final) > band) & (time >= start))
    if len(outside) == 0:
        raise MeasurementError("the signal is settled already at the start, so the start is not seen")
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasurementError("the signal leaves its final band at the end of the run")
    # crossing into the band between the last point outside and the next
    level = final + np.sign(signal[last] - final) * band
    fraction = (level - signal[last]) / (signal[last + 1] - signal[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


# LOOP FILTER

def filter_elements(frequency, impedance, low=5e6, high=1e9):
    """R1, C1 and C2 of (R1 + 1/(s C1)) parallel C2 from its impedance.

    C2 is the susceptance over w at high, where the series branch is negligible, and R1 and C1 are
    the series branch left at low, near the loop's crossover.
    """
    frequency = increasing_array(frequency, "frequency", minimum=2)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape or not np.all(np.isfinite(impedance)):
        raise MeasurementError("impedance must be finite and as long as the frequency")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(f"the sweep must span {low:.3g} to {high:.3g} Hz")
    admittance = 1 / impedance
    log_f = np.log(frequency)

    def at(values, f):
        return np.interp(np.log(f), log_f, values.real) + 1j * np.interp(np.log(f), log_f, values.imag)

    c2 = at(admittance, high).imag / (2 * np.pi * high)
    series = 1 / (at(admittance, low) - 2j * np.pi * low * c2)
    r1 = series.real
    c1 = -1 / (2 * np.pi * low * series.imag)
    for name, value in (("R1", r1), ("C1", c1), ("C2", c2)):
        if not value > 0:
            raise MeasurementError(f"{name} comes out {value:.4g}, the network is not the type-II filter")
    if abs(impedance[0].imag) < abs(impedance[0].real):
        raise MeasurementError(f"the network is not capacitive at {frequency[0]:.3g} Hz, so it has no series capacitor")

    # the three elements must give back the whole sweep
    s = 2j * np.pi * frequency
    branch = r1 + 1 / (s * c1)
    error = np.max(np.abs(branch / (1 + s * c2 * branch) / impedance - 1))
    if error > 0.05:
        raise MeasurementError(f"the network differs from R1 + 1/(s C1) parallel C2 by up to {100 * error:.1f} %")
    return float(r1), float(c1), float(c2)
