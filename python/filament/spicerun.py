import re
import resource
import subprocess

# LOOP CONSTANTS
REFERENCE_PERIOD = 2e-9
STEP = 1.25e-12  # the loop's own time step, which every oscillator figure is taken at
SOURCE_DELAY = 50e-12  # reference source midpoint after tdel, half its 100 ps edge

# PRESETS
# Band code that the band search leaves at each corner, the trim code that the sequencer holds there
# and the vtune of the operating point. The band and trim codes are those of the model bench's logic
# run at the corner, which runs the sequencer on the block models fitted there (signoff sim on 965569b
# at tt and fast and on e0f145c at slow). vtune is where the loop bench's passes found 16 GHz at the
# loop's own step with these codes (CI run of 26d27a0 at tt and fast, signoff sim on e0f145c at slow,
# schematic with iqdiv extracted), so the first pass lands within the search's tolerance.
PRESET = {"tt": (7, 6, 1.4443), "slow": (2, 11, 1.0336), "fast": (12, 4, 1.50)}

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
