import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import lock_inputs  # noqa: E402

LOGIC_RTL = ["reset_sync.sv", "registers.sv", "loop_filter.sv", "sequencer.sv", "lock_detector.sv", "gain_servo.sv",
             "echlock_logic.sv"]
CELL_MODELS = ["asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v",
               "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_SEQ_RVT_TT_220101.v",
               "asap7sc7p5t_SIMPLE_RVT_TT_201020.v", "empty.v"]
THRESHOLDS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}   # cell name suffix and threshold
TESTBENCH = ROOT / "benches" / "netlist_replay.sv"
DEFAULT_RESULTS = "build/flow/results/asap7/echlock_logic/base"
DEFAULT_OUTPUT = "build/flow/netlist_sim"
SHOWN = 5
LINE = {"ref": re.compile(r"^ref (\d+) ([01xz]{7}) ([01xz]{63}) ([01xz]) ([01xz]) ([01xz]{10})$"),
        "apb": re.compile(r"^apb (\d+) ([0-9a-fxzXZ]{4}) ([01xz])$")}


class SimFailed(Exception):
    pass


# DUMPS

def read_dump(path):
    """ref and apb lines of a replay dump, each a list indexed by cycle, checked complete against its end line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimFailed(f"{path}: {error}") from None
    lines = {"ref": [], "apb": []}
    end = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line or line.startswith("#"):
            continue
        if end is not None:
            raise SimFailed(f"{path}:{number}: line after the end line")
        words = line.split()
        if words[0] == "end" and len(words) == 3 and all(word.isdigit() for word in words[1:]):
            end = (int(words[1]), int(words[2]))
            continue
        pattern = LINE.get(words[0])
        match = pattern.match(line) if pattern else None
        if not match:
            raise SimFailed(f"{path}:{number}: not a dump line: {line!r}")
        kind, cycle = words[0], int(match[1])
        if cycle != len(lines[kind]):
            raise SimFailed(f"{path}:{number}: {kind} cycle {cycle} out of order")
        lines[kind].append(tuple(field.lower() for field in match.groups()[1:]))
    if end is None:
        raise SimFailed(f"{path}: no end line, the run stopped short")
    if end != (len(lines["ref"]), len(lines["apb"])):
        raise SimFailed(f"{path}: the end line gives {end} cycles, the dump holds "
                        f"{len(lines['ref'])} and {len(lines['apb'])}")
    if not lines["ref"]:
        raise SimFailed(f"{path}: no reference cycles")
    return lines


def compare(rtl_path, netlist_path):
    """Cycles compared and the mismatches, as (kind, cycle, RTL fields, netlist fields).

    A cycle mismatches when any output differs or either side holds x or z. A
    cycle that only one run reached is a mismatch too.
    """
    rtl, netlist = read_dump(rtl_path), read_dump(netlist_path)
    mismatches = []
    compared = {}
    for kind in ("ref", "apb"):
        longest = max(len(rtl[kind]), len(netlist[kind]))
        compared[kind] = longest
        for cycle in range(longest):
            expected = rtl[kind][cycle] if cycle < len(rtl[kind]) else None
            found = netlist[kind][cycle] if cycle < len(netlist[kind]) else None
            unknown = any(re.search(r"[xz]", field) for fields in (expected, found) if fields for field in fields)
            if expected != found or unknown:
                mismatches.append((kind, cycle, expected, found))
    return {"cycles": compared["ref"], "pclk_cycles": compared["apb"], "mismatches": mismatches}


def describe(mismatch):
    kind, cycle, expected, found = mismatch
    names = ("band", "fine", "en", "lock") if kind == "ref" else ("prdata", "pready")
    if expected is None or found is None:
        return f"{kind} cycle {cycle}: only the {'netlist' if expected is None else 'RTL'} run reached it"
    parts = [f"{name} {want} / {got}" for name, want, got in zip(names, expected, found)
             if want != got or re.search(r"[xz]", want + got)]
    return f"{kind} cycle {cycle} (RTL / netlist): " + ", ".join(parts)


def write_report(path, results, netlist, cpu):
    """report.txt from the comparison of each record's replay, in the records' order."""
    mismatches = [(name, mismatch) for name, result in results.items() for mismatch in result["mismatches"]]
    lines = [f"# RTL against {netlist}"]
    lines += [f"# {name}: {result['cycles']} reference cycles, {result['pclk_cycles']} pclk cycles, "
              f"{len(result['mismatches'])} mismatches" for name, result in results.items()]
    lines += [
        f"cycles_compared = {sum(result['cycles'] for result in results.values())}",
        f"pclk_cycles_compared = {sum(result['pclk_cycles'] for result in results.values())}",
        f"mismatches = {len(mismatches)}",
    ]
    lines += [f"# {name}, {describe(mismatch)}" for name, mismatch in mismatches[:SHOWN]]
    lines += [f"{name}_cpu_s = {seconds:.2f}" for name, seconds in cpu.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return lines


# SIMULATION

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log_name):
    log = folder / log_name
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|netlist_replay:)", text):
        tail = "\n".join(text.splitlines()[-5:])
        raise SimFailed(f"{' '.join(command[:2])} failed in {folder} (exit {result.returncode}), see {log}:\n{tail}")
    return text


def stimulus(record, path):
    path.write_text("".join(f"{(early << 6) | count:02x}\n" for _, early, count in record["rows"]))
    registers = record["registers"]
    return [
        f"+stimulus={path.name}",
        f"+rows={len(record['rows'])}",
        f"+window={record['window'] - record['rows'][0][0]}",
        *[f"+{name.lower()}={registers[name]:04x}" for name in lock_inputs.REGISTERS],
    ]


def compile_image(name, sources, folder):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-s", "netlist_replay", "-o", image.name, str(TESTBENCH), *map(str, sources)],
        folder, f"{name}_compile.log")
    return image


def replay(image, name, folder, arguments, vcd=None):
    """One replay of a compiled image; returns the dump's path."""
    dump = folder / f"{name}_dump.txt"
    dump.unlink(missing_ok=True)
    extra = [f"+vcd={vcd.name}"] if vcd else []
    run(["vvp", "-n", image.name, *arguments, f"+dump={dump.name}", *extra], folder, f"{name}_sim.log")
    return dump


def cell_models(models=None):
    if models:
        return Path(models)
    if not os.environ.get("FLOW_HOME"):
        raise SimFailed("FLOW_HOME is not set and no cell model folder given")
    return Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "verilog" / "stdcell"


def thresholds(netlist):
    """Suffixes of the cell names in a netlist, one for each threshold it uses (R, L, SL)."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SimFailed(f"{netlist}: {error}") from None
    tags = set(re.findall(r"(?m)^\s*\w+_ASAP7_75t_([A-Z]+)\s", text))
    if not tags or tags - set(THRESHOLDS):
        raise SimFailed(f"{netlist}: cell suffixes {sorted(tags)}, expected some of {sorted(THRESHOLDS)}")
    return tags


def model_files(models, tags, folder):
    """The cell models for a netlist of the given thresholds.

    The kit has Verilog models of its RVT cells only. The other thresholds' cells
    have the same functions in the kit's Liberty, so they take the RVT models
    under their own names.
    """
    files = [models / name for name in CELL_MODELS]
    for tag in sorted(tags - {"R"}):
        for name in CELL_MODELS:
            threshold = THRESHOLDS[tag]
            copy = Path(folder).resolve() / (name.replace("_RVT_", f"_{threshold}_") if "_RVT_" in name
                                             else f"{threshold}_{name}")
            copy.write_text(re.sub(r"_ASAP7_75t_R\b", f"_ASAP7_75t_{tag}", (models / name).read_text()))
            files.append(copy)
    return files


def replay_records(results_dir, record_paths, folder, models=None):
    """Both replays of every record and their comparison, by record name, with the CPU seconds and the VCD.

    The first record's netlist replay writes the VCD.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimFailed(f"no {tool} on the path")
    models = cell_models(models)
    netlist = Path(results_dir) / "6_final.v"
    missing = [path for path in [netlist] + [models / name for name in CELL_MODELS] if not path.is_file()]
    if missing:
        raise SimFailed(f"missing {', '.join(map(str, missing))}")
    records = {}
    for path in record_paths:
        try:
            records[Path(path).stem] = lock_inputs.read_record(path)
        except ValueError as error:
            raise SimFailed(str(error)) from None
    if not records or len(records) != len(record_paths):
        raise SimFailed(f"records {record_paths} are not of distinct names")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vcd = folder / "activity.vcd"
    for stale in ("report.txt", vcd.name):
        (folder / stale).unlink(missing_ok=True)
    cpu, images = {}, {}
    sources = {"rtl": [ROOT / "rtl" / name for name in LOGIC_RTL],
               "netlist": [netlist.resolve()] + model_files(models, thresholds(netlist), folder)}
    for kind, files in sources.items():
        before = children_cpu()
        images[kind] = compile_image(kind, files, folder)
        cpu[kind] = children_cpu() - before

    results = {}
    for index, (name, record) in enumerate(records.items()):
        arguments = stimulus(record, folder / f"{name}.hex")
        dumps = {}
        for kind, image in images.items():
            before = children_cpu()
            dumps[kind] = replay(image, f"{kind}_{name}", folder, arguments,
                                 vcd=vcd if kind == "netlist" and index == 0 else None)
            cpu[kind] += children_cpu() - before
        results[name] = compare(dumps["rtl"], dumps["netlist"])
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise SimFailed(f"the netlist run wrote no {vcd}")
    return results, cpu, vcd


def main():
    parser = argparse.ArgumentParser(description="Replay a lock run's inputs into the RTL and the routed netlist.")
    parser.add_argument("--results", default=DEFAULT_RESULTS, help="the flow's results folder with 6_final.v")
    parser.add_argument("--record", action="append",
                        help="a record of lock run inputs, more than one allowed; the first gives the activity, "
                             "by default the run in lock and then the settling run at tt, N = 18")
    parser.add_argument("--output", default=DEFAULT_OUTPUT)
    parser.add_argument("--models", help="ASAP7 cell models, by default $FLOW_HOME/platforms/asap7/verilog/stdcell")
    args = parser.parse_args()
    records = args.record or [str(lock_inputs.DEFAULT_RECORD), str(lock_inputs.SETTLE_RECORD)]

    try:
        results, cpu, _ = replay_records(args.results, records, args.output, args.models)
    except SimFailed as error:
        print(f"netlist-sim failed: {error}", file=sys.stderr)
        return 1
    lines = write_report(Path(args.output) / "report.txt", results, Path(args.results) / "6_final.v", cpu)
    print("\n".join(lines))
    return 1 if any(result["mismatches"] for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
