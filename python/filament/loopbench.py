import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from filament import rawfile
from filament.loop import lock_figures, plot_errors, write_csv
from filament.measure import crossings

ROOT = Path(__file__).resolve().parents[2]
REFERENCE_PERIOD = 2e-9
STEP = 1.25e-12
ENABLE = 2e-9
SETTLE = 60e-9
SETTLE_STEP = 5e-12
CYCLES = 120

# PRESETS
# Band code that the band search leaves at each corner and vtune for 16 GHz there, from the vco bench.
# The whole IP runs about 100 MHz lower at the same vtune (15.897 GHz at 1.112 V at tt), so these
# presets are outside the pull-in range. tt keeps 1.112 V because the seeded operating point failed at
# the whole IP's own value, 1.353 V.
BAND = {"tt": (6, 1.112), "slow": (3, 1.318), "fast": (10, 1.104)}

# Reference edge minus the paired tank crossing once locked, per corner. No run has locked yet, so the
# offsets are zero and the start error is counted from the crossing itself.
LOCK_OFFSET_PS = {"tt": 0.0, "slow": 0.0, "fast": 0.0}

SAVED = "v(xpll.tank_p) v(xpll.tank_n) v(xpll.ref) v(xpll.vtune)"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix", re.I | re.M)


class BenchError(RuntimeError):
    pass


# DECK

def deck(name, parameters, analysis, saved=SAVED, extra=()):
    lines = [f"* loop bench pass {name}",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT / "spice" / "txpll.sp"}"',
             f'.include "{ROOT / "benches" / "top.sp"}"',
             ".param " + " ".join(f"{key}={value:.12g}" for key, value in parameters.items()),
             *extra,
             *([f".save {saved}"] if saved else []),
             ".control",
             "set num_threads=1",
             analysis,
             f"write {name}.raw {saved}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, parameters, analysis, saved=SAVED, extra=()):
    path = folder / f"{name}.sp"
    path.write_text(deck(name, parameters, analysis, saved, extra))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR_LINE.search(log):
        found = ERROR_LINE.search(log)
        raise BenchError(f"ngspice failed in pass {name} (exit {done.returncode}"
                         f"{', ' + log[found.start():found.start() + 120].strip() if found else ''}); see {folder / name}.log")
    vectors = rawfile.read(folder / f"{name}.raw")
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return vectors, seconds


def tank(vectors):
    return vectors["v(xpll.tank_p)"] - vectors["v(xpll.tank_n)"]


# START STATE

def settle(folder, code, vtune):
    """Power-up on a coarse step. Its last node voltages seed the operating point of the other passes,
    which gmin stepping does not always find from zero. The loop filter keeps its preset."""
    start = SETTLE - 10 * SETTLE_STEP
    vectors, seconds = simulate(folder, "settle", {"code": code, "vtune0": vtune, "tenable": 1.0},
                                f"tran {SETTLE_STEP:.6g} {SETTLE:.6g} {start:.6g} {SETTLE_STEP:.6g}", saved="")
    lines = []
    for vector, values in vectors.items():
        name = vector[2:-1] if vector.startswith("v(") else ""
        if "#" in name or not name.startswith("xpll.") or name == "xpll.vtune" or name.startswith("xpll.xlpf."):
            continue
        lines.append(f".nodeset v({name})={float(values[-1]):.9g}")
    if len(lines) < 100:
        raise BenchError(f"the settle pass gave only {len(lines)} node voltages")
    return lines, seconds


def run(folder, name, parameters, stop, state, saved=SAVED):
    """A pass on the fine step from the operating point, found from the settled voltages."""
    return simulate(folder, name, parameters | {"powered": 1}, f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
                    saved=saved, extra=state)


# PASSES

def preset_delay(folder, code, vtune, edge, offset, state):
    """Reference delay that puts the first edge after enable at offset from a tank crossing."""
    stop = ENABLE + 2.5e-9
    vectors, _ = run(folder, "phase", {"code": code, "vtune0": vtune, "tenable": 1.0}, stop, state)
    reference = crossings(vectors["time"], vectors["v(xpll.ref)"], 0.6, "rising")
    after = reference[reference > ENABLE]
    if len(after) == 0:
        raise BenchError("no reference edge after the enable time in the phase pass")
    tank_edges = crossings(vectors["time"], tank(vectors), 0.0, edge)
    crossing = tank_edges[np.argmin(np.abs(tank_edges - after[0]))]
    shift = (crossing + offset) - after[0]
    return shift


# POWER

def mean_power(vectors, supply, window):
    time = vectors["time"][window]
    watts = -vectors[f"i({supply})"][window] * vectors[f"v({supply})"][window]
    return np.trapezoid(watts, time) / (time[-1] - time[0])


def power(folder, code, vtune, state):
    """Both supplies over the last 20 ns of a run from the settled state, with the sampler enabled."""
    stop = ENABLE + 20e-9
    vectors, _ = run(folder, "power", {"code": code, "vtune0": vtune, "tenable": ENABLE}, stop, state,
                     saved="v(vdda) v(vdig) i(vdda) i(vdig)")
    window = vectors["time"] >= ENABLE
    if window.sum() < 1000:
        raise BenchError(f"only {window.sum()} points in the power window")
    analog, digital = (mean_power(vectors, supply, window) for supply in ("vdda", "vdig"))
    for name, value in (("analog_mw", analog * 1e3), ("digital_mw", digital * 1e3), ("total_mw", (analog + digital) * 1e3)):
        print(f"{name} = {value:.6g}")
    return 0


# MAIN RUN

def arguments(argv):
    parser = argparse.ArgumentParser(prog="filament.loopbench", description="Closed-loop lock on transistors.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--error-ps", type=float, default=10.0, help="start phase error against the lock point")
    parser.add_argument("--edge", choices=("rising", "falling"), default="rising", help="tank crossing direction")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after enable")
    parser.add_argument("--power", action="store_true", help="supply power over 20 ns near lock in place of the loop run")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if name not in os.environ:
            sys.exit(f"filament.loopbench: {name} is not set; run it through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    code, vtune = BAND[options.corner]

    try:
        state, settle_seconds = settle(folder, code, vtune)
        if options.power:
            return power(folder, code, vtune, state)
        shift = preset_delay(folder, code, vtune, options.edge, (LOCK_OFFSET_PS[options.corner] + options.error_ps) * 1e-12, state)
        delay = (0.5e-9 + shift) % REFERENCE_PERIOD
        stop = ENABLE + options.cycles * REFERENCE_PERIOD
        vectors, seconds = run(folder, "loop", {"code": code, "vtune0": vtune, "tenable": ENABLE, "tdel": delay}, stop, state)
        reference = crossings(vectors["time"], vectors["v(xpll.ref)"], 0.6, "rising")
        tank_edges = crossings(vectors["time"], tank(vectors), 0.0, options.edge)
        figures, (reference, paired, error) = lock_figures(reference, tank_edges, start=ENABLE)
    except (OSError, KeyError, ValueError, BenchError) as failure:
        sys.exit(f"filament.loopbench: {failure}")

    points = len(vectors["time"])
    figures |= {"band_code": code, "vtune_preset_v": vtune,
                "start_error_ps": float(error[0]) * 1e12, "vtune_final_v": float(vectors["v(xpll.vtune)"][-1]),
                "time_points": points, "cpu_seconds": seconds, "cpu_ms_per_point": 1e3 * seconds / points,
                "settle_cpu_seconds": settle_seconds}
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    write_csv(folder / "lock.csv", reference, paired, error)
    plot_errors(folder / "lock.png", reference, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
