import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from echlock import blocks, tuning, waves  # noqa: E402

DECK = ROOT / "benches" / "dco.sp"
TAP = "v(xdco.n1)"

BAND_BITS = 7
BANDS = 1 << BAND_BITS
FINE_TOP = 63
WORKERS = 4
# The table's many short runs (here and in the mismatch bench) yield to the lock bench's
# long single runs, which set the length of a whole sign-off run.
NICENESS = 10
TARGET_HZ = 4.5e9

# FINE SWEEP
# Band 96 spans about 4.49 to 4.61 GHz at tt. The fine curve in period terms is much the
# same in every band, so one fixed band serves every corner. The sweep codes split the
# thermometer bits into the groups that the deck drives, so other codes cannot be set.
SWEEP_BAND = 96
GRAY_OFFSET = 32        # puts the sweep band last in the Gray order
SWEEP_CODES = [0] + list(range(4, 60, 5)) + [FINE_TOP]
SLOPE_FIRST = 4
SLOPE_LAST = 59

# POINT TIMING
# A band table point holds 1.7 periods of its band after its settling time. The duty
# cycle of ring node n1 lies between 43 and 46 % in settled cycles at tt and ss, so a
# window of 1.6 periods always holds two edges of one polarity. A sweep point holds
# three periods, which gives three rising edges. The periods are bounded by a probe run
# of bands 0 and 127 at fine 0. The period never lies above the straight line between
# those two ends (it sags 2 to 5 % below it in the upper middle bands at every corner
# and wire load seen), so the bound is that line with a small margin. The probe's own
# bounds lie 60 % above the slowest periods seen (ss with doubled wire loads).
#
# The settling times come from single changes held for 6 ns at ss and from a table run
# at tt compared with long holds. Connecting band capacitors (a bit falling) settles
# slowest. A carry that changes several bits and the fine code at once took up to
# 0.6 ns, which the Gray order avoids.
START_TIME = 0.8e-9
SETTLE_FIRST = 0.6e-9
SETTLE_CONNECT = [0.3e-9, 0.3e-9, 0.3e-9, 0.3e-9, 0.3e-9, 0.6e-9, 0.6e-9]       # band bit falls
SETTLE_DISCONNECT = [0.15e-9, 0.15e-9, 0.2e-9, 0.2e-9, 0.2e-9, 0.3e-9, 0.3e-9]  # band bit rises
SETTLE_FINE_STEP = 0.25e-9
SMALL_FINE_STEP = 5
SETTLE_OTHER = 0.6e-9
# A step up by one band across a carry connects the low bits and disconnects the next
# one at once. Under mismatch 0.6 ns left the overlap there up to 0.4 points off, where
# 1.5 and 3 ns agree within 0.02 (mismatch bench pairs, seeds 2, 3 and 7, tt).
SETTLE_CARRY = 1.5e-9
TABLE_PERIODS = 1.7
SWEEP_PERIODS = 3.05
SLOW_PERIOD_BAND0 = 900e-12
SLOW_PERIOD_TOP = 250e-12
PROBE_BOUNDS = (1.6e-9, 0.4e-9)
PROBE_MARGIN = 1.02
MIN_WINDOW = 0.1e-9
STEPS = [4e-12, 2.5e-12, 2e-12]     # each where the one before stops short


# SCHEDULE

def gray_bands():
    """Every band once, one bit flipping at each step, ending on the sweep band."""
    return [(index ^ (index >> 1)) ^ GRAY_OFFSET for index in range(BANDS)]


def table_points(sweep=True):
    """(band, fine) points: every band at fine 0, the sweep, every band at the top code.

    The bands run in Gray order at fine 0 and back at the top code, so every change
    between points flips one band bit or moves the fine code by a few steps.
    """
    bands = gray_bands()
    codes = SWEEP_CODES[1:-1] if sweep else []
    return [(band, 0) for band in bands] + [(SWEEP_BAND, code) for code in codes] + \
        [(band, FINE_TOP) for band in bands[::-1]]


def settle_times(points):
    """Settling time of every point, from the change that leads into it."""
    settles = [SETTLE_FIRST]
    for (band, fine), (last_band, last_fine) in zip(points[1:], points):
        flipped = band ^ last_band
        if fine == last_fine and flipped and not flipped & (flipped - 1):
            bit = flipped.bit_length() - 1
            settles.append((SETTLE_CONNECT if band < last_band else SETTLE_DISCONNECT)[bit])
        elif band == last_band and abs(fine - last_fine) <= SMALL_FINE_STEP:
            settles.append(SETTLE_FINE_STEP)
        elif fine == last_fine and band == last_band + 1:
            settles.append(SETTLE_CARRY)
        else:
            settles.append(SETTLE_OTHER)
    return np.array(settles)


def point_times(points, bounds=(SLOW_PERIOD_BAND0, SLOW_PERIOD_TOP)):
    """Start and stop of every point; the first starts after the warm-up."""
    bands = np.array([band for band, _ in points], dtype=float)
    swept = {band for band in bands if np.count_nonzero(bands == band) > 2}
    sweep = np.isin(bands, list(swept))
    slowest = bounds[0] + (bounds[1] - bounds[0]) * bands / (BANDS - 1)
    windows = np.maximum(MIN_WINDOW, np.where(sweep, SWEEP_PERIODS, TABLE_PERIODS) * slowest)
    lengths = settle_times(points) + windows
    stops = START_TIME + np.cumsum(lengths)
    return stops - lengths, stops


def split(points, parts, bounds):
    """The points cut into parts in order, the longest part as short as it can be.

    A cut falls only where the band changes, so the sweep stays in one run.
    """
    starts, stops = point_times(points, bounds)
    ends = np.cumsum(stops - starts)
    edges = [index for index in range(1, len(points)) if points[index][0] != points[index - 1][0]]
    if len(edges) < parts - 1:
        raise ValueError(f"{len(points)} points do not split into {parts} runs")

    def cuts_within(limit):
        cuts, begin = [], 0.0
        for edge, after in zip(edges, edges[1:] + [len(points)]):
            if ends[after - 1] - begin > limit:
                cuts.append(edge)
                begin = ends[edge - 1]
        return cuts if ends[-1] - begin <= limit else None

    low, high = ends[-1] / parts, ends[-1]
    for _ in range(40):
        middle = (low + high) / 2
        cuts = cuts_within(middle)
        if cuts is not None and len(cuts) <= parts - 1:
            high = middle
        else:
            low = middle
    cuts = cuts_within(high)
    spare = [edge for edge in edges if edge not in cuts]
    cuts = sorted(cuts + spare[:parts - 1 - len(cuts)])
    edges = [0] + cuts + [len(points)]
    return [points[begin:end] for begin, end in zip(edges, edges[1:])]


def code_levels(points):
    """Logic level of each band bit and each fine group at every point."""
    bands = np.array([band for band, _ in points])
    fines = np.array([fine for _, fine in points])
    if np.any((bands < 0) | (bands >= BANDS)):
        raise ValueError("a band code lies outside the bank")
    if any(fine not in SWEEP_CODES for fine in fines):
        raise ValueError(f"fine codes must be among {SWEEP_CODES}")
    band_levels = [[int(level) for level in (bands >> bit) & 1] for bit in range(BAND_BITS)]
    fine_levels = [[int(fine >= SWEEP_CODES[group + 1]) for fine in fines]
                   for group in range(len(SWEEP_CODES) - 1)]
    return band_levels, fine_levels


def read_codes(table, instants, vdd):
    """The (band, fine) code that the sources hold at each instant."""
    bits = [waves.levels_at(table["time"], table[f"v(band{bit})"], instants, vdd / 2)
            for bit in range(BAND_BITS)]
    bands = sum(level << bit for bit, level in enumerate(bits))
    groups = np.array([waves.levels_at(table["time"], table[f"v(g{group})"], instants, vdd / 2)
                       for group in range(len(SWEEP_CODES) - 1)])
    codes = []
    for index, band in enumerate(bands):
        high = int(groups[:, index].sum())
        if np.any(groups[:high, index] == 0):
            raise ValueError(f"instant {index}: the fine groups are not a thermometer code")
        codes.append((int(band), SWEEP_CODES[high]))
    return codes


# BAND PAIRS
# A short table gives the band step and the overlap from band b to b + 1 with three
# points: b at both ends of the fine code and b + 1 at fine 0. Every change between
# such points moves several bits or the whole fine code, so each takes the longest
# settling time.

def pair_points(bands):
    """(band, fine) points for the step from each band b of bands to b + 1, each point once."""
    points = []
    for band in bands:
        if not 0 <= band < BANDS - 1:
            raise ValueError(f"band {band} has no band above it in the bank")
        points += [point for point in [(band, FINE_TOP), (band, 0), (band + 1, 0)] if point not in points]
    return points


def pair_figures(points, frequencies, bands):
    """Overlap (%), fine span over band step, span and step at each pair b, b + 1.

    A band step that does not rise gets a ratio of zero, as in the whole table, so it
    shows as the worst pair with a finite figure.
    """
    if len(points) != len(frequencies):
        raise ValueError(f"{len(points)} points and {len(frequencies)} frequencies")
    found = dict(zip(points, (float(value) for value in frequencies)))
    if len(found) != len(points):
        raise ValueError("a point is measured twice")
    figures = {}
    for band in bands:
        try:
            low, high, above = found[(band, 0)], found[(band, FINE_TOP)], found[(band + 1, 0)]
        except KeyError as missing:
            raise ValueError(f"point {missing.args[0]} of the pair {band}/{band + 1} is missing") from None
        if not all(np.isfinite([low, high, above])):
            raise ValueError(f"the pair {band}/{band + 1} holds a non-finite frequency")
        span, step = high - low, above - low
        if span <= 0:
            raise ValueError(f"band {band}: fine code does not raise the frequency")
        figures[band] = {"overlap_pct": 100 * (high - above) / span,
                         "span_over_step": span / step if step > 0 else 0.0,
                         "span_hz": span, "step_hz": step}
    return figures


# ONE RUN

def point_frequencies(table, points, vdd, bounds=(SLOW_PERIOD_BAND0, SLOW_PERIOD_TOP)):
    """Ring frequency at each point of a run, after checking that the sources held its codes."""
    starts, stops = point_times(points, bounds)
    settles = settle_times(points)
    held = read_codes(table, (starts + settles + stops) / 2, vdd)
    if held != list(points):
        wrong = next(index for index, code in enumerate(held) if code != points[index])
        raise ValueError(f"point {wrong}: the sources hold {held[wrong]}, the schedule says {points[wrong]}")
    return 1 / blocks.point_periods(table, starts, stops, vdd, tap=TAP, settle=settles)


def run_worker(folder, header, netlist, vdd, points, bounds=(SLOW_PERIOD_BAND0, SLOW_PERIOD_TOP)):
    """Frequencies of one worker's points, its CPU seconds and the time step that ran through."""
    folder = Path(folder)
    starts, stops = point_times(points, bounds)
    band_levels, fine_levels = code_levels(points)
    values = {"HEADER": header, "NETLIST": netlist, "STOP": f"{stops[-1]:.6e}"}
    values.update({f"BAND{bit}": blocks.pwl(levels, starts, vdd) for bit, levels in enumerate(band_levels)})
    values.update({f"FINE{group}": blocks.pwl(levels, starts, vdd) for group, levels in enumerate(fine_levels)})

    seconds = 0.0
    for step in STEPS:
        # a stale record must never stand in for this attempt's
        (folder / "dco.txt").unlink(missing_ok=True)
        try:
            seconds += blocks.ngspice(folder, blocks.fill(DECK, dict(values, STEP=f"{step:.3e}")), "dco", "dco_done",
                                      niceness=NICENESS)
            table = blocks.finished(read_record(folder / "dco.txt"), stops[-1])
            break
        except blocks.RunFailed as error:
            seconds += error.cpu_s
            if "imestep too small" not in str(error) and "stopped at" not in str(error) or step == STEPS[-1]:
                raise blocks.RunFailed(str(error), seconds) from None
    try:
        frequencies = point_frequencies(table, points, vdd, bounds)
    except ValueError as error:
        raise blocks.RunFailed(f"{folder}: {error}", seconds) from None
    return frequencies, seconds, step


def probe_bounds(folder, header, netlist, vdd):
    """Period bounds for the band table from one run of its slowest point in each end band."""
    points = [(0, 0), (BANDS - 1, 0)]
    frequencies, seconds, _ = run_worker(folder, header, netlist, vdd, points, PROBE_BOUNDS)
    slowest, fastest = PROBE_MARGIN / frequencies
    if not slowest > fastest:
        raise blocks.RunFailed(f"{folder}: band 0 runs at {frequencies[0] / 1e9:.4g} GHz, not below "
                               f"band {BANDS - 1} at {frequencies[1] / 1e9:.4g} GHz", seconds)
    return (float(slowest), float(fastest)), seconds


def read_record(path):
    try:
        return waves.read_table(path)
    except ValueError as error:
        raise blocks.RunFailed(str(error)) from None


# WHOLE TABLE

def assemble(plans, frequencies):
    """Band table (f at fine 0 and at the top code) and sweep from every worker's points."""
    found = {}
    for points, values in zip(plans, frequencies):
        if len(points) != len(values):
            raise ValueError(f"{len(points)} points and {len(values)} frequencies")
        for point, value in zip(points, values):
            if point in found:
                raise ValueError(f"point {point} is measured twice")
            found[point] = float(value)
    missing = [(band, code) for band in range(BANDS) for code in (0, FINE_TOP) if (band, code) not in found]
    if missing:
        raise ValueError(f"{len(missing)} points of the band table are missing, first {missing[0]}")
    f_low = np.array([found[(band, 0)] for band in range(BANDS)])
    f_high = np.array([found[(band, FINE_TOP)] for band in range(BANDS)])
    sweep = [found[(SWEEP_BAND, code)] for code in SWEEP_CODES if (SWEEP_BAND, code) in found]
    return f_low, f_high, np.array(sweep)


def environment():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not Path(path).is_file():
            raise blocks.RunFailed(f"${name} names no file ({path!r})")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise blocks.RunFailed("$SIGNOFF_VDD is not set to a number") from None
    return folder, header, netlist, vdd


def main():
    began = time.monotonic()
    try:
        folder, header, netlist, vdd = environment()
        bounds, probe_seconds = probe_bounds(folder / "probe", header, netlist, vdd)
        plans = split(table_points(), WORKERS, bounds)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(run_worker, folder / f"worker{worker}", header, netlist, vdd, points, bounds)
                       for worker, points in enumerate(plans)]
            results = [future.result() for future in futures]
        f_low, f_high, sweep = assemble(plans, [result[0] for result in results])
        figures = tuning.summarise(f_low, f_high, target_hz=TARGET_HZ, fine_units=FINE_TOP)
        linearity = tuning.fine_linearity(SWEEP_CODES, sweep, SLOPE_FIRST, SLOPE_LAST)
        disordered = tuning.disordered_steps(f_low, f_high)
    except (blocks.RunFailed, ValueError) as error:
        print(f"dco bench: {error}", file=sys.stderr)
        return 1

    tuning.write_table(folder / "dco_tuning.txt", f_low, f_high)
    (folder / "dco_fine.txt").write_text(
        "code f_hz\n" + "".join(f"{code} {f:.9e}\n" for code, f in zip(SWEEP_CODES, sweep)))

    for name in ("fmin_ghz", "fmax_ghz", "overlap_min_pct", "fine_step_mhz", "fine_span_over_band_step"):
        if figures[name] is None:
            print(f"# {name} not given: no band holds {TARGET_HZ / 1e9:g} GHz")
        else:
            print(f"{name} = {figures[name]:.6g}")
    print(f"bands_disordered = {disordered}")
    print(f"fine_slope_ratio = {linearity['ratio']:.6g}")
    print(f"fine_slope_first_mhz = {linearity['first_hz'] / 1e6:.6g}")
    print(f"fine_slope_last_mhz = {linearity['last_hz'] / 1e6:.6g}")
    print(f"points = {sum(len(points) for points in plans)}")
    cpu = probe_seconds + sum(result[1] for result in results)
    steps = sorted({result[2] for result in results})
    print(f"# worst overlap at bands {figures['overlap_min_band']}/{figures['overlap_min_band'] + 1}, "
          f"worst fine span over band step at band {figures['fine_span_worst_band']}, "
          f"4.5 GHz in band {figures['band_at_target']}; fine sweep in band {SWEEP_BAND}, steepest from code "
          f"{linearity['largest_code']}, flattest from code {linearity['smallest_code']}; "
          f"period bounds {bounds[0] * 1e12:.0f} to {bounds[1] * 1e12:.0f} ps from the probe; "
          f"{WORKERS} ngspice runs and the probe, {cpu:.0f} s of CPU, {time.monotonic() - began:.0f} s wall, "
          f"step {', '.join(f'{step * 1e12:g} ps' for step in steps)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
