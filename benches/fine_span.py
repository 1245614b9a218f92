import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402
from echlock import blocks  # noqa: E402

# The carries of the two top bits, which switch the most unit cells at once.
PAIRS = [31, 63, 95]

# No probe: these bounds lie 9 % or more above the periods at the three pairs at ss with
# doubled wire loads (754 ps at band 31), and a period that outgrows its window fails the run.
BOUNDS = (1.0e-9, 0.28e-9)


def main():
    began = time.monotonic()
    try:
        folder, header, netlist, vdd = dco.environment()
        points = dco.pair_points(PAIRS)
        frequencies, seconds, step = dco.run_worker(folder / "pairs", header, netlist, vdd, points, BOUNDS)
        figures = dco.pair_figures(points, frequencies, PAIRS)
    except (blocks.RunFailed, ValueError) as error:
        print(f"fine_span bench: {error}", file=sys.stderr)
        return 1

    ratio_band = min(PAIRS, key=lambda band: figures[band]["span_over_step"])
    overlap_band = min(PAIRS, key=lambda band: figures[band]["overlap_pct"])
    print(f"span_over_step_min = {figures[ratio_band]['span_over_step']:.6g}")
    print(f"overlap_min_pct = {figures[overlap_band]['overlap_pct']:.6g}")
    for band in PAIRS:
        print(f"pair{band}_span_over_step = {figures[band]['span_over_step']:.6g}")
        print(f"pair{band}_overlap_pct = {figures[band]['overlap_pct']:.6g}")
        print(f"pair{band}_span_mhz = {figures[band]['span_hz'] / 1e6:.6g}")
        print(f"pair{band}_step_mhz = {figures[band]['step_hz'] / 1e6:.6g}")
    print(f"# bands {', '.join(f'{band}/{band + 1}' for band in PAIRS)} only; least span over step at "
          f"{ratio_band}/{ratio_band + 1}, least overlap at {overlap_band}/{overlap_band + 1}; one ngspice run, "
          f"{seconds:.0f} s of CPU, {time.monotonic() - began:.0f} s wall, step {step * 1e12:g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
