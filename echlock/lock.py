import math
from pathlib import Path

import numpy as np
from scipy import optimize

LOCK_PHASE_PP_UI = 0.1      # peak-to-peak phase in the hold window
LONGEST_EARLY_RUN = 8       # equal sampler decisions in a row
SPUR_FLOOR_DBC = -200.0
HELD_CODES = (4, 59)        # fine codes a preset may take, with room for drift and the limit cycle


def lock_figures(dco_edges, ref_edges, early_values, n_ratio, hold_cycles=32, settle_band_ui=0.05):
    """Lock state, settling, limit-cycle jitter and reference spur from edge times.

    dco_edges and ref_edges are rising-edge times (s). early_values holds the
    sampler decision for each reference edge (0 or 1), or None to leave the
    sampler out of the lock decision.
    """
    dco = _edges(dco_edges, "dco_edges")
    ref = _edges(ref_edges, "ref_edges")
    if isinstance(n_ratio, bool) or int(n_ratio) != n_ratio or n_ratio < 1:
        raise ValueError(f"n_ratio must be a positive integer, not {n_ratio!r}")
    n_ratio = int(n_ratio)
    if isinstance(hold_cycles, bool) or int(hold_cycles) != hold_cycles or hold_cycles < 1:
        raise ValueError(f"hold_cycles must be a positive integer, not {hold_cycles!r}")
    hold_cycles = int(hold_cycles)
    if not settle_band_ui > 0:
        raise ValueError("settle_band_ui must be positive")
    early = None
    if early_values is not None:
        early = np.asarray(early_values)
        if early.ndim != 1 or early.size != ref.size:
            raise ValueError(f"early_values needs one value for each of the {ref.size} reference edges")
        if not np.all((early == 0) | (early == 1)):
            raise ValueError("early_values must be 0 or 1")
        early = early.astype(int)

    # CYCLES COVERED BY THE OUTPUT RECORD
    if ref.size < 2:
        raise ValueError("fewer than 2 reference edges")
    period = (ref[-1] - ref[0]) / (ref.size - 1) / n_ratio
    if dco[0] >= ref[0]:
        raise ValueError("the output record must start before the first reference edge")

    # A cycle's count window ends less than one output period after its
    # closing reference edge, so trailing cycles are dropped when the output
    # record stops within a period of it.
    cycles = int(np.searchsorted(ref[1:] + period, dco[-1], side="right"))
    if cycles < hold_cycles + 2:
        raise ValueError(
            f"{cycles} reference cycles covered by the output edges, needs {hold_cycles + 2}")
    hold = slice(cycles - hold_cycles, cycles)

    # PHASE
    # The nearest output edge gives the phase within a UI, and the edge index
    # against k * n_ratio unwraps it, so a missing or extra edge is a step of
    # exactly one UI.
    after = np.searchsorted(dco, ref[:cycles])
    before = after - 1
    after = np.minimum(after, dco.size - 1)
    nearest = np.where(np.abs(dco[after] - ref[:cycles]) < np.abs(ref[:cycles] - dco[before]),
                       after, before)
    extra = nearest - nearest[0] - n_ratio * np.arange(cycles)
    phase = (dco[nearest] - ref[:cycles]) / period - extra

    phase_lock = float(np.mean(phase[hold]))
    initial_error = float(phase[0] - phase_lock)

    # COUNTS
    # Window edges sit half an output period after the lock point, taken
    # within one UI of the reference edge.
    delay = (phase_lock - round(phase_lock) + 0.5) * period
    opens = np.searchsorted(dco, ref[:cycles] + delay, side="left")
    closes = np.searchsorted(dco, ref[1:cycles + 1] + delay, side="left")
    counts = closes - opens

    # SETTLING
    outside = np.flatnonzero(np.abs(phase - phase_lock) > settle_band_ui)
    settle_cycles = int(outside[-1] + 1) if outside.size else 0

    # LOCK CRITERIA
    failed = []
    if np.any(counts[hold] != n_ratio):
        failed.append("count")
    if early is not None and not decisions_alternate(early[hold]):
        failed.append("early")
    if np.ptp(phase[hold]) > LOCK_PHASE_PP_UI:
        failed.append("phase")
    if settle_cycles > cycles - hold_cycles:
        failed.append("settle")

    # JITTER AND SPUR
    held = np.arange(opens[hold.start], closes[cycles - 1])
    dj_pp = _tie_pp(dco[held], held, period)
    spur = _reference_spur(dco[held], n_ratio)

    return {
        "locked": int(not failed),
        "failed": failed,
        "phase_lock_ui": phase_lock,
        "initial_phase_error_ui": initial_error,
        "settle_cycles": settle_cycles,
        "dj_pp_ps": dj_pp * 1e12,
        "ref_spur_dbc": spur,
        "counts": [int(count) for count in counts],
        "phase": [float(value) for value in phase],
        "cycles": cycles,
        "period_s": float(period),
    }


def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds non-finite values")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return values


def decisions_alternate(decisions):
    """True when the sampler's decisions (0 or 1) take both values, at most LONGEST_EARLY_RUN alike in a row."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size == 0 or not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be a non-empty 1-D array of 0 and 1")
    return bool(np.any(decisions != decisions[0]) and _longest_run(decisions) <= LONGEST_EARLY_RUN)


def _longest_run(values):
    changes = np.flatnonzero(np.diff(values) != 0)
    bounds = np.concatenate(([-1], changes, [values.size - 1]))
    return int(np.max(np.diff(bounds)))


def _tie_pp(times, index, period):
    # ideal clock at the nominal period, offset fitted by least squares
    error = times - index * period
    return float(np.ptp(error - np.mean(error)))


def _reference_spur(times, n_ratio):
    # Whole reference periods only, so the rectangular window puts no other
    # tone or harmonic into the reference bin.
    used = (times.size // n_ratio) * n_ratio
    if used < 2 * n_ratio:
        raise ValueError(f"{times.size} output edges in the hold window, too few for the spur")
    times = times[:used]
    index = np.arange(used)
    slope, intercept = np.polyfit(index, times, 1)
    theta = 2 * np.pi * (times - intercept - index * slope) / slope
    coefficient = np.mean(theta * np.exp(-2j * np.pi * index / n_ratio))
    amplitude = 2 * abs(coefficient)
    if amplitude <= 0:
        return SPUR_FLOOR_DBC
    return max(20 * math.log10(amplitude / 2), SPUR_FLOOR_DBC)


# PRESETS

def preset_candidates(period, ratio, f_ref, codes=HELD_CODES):
    """The code that gives ratio * f_ref in every band that reaches it within codes.

    period(band, code) is a period model in s, code real between 0 and 63. Each
    candidate is a dict of band, code and slope_hz (Hz a code at that code),
    in band order.
    """
    target = ratio * f_ref
    if not target > 0:
        raise ValueError("ratio and f_ref must be positive")
    low, high = codes
    if not 0.5 <= low < high <= 62.5:
        raise ValueError(f"held codes {codes!r} must lie within 0.5 to 62.5")

    def frequency(band, code):
        value = period(band, code)
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"period model gives {value!r} at band {band}, code {code}")
        return 1 / value

    candidates = []
    for band in range(128):
        curve = np.array([frequency(band, code) for code in range(64)])
        if not curve.min() <= target <= curve.max():
            continue
        if np.any(np.diff(curve) <= 0):
            raise ValueError(f"band {band} does not tune up with the fine code")
        if not frequency(band, low) <= target <= frequency(band, high):
            continue
        code = float(optimize.brentq(lambda x: frequency(band, x) - target, low, high, xtol=1e-6))
        slope = frequency(band, code + 0.5) - frequency(band, code - 0.5)
        candidates.append({"band": band, "code": code, "slope_hz": slope})
    return candidates


def steepest(candidates):
    """The candidate with the largest fine slope, the lower code on a tie."""
    candidates = list(candidates)
    if not candidates:
        raise ValueError("no preset candidate")
    return min(candidates, key=lambda candidate: (-candidate["slope_hz"], candidate["code"], candidate["band"]))


def choose_preset(period, ratio, f_ref, codes=HELD_CODES):
    """Band and fine code for the lock run, where the fine curve is steepest among the codes it can hold.

    Drift walks F over the whole fine range in use, and the limit cycle grows with
    the fine slope, so the run sits at the worst of the candidates.
    """
    candidates = preset_candidates(period, ratio, f_ref, codes)
    if not candidates:
        raise ValueError(f"no band reaches {ratio * f_ref / 1e9:.4f} GHz within fine codes {codes[0]} to {codes[1]}")
    return steepest(candidates)


# LOGIC TRACE

TRACE_COLUMNS = ("time_ps", "f", "w", "fine", "band", "capture", "count", "early", "lock", "integral")


def read_trace(path):
    """The co-simulated logic's trace: one line per ref_clk rising edge, TRACE_COLUMNS as integers."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no logic trace")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(TRACE_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(TRACE_COLUMNS)}")
        try:
            rows.append([int(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not an integer in {fields}") from None
    if not rows:
        raise ValueError(f"{path}: empty logic trace")
    data = np.array(rows, dtype=np.int64)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: trace times are not strictly increasing")
    return {name: data[:, column].copy() for column, name in enumerate(TRACE_COLUMNS)}


def hold_checks(trace, ref_edges, first, stop, ratio, weight=16):
    """Counts and weight that the logic used in reference cycles first to stop - 1.

    Cycle k takes the trace line whose ref_clk edge falls in [ref_edges[k],
    ref_edges[k + 1]), and exactly one line must fall there. Every count must be
    ratio and every w must be weight; lock is returned for information.
    """
    ref = _edges(ref_edges, "ref_edges")
    if not 0 <= first < stop < ref.size:
        raise ValueError(f"hold window {first} to {stop} outside the {ref.size} reference edges")
    for name in ("time_ps", "count", "w", "lock"):
        if name not in trace or np.ndim(trace[name]) != 1 or len(trace[name]) != len(trace["time_ps"]):
            raise ValueError(f"logic trace has no proper {name} column")
    times = np.asarray(trace["time_ps"], dtype=float) * 1e-12
    opens = np.searchsorted(times, ref[first:stop], side="left")
    closes = np.searchsorted(times, ref[first + 1:stop + 1], side="left")
    lines = closes - opens
    if np.any(lines != 1):
        cycle = first + int(np.argmax(lines != 1))
        raise ValueError(f"the logic trace holds {lines[cycle - first]} lines in reference cycle {cycle}, needs 1")
    counts = np.asarray(trace["count"])[opens]
    weights = np.asarray(trace["w"])[opens]
    locks = np.asarray(trace["lock"])[opens]

    failed = []
    if np.any(counts != ratio):
        failed.append("logic count")
    if np.any(weights != weight):
        failed.append("weight")
    return {
        "failed": failed,
        "count_errors": int(np.count_nonzero(counts != ratio)),
        "counts": [int(count) for count in counts],
        "w_min": int(weights.min()),
        "w_max": int(weights.max()),
        "lock_cycles": int(np.count_nonzero(locks == 1)),
    }


def first_update(trace, ref_edges):
    """Reference cycle of the first ref_clk edge at which the logic moved F."""
    ref = _edges(ref_edges, "ref_edges")
    f = np.asarray(trace["f"])
    moved = np.flatnonzero(np.diff(f) != 0)
    if moved.size == 0:
        raise ValueError("F never moves in the logic trace")
    time = trace["time_ps"][moved[0]] * 1e-12
    if not ref[0] <= time < ref[-1]:
        raise ValueError(f"the first update at {time:.4e} s lies outside the reference edges")
    return int(np.searchsorted(ref, time, side="right") - 1)


def sign_errors(trace, ref_edges, first, stop):
    """Updates of F against the sampler's decision in reference cycles first to stop - 2.

    A trace line holds F before the update at its ref_clk edge and the decision that
    the update takes, so F must fall from cycle k's line to cycle k + 1's after an
    early decision and rise after a late one. A cycle without exactly one line fails.
    """
    ref = _edges(ref_edges, "ref_edges")
    if not 0 <= first < stop - 1 < ref.size - 1:
        raise ValueError(f"window {first} to {stop} outside the {ref.size} reference edges")
    for name in ("time_ps", "f", "early"):
        if name not in trace or np.ndim(trace[name]) != 1 or len(trace[name]) != len(trace["time_ps"]):
            raise ValueError(f"logic trace has no proper {name} column")
    times = np.asarray(trace["time_ps"], dtype=float) * 1e-12
    opens = np.searchsorted(times, ref[first:stop], side="left")
    closes = np.searchsorted(times, ref[first + 1:stop + 1], side="left")
    if np.any(closes - opens != 1):
        cycle = first + int(np.argmax(closes - opens != 1))
        raise ValueError(f"the logic trace holds {closes[cycle - first] - opens[cycle - first]} lines "
                         f"in reference cycle {cycle}, needs 1")
    f = np.asarray(trace["f"])[opens]
    early = np.asarray(trace["early"])[opens]
    if not np.all((early == 0) | (early == 1)):
        raise ValueError("the trace's early column must be 0 or 1")
    wanted = np.where(early[:-1] == 1, -1, 1)
    return int(np.count_nonzero(np.sign(np.diff(f)) != wanted))


def correction_ui(phase, early, first, stop):
    """Mean output phase step after an early decision less that after a late one, in UI.

    The decision at reference edge k moves F at edge k + 1, so it acts on the phase
    step from edge k + 1 to k + 2; decisions k = first to stop - 3 are used. The phase
    is positive when the output lags, so a loop that corrects gives a positive value.
    None when the window holds decisions of one kind only.
    """
    phase = np.asarray(phase, dtype=float)
    early = np.asarray(early)
    if phase.ndim != 1 or early.shape != phase.shape:
        raise ValueError("phase and early need one value for each reference edge")
    if not np.all(np.isfinite(phase)):
        raise ValueError("phase holds non-finite values")
    if not np.all((early == 0) | (early == 1)):
        raise ValueError("early must be 0 or 1")
    if not 0 <= first < stop - 2 <= phase.size - 2:
        raise ValueError(f"window {first} to {stop} does not fit {phase.size} edges")
    decisions = early[first:stop - 2]
    steps = phase[first + 2:stop] - phase[first + 1:stop - 1]
    if np.all(decisions == decisions[0]):
        return None
    return float(np.mean(steps[decisions == 1]) - np.mean(steps[decisions == 0]))


# MODEL AGREEMENT

def step_error_pct(measured, replayed, settle_cycles, hold_cycles):
    """Largest difference of two phase trajectories over the settling, in percent of the initial error.

    measured and replayed hold the output phase (UI) at the same reference edges,
    element 0 at the start edge. Each is taken from its own mean over the last
    hold_cycles edges of measured, and the difference is searched over edges 0
    to settle_cycles. The initial error is measured[0] so taken.
    """
    measured = _trajectory(measured, "measured")
    replayed = _trajectory(replayed, "replayed")
    if isinstance(hold_cycles, bool) or int(hold_cycles) != hold_cycles or not 0 < hold_cycles < measured.size:
        raise ValueError(f"hold_cycles must lie between 1 and {measured.size - 1}, not {hold_cycles!r}")
    if isinstance(settle_cycles, bool) or int(settle_cycles) != settle_cycles \
            or not 0 < settle_cycles <= measured.size - hold_cycles:
        raise ValueError(f"settle_cycles must lie between 1 and {measured.size - hold_cycles}, not {settle_cycles!r}")
    if replayed.size < measured.size:
        raise ValueError(f"the replay holds {replayed.size} edges, the run {measured.size}")
    hold = slice(measured.size - int(hold_cycles), measured.size)
    measured = measured - np.mean(measured[hold])
    replayed = replayed[:measured.size] - np.mean(replayed[hold])
    initial = abs(measured[0])
    if initial == 0:
        raise ValueError("no initial phase error")
    window = slice(0, int(settle_cycles) + 1)
    return float(100 * np.max(np.abs(measured[window] - replayed[window])) / initial)


def _trajectory(values, name):
    if values is None:
        raise ValueError(f"no {name} trajectory")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} must be a 1-D trajectory of at least 2 edges")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds non-finite values")
    return values


# RUN IN LOCK

def settled_after(phase, hold_cycles, band_ui=0.05):
    """First edge after which the phase stays within band_ui of its mean over the last hold_cycles edges."""
    phase = _trajectory(phase, "phase")
    if isinstance(hold_cycles, bool) or int(hold_cycles) != hold_cycles or not 0 < hold_cycles <= phase.size:
        raise ValueError(f"hold_cycles must lie between 1 and {phase.size}, not {hold_cycles!r}")
    if not band_ui > 0:
        raise ValueError("band_ui must be positive")
    outside = np.flatnonzero(np.abs(phase - np.mean(phase[-int(hold_cycles):])) > band_ui)
    return int(outside[-1] + 1) if outside.size else 0


def slew_cycles(error_ui, slope_hz, k_p, f_ref, margin=1.5):
    """Cycles for the proportional path alone to walk the phase back by error_ui, times margin.

    The bang-bang step of K_P/256 of a code moves the output by slope_hz K_P / 256 / f_ref
    UI in every reference cycle. The integral path only shortens the walk.
    """
    values = (error_ui, slope_hz, k_p, f_ref, margin)
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for value in values):
        raise ValueError(f"slew_cycles needs finite numbers, not {values!r}")
    if not (slope_hz > 0 and k_p > 0 and f_ref > 0 and margin >= 1):
        raise ValueError(f"slew_cycles needs a positive slope, gain and reference and a margin of 1 or more, "
                         f"not {values!r}")
    slew = slope_hz * k_p / 256 / f_ref
    return int(math.ceil(margin * abs(error_ui) / slew))


def matched_fine(code, frequency_hz, target_hz, slope_hz):
    """F that brings the DCO from frequency_hz at the integer code to target_hz on the local fine slope."""
    values = (code, frequency_hz, target_hz, slope_hz)
    if any(isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating))
           or not math.isfinite(value) for value in values):
        raise ValueError(f"matched_fine needs finite numbers, not {values!r}")
    if not (frequency_hz > 0 and target_hz > 0 and slope_hz > 0):
        raise ValueError(f"matched_fine needs positive frequencies and slope, not {values!r}")
    return float(code + (target_hz - frequency_hz) / slope_hz)


def mean_f(trace, ref_edges, first, stop, column="f"):
    """Mean of F (fine codes) over the trace lines of reference cycles first to stop - 1, one line a cycle.

    With column="integral" it is the mean of F's integral part, without the proportional path.
    """
    ref = _edges(ref_edges, "ref_edges")
    if not 0 <= first < stop < ref.size:
        raise ValueError(f"window {first} to {stop} outside the {ref.size} reference edges")
    if column not in ("f", "integral"):
        raise ValueError(f"mean_f takes F or its integral part, not {column!r}")
    lines = _cycle_lines(trace, ref, first, stop)
    if column not in trace or np.ndim(trace[column]) != 1 or len(trace[column]) != len(trace["time_ps"]):
        raise ValueError(f"logic trace has no proper {column} column")
    return float(np.mean(np.asarray(trace[column], dtype=float)[lines])) / 2 ** 14


def phase_pp_ps(phase, first, stop, ratio, f_ref):
    """Peak-to-peak of the phase (UI) over edges first to stop - 1, in ps of the output clock."""
    phase = _trajectory(phase, "phase")
    if not 0 <= first < stop - 1 < phase.size:
        raise ValueError(f"window {first} to {stop} does not fit {phase.size} edges")
    if not (ratio > 0 and f_ref > 0):
        raise ValueError("ratio and f_ref must be positive")
    return float(np.ptp(phase[first:stop])) / (ratio * f_ref) * 1e12


def dj_with_model(transistor_ps, model_window_ps, model_long_ps):
    """Deterministic jitter for the budget: the model's long window plus its shortfall against transistors.

    The shortfall is the transistor window's figure less the model's over the same
    window, and counts only where the transistors read higher. The result is never
    below the transistor window's own figure.
    """
    values = [transistor_ps, model_window_ps, model_long_ps]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0
           for value in values):
        raise ValueError(f"jitter figures must be finite and not negative, not {values}")
    shortfall = max(transistor_ps - model_window_ps, 0.0)
    return float(max(model_long_ps + shortfall, transistor_ps))


def largest_f_step(trace, ref_edges, first, stop):
    """Largest change of F (fine codes) from one trace line to the next within reference cycles first to stop - 1.

    In lock with w at 16, a change of the sampler's decision moves F by
    (128 K_P + 64 K_I) / 2^14 codes at most (pair_step), so the figure tells the gain pair
    and scale in use.
    """
    ref = _edges(ref_edges, "ref_edges")
    if not 0 <= first < stop - 1 < ref.size - 1:
        raise ValueError(f"window {first} to {stop} outside the {ref.size} reference edges")
    lines = _cycle_lines(trace, ref, first, stop)
    f = np.asarray(trace["f"], dtype=np.int64)[lines]
    return float(np.max(np.abs(np.diff(f)))) / 2 ** 14


def _cycle_lines(trace, ref, first, stop):
    """Index of the one trace line in each reference cycle first to stop - 1."""
    for name in ("time_ps", "f"):
        if name not in trace or np.ndim(trace[name]) != 1 or len(trace[name]) != len(trace["time_ps"]):
            raise ValueError(f"logic trace has no proper {name} column")
    times = np.asarray(trace["time_ps"], dtype=float) * 1e-12
    opens = np.searchsorted(times, ref[first:stop], side="left")
    closes = np.searchsorted(times, ref[first + 1:stop + 1], side="left")
    if np.any(closes - opens != 1):
        cycle = first + int(np.argmax(closes - opens != 1))
        raise ValueError(f"the logic trace holds {closes[cycle - first] - opens[cycle - first]} lines "
                         f"in reference cycle {cycle}, needs 1")
    return opens


def pair_step(k_p, k_i):
    """Largest F step in lock at a gain pair, in fine codes.

    k_p and k_i are in 1/256 of a code as the filter applies them after the gain scale, so
    k_i can be fractional (echlock.twin.scaled_gains gives it in 2^-14 of a code).
    """
    values = (k_p, k_i)
    if any(isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating))
           or not math.isfinite(value) or value < 0 for value in values):
        raise ValueError(f"pair_step needs gains that are finite and not negative, not {values!r}")
    return float(128 * k_p + 64 * k_i) / 2 ** 14


def step_response_error_pct(measured, replayed, hold, response, step_ui):
    """Largest difference of two phase trajectories over a step response, in percent of the step.

    measured and replayed hold the output phase (UI) at the same reference edges. Each
    is taken from its own mean over the edges of hold (a slice before the step), and
    the difference is searched over the edges of response.
    """
    measured = _trajectory(measured, "measured")
    replayed = _trajectory(replayed, "replayed")
    if replayed.size < measured.size:
        raise ValueError(f"the replay holds {replayed.size} edges, the run {measured.size}")
    for name, window in (("hold", hold), ("response", response)):
        if not isinstance(window, slice) or window.step not in (None, 1):
            raise ValueError(f"{name} must be a slice of edges")
        start, stop, _ = window.indices(measured.size)
        if stop - start < 1 or window.stop is None or window.stop > measured.size or window.start is None:
            raise ValueError(f"{name} {window} does not fit {measured.size} edges")
    if not (isinstance(step_ui, (int, float)) and math.isfinite(step_ui) and step_ui != 0):
        raise ValueError(f"step_ui must be a non-zero number, not {step_ui!r}")
    measured = measured - np.mean(measured[hold])
    replayed = replayed[:measured.size] - np.mean(replayed[hold])
    return float(100 * np.max(np.abs(measured[response] - replayed[response])) / abs(step_ui))
