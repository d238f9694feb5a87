import argparse
import re
import sys
from pathlib import Path

import numpy as np

CODES = 16
POINTS = 4
WINDOW = (0.5, 2.0)  # volts, the pumps' compliance
TARGET_GHZ = 16.0
GROWTH = 20  # least tank amplitude at the end over that just after the kick
SETTLED = 0.01  # largest change of the amplitude between the last two windows
SETTLED_MHZ = 5  # largest change of the frequency between them
KICK_MAX_V = 0.01
QUANTITIES = ("vtune_v", "freq_ghz", "prior_freq_ghz", "kick_amp_v", "prior_amp_v", "tank_amp_v", "base_amp_v",
              "vce_max_v", "vbc_max_v", "supply_ma", "length_ns")
MARGIN_QUANTITIES = ("fres_ghz", "gfull_ms", "ghalf_ms", "half_ratio", "gcut_ms", "cut_ratio")
LINE = re.compile(r"^([ta])(\d+)_([a-z_]+)_c(\d+)\s*=\s*(\S*)\s*$")
STEP = re.compile(r"^step_ps\s*=\s*(\S+)\s*$")
NAN_MESSAGE = "The temperature limiting function received NaN"
ERROR = re.compile(r"^(Error|ERROR)\b|simulation\(s\) aborted|Transient solution failed|timestep too small")


class LogError(ValueError):
    pass


# LOG

def read_points(text, codes=CODES):
    """Sweep and margin points of the VCO bench log, with the time step of the transients."""
    try:
        return parse(text, codes)
    except LogError as error:
        if NAN_MESSAGE in text:
            raise LogError(f"{error}; ngspice printed \"{NAN_MESSAGE}\" {nan_position(text)}") from None
        raise


def nan_position(text):
    """Where the NaN message stands among the points, by the first point printed after it."""
    after = text[text.index(NAN_MESSAGE):]
    for line in after.splitlines():
        match = LINE.match(line.strip())
        if match:
            kind = "margin run" if match[1] == "a" else "transient"
            return f"before the {kind} of code {int(match[4])} at point {match[2]}"
    return "after the last point"


def parse(text, codes):
    sweep, margin, step = {}, {}, None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if ERROR.search(stripped):
            raise LogError(f"line {number}: ngspice reported {stripped!r}")
        step_match = STEP.match(stripped)
        if step_match:
            step = number_of(step_match[1], number, "step_ps")
            continue
        match = LINE.match(stripped)
        if not match:
            continue
        kind, point, quantity, code = match[1], int(match[2]), match[3], int(match[4])
        known = QUANTITIES if kind == "t" else MARGIN_QUANTITIES
        if quantity not in known:
            raise LogError(f"line {number}: unknown quantity {quantity}")
        if code >= codes:
            raise LogError(f"line {number}: code {code} is beyond the {codes} codes expected")
        if point >= POINTS:
            raise LogError(f"line {number}: point {point} is beyond the {POINTS} vtune points")
        value = number_of(match[5], number, f"{quantity} of code {code}")
        (sweep if kind == "t" else margin)[(quantity, code, point)] = value
    if not sweep:
        raise LogError("the log holds no sweep points")
    if step is None or not 0 < step < 10:
        raise LogError("the log gives no transient step (step_ps)")

    measured = np.zeros((codes, POINTS), dtype=bool)
    for _, code, point in sweep:
        measured[code, point] = True
    ends = [(code, point) for code in range(codes) for point in (0, POINTS - 1) if not measured[code, point]]
    if ends:
        raise LogError(f"{len(ends)} window ends missing from the log, first code {ends[0][0]} point {ends[0][1]}")
    missing = [(quantity, code, point) for quantity in QUANTITIES for code in range(codes)
               for point in range(POINTS) if measured[code, point] and (quantity, code, point) not in sweep]
    if missing:
        listed = ", ".join(f"t{point}_{quantity}_c{code:02d}" for quantity, code, point in missing[:5])
        raise LogError(f"{len(missing)} values missing from the log, first {listed}")
    table = {quantity: np.array([[sweep.get((quantity, code, point), np.nan) for point in range(POINTS)]
                                 for code in range(codes)]) for quantity in QUANTITIES}
    table["freq_ghz"] = trap_corrected(table["freq_ghz"], step)
    table["prior_freq_ghz"] = trap_corrected(table["prior_freq_ghz"], step)

    margin_points = [(codes - 1, point) for point in (0, POINTS - 1)]
    absent = [(quantity, code, point) for code, point in margin_points for quantity in MARGIN_QUANTITIES
              if (quantity, code, point) not in margin]
    if absent:
        quantity, code, point = absent[0]
        raise LogError(f"{len(absent)} margin values missing from the log, first a{point}_{quantity}_c{code:02d}")
    table["margin"] = {key: [margin[(quantity, *key)] for quantity in MARGIN_QUANTITIES] for key in margin_points}
    check_sweep(table)
    return table


def number_of(text, line, name):
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"line {line}: {name} is {text!r}, not a number") from None
    if not np.isfinite(value):
        raise LogError(f"line {line}: {name} is {text}")
    return value


def check_sweep(table):
    measured = ~np.isnan(table["vtune_v"])
    vtune = table["vtune_v"][measured]
    grid = np.broadcast_to(np.linspace(*WINDOW, POINTS), measured.shape)[measured]
    if np.any(vtune < 0):
        raise LogError("a vtune value is negative, its measurement failed")
    if np.any(np.abs(vtune - grid) > 1e-3):
        raise LogError(f"the vtune points are not {np.linspace(*WINDOW, POINTS)} V")
    for quantity in ("freq_ghz", "prior_freq_ghz"):
        frequency = table[quantity][measured]
        if np.any(frequency <= 1) or np.any(frequency >= 100):
            raise LogError(f"{quantity} lies outside 1 to 100 GHz, the bench did not oscillate")
    for quantity in ("kick_amp_v", "prior_amp_v", "tank_amp_v", "base_amp_v", "supply_ma", "length_ns"):
        if np.any(table[quantity][measured] <= 0):
            raise LogError(f"{quantity} is not positive at every point, its measurement failed")
    for quantity in ("vce_max_v", "vbc_max_v"):
        if np.any(np.abs(table[quantity][measured]) >= 5):
            raise LogError(f"{quantity} lies beyond 5 V, its measurement failed")
    if np.any(table["kick_amp_v"][measured] > KICK_MAX_V):
        raise LogError(f"the tank starts above {KICK_MAX_V * 1e3:g} mV a side, so the kick is not a small one")
    for (code, point), (frequency, g_full, g_half, half, g_cut, cut) in table["margin"].items():
        if not 1 < frequency < 100:
            raise LogError(f"no tank resonance in the margin run of code {code} at point {point}")
        if max(abs(g_full), abs(g_half), abs(g_cut)) > 1e3:
            raise LogError(f"the tank conductance of code {code} at point {point} was not measured")
        if not 0.4 < half < 0.6 or not 0 < cut < 0.1:
            raise LogError(f"the tail of code {code} at point {point} was cut to {half:g} and {cut:g} of its "
                           "current, not to about a half and near 0")


def growth_failures(table):
    """Points whose tank did not grow from the kick to a settled amplitude."""
    failures = []
    for code, point in zip(*np.nonzero(~np.isnan(table["vtune_v"]))):
        kick = table["kick_amp_v"][code, point]
        prior = table["prior_amp_v"][code, point]
        final = table["tank_amp_v"][code, point]
        drift = (table["freq_ghz"][code, point] - table["prior_freq_ghz"][code, point]) * 1e3
        if final < GROWTH * kick or abs(final - prior) > SETTLED * final or abs(drift) > SETTLED_MHZ:
            failures.append(f"code {code} at {table['vtune_v'][code, point]:g} V "
                            f"({kick * 1e3:.3g} mV after the kick, {prior * 1e3:.3g} then {final * 1e3:.3g} mV "
                            f"at {table['length_ns'][code, point]:.3g} ns, frequency moving {drift:.1f} MHz)")
    return failures


# FIGURES

def trap_corrected(frequency_ghz, step_ps):
    """Tank frequency with trap's phase error at the fixed step taken out, tan(pi f h) / (pi h)."""
    step = step_ps * 1e-12
    return np.tan(np.pi * np.asarray(frequency_ghz) * 1e9 * step) / (np.pi * step) * 1e-9


def startup_margin(g_full, g_half, half, g_cut, cut):
    """Tail current over the critical one, at which the tank conductance at resonance crosses zero.

    The conductance is interpolated linearly in the tail current between the runs at the cut, the
    half and the full tail, and extrapolated beyond the full tail when the pair never overcomes the loss.
    """
    if g_cut <= 0:
        raise LogError(f"tank conductance {g_cut:g} mS with the tail cut to {cut:g} shows no loss")
    ratios, conductances = (cut, half, 1.0), (g_cut, g_half, g_full)
    for segment in range(2):
        g0, g1 = conductances[segment], conductances[segment + 1]
        if g0 > 0 >= g1:
            r0, r1 = ratios[segment], ratios[segment + 1]
            return 1 / (r0 + (r1 - r0) * g0 / (g0 - g1))
    if g_half <= g_full:
        raise LogError(f"tank conductance {g_half:g} mS at half and {g_full:g} mS at the full tail "
                       "shows no negative conductance of the pair")
    return 1 / (1 + (1 - half) * g_full / (g_half - g_full))


def window_ranges(frequency):
    """Lowest and highest frequency of each code over the measured vtune points."""
    return np.nanmin(frequency, axis=1), np.nanmax(frequency, axis=1)


def overlaps(low, high):
    """Overlap of each pair of adjacent codes in MHz, negative for a gap."""
    low, high = np.asarray(low), np.asarray(high)
    return (np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])) * 1e3


def crossings(vtune, frequency, target):
    """Each crossing of the target along a curve, as (vtune, slope in MHz/V)."""
    found = []
    for segment in range(len(vtune) - 1):
        f0, f1 = frequency[segment], frequency[segment + 1]
        v0, v1 = vtune[segment], vtune[segment + 1]
        if f0 == f1 or not min(f0, f1) <= target <= max(f0, f1):
            continue
        crossing = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
        if WINDOW[0] <= crossing <= WINDOW[1]:
            found.append((crossing, (f1 - f0) / (v1 - v0) * 1e3))
    return found


def lock_point(vtune, frequency, target=TARGET_GHZ):
    """Code whose whole curve reaches the target nearest the middle of the window, its vtune and slope."""
    middle = sum(WINDOW) / 2
    best, nearest_end = None, None
    for code in range(len(frequency)):
        measured = ~np.isnan(vtune[code])
        for crossing, slope in crossings(vtune[code][measured], frequency[code][measured], target):
            if measured.all() and (best is None or abs(crossing - middle) < abs(best[1] - middle)):
                best = (code, crossing, slope)
            if not measured.all() and (nearest_end is None or abs(crossing - middle) < abs(nearest_end[1] - middle)):
                nearest_end = (code, crossing)
    if best is None:
        raise LogError(f"no code with a whole curve reaches {target} GHz inside the vtune window")
    if nearest_end is not None and abs(nearest_end[1] - middle) < abs(best[1] - middle):
        raise LogError(f"code {nearest_end[0]} reaches {target} GHz nearer mid-window than code {best[0]}, "
                       "but only its window ends were run")
    return best


def figures(table):
    failures = growth_failures(table)
    if failures:
        raise LogError(f"{len(failures)} points did not grow from the kick to a settled amplitude: "
                       + "; ".join(failures))
    vtune, frequency = table["vtune_v"], table["freq_ghz"]
    low, high = window_ranges(frequency)
    order = np.argsort((low + high) / 2)
    code, crossing, slope = lock_point(vtune, frequency)
    measured = ~np.isnan(vtune[code])
    margins = [startup_margin(*values[1:]) for values in table["margin"].values()]
    growth = table["tank_amp_v"] / table["kick_amp_v"]
    return {
        "f_min_ghz": low[order[0]],
        "f_max_ghz": high[order[-1]],
        "overlap_min_mhz": overlaps(low, high).min(),
        "kvco_mhz_per_v": slope,
        "lock_code": code,
        "vtune_lock_v": crossing,
        "startup_margin_min": min(margins),
        "growth_min": np.nanmin(growth),
        "vce_max_v": np.nanmax(table["vce_max_v"]),
        "vbc_max_v": np.nanmax(table["vbc_max_v"]),
        "base_amp_min_v": np.nanmin(table["base_amp_v"]),
        "base_amp_max_v": np.nanmax(table["base_amp_v"]),
        "base_amp_lock_v": np.interp(crossing, vtune[code][measured], table["base_amp_v"][code][measured]),
        "tank_amp_min_v": np.nanmin(table["tank_amp_v"]),
        "tank_amp_max_v": np.nanmax(table["tank_amp_v"]),
        "supply_max_ma": np.nanmax(table["supply_ma"]),
        "length_max_ns": np.nanmax(table["length_ns"]),
    }


def code_table(table):
    low, high = window_ranges(table["freq_ghz"])
    gaps = np.append(overlaps(low, high), np.nan)
    growth = np.nanmin(table["tank_amp_v"] / table["kick_amp_v"], axis=1)
    rows = ["code  f_low_ghz  f_high_ghz  overlap_next_mhz  growth_min"]
    rows += [f"{code:4d}  {low[code]:9.3f}  {high[code]:10.3f}  {gaps[code]:16.1f}  {growth[code]:10.1f}"
             for code in range(len(low))]
    rows.append("code  vtune_v  fres_ghz  margin")
    rows += [f"{code:4d}  {table['vtune_v'][code, point]:7.2f}  {values[0]:8.3f}  {startup_margin(*values[1:]):6.2f}"
             for (code, point), values in table["margin"].items()]
    return "\n".join(rows)


def plot_curves(table, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for code in range(len(table["freq_ghz"])):
        measured = ~np.isnan(table["vtune_v"][code])
        axes.plot(table["vtune_v"][code][measured], table["freq_ghz"][code][measured], marker=".", linewidth=0.8,
                  color=plt.cm.viridis(code / max(1, len(table["freq_ghz"]) - 1)))
    axes.axhspan(15.6, 16.4, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("tank frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Bank coverage, overlap, Kvco and start-up from the VCO bench log")
    parser.add_argument("log", type=Path)
    parser.add_argument("--codes", type=int, default=CODES)
    parser.add_argument("--table", action="store_true", help="also print the range of every code")
    parser.add_argument("--plot", type=Path, help="draw the tuning curves to this PNG")
    arguments = parser.parse_args(argv)
    try:
        table = read_points(arguments.log.read_text(errors="replace"), arguments.codes)
        if arguments.table:
            print(code_table(table))
        results = figures(table)
    except (OSError, LogError) as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        plot_curves(table, arguments.plot, f"tuning curves of the 16 codes, {arguments.log.parent.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
