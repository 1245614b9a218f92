import argparse
import csv
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/echlock.toml"
LIMITS = "signoff/echlock.limits.toml"

# Longest first, so that the lock runs do not start last.
BENCHES = ("lock", "model", "dco", "mismatch")
CWIRE = "0.3e-15"


# ROWS AND CORNERS

def load_rows(path, benches, corners=None):
    """The rows whose figures these benches print, with the corners that each row holds.

    A row without its own corners holds the file's corners, or the corners given (the
    configuration's own rows take the corners of the limits file that it includes).
    """
    document = tomllib.loads(Path(path).read_text())
    if corners is None:
        corners = [corner["name"] for corner in document.get("corner", [])]
    rows = []
    for spec in document.get("spec", []):
        bench = spec["figure"].split(".", 1)[0]
        if bench not in benches:
            continue
        if "min" not in spec and "max" not in spec:
            raise ValueError(f"row {spec['name']} has no limit")
        rows.append({
            "name": spec["name"], "bench": bench, "figure": spec["figure"],
            "min": spec.get("min"), "max": spec.get("max"), "unit": spec.get("unit", ""),
            "stretch": bool(spec.get("stretch", False)), "corners": list(spec.get("corners", corners)),
        })
    return rows


def bench_corners(rows):
    """Every (bench, corner) that some row needs, in bench order."""
    pairs = []
    for row in rows:
        for corner in row["corners"]:
            if (row["bench"], corner) not in pairs:
                pairs.append((row["bench"], corner))
    return sorted(pairs, key=lambda pair: BENCHES.index(pair[0]) if pair[0] in BENCHES else len(BENCHES))


def margin(row, value):
    """Distance to the limit in the row's unit, positive when the row is met."""
    margins = []
    if row["min"] is not None:
        margins.append(value - row["min"])
    if row["max"] is not None:
        margins.append(row["max"] - value)
    return min(margins)


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


# VALUES

def read_values(path):
    """signoff's spec/values.csv as {(row, where): value}, with None for a value that is not a number."""
    path = Path(path)
    if not path.is_file():
        return None
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: header {reader.fieldnames} lacks row, where or value")
        values = {}
        for entry in reader:
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                value = None
            if value is not None and not math.isfinite(value):
                value = None
            values[(entry["row"], entry["where"])] = value
    return values


def corner_of(where):
    """The corner of a 'where' entry; a sweep point is written after the corner's name."""
    return where.split()[0].split("_")[0] if where.strip() else ""


def pick(values, row, corner):
    """The row's figure at the corner, or None when it is missing, garbled or given twice."""
    if values is None:
        return None
    found = [value for (name, where), value in values.items() if name == row and corner_of(where) == corner]
    if len(found) != 1:
        return None
    return found[0]


def run_folder(out, bench, corner):
    """The bench's run folder under a signoff output folder, or the output folder when none is there."""
    base = Path(out) / "spec" / bench
    folders = sorted(path for path in base.glob(f"{corner}*") if path.is_dir()) if base.is_dir() else []
    return folders[0] if len(folders) == 1 else Path(out)


# RUNS

def out_folder(out_root, bench, corner):
    return Path(out_root) / f"{bench}_{corner}"


def status_path(out):
    return Path(f"{out}.status")


def read_status(out):
    try:
        return int(status_path(out).read_text().strip())
    except (OSError, ValueError):
        return None


def command(bench, corner, out, cwire=CWIRE):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--at", f"cwire={cwire}",
            "--out", str(out)]


def run(bench, corner, out_root, cwire=CWIRE):
    out = out_folder(out_root, bench, corner)
    out.parent.mkdir(parents=True, exist_ok=True)
    status_path(out).unlink(missing_ok=True)
    environment = dict(os.environ, PATH=f"{ROOT / '.venv' / 'bin'}{os.pathsep}{os.environ.get('PATH', '')}")
    print(f"wire_loads: start {bench} at {corner}", flush=True)
    with open(f"{out}.log", "w") as log:
        status = subprocess.run(command(bench, corner, out, cwire), cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    status_path(out).write_text(f"{status}\n")
    print(f"wire_loads: {bench} at {corner} ended with status {status}", flush=True)
    return status


# TABLE

def relative(path, root):
    try:
        return Path(path).resolve().relative_to(Path(root).resolve())
    except ValueError:
        return Path(path)


def number(value):
    return "missing" if value is None else f"{value:.4g}"


def build_table(rows, baseline, baseline_values, out_root, wire_values, statuses, root=ROOT):
    """The table text, the count of missing figures and the rows missed at 0.3 fF.

    wire_values and statuses are keyed by (bench, corner).
    """
    lines = [
        "# Doubled wire loads",
        "",
        "| Row | Corner | Limit | Unit | 0.15 fF | Margin | 0.3 fF | Margin | Margin change "
        "| Run at 0.15 fF | Run at 0.3 fF |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    missing = 0
    missed = []
    for row in rows:
        for corner in row["corners"]:
            base = pick(baseline_values, row["name"], corner)
            wire = pick(wire_values.get((row["bench"], corner)), row["name"], corner)
            missing += (base is None) + (wire is None)
            base_margin = None if base is None else margin(row, base)
            wire_margin = None if wire is None else margin(row, wire)
            change = None if base is None or wire is None else wire_margin - base_margin
            if wire_margin is not None and wire_margin < 0 and not row["stretch"]:
                missed.append(f"{row['name']} at {corner}")
            base_run = relative(run_folder(baseline, row["bench"], corner), root)
            wire_run = relative(run_folder(out_folder(out_root, row["bench"], corner), row["bench"], corner), root)
            name = row["name"] + (" (stretch)" if row["stretch"] else "")
            lines.append(f"| {name} | {corner} | {limit_text(row)} | {row['unit']} | {number(base)} "
                         f"| {number(base_margin)} | {number(wire)} | {number(wire_margin)} | {number(change)} "
                         f"| {base_run} | {wire_run} |")

    # signoff sim also ends with status 1 when a row is missed, so the figures decide and the status is shown
    unclean = [f"{bench} at {corner} ({'no exit status recorded' if status is None else f'exit status {status}'})"
               for (bench, corner), status in statuses.items() if status != 0]
    lines += [
        "",
        "The wire load on every local net is 0.15 fF in the whole signoff run and 0.3 fF in the study runs "
        f"(`signoff sim --at cwire={CWIRE}`). A margin is in the row's unit and positive when the row is met. "
        "The dco, mismatch and lock figures come from transistor runs (schematic). The model figures come from "
        "the model on block-bench parameters, and its integrated jitter is an estimate from simulated noise "
        "sensitivities.",
        "",
    ]
    if missed:
        lines += ["Missed at 0.3 fF: " + ", ".join(missed) + ".", ""]
    if unclean:
        lines += ["Runs at 0.3 fF with a non-zero status, which signoff also gives for a missed row: "
                  + ", ".join(unclean) + ".", ""]
    if missing:
        lines += [f"{missing} figures are missing.", ""]
    return "\n".join(lines), missing, missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rerun the row benches with the wire load doubled and compare.")
    parser.add_argument("--jobs", type=int, default=4, help="runs at once")
    parser.add_argument("--only", nargs="+", choices=BENCHES, default=list(BENCHES), help="these benches")
    parser.add_argument("--report-only", action="store_true", help="rebuild the table from the existing folders")
    parser.add_argument("--baseline", default="build/signoff/echlock", help="a whole signoff run at 0.15 fF")
    parser.add_argument("--out", default="build/wire_loads")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    rows = load_rows(ROOT / LIMITS, args.only)
    corners = [corner["name"] for corner in tomllib.loads((ROOT / LIMITS).read_text()).get("corner", [])]
    rows += load_rows(ROOT / CONFIG, args.only, corners)   # the project's own rows on the same benches
    pairs = bench_corners(rows)
    out_root = ROOT / args.out
    baseline = ROOT / args.baseline

    if not args.report_only:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda pair: run(pair[0], pair[1], out_root), pairs))

    statuses = {pair: read_status(out_folder(out_root, *pair)) for pair in pairs}
    wire_values = {pair: read_values(out_folder(out_root, *pair) / "spec" / "values.csv") for pair in pairs}
    baseline_values = read_values(baseline / "spec" / "values.csv")
    if baseline_values is None:
        print(f"wire_loads: {baseline / 'spec' / 'values.csv'} does not exist", file=sys.stderr)

    text, missing, missed = build_table(rows, baseline, baseline_values, out_root, wire_values, statuses)
    out_root.mkdir(parents=True, exist_ok=True)
    (out_root / "wire_loads.md").write_text(text)
    print(text)
    if missed:
        print(f"wire_loads: {len(missed)} rows missed at 0.3 fF", file=sys.stderr)
    if missing:
        print(f"wire_loads: {missing} figures missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
