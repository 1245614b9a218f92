import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from echlock import noise, waves

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "blocks"

BAND_BITS = 7
FINE_TOP = 63
FINE_GROUP = 4          # fine bits that share one source in the decks

# DCO FIT SCHEDULE
# The fine sweep is in band 96, and every low band bit is toggled on top of it, where
# the loop works. Bit 4 is toggled on band 64 as well, because a bit's weight moves by
# a few percent over the range. Bands 64 and 63 separate bit 6 from the period at
# band 0, and 127 ties the top in. Check points that the fit never sees come last.
FIT_FINE_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
FINE_BAND = 96
BAND_POINTS = [97, 98, 100, 104, 112, 127, 80, 64, 63]
CHECK_POINTS = [(112, 12), (88, 44), (76, 60)]
SETTLE_TIME = 0.25e-9       # band switches, the fine DAC and the header settle within this
START_TIME = 0.8e-9
EDGE_TIME = 20e-12
DCO_STEPS = [4e-12, 2.5e-12, 2e-12]   # each where the one before stops short, as 4 ps does at ff

# A band point's window holds two periods at the slowest corner, which gives two edges
# of each polarity, and a fine sweep point's three, which gives three rising edges.
# The ring's period falls about linearly with the band code, and these bounds lie
# above the ss periods with doubled wire loads (953 ps at band 0).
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


def ngspice(folder, deck, name, done):
    """Run one deck in batch mode on one thread and return its CPU seconds.

    The log must hold the deck's closing echo, because ngspice prints its last lines
    even after a run that stopped early.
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
                                   stdout=log_file, stderr=subprocess.STDOUT)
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

def dco_schedule():
    """Fit points and check points, and the start and stop of every point."""
    fit = [(FINE_BAND, code) for code in FIT_FINE_CODES if code != 32 or FINE_BAND not in BAND_POINTS]
    fit += [(band, 32) for band in BAND_POINTS]
    points = fit + list(CHECK_POINTS)
    slowest = SLOW_PERIOD_BAND0 + (SLOW_PERIOD_BAND127 - SLOW_PERIOD_BAND0) * np.array([b for b, _ in points]) / 127
    spans = np.where([band == FINE_BAND for band, _ in points], 3.05, 2.05)
    lengths = SETTLE_TIME + np.maximum(MIN_WINDOW, spans * slowest)
    stops = START_TIME + np.cumsum(lengths)
    return fit, list(CHECK_POINTS), stops - lengths, stops


def period_model(dco, band, code):
    """DCO period at a band and fine code from the fitted parameters."""
    bits = [(band >> bit) & 1 for bit in range(BAND_BITS)]
    return (dco["period_s"] + float(np.dot(bits, dco["band_period_s"]))
            + float(np.interp(code, dco["fine_codes"], dco["fine_period_s"])))


def fit_dco(points, periods, fine_codes):
    """Fit of the additive period model to (band, fine) points.

    The fine curve comes straight from the one band that holds every fine code in
    fine_codes, as period changes from its code 0. The period at band 0 and code 0
    and one weight a band bit then follow by least squares over all points, with the
    fine curve taken off. Each row is weighted by 1/period^2, so that the fit
    minimises the frequency error rather than the period error.
    """
    fine_codes = [int(code) for code in fine_codes]
    if fine_codes[0] != 0 or fine_codes[-1] != FINE_TOP or np.any(np.diff(fine_codes) <= 0):
        raise ValueError(f"fine codes must rise from 0 to {FINE_TOP}")
    periods = np.asarray(periods, dtype=float)
    if len(points) != periods.size:
        raise ValueError(f"{len(points)} points and {periods.size} periods")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("periods must be positive and finite")
    if any(code not in fine_codes for _, code in points):
        raise ValueError("a point's fine code is not a fit code")

    # FINE CURVE
    sweeps = [band for band in {band for band, _ in points}
              if all((band, code) in points for code in fine_codes)]
    if len(sweeps) != 1:
        raise ValueError(f"{len(sweeps)} bands hold every fine code, the fit needs exactly one")
    sweep = {code: periods[points.index((sweeps[0], code))] for code in fine_codes}
    fine_period = [sweep[code] - sweep[0] for code in fine_codes]

    # BAND WEIGHTS
    matrix = np.array([[1.0] + [(band >> bit) & 1 for bit in range(BAND_BITS)] for band, _ in points])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the points do not determine every band weight")
    target = periods - np.array([fine_period[fine_codes.index(code)] for _, code in points])
    weights = 1 / periods**2
    solution, *_ = np.linalg.lstsq(matrix * weights[:, None], target * weights, rcond=None)
    return {
        "period_s": float(solution[0]),
        "band_period_s": [float(value) for value in solution[1:]],
        "fine_codes": fine_codes,
        "fine_period_s": [float(value) for value in fine_period],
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
    fit_points, check_points, starts, stops = dco_schedule()
    points = fit_points + check_points
    band_levels, fine_levels = code_levels(points)
    t_stop = stops[-1]
    values = {"HEADER": header, "NETLIST": netlist, "CELLS": ROOT / "cells", "STOP": f"{t_stop:.6e}"}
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
    periods = point_periods(table, starts, stops, vdd)

    fit = len(fit_points)
    dco = fit_dco(fit_points, periods[:fit], FIT_FINE_CODES)
    dco["fit_error_mhz"] = fit_error_mhz(dco, check_points, periods[fit:])
    return dco, {"points": points, "periods_s": [float(p) for p in periods], "step_s": step, "cpu_s": seconds}


# SAMPLER

SAMPLER_STEP = 1e-12
SAMPLER_ITERATIONS = 10     # 0.07 ps from a 70 ps bracket
SAMPLER_FIGURES = ["delay", "threshold_high", "threshold_low", "slew_refb", "slew_ref_smp",
                   "slew_x", "noise_refb", "noise_ref_smp", "noise_x", "failures"]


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
    """
    if values["failures"] != 0:
        raise RunFailed(f"the sampler deck reports {values['failures']:.0f} failed runs or measurements")
    delay_high = values["delay"]
    spread = values["threshold_low"] - values["threshold_high"]
    if not 0 < delay_high + spread / 2 < 100e-12:
        raise RunFailed(f"sampling instant {1e12 * (delay_high + spread / 2):.2f} ps after ref is implausible")
    slews = [values["slew_refb"], values["slew_ref_smp"], values["slew_x"]]
    noises = [values["noise_refb"], values["noise_ref_smp"], values["noise_x"]]
    if any(slew == 0 for slew in slews) or any(noise <= 0 for noise in noises):
        raise RunFailed("a slew or noise figure of the sampler is zero")
    parts = [noise / abs(slew) for noise, slew in zip(noises, slews)]
    return {
        "delay_s": delay_high + spread / 2,
        "offset_s": -spread / 2,
        "noise_rms_s": float(np.sqrt(np.sum(np.square(parts)))),
    }, dict(zip(["refb", "ref_smp", "flop"], parts))


def measure_sampler(folder, header, netlist, vdd):
    values = {"HEADER": header, "NETLIST": netlist, "STEP": f"{SAMPLER_STEP:.3e}",
              "ITERATIONS": SAMPLER_ITERATIONS}
    seconds = ngspice(folder, fill(DECKS / "sampler.sp", values), "sampler", "sampler_done")
    log = (Path(folder) / "sampler.log").read_text()
    sampler, parts = sampler_figures(echoed(log, "sampler", SAMPLER_FIGURES))
    return sampler, {"noise_parts_s": parts, "cpu_s": seconds}


# OPERATING CODES

def codes_for(dco, frequency):
    """Band and integer fine code that put the fitted DCO nearest frequency, code near 32.

    Where no band reaches the frequency within half a fine step, the nearest code of all.
    """
    best = None
    for band in range(1 << BAND_BITS):
        codes = np.arange(FINE_TOP + 1)
        periods = np.array([period_model(dco, band, code) for code in codes])
        error = np.abs(1 / periods - frequency)
        code = int(np.argmin(error))
        if error[code] > 0.5 * abs(1 / periods[-1] - 1 / periods[0]) / FINE_TOP + 1e3:
            continue
        score = (abs(code - 32), band)
        if best is None or score < best[0]:
            best = (score, band, code)
    if best is None:
        # A DCO with a gap over the target still has its noise measured, at the code
        # nearest the target, so that the model's rows show the gap rather than the
        # block bench stopping.
        nearest = min(((abs(1 / period_model(dco, band, code) - frequency), band, code)
                       for band in range(1 << BAND_BITS) for code in range(FINE_TOP + 1)))
        return nearest[1], nearest[2]
    return best[1], best[2]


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


def measure(folder, header, netlist, vdd):
    """Plant parameters at the corner of header and netlist, from the block decks.

    The DCO fit and the sampler run side by side, then the ISF and noise decks at
    the codes that put the fitted DCO nearest TARGET_HZ. Every figure comes from
    transistor-level simulation, and the phase noise is an estimate from simulated
    sensitivities (echlock.noise).
    """
    folder = Path(folder)
    header, netlist = str(header), str(netlist)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise RunFailed(f"{path}: no such file")

    with ThreadPoolExecutor(max_workers=2) as pool:
        dco_run = pool.submit(measure_dco, folder / "dco_fit", header, netlist, vdd)
        sampler_run = pool.submit(measure_sampler, folder / "sampler", header, netlist, vdd)
        dco, dco_info = dco_run.result()
        sampler, sampler_info = sampler_run.result()

    band, code = codes_for(dco, TARGET_HZ)
    with ThreadPoolExecutor(max_workers=2) as pool:
        isf_run = pool.submit(measure_isf, folder / "dco_isf", header, netlist, vdd, band, code, 1 / TARGET_HZ)
        noise_run = pool.submit(measure_noise, folder / "dco_noise", header, netlist, vdd, band, code)
        sensitivity, isf_info = isf_run.result()
        sources, noise_info = noise_run.result()
    if abs(isf_info["period_s"] / noise_info["period_s"] - 1) > 0.01:
        raise RunFailed("the ISF and noise decks run the ring at different periods")

    parameters = {
        "corner": corner_name(header),
        "dco": dco,
        "sampler": sampler,
        "noise": dco_noise(sensitivity, sources, 1 / isf_info["period_s"]),
    }
    information = {
        "noise_codes": [band, code],
        "ring_frequency_hz": 1 / isf_info["period_s"],
        "gamma": isf_info["gamma"],
        "sampler_noise_parts_s": sampler_info["noise_parts_s"],
        "dco_step_s": dco_info["step_s"],
        "cpu_s": {"dco_fit": dco_info["cpu_s"], "sampler": sampler_info["cpu_s"],
                  "dco_isf": isf_info["cpu_s"], "dco_noise": noise_info["cpu_s"]},
    }
    (folder / "blocks.json").write_text(json.dumps({"parameters": parameters, "information": information}, indent=1))
    return parameters
