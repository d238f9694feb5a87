import os
import re
import resource
import subprocess
from pathlib import Path

# LOOP CONSTANTS
REFERENCE_PERIOD = 2e-9
STEP = 1.25e-12  # the loop's own time step, which every oscillator figure is taken at
SOURCE_DELAY = 50e-12  # reference source midpoint after tdel, half its 100 ps edge

# PRESETS
# Every bench's presets live in spice/presets.sp, one column a corner in the order of corner_id, which
# the decks read through the header and the drivers read here.
PRESETS = Path(__file__).resolve().parents[2] / "spice" / "presets.sp"
CORNER_ORDER = re.compile(r"^\.func\s+by_corner\(id,\s*([^)]*)\)", re.M)
PRESET_LINE = re.compile(r"^\.param\s+preset_(\w+)\s*=\s*\{by_corner\(corner_id,\s*([^)]*)\)\}\s*$", re.M)
CODES = ("band", "trim")


class PresetError(ValueError):
    pass


def preset_table(path=PRESETS):
    """Corner names in the order of corner_id and each preset's column of values."""
    text = Path(path).read_text()
    order = CORNER_ORDER.search(text)
    if not order:
        raise PresetError(f"{path} defines no by_corner function")
    corners = [name.strip() for name in order.group(1).split(",")]
    table = {}
    for name, values in PRESET_LINE.findall(text):
        fields = [field.strip() for field in values.split(",")]
        if len(fields) != len(corners):
            raise PresetError(f"preset_{name} has {len(fields)} values for {len(corners)} corners")
        try:
            table[name] = [float(field) for field in fields]
        except ValueError:
            raise PresetError(f"preset_{name} holds a value that is not a number: {values}") from None
    if not table:
        raise PresetError(f"{path} holds no preset")
    return corners, table


def preset(corner_id, path=PRESETS):
    """Every preset of the corner with that corner_id; band and trim are integer codes."""
    corners, table = preset_table(path)
    if not 0 <= corner_id < len(corners):
        raise PresetError(f"corner_id {corner_id} has no column in {path}, which keys {len(corners)} corners")
    values = {name: column[corner_id] for name, column in table.items()}
    for name in CODES:
        if name not in values or values[name] != int(values[name]) or not 0 <= values[name] <= 15:
            raise PresetError(f"preset_{name} at {corners[corner_id]} is {values.get(name)}, not a code of 0 to 15")
        values[name] = int(values[name])
    return values


def corner_id(environ=os.environ):
    """The corner's corner_id as signoff passes it."""
    if "SIGNOFF_CORNER_ID" not in environ:
        raise PresetError("SIGNOFF_CORNER_ID is not set; the corner carries no corner_id")
    try:
        return int(environ["SIGNOFF_CORNER_ID"])
    except ValueError:
        raise PresetError(f"SIGNOFF_CORNER_ID is {environ['SIGNOFF_CORNER_ID']!r}, not an integer") from None


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix", re.I | re.M)
OPERATING_POINT_LINE = re.compile(r"op failed|operating point", re.I)

# A singular matrix inside a gmin or source stepping that ngspice then completes is a step it retried,
# not a failed run, so such a stepping block is left out of the search.
COMPLETED_STEPPING = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping$"
                                r"(?:(?!^Note: Starting|stepping failed).)*?"
                                r"^Note: \1 stepping completed$", re.I | re.M | re.S)


class BenchError(RuntimeError):
    pass


class OperatingPointError(BenchError):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, name, text, kind="pass"):
    """Writes NAME.sp, runs it in ngspice and keeps its log; a failed run raises. Returns its CPU-s."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = children_cpu()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    seconds = children_cpu() - before
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    searched = COMPLETED_STEPPING.sub("", log)
    found = ERROR_LINE.search(searched)
    if done.returncode != 0 or found:
        failure = OperatingPointError if OPERATING_POINT_LINE.search(log) else BenchError
        raise failure(f"ngspice failed in {kind} {name} (exit {done.returncode}"
                      f"{', ' + searched[found.start():found.start() + 120].strip() if found else ''}); see {folder / name}.log")
    return seconds
