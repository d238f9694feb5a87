import argparse
import re
import sys
from pathlib import Path

import numpy as np

CODES = 16
WINDOW = (0.5, 2.0)  # volts, the pumps' compliance
TARGET_GHZ = 16.0
QUANTITIES = ("vtune_v", "freq_ghz", "tank_amp_v", "base_amp_v", "vce_max_v", "vbc_max_v", "supply_ma")
LINE = re.compile(r"^t(\d+)_([a-z_]+)_c(\d+)\s*=\s*(\S*)\s*$")


class LogError(ValueError):
    pass


# LOG

def read_points(text, codes=CODES):
    """Sweep points of the VCO bench log as {quantity: array[code, point]}."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        point, quantity, code, value = int(match[1]), match[2], int(match[3]), match[4]
        if quantity not in QUANTITIES:
            raise LogError(f"line {number}: unknown quantity {quantity}")
        try:
            number_value = float(value)
        except ValueError:
            raise LogError(f"line {number}: {value!r} is not a number") from None
        if not np.isfinite(number_value):
            raise LogError(f"line {number}: {quantity} of code {code} is {value}")
        found[(quantity, code, point)] = number_value
    if not found:
        raise LogError("the log holds no sweep points")

    points = 1 + max(point for _, _, point in found)
    if points < 4:
        raise LogError(f"{points} vtune points a code, at least 4 are needed")
    missing = [(quantity, code, point) for quantity in QUANTITIES for code in range(codes)
               for point in range(points) if (quantity, code, point) not in found]
    if missing:
        listed = ", ".join(f"t{point}_{quantity}_c{code:02d}" for quantity, code, point in missing[:5])
        raise LogError(f"{len(missing)} values missing from the log, first {listed}")
    extra = [key for key in found if key[1] >= codes]
    if extra:
        raise LogError(f"code {extra[0][1]} is beyond the {codes} codes expected")

    table = {quantity: np.array([[found[(quantity, code, point)] for point in range(points)]
                                 for code in range(codes)]) for quantity in QUANTITIES}
    check_sweep(table)
    return table


def check_sweep(table):
    vtune = table["vtune_v"]
    if np.any(np.diff(vtune, axis=1) <= 0):
        raise LogError("vtune does not rise from point to point")
    if np.any(np.abs(vtune - vtune[0]) > 1e-3):
        raise LogError("the codes were not swept over the same vtune points")
    if vtune[0, 0] > WINDOW[0] + 1e-3 or vtune[0, -1] < WINDOW[1] - 1e-3:
        raise LogError(f"the sweep {vtune[0, 0]:g} to {vtune[0, -1]:g} V does not span the window")
    if np.any(vtune < 0):
        raise LogError("a vtune value is negative, its measurement failed")
    frequency = table["freq_ghz"]
    if np.any(frequency <= 1) or np.any(frequency >= 100):
        raise LogError("a frequency lies outside 1 to 100 GHz, the bench did not oscillate")
    for quantity in ("tank_amp_v", "base_amp_v", "supply_ma"):
        if np.any(table[quantity] <= 0):
            raise LogError(f"{quantity} is not positive at every point, its measurement failed")
    for quantity in ("vce_max_v", "vbc_max_v"):
        if np.any(np.abs(table[quantity]) >= 5):
            raise LogError(f"{quantity} lies beyond 5 V, its measurement failed")


# FIGURES

def window_ranges(vtune, frequency):
    """Lowest and highest frequency of each code over the vtune window."""
    grid = np.linspace(*WINDOW, 301)
    curves = np.array([np.interp(grid, vtune[code], frequency[code]) for code in range(len(frequency))])
    return curves.min(axis=1), curves.max(axis=1)


def overlaps(low, high):
    """Overlap of each pair of adjacent codes in MHz, negative for a gap."""
    return (np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])) * 1e3


def lock_point(vtune, frequency, target=TARGET_GHZ):
    """Code whose curve reaches the target nearest the middle of the window, its vtune and slope."""
    middle = sum(WINDOW) / 2
    best = None
    for code in range(len(frequency)):
        for segment in range(vtune.shape[1] - 1):
            f0, f1 = frequency[code, segment], frequency[code, segment + 1]
            v0, v1 = vtune[code, segment], vtune[code, segment + 1]
            if f0 == f1 or not min(f0, f1) <= target <= max(f0, f1):
                continue
            crossing = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
            if not WINDOW[0] <= crossing <= WINDOW[1]:
                continue
            slope = (f1 - f0) / (v1 - v0) * 1e3
            if best is None or abs(crossing - middle) < abs(best[1] - middle):
                best = (code, crossing, slope)
    if best is None:
        raise LogError(f"no code reaches {target} GHz inside the vtune window")
    return best


def figures(table):
    vtune, frequency = table["vtune_v"], table["freq_ghz"]
    low, high = window_ranges(vtune, frequency)
    order = np.argsort((low + high) / 2)
    code, crossing, slope = lock_point(vtune, frequency)
    return {
        "f_min_ghz": low[order[0]],
        "f_max_ghz": high[order[-1]],
        "overlap_min_mhz": overlaps(low, high).min(),
        "kvco_mhz_per_v": slope,
        "lock_code": code,
        "vtune_lock_v": crossing,
        "vce_max_v": table["vce_max_v"].max(),
        "vbc_max_v": table["vbc_max_v"].max(),
        "base_amp_min_v": table["base_amp_v"].min(),
        "base_amp_max_v": table["base_amp_v"].max(),
        "base_amp_lock_v": np.interp(crossing, vtune[code], table["base_amp_v"][code]),
        "tank_amp_min_v": table["tank_amp_v"].min(),
        "tank_amp_max_v": table["tank_amp_v"].max(),
        "supply_max_ma": table["supply_ma"].max(),
    }


def code_table(table):
    low, high = window_ranges(table["vtune_v"], table["freq_ghz"])
    gaps = np.append(overlaps(low, high), np.nan)
    rows = ["code  f_low_ghz  f_high_ghz  overlap_next_mhz"]
    rows += [f"{code:4d}  {low[code]:9.3f}  {high[code]:10.3f}  {gaps[code]:16.1f}" for code in range(len(low))]
    return "\n".join(rows)


def plot_curves(table, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for code in range(len(table["freq_ghz"])):
        axes.plot(table["vtune_v"][code], table["freq_ghz"][code], marker=".", linewidth=0.8,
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
    parser = argparse.ArgumentParser(description="Bank coverage, overlap and Kvco from the VCO bench log")
    parser.add_argument("log", type=Path)
    parser.add_argument("--codes", type=int, default=CODES)
    parser.add_argument("--table", action="store_true", help="also print the range of every code")
    parser.add_argument("--plot", type=Path, help="draw the tuning curves to this PNG")
    arguments = parser.parse_args(argv)
    try:
        table = read_points(arguments.log.read_text(errors="replace"), arguments.codes)
        results = figures(table)
    except (OSError, LogError) as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if arguments.table:
        print(code_table(table))
    if arguments.plot:
        plot_curves(table, arguments.plot, f"tuning curves of the 16 codes, {arguments.log.parent.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
