"""CPU of the simulator by bench and corner while sign-off runs, read from /proc."""
import os
import re
import sys
import time
from pathlib import Path

RUN = re.compile(r"/spec/([^/]+)/([^/]+)")
TICK = os.sysconf("SC_CLK_TCK")


def scan(seen):
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() not in ("ngspice", "vvp"):
                continue
            folder = os.readlink(entry / "cwd")
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        match = RUN.search(folder)
        key = (match[1], match[2]) if match else ("other", folder)
        seen[int(entry.name)] = (key, (int(fields[11]) + int(fields[12])) / TICK)


def report(seen, out):
    totals = {}
    for key, seconds in seen.values():
        totals[key] = totals.get(key, 0.0) + seconds
    benches = sorted({bench for bench, _ in totals})
    print("Simulator CPU by bench (CPU-min, read from /proc every 2 s, so each run may lose up to 2 s):", file=out)
    for bench in benches:
        corners = {corner: seconds for (name, corner), seconds in totals.items() if name == bench}
        listed = ", ".join(f"{corner} {seconds / 60:.1f}" for corner, seconds in sorted(corners.items()))
        print(f"  {bench:8s} {sum(corners.values()) / 60:6.1f}   ({listed})", file=out)
    print(f"  {'all':8s} {sum(totals.values()) / 60:6.1f}", file=out)


def main():
    stop = Path(sys.argv[1])
    seen = {}
    while not stop.exists():
        scan(seen)
        time.sleep(2)
    scan(seen)
    with open(sys.argv[2], "w") as out:
        report(seen, out)


if __name__ == "__main__":
    main()
