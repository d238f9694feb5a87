"""CPU of the simulator by bench and corner while sign-off runs, read from /proc for the descendants of one process."""
import os
import re
import sys
import time
from pathlib import Path

RUN = re.compile(r"/spec/([^/]+)/([^/]+)")
TICK = os.sysconf("SC_CLK_TCK")
SIMULATORS = ("ngspice", "vvp")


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
            folder = os.readlink(entry / "cwd") if name in SIMULATORS else None
        except OSError:
            continue
        table[int(entry.name)] = (int(fields[1]), name, int(fields[19]), folder, (int(fields[11]) + int(fields[12])) / TICK)
    return table


def descends(pid, root, table):
    while pid in table and pid > 1:
        if pid == root:
            return True
        pid = table[pid][0]
    return pid == root


def scan(root, seen):
    table = processes()
    for pid, (_, name, start, folder, seconds) in table.items():
        if name not in SIMULATORS or folder is None or not descends(pid, root, table):
            continue
        match = RUN.search(folder)
        key = (match[1], match[2]) if match else ("other", folder)
        # A pid can come back for a later run, so the start tick is part of the key.
        seen[pid, start] = (key, seconds)


def report(root, seen, out):
    totals = {}
    for key, seconds in seen.values():
        totals[key] = totals.get(key, 0.0) + seconds
    benches = sorted({bench for bench, _ in totals})
    print(f"Simulator CPU by bench (CPU-min of the simulators under process {root}, read from /proc every 2 s, "
          "so each run may lose up to 2 s):", file=out)
    for bench in benches:
        corners = {corner: seconds for (name, corner), seconds in totals.items() if name == bench}
        listed = ", ".join(f"{corner} {seconds / 60:.1f}" for corner, seconds in sorted(corners.items()))
        print(f"  {bench:8s} {sum(corners.values()) / 60:6.1f}   ({listed})", file=out)
    print(f"  {'all':8s} {sum(totals.values()) / 60:6.1f}", file=out)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: cpu_by_bench.py ROOT_PID STOP_FILE REPORT_FILE")
    root = int(sys.argv[1])
    if not Path(f"/proc/{root}").exists():
        sys.exit(f"process {root} does not exist")
    stop, out = Path(sys.argv[2]), Path(sys.argv[3])
    seen = {}
    while not stop.exists():
        scan(root, seen)
        time.sleep(2)
    scan(root, seen)
    with open(out, "w") as stream:
        report(root, seen, stream)


if __name__ == "__main__":
    main()
