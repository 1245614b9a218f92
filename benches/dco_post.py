import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from echlock.tuning import summarise  # noqa: E402
from echlock.waves import crossings, read_table, window_frequencies  # noqa: E402

# Must match the .param line of benches/dco.sp.
T_START = 0.6e-9
T_POINT = 2.4e-9
T_SETTLE = 0.25e-9  # band switches and the fine DAC settle within this
POINTS = 256
FINE_TOP = 63


def tuning_table(path):
    table = read_table(path)
    t = table["time"]
    clock = table["v(ck_out)"]
    bits = np.array([table[f"v(band{b})"] for b in range(7)])
    fine = table["v(fine)"]

    if t[-1] < T_START + POINTS * T_POINT - T_POINT / 2:
        raise ValueError(f"{path}: run ends at {t[-1]:.4g} s, short of {POINTS} points")

    # the codes in the file must follow the band-major order
    rail = max(fine.max(), bits.max())
    middles = T_START + (np.arange(POINTS) + 0.5) * T_POINT
    for point, middle in enumerate(middles):
        at = min(np.searchsorted(t, middle), t.size - 1)
        band = sum(int(bits[b, at] > rail / 2) << b for b in range(7))
        fine_code = FINE_TOP if fine[at] > rail / 2 else 0
        if (band, fine_code) != (point // 2, FINE_TOP * (point % 2)):
            raise ValueError(f"point {point}: drive reads band {band} fine {fine_code}")

    level = (clock.max() + clock.min()) / 2
    edges = crossings(t, clock, level, edge="rise")
    starts = T_START + np.arange(POINTS) * T_POINT + T_SETTLE
    stops = T_START + (np.arange(POINTS) + 1) * T_POINT
    frequencies = window_frequencies(edges, starts, stops)
    return frequencies[0::2], frequencies[1::2]


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "dco_tuning.txt"
    try:
        f_low, f_high = tuning_table(path)
        figures = summarise(f_low, f_high, target_hz=4.5e9, fine_units=FINE_TOP)
    except ValueError as error:
        print(f"dco_post: {error}", file=sys.stderr)
        return 1

    for name in ("fmin_ghz", "fmax_ghz", "overlap_min_pct", "fine_step_mhz",
                 "fine_span_over_band_step"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"points = {2 * f_low.size}")
    print(f"# worst overlap at bands {figures['overlap_min_band']}/{figures['overlap_min_band'] + 1}, "
          f"worst fine span over band step at band {figures['fine_span_worst_band']}, "
          f"4.5 GHz in band {figures['band_at_target']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
