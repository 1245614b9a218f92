import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lock as bench  # noqa: E402
from echlock import waves  # noqa: E402

CELLS = ["bias", "dco", "sampler", "counter", "outbuf"]
BANDS = [0, 18, 36, 54, 73, 91, 109, 127]
LIMITS = ROOT / "signoff" / "echlock.limits.toml"


def corner_header(corner, folder):
    """The corner's header and cell netlist, written as signoff writes them for a bench."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if corner not in corners:
        raise ValueError(f"no corner {corner} in {LIMITS.name}")
    entry = corners[corner]
    lines = [
        f"* start-up runs at {corner}",
        f".include $PDK_ROOT/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
        *[f".param {name}={value}" for name, value in entry["params"].items()],
    ]
    header = folder / "header.sp"
    header.write_text("\n".join(lines).replace("$PDK_ROOT", os.environ["PDK_ROOT"]) + "\n")
    netlist = folder / "cells.sp"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.sp").read_text() + "\n" for cell in CELLS))
    return header, netlist, float(entry["vdd"])


def stop_reason(folder):
    """The time reached and ngspice's own words, from a run that stopped short."""
    log_path = folder / "ngspice.log"
    log = log_path.read_text() if log_path.exists() else ""
    words = [line.strip() for line in log.splitlines()
             if re.search(r"(?i)timestep too small|singular|trouble with|aborted", line)]
    reached = None
    table_path = folder / "waves.txt"
    if table_path.exists():
        try:
            reached = float(waves.read_table(table_path)["time"][-1])
        except (ValueError, KeyError, IndexError):
            reached = None
    return reached, "; ".join(dict.fromkeys(words))


def start(folder, header, netlist, vdd, band, fine, t_stop):
    """One start-up deck with the reference held low, at one band and fine code."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("waves.txt", "ngspice.log"):
        (folder / old).unlink(missing_ok=True)
    result = {"band": band, "fine": fine}
    try:
        bench.compile_logic(folder, band, fine)
        result["cpu_s"] = bench.ngspice(folder, bench.loop_deck(header, netlist, 1e-6, t_stop, vdd))
        table = bench.finished(waves.read_table(folder / "waves.txt"), t_stop)
        rising = bench.edges(table, "v(xanalog.ck_smp)", vdd)
        rising = rising[rising > 0.4 * t_stop]
        if len(rising) < 2:
            raise bench.RunFailed("the DCO did not start")
        result["frequency_ghz"] = 1e-9 / float(np.mean(np.diff(rising)))
        result["reached_ns"] = t_stop * 1e9
    except (bench.RunFailed, ValueError, OSError) as error:
        reached, words = stop_reason(folder)
        result["error"] = f"{error}" + (f" ({words})" if words else "")
        result["reached_ns"] = reached * 1e9 if reached is not None else float("nan")
    return result


def main():
    parser = argparse.ArgumentParser(description="Start the whole loop on transistors at several band codes.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bands", default=",".join(map(str, BANDS)), help="band codes, with commas")
    parser.add_argument("--fine", type=float, default=32.0, help="fine preset in codes")
    parser.add_argument("--stop", type=float, default=10e-9, help="stop time in seconds")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", default=str(ROOT / "build" / "band_starts"))
    args = parser.parse_args()

    bands = [int(band) for band in args.bands.split(",")]
    if not bands or any(not 0 <= band <= 127 for band in bands):
        parser.error("band codes must lie in 0 to 127")
    folder = Path(args.out) / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = corner_header(args.corner, folder)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = [pool.submit(start, folder / f"band{band:03d}", header, netlist, vdd, band, args.fine, args.stop)
                for band in bands]
        results = [job.result() for job in jobs]

    # REPORT
    print(f"corner {args.corner}, fine {args.fine:g}, stop {args.stop * 1e9:g} ns")
    print("| band | reached (ns) | DCO (GHz) | CPU (s) | result |")
    print("|---|---|---|---|---|")
    failures = 0
    for result in results:
        if "error" in result:
            failures += 1
            print(f"| {result['band']} | {result['reached_ns']:.3f} | | | {result['error']} |")
        else:
            print(f"| {result['band']} | {result['reached_ns']:.3f} | {result['frequency_ghz']:.4f} "
                  f"| {result['cpu_s']:.0f} | ran to the end |")
    print(f"band_starts_failed = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
