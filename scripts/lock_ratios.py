"""The lock bench at every ratio and corner, outside CI (make lock-ratios).

CI runs the lock bench at N = 18. This runs it at each ratio of RATIOS at each corner,
from one measurement of the block decks a corner, each run in its own folder, JOBS
at a time, one ngspice thread each. It prints a table of the figures that the F match
and the model's agreement need, and fails when a run fails or does not lock.
"""
import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from band_starts import corner_header  # noqa: E402
from benches import lock as bench  # noqa: E402
from echlock import blocks, model  # noqa: E402

COLUMNS = ("locked", "lock_scale", "preset_band", "locked_fine", "locked_integral_drift_codes", "locked_f_drift_codes",
           "dj_pp_ps", "dj_long_ps", "ref_spur_dbc", "step_error_pct", "step_error_spread_low_pct", "step_error_spread_high_pct",
           "locked_cycles", "lock_cpu_s")


def measure_blocks(out, corner):
    """The corner's block decks with noise, as the lock bench measures them."""
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_CORNER"] = corner     # the block decks name their corner from it
    header, netlist, vdd = corner_header(corner, folder)
    parameters = blocks.measure(folder / "blocks", header, netlist, vdd, noise=True)
    model.check_parameters(parameters)


def run_one(out, corner, ratio):
    """One lock bench run at corner and ratio, from the corner's measured blocks."""
    folder = out / corner / f"n{ratio}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.json").unlink(missing_ok=True)     # a run that stops must not leave an earlier run's figures
    os.environ["SIGNOFF_CORNER"] = corner
    header, netlist, vdd = corner_header(corner, folder)
    blocks_json = out / corner / "blocks" / "blocks.json"
    parameters = json.loads(blocks_json.read_text())["parameters"]
    model.check_parameters(parameters)
    figures = bench.run(folder / "lock", header, netlist, vdd, parameters, model.replay, ratio=ratio,
                        block_cpu_s=bench.block_cpu(blocks_json))
    (folder / "figures.json").write_text(json.dumps(figures, indent=1, default=float) + "\n")
    return figures


def spawn(arguments, log):
    with open(log, "w") as handle:
        return subprocess.run([sys.executable, __file__, *arguments], stdout=handle, stderr=subprocess.STDOUT).returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--ratios", nargs="+", type=int, default=list(bench.RATIOS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build" / "lock_ratios"))
    parser.add_argument("--one", nargs=2, metavar=("CORNER", "RATIO"), help=argparse.SUPPRESS)
    parser.add_argument("--blocks", metavar="CORNER", help=argparse.SUPPRESS)
    args = parser.parse_args()
    out = Path(args.out).resolve()     # the decks include the header by this path from their own folders
    if args.blocks:
        measure_blocks(out, args.blocks)
        return 0
    if args.one:
        figures = run_one(out, args.one[0], int(args.one[1]))
        return 0 if figures["locked"] == 1 else 1
    if not args.corners or not args.ratios or any(ratio not in bench.RATIOS for ratio in args.ratios):
        raise ValueError(f"ratios must lie in {bench.RATIOS.start} to {bench.RATIOS.stop - 1}, corners named")

    out.mkdir(parents=True, exist_ok=True)
    began = time.time()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        measured = dict(zip(args.corners, pool.map(
            lambda corner: spawn(["--out", str(out), "--blocks", corner], out / f"blocks_{corner}.log"), args.corners)))
        pairs = [(corner, ratio) for corner in args.corners if measured[corner] == 0 for ratio in args.ratios]
        codes = dict(zip(pairs, pool.map(
            lambda pair: spawn(["--out", str(out), "--one", pair[0], str(pair[1])],
                               out / f"{pair[0]}_n{pair[1]}.log"), pairs)))

    lines = ["corner ratio " + " ".join(COLUMNS)]
    failed = [f"{corner}: block decks failed (blocks_{corner}.log)" for corner, code in measured.items() if code]
    for corner, ratio in pairs:
        path = out / corner / f"n{ratio}" / "figures.json"
        if not path.exists():
            failed.append(f"{corner} N = {ratio}: the run stopped ({corner}_n{ratio}.log)")
            lines.append(f"{corner} {ratio} " + " ".join("-" for _ in COLUMNS))
            continue
        figures = json.loads(path.read_text())
        if codes[(corner, ratio)] or figures.get("locked") != 1:
            failed.append(f"{corner} N = {ratio}: not locked ({corner}_n{ratio}.log)")
        lines.append(f"{corner} {ratio} " + " ".join(str(figures.get(name, "-")) for name in COLUMNS))
    lines.append(f"# {len(pairs)} runs, {len(failed)} failed, {(time.time() - began) / 60:.1f} minutes of wall time")
    lines += [f"# failed: {text}" for text in failed]
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.RunFailed, blocks.RunFailed, ValueError, OSError) as error:
        print(f"lock ratio run failed: {error}", file=sys.stderr)
        sys.exit(1)
