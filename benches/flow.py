import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import lock_inputs  # noqa: E402
import netlist_sim  # noqa: E402

FLOW = ROOT / "build" / "flow"
STAGE = Path("asap7") / "echlock_logic" / "base"
LOGS = FLOW / "logs" / STAGE
REPORTS = FLOW / "reports" / STAGE
RESULTS = FLOW / "results" / STAGE

# What the flow's results are made from; a result older than any of them is stale.
SOURCES = ["flow/config.mk", "flow/constraint.sdc", "flow/corner_slack.tcl",
           "rtl/reset_sync.sv", "rtl/registers.sv", "rtl/loop_filter.sv",
           "rtl/sequencer.sv", "rtl/lock_detector.sv", "rtl/gain_servo.sv", "rtl/echlock_logic.sv"]

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# A worst slack this large means that no path was timed at that corner.
UNCONSTRAINED_NS = 1e6


class BenchError(Exception):
    """A report that is missing or cannot be read."""


# REPORT PARSING

def parse_corner_slack(text):
    """Worst slack in ns of each check at each corner, as {(check, corner): ns}."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(setup|hold)_slack\s+(\w+)\s+(\S+)\s+ns\s*", line)
        if not match:
            raise BenchError(f"corner slack report, line {number} not understood: {line.strip()[:80]}")
        check, corner, value = match.groups()
        if corner not in CORNERS:
            raise BenchError(f"corner slack report names an unknown corner {corner}")
        try:
            slack = float(value)
        except ValueError as error:
            raise BenchError(f"corner slack report, line {number}: {value} is not a number") from error
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise BenchError(f"{check} slack at {corner} is {value} ns: no path was timed")
        if (check, corner) in slacks:
            raise BenchError(f"corner slack report gives {check} at {corner} twice")
        slacks[(check, corner)] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (check, corner) not in slacks]
    if missing:
        raise BenchError(f"corner slack report lacks {', '.join(missing)}")
    return slacks


def parse_metrics(text, keys):
    """The named numbers from one of the flow's metrics files."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"unreadable metrics: {error}") from error
    if not isinstance(metrics, dict):
        raise BenchError("metrics file holds no table")
    values = {}
    for key in keys:
        if key not in metrics:
            raise BenchError(f"metrics lack {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"metric {key} is {value!r}, not a number")
        values[key] = value
    return values


def route_violations(text):
    count = parse_metrics(text, ["detailedroute__route__drc_errors"])["detailedroute__route__drc_errors"]
    if count < 0 or count != int(count):
        raise BenchError(f"detailed routing reports {count} violations")
    return int(count)


def finish_figures(text):
    keys = ["finish__design__instance__count__stdcell", "finish__design__core__area"]
    values = parse_metrics(text, keys)
    return int(values[keys[0]]), values[keys[1]]


# FLOW RESULTS

def read(path):
    if not path.is_file():
        raise BenchError(f"missing {path.relative_to(ROOT)}: run make flow")
    return path.read_text()


def check_fresh(result):
    """Fails when a source of the flow is newer than the result it made."""
    built = result.stat().st_mtime
    newer = [name for name in SOURCES if (ROOT / name).stat().st_mtime > built]
    if newer:
        raise BenchError(f"{result.name} is older than {', '.join(newer)}: run make flow")


def main():
    try:
        final = RESULTS / "6_final.odb"
        if not final.is_file():
            raise BenchError(f"missing {final.relative_to(ROOT)}: run make flow")
        slack_report = REPORTS / "6_corner_slack.rpt"
        slacks = parse_corner_slack(read(slack_report))
        check_fresh(slack_report)
        violations = route_violations(read(LOGS / "5_2_route.json"))
        cells, area = finish_figures(read(LOGS / "6_report.json"))
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    # ROUTED NETLIST AGAINST THE RTL
    # Both lock runs' logic inputs at tt, N = 18 are replayed into each, every output compared
    # each cycle after reset.
    folder = Path(os.environ.get("SIGNOFF_DIR", FLOW)) / "netlist_sim"
    records = [lock_inputs.DEFAULT_RECORD, lock_inputs.SETTLE_RECORD]
    try:
        replays, _, _ = netlist_sim.replay_records(RESULTS, records, folder)
    except netlist_sim.SimFailed as error:
        print(f"flow bench: netlist replay: {error}", file=sys.stderr)
        return 1
    for name, result in replays.items():
        print(f"# netlist replay of {name}: {result['cycles']} reference and {result['pclk_cycles']} pclk cycles, "
              f"{len(result['mismatches'])} mismatches")
        for mismatch in result["mismatches"][:netlist_sim.SHOWN]:
            print(f"# {netlist_sim.describe(mismatch)}")

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(check, corner)]:.4f}")
    print(f"netlist_cycles = {sum(result['cycles'] for result in replays.values())}")
    print(f"netlist_mismatches = {sum(len(result['mismatches']) for result in replays.values())}")
    print(f"cell_count = {cells}")
    print(f"core_area_um2 = {area:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
