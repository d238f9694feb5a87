import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)\s*$", re.MULTILINE)
ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.")
DRC_DONE = "Total DRC Run time"
STEP_ERROR = re.compile(r"^(\[ERROR|Error:)", re.MULTILINE)


class FlowReportError(Exception):
    pass


def slacks(text, corner):
    if STEP_ERROR.search(text):
        raise FlowReportError(f"the timing step at {corner} reported an error")
    lines = SLACK.findall(text)
    found = dict(lines)
    if set(found) != {"max", "min"} or len(lines) != 2:
        raise FlowReportError(f"the timing step at {corner} printed no single setup and hold slack")
    return float(found["max"]), float(found["min"])


def antenna_nets(text):
    found = {kind: int(count) for _, count, kind in ANTENNA.findall(text)}
    if set(found) != {"net", "pin"}:
        raise FlowReportError("check_antennas printed no count of nets and pins")
    return found["net"]


def rdb_items(folder, log):
    if DRC_DONE not in log:
        raise FlowReportError(f"the kit's deck did not finish in {folder.name}")
    databases = sorted(folder.glob("*.lyrdb"))
    if not databases:
        raise FlowReportError(f"the kit's deck wrote no results in {folder.name}")
    return sum(len(ElementTree.parse(database).getroot().findall("items/item")) for database in databases)


def figures(out):
    out = Path(out)
    result = {}
    for corner in CORNERS:
        log = out / f"timing_{corner}.log"
        if not log.is_file():
            raise FlowReportError(f"no timing report at {corner}")
        setup, hold = slacks(log.read_text(), corner)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    deck = {}
    for name in ("drc", "antenna"):
        log = out / f"{name}.log"
        if not log.is_file():
            raise FlowReportError(f"no log of the kit's {name} deck")
        deck[name] = rdb_items(out / name, log.read_text())
    router = antenna_nets((out / "timing_slow.log").read_text())
    result["drc_violations"] = deck["drc"]
    result["antenna_violations"] = deck["antenna"] + router
    result["antenna_deck_items"] = deck["antenna"]
    result["antenna_router_nets"] = router
    return result


def main(argv):
    try:
        result = figures(argv[1])
    except (FlowReportError, ElementTree.ParseError, OSError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
