import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VDD = {"tt": 0.7, "ss": 0.665, "ff": 0.735}

# The DTC's budgets, which the sweep checks at every corner (power at tt only).
BUDGETS = [
    ("dtc_range_ps", ">=", 480.0, None),
    ("dtc_step_ps", "<=", 1.0, None),
    ("dtc_monotonic", ">=", 1.0, None),
    ("dtc_inl_ps", "<=", 0.4, None),
    ("dtc_switch_error_ps", "<=", 0.2, None),
    ("dtc_jitter_ps", "<=", 0.3, None),
    ("dtc_power_uw", "<=", 200.0, "tt"),
]


def figures(text):
    """The bench's name = value lines as numbers; any other line but a comment fails."""
    values = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise ValueError(f"not a figure line: {line!r}")
        values[name.strip()] = float(value)
    return values


def judge(values, corner):
    """(name, value, budget, met) for every budget that applies at corner; a missing figure fails."""
    rows = []
    for name, sense, limit, only in BUDGETS:
        if only and only != corner:
            continue
        if name not in values:
            raise ValueError(f"the dtc bench at {corner} gave no {name}")
        value = values[name]
        rows.append((name, value, f"{sense} {limit:g}", value >= limit if sense == ">=" else value <= limit))
    return rows


def sweep(corner, work):
    """signoff's netlist and header for the corner from its short dtc_carries run, then the whole sweep."""
    carries = work / corner / "carries"
    subprocess.run(["signoff", "sim", "signoff/echlock.toml", "dtc_carries", "--corner", corner,
                    "--out", str(carries.resolve())], cwd=ROOT, check=True)
    run = carries / "spec" / "dtc_carries" / corner
    folder = work / corner / "dtc"
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_VDD=str(VDD[corner]),
                       SIGNOFF_HEADER=str((run / "header.spice").resolve()),
                       SIGNOFF_NETLIST=str((run / "cells.spice").resolve()))
    done = subprocess.run([sys.executable, "benches/dtc.py"], cwd=ROOT, env=environment, capture_output=True,
                          text=True)
    (folder / "figures.txt").write_text(done.stdout)
    (folder / "errors.txt").write_text(done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"the dtc bench at {corner} exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    return judge(figures(done.stdout), corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every code of the DTC at each corner, the dtc bench outside CI.")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], choices=sorted(VDD))
    parser.add_argument("--work", default="build/dtc_sweep")
    arguments = parser.parse_args(argv)
    work = ROOT / arguments.work
    missed = 0
    for corner in arguments.corners:
        for name, value, budget, met in sweep(corner, work):
            print(f"{corner} {name} = {value:.6g} ({budget}) {'met' if met else 'MISSED'}", flush=True)
            missed += not met
    print(f"dtc sweep: {missed} budgets missed; runs in {work}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
