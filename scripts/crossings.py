import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/echlock.toml"
LIMITS = "signoff/echlock.limits.toml"

# CASES
# Each case is a signoff corner with some of its settings moved. signoff takes one name
# for each --at, and a comma inside one --at makes a sweep, so two names need two --at.
CASES = {
    "slow_cold": ("ss", {"temp": "-40"}),
    "fast_hot_low_supply": ("ff", {"vdd": "0.665", "temp": "125"}),
    "slow_passives_low": ("ss", {"rscale": "0.8", "cscale": "0.8"}),
    "fast_passives_high": ("ff", {"rscale": "1.2", "cscale": "1.2"}),
}
PASSIVES = ("rscale", "cscale")

BLOCKS = ("dco", "sampler", "counter", "outbuf")
DCO_ROWS = ("range_low", "range_high", "band_overlap")
DCO_SHOWN = ("fine_step_mhz", "fine_span_over_band_step")     # printed when the bench has them, not judged

SAMPLER_DECISIONS = ("resolves_lead_2ps", "resolves_lag_2ps", "resolves_lead_10ps", "resolves_lag_10ps")

# The buffer has no row of its own, so the study holds it to a full swing and a fair duty cycle.
OUTBUF_SWING_MIN_PCT = 90.0
OUTBUF_DUTY_PCT = (45.0, 55.0)

LOGS = ("run.log", "post.log", "command.log")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class NoFigures(Exception):
    pass


# FIGURES

def parse_figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        figures[match[1]] = value
    return figures


def run_folder(out, bench):
    """The one run folder that signoff made for bench under out."""
    base = Path(out) / "spec" / bench
    folders = sorted(path for path in base.glob("*") if path.is_dir()) if base.is_dir() else []
    if len(folders) != 1:
        raise NoFigures(f"{base} holds {len(folders)} run folders, not one")
    return folders[0]


def read_figures(out, bench):
    folder = run_folder(out, bench)
    figures = {}
    for name in LOGS:
        if (folder / name).is_file():
            figures.update(parse_figures((folder / name).read_text(errors="replace")))
    if not figures:
        raise NoFigures(f"{folder} holds no printed figures")
    return folder, figures


def need(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise NoFigures(f"not printed: {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise NoFigures(f"not finite: {', '.join(bad)}")
    return {name: figures[name] for name in names}


# JUDGEMENT
# Each returns (key figures, worked, reason).

def judge_counter(figures, limits=None):
    names = ("count_ok", "count_errors", "fmax_ok_ghz", "search_check_ghz", "search_count_ok",
             "capture_setup_ps", "capture_hold_ps")
    key = need(figures, names)
    reasons = []
    if key["count_ok"] != 1:
        reasons.append("count_ok is not 1")
    if key["count_errors"] != 0:
        reasons.append(f"{key['count_errors']:g} count errors")
    if key["search_count_ok"] != 1:
        reasons.append("search check miscounts")
    return key, not reasons, "; ".join(reasons)


def judge_sampler(figures, limits=None):
    names = ("early_ok",) + SAMPLER_DECISIONS + ("sampler_failures", "lock_offset_ps", "ref_clk_delay_ps")
    key = need(figures, names)
    reasons = [f"{name} is not 1" for name in ("early_ok",) + SAMPLER_DECISIONS if key[name] != 1]
    if key["sampler_failures"] != 0:
        reasons.append(f"{key['sampler_failures']:g} failed runs or measurements")
    return key, not reasons, "; ".join(reasons)


def judge_outbuf(figures, limits=None):
    names = []
    for frequency in ("45", "51"):
        names += [f"swing_pct_{frequency}", f"duty_pct_{frequency}", f"rise_ps_{frequency}"]
    key = need(figures, names + ["outbuf_failures"])
    reasons = []
    if key["outbuf_failures"] != 0:
        reasons.append("a measurement failed")
    for frequency in ("45", "51"):
        swing, duty = key[f"swing_pct_{frequency}"], key[f"duty_pct_{frequency}"]
        if swing < OUTBUF_SWING_MIN_PCT:
            reasons.append(f"swing {swing:.4g} % at {frequency[0]}.{frequency[1]} GHz")
        if not OUTBUF_DUTY_PCT[0] <= duty <= OUTBUF_DUTY_PCT[1]:
            reasons.append(f"duty cycle {duty:.4g} % at {frequency[0]}.{frequency[1]} GHz")
    return key, not reasons, "; ".join(reasons)


def signoff_verdicts(out, limits, names):
    """signoff's own status of each named row, from the table that signoff sim leaves."""
    path = Path(out) / "spec" / "table.md"
    if not path.is_file():
        raise NoFigures(f"{path} is missing")
    statuses = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            statuses[cells[0]] = cells[7]
    verdicts = {}
    for name in names:
        about = limits[name]["about"]
        if about not in statuses:
            raise NoFigures(f"{path} has no row {name}")
        verdicts[name] = statuses[about]
    return verdicts


def judge_dco(figures, limits, verdicts):
    """The dco by signoff's verdicts on the rows that its bench feeds."""
    rows = [limits[name] for name in DCO_ROWS]
    key = need(figures, [row["figure"].split(".", 1)[1] for row in rows])
    reasons = [f"{name}: {status}" for name, status in verdicts.items() if not status.startswith("met")]
    return key, not reasons, "; ".join(reasons)


JUDGES = {"dco": judge_dco, "sampler": judge_sampler, "counter": judge_counter, "outbuf": judge_outbuf}


def load_limits(path):
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    return {row["name"]: row for row in rows}


# RUNS

def bench_parameters(config, bench):
    """Names that the bench's deck uses, or None for a command bench.

    signoff refuses a parameter that a deck never uses, and the counter and buffer
    decks hold no resistor, so each run sets only the passives that its deck has.
    """
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    for entry in benches:
        if entry.get("name") == bench:
            if "deck" not in entry:
                return None
            text = (ROOT / entry["deck"]).read_text()
            return {name for name in PASSIVES if re.search(rf"\b{name}\b", text)}
    raise ValueError(f"{config} has no bench {bench}")


def case_settings(case, used):
    corner, settings = CASES[case]
    kept = {name: value for name, value in settings.items()
            if name not in PASSIVES or used is None or name in used}
    return corner, kept


def status_path(out):
    return Path(f"{out}.status")


def read_status(out):
    """signoff's exit status as the run left it; none or garbled reads as a failure."""
    try:
        return int(status_path(out).read_text().strip())
    except (OSError, ValueError):
        return -1


def command(bench, corner, settings, out):
    arguments = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for name, value in settings.items():
        arguments += ["--at", f"{name}={value}"]
    return arguments


def run_case(bench, case, out_root):
    used = bench_parameters(ROOT / CONFIG, bench)
    corner, settings = case_settings(case, used)
    out = Path(out_root) / f"{bench}_{case}"
    arguments = command(bench, corner, settings, out)
    environment = dict(os.environ, PATH=f"{ROOT / '.venv' / 'bin'}{os.pathsep}{os.environ.get('PATH', '')}")
    out.parent.mkdir(parents=True, exist_ok=True)
    status_path(out).unlink(missing_ok=True)
    with open(Path(out_root) / f"{bench}_{case}.log", "w") as log:
        status = subprocess.run(arguments, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                env=environment).returncode
    status_path(out).write_text(f"{status}\n")
    return {"bench": bench, "case": case, "corner": corner, "settings": settings,
            "out": out, "status": status, "command": " ".join(arguments)}


def status_text(status):
    if status == 0:
        return ""
    return "no exit status recorded" if status < 0 else f"signoff exit status {status}"


def assess(run, limits):
    """Add the key figures and the verdict to a finished run; any doubt is a failure."""
    result = dict(run, figures={}, worked=False, failed=True, folder=run["out"])
    reasons = [status_text(run["status"])]
    try:
        result["folder"], figures = read_figures(run["out"], run["bench"])
        if run["bench"] == "dco":
            verdicts = signoff_verdicts(run["out"], limits, DCO_ROWS)
            result["figures"], worked, reason = judge_dco(figures, limits, verdicts)
        else:
            result["figures"], worked, reason = JUDGES[run["bench"]](figures, limits)
        reasons.append(reason)
        # signoff sim also ends with status 1 when a row is missed, so only a run without figures has failed
        result["failed"] = False
        result["worked"] = worked and run["status"] == 0
    except NoFigures as error:
        reasons.append(str(error))
    result["reason"] = "; ".join(filter(None, reasons))
    return result


# TABLE

def settings_text(corner, settings):
    return ", ".join([corner] + [f"{name} {value}" for name, value in settings.items()])


def figures_text(figures):
    return ", ".join(f"{name} {value:.4g}" for name, value in figures.items()) or "none"


def table(results, root=ROOT):
    lines = [
        "# Crossings",
        "",
        "| Block | Case | Settings | Key figures | Worked | Run folder |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        verdict = "yes" if result["worked"] else ("run failed" if result["failed"] else "no")
        if result["reason"]:
            verdict += f" ({result['reason']})"
        folder = Path(result["folder"])
        try:
            folder = folder.resolve().relative_to(Path(root).resolve())
        except ValueError:
            pass
        lines.append(f"| {result['bench']} | {result['case']} | {settings_text(result['corner'], result['settings'])} "
                     f"| {figures_text(result['figures'])} | {verdict} | {folder} |")
    lines += [
        "",
        "This table is a study. The signoff rows are judged by signoff in CI. Here each block is judged from "
        "its own printed figures, and every figure comes from the block's own bench on transistors "
        "(schematic), run once by `signoff sim` with the corner's other settings unchanged.",
        "",
        "- counter: count_ok = 1, count_errors = 0 and search_count_ok = 1.",
        "- sampler: early_ok = 1, all four decisions resolved and sampler_failures = 0.",
        "- dco: signoff's own status of the rows range_low, range_high and band_overlap in the run's "
        "table. The fine step, the fine span over a band step and the count of disordered bands are shown "
        "where the bench prints them, and are not judged.",
        f"- outbuf: outbuf_failures = 0, a swing of at least {OUTBUF_SWING_MIN_PCT:g} % of the supply and a "
        f"duty cycle of {OUTBUF_DUTY_PCT[0]:g} to {OUTBUF_DUTY_PCT[1]:g} % at both frequencies.",
        "",
        "The counter and buffer decks hold no resistor, so their passive cases move cscale alone. The counter "
        "bench picks its search check frequency from the supply, so at 0.665 V the fast and hot case checks "
        "the slow corner's frequency.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings.")
    parser.add_argument("--blocks", nargs="+", default=list(BLOCKS), choices=BLOCKS)
    parser.add_argument("--cases", nargs="+", default=list(CASES), choices=list(CASES))
    parser.add_argument("--jobs", type=int, default=2, help="runs at once")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--report-only", action="store_true", help="judge the existing run folders")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    out_root = ROOT / args.out
    limits = load_limits(ROOT / LIMITS)
    pairs = [(bench, case) for bench in args.blocks for case in args.cases]
    if args.report_only:
        runs = []
        for bench, case in pairs:
            corner, settings = case_settings(case, bench_parameters(ROOT / CONFIG, bench))
            out = out_root / f"{bench}_{case}"
            runs.append({"bench": bench, "case": case, "corner": corner, "settings": settings,
                         "out": out, "status": read_status(out)})
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = list(pool.map(lambda pair: run_case(pair[0], pair[1], out_root), pairs))

    results = [assess(run, limits) for run in runs]
    out_root.mkdir(parents=True, exist_ok=True)
    (out_root / "crossings.md").write_text(table(results))
    print((out_root / "crossings.md").read_text())

    failed = [f"{r['bench']} {r['case']}" for r in results if r["failed"]]
    missed = [f"{r['bench']} {r['case']}" for r in results if not r["worked"] and not r["failed"]]
    if failed:
        print(f"crossings: runs failed or printed nothing: {', '.join(failed)}", file=sys.stderr)
    if missed:
        print(f"crossings: blocks that did not work: {', '.join(missed)}", file=sys.stderr)
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
