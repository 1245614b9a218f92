#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import lock_inputs  # noqa: E402
import netlist_sim  # noqa: E402

DEFAULT_RESULTS = "build/flow/results/asap7/echlock_logic/base"
DEFAULT_WORK = "build/flow/logic_power"
SCOPE = "netlist_replay/dut"          # the replay testbench's instance of echlock_logic
TT_LIBERTY = [                        # TC_NLDM_LIB_FILES of the platform's config.mk, for RVT
    "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
    "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
    "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
]
COLUMNS = ["Internal", "Switching", "Leakage", "Total"]
GROUPS = ["Sequential", "Combinational", "Clock", "Macro", "Pad"]
DONE = "logic_power_done"


class PowerFailed(Exception):
    pass


# REPORTS

def parse_power(text):
    """Watts of every group and of the total, by column, from report_power's group table."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.split()[:1] == ["Group"]]
    if len(headers) != 1:
        raise PowerFailed(f"{len(headers)} report_power tables, expected one")
    start = headers[0]
    if lines[start].split()[1:] != COLUMNS:
        raise PowerFailed(f"report_power columns are {lines[start].split()[1:]}, expected {COLUMNS}")
    units = lines[start + 1].split() if start + 1 < len(lines) else []
    if units != ["Power"] * 4 + ["(Watts)"]:
        raise PowerFailed(f"report_power is not in watts: {' '.join(units)!r}")

    rows = {}
    number = r"([-+0-9.eE]+)"
    pattern = re.compile(rf"^(\w+)\s+{number}\s+{number}\s+{number}\s+{number}\s+[-+0-9.]+%$")
    for line in lines[start + 2:]:
        if not line.strip() or set(line.strip()) == {"-"}:
            continue
        match = pattern.match(line.strip())
        if not match:
            raise PowerFailed(f"unparsed report_power line: {line.strip()!r}")
        try:
            values = [float(value) for value in match.groups()[1:]]
        except ValueError:
            raise PowerFailed(f"unparsed report_power line: {line.strip()!r}") from None
        if match[1] in rows:
            raise PowerFailed(f"report_power gives {match[1]} twice")
        rows[match[1]] = dict(zip(COLUMNS, values))
        if match[1] == "Total":
            break
    missing = [name for name in GROUPS + ["Total"] if name not in rows]
    if missing:
        raise PowerFailed(f"report_power has no {', '.join(missing)} line")

    # each row's parts add up to its total, and the groups to the Total line
    for name, row in rows.items():
        values = list(row.values())
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise PowerFailed(f"report_power's {name} line holds {values}")
        parts = row["Internal"] + row["Switching"] + row["Leakage"]
        if not math.isclose(parts, row["Total"], rel_tol=1e-3, abs_tol=1e-12):
            raise PowerFailed(f"report_power's {name} line: parts add up to {parts:.6e}, not {row['Total']:.6e}")
    for column in COLUMNS:
        groups = sum(rows[name][column] for name in GROUPS)
        if not math.isclose(groups, rows["Total"][column], rel_tol=1e-3, abs_tol=1e-12):
            raise PowerFailed(f"report_power's {column} column: groups add up to {groups:.6e}, "
                              f"not {rows['Total'][column]:.6e}")
    if not rows["Total"]["Total"] > 0:
        raise PowerFailed("report_power gives no power")
    return rows


def parse_annotation(text):
    """Pins that the VCD annotated and pins left without activity, from report_activity_annotation."""
    vcd = re.findall(r"(?m)^vcd\s+(\d+)\s*$", text)
    unannotated = re.findall(r"(?m)^unannotated\s+(\d+)\s*$", text)
    if len(vcd) != 1 or len(unannotated) != 1:
        raise PowerFailed("no report_activity_annotation summary with vcd and unannotated counts")
    return int(vcd[0]), int(unannotated[0])


# OPENROAD

def liberty_files(netlist):
    """The TT Liberty files of every threshold that the routed netlist uses."""
    if not os.environ.get("FLOW_HOME"):
        raise PowerFailed("FLOW_HOME is not set, so the platform's Liberty files cannot be found")
    folder = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "lib" / "NLDM"
    try:
        tags = netlist_sim.thresholds(netlist)
    except netlist_sim.SimFailed as error:
        raise PowerFailed(str(error)) from None
    names = [threshold for tag, threshold in netlist_sim.THRESHOLDS.items() if tag in tags]
    files = [folder / name.replace("_RVT_", f"_{threshold}_") for threshold in names for name in TT_LIBERTY]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise PowerFailed(f"missing Liberty {', '.join(missing)}")
    return files, names


def script(libraries, odb, spef, sdc, vcd, scope):
    lines = [f"read_liberty {{{path}}}" for path in libraries]
    lines.append(f"read_db {{{odb}}}")
    lines.append(f"read_spef {{{spef}}}")
    lines += [
        f"read_sdc {{{sdc}}}",
        f"read_vcd -scope {scope} {{{vcd}}}",
        "report_activity_annotation",
        "report_power -digits 6",
        f"puts {DONE}",
    ]
    return "\n".join(lines) + "\n"


def own_replay(results, work):
    """The run in lock's replay into the routed netlist, in work, with the netlist held to the RTL."""
    try:
        comparison, cpu, vcd = netlist_sim.replay_records(results, [lock_inputs.DEFAULT_RECORD], work / "replay")
    except netlist_sim.SimFailed as error:
        raise PowerFailed(f"replay: {error}") from None
    mismatches = sum(len(result["mismatches"]) for result in comparison.values())
    if mismatches:
        raise PowerFailed(f"the routed netlist mismatches the RTL in {mismatches} of the replay's cycles, "
                          f"see {work / 'replay'}")
    return vcd, sum(cpu.values())


def measure(results_dir, vcd, work_dir, scope=SCOPE):
    """Power of the routed logic at tt in mW, with its groups and its source.

    With vcd None the run in lock is replayed into the routed netlist in work_dir
    first, and its VCD is used.
    """
    results, work = Path(results_dir), Path(work_dir)
    if shutil.which("openroad") is None:
        raise PowerFailed("no openroad on the path")
    odb = results / "6_final.odb"
    if not odb.is_file() or odb.stat().st_size == 0:
        raise PowerFailed(f"missing {odb}")
    work.mkdir(parents=True, exist_ok=True)
    replay_cpu = 0.0
    if vcd is None:
        vcd, replay_cpu = own_replay(results, work)
    vcd = Path(vcd)
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerFailed(f"missing {vcd}")
    libraries, names = liberty_files(results / "6_final.v")

    # the flow's extraction and constraints, without which the figure would read low
    spef, sdc = results / "6_final.spef", results / "6_final.sdc"
    for path in (spef, sdc):
        if not path.is_file() or path.stat().st_size == 0:
            raise PowerFailed(f"missing {path}")
    spef, sdc = spef.resolve(), sdc.resolve()

    (work / "logic_power.tcl").write_text(script(libraries, odb.resolve(), spef, sdc, vcd.resolve(), scope))
    log = work / "logic_power.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        process = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", "logic_power.tcl"], cwd=work,
                                 stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text()
    if process.returncode != 0 or DONE not in text or re.search(r"(?m)^\[ERROR", text):
        raise PowerFailed(f"openroad failed (exit {process.returncode}), see {log}")

    # an unannotated pin would take OpenSTA's default activity
    annotated, unannotated = parse_annotation(text)
    if annotated == 0 or unannotated > 0:
        raise PowerFailed(f"the VCD annotated {annotated} pins and left {unannotated} without activity, see {log}")
    rows = parse_power(text)

    watts = {"Sequential": "sequential_mw", "Combinational": "combinational_mw", "Clock": "clock_mw",
             "Macro": "macro_mw", "Pad": "pad_mw"}
    figures = {"logic_mw": rows["Total"]["Total"] * 1e3}
    figures.update({name: rows[group]["Total"] * 1e3 for group, name in watts.items()})
    figures.update({
        "internal_mw": rows["Total"]["Internal"] * 1e3,
        "switching_mw": rows["Total"]["Switching"] * 1e3,
        "leakage_mw": rows["Total"]["Leakage"] * 1e3,
        "annotated_pins": annotated,
        "power_cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
        "replay_cpu_s": replay_cpu,
    })
    figures["source"] = (f"kit Liberty at TT ({' and '.join(names)}), routed netlist with its parasitics (6_final.spef), "
                         "the flow's 6_final.sdc, activity of the routed netlist's Icarus run on the lock run's inputs")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Power of the routed loop logic at tt from the replay's activity.")
    parser.add_argument("--results", default=DEFAULT_RESULTS, help="the flow's results folder with 6_final.odb")
    parser.add_argument("--vcd", help="activity of the routed netlist, by default from the run in lock's replay "
                                      "made here in the work folder")
    parser.add_argument("--work", default=DEFAULT_WORK)
    args = parser.parse_args()
    try:
        figures = measure(args.results, args.vcd, args.work)
    except PowerFailed as error:
        print(f"logic power failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
