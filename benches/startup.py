"""Start-up figures from the startup deck's record: how soon after enable the ring runs steady.

The deck (benches/startup.sp) enables the bias and the DCO at band 64, fine code 32, the band
search's first trial, and writes en, ring node n1 and vbp until 80 ns after en. The ring's
rising edges after en are cut into windows of 16 cycles. Each window's mean period and mean
vbp are compared with the last whole window's. A window is off when its period is more than
50 ppm from the last window's (a tenth of a fine step at 4.5 GHz) or its mean vbp more than
0.5 mV from it, and the ring has settled at the end of the last window that is off.

Run as signoff's post script of the startup bench, in $SIGNOFF_DIR with $SIGNOFF_VDD set, or
with the record and the supply as arguments.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from echlock import waves  # noqa: E402

WINDOW = 16               # ring cycles a window
AFTER_EN = 80e-9          # the deck runs this long after en
PERIOD_TOL = 50e-6        # relative, a tenth of a fine step at 4.5 GHz
VBP_TOL = 0.5e-3          # V
SEARCH_WAIT = 64e-9       # 16 reference cycles from en to the search's first count
REFERENCE_PERIOD = 4e-9


def figures(table, vdd):
    """Settling figures of one record: {name: value}. Raises ValueError on a record it cannot judge."""
    for name in ("time", "v(en)", "v(xdco.n1)", "v(vbp)"):
        if name not in table:
            raise ValueError(f"the record has no column {name}")
    if not 0.3 < vdd < 1.2:
        raise ValueError(f"supply {vdd} V is implausible")
    t = table["time"]
    half = vdd / 2
    enables = waves.crossings(t, table["v(en)"], half, "rise")
    if enables.size != 1:
        raise ValueError(f"en rises {enables.size} times, expected once")
    t_en = float(enables[0])
    if t[-1] < t_en + AFTER_EN - 1e-12:
        raise ValueError(f"the record ends at {t[-1]:.4e} s, before en + {AFTER_EN:.0e} s")
    stop = t_en + AFTER_EN
    edges = waves.crossings(t, table["v(xdco.n1)"], half, "rise")
    edges = edges[(edges > t_en) & (edges <= stop)]
    count = (edges.size - 1) // WINDOW
    if count < 4:
        raise ValueError(f"{edges.size} ring edges after en, fewer than four windows of {WINDOW} cycles")
    starts = edges[0:count * WINDOW:WINDOW]
    stops = edges[WINDOW:count * WINDOW + 1:WINDOW]
    periods = (stops - starts) / WINDOW
    levels = np.array([waves.mean_over(t, table["v(vbp)"], a, b) for a, b in zip(starts, stops)])

    off = (np.abs(periods / periods[-1] - 1) > PERIOD_TOL) | (np.abs(levels - levels[-1]) > VBP_TOL)
    off[-1] = False
    settled_at = float(stops[np.flatnonzero(off)[-1]]) if off.any() else float(starts[0])
    search = t_en + SEARCH_WAIT
    holding = np.flatnonzero((starts <= search) & (stops > search))
    if holding.size != 1:
        raise ValueError("no window holds the search's first count edge, 64 ns after en")
    settle = settled_at - t_en
    return {
        "settle_ns": settle * 1e9,
        "settle_cycles": settle / REFERENCE_PERIOD,
        "search_error_ppm": float(abs(periods[holding[0]] / periods[-1] - 1) * 1e6),
        "final_ghz": float(1e-9 / periods[-1]),
        "final_vbp": float(levels[-1]),
        "windows": int(count),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", nargs="?", default=None, help="the deck's startup.txt")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    record = Path(args.record) if args.record else Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    try:
        values = figures(waves.read_table(record), vdd)
    except ValueError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
