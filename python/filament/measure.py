import numpy as np


class MeasurementError(ValueError):
    pass


# INPUT CHECKS

def finite_array(values, name, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, it has shape {values.shape}")
    if len(values) < minimum:
        raise MeasurementError(f"{name} holds {len(values)} values, at least {minimum} are needed")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return values


def increasing_array(values, name, minimum=1):
    values = finite_array(values, name, minimum)
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name} must be strictly increasing")
    return values


def positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be positive and finite, it is {value}")
    return value


# CROSSINGS

def band_state(signal, level, hysteresis):
    state = np.zeros(len(signal), dtype=int)
    state[signal >= level + hysteresis / 2] = 1
    state[signal < level - hysteresis / 2] = -1
    return state


def crossings(time, signal, level, direction="rising", hysteresis=0.0):
    """Times at which signal passes level, linearly interpolated.

    With hysteresis, an edge counts once the signal leaves the band
    level +- hysteresis/2 on the far side after leaving it on the near side,
    and its time is the last pass through level before that.
    """
    time = increasing_array(time, "time", minimum=2)
    signal = finite_array(signal, "signal", minimum=2)
    if len(signal) != len(time):
        raise MeasurementError(f"time holds {len(time)} points and signal {len(signal)}")
    level = float(level)
    hysteresis = float(hysteresis)
    if not np.isfinite(level) or not np.isfinite(hysteresis) or hysteresis < 0:
        raise MeasurementError(f"level {level} and hysteresis {hysteresis} must be finite, hysteresis not negative")
    if direction not in ("rising", "falling"):
        raise MeasurementError(f"direction must be rising or falling, not {direction!r}")

    # passes through level
    above = signal >= level
    if direction == "rising":
        passes = np.flatnonzero(~above[:-1] & above[1:])
    else:
        passes = np.flatnonzero(above[:-1] & ~above[1:])

    # edges confirmed outside the band
    state = band_state(signal, level, hysteresis)
    settled = np.flatnonzero(state != 0)
    step = 2 if direction == "rising" else -2
    confirmed = settled[1:][np.diff(state[settled]) == step]

    start = passes[np.searchsorted(passes, confirmed, side="left") - 1]
    fraction = (level - signal[start]) / (signal[start + 1] - signal[start])
    return time[start] + fraction * (time[start + 1] - time[start])


# FREQUENCY

def edges_in_window(edges, start=None, stop=None):
    edges = increasing_array(edges, "edges")
    low = -np.inf if start is None else float(start)
    high = np.inf if stop is None else float(stop)
    return edges[(edges >= low) & (edges <= high)]


def mean_period(edges, start=None, stop=None):
    window = edges_in_window(edges, start, stop)
    if len(window) < 2:
        raise MeasurementError(f"{len(window)} crossings in the window, at least 2 are needed for a period")
    return (window[-1] - window[0]) / (len(window) - 1)


def frequency(edges, start=None, stop=None):
    return 1.0 / mean_period(edges, start, stop)


# EDGE REGULARITY

def check_regular(edges, name, limit=1.5):
    """Raises when an interval lies outside 1/limit to limit times the median."""
    edges = increasing_array(edges, name, minimum=2)
    intervals = np.diff(edges)
    median = np.median(intervals)
    odd = np.flatnonzero((intervals > limit * median) | (intervals < median / limit))
    if len(odd):
        raise MeasurementError(
            f"{name} interval of {intervals[odd[0]]:.4g} s after {edges[odd[0]]:.6g} s against a median of "
            f"{median:.4g} s, so an edge is lost or extra")


# QUADRATURE

def nearest(edges, times):
    following = np.clip(np.searchsorted(edges, times), 1, len(edges) - 1)
    earlier = times - edges[following - 1] < edges[following] - times
    return np.where(earlier, following - 1, following)


def phase_spacing(i_edges, q_edges, tolerance=0.01):
    """Mean delay from each I edge to the following Q edge, in degrees of the I period (0 to 360)."""
    i_edges = increasing_array(i_edges, "I edges", minimum=2)
    q_edges = increasing_array(q_edges, "Q edges", minimum=2)
    i_period = mean_period(i_edges)
    q_period = mean_period(q_edges)
    if abs(q_period - i_period) > tolerance * i_period:
        raise MeasurementError(f"I period {i_period:.6g} s and Q period {q_period:.6g} s differ")
    check_regular(i_edges, "I edges")
    check_regular(q_edges, "Q edges")

    starts = i_edges[:-1]
    share = ((q_edges[nearest(q_edges, starts)] - starts) / np.diff(i_edges)) % 1.0

    # circular mean, so spacings on both sides of 0 degrees do not average to 180
    mean = np.angle(np.mean(np.exp(2j * np.pi * share)))
    return float(np.degrees(mean) % 360.0)


def phase_error(spacing, nominal=90.0):
    spacing = float(spacing)
    if not np.isfinite(spacing):
        raise MeasurementError(f"spacing must be finite, it is {spacing}")
    return abs(spacing - nominal)


def worst_phase_error(spacings, nominal=90.0):
    spacings = finite_array(spacings, "spacings")
    return float(np.max(np.abs(spacings - nominal)))


# OSCILLATOR

def oscillator_fom(phase_noise, offset, carrier, power):
    """FoM = -L(df) + 20 log10(f0/df) - 10 log10(P/1 mW), in dB.

    Low power 2.4 GHz quadrature generation for Body Area Network
    applications, Section V, equation (7).
    """
    phase_noise = float(phase_noise)
    if not np.isfinite(phase_noise) or phase_noise >= 0:
        raise MeasurementError(f"phase noise must be negative in dBc/Hz, it is {phase_noise}")
    offset = positive(offset, "offset")
    carrier = positive(carrier, "carrier")
    power = positive(power, "power")
    return -phase_noise + 20 * np.log10(carrier / offset) - 10 * np.log10(power / 1e-3)


def tank_loss(inductance, quality, resonance):
    """1/Rp = QL / (w0 L (QL^2 + 1)) of a coil with series loss, in siemens.

    Low power 2.4 GHz quadrature generation for Body Area Network
    applications, Section II, equation (1).
    """
    inductance = positive(inductance, "inductance")
    quality = positive(quality, "quality")
    omega = 2 * np.pi * positive(resonance, "resonance")
    return quality / (omega * inductance * (quality**2 + 1))


def tank_resistance(inductance, quality, resonance):
    return 1.0 / tank_loss(inductance, quality, resonance)
