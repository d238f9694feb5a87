import argparse
import os
import re
import resource
import shlex
import sys
from pathlib import Path

import numpy as np

from filament import rawfile
from filament.loop import lock_errors, lock_figures, plot_errors, tone_response, write_csv
from filament.measure import MeasurementError, crossings, frequency
from filament.spicerun import (REFERENCE_PERIOD, SOURCE_DELAY, STEP, BenchError, OperatingPointError, PresetError,
                               corner_id, preset, run_deck)

ROOT = Path(__file__).resolve().parents[2]
TARGET = 16e9
TOLERANCE = 0.2e6
# LOCK RUN
# The run settles SETTLE reference cycles from its start, and the reference then steps by the phase step
# and the run goes on for CYCLES cycles. The lock point is the mean error of the last ten cycles before
# the step, so it does not carry the tail of the step that the agreement row judges. tt and slow settle
# for 15 cycles, because on a band that locks near 1.0 V the start's drift still carried into the step
# after 11 cycles and read 21 to 23 % against the model.
SETTLE = {"tt": 15, "slow": 15, "fast": 11}
CYCLES = {"tt": 40, "slow": 45, "fast": 35}  # slow has the lowest Kss and settles last
LOCK_CYCLES = 10

# ARRANGEMENT
# One transistor run serves a corner while its whole-IP time points, passes included, fit in 30 CPU-min
# at POINT_COST, with 3 CPU-min left for the operating point and the model's block runs. The choice is
# made on this count, never on a measured time.
POINT_COST = 15e-3  # CPU-s a whole-IP time point on a quiet machine
CORNER_POINTS = 108000
ENABLE = 1e-9
REFERENCE_LEVEL = 0.6

# FREE-RUNNING PASSES
# The tank runs measurably faster while the sampler samples than while it tracks, so vtune is found
# with the reference on. A phase pass runs with the reference low up to PHASE_EDGE and gives the tank
# crossings, and the free-running pass then places the reference edges at the lock point, where the
# pump is idle, and measures 32 tank periods from its first edge. ss_en stays high in every pass,
# because the operating point failed with it low at every vtune tried at tt.
PHASE_EDGE = 1.6e-9
PHASE_STOP = 2.1e-9
FREE_CYCLE = 2.5e-9
PASSES = 8
KVCO_GUESS = 0.42e9  # Hz/V, first secant step only

# FILTER CHARGE
# vtune carries the varactor network and the pump outputs beside C2, and C1 moves with the cap corner,
# so a charge split by the capacitors' areas left vtune 4.6 mV off C1 at slow, which R1 then evened out
# over tens of nanoseconds, a frequency step of about 2 MHz. Each pass therefore charges each node from
# where it landed in the pass before, with the capacitance that it showed between two passes that moved
# it by more than LEARN, and the search only ends on a pass whose nodes landed within SPLIT of each other.
FILTER_CAPACITANCE = (46.8e-12 * 29822 / 31019, 46.8e-12 * 1197 / 31019)  # C1 and C2 by area, nominal
PULSE_END = 0.52e-9
LEARN = 2e-3
SPLIT = 0.3e-3

# OPERATING POINT REUSE
# Every pass and the loop run start from the same held state, with the filter charge and the reference
# coming after t = 0, so they share one operating point. It is found once and each later run starts
# Newton on it through .nodeset: from scratch it took about 2,300 iterations (20 CPU-s at tt), from the
# stored point 13, within 25 uV of it.
OPERATING_POINT_STOP = 2 * STEP

# At fast the operating point with the divider free failed at every preset tried (1.500 and 1.5567 V on
# 822ed27) after about 3 CPU-min, and converged with it held, so fast tries it held first.
DIVIDER_HELD_FIRST = ("fast",)

# The whole IP's operating point still fails at some vtune values at fast (1.346 V, where 1.344 V
# converged), so the first run walks out from the preset in these steps until one converges.
OPERATING_POINTS = (0.0, -2e-3, 2e-3, -4e-3, 4e-3, -6e-3, 6e-3)
HELD_TOLERANCE = 5e-3                  # V, C1 and vtune at the operating point against the held start

# CORE AT REST
# The tank and base nodes are held at the DC values of vco_core alone at the corner, band and trim. A
# hold off the centre tap steps the tank's common mode on release, and the varactor gates then settle
# for nanoseconds through their bias resistors and move the tank.
CORE_NODES = ("tank_p", "tank_n", "base_p", "base_n")
CORE_LINE = re.compile(r"^v\(([\w.]+)\)\s*=\s*(\S+)\s*$", re.M)

# The whole IP's operating point failed at tt with peakdet free, whose replica loop and rectifier have
# a zero-current state, so those nodes are held at the core deck's values too.
DETECTOR_NODES = ("pr", "c1", "x", "nd", "e", "u", "t", "cm")

# The whole IP's operating point with the extracted divider failed at every vtune tried at tt, once with
# the divider free and, after its tails were redrawn, once with its outputs held at the mean of the core
# deck's values. Each vtune is therefore tried with the divider free and then held.
DIVIDER_NODES = ("iq_ip", "iq_in", "iq_qp", "iq_qn")
BALANCE = 1e-3  # V across either pair at rest; more is a latched solution

# DRIFT RUN
# Free-running with the reference held low, so neither pump moves vtune
DRIFT_STOP = 15e-9
DRIFT_SETTLE = 2e-9
DRIFT_WINDOW = 32  # falling crossings a window

# CLOSED-LOOP RESPONSE
# For make loop-response: from the step edge on, the reference edges move by RESPONSE_PS times a sine at each
# end of the bandwidth row at once, and the tank's gain at each tone is fitted over RESPONSE_FIT cycles after
# RESPONSE_SETTLE cycles. Two tones of 1.5 ps keep the detector's error within about 20 deg of the tank, where
# its sine is within 2 % of its slope. The tones' onset starts a transient that at slow, with its 3.9 MHz
# crossover, still moves the 5.6 MHz fit by 0.5 dB after 30 cycles; after 90 the model's own sampled loop
# reads within 0.01 dB of its gain at every corner.
RESPONSE_TONES = (5.6e6, 10.4e6)
RESPONSE_PS = 1.5
RESPONSE_SETTLE = 90
RESPONSE_FIT = 98

SAVED = "v(xpll.tank_p) v(xpll.tank_n) v(xpll.ref) v(xpll.vtune) v(xpll.xlpf.mid)"


# DECK

def deck(name, parameters, analysis, saved=SAVED, nodeset=None):
    lines = [f"* loop bench pass {name}",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT / "spice" / "wires.sp"}"',
             f'.include "{ROOT / "spice" / "txpll.sp"}"',
             f'.include "{ROOT / "benches" / "top.sp"}"',
             *([f'.include "{nodeset}"'] if nodeset else []),
             ".param " + " ".join(f"{key}={value:.12g}" for key, value in parameters.items()),
             *([".ic " + " ".join(f"v(xpll.{node})={{iq0}}" for node in DIVIDER_NODES)] if "iq0" in parameters else []),
             ".option rshunt=1e9",
             f".save {saved}",
             ".control",
             "set num_threads=1",
             analysis,
             "rusage all",
             f"write {name}.raw {saved}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, parameters, stop, saved=SAVED, nodeset=None):
    seconds = run_deck(folder, name, deck(name, parameters, f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}", saved, nodeset))
    return rawfile.read(folder / f"{name}.raw"), seconds


def tank(vectors):
    return vectors["v(xpll.tank_p)"] - vectors["v(xpll.tank_n)"]


def falling_crossings(vectors):
    return crossings(vectors["time"], tank(vectors), 0.0, "falling")


def reference_edges(vectors):
    return crossings(vectors["time"], vectors["v(xpll.ref)"], REFERENCE_LEVEL, "rising")


# CORE OPERATING POINT

def core_deck(parameters):
    lines = ["* loop bench core operating point",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT / "spice" / "wires.sp"}"',
             f'.include "{ROOT / "benches" / "core_op.sp"}"',
             ".param " + " ".join(f"{key}={value:.12g}" for key, value in parameters.items()),
             ".option rshunt=1e9",
             ".control",
             "set num_threads=1",
             "op",
             "print " + " ".join(f"v({node})" for node in CORE_NODES + DIVIDER_NODES),
             "print " + " ".join(f"v(xpk.{node})" for node in DETECTOR_NODES),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def core_values(log, corner_vdd):
    """Mean tank and base DC values from the printed operating point of the core."""
    printed = dict(CORE_LINE.findall(log))
    values = {}
    for node in CORE_NODES + DIVIDER_NODES + tuple(f"xpk.{node}" for node in DETECTOR_NODES):
        if node not in printed:
            raise BenchError(f"the core's operating point printed no v({node})")
        try:
            values[node] = float(printed[node])
        except ValueError:
            raise BenchError(f"the core's operating point printed v({node}) = {printed[node]}, not a number") from None
        if not 0 < values[node] < corner_vdd:
            raise BenchError(f"the core's operating point put {node} at {values[node]:.4f} V, outside the supply")
    for positive_node, negative_node in (("tank_p", "tank_n"), ("base_p", "base_n")):
        if abs(values[positive_node] - values[negative_node]) > BALANCE:
            raise BenchError(f"the core's operating point is latched, {positive_node} {values[positive_node]:.4f} V "
                             f"and {negative_node} {values[negative_node]:.4f} V")
    detector = {f"pk_{node}": values[f"xpk.{node}"] for node in DETECTOR_NODES}
    divider = sum(values[node] for node in DIVIDER_NODES) / len(DIVIDER_NODES)
    return {"tank": (values["tank_p"] + values["tank_n"]) / 2, "base": (values["base_p"] + values["base_n"]) / 2,
            "divider": divider} | detector


def core_operating_point(folder, code, trim, vtune, corner_vdd):
    """Tank and base DC values of vco_core alone at the preset, and the CPU-s of the run."""
    seconds = run_deck(folder, "core_op", core_deck({"code": code, "trim": trim, "vtune0": vtune}),
                       kind="core operating point")
    return core_values((folder / "core_op.log").read_text(), corner_vdd), seconds


# START STATE

def start_state(code, trim, vtune, core, c1=None):
    """Preset band, trim, vtune and C1 (vtune unless given), with the tank and base nodes held at the
    core's own DC values."""
    detector = {name: value for name, value in core.items() if name.startswith("pk_")}
    return {"code": code, "trim": trim, "vtune0": vtune, "c10": vtune if c1 is None else c1,
            "tank0": core["tank"], "base0": core["base"],
            "iq0": core["divider"], "charge_mid": 0.0,
            "charge_tune": 0.0} | detector


def start_states(start, held_first=False):
    """Every held start that the operating point is tried from, in order: the preset, then vtune walked
    out, each with the divider free and then with its outputs held, or held first."""
    free = {key: value for key, value in start.items() if key != "iq0"}
    order = (start, free) if held_first else (free, start)
    return [state | {"vtune0": start["vtune0"] + shift, "c10": start["c10"] + shift}
            for shift in OPERATING_POINTS for state in order]


def first_converging(start, run, held_first=False):
    """run(state) for each held start of start_states in turn, until one gets past its operating point."""
    tried = []
    for state in start_states(start, held_first):
        try:
            return run(state)
        except OperatingPointError:
            tried.append(f"{state['vtune0']:.4f} V" + (" with the divider held" if "iq0" in state else ""))
            print(f"operating point failed at vtune {tried[-1]}", file=sys.stderr)
    raise BenchError(f"the operating point failed at every vtune tried ({', '.join(tried)}) with the tank held at "
                     f"{start['tank0']:.4f} V and the base nodes at {start['base0']:.4f} V")


def moved(parameters, vtune, capacitance=FILTER_CAPACITANCE):
    """The filter charges that take C1 and vtune from the operating point's preset to vtune. The
    operating point itself stays at the preset, where it converged, because at fast it failed 1.7 mV away."""
    shift = vtune - parameters["vtune0"]
    return parameters | {"charge_mid": shift * capacitance[0], "charge_tune": shift * capacitance[1]}


def recharged(parameters, vtune, landed, capacitance):
    """The filter charges that take each node from where it landed in the last pass to vtune."""
    return parameters | {"charge_mid": parameters["charge_mid"] + (vtune - landed[0]) * capacitance[0],
                         "charge_tune": parameters["charge_tune"] + (vtune - landed[1]) * capacitance[1]}


def landing(vectors):
    """C1 and vtune at the end of the charge pulse."""
    return tuple(float(np.interp(PULSE_END, vectors["time"], vectors[name]))
                 for name in ("v(xpll.xlpf.mid)", "v(xpll.vtune)"))


def learned(before, after, capacitance):
    """The capacitance that each node showed between two passes, each given as its charges and
    landing, where both nodes moved by more than LEARN."""
    (charges_before, landed_before), (charges_after, landed_after) = before, after
    shifts = [b - a for a, b in zip(landed_before, landed_after)]
    if min(abs(shift) for shift in shifts) < LEARN:
        return capacitance
    charges = [b - a for a, b in zip(charges_before, charges_after)]
    values = tuple(charge / shift for charge, shift in zip(charges, shifts))
    if min(values) <= 0:
        raise BenchError(f"the filter moved against its charge ({shifts[0] * 1e3:.2f} and {shifts[1] * 1e3:.2f} mV "
                         f"for {charges[0] * 1e12:.4f} and {charges[1] * 1e12:.4f} pC)")
    return values


# OPERATING POINT

def nodeset_lines(vectors):
    """.nodeset lines of every node voltage at the first point, leaving out the devices' own inner
    nodes, whose names ngspice does not take back."""
    lines = []
    for name, values in vectors.items():
        if not name.startswith("v(") or "#" in name:
            continue
        if not np.isfinite(values[0]):
            raise BenchError(f"the operating point gave {name} = {values[0]}")
        lines.append(f".nodeset {name}={values[0]:.12g}")
    if not lines:
        raise BenchError("the operating point run saved no node voltage")
    return lines


def held_nodes(vectors, state, tolerance=HELD_TOLERANCE):
    """Raises OperatingPointError where the operating point left C1 or vtune away from the held start.

    ngspice falls back to a transient operating point when its steppings fail, and that one need not
    keep the filter's initial conditions."""
    for name, held in (("v(xpll.xlpf.mid)", state["c10"]), ("v(xpll.vtune)", state["vtune0"])):
        if name not in vectors:
            raise BenchError(f"the operating point run saved no {name}")
        found = float(vectors[name][0])
        if not abs(found - held) <= tolerance:
            raise OperatingPointError(f"the operating point left {name} at {found:.4f} V against {held:.4f} V")


def operating_point(folder, state):
    """Two time steps of the held start with every node saved. Writes the node voltages of its operating
    point to operating_point.sp for .nodeset and returns that file and the CPU-s of the run."""
    vectors, seconds = simulate(folder, "operating_point", state | {"tdel": PHASE_EDGE}, OPERATING_POINT_STOP,
                                saved="all")
    held_nodes(vectors, state)
    path = folder / "operating_point.sp"
    path.write_text("\n".join(nodeset_lines(vectors)) + "\n")
    return path, seconds


def held_start(folder, start, held_first=False):
    """The first held start of start_states whose operating point converges, its .nodeset file and the
    CPU-s of the operating point run."""
    def run(state):
        path, seconds = operating_point(folder, state)
        return state, path, seconds

    return first_converging(start, run, held_first)


# FREE-RUNNING MEASURES

def first_reference_edge(vectors, kind):
    edges = reference_edges(vectors)
    if len(edges) == 0:
        raise BenchError(f"no reference edge in the {kind} pass")
    return edges[0]


def start_vtune(vectors):
    """vtune at the first reference edge, after the filter charge pulse."""
    return float(np.interp(first_reference_edge(vectors, "free-running"), vectors["time"], vectors["v(xpll.vtune)"]))


def free_running(vectors, ratio=32):
    """Tank frequency over the ratio periods that follow the first reference edge."""
    tank_edges = falling_crossings(vectors)
    measured = tank_edges[tank_edges >= first_reference_edge(vectors, "free-running")]
    if len(measured) < ratio + 1:
        raise BenchError(f"only {len(measured)} falling tank crossings after the first reference edge, "
                         f"{ratio + 1} are needed; the oscillator did not start or the pass is short")
    return ratio / (measured[ratio] - measured[0])


def phase_start(vectors, tdel):
    """Falling tank crossings before the first reference edge and the reference buffer's delay on it."""
    edge = first_reference_edge(vectors, "phase")
    tank_edges = falling_crossings(vectors)
    if len(tank_edges[tank_edges < tdel]) < 10:
        raise BenchError("fewer than 10 falling tank crossings before the reference edge; the oscillator did not start")
    return tank_edges, edge - tdel - SOURCE_DELAY


def secant(points, target=TARGET, slope=KVCO_GUESS, spacing=10e-3):
    """Next vtune from the (vtune, frequency) pairs measured so far, through the last pair and the latest
    one at least spacing away from it, or with the gain guess where there is none. The spacing is about
    4 MHz of tank, above the pass-to-pass scatter of a free-running figure: at fast two passes 5 mV apart
    once read the same frequency and sent the next pass's vtune to 3.4 V."""
    v2, f2 = points[-1]
    earlier = [(v1, f1) for v1, f1 in points[:-1] if abs(v1 - v2) >= spacing]
    if not earlier:
        return v2 + (target - f2) / slope
    v1, f1 = earlier[-1]
    if f2 == f1:
        raise BenchError(f"the tank frequency did not move between vtune {v1:.4f} and {v2:.4f} V")
    return v2 + (target - f2) * (v2 - v1) / (f2 - f1)


def phase_pass(folder, name, parameters, nodeset=None):
    vectors, seconds = simulate(folder, name, parameters | {"tdel": PHASE_EDGE}, PHASE_STOP, nodeset=nodeset)
    return phase_start(vectors, PHASE_EDGE), seconds, len(vectors["time"])


def find_vtune(folder, start, target, offset, nodeset=None):
    """Phase and free-running passes at the loop's own step until the tank is within TOLERANCE of
    TARGET with C1 and vtune within SPLIT of each other, starting with the filter moved to vtune
    target. Every pass starts from the held start and its stored operating point and moves the filter
    by charge. Returns the last phase pass too, which the loop run repeats up to its first edge, the
    vtune that its charge left, the passes, their CPU-s and their time points."""
    parameters = moved(start, target)
    capacitance = FILTER_CAPACITANCE
    points, history, cpu, time_points = [], [], 0.0, 0
    for number in range(PASSES):
        (tank_edges, buffer_delay), seconds, phase_points = phase_pass(folder, f"phase{number}", parameters, nodeset)
        tdel = reference_delay(tank_edges, buffer_delay, offset)
        vectors, more = simulate(folder, f"free{number}", parameters | {"tdel": tdel}, tdel + FREE_CYCLE, nodeset=nodeset)
        cpu += seconds + more
        time_points += phase_points + len(vectors["time"])
        tank_frequency = free_running(vectors)
        landed = landing(vectors)
        points.append((landed[1], tank_frequency))
        history.append(((parameters["charge_mid"], parameters["charge_tune"]), landed))
        print(f"free pass {number}: C1 {landed[0]:.5f} V and vtune {landed[1]:.5f} V after the charge, "
              f"{start_vtune(vectors):.5f} V at the first reference edge, {tank_frequency * 1e-9:.5f} GHz", file=sys.stderr)
        if abs(tank_frequency - TARGET) <= TOLERANCE and abs(landed[0] - landed[1]) <= SPLIT:
            return parameters, landed[1], tank_frequency, tank_edges, buffer_delay, number + 1, cpu, time_points
        if len(history) > 1:
            capacitance = learned(history[-2], history[-1], capacitance)
        next_vtune = secant(points) if abs(tank_frequency - TARGET) > TOLERANCE else landed[1]
        parameters = recharged(parameters, next_vtune, landed, capacitance)
    raise BenchError(f"{PASSES} free-running passes left the tank at {points[-1][1] * 1e-9:.5f} GHz "
                     f"with vtune {1e3 * (landed[1] - landed[0]):+.2f} mV off C1; the search asks for "
                     f"{TOLERANCE * 1e-6:g} MHz from {TARGET * 1e-9:g} GHz and {SPLIT * 1e3:g} mV")


def reference_delay(tank_edges, buffer_delay, offset, before=PHASE_EDGE, enable=ENABLE):
    """tdel that puts the buffered reference edge near enable at offset from a falling tank crossing.

    The loop run repeats the phase pass exactly up to its first reference edge, so the crossing is one
    that the pass measured.
    """
    candidates = tank_edges[tank_edges < before - REFERENCE_PERIOD / 32]
    if len(candidates) == 0:
        raise BenchError("no tank crossing of the phase pass before its reference edge")
    target = enable + SOURCE_DELAY + buffer_delay
    crossing = candidates[np.argmin(np.abs(candidates + offset - target))]
    return crossing + offset - buffer_delay - SOURCE_DELAY


# DRIFT RUN

def window_frequencies(tank_edges, start=DRIFT_SETTLE, window=DRIFT_WINDOW):
    """Tank frequency over consecutive windows of window falling crossings from start, with the time
    at which each window begins."""
    edges = np.asarray(tank_edges)
    edges = edges[edges >= start]
    count = (len(edges) - 1) // window
    if count < 2:
        raise BenchError(f"only {len(edges)} falling tank crossings after {start * 1e9:g} ns, at least "
                         f"{2 * window + 1} are needed for two windows; the oscillator did not start or the run is short")
    first = edges[0:count * window:window]
    last = edges[window:count * window + 1:window]
    return first, window / (last - first)


def window_means(time, signal, starts, ends):
    """Time average of signal over each window."""
    means = []
    for begin, end in zip(starts, ends):
        inside = (time > begin) & (time < end)
        points = np.concatenate([[begin], time[inside], [end]])
        values = np.interp(points, time, signal)
        means.append(np.trapezoid(values, points) / (end - begin))
    return np.array(means)


def free_drift(vectors, vtune0):
    """Spread of the window frequencies after DRIFT_SETTLE, and of vtune averaged over the same
    windows. vtune carries the tank's ripple through the varactors, so its samples are not compared."""
    starts, frequencies = window_frequencies(falling_crossings(vectors))
    ends = starts + DRIFT_WINDOW / frequencies
    vtune = window_means(vectors["time"], vectors["v(xpll.vtune)"], starts, ends)
    for begin, frequency, level in zip(starts, frequencies, vtune):
        print(f"drift window at {begin * 1e9:.3f} ns: {frequency * 1e-9:.6f} GHz, vtune {level:.5f} V", file=sys.stderr)
    return {"free_drift_mhz": float(frequencies.max() - frequencies.min()) * 1e-6,
            "free_trend_mhz": float(frequencies[-1] - frequencies[0]) * 1e-6,
            "free_settled_ghz": float(frequencies[-1]) * 1e-9,
            "vtune_drift_mv": float(vtune.max() - vtune.min()) * 1e3,
            "vtune_shift_mv": float(vtune[-1] - vtune0) * 1e3}


def drift_run(folder, start, held_first=False):
    """DRIFT_STOP of free running at the preset vtune, from the first held start whose operating point
    converges. Returns that start, the drift figures and the CPU-s of the run."""
    def run(state):
        vectors, seconds = simulate(folder, "drift", state | {"tdel": DRIFT_STOP + REFERENCE_PERIOD}, DRIFT_STOP)
        return state, vectors, seconds

    state, vectors, seconds = first_converging(start, run, held_first)
    return state, free_drift(vectors, state["vtune0"]), seconds


# PHASE STEP AGAINST THE MODEL

def lock_point(error, step_edge, cycles=LOCK_CYCLES):
    """Mean and spread of the error over the last cycles before the step edge."""
    if step_edge < cycles + 1:
        raise BenchError(f"the step comes at edge {step_edge}, after fewer than {cycles + 1} edges to find the lock point on")
    if len(error) <= step_edge:
        raise BenchError(f"the run holds {len(error)} reference edges and ends before the step at edge {step_edge}")
    before = np.asarray(error[step_edge - cycles - 1:step_edge])
    return float(np.mean(before)), float(np.ptp(before))


def step_agreement(error, lock_point, parameters, step):
    """Largest difference between the transistor settling from the step edge on and the loop model,
    with the detector's sine, started from the same step, as a percentage of the step. error holds
    reference edge minus tank crossing from the step edge."""
    from filament.model import step_response

    if abs(step) < 1e-12:
        raise BenchError(f"a phase step of {step * 1e12:.3f} ps is too small to judge")
    if len(error) < 2:
        raise BenchError(f"only {len(error)} reference edges from the step on")
    measured = np.asarray(error) - lock_point
    predicted = step_response(parameters, len(measured) - 1, step, linear=False)
    return 100 * float(np.max(np.abs(measured - predicted))) / abs(step), predicted


def model_gains(folder, code, trim, vtune, corner_vdd):
    """Loop gains at the corner from the model bench's own block runs, in a folder of their own."""
    from filament import modelbench

    folder.mkdir(exist_ok=True)
    vdig = float(os.environ["SIGNOFF_VDIG"])
    figures = modelbench.loop_gains(folder, code, trim, vtune, corner_vdd, vdig) | modelbench.filter_values(folder)
    return figures, modelbench.loop_parameters(figures)


# POWER

def mean_power(vectors, supply, window):
    time = vectors["time"][window]
    watts = -vectors[f"i({supply})"][window] * vectors[f"v({supply})"][window]
    return np.trapezoid(watts, time) / (time[-1] - time[0])


def power(folder, start):
    """Both supplies over 20 ns with the reference running, from the preset and the first held start
    at which the operating point converges."""
    def run(state):
        parameters = state | {"tdel": 2e-9}
        vectors, _ = simulate(folder, "power", parameters, parameters["tdel"] + 20e-9,
                              saved="v(vdda) v(vdig) i(vdda) i(vdig)")
        return parameters, vectors

    parameters, vectors = first_converging(start, run)
    window = vectors["time"] >= parameters["tdel"]
    if window.sum() < 1000:
        raise BenchError(f"only {window.sum()} points in the power window")
    analog, digital = (mean_power(vectors, supply, window) for supply in ("vdda", "vdig"))
    for name, value in (("analog_mw", analog * 1e3), ("digital_mw", digital * 1e3), ("total_mw", (analog + digital) * 1e3)):
        print(f"{name} = {value:.6g}")
    return 0


# CLOSED-LOOP RESPONSE

def response_gains(reference, paired, settle):
    """Gain at each tone over the edges from RESPONSE_SETTLE cycles after the tones start at edge settle."""
    start = reference[0] + (settle + RESPONSE_SETTLE) * REFERENCE_PERIOD - REFERENCE_PERIOD / 2
    return tone_response(reference, paired, RESPONSE_TONES, start, np.inf)


def response(folder, parameters, settle, nodeset, search_points):
    """The loop in lock with both tones on the reference from edge settle on, and the tank's gain at each."""
    tdel = parameters["tdel"]
    stop = tdel + SOURCE_DELAY + (settle + RESPONSE_SETTLE + RESPONSE_FIT) * REFERENCE_PERIOD + REFERENCE_PERIOD / 4
    planned = search_points + int(np.ceil(stop / STEP))
    print(f"arrangement: one transistor run of the whole IP in lock under reference phase modulation, {planned} "
          f"time points planned ({search_points} in the passes)")
    tones = dict(zip(("pm_f1", "pm_f2"), RESPONSE_TONES))
    vectors, seconds = simulate(folder, "response", parameters | {"pm_edge": settle, "pm_ps": RESPONSE_PS} | tones,
                                stop, nodeset=nodeset)
    reference, paired, _ = lock_errors(reference_edges(vectors), falling_crossings(vectors), start=tdel)
    ratios, residual = response_gains(reference, paired, settle)
    for name, ratio in zip(("low", "high"), ratios):
        print(f"gain_{name}_db = {20 * np.log10(abs(ratio)):.6g}")
        print(f"phase_{name}_deg = {np.degrees(np.angle(ratio)):.6g}")
    print(f"fit_residual_ps = {residual * 1e12:.6g}")
    print(f"time_points = {len(vectors['time'])}")
    print(f"cpu_seconds = {seconds:.6g}")
    return 0


# ARRANGEMENT

def arrangement(search_points, stop, budget=CORNER_POINTS):
    """Whole-IP time points of the passes and the planned loop run. Above budget the corner would need
    the specification's two-run arrangement, which this bench does not have, so it stops."""
    planned = search_points + int(np.ceil(stop / STEP))
    minutes = planned * POINT_COST / 60
    if planned > budget:
        raise BenchError(f"{planned} whole-IP time points planned ({search_points} in the passes), over the "
                         f"{budget} that fit one run in 30 CPU-min at {POINT_COST * 1e3:g} ms a point; this corner "
                         "needs the two-run arrangement, which the loop bench does not have")
    print(f"arrangement: one transistor run, {planned} whole-IP time points planned ({search_points} in the passes), "
          f"{minutes:.1f} CPU-min at {POINT_COST * 1e3:g} ms a point, within the {budget} points of one run")
    return planned


# MAIN RUN

def arguments(argv):
    parser = argparse.ArgumentParser(prog="filament.loopbench", description="Closed-loop lock on transistors.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--start-ps", type=float, default=0.0, help="start phase error against the corner's lock offset")
    parser.add_argument("--step-ps", type=float, default=6.0, help="reference phase step after the settling cycles")
    parser.add_argument("--settle", type=int, help="reference cycles before the step (default by corner)")
    parser.add_argument("--cycles", type=int, help="reference cycles from the step on (default by corner)")
    parser.add_argument("--preset-offset-mv", type=float, default=0.0, help="moves the first free-running pass off the vtune preset by filter charge")
    parser.add_argument("--power", action="store_true", help="supply power over 20 ns in place of the loop run")
    parser.add_argument("--response", action="store_true", help="the closed-loop gain under a reference phase "
                        "modulation at both ends of the bandwidth row, in place of the phase step")
    parser.add_argument("--drift-only", action="store_true", help="the core operating point and the drift run alone, "
                        "which bench drift runs; the loop run leaves it out to stay under 30 CPU-min a corner")
    return parser.parse_args(argv)


def main(argv=None):
    # signoff sim runs the bench's command as written, so a sweep outside CI passes its options here
    options = arguments((sys.argv[1:] if argv is None else argv) + shlex.split(os.environ.get("LOOP_BENCH_OPTIONS", "")))
    settle = SETTLE[options.corner] if options.settle is None else options.settle
    cycles = CYCLES[options.corner] if options.cycles is None else options.cycles
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            sys.exit(f"filament.loopbench: {name} is not set; run it through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        values = preset(corner_id())
    except (OSError, PresetError) as failure:
        sys.exit(f"filament.loopbench: {failure}")
    code, trim, vtune, c1 = values["band"], values["trim"], values["vtune"], values["c1"]
    held_first = options.corner in DIVIDER_HELD_FIRST
    offset = values["lock_offset_ps"] * 1e-12
    step = options.step_ps * 1e-12

    try:
        core, core_seconds = core_operating_point(folder, code, trim, vtune, corner_vdd)
        start = start_state(code, trim, vtune, core, c1)
        print(f"core_tank_v = {core['tank']:.6g}")
        print(f"core_base_v = {core['base']:.6g}")
        print(f"core_cpu_seconds = {core_seconds:.6g}")
        if options.power:
            return power(folder, start)
        if options.drift_only:
            start, drift, drift_seconds = drift_run(folder, start, held_first)
            drift |= {"drift_vtune_v": start["vtune0"], "drift_cpu_seconds": drift_seconds}
            for name, value in drift.items():
                print(f"{name} = {value:.6g}")
            return 0
        state, nodeset, operating_seconds = held_start(folder, start, held_first)
        print(f"operating_point_cpu_seconds = {operating_seconds:.6g}")
        (parameters, vtune_landed, free_frequency, tank_edges, buffer_delay, passes, search_seconds,
         search_points) = find_vtune(folder, state, vtune + options.preset_offset_mv * 1e-3, offset, nodeset)
        tdel = reference_delay(tank_edges, buffer_delay, offset + options.start_ps * 1e-12)
        if options.response:
            return response(folder, parameters | {"tdel": tdel}, settle, nodeset, search_points)
        stop = tdel + SOURCE_DELAY + (settle + cycles) * REFERENCE_PERIOD + REFERENCE_PERIOD / 4
        planned = arrangement(search_points, stop)
        vectors, seconds = simulate(folder, "loop", parameters | {"tdel": tdel, "step_edge": settle, "shift": step}, stop,
                                    nodeset=nodeset)
        figures, (reference, paired, error) = lock_figures(reference_edges(vectors), falling_crossings(vectors),
                                                           start=tdel)
        lock, settle_drift = lock_point(error, settle)
    except (OSError, KeyError, ValueError, BenchError, MeasurementError) as failure:
        sys.exit(f"filament.loopbench: {failure}")

    points = len(vectors["time"])
    first_edge = first_reference_edge(vectors, "loop")
    figures |= {"band_code": code, "trim_code": trim, "vtune_preset_v": parameters["vtune0"],
                "c1_preset_v": parameters["c10"],
                "vtune_target_v": vtune_landed,
                "vtune_start_v": start_vtune(vectors), "vtune_final_v": float(vectors["v(xpll.vtune)"][-1]),
                "filter_split_mv": 1e3 * float(np.interp(first_edge, vectors["time"],
                                                         vectors["v(xpll.xlpf.mid)"] - vectors["v(xpll.vtune)"])),
                "free_running_error_mhz": (free_frequency - TARGET) * 1e-6, "free_passes": passes,
                "lock_offset_ps": offset * 1e12, "start_error_ps": float(error[0] - lock) * 1e12,
                "lock_point_ps": lock * 1e12, "settle_drift_ps": settle_drift * 1e12, "step_ps": step * 1e12,
                "start_offset_ps": options.start_ps, "preset_offset_mv": options.preset_offset_mv,
                "step_edge": settle, "cycles": settle + cycles, "time_points": points, "planned_points": planned,
                "search_points": search_points, "cpu_seconds": seconds,
                "cpu_ms_per_point": 1e3 * seconds / points, "search_cpu_seconds": search_seconds}
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    sys.stdout.flush()
    write_csv(folder / "lock.csv", reference, paired, error)
    plot_errors(folder / "lock.png", reference, error)

    # One run makes both rows: the lock drift over its last ten cycles, and the step from a loop in lock.
    print("arrangement: lock drift and phase step from one transistor run of the whole IP, the step applied "
          f"after {settle} cycles in lock and judged against the lock point measured before it")
    try:
        gains, loop_parameters = model_gains(folder / "gains", code, trim, vtune_landed, corner_vdd)
        step_error, predicted = step_agreement(error[settle:], lock, loop_parameters, step)
    except (OSError, KeyError, ValueError, BenchError, MeasurementError) as failure:
        sys.exit(f"filament.loopbench: phase step against the model: {failure}")
    measured = error[settle:] - lock
    np.savetxt(folder / "step.csv", np.column_stack([np.arange(len(measured)), measured * 1e12, predicted * 1e12]),
               delimiter=",", fmt=["%d", "%.6f", "%.6f"], header="edge_after_step,transistors_ps,model_ps", comments="")
    model_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name in ("kvco_mhz_per_v", "kss_ua_per_rad", "c1_pf", "loop_delay_ns"):
        print(f"model_{name} = {gains[name]:.6g}")
    print(f"step_error_pct = {step_error:.6g}")
    print(f"total_cpu_seconds = {model_cpu.ru_utime + model_cpu.ru_stime:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
