import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from echlock import noise, waves

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "blocks"

BAND_BITS = 7
BAND_UNITS = (1 << BAND_BITS) - 1   # unit cells in the band bank
FINE_TOP = 63
FINE_GROUP = 4          # fine bits that share one source in the decks

# DCO FIT SCHEDULE
# Bit b of the band code switches out 2^b equal unit cells, so the period at fine code 0
# is a smooth function of the switched-out units alone. Its spline knots lie closer at
# the top, where the ring is fastest and a period error costs most. The bands on either
# side of each carry give the bit weights, and the bands just below 127 those of the
# low bits. The fine curve is nearly straight between codes 16 and 48.
FIT_FINE_CODES = [0, 8, 16, 32, 48, 56, 63]
FINE_BAND = 96
TOP_BAND = BAND_UNITS
BOW_CODE = 32
UNIT_KNOTS = [0, 64, 96, 112, 120, 127]
BAND_POINTS = [0, 63, 64, 95, 111, 112, 119, 120, 123, 124, 125, 126, 127]
SPAN_BANDS = [64, FINE_BAND, 120, TOP_BAND]
CHECK_POINTS = [(112, 12), (88, 44), (76, 60)]
WAIT_UNITS = 16
SETTLE_TIME = 0.25e-9       # band switches, the fine DAC and the header settle within this
START_TIME = 0.8e-9
EDGE_TIME = 20e-12
DCO_STEPS = [4e-12, 2.5e-12, 2e-12]   # each where the one before stops short, as 4 ps does at ff

# A point's window holds two periods at the slowest corner, which gives two edges of
# each polarity. The ring's period falls about linearly with the band code, and these
# bounds lie above the ss periods with doubled wire loads (953 ps at band 0).
SLOW_PERIOD_BAND0 = 1150e-12
SLOW_PERIOD_BAND127 = 240e-12
MIN_WINDOW = 0.4e-9


class RunFailed(Exception):
    def __init__(self, message, cpu_s=0.0):
        super().__init__(message)
        self.cpu_s = cpu_s


# DECKS

def fill(template, values):
    """Replace every @NAME@ of a deck template; a name left over or unused is an error."""
    text = Path(template).read_text()
    names = set(re.findall(r"@([A-Z0-9_]+)@", text))
    if names != set(values):
        raise ValueError(f"{template}: deck names {sorted(names)} differ from {sorted(values)}")
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    return text


def ngspice(folder, deck, name, done, niceness=0):
    """Run one deck in batch mode on one thread and return its CPU seconds.

    The log must hold the deck's closing echo, because ngspice prints its last lines
    even after a run that stopped early. A positive niceness lowers the run's priority.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=log_file, stderr=subprocess.STDOUT,
                                   preexec_fn=(lambda: os.nice(niceness)) if niceness else None)
        # wait4 gives this run's own CPU time while other decks run beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text()
    broken = re.search(r"(?mi)^\s*error\b|simulation\(s\) aborted|simulation interrupted|"
                       r"timestep too small|unable to open", log)
    seconds = usage.ru_utime + usage.ru_stime
    if process.returncode != 0 or broken:
        reason = broken[0].strip() if broken else f"exit code {process.returncode}"
        raise RunFailed(f"ngspice failed on {name} ({reason}), see {log_path}", seconds)
    if not re.search(rf"(?m)^{done}\s*$", log):
        raise RunFailed(f"{name} did not reach its end, see {log_path}", seconds)
    return seconds


def finished(table, t_stop):
    if table["time"][-1] < t_stop - 1e-12:
        raise RunFailed(f"the run stopped at {table['time'][-1]:.4e} s, short of {t_stop:.4e} s")
    return table


def pwl(levels, starts, vdd, edge=EDGE_TIME):
    """PWL corners for one logic level a point, each change centred on its point's start."""
    if len(levels) != len(starts):
        raise ValueError(f"{len(levels)} levels for {len(starts)} points")
    corners = [(0.0, vdd * levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            t = starts[index]
            corners += [(t - edge / 2, vdd * levels[index - 1]), (t + edge / 2, vdd * levels[index])]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in corners)


def code_levels(points):
    """Logic level of each band bit and fine group source at each (band, fine) point."""
    bands = np.array([band for band, _ in points])
    fines = np.array([fine for _, fine in points])
    if np.any((bands < 0) | (bands >= 1 << BAND_BITS)):
        raise ValueError("a band code lies outside the bank")
    if np.any((fines < 0) | (fines > FINE_TOP) | ((fines % FINE_GROUP != 0) & (fines != FINE_TOP))):
        raise ValueError(f"fine codes must be multiples of {FINE_GROUP} or {FINE_TOP}")
    groups = -(-FINE_TOP // FINE_GROUP)
    band_levels = [list((bands >> bit) & 1) for bit in range(BAND_BITS)]
    fine_levels = [list((fines >= min(FINE_GROUP * (group + 1), FINE_TOP)).astype(int))
                   for group in range(groups)]
    return band_levels, fine_levels


def read_codes(table, middles, vdd):
    """The band and fine codes that the sources hold at each instant."""
    bits = [waves.levels_at(table["time"], table[f"v(band{bit})"], middles, vdd / 2)
            for bit in range(BAND_BITS)]
    bands = sum(level << bit for bit, level in enumerate(bits))
    groups = -(-FINE_TOP // FINE_GROUP)
    high = [waves.levels_at(table["time"], table[f"v(f{group})"], middles, vdd / 2)
            for group in range(groups)]
    fines = np.minimum(FINE_GROUP * np.sum(high, axis=0), FINE_TOP)
    return [(int(b), int(f)) for b, f in zip(bands, fines)]


# DCO FIT

def fit_points():
    fit = [(FINE_BAND, code) for code in FIT_FINE_CODES]
    fit += [(band, 0) for band in BAND_POINTS if band != FINE_BAND]
    fit += [(band, FINE_TOP) for band in SPAN_BANDS if band != FINE_BAND]
    return fit + [(TOP_BAND, BOW_CODE)]


def dco_schedule():
    """Every point in run order, with the times when its codes change, its edges count and it stops.

    The points run up from band 0. A step that switches in WAIT_UNITS or more unit
    cells waits one slow period more before its edges count, because the new cells'
    nodes start at vdd and pull the ring's period for about two cycles (3.8 ps in the
    second cycle at ss with doubled wire loads). The first point, with every cell in
    from the start, waits as well.
    """
    points = sorted(fit_points() + CHECK_POINTS)
    bands = np.array([band for band, _ in points])
    slowest = SLOW_PERIOD_BAND0 + (SLOW_PERIOD_BAND127 - SLOW_PERIOD_BAND0) * bands / 127
    switched_in = np.append(BAND_UNITS, bands[:-1] & ~bands[1:])
    waits = SETTLE_TIME + np.where(switched_in >= WAIT_UNITS, slowest, 0.0)
    lengths = waits + np.maximum(MIN_WINDOW, 2.05 * slowest)
    stops = START_TIME + np.cumsum(lengths)
    starts = stops - lengths
    return points, starts, starts + waits, stops


def bits_of(band):
    return (np.asarray(band)[..., None] >> np.arange(BAND_BITS)) & 1


def bow(code):
    """Parabola over the fine codes, 0 at both ends and 1 in the middle."""
    code = np.asarray(code, dtype=float)
    return 4 * code * (FINE_TOP - code) / FINE_TOP**2


def lift(units, fine_units):
    return np.clip((units - fine_units) / (BAND_UNITS - fine_units), 0.0, 1.0) ** 3


def spline(knots, values, x):
    """Not-a-knot cubic spline through (knots, values), evaluated at x."""
    return CubicSpline(np.asarray(knots, dtype=float), np.asarray(values, dtype=float))(x)


def period_model(dco, band, code):
    """DCO period at band and fine code from the fitted parameters, for scalars or arrays.

    The band code switches out v = sum of units_b over its set bits, and

        T(band, code) = period_s + G(v) + S(v) (phi(code) + beta(v) bow(code))

    with G the period change at fine code 0 (a spline through unit_knots), S the fine
    span from code 0 to 63 (linear between span_units), phi the fine curve's shape at
    the sweep band, and beta its bow. The bow grows with the cube of the distance from
    the sweep band to the top band, as the schematic runs at bands 112 and 127 showed.

    A dict without band_units holds the additive model of earlier fits, one period
    weight a bit and one fine curve, which the hand-made plants still use.
    """
    band = np.asarray(band)
    if np.any((band < 0) | (band > BAND_UNITS)) or np.any(np.asarray(code) < 0) or np.any(np.asarray(code) > FINE_TOP):
        raise ValueError("band or fine code outside the DCO's range")
    if "band_units" not in dco:
        period = (dco["period_s"] + bits_of(band) @ np.asarray(dco["band_period_s"], dtype=float)
                  + np.interp(code, dco["fine_codes"], dco["fine_period_s"]))
        return float(period) if np.ndim(period) == 0 else period

    units = bits_of(band) @ np.asarray(dco["band_units"], dtype=float)
    base = spline(dco["unit_knots"], dco["knot_period_s"], units)
    span = np.interp(units, dco["span_units"], dco["span_s"])
    shape = (np.interp(code, dco["fine_codes"], dco["fine_shape"])
             + dco["fine_bow"] * lift(units, dco["fine_units"]) * bow(code))
    period = dco["period_s"] + base + span * shape
    return float(period) if np.ndim(period) == 0 else period


def fit_dco(points, periods):
    """Parameters of period_model from the periods measured at the schedule's fit points.

    The fine shape comes from the sweep band, its bow from the top band at BOW_CODE,
    and the fine span from each span band's codes 0 and 63. The bit weights and the
    spline G then follow by least squares over every point, with the weights summing
    to BAND_UNITS and each residual scaled by 1/T^2, so that it is a frequency error.
    Bit 6 takes what the other six leave, because only the weights' ratios are seen.
    """
    periods = np.asarray(periods, dtype=float)
    if len(points) != periods.size:
        raise ValueError(f"{len(points)} points and {periods.size} periods")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("periods must be positive and finite")
    points = [(int(band), int(code)) for band, code in points]
    if len(set(points)) != len(points):
        raise ValueError("a fit point is given twice")
    measured = dict(zip(points, periods))
    missing = [point for point in fit_points() if point not in measured]
    if missing:
        raise ValueError(f"the fit needs the points {missing}")

    # FINE SHAPE, BOW AND SPAN
    sweep = np.array([measured[(FINE_BAND, code)] for code in FIT_FINE_CODES])
    if np.any(np.diff(sweep) >= 0):
        raise ValueError(f"the period does not fall with the fine code in band {FINE_BAND}")
    shape = (sweep - sweep[0]) / (sweep[-1] - sweep[0])
    spans = np.array([measured[(band, FINE_TOP)] - measured[(band, 0)] for band in SPAN_BANDS])
    if np.any(spans >= 0):
        raise ValueError("the period does not fall from fine code 0 to 63 in every span band")
    top_shape = (measured[(TOP_BAND, BOW_CODE)] - measured[(TOP_BAND, 0)]) / spans[-1]
    fine_bow = float((top_shape - np.interp(BOW_CODE, FIT_FINE_CODES, shape)) / bow(BOW_CODE))

    # BIT WEIGHTS AND BAND CURVE
    bands = np.array([band for band, _ in points])
    codes = np.array([code for _, code in points])
    bits = bits_of(bands)
    scale = 1e-6 / periods**2      # MHz a second of period

    def curve(free):
        units = np.append(free, BAND_UNITS - np.sum(free))
        v = bits @ units
        span_units = bits_of(np.array(SPAN_BANDS)) @ units
        fine_units = bits_of(FINE_BAND) @ units
        fine = np.interp(v, span_units, spans) * (np.interp(codes, FIT_FINE_CODES, shape)
                                                  + fine_bow * lift(v, fine_units) * bow(codes))
        basis = spline(UNIT_KNOTS, np.eye(len(UNIT_KNOTS)), v)
        knots, *_ = np.linalg.lstsq(basis * scale[:, None], (periods - fine) * scale, rcond=None)
        residual = (basis @ knots + fine - periods) * scale
        return units, knots, span_units, fine_units, residual

    nominal = 2.0 ** np.arange(BAND_BITS - 1)
    solution = least_squares(lambda free: curve(free)[-1], nominal, x_scale=nominal,
                             xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=200)
    if solution.status <= 0:
        raise ValueError(f"the band fit did not converge: {solution.message}")
    units, knots, span_units, fine_units, _ = curve(solution.x)
    if not np.all(np.diff(span_units) > 0):
        raise ValueError(f"the fitted bit weights {np.round(units, 2)} put the span bands out of order")
    return {
        "period_s": float(knots[0]),
        "band_units": [float(value) for value in units],
        "unit_knots": list(UNIT_KNOTS),
        "knot_period_s": [float(value - knots[0]) for value in knots],
        "span_units": [float(value) for value in span_units],
        "span_s": [float(value) for value in spans],
        "fine_codes": list(FIT_FINE_CODES),
        "fine_shape": [float(value) for value in shape],
        "fine_units": float(fine_units),
        "fine_bow": fine_bow,
    }


def fit_error_mhz(dco, points, periods):
    """Largest frequency error of the model at points, in MHz."""
    errors = [abs(1 / period_model(dco, band, code) - 1 / period) / 1e6
              for (band, code), period in zip(points, periods)]
    return float(max(errors))


def cubic_crossings(t, v, level, edge):
    """Crossing times refined by a cubic through the two samples on each side.

    Linear interpolation leaves about 0.1 ps of scatter on a 4 ps time step, which
    is a code of the fine bank over a short window.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    coarse = waves.crossings(t, v, level, edge)
    refined = []
    for guess in coarse:
        after = int(np.searchsorted(t, guess))
        if after < 2 or after + 1 >= t.size:
            refined.append(guess)
            continue
        window = slice(after - 2, after + 2)
        roots = np.roots(np.polyfit(t[window] - guess, v[window] - level, 3))
        roots = roots[np.isreal(roots)].real
        roots = roots[(roots >= t[after - 1] - guess) & (roots <= t[after] - guess)]
        refined.append(guess + roots[np.argmin(np.abs(roots))] if roots.size else guess)
    return np.array(refined)


def point_periods(table, starts, stops, vdd, tap="v(xanalog.xdco.n1)", settle=SETTLE_TIME):
    """Mean ring period in each point's window after its settling time.

    The edges are read on ring node n1, whose crossings scatter by under 0.01 ps,
    where the tap's scatter by up to 0.3 ps. Three or more rising edges give the
    span of their whole periods. Otherwise every polarity with two edges or more
    counts, and their spans are pooled. A window of one period plus the longer of
    the high and low times always holds two edges of one polarity.
    """
    t, v = table["time"], table[tap]
    rises = cubic_crossings(t, v, vdd / 2, "rise")
    falls = cubic_crossings(t, v, vdd / 2, "fall")
    periods = []
    for index, (start, stop) in enumerate(zip(np.asarray(starts) + settle, stops)):
        inside = [edges[(edges >= start) & (edges < stop)] for edges in (rises, falls)]
        if inside[0].size >= 3:
            inside = inside[:1]
        inside = [edges for edges in inside if edges.size >= 2]
        if not inside:
            raise ValueError(f"point {index}: no polarity has two edges in its window")
        periods.append(sum(edges[-1] - edges[0] for edges in inside) / sum(edges.size - 1 for edges in inside))
    return np.array(periods)


def measure_dco(folder, header, netlist, vdd):
    points, starts, reads, stops = dco_schedule()
    band_levels, fine_levels = code_levels(points)
    t_stop = stops[-1]
    values = {"HEADER": header, "NETLIST": netlist, "STOP": f"{t_stop:.6e}"}
    values.update({f"BAND{bit}": pwl(levels, starts, vdd) for bit, levels in enumerate(band_levels)})
    values.update({f"FINE{group}": pwl(levels, starts, vdd) for group, levels in enumerate(fine_levels)})
    seconds = 0.0
    for step in DCO_STEPS:
        try:
            seconds += ngspice(folder, fill(DECKS / "dco_fit.sp", dict(values, STEP=f"{step:.3e}")),
                               "dco_fit", "dco_fit_done")
            break
        except RunFailed as error:
            seconds += error.cpu_s
            if "imestep too small" not in str(error) or step == DCO_STEPS[-1]:
                raise

    table = finished(waves.read_table(Path(folder) / "dco_fit.txt"), t_stop)
    held = read_codes(table, (starts + stops) / 2, vdd)
    if held != points:
        wrong = next(index for index, pair in enumerate(held) if pair != points[index])
        raise RunFailed(f"point {wrong}: sources hold {held[wrong]}, schedule says {points[wrong]}")
    # point_periods waits SETTLE_TIME after the start it is given
    periods = point_periods(table, reads - SETTLE_TIME, stops, vdd)

    measured = dict(zip(points, periods))
    fit = fit_points()
    dco = fit_dco(fit, [measured[point] for point in fit])
    dco["fit_error_mhz"] = fit_error_mhz(dco, CHECK_POINTS, [measured[point] for point in CHECK_POINTS])
    return dco, {"points": points, "periods_s": [float(p) for p in periods], "step_s": step, "cpu_s": seconds}


# SAMPLER

SAMPLER_STEP = 1e-12
SAMPLER_ITERATIONS = 10     # 0.07 ps from a 70 ps bracket
SAMPLER_FIGURES = ["delay", "threshold_high", "threshold_low", "slew_refb", "slew_ref_dtc",
                   "slew_x", "noise_refb", "noise_ref_dtc", "noise_x", "dtc_line", "failures"]


def echoed(log, prefix, names):
    """Values that a deck echoes as 'prefix_name = value', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{prefix}_{name} = (\S+)\s*$", log)
        if len(found) != 1:
            raise RunFailed(f"{prefix}_{name} is echoed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise RunFailed(f"{prefix}_{name} = {found[0]} is not a number") from None
        if not np.isfinite(values[name]):
            raise RunFailed(f"{prefix}_{name} is not finite")
    return values


def sampler_figures(values):
    """Delay, offset and rms timing noise of the sampler from its deck's echoed values.

    The sampling instant is found twice, after a previous decision of 1 and of 0.
    delay_s is the mean of the two, offset_s half their difference (after 1 minus
    after 0). The timing noise is the integrated noise voltage at each switching node
    over that node's slew: the two reference buffer stages move the sampling edge,
    the data stage of the flop moves the DCO edge it sees, and the three add in power.
    dtc_line_s is the ideal delay that stands in for the DTC at code 0 in the settling
    run: the DTC's delay less that of a copy of the stand-in's two output inverters.
    """
    if values["failures"] != 0:
        raise RunFailed(f"the sampler deck reports {values['failures']:.0f} failed runs or measurements")
    delay_high = values["delay"]
    spread = values["threshold_low"] - values["threshold_high"]
    if not 0 < delay_high + spread / 2 < 400e-12:
        raise RunFailed(f"sampling instant {1e12 * (delay_high + spread / 2):.2f} ps after ref is implausible")
    if not 0 < values["dtc_line"] < 1e-9:
        raise RunFailed(f"the DTC's delay less its stand-in's output stage, {values['dtc_line']!r} s, is implausible")
    slews = [values["slew_refb"], values["slew_ref_dtc"], values["slew_x"]]
    noises = [values["noise_refb"], values["noise_ref_dtc"], values["noise_x"]]
    if any(slew == 0 for slew in slews) or any(noise <= 0 for noise in noises):
        raise RunFailed("a slew or noise figure of the sampler is zero")
    parts = [noise / abs(slew) for noise, slew in zip(noises, slews)]
    return {
        "delay_s": delay_high + spread / 2,
        "offset_s": -spread / 2,
        "noise_rms_s": float(np.sqrt(np.sum(np.square(parts)))),
        "dtc_line_s": values["dtc_line"],
    }, dict(zip(["refb", "ref_dtc", "flop"], parts))


def measure_sampler(folder, header, netlist, vdd):
    values = {"HEADER": header, "NETLIST": netlist, "STEP": f"{SAMPLER_STEP:.3e}",
              "ITERATIONS": SAMPLER_ITERATIONS}
    seconds = ngspice(folder, fill(DECKS / "sampler.sp", values), "sampler", "sampler_done")
    log = (Path(folder) / "sampler.log").read_text()
    sampler, parts = sampler_figures(echoed(log, "sampler", SAMPLER_FIGURES))
    return sampler, {"noise_parts_s": parts, "cpu_s": seconds}


# OPERATING CODES

def codes_for(dco, frequency):
    """Band, integer fine code and whether a band reaches frequency, code near 32.

    A band reaches the frequency when one of its codes comes within half a fine step
    of it. Where none does, the nearest code of all is returned with reached False.
    """
    table = 1 / period_model(dco, np.arange(1 << BAND_BITS)[:, None], np.arange(FINE_TOP + 1)[None, :])
    error = np.abs(table - frequency)
    codes = np.argmin(error, axis=1)
    steps = np.abs(table[:, -1] - table[:, 0]) / FINE_TOP
    reaching = [band for band in range(1 << BAND_BITS) if error[band, codes[band]] <= 0.5 * steps[band] + 1e3]
    if reaching:
        band = min(reaching, key=lambda band: (abs(codes[band] - 32), band))
        return band, int(codes[band]), True

    # A DCO with a gap over the target still has its noise measured, at the code
    # nearest the target, so that the model's rows show the gap rather than the
    # block bench stopping.
    band, code = np.unravel_index(np.argmin(error), error.shape)
    return int(band), int(code), False


def code_pins(band, code):
    """Pin list of the dco subcircuit's band and fine inputs for one static code."""
    band_pins = ["code_hi" if (band >> bit) & 1 else "code_lo" for bit in range(BAND_BITS)]
    fine_pins = ["code_hi" if bit < code else "code_lo" for bit in range(FINE_TOP)]
    return " ".join(band_pins), " ".join(fine_pins)


# IMPULSE SENSITIVITY

TARGET_HZ = 4.5e9
KICKS = 21
KICK_SPACING = 2.206        # periods, so that a node's next kick lands 0.618 of a cycle later
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2e-12
ISF_LEAD = 1.0e-9           # start-up, then six free cycles before the first kick
ISF_STEP = 2.5e-12
KICK_SETTLE = 1.2           # periods after a kick before its edges are used


def kick_times(period, kicks=KICKS):
    return ISF_LEAD + 6 * period + np.arange(kicks) * KICK_SPACING * period


def kick_pwl(times, charge, width):
    """Triangular current pulses, each carrying charge, centred on times."""
    peak = 2 * charge / width
    corners = [(0.0, 0.0)]
    for t in times:
        corners += [(t - width / 2, 0.0), (t, peak), (t + width / 2, 0.0)]
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in corners)


def edge_shifts(edges, kicks, settle):
    """Timing step of an edge train at each kick and the train's period.

    The edges follow a + j T plus the sum of the steps of the kicks before them.
    Edges within settle after a kick are left out of the least-squares fit.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.size < kicks.size + 4:
        raise ValueError(f"{edges.size} edges cannot resolve {kicks.size} kicks")
    if np.any(np.diff(kicks) <= settle):
        raise ValueError("kicks come closer than their settling time")
    index = np.arange(edges.size)
    after = edges[:, None] > kicks[None, :]
    settling = np.any((edges[:, None] > kicks[None, :]) & (edges[:, None] <= kicks[None, :] + settle), axis=1)
    used = ~settling
    bounds = np.append(kicks, np.inf)
    clean = [np.sum(used & (edges > bounds[k]) & (edges <= bounds[k + 1])) for k in range(kicks.size)]
    if min(clean) < 1 or np.sum(used & (edges <= kicks[0])) < 3:
        raise ValueError("every kick needs a clean edge after it, and the train three before the first")
    matrix = np.column_stack([np.ones(edges.size), index, after.astype(float)])[used]
    solution, *_ = np.linalg.lstsq(matrix, edges[used], rcond=None)
    return solution[2:], float(solution[1])


def kick_phases(edges, kicks, period):
    """Phase of each kick in [0, 1) from the last edge before it."""
    edges = np.asarray(edges, dtype=float)
    before = np.searchsorted(edges, kicks) - 1
    if np.any(before < 0):
        raise ValueError("a kick comes before the first edge")
    return np.mod((np.asarray(kicks) - edges[before]) / period, 1.0)


def cycle_charge(t, supply_current, start, stop):
    """Charge drawn from the supply in one cycle, from its mean over whole cycles."""
    t = np.asarray(t, dtype=float)
    chosen = (t >= start) & (t <= stop)
    if np.sum(chosen) < 10:
        raise ValueError("too few samples to average the supply current")
    return float(abs(np.trapezoid(supply_current[chosen], t[chosen])))


def measure_isf(folder, header, netlist, vdd, band, code, period):
    times = kick_times(period)
    nodes = np.arange(KICKS) % 3 + 1
    t_stop = times[-1] + 3 * period
    band_pins, fine_pins = code_pins(band, code)
    values = {"HEADER": header, "NETLIST": netlist, "BAND_PINS": band_pins, "FINE_PINS": fine_pins,
              "CHARGE": f"{KICK_CHARGE:.3e}", "STEP": f"{ISF_STEP:.3e}", "STOP": f"{t_stop:.6e}"}
    values.update({f"KICK{node}": kick_pwl(times[nodes == node], KICK_CHARGE, KICK_WIDTH) for node in (1, 2, 3)})
    seconds = ngspice(folder, fill(DECKS / "dco_isf.sp", values), "dco_isf", "dco_isf_done")

    table = finished(waves.read_table(Path(folder) / "dco_isf.txt"), t_stop)
    edges = cubic_crossings(table["time"], table["v(xdco.n1)"], vdd / 2, "rise")
    edges = edges[edges > ISF_LEAD]
    shifts, ring_period = edge_shifts(edges, times, KICK_SETTLE * period)
    phases = kick_phases(edges, times, ring_period)
    sensitivity = {}
    gamma = {}
    # The free cycles before the first kick give the charge a node moves in a cycle,
    # which stands for q_max when the sensitivity is shown as a normalised ISF.
    free = edges[edges < times[0]]
    q_max = cycle_charge(table["time"], table["i(vsupply)"], free[0], free[-1]) / (free.size - 1) / 3
    for node in (1, 2, 3):
        chosen = nodes == node
        h = -2 * np.pi * shifts[chosen] / ring_period / KICK_CHARGE
        sensitivity[node] = (phases[chosen], h)
        rms, dc = noise.gamma_stats(phases[chosen], h * q_max)
        gamma[node] = {"rms": rms, "dc": dc}
    gamma["q_max_c"] = q_max
    return sensitivity, {"gamma": gamma, "period_s": ring_period, "cpu_s": seconds}


# DEVICE NOISE

NOISE_POINTS = 8
NOISE_SETTLE = 1.2e-9
NOISE_STEP = 2e-12
OFFSET_HZ = 1e6

# Device groups by instance path in the noise vectors, first match wins.
GROUPS = [
    ("ring nmos", r"xdco\.nn[123]"),
    ("ring pmos", r"xdco\.np[123]"),
    ("header and bias", r"xdco\.nhead$|xbias\."),
    ("band bank", r"xdco\.nb"),
    ("fine bank", r"xdco\.(nf|rf|ru)"),
    ("fixed loads", r"xdco\.nfix"),
    ("taps and loads", r"xdco\.nt|xoutbuf\.|^n(smp|cnt)_"),
]


def read_raw(path):
    """Vectors of an ASCII rawfile of noise densities as {name: [arrays]}, since names repeat."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: not an ASCII rawfile") from None
    if "Plotname: Noise Spectral Density Curves" not in lines:
        raise ValueError(f"{path}: not a noise density plot")
    names = [line.split()[1] for line in lines[start:start + count]]
    if start + count != values_at or len(names) != count:
        raise ValueError(f"{path}: variable list does not match its count")
    try:
        tokens = np.array([float(token) for line in lines[values_at + 1:] for token in line.split()])
    except ValueError:
        raise ValueError(f"{path}: not a number among the values") from None
    if tokens.size != points * (count + 1):
        raise ValueError(f"{path}: {tokens.size} values, expected {points * (count + 1)}")
    table = tokens.reshape(points, count + 1)
    if np.any(table[:, 0] != np.arange(points)) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: garbled value block")
    vectors = {}
    for column, name in enumerate(names, start=1):
        vectors.setdefault(name, []).append(table[:, column])
    return vectors


def group_noise(vectors):
    """Thermal and flicker current density (A^2/Hz) of each device group at one output.

    The densities come as V/sqrt(Hz) through a 1 V/A sense source. A device's total
    is onoise_<device>, its flicker part onoise_<device>_1overf, and the rest is
    taken as white.
    """
    devices = {}
    for name in vectors:
        if name.startswith("onoise_") and name.endswith("_1overf"):
            device = name[len("onoise_"):-len("_1overf")]
            total = vectors.get(f"onoise_{device}")
            if total is None or len(total) != 1 or len(vectors[name]) != 1:
                raise ValueError(f"device {device} has no single total and flicker vector")
            devices[device] = {"total": float(total[0][0]) ** 2, "1overf": float(vectors[name][0][0]) ** 2}
    if not devices or "onoise_spectrum" not in vectors:
        raise ValueError("no device noise vectors")
    total = float(vectors["onoise_spectrum"][0][0]) ** 2
    found = {group: [0.0, 0.0] for group, _ in GROUPS}
    for device, parts in devices.items():
        path = device[2:] if device.startswith("n.") or device.startswith("r.") else device
        group = next((group for group, pattern in GROUPS if re.search(pattern, path)), None)
        if group is None:
            raise ValueError(f"device {device} is in no noise group")
        found[group][0] += parts["total"] - parts["1overf"]
        found[group][1] += parts["1overf"]
    summed = sum(white + flicker for white, flicker in found.values())
    if not abs(summed - total) <= 0.02 * total:
        raise ValueError(f"device noise adds up to {summed:.3e}, the output holds {total:.3e}")
    return found


def measure_noise(folder, header, netlist, vdd, band, code):
    band_pins, fine_pins = code_pins(band, code)
    t_stop = NOISE_SETTLE + 0.5e-9
    values = {"HEADER": header, "NETLIST": netlist, "BAND_PINS": band_pins, "FINE_PINS": fine_pins,
              "STEP": f"{NOISE_STEP:.3e}", "STOP": f"{t_stop:.6e}", "SETTLE": f"{NOISE_SETTLE:.3e}",
              "POINTS": NOISE_POINTS, "FREQUENCY": f"{OFFSET_HZ:.3e}",
              "FREQUENCY_HIGH": f"{10 * OFFSET_HZ:.3e}"}
    seconds = ngspice(folder, fill(DECKS / "dco_noise.sp", values), "dco_noise", "dco_noise_done")
    log = (Path(folder) / "dco_noise.log").read_text()
    figures = echoed(log, "dco_noise", ["period", "last"])
    period = figures["period"]
    if figures["last"] < t_stop - 1e-12:
        raise RunFailed(f"the noise deck's transient stopped at {figures['last']:.4e} s")
    if not 0 < period < 1e-9:
        raise RunFailed(f"the noise deck's ring period {period:.3e} s is implausible")
    bias = re.findall(r"(?m)^dco_noise_bias (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log)
    if len(bias) != NOISE_POINTS:
        raise RunFailed(f"{len(bias)} bias points echoed, expected {NOISE_POINTS}")
    levels = np.array([[float(value) for value in line[2:]] for line in bias])
    if np.any(levels < -0.05 * vdd) or np.any(levels > 1.05 * vdd):
        raise RunFailed("a ring node's bias voltage was not read")

    phases = np.arange(NOISE_POINTS) / NOISE_POINTS
    sources = {}
    for node in (1, 2, 3):
        densities = [group_noise(read_raw(Path(folder) / f"dco_noise_{point}_{node}.raw"))
                     for point in range(NOISE_POINTS)]
        for group, _ in GROUPS:
            white = np.array([density[group][0] for density in densities])
            flicker = np.array([density[group][1] for density in densities])
            sources[(node, group)] = (phases, white, flicker)
    return sources, {"period_s": period, "cpu_s": seconds}


# ALL BLOCKS AT A CORNER

def dco_noise(sensitivity, sources, frequency):
    """Phase noise dict at TARGET_HZ, scaled from the ring's own frequency by f^2."""
    white, flicker, groups = noise.phase_noise(sensitivity, sources, OFFSET_HZ)
    scale = (TARGET_HZ / frequency) ** 2
    return {
        "white_dbc_1mhz": noise.dbc(white * scale),
        "flicker_dbc_1mhz": noise.dbc(flicker * scale),
        "sources": {name: noise.dbc(level * scale) for name, level in sorted(groups.items()) if level > 0},
    }


def corner_name(header):
    """The corner's name: $SIGNOFF_CORNER, or the header's title comment."""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        first = Path(header).read_text().splitlines()[:1]
        name = first[0][1:].strip() if first and first[0].startswith("*") else ""
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
        raise RunFailed(f"no corner name in $SIGNOFF_CORNER or in {header}")
    return name


def measure(folder, header, netlist, vdd, noise=True, dtc=False):
    """Plant parameters at the corner of header and netlist, from the block decks.

    The DCO fit and the sampler run side by side, then the ISF and noise decks at
    the codes that put the fitted DCO nearest TARGET_HZ. Every figure comes from
    transistor-level simulation, and the phase noise is an estimate from simulated
    sensitivities (echlock.noise). With noise=False the ISF and noise decks are not
    run and the parameters hold no noise entry. With dtc=True the DTC's gain, segment
    table, INL and jitter are measured as well (echlock.dtc), and the DTC's jitter at
    its longest delay joins the sampler's timing noise, a bound for the code in use.
    Otherwise, with noise, the DTC's jitter at code 0, where the integer mode holds it,
    joins the sampler's timing noise.
    """
    folder = Path(folder)
    header, netlist = str(header), str(netlist)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise RunFailed(f"{path}: no such file")

    dtc_run = None
    with ThreadPoolExecutor(max_workers=2) as pool:
        dco_run = pool.submit(measure_dco, folder / "dco_fit", header, netlist, vdd)
        sampler_run = pool.submit(measure_sampler, folder / "sampler", header, netlist, vdd)
        if dtc:
            from echlock import dtc as dtc_bench
            dtc_run = pool.submit(dtc_bench.parameters, folder / "dtc", header, netlist, vdd)
        dco, dco_info = dco_run.result()
        sampler, sampler_info = sampler_run.result()
        dtc_parameters = dtc_run.result() if dtc else None

    parameters = {"corner": corner_name(header), "dco": dco, "sampler": sampler}
    information = {
        "sampler_noise_parts_s": sampler_info["noise_parts_s"],
        "dco_step_s": dco_info["step_s"],
        "dco_points": [list(point) for point in dco_info["points"]],
        "dco_periods_s": dco_info["periods_s"],
        "cpu_s": {"dco_fit": dco_info["cpu_s"], "sampler": sampler_info["cpu_s"]},
    }
    if dtc:
        jitter = float(dtc_parameters["jitter_s"])
        if not np.isfinite(jitter) or jitter <= 0:
            raise RunFailed(f"the DTC's jitter {jitter!r} s is not usable")
        information["cpu_s"]["dtc"] = dtc_parameters.pop("cpu_s")
        information["sampler_noise_parts_s"]["dtc"] = jitter
        sampler["noise_rms_s"] = float(np.hypot(sampler["noise_rms_s"], jitter))
        parameters["dtc"] = dtc_parameters

    if noise:
        from echlock import dtc as dtc_bench
        band, code, reached = codes_for(dco, TARGET_HZ)
        with ThreadPoolExecutor(max_workers=2) as pool:
            isf_run = pool.submit(measure_isf, folder / "dco_isf", header, netlist, vdd, band, code, 1 / TARGET_HZ)
            noise_run = pool.submit(measure_noise, folder / "dco_noise", header, netlist, vdd, band, code)
            dtc_noise_run = None if dtc else pool.submit(dtc_bench.run_noise, folder / "dtc_noise", header,
                                                         netlist, vdd, longest=False)
            sensitivity, isf_info = isf_run.result()
            sources, noise_info = noise_run.result()
            dtc_noise = None if dtc else dtc_noise_run.result()
        if dtc_noise is not None:
            jitter = float(dtc_noise["jitter_s"])
            if not np.isfinite(jitter) or jitter <= 0:
                raise RunFailed(f"the DTC's jitter at code 0 {jitter!r} s is not usable")
            information["sampler_noise_parts_s"]["dtc_code0"] = jitter
            information["cpu_s"]["dtc_noise"] = dtc_noise["cpu_s"]
            sampler["noise_rms_s"] = float(np.hypot(sampler["noise_rms_s"], jitter))
        if abs(isf_info["period_s"] / noise_info["period_s"] - 1) > 0.01:
            raise RunFailed("the ISF and noise decks run the ring at different periods")
        parameters["noise"] = dco_noise(sensitivity, sources, 1 / isf_info["period_s"])
        information.update({
            "noise_codes": [band, code],
            "noise_codes_reach_target": reached,
            "ring_frequency_hz": 1 / isf_info["period_s"],
            "gamma": isf_info["gamma"],
        })
        information["cpu_s"].update({"dco_isf": isf_info["cpu_s"], "dco_noise": noise_info["cpu_s"]})
    (folder / "blocks.json").write_text(json.dumps({"parameters": parameters, "information": information}, indent=1))
    return parameters
