# ----------------------------------------------------------------------------
# flow.py : OpenROAD flow bench of the control block
# ----------------------------------------------------------------------------
"""python3 -m lowifpole.flow [--no-run]

Prints figures as "name = number". Exits non-zero on any failure."""

import argparse
import json
import math
import pathlib
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

from lowifpole.runner import ROOT

SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
LOG = ROOT / "build" / "flow.log"
STAGES = WORK / "logs" / "ihp-sg13g2" / "lowifpole_ctrl" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "lowifpole_ctrl" / "base"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 480

# Any slack this large means that no path was timed
SLACK_CEILING_NS = 1.0e3

# stage metrics counted as violations
VIOLATION_METRICS = {
    "placement": [
        ("3_5_place_dp.json", "detailedplace__design__violations"),
        ("4_1_cts.json", "cts__design__violations"),
        ("5_1_grt.json", "globalroute__design__violations"),
        ("5_3_fillcell.json", "design__violations"),
    ],
    "drv": [
        ("6_report.json", "finish__timing__drv__max_slew"),
        ("6_report.json", "finish__timing__drv__max_cap"),
        ("6_report.json", "finish__timing__drv__max_fanout"),
    ],
    "timing": [
        ("6_report.json", "finish__timing__drv__setup_violation_count"),
        ("6_report.json", "finish__timing__drv__hold_violation_count"),
    ],
}
ROUTE_METRIC = ("5_2_route.json", "detailedroute__route__drc_errors")
ANTENNA_METRIC = ("5_2_route.json", "detailedroute__antenna__violating__nets")


class FlowError(RuntimeError):
    pass


# ---- Report readers ---------------------------------------------------------

def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text(errors="replace")


def read_metrics(path):
    """Stage metrics. A key written twice keeps its largest value."""
    def merge(pairs):
        merged = {}
        for key, value in pairs:
            if key in merged and isinstance(value, (int, float)) \
                    and isinstance(merged[key], (int, float)):
                value = max(value, merged[key])
            merged[key] = value
        return merged

    try:
        data = json.loads(read_text(path), object_pairs_hook=merge)
    except json.JSONDecodeError as err:
        raise FlowError(f"unreadable metrics {path}: {err}") from err
    if not isinstance(data, dict):
        raise FlowError(f"unreadable metrics {path}: not an object")
    return data


def metric_count(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source}: no count under {key}")
    if value < 0 or value != int(value):
        raise FlowError(f"{source}: {key} = {value} is no count")
    return int(value)


def route_drc_count(path):
    """Detailed router's violations, one "violation type" block each."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line[0].isspace():
            continue
        if not line.startswith("violation type:"):
            raise FlowError(f"{path}:{number}: unexpected line {line!r}")
        count += 1
    return count


def drc_count(path):
    """Markers in a KLayout report database, by multiplicity."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as err:
        raise FlowError(f"unreadable DRC report {path}: {err}") from err
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: no items in the report database")
    count = 0
    for item in items.findall("item"):
        text = (item.findtext("multiplicity") or "1").strip()
        if not text.isdigit():
            raise FlowError(f"{path}: multiplicity {text!r}")
        count += int(text)
    return count


def slacks(path):
    """Setup and hold slack, ns, from slack.tcl's log."""
    found = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"(setup|hold)_slack_ns = (\S+)", line.strip())
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise FlowError(f"{path}: {kind} slack printed twice")
        try:
            value = float(text)
        except ValueError as err:
            raise FlowError(f"{path}: {kind} slack {text!r}") from err
        if not math.isfinite(value) or abs(value) >= SLACK_CEILING_NS:
            raise FlowError(f"{path}: {kind} slack {text} means no timed path")
        found[kind] = value
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"{path}: no {kind} slack")
    return found


# ---- Figures ----------------------------------------------------------------

def violations(stages=STAGES, reports=REPORTS):
    metrics = {}

    def count(stage, key):
        if stage not in metrics:
            metrics[stage] = read_metrics(pathlib.Path(stages) / stage)
        return metric_count(metrics[stage], key, stage)

    parts = {}
    route = route_drc_count(pathlib.Path(reports) / "5_route_drc.rpt")
    if route != count(*ROUTE_METRIC):
        raise FlowError(f"5_route_drc.rpt holds {route} violations, "
                        f"the route metrics {count(*ROUTE_METRIC)}")
    parts["route"] = route

    # The antenna report is only checked for being empty. A non-empty one with
    # no violation counted in the metrics is taken as unread.
    antenna = count(*ANTENNA_METRIC)
    if antenna == 0 and read_text(pathlib.Path(reports) / "drt_antennas.log").strip():
        raise FlowError("drt_antennas.log is not empty, yet no antenna violation is counted")
    parts["antenna"] = antenna

    for name, keys in VIOLATION_METRICS.items():
        parts[name] = sum(count(stage, key) for stage, key in keys)
    parts["drc"] = drc_count(pathlib.Path(reports) / "6_drc.lyrdb")
    return parts


def figures(stages=STAGES, reports=REPORTS):
    parts = violations(stages, reports)
    result = {"violations": sum(parts.values())}
    result.update({f"violations_{name}": value for name, value in parts.items()})
    for corner in CORNERS:
        found = slacks(pathlib.Path(reports) / f"slack_{corner}.log")
        result[f"setup_slack_{corner}_ns"] = found["setup"]
        result[f"hold_slack_{corner}_ns"] = found["hold"]
    return result


# ---- Run --------------------------------------------------------------------

def run_flow():
    """The flow's own output goes to the log, where a line such as
    "Number of violations = 1" can't be taken for a figure."""
    LOG.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(LOG, "w") as log:
        try:
            done = subprocess.run([str(SCRIPT)], cwd=ROOT, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired as err:
            raise FlowError(f"flow timed out, see {LOG}") from err
    if done.returncode != 0:
        raise FlowError(f"flow failed with exit code {done.returncode}, see {LOG}")
    return time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-run", action="store_true",
                        help="read the reports of the last run only")
    args = parser.parse_args(argv)
    try:
        seconds = None if args.no_run else run_flow()
        result = figures()
    except (FlowError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if seconds is not None:
        print(f"flow_run_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
