import argparse
import sys

import numpy as np

from filament import rawfile
from filament.measure import (MeasurementError, check_regular, crossings, edges_in_window, frequency,
                              increasing_array)

RATIO = 32
CYCLES = 10


# EDGE CHAIN

def chain(reference_edges, tank_edges, ratio=RATIO):
    """Index of the tank crossing paired with each reference edge.

    The first edge takes its nearest crossing, every later one the crossing
    exactly ratio crossings after the previous pair, so a frequency error
    shows as a ramp instead of being hidden by re-pairing.
    """
    nearest = int(np.argmin(np.abs(tank_edges - reference_edges[0])))
    indices = nearest + ratio * np.arange(len(reference_edges))
    if indices[-1] >= len(tank_edges):
        lost = int(np.argmax(indices >= len(tank_edges)))
        raise MeasurementError(
            f"reference edge at {reference_edges[lost]:.6g} s needs tank crossing {indices[lost]}, "
            f"the run holds {len(tank_edges)}")
    return indices


def lock_errors(reference_edges, tank_edges, ratio=RATIO, cycles=CYCLES, start=None, stop=None):
    reference = edges_in_window(reference_edges, start, stop)
    tank = increasing_array(tank_edges, "tank crossings")
    if len(reference) < cycles + 1:
        raise MeasurementError(f"{len(reference)} reference edges in the window, {cycles + 1} are needed")
    if len(tank) < ratio + 1:
        raise MeasurementError(f"{len(tank)} tank crossings, at least {ratio + 1} are needed")
    check_regular(reference, "reference edges")

    indices = chain(reference, tank, ratio)
    check_regular(tank[indices[0]:indices[-1] + 1], "tank crossings")
    paired = tank[indices]
    return reference, paired, reference - paired


# LOCK FIGURES

def lock_figures(reference_edges, tank_edges, ratio=RATIO, cycles=CYCLES, start=None, stop=None):
    reference, paired, error = lock_errors(reference_edges, tank_edges, ratio, cycles, start, stop)
    last = error[-(cycles + 1):]
    window = edges_in_window(tank_edges, paired[-(cycles + 1)], paired[-1])
    return {
        "lock_drift_ps": float(np.ptp(last)) * 1e12,
        "static_phase_error_ps": float(np.mean(last)) * 1e12,
        "tank_frequency_ghz": frequency(window) * 1e-9,
        "reference_edges": len(reference),
    }, (reference, paired, error)


def tank_signal(vectors, tank, tank_p, tank_n):
    if tank is not None:
        return vectors[tank.lower()]
    return vectors[tank_p.lower()] - vectors[tank_n.lower()]


# CLOSED-LOOP RESPONSE

def tone_response(reference, paired, frequencies, start, stop, period=2e-9):
    """Gain of the tank's phase over the reference's at each frequency, as complex ratios, and the larger
    rms residual of the two fits in seconds.

    Each edge train is read against a regular grid of the reference period, and its sine and cosine at
    every frequency are fitted over the edges from start to stop with a quadratic trend taken out, so a
    frequency error or a slow settling does not leak into the tones. A positive ratio means that the tank
    follows a late reference late.
    """
    reference = increasing_array(reference, "reference edges", minimum=2)
    paired = increasing_array(paired, "tank crossings", minimum=2)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if len(reference) != len(paired):
        raise MeasurementError(f"{len(reference)} reference edges against {len(paired)} tank crossings")
    if len(frequencies) == 0 or np.any(~np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasurementError(f"the tones must be positive frequencies, not {frequencies}")
    grid = reference[0] + period * np.arange(len(reference))
    window = (grid >= start) & (grid <= stop)
    columns = 3 + 2 * len(frequencies)
    if window.sum() < 2 * columns:
        raise MeasurementError(f"{window.sum()} edges between {start:.6g} and {stop:.6g} s, "
                               f"at least {2 * columns} are needed for {len(frequencies)} tones")
    time = grid[window]
    if np.ptp(time) < 1 / frequencies.min():
        raise MeasurementError(f"the window of {np.ptp(time) * 1e9:.1f} ns is shorter than one period of "
                               f"{frequencies.min() * 1e-6:.3g} MHz")
    centred = (time - time.mean()) / np.ptp(time)
    angles = 2 * np.pi * np.outer(time - time[0], frequencies)
    basis = np.column_stack([np.ones_like(centred), centred, centred ** 2, np.sin(angles), np.cos(angles)])

    phasors, residual = [], 0.0
    for edges in (reference, paired):
        deviation = (edges - edges[0] - period * np.arange(len(edges)))[window]
        weights, *_ = np.linalg.lstsq(basis, deviation, rcond=None)
        residual = max(residual, float(np.sqrt(np.mean((deviation - basis @ weights) ** 2))))
        count = len(frequencies)
        phasors.append(weights[3:3 + count] + 1j * weights[3 + count:])
    if np.any(np.abs(phasors[0]) < 1e-15):
        raise MeasurementError("the reference edges carry no modulation at one of the tones")
    return phasors[1] / phasors[0], residual


# OUTPUT

def write_csv(path, reference, paired, error):
    table = np.column_stack([np.arange(len(reference)), reference * 1e9, paired * 1e9, error * 1e12])
    np.savetxt(path, table, delimiter=",", fmt=["%d", "%.9f", "%.9f", "%.6f"],
               header="edge,reference_ns,tank_ns,error_ps", comments="")


def plot_errors(path, reference, error, cycles=CYCLES):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.5))
    axes.plot(reference * 1e9, error * 1e12, marker=".", linewidth=0.8)
    axes.axvspan(reference[-(cycles + 1)] * 1e9, reference[-1] * 1e9, color="0.9", zorder=0)
    axes.set_xlabel("reference edge (ns)")
    axes.set_ylabel("reference edge - tank crossing (ps)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


# COMMAND LINE

def arguments(argv):
    parser = argparse.ArgumentParser(prog="filament.loop", description="Lock figures of the closed-loop bench.")
    parser.add_argument("rawfile")
    parser.add_argument("--ref", default="v(ref)", help="reference vector")
    parser.add_argument("--tank-p", default="v(tank_p)")
    parser.add_argument("--tank-n", default="v(tank_n)")
    parser.add_argument("--tank", help="one differential tank vector, in place of --tank-p and --tank-n")
    parser.add_argument("--threshold", type=float, default=0.6, help="reference threshold (V)")
    parser.add_argument("--hysteresis", type=float, default=0.0, help="crossing hysteresis of both signals (V)")
    parser.add_argument("--edge", choices=("rising", "falling"), default="rising", help="tank crossing direction")
    parser.add_argument("--ratio", type=int, default=RATIO, help="tank crossings per reference cycle")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles of the drift window")
    parser.add_argument("--start", type=float, help="analysis window start (s)")
    parser.add_argument("--stop", type=float, help="analysis window end (s)")
    parser.add_argument("--csv", help="write the edge errors to this CSV")
    parser.add_argument("--plot", help="plot the edge errors to this PNG")
    options = parser.parse_args(argv)
    if options.ratio < 1 or options.cycles < 1:
        parser.error("--ratio and --cycles must be positive")
    return options


def main(argv=None):
    options = arguments(argv)
    try:
        vectors = rawfile.read(options.rawfile)
        time = vectors["time"]
        reference_edges = crossings(time, vectors[options.ref.lower()], options.threshold, "rising",
                                    options.hysteresis)
        tank_edges = crossings(time, tank_signal(vectors, options.tank, options.tank_p, options.tank_n), 0.0,
                               options.edge, options.hysteresis)
        figures, (reference, paired, error) = lock_figures(reference_edges, tank_edges, options.ratio,
                                                           options.cycles, options.start, options.stop)
    except (OSError, KeyError, ValueError) as failure:
        sys.exit(f"filament.loop: {failure}")

    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    if options.csv:
        write_csv(options.csv, reference, paired, error)
    if options.plot:
        plot_errors(options.plot, reference, error, options.cycles)
    return 0


if __name__ == "__main__":
    sys.exit(main())
