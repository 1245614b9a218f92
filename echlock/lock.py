import math

import numpy as np

LOCK_PHASE_PP_UI = 0.1      # peak-to-peak phase in the hold window
LONGEST_EARLY_RUN = 8       # equal sampler decisions in a row
SPUR_FLOOR_DBC = -200.0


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
    if early is not None:
        decisions = early[hold]
        if np.all(decisions == decisions[0]) or _longest_run(decisions) > LONGEST_EARLY_RUN:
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
