import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from band_starts import corner_header  # noqa: E402
from benches import lock as bench  # noqa: E402
from echlock import blocks, model  # noqa: E402


def main():
    parser = argparse.ArgumentParser(
        description="The whole loop on transistors at one corner, settling from the lock bench's lead "
                    "(about 45 minutes a corner), with the lock bench's figures.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ratio", type=int, default=bench.RATIO)
    parser.add_argument("--out", default=str(ROOT / "build" / "lock_whole"))
    args = parser.parse_args()

    folder = Path(args.out) / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_CORNER"] = args.corner     # the block decks name their corner from it
    header, netlist, vdd = corner_header(args.corner, folder)
    # with the noise decks, which the gain servo's scale needs; the bench takes the noise out for its replays
    parameters = blocks.measure(folder / "blocks", header, netlist, vdd, noise=True)
    model.check_parameters(parameters)
    figures = bench.run(folder / "lock", header, netlist, vdd, parameters, model.replay, ratio=args.ratio, whole=True,
                        block_cpu_s=bench.block_cpu(folder / "blocks" / "blocks.json"))
    return 0 if figures["locked"] else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.RunFailed, blocks.RunFailed, ValueError) as error:
        print(f"whole-loop lock run failed: {error}", file=sys.stderr)
        sys.exit(1)
