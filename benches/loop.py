#!/usr/bin/env python3
import os
import sys
import time
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

MODES = ("model", "lock")


class BenchFailed(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchFailed(f"not set: {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    for path in (folder, Path(header), Path(netlist)):
        if not path.exists():
            raise BenchFailed(f"{path} does not exist")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchFailed(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}") from None
    if not 0.3 < vdd < 1.5:
        raise BenchFailed(f"SIGNOFF_VDD of {vdd} V is not a supply of this kit")
    return folder, header, netlist, vdd


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"# {name}: {value}")
        else:
            print(f"{name} = {value}", flush=True)


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: {argv[0]} {'|'.join(MODES)}", file=sys.stderr)
        return 2
    mode = argv[1]
    folder, header, netlist, vdd = environment()

    from echlock import blocks, model

    if mode == "model":
        parameters = blocks.measure(folder / "blocks", header, netlist, vdd)
        model.check_parameters(parameters)
        start = time.process_time()
        figures = model.rows(parameters)
        figures["model_cpu_s"] = round(time.process_time() - start, 1)
        print_figures(figures)
        return 0

    # TRANSISTOR LOOP AND ITS REPLAY
    # The lock bench needs the DCO fit, the sampler's delay and the DCO's noise, which sets
    # the servo's scale, and prints its own figures.
    from benches import lock
    parameters = blocks.measure(folder / "blocks", header, netlist, vdd, noise=True)
    model.check_parameters(parameters)
    lock.run(folder / "lock", header, netlist, vdd, parameters, model.replay, ratio=lock.ratio_from_environment(),
             block_cpu_s=lock.block_cpu(folder / "blocks" / "blocks.json"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception:  # every failure must end the bench with a non-zero status
        traceback.print_exc()
        print("loop bench failed", file=sys.stderr)
        sys.exit(1)
