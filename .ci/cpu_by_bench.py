"""CPU and wall time of the simulators and flow tools by bench and corner while sign-off runs, read from /proc for the descendants of one process."""
import os
import re
import sys
import time
import tomllib
from pathlib import Path

RUN = re.compile(r"(?:/faults/([^/]+)/.*)?/spec/([^/]+)/([^/]+)")
TICK = os.sysconf("SC_CLK_TCK")
SIMULATORS = ("ngspice", "vvp", "openroad.bin", "yosys", "klayout")
DEFAULT_MINUTES = 30  # signoff's time-out of a bench without minutes


def uptime():
    return float(Path("/proc/uptime").read_text().split()[0])


def processes():
    """Every process's parent, command name, start tick, run folder and CPU seconds, as far as /proc still shows them."""
    table = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            head, tail = (entry / "stat").read_text().rsplit(")", 1)
            fields = tail.split()
            name = head.split("(", 1)[1]
            folder = run_folder(entry) if name in SIMULATORS else None
        except OSError:
            continue
        table[int(entry.name)] = (int(fields[1]), name, int(fields[19]), folder, (int(fields[11]) + int(fields[12])) / TICK)
    return table


def run_folder(entry):
    """The run folder of a process: its working folder, or for the flow's tools, which run in the flow's own
    folder, the SIGNOFF_DIR that signoff gave the bench's command."""
    folder = os.readlink(entry / "cwd")
    if RUN.search(folder):
        return folder
    for variable in (entry / "environ").read_bytes().split(b"\0"):
        if variable.startswith(b"SIGNOFF_DIR="):
            return variable.split(b"=", 1)[1].decode()
    return folder


def descends(pid, root, table):
    while pid in table and pid > 1:
        if pid == root:
            return True
        pid = table[pid][0]
    return pid == root


def run_key(folder):
    """(bench, corner) of a run folder; a fault's runs are kept apart under 'bench, fault NAME'."""
    match = RUN.search(folder)
    if not match:
        return "other", folder
    fault, bench, corner = match.groups()
    return (f"{bench}, fault {fault}" if fault else bench), corner


def scan(root, seen, now=None):
    now = uptime() if now is None else now
    table = processes()
    for pid, (_, name, start, folder, seconds) in table.items():
        if name not in SIMULATORS or folder is None or not descends(pid, root, table):
            continue
        # A pid can come back for a later run, so the start tick is part of the key.
        seen[pid, start] = (run_key(folder), seconds, start / TICK, now)


def time_outs(configs):
    """Each bench's minutes from the sign-off configurations."""
    minutes = {}
    for config in configs:
        for bench in tomllib.loads(Path(config).read_text()).get("bench", []):
            minutes[bench["name"]] = bench.get("minutes", DEFAULT_MINUTES)
    return minutes


def report(root, seen, out, minutes=None):
    minutes = minutes or {}
    totals, spans = {}, {}
    for key, seconds, start, last in seen.values():
        totals[key] = totals.get(key, 0.0) + seconds
        first, final = spans.get(key, (start, last))
        spans[key] = (min(first, start), max(final, last))
    benches = sorted({bench for bench, _ in totals})
    print(f"CPU and wall time of the simulators and flow tools by bench (minutes, tools under process {root}, read from /proc every 2 s, "
          "so each run may lose up to 2 s). Wall is the longest corner or sample, from its first tool's start "
          "to its last one's end, against the bench's time-out:", file=out)
    print(f"  {'bench':28s} {'CPU':>6s} {'wall':>6s} {'limit':>6s} {'limit/wall':>10s}   CPU by corner", file=out)
    for bench in benches:
        corners = {corner: seconds for (name, corner), seconds in totals.items() if name == bench}
        wall = max(spans[bench, corner][1] - spans[bench, corner][0] for corner in corners) / 60
        limit = minutes.get(bench.split(",")[0])
        ratio = f"{limit / wall:10.1f}" if limit and wall > 0 else f"{'-':>10s}"
        listed = ", ".join(f"{corner} {seconds / 60:.1f}" for corner, seconds in sorted(corners.items()))
        print(f"  {bench:28s} {sum(corners.values()) / 60:6.1f} {wall:6.1f} {limit if limit else '-':>6} {ratio}   ({listed})",
              file=out)
    print(f"  {'all':28s} {sum(totals.values()) / 60:6.1f}", file=out)


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: cpu_by_bench.py ROOT_PID STOP_FILE REPORT_FILE [CONFIG ...]")
    root = int(sys.argv[1])
    if not Path(f"/proc/{root}").exists():
        sys.exit(f"process {root} does not exist")
    stop, out = Path(sys.argv[2]), Path(sys.argv[3])
    minutes = time_outs(sys.argv[4:])
    seen = {}
    while not stop.exists():
        scan(root, seen)
        time.sleep(2)
    scan(root, seen)
    with open(out, "w") as stream:
        report(root, seen, stream, minutes)


if __name__ == "__main__":
    main()
