import argparse
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from filament import rawfile
from filament.fits import (charge_delay, cycle_charges, dead_zone, edge_phases, falling_zero, filter_elements, sampler,
                           settling_time, trap_corrected, values_after, wrapped_time)
from filament.measure import MeasurementError, crossings, edges_in_window, frequency
from filament.model import RATIO, LoopParameters, ModelError, loop_figures
from filament.spicerun import (REFERENCE_PERIOD, SOURCE_DELAY, STEP, BenchError, PresetError, children_cpu, corner_id,
                               preset, run_deck)
from filament.vco import SEARCH_BAND

ROOT = Path(__file__).resolve().parents[2]
BODIES = ROOT / "benches" / "model"
LOGIC_TIMEOUT = 600  # s, a hung logic run fails the bench

# OSCILLATOR RUNS
# Kvco from two runs SWING either side of the lock vtune, and the tank at codes 0 and 15 at vdda/2,
# each over one reference cycle with the sampler sampling, since sampling pulls the tank. Each of them
# ends 0.45 ns after its last reference edge is due, because refbuf takes 0.24 ns at slow. Two more
# runs at band 8, one trim code either side of the held one, give the amplitude model of the logic
# bench its slope with the trim code and with the band.
# The loop works on the slope at the lock vtune. At fast the slope over 20 mV either side read 2 % above
# the one over 0.1 V, so SWING is short.
SWING = 0.02
REFERENCE_START = 0.5e-9
# The two trim runs give only the base amplitude, the largest swing after REFERENCE_START, and end 1 ns
# after it: the kick leaves the tank a little above its final amplitude, and in the CI run of a30cbb4 the
# largest swing of every run at every corner fell within that nanosecond.
AMPLITUDE_SPAN = 1e-9
# DETECTOR RUNS
# One run whose base nodes slide by 1/SLIDE of a tank period a cycle gives the sampler's characteristic
# and the zero that the loop locks near. The pump then runs twice with the reference LOCAL before that zero,
# and in the first run the reference moves to LOCAL after it at edge SWITCH_EDGE. The difference of the
# two runs cancels what both carry from the operating point: the charge a cycle that it settles to gives
# Kss as the slope at the zero, where the loop works, and its centre in time gives the loop's delay from
# sample to charge. The second run's last two cycles place the lock point.
SLIDE = 8
DETECTOR_START = 0.3e-9
DETECTOR_STEP = 2e-12
TANK_PERIOD = REFERENCE_PERIOD / RATIO
LOCAL = TANK_PERIOD / 64
SWITCH_EDGE = 4
SWITCH_CYCLES = 8  # sspd's sampling level keeps a share of each sample for several cycles

HOLD_SAMPLE = 0.9e-9  # after the edge, before the track phase

# FLL RUNS
# The pump turns the wrong way with the reference 1.2 ns ahead of fb at tt, so the offsets stay
# within 0.9 ns, the range that the frequency loop meets near lock.
FLL_OFFSETS = np.array([-0.9, -0.75, -0.6, -0.3, 0.3, 0.6, 0.75, 0.9]) * 1e-9
FLL_WINDOW = (5.6e-9, 9.6e-9)  # two reference cycles in steady state

# PEAKDET RUN
# Bisection of the trip in one transient: each pass holds the amplitude under test, then drops to 0.8 of
# it, so every decision is taken rising from below as the sequencer takes it after a trim step.
TRIP_BOUNDS = (0.140, 0.172)  # V a side
TRIP_PASSES = 5
TRIP_START = 12e-9
TRIP_HOLD = 16e-9
TRIP_DROP = 6e-9
# The bisection runs at twice the loop's step: at tt it took the same five decisions as at 1.25 ps in half
# the CPU. The swing at the found amplitude is then read in a run of its own at the loop's step, since at
# 2.5 ps the samples fall on the same 25 phases of every period and the peaks read 0.3 mV low.
TRIP_STEP = 2.5e-12

BIAS_TOLERANCE = 0.05
BIAS_OUTPUTS = 13

# TEMPERATURE SPAN
# The trim runs once, at start-up, so the held code keeps its tail current over the whole range while
# its amplitude moves. The held code's amplitude is measured again at the other end of the range (from
# inside it, at both ends) at the corner's own process, supply and presets. A part trimmed there and
# run here has that much more or less amplitude than the trip, and Kss follows it through the sampler
# and pump of the corner's own temperature. Kss at the other end is printed as well, but the sampler
# and pump there are not the ones that the part sees here.
TEMPERATURE_RANGE = (-40.0, 125.0)
TEMPERATURE_LINE = re.compile(r"^[ \t]*\.temp\b.*$", re.M | re.I)
SPAN_INPUTS = ("kss_ua_per_rad", "base_amp_v", "base_amp_trim_below_v", "amp_trip_v", "base_amp_other_temp_v")

# HELD TRIM
# A trim code held at another temperature reaches the bench through this variable in place of the
# preset, for make trim-temperature. It changes what the bench measures, never the circuit.
TRIM_VARIABLE = "MODEL_BENCH_TRIM"

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", re.M)
TRIM_LINE = re.compile(r"^trim (\d+), amplitude", re.M)
LOCK_LINE = re.compile(r"^after \d+ cycles in lock, band (\d+), vtune (\S+) V", re.M)


# DECKS

def deck(body, control, header=None):
    title, *circuit = (BODIES / f"{body}.sp").read_text().splitlines()
    lines = [title,
             f'.include "{header or os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT / "spice" / "wires.sp"}"',
             *circuit,
             ".control",
             "set num_threads=1",
             *control,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    print(f"deck {name}: {run_deck(folder, name, text, 'deck'):.1f} CPU-s", file=sys.stderr)


def sweep(name, points, setup, analysis, saved):
    """Control lines that run analysis once a point and write NAME_K.raw."""
    return [*setup,
            f"foreach point {' '.join(str(point) for point in range(points))}",
            *("  " + line for line in analysis),
            f"  write {name}_$point[0].raw {saved}",
            "end"]


def picked(vector, points):
    # A vector of one value is a scalar, which ngspice won't index
    return f"const.{vector}[$point]" if points > 1 else f"const.{vector}"


def read_points(folder, name, points):
    return [rawfile.read(folder / f"{name}_{point}.raw") for point in range(points)]


def compose(name, values):
    # Each value is bracketed, because compose reads "-1 -2" as one difference.
    return f"compose {name} values " + " ".join(f"({value:.9g})" for value in values)


# OSCILLATOR

def trim_neighbours(trim):
    """Trim codes one either side of the held one, kept within the DAC."""
    low, high = max(trim - 1, 0), min(trim + 1, 15)
    return (low, low + 1) if high == low else (low, high)


def oscillator_points(code, trim, vtune, corner_vdd):
    stop = REFERENCE_START + REFERENCE_PERIOD + 0.45e-9
    short = REFERENCE_START + AMPLITUDE_SPAN
    low, high = trim_neighbours(trim)
    return [(code, trim, vtune - SWING, stop), (code, trim, vtune + SWING, stop), (0, trim, corner_vdd / 2, stop),
            (15, trim, corner_vdd / 2, stop), (SEARCH_BAND, low, corner_vdd / 2, short),
            (SEARCH_BAND, high, corner_vdd / 2, short)]


def oscillator_deck(points, header=None, name="osc"):
    codes, trims, volts, stops = zip(*points)
    count = len(points)
    analysis = [f"let c = {picked('codes', count)}",
                "let bit3 = floor(c / 8)",
                "let bit2 = floor((c - 8 * bit3) / 4)",
                "let bit1 = floor((c - 8 * bit3 - 4 * bit2) / 2)",
                "let bit0 = c - 8 * bit3 - 4 * bit2 - 2 * bit1",
                "alterparam b3 = $&bit3", "alterparam b2 = $&bit2", "alterparam b1 = $&bit1", "alterparam b0 = $&bit0",
                f"let code_trim = {picked('trims', count)}",
                "alterparam trim = $&code_trim",
                f"let level = {picked('volts', count)}",
                "alterparam vt = $&level",
                f"alterparam tdel = {REFERENCE_START:.6g}",
                "reset",
                f"let stop = {picked('stops', count)}",
                f"tran {STEP:.6g} $&stop 0 {STEP:.6g}"]
    saved = "v(tank_p) v(tank_n) v(base_p) v(base_n) v(ref)"
    setup = ["option method=trap", compose("codes", codes), compose("trims", trims), compose("volts", volts),
             compose("stops", stops)]
    return deck("oscillator", sweep(name, count, setup, analysis, saved), header)


def tank_crossings(vectors):
    return crossings(vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"], 0.0, "falling")


def base_crossings(vectors):
    return crossings(vectors["time"], vectors["v(base_p)"] - vectors["v(base_n)"], 0.0, "falling")


def reference_edges(vectors, vdig, minimum=2):
    edges = crossings(vectors["time"], vectors["v(ref)"], vdig / 2, "rising")
    if len(edges) < minimum:
        raise MeasurementError(f"{len(edges)} reference edges in a run, at least {minimum} are needed")
    return edges


def tank_frequency(vectors, vdig):
    """Mean tank frequency between the first and last reference edges, free of the trap error."""
    edges = reference_edges(vectors, vdig)
    measured = frequency(edges_in_window(tank_crossings(vectors), edges[0], edges[-1]))
    return float(trap_corrected(measured, STEP))


def base_amplitude(vectors):
    late = vectors["time"] >= REFERENCE_START
    return float(np.max(np.abs(vectors["v(base_p)"][late] - vectors["v(base_n)"][late])) / 2)


def base_level(vectors):
    """Mean level of the base nodes, which sets the sampler's followers as it does in the IP."""
    late = vectors["time"] >= REFERENCE_START
    return float(np.mean(vectors["v(base_p)"][late] + vectors["v(base_n)"][late]) / 2)


def base_lag(vectors):
    """Falling crossing of the base nodes after that of the tank, within half a tank period."""
    late = vectors["time"] >= REFERENCE_START
    base = base_crossings(vectors)
    base = base[base >= vectors["time"][late][0]]
    phase, period = edge_phases(base[1:-1], tank_crossings(vectors))
    return float(np.mean(wrapped_time(phase, period)))


def oscillator_figures(runs, vdig):
    low, high = runs[:2]
    frequencies = [tank_frequency(vectors, vdig) for vectors in runs[:4]]
    return {"kvco_mhz_per_v": (frequencies[1] - frequencies[0]) / (2 * SWING) * 1e-6,
            "base_amp_v": (base_amplitude(low) + base_amplitude(high)) / 2,
            "base_lag_ps": (base_lag(low) + base_lag(high)) / 2 * 1e12,
            "base_level_v": (base_level(low) + base_level(high)) / 2,
            "f_code0_ghz": frequencies[2] * 1e-9,
            "f_code15_ghz": frequencies[3] * 1e-9,
            "f_swing_low_ghz": frequencies[0] * 1e-9,
            "f_swing_high_ghz": frequencies[1] * 1e-9,
            "base_amp_trim_low_v": base_amplitude(runs[4]),
            "base_amp_trim_high_v": base_amplitude(runs[5])}


def amplitude_model(code, trim, held, low, high):
    """Amplitude of the logic bench's oscillator model, a0 (1 + s trim) (1 + b (band - 8)), from the
    amplitude at band 8 at the trim codes low and high and the held amplitude at the lock code.

    low and high are (trim code, amplitude) pairs."""
    (trim_low, amp_low), (trim_high, amp_high) = low, high
    if trim_high <= trim_low or amp_low <= 0 or amp_high <= 0 or held <= 0:
        raise MeasurementError(f"no amplitude model from {amp_low:g} V at trim {trim_low} and {amp_high:g} V at "
                               f"trim {trim_high}, {held:g} V held")
    ratio = amp_high / amp_low
    slope = (ratio - 1) / (trim_high - ratio * trim_low)
    base = amp_low / (1 + slope * trim_low)
    if base <= 0 or 1 + slope * trim <= 0:
        raise MeasurementError(f"the amplitude model's fit gives {base:g} V at trim 0 and a slope of {slope:g} a unit")
    band_slope = 0.0 if code == SEARCH_BAND else (held / (base * (1 + slope * trim)) - 1) / (code - SEARCH_BAND)
    return {"amp_trim0_band8_v": base, "amp_slope_per_trim": slope, "amp_slope_per_band": band_slope}


# DETECTOR AND PUMP

def detector_deck(name, amplitude, level, vtune, source_frequency, delays, stops, shifts=None, header=None):
    """One run a reference delay, each to its own stop, run k moving its edges by shifts[k] from edge
    SWITCH_EDGE on."""
    delays, stops = list(delays), list(stops)
    shifts = [0.0] * len(delays) if shifts is None else list(shifts)
    analysis = [f"let delay = {picked('delays', len(delays))}",
                f"let shift = {picked('shifts', len(delays))}",
                f"let stop = {picked('stops', len(delays))}",
                "alterparam tdel = $&delay",
                "alterparam shift = $&shift",
                "reset",
                f"tran {DETECTOR_STEP:.6g} $&stop 0 {DETECTOR_STEP:.6g}"]
    setup = ["option method=trap", f"alterparam amp = {amplitude:.6g}", f"alterparam base = {level:.6g}",
             f"alterparam vt = {vtune:.6g}",
             f"alterparam fsrc = {source_frequency:.9g}", f"alterparam switch_edge = {SWITCH_EDGE}",
             compose("delays", delays), compose("shifts", shifts), compose("stops", stops)]
    saved = "v(base_p) v(base_n) v(ref) v(hold_p) v(hold_n) i(vpump)"
    return deck("detector", sweep(name, len(delays), setup, analysis, saved), header)


def sampler_source():
    return (RATIO + 1 / SLIDE) / REFERENCE_PERIOD


def sampler_deck(amplitude, level, vtune, header=None):
    stop = DETECTOR_START + (SLIDE - 1) * REFERENCE_PERIOD + 1.4e-9
    return detector_deck("sampler", amplitude, level, vtune, sampler_source(), [DETECTOR_START], [stop], header=header)


def held_samples(vectors, edges):
    return values_after(vectors["time"], vectors["v(hold_p)"] - vectors["v(hold_n)"], edges, HOLD_SAMPLE)


def sampler_figures(vectors, vdig):
    """Sampler fit against the base phase, and what places the reference edge on a given phase."""
    edges = reference_edges(vectors, vdig, SLIDE)[:SLIDE]
    base = base_crossings(vectors)
    phase, _ = edge_phases(edges, base)
    fit, slope = sampler(phase, held_samples(vectors, edges))

    # base crossings after those of the source, and the reference buffer's delay
    ideal = (np.round(base * sampler_source() - 0.5) + 0.5) / sampler_source()
    lag = float(np.mean(base - ideal))
    buffer_delay = float(edges[0] - DETECTOR_START - SOURCE_DELAY)
    return fit, slope, lag, buffer_delay


def pump_delay(fit, lag, buffer_delay):
    """tdel of the pump runs, LOCAL before the held zero."""
    zero, _ = falling_zero(*fit)
    crossing = TANK_PERIOD / 2 + lag + (zero % (2 * np.pi)) / (2 * np.pi) * TANK_PERIOD - LOCAL
    delay = crossing - SOURCE_DELAY - buffer_delay
    return delay + TANK_PERIOD * np.ceil((DETECTOR_START - delay) / TANK_PERIOD)


def pump_deck(amplitude, level, vtune, delay, header=None):
    """Both pump runs from tdel delay, the first moving its reference by 2 LOCAL at SWITCH_EDGE."""
    stop = delay + (SWITCH_EDGE + SWITCH_CYCLES) * REFERENCE_PERIOD + 0.45e-9
    return detector_deck("pump", amplitude, level, vtune, RATIO / REFERENCE_PERIOD, [delay, delay], [stop, stop],
                         [2 * LOCAL, 0.0], header)


def detector_figures(fit, slope, runs, vdig, lag):
    """Kss, the lock phase and the loop's delay from the switching run and the held one."""
    count = SWITCH_EDGE + SWITCH_CYCLES + 1
    switched, held = runs
    edges = reference_edges(switched, vdig, count)[:count]
    difference = switched["i(vpump)"] - np.interp(switched["time"], held["time"], held["i(vpump)"])
    delay, charge = charge_delay(switched["time"], difference, edges, SWITCH_EDGE)

    # charge a cycle against the tank phase at the reference edge, and where it crosses zero
    per_rad = charge / (2 * np.pi * 2 * LOCAL / TANK_PERIOD)
    if per_rad >= 0:
        raise MeasurementError(f"a later reference gives {charge * 1e15:.3g} fC more a cycle, so the detector "
                               "would speed the tank up")
    held_edges = reference_edges(held, vdig, count)[:count]
    standing = float(np.mean(cycle_charges(held["time"], held["i(vpump)"], held_edges)[-2:]))
    zero, _ = falling_zero(*fit)
    lock = zero - 2 * np.pi * LOCAL / TANK_PERIOD - standing / per_rad
    lock_time = wrapped_time(2 * np.pi * (wrapped_time(lock, TANK_PERIOD) + lag) / TANK_PERIOD, TANK_PERIOD)
    return {"a_s_v": slope, "kss_ua_per_rad": -per_rad / REFERENCE_PERIOD * 1e6,
            "lock_phase_ps": float(lock_time) * 1e12, "loop_delay_ns": delay * 1e9}


# LOOP FILTER

def filter_deck():
    control = ["ac dec 20 100k 2G",
               "let zr = real(-1 / i(vac))",
               "let zi = imag(-1 / i(vac))",
               "let hz = real(frequency)",
               "setplot new",
               "let frequency = ac1.hz",
               "let zr = ac1.zr",
               "let zi = ac1.zi",
               "settype frequency frequency",
               "settype impedance zr zi",
               "write filter.raw frequency zr zi"]
    return deck("filter", control)


def filter_figures(vectors):
    r1, c1, c2 = filter_elements(vectors["frequency"], vectors["zr"] + 1j * vectors["zi"])
    return {"r1_kohm": r1 * 1e-3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12}


# FREQUENCY LOOP PUMP

def fll_deck():
    analysis = ["let offset = const.offsets[$point]",
                "alterparam offset = $&offset",
                "reset",
                "tran 10p 10n 0 10p"]
    return deck("fll", sweep("fll", len(FLL_OFFSETS), [compose("offsets", FLL_OFFSETS)], analysis, "i(vpump)"))


def window_charge(vectors, window=FLL_WINDOW, cycles=2):
    return float(cycle_charges(vectors["time"], vectors["i(vpump)"], np.array(window))[0]) / cycles


def fll_figures(runs):
    sides = dead_zone(FLL_OFFSETS, [window_charge(vectors) for vectors in runs])
    (up_edge, up_current), (dn_edge, dn_current) = sides["up"], sides["dn"]
    return {"dz_pump_ua": (up_current + dn_current) / 2 * 1e6, "dead_zone_ps": (up_edge + dn_edge) / 2 * 1e12,
            "dz_up_ua": up_current * 1e6, "dz_dn_ua": dn_current * 1e6,
            "dead_zone_up_ps": up_edge * 1e12, "dead_zone_dn_ps": dn_edge * 1e12}


# BIAS START

def peakdet_deck(vdig):
    low, high = TRIP_BOUNDS
    stop = TRIP_START + (TRIP_PASSES + 1) * (TRIP_HOLD + TRIP_DROP)
    control = ["option method=trap",
               f"let low = {low}", f"let high = {high}", "let pass = 0", "let midpoint = 0",
               f"let next = {TRIP_START:.6g}",
               f"alter venv dc = {low}",
               "stop when time = $&next",
               f"tran {TRIP_STEP:.6g} {stop:.6g} 0 {TRIP_STEP:.6g}",
               f"while const.pass < {TRIP_PASSES}",
               "  let try = (const.low + const.high) / 2",
               "  alter venv dc = $&try",
               f"  let const.next = const.next + {TRIP_HOLD:.6g}",
               "  let next = const.next",
               "  stop when time = $&next",
               "  resume",
               "  let out = v(amp_high)[length(time) - 1]",
               f"  if out > {vdig / 2:.6g}",
               "    let const.high = try",
               "  else",
               "    let const.low = try",
               "  end",
               "  let below = 0.8 * try",
               "  alter venv dc = $&below",
               f"  let const.next = const.next + {TRIP_DROP:.6g}",
               "  let next = const.next",
               "  stop when time = $&next",
               "  resume",
               "  let const.pass = const.pass + 1",
               "end",
               "",
               "* The base amplitude itself, behind the sources' 100 ohm and peakdet's input, at the midpoint",
               "let const.midpoint = (const.low + const.high) / 2",
               "alter venv dc = $&const.midpoint",
               "delete all",
               f"tran {STEP:.6g} {TRIP_HOLD:.6g} 0 {STEP:.6g}",
               "let difference = v(base_p) - v(base_n)",
               "let swing = -1",
               f"meas tran swing pp difference from={TRIP_HOLD - 4e-9:.6g} to={TRIP_HOLD:.6g}",
               "let trip_v = swing / 4",
               'echo "trip_v = $&trip_v"']
    return deck("peakdet", control)


def peakdet_figures(log):
    found = parse_figures(log).get("trip_v")
    low, high = TRIP_BOUNDS
    if found is None or not low * 0.9 < found < high * 1.1:
        raise MeasurementError(f"peakdet's trip run gave {found}, outside {low:g} to {high:g} V")
    return {"amp_trip_v": found}


def bias_deck():
    saved = " ".join(["v(bias_en)", "v(vb)", *(f"i(v{index})" for index in range(1, BIAS_OUTPUTS + 1))])
    # 3 us, because peakdet's 25 uA output still moved by 2.5 % over the last tenth of 1.5 us at fast.
    return deck("bias", ["tran 1n 3u 0 1n", f"write bias.raw {saved}"])


def bias_figures(vectors, vdig):
    time = vectors["time"]
    enabled = crossings(time, vectors["v(bias_en)"], vdig / 2, "rising")
    if len(enabled) != 1:
        raise MeasurementError(f"bias_en rises {len(enabled)} times, once is expected")
    signals = [vectors["v(vb)"], *(vectors[f"i(v{index})"] for index in range(1, BIAS_OUTPUTS + 1))]
    return {"bias_start_ns": max(settling_time(time, signal, enabled[0], BIAS_TOLERANCE) for signal in signals) * 1e9}


# TEMPERATURE SPAN

def header_temperature(text):
    found = TEMPERATURE_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the header holds {len(found)} .temp lines, exactly one is expected")
    fields = found[0].split()
    try:
        return float(fields[1])
    except (IndexError, ValueError):
        raise BenchError(f"the header's line {found[0].strip()!r} gives no temperature") from None


def header_at(text, temperature):
    """The header with its one .temp line moved to temperature."""
    header_temperature(text)
    return TEMPERATURE_LINE.sub(f".temp {temperature:g}", text)


def other_ends(temperature, ends=TEMPERATURE_RANGE):
    """Ends of the temperature range away from temperature, both from inside it."""
    low, high = ends
    if not low <= temperature <= high:
        raise BenchError(f"the corner's {temperature:g} C lies outside the range of {low:g} to {high:g} C")
    return [end for end in ends if not np.isclose(end, temperature)]


def kss_span(kss_held, amp_held, amp_below, amp_trip, drift):
    """Kss from one trim step under the trip, less the drift, to the trip, plus the drift."""
    if not all(np.isfinite(value) and value > 0 for value in (kss_held, amp_held, amp_below, amp_trip)):
        raise MeasurementError(f"no Kss span from Kss {kss_held:g} and amplitudes {amp_held:g}, {amp_below:g} "
                               f"and {amp_trip:g} V")
    if not np.isfinite(drift):
        raise MeasurementError(f"no Kss span with a drift of {drift}")
    step = 1 - amp_below / amp_held
    if not 0 < step < 1:
        raise MeasurementError(f"the code below the held one reads {amp_below:g} V against {amp_held:g} V, "
                               "so the trim takes no step down")
    low = kss_held * (amp_trip / amp_held) * (1 - step) * (1 - abs(drift))
    high = kss_held * (amp_trip / amp_held) * (1 + abs(drift))
    return low, high


def held_code_gains(folder, header, code, trim, vtune, vdig):
    """Base amplitude and Kss of the held codes at vtune, through the header given."""
    run(folder, "oscillator", oscillator_deck([(code, trim, vtune, REFERENCE_START + AMPLITUDE_SPAN)], header))
    vectors = read_points(folder, "osc", 1)[0]
    amplitude = base_amplitude(vectors)
    gains = detector_gains(folder, amplitude, base_level(vectors), vtune, base_lag(vectors), vdig, header)
    return amplitude, gains["kss_ua_per_rad"]


def temperature_span(folder, code, trim, vtune, vdig, kss_held, amp_held):
    """The held band's code below the held trim, and the held code's amplitude at the range's other end.

    From inside the range both ends are run and the larger change of amplitude is kept."""
    if trim == 0:
        raise MeasurementError("trim code 0 has no code below it, so the Kss span has no low end")
    if not np.isfinite(kss_held) or kss_held <= 0:
        raise MeasurementError(f"the held code's Kss is {kss_held}, so the span has no reference")
    if not np.isfinite(amp_held) or amp_held <= 0:
        raise MeasurementError(f"the held code's amplitude is {amp_held}, so the span has no reference")
    before = children_cpu()

    # Code below, at the held band and vtune
    run(folder, "trim_below", oscillator_deck([(code, trim - 1, vtune, REFERENCE_START + AMPLITUDE_SPAN)],
                                              name="below"))
    found = {"base_amp_trim_below_v": base_amplitude(read_points(folder, "below", 1)[0])}

    # Other ends, each in a folder of its own with the header's .temp moved
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    ends = []
    for temperature in other_ends(header_temperature(header)):
        place = folder / f"temp_{temperature:g}"
        place.mkdir(exist_ok=True)
        moved = place / "header.spice"
        moved.write_text(header_at(header, temperature))
        amplitude, kss = held_code_gains(place, moved, code, trim, vtune, vdig)
        drift = amplitude / amp_held - 1
        print(f"span at {temperature:g} C: base amplitude {amplitude:.6g} V ({100 * drift:+.3f} %), "
              f"Kss {kss:.6g} uA/rad", file=sys.stderr)
        ends.append((abs(drift), temperature, amplitude, kss, kss / kss_held - 1))
    _, temperature, amplitude, kss, drift = max(ends)
    return found | {"span_temp_c": temperature, "base_amp_other_temp_v": amplitude,
                    "kss_other_temp_ua_per_rad": kss, "kss_drift_pct": 100 * drift,
                    "span_cpu_seconds": children_cpu() - before}


def span_figures(figures, parameters):
    """The Kss span and the loop model's bandwidth and margin at both of its ends."""
    missing = [name for name in SPAN_INPUTS if name not in figures]
    if missing:
        raise MeasurementError(f"the Kss span has no {', '.join(missing)}")
    drift = figures["base_amp_other_temp_v"] / figures["base_amp_v"] - 1
    low, high = kss_span(figures["kss_ua_per_rad"], figures["base_amp_v"], figures["base_amp_trim_below_v"],
                         figures["amp_trip_v"], drift)
    found = {"trim_step_pct": 100 * (1 - figures["base_amp_trim_below_v"] / figures["base_amp_v"]),
             "amp_drift_pct": 100 * drift, "kss_span_low_ua_per_rad": low, "kss_span_high_ua_per_rad": high}
    for end, kss in (("low", low), ("high", high)):
        loop = loop_figures(replace(parameters, kss=kss * 1e-6))
        found |= {f"span_bandwidth_{end}_mhz": loop["bandwidth_mhz"],
                  f"span_phase_margin_{end}_deg": loop["phase_margin_deg"]}
    return found


# COLD START

def plusargs(figures, corner_vdd):
    names = ("f_code0_ghz", "f_code15_ghz", "kvco_mhz_per_v", "kss_ua_per_rad", "lock_phase_ps", "r1_kohm",
             "c1_pf", "c2_pf", "dz_pump_ua", "dead_zone_ps", "bias_start_ns", "amp_trim0_band8_v",
             "amp_slope_per_trim", "amp_slope_per_band", "amp_trip_v")
    return [f"+{name}={figures[name]:.6g}" for name in names] + [f"+vdda_v={corner_vdd:.6g}", "+case=normal"]


def parse_figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{name} = {value!r} is not a number") from None
    return found


def logic_figures(text):
    found = parse_figures(text)
    for name in ("cold_start_us", "failures"):
        if name not in found or not np.isfinite(found[name]):
            raise BenchError(f"the logic bench printed no {name}")
    if found["failures"] != 0:
        raise BenchError(f"the logic bench reports {found['failures']:g} failures in its normal case")
    if found["cold_start_us"] <= 0:
        raise BenchError(f"the logic bench gives a cold start of {found['cold_start_us']:g} us")
    return found["cold_start_us"]


def logic_trim(text):
    """Trim code that the sequencer holds in lock, from the logic bench's report of its normal case."""
    found = TRIM_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the logic bench reported the held trim code {len(found)} times, once is expected")
    return int(found[0])


def logic_lock(text):
    """Band code and vtune in lock, from the logic bench's report of its normal case."""
    found = LOCK_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the logic bench reported the lock state {len(found)} times, once is expected")
    band, vtune = found[0]
    try:
        return int(band), float(vtune)
    except ValueError:
        raise BenchError(f"the logic bench reported vtune {vtune!r} in lock, not a number") from None


def logic_sources(bench, rtl, models):
    if not bench.is_file():
        raise BenchError(f"the logic bench {bench} is not there, so no cold start is computed")
    sources = sorted(rtl.glob("*.sv"))
    if not (rtl / "txpll_logic.sv").is_file():
        raise BenchError(f"no txpll_logic.sv in {rtl}, so no cold start is computed")
    return [bench, *sorted(models.glob("*.sv")), *sources]


def cold_start(folder, arguments, bench, rtl, models):
    compiled = folder / "logic_tb.vvp"
    sources = logic_sources(bench, rtl, models)
    steps = (["iverilog", "-g2012", "-I", str(Path(bench).parent), "-s", "logic_tb", "-o", str(compiled),
              *map(str, sources)],
             ["vvp", "-n", str(compiled), *arguments])
    for name, command in zip(("compile", "run"), steps):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=LOGIC_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the logic bench {name} took over {LOGIC_TIMEOUT} s") from None
        (folder / f"logic_{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"the logic bench {name} failed (exit {done.returncode}); see {folder}/logic_{name}.log")
    return logic_figures(done.stdout)


# MAIN

# LOOP GAINS
# The loop bench measures the same gains at its corner for its phase-step comparison.

def loop_gains(folder, code, trim, vtune, corner_vdd, vdig):
    """Oscillator, sampler and pump at the IP's own base amplitude at the corner."""
    points = oscillator_points(code, trim, vtune, corner_vdd)
    run(folder, "oscillator", oscillator_deck(points))
    found = oscillator_figures(read_points(folder, "osc", len(points)), vdig)
    low, high = trim_neighbours(trim)
    found |= amplitude_model(code, trim, found["base_amp_v"], (low, found["base_amp_trim_low_v"]),
                             (high, found["base_amp_trim_high_v"]))
    return found | detector_gains(folder, found["base_amp_v"], found["base_level_v"], vtune,
                                  found["base_lag_ps"] * 1e-12, vdig)


def detector_gains(folder, amplitude, level, vtune, base_lag_s, vdig, header=None):
    """Sampler and pump at the base amplitude and level given: A_s, Kss, the lock phase and the loop's delay."""
    run(folder, "sampler", sampler_deck(amplitude, level, vtune, header))
    fit, slope, lag, buffer_delay = sampler_figures(rawfile.read(folder / "sampler_0.raw"), vdig)
    run(folder, "pump", pump_deck(amplitude, level, vtune, pump_delay(fit, lag, buffer_delay), header))
    return detector_figures(fit, slope, read_points(folder, "pump", 2), vdig, base_lag_s)


def filter_values(folder):
    run(folder, "filter", filter_deck())
    return filter_figures(rawfile.read(folder / "filter.raw"))


def loop_parameters(figures):
    return LoopParameters(kvco=2 * np.pi * figures["kvco_mhz_per_v"] * 1e6, kss=figures["kss_ua_per_rad"] * 1e-6,
                          r1=figures["r1_kohm"] * 1e3, c1=figures["c1_pf"] * 1e-12, c2=figures["c2_pf"] * 1e-12,
                          delay=figures["loop_delay_ns"] * 1e-9)


def held_trim(environ, preset_trim):
    """The preset trim code, or the one in MODEL_BENCH_TRIM."""
    if TRIM_VARIABLE not in environ:
        return preset_trim
    text = environ[TRIM_VARIABLE]
    try:
        trim = int(text)
    except ValueError:
        raise PresetError(f"{TRIM_VARIABLE} is {text!r}, not a trim code") from None
    if not 0 <= trim <= 15:
        raise PresetError(f"{TRIM_VARIABLE} is {trim}, not a code of 0 to 15")
    print(f"trim code {trim} from {TRIM_VARIABLE} in place of the preset {preset_trim}", file=sys.stderr)
    return trim


def arguments(argv):
    parser = argparse.ArgumentParser(prog="filament.modelbench", description="Loop gains at a corner and the loop model.")
    parser.add_argument("--logic-bench", type=Path, default=ROOT / "benches" / "logic" / "logic_tb.sv")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl")
    parser.add_argument("--models", type=Path, default=ROOT / "models")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDIG"):
        if name not in os.environ:
            sys.exit(f"filament.modelbench: {name} is not set; run it through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    vdig = float(os.environ["SIGNOFF_VDIG"])
    try:
        values = preset(corner_id())
    except (OSError, PresetError) as failure:
        sys.exit(f"filament.modelbench: {failure}")
    try:
        trim = held_trim(os.environ, values["trim"])
    except PresetError as failure:
        sys.exit(f"filament.modelbench: {failure}")
    code, vtune = values["band"], values["vtune"]

    def loop():
        return loop_gains(folder, code, trim, vtune, corner_vdd, vdig)

    def filter_run():
        return filter_values(folder)

    def bias_run():
        run(folder, "bias", bias_deck())
        return bias_figures(rawfile.read(folder / "bias.raw"), vdig)

    def peakdet_run():
        run(folder, "peakdet", peakdet_deck(vdig))
        return peakdet_figures((folder / "peakdet.log").read_text())

    def span_run():
        if "kss_ua_per_rad" not in figures or "base_amp_v" not in figures:
            raise MeasurementError("the held code's Kss or amplitude is missing, so the span has no reference")
        return temperature_span(folder, code, trim, vtune, vdig, figures["kss_ua_per_rad"], figures["base_amp_v"])

    def fll_run():
        run(folder, "fll", fll_deck())
        return fll_figures(read_points(folder, "fll", len(FLL_OFFSETS)))

    # Every part runs even after one has failed, so that a failed corner still shows what it measured
    figures, failures = {"band_code": code, "trim_code": trim, "vtune_lock_v": vtune}, []
    for name, part in (("oscillator and detector", loop), ("loop filter", filter_run), ("bias start", bias_run),
                       ("frequency pump", fll_run), ("amplitude trip", peakdet_run), ("temperature span", span_run)):
        try:
            figures |= part()
        except (OSError, KeyError, ValueError, BenchError, MeasurementError) as failure:
            failures.append(f"{name}: {failure}")
    try:
        parameters = loop_parameters(figures)
        figures |= loop_figures(parameters)
    except KeyError:
        failures.append("loop model: a gain factor is missing")
        parameters = None
    except ModelError as failure:
        failures.append(f"loop model: {failure}")
        parameters = None
    if parameters is not None:
        try:
            figures |= span_figures(figures, parameters)
        except (MeasurementError, ModelError) as failure:
            failures.append(f"Kss span: {failure}")
    figures["spice_cpu_seconds"] = children_cpu()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    if failures:
        sys.exit("filament.modelbench: " + "; ".join(failures))

    try:
        figures["cold_start_us"] = cold_start(folder, plusargs(figures, corner_vdd), options.logic_bench,
                                              options.rtl, options.models)
    except (OSError, BenchError, MeasurementError) as failure:
        sys.exit(f"filament.modelbench: {failure}")
    print(f"cold_start_us = {figures['cold_start_us']:.6g}")
    try:
        report = (folder / "logic_run.log").read_text()
        band, vtune_lock = logic_lock(report)
        print(f"trim_code_logic = {logic_trim(report)}")
        print(f"band_code_logic = {band}")
        print(f"vtune_logic_v = {vtune_lock:.6g}")
    except (OSError, BenchError) as failure:
        sys.exit(f"filament.modelbench: {failure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
