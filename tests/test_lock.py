import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from echlock.lock import (choose_preset, correction_ui, dj_with_model, first_update, hold_checks, lock_figures, matched_fine, mean_f,
                          phase_pp_ps, preset_candidates, read_trace, settled_after, sign_errors, slew_cycles,
                          step_error_pct)

N = 18
F_REF = 250e6
T_OUT = 1 / (N * F_REF)
START = 10e-9
CYCLES = 150


def clock(phase, cycles=CYCLES, n=N):
    """Output and reference edges for an output phase phase(x) in UI, x in reference cycles."""
    index = np.arange(-n, (cycles + 2) * n)
    x = index / n
    output = START + (index + phase(x)) * T_OUT
    reference = START + np.arange(cycles + 1) * n * T_OUT
    return output, reference


def decisions(phase, cycles=CYCLES):
    # bang-bang sampler: early while the output lags, which pulls the phase down
    k = np.arange(cycles + 1)
    return (phase(k + 1) < phase(k)).astype(int)


def triangle(x, amplitude=0.01, period=4):
    return amplitude * 2 / np.pi * np.arcsin(np.sin(2 * np.pi * x / period))


def settling(start):
    return lambda x: start * np.exp(-x / 20) + triangle(x)


def expected_settle(phase, lock):
    deviation = np.abs(phase(np.arange(CYCLES)) - lock)
    return int(np.flatnonzero(deviation > 0.05)[-1] + 1)


# LOCKED CASES

@pytest.mark.parametrize("start", [0.35, -0.35])
def test_settles_into_limit_cycle(start):
    phase = settling(start)
    output, reference = clock(phase)
    result = lock_figures(output, reference, decisions(phase), N)

    assert result["locked"] == 1
    assert result["failed"] == []
    assert result["cycles"] == CYCLES
    assert result["counts"] == [N] * CYCLES
    assert abs(result["phase_lock_ui"]) < 0.003
    assert result["initial_phase_error_ui"] == pytest.approx(start, abs=0.005)
    assert result["phase"][:3] == pytest.approx(phase(np.arange(3)), abs=1e-9)

    # the envelope 0.35 exp(-k / 20) +- 0.01 meets the 0.05 UI band between k = 35 and 44
    assert 35 <= result["settle_cycles"] <= 44
    assert result["settle_cycles"] == expected_settle(phase, result["phase_lock_ui"])

    # +-0.01 UI triangle, plus what is left of the decay
    assert 0.02 * T_OUT * 1e12 <= result["dj_pp_ps"] <= 0.025 * T_OUT * 1e12


def test_phase_is_positive_when_output_lags():
    output, reference = clock(lambda x: 0.3 + triangle(x))
    result = lock_figures(output, reference, None, N)
    assert result["phase_lock_ui"] == pytest.approx(0.3, abs=1e-3)
    assert result["locked"] == 1


def test_lock_near_half_ui():
    # the nearest output edge swaps sides of the reference edge every cycle
    phase = lambda x: 0.49 + triangle(x, amplitude=0.02)
    output, reference = clock(phase)
    result = lock_figures(output, reference, decisions(phase), N)
    assert result["counts"] == [N] * CYCLES
    assert np.ptp(result["phase"]) == pytest.approx(0.04, abs=0.003)
    assert result["phase_lock_ui"] == pytest.approx(0.49, abs=1e-3)
    assert result["locked"] == 1


# LOCK FAILURES

def test_constant_offset_without_toggling():
    output, reference = clock(lambda x: 0.3 + 0 * x)
    early = np.ones(CYCLES + 1, dtype=int)
    result = lock_figures(output, reference, early, N)
    assert result["locked"] == 0
    assert result["failed"] == ["early"]
    assert result["phase_lock_ui"] == pytest.approx(0.3, abs=1e-9)
    assert result["settle_cycles"] == 0


def test_long_early_run():
    phase = settling(0.35)
    output, reference = clock(phase)
    early = decisions(phase)
    early[129] = 0
    early[130:139] = 1
    early[139] = 0
    assert lock_figures(output, reference, early, N)["failed"] == ["early"]
    early[138] = 0
    assert lock_figures(output, reference, early, N)["failed"] == []


@pytest.mark.parametrize("change, count", [("missing", N - 1), ("extra", N + 1)])
def test_slip_in_hold_window(change, count):
    phase = settling(0.35)
    output, reference = clock(phase)
    edge = N * (140 + 1) + 7
    if change == "missing":
        output = np.delete(output, edge)
    else:
        output = np.insert(output, edge, (output[edge - 1] + output[edge]) / 2)
    result = lock_figures(output, reference, decisions(phase), N)

    assert result["locked"] == 0
    assert "count" in result["failed"]
    assert result["counts"][140] == count
    assert result["counts"][139] == N and result["counts"][141] == N
    step = result["phase"][141] - result["phase"][140]
    assert step == pytest.approx(1.0 if change == "missing" else -1.0, abs=0.02)


def test_frequency_error_unwraps():
    # output at 18.25 times the reference: it gains a quarter UI each cycle
    output, reference = clock(lambda x: -0.25 * x)
    result = lock_figures(output, reference, None, N)
    step = np.diff(result["phase"])
    assert np.all((step < -0.24) & (step > -0.27))
    assert np.mean(step) == pytest.approx(-0.25, abs=0.01)
    assert np.mean(result["counts"]) == pytest.approx(N + 0.25, abs=0.01)
    assert result["locked"] == 0
    assert "count" in result["failed"] and "phase" in result["failed"]


def test_excursion_in_hold_window_fails_settling():
    phase = settling(0.35)
    bump = lambda x: phase(x) + 0.06 * (np.abs(x - 140) < 0.5 / N)
    output, reference = clock(bump)
    result = lock_figures(output, reference, decisions(phase), N)
    assert result["settle_cycles"] == 141
    assert result["failed"] == ["settle"]
    assert result["locked"] == 0


def test_never_settled():
    phase = settling(0.35)
    bump = lambda x: phase(x) + 0.3 * (np.abs(x - (CYCLES - 1)) < 0.5 / N)
    output, reference = clock(bump)
    result = lock_figures(output, reference, decisions(phase), N)
    assert result["settle_cycles"] == CYCLES
    assert "settle" in result["failed"]
    assert result["locked"] == 0


# JITTER AND SPUR

@pytest.mark.parametrize("offset", [0.0, 30e-12])
def test_triangle_tie(offset):
    period = 8 * N
    tie = lambda index: 2.5e-12 * 2 / np.pi * np.arcsin(np.sin(2 * np.pi * index / period))
    index = np.arange(-N, (CYCLES + 2) * N)
    output = START + offset + index * T_OUT + tie(index)
    reference = START + np.arange(CYCLES + 1) * N * T_OUT
    result = lock_figures(output, reference, None, N)
    assert result["dj_pp_ps"] == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("amplitude, spur", [(0.01, 20 * math.log10(0.005)), (0.02, 20 * math.log10(0.01))])
def test_reference_spur(amplitude, spur):
    phase = lambda x: amplitude / (2 * np.pi) * np.sin(2 * np.pi * x + 0.7)
    output, reference = clock(phase)
    result = lock_figures(output, reference, None, N)
    assert result["ref_spur_dbc"] == pytest.approx(spur, abs=0.2)


@pytest.mark.parametrize("frequency", [100e6, 500e6, 62.5e6])
def test_other_tone_is_not_the_spur(frequency):
    phase = lambda x: 0.01 / (2 * np.pi) * np.sin(2 * np.pi * x * frequency / F_REF)
    output, reference = clock(phase)
    assert lock_figures(output, reference, None, N)["ref_spur_dbc"] < -70


def test_clean_clock_spur_floor():
    output, reference = clock(lambda x: 0 * x)
    result = lock_figures(output, reference, None, N)
    assert result["ref_spur_dbc"] <= -150
    assert result["dj_pp_ps"] < 1e-3


# BAD INPUT

def test_rejects_short_record():
    output, reference = clock(lambda x: 0 * x, cycles=33)
    with pytest.raises(ValueError):
        lock_figures(output, reference, None, N)
    output, reference = clock(lambda x: 0 * x, cycles=34)
    assert lock_figures(output, reference, None, N)["cycles"] == 34


def test_rejects_bad_input():
    phase = settling(0.35)
    output, reference = clock(phase)
    early = decisions(phase)

    swapped = output.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    cases = [
        (swapped, reference, early, N),
        (output, reference[::-1], early, N),
        (output, reference, early[:-1], N),
        (output, reference, np.where(early == 1, 2, 0), N),
        (output[2 * N:], reference, early, N),
        (output, reference, early, 0),
        (output, reference, early, 18.5),
        (output, reference[:1], early[:1], N),
        ([], reference, early, N),
        (np.where(np.arange(output.size) == 5, np.nan, output), reference, early, N),
    ]
    for arguments in cases:
        with pytest.raises(ValueError):
            lock_figures(*arguments)


# PRESETS

BAND_STEP = 40e6


def fine_curve(code):
    # 2.4 MHz a code at code 0, falling to 0.89 MHz at code 63
    return 2.4e6 * code - 0.012e6 * code ** 2


def period_model(base):
    return lambda band, code: 1 / (base + band * BAND_STEP + fine_curve(code))


def code_for(base, band, target=N * F_REF):
    # root of -0.012e6 x^2 + 2.4e6 x - (target - base - band * BAND_STEP)
    rest = target - base - band * BAND_STEP
    return (2.4e6 - math.sqrt(2.4e6 ** 2 - 4 * 0.012e6 * rest)) / (2 * 0.012e6)


def linear_bands(held):
    """Period model with straight fine curves: held maps a band to (code at the target, Hz a code)."""
    def period(band, code):
        if band in held:
            target_code, slope = held[band]
            return 1 / (N * F_REF + slope * (code - target_code))
        # every other band lies far off the target
        return 1 / (N * F_REF / (1 + 0.01 * (60.5 - band)) + 1e6 * code)
    return period


@pytest.mark.parametrize("slopes, chosen", [((2.0e6, 1.5e6), 60), ((1.5e6, 2.0e6), 61)])
def test_preset_takes_the_steepest_candidate(slopes, chosen):
    held = {60: (40.0, slopes[0]), 61: (10.0, slopes[1])}
    preset = choose_preset(linear_bands(held), N, F_REF)
    assert preset["band"] == chosen
    assert preset["code"] == pytest.approx(held[chosen][0], abs=1e-4)
    assert preset["slope_hz"] == pytest.approx(2.0e6, rel=1e-6)
    candidates = preset_candidates(linear_bands(held), N, F_REF)
    assert [candidate["band"] for candidate in candidates] == [60, 61]
    assert [candidate["slope_hz"] for candidate in candidates] == pytest.approx(list(slopes), rel=1e-6)


def test_preset_tie_takes_the_lower_code():
    for held in ({60: (40.0, 2e6), 61: (10.0, 2e6)}, {60: (10.0, 2e6), 61: (40.0, 2e6)}):
        preset = choose_preset(linear_bands(held), N, F_REF)
        assert preset["code"] == pytest.approx(10.0, abs=1e-4)


@pytest.mark.parametrize("codes", [(2.0, 61.0), (3.9, 59.2), (0.5, 62.5)])
def test_preset_outside_held_codes_fails(codes):
    held = {60: (codes[0], 2e6), 61: (codes[1], 2e6)}
    assert preset_candidates(linear_bands(held), N, F_REF) == []
    with pytest.raises(ValueError):
        choose_preset(linear_bands(held), N, F_REF)


def test_preset_at_the_ends_of_held_codes():
    held = {60: (4.2, 1.8e6), 61: (58.8, 1.9e6)}
    preset = choose_preset(linear_bands(held), N, F_REF)
    assert (preset["band"], round(preset["code"], 3)) == (61, 58.8)


def test_preset_on_a_flattening_fine_curve():
    # the curve is steepest at its low end, so the lowest code from 4 up wins, while
    # band 61 would reach the target at code 1.3
    base = N * F_REF - 60 * BAND_STEP - fine_curve(20)
    preset = choose_preset(period_model(base), N, F_REF)
    assert preset["band"] == 60
    assert preset["code"] == pytest.approx(20.0, abs=1e-4)
    assert preset["slope_hz"] == pytest.approx(2.4e6 - 0.024e6 * 20, rel=1e-3)
    candidates = preset_candidates(period_model(base), N, F_REF)
    assert [candidate["band"] for candidate in candidates] == [59, 60]
    assert candidates[0]["code"] == pytest.approx(code_for(base, 59), abs=1e-4)
    assert 0 < code_for(base, 61) < 4


def test_preset_out_of_reach():
    base = N * F_REF + 10e6
    with pytest.raises(ValueError):
        choose_preset(period_model(base), N, F_REF)


def test_preset_rejects_fine_curve_going_down():
    model = lambda band, code: 1 / (4.3e9 + band * BAND_STEP - 2e6 * code)
    with pytest.raises(ValueError):
        choose_preset(model, N, F_REF)
    with pytest.raises(ValueError):
        choose_preset(lambda band, code: float("nan"), N, F_REF)


# LOGIC TRACE AND HOLD CHECKS

REF_EDGES = START + np.arange(41) * 4e-9


def write_trace(path, counts=None, weights=None, lines=None):
    cycles = REF_EDGES.size - 1
    counts = [N] * cycles if counts is None else counts
    weights = [16] * cycles if weights is None else weights
    rows = []
    for k in range(cycles):
        # ref_clk trails the reference by the sampler's delay
        time = int(round((REF_EDGES[k] + 35e-12) * 1e12))
        rows.append(f"{time} {8300 + k} {weights[k]} 32 95 {(N * k) % 64} {counts[k]} {k % 2} {int(k > 20)} {8300 + k}")
    if lines is not None:
        rows = lines(rows)
    path.write_text("\n".join(rows) + "\n")
    return path


def test_hold_checks_known_trace(tmp_path):
    trace = read_trace(write_trace(tmp_path / "loop_trace.txt"))
    assert trace["capture"][3] == 3 * N % 64
    result = hold_checks(trace, REF_EDGES, 8, 40, N)
    assert result["failed"] == []
    assert result["counts"] == [N] * 32
    assert result["count_errors"] == 0
    assert result["w_min"] == result["w_max"] == 16
    assert result["lock_cycles"] == 19


@pytest.mark.parametrize("cycle", [8, 39])
@pytest.mark.parametrize("count", [N - 1, N + 1, 2 * N])
def test_one_wrong_count_fails(tmp_path, cycle, count):
    counts = [N] * 40
    counts[cycle] = count
    trace = read_trace(write_trace(tmp_path / "loop_trace.txt", counts=counts))
    result = hold_checks(trace, REF_EDGES, 8, 40, N)
    assert result["failed"] == ["logic count"]
    assert result["count_errors"] == 1
    assert result["counts"][cycle - 8] == count


def test_wrong_count_before_window_passes(tmp_path):
    counts = [N] * 40
    counts[7] = N + 1
    trace = read_trace(write_trace(tmp_path / "loop_trace.txt", counts=counts))
    assert hold_checks(trace, REF_EDGES, 8, 40, N)["failed"] == []


def test_weight_below_16_fails(tmp_path):
    weights = [16] * 40
    weights[20] = 15
    trace = read_trace(write_trace(tmp_path / "loop_trace.txt", weights=weights))
    result = hold_checks(trace, REF_EDGES, 8, 40, N)
    assert result["failed"] == ["weight"]
    assert result["w_min"] == 15


@pytest.mark.parametrize("damage", [
    lambda rows: rows[:30],                                   # stops short
    lambda rows: rows[:20] + rows[21:],                       # a cycle missing
    lambda rows: rows[:20] + [rows[20], rows[20]] + rows[21:],  # a line twice
    lambda rows: rows[:20] + [rows[20] + " 0"] + rows[21:],   # extra field
    lambda rows: rows[:20] + [rows[20].replace(" 18 ", " x ", 1)] + rows[21:],
    lambda rows: rows[:20] + [rows[20].rsplit(" ", 1)[0]] + rows[21:],
    lambda rows: [],
])
def test_garbled_trace_fails(tmp_path, damage):
    path = write_trace(tmp_path / "loop_trace.txt", lines=damage)
    with pytest.raises(ValueError):
        hold_checks(read_trace(path), REF_EDGES, 8, 40, N)


@pytest.mark.parametrize("cycle", [0, 4, 38])
def test_first_update(tmp_path, cycle):
    def held(rows):
        # F stands still up to cycle, then moves at every edge
        fields = [row.split() for row in rows]
        for k, row in enumerate(fields):
            row[1] = str(8000 + max(k - cycle, 0))
        return [" ".join(row) for row in fields]
    trace = read_trace(write_trace(tmp_path / "loop_trace.txt", lines=held))
    assert first_update(trace, REF_EDGES) == cycle


def test_first_update_needs_a_move(tmp_path):
    def frozen(rows):
        return [" ".join([row.split()[0], "8000", *row.split()[2:]]) for row in rows]
    trace = read_trace(write_trace(tmp_path / "loop_trace.txt", lines=frozen))
    with pytest.raises(ValueError):
        first_update(trace, REF_EDGES)


def bang_bang(rows, flips=()):
    """F steps by 100 down after early and by 700 up after late; flips turns chosen updates round."""
    fields = [row.split() for row in rows]
    f = 8300
    for k, row in enumerate(fields):
        row[1] = str(f)
        step = -100 if row[7] == "1" else 700
        f += -step if k in flips else step
    return [" ".join(row) for row in fields]


def test_sign_errors_known_trace(tmp_path):
    trace = read_trace(write_trace(tmp_path / "loop_trace.txt", lines=bang_bang))
    assert sign_errors(trace, REF_EDGES, 8, 40) == 0


@pytest.mark.parametrize("flips, errors", [({8}, 1), ({38}, 1), ({7}, 0), ({39}, 0), ({10, 11, 30}, 3)])
def test_sign_errors_counts_updates_against_the_decision(tmp_path, flips, errors):
    # the window's updates run from cycle 8's line to cycle 39's
    trace = read_trace(write_trace(tmp_path / "loop_trace.txt", lines=lambda rows: bang_bang(rows, flips)))
    assert sign_errors(trace, REF_EDGES, 8, 40) == errors


def test_sign_errors_counts_a_still_f(tmp_path):
    def still(rows):
        # the update at cycle 20 is left out, and every later F moves with it
        fields = [row.split() for row in bang_bang(rows)]
        step = int(fields[21][1]) - int(fields[20][1])
        for row in fields[21:]:
            row[1] = str(int(row[1]) - step)
        return [" ".join(row) for row in fields]
    trace = read_trace(write_trace(tmp_path / "loop_trace.txt", lines=still))
    assert sign_errors(trace, REF_EDGES, 8, 40) == 1


@pytest.mark.parametrize("damage", [
    lambda rows: rows[:20] + rows[21:],
    lambda rows: rows[:20] + [rows[20], rows[20]] + rows[21:],
])
def test_sign_errors_garbled_trace_fails(tmp_path, damage):
    path = write_trace(tmp_path / "loop_trace.txt", lines=lambda rows: damage(bang_bang(rows)))
    with pytest.raises(ValueError):
        sign_errors(read_trace(path), REF_EDGES, 8, 40)


def test_sign_errors_window_outside_fails(tmp_path):
    trace = read_trace(write_trace(tmp_path / "loop_trace.txt", lines=bang_bang))
    for first, stop in ((8, 41), (-1, 20), (20, 20)):
        with pytest.raises(ValueError):
            sign_errors(trace, REF_EDGES, first, stop)


def corrected_phase(gain, cycles=14, pattern=(1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1)):
    """Phase that moves by gain UI against the decision two edges before each step."""
    early = np.array(pattern[:cycles])
    phase = np.zeros(cycles)
    for k in range(cycles - 2):
        phase[k + 2] = phase[k + 1] + (gain if early[k] else -gain) + 0.001 * k
    return phase, early


@pytest.mark.parametrize("gain", [0.006, 0.012, -0.006])
def test_correction_known_gain(gain):
    phase, early = corrected_phase(gain)
    assert correction_ui(phase, early, 0, 14) == pytest.approx(2 * gain, abs=0.003)


def test_correction_reads_the_step_after_the_next_edge():
    # a phase that answers at once, one edge early, reads as no correction at all
    phase, early = corrected_phase(0.01)
    shifted = np.concatenate((phase[1:], [phase[-1]]))
    assert abs(correction_ui(shifted, early, 0, 14)) < 0.5 * correction_ui(phase, early, 0, 14)


def test_correction_one_kind_of_decision_is_none():
    phase, _ = corrected_phase(0.01)
    assert correction_ui(phase, np.ones(14, dtype=int), 0, 14) is None


def test_correction_bad_input():
    phase, early = corrected_phase(0.01)
    with pytest.raises(ValueError):
        correction_ui(phase[:-1], early, 0, 14)
    with pytest.raises(ValueError):
        correction_ui(phase, early * 2, 0, 14)
    with pytest.raises(ValueError):
        correction_ui(phase, early, 0, 15)
    with pytest.raises(ValueError):
        correction_ui(np.where(np.arange(14) == 3, np.nan, phase), early, 0, 14)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ValueError):
        read_trace(tmp_path / "loop_trace.txt")


# MODEL AGREEMENT

EDGES = np.arange(110)


def decay(start, tau):
    # settled to exactly zero well before the hold window
    return start * np.exp(-EDGES / tau) * (EDGES < 70)


@pytest.mark.parametrize("scale, expected", [(0.9, 10.0), (0.8, 20.0), (0.5, 50.0), (2.0, 100.0)])
def test_step_error_known_scale(scale, expected):
    measured = decay(0.3, 12)
    assert step_error_pct(measured, scale * measured, 60, 32) == pytest.approx(expected, rel=1e-6)


def test_step_error_known_time_constants():
    measured, replayed = decay(0.3, 10), decay(0.3, 20)
    # the difference e^-k/20 - e^-k/10 peaks at k = 20 ln 2, where it is 1/4
    assert step_error_pct(measured, replayed, 60, 32) == pytest.approx(25.0, abs=0.3)


def test_step_error_ignores_offsets_and_sign():
    measured = decay(-0.28, 10) + 0.4
    replayed = decay(-0.28, 10) * 0.9 - 0.1
    assert step_error_pct(measured, replayed, 60, 32) == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(3, 30), (30, 3)])
def test_step_error_takes_the_worst_edge(first, second):
    measured = decay(0.3, 10)
    replayed = measured.copy()
    replayed[first] += 0.06
    replayed[second] -= 0.03
    assert step_error_pct(measured, replayed, 60, 32) == pytest.approx(20.0, abs=1e-6)
    assert step_error_pct(replayed, measured, 60, 32) == pytest.approx(20.0, abs=1e-6)


def test_step_error_window_ends_at_settling():
    measured = decay(0.3, 10)
    replayed = measured.copy()
    replayed[41] += 0.15
    assert step_error_pct(measured, replayed, 40, 32) == pytest.approx(0.0, abs=1e-9)
    assert step_error_pct(measured, replayed, 41, 32) == pytest.approx(50.0, abs=1e-6)


def test_step_error_bad_input():
    measured = decay(0.3, 10)
    cases = [
        (None, measured, 40, 32),
        (measured, None, 40, 32),
        (measured, [], 40, 32),
        (measured, measured[:100], 40, 32),
        (measured, np.where(EDGES == 5, np.nan, measured), 40, 32),
        (measured, measured, 0, 32),
        (measured, measured, 90, 32),
        (measured, measured, 40, 0),
        (np.zeros(110), measured, 40, 32),
    ]
    for arguments in cases:
        with pytest.raises(ValueError):
            step_error_pct(*arguments)


# PRESETS FROM START RUNS

def plant_parameters():
    # binary band bank of 2.5 ps a unit, fine curve 5.6 ps over the bank
    codes = [0, 8, 16, 24, 32, 40, 48, 56, 63]
    fine = [-5.6e-12 * (1 - (1 - code / 63) ** 1.6) for code in codes]
    return {"dco": {"period_s": 5.0e-10, "band_period_s": [-2.5e-12 * 2 ** bit for bit in range(7)],
                    "fine_codes": codes, "fine_period_s": fine, "fit_error_mhz": 5.0}}


@pytest.mark.parametrize("shift, band_error, runs", [
    (0.0, 0.0, 2),          # the other band is measured too
    (1.5e-12, 0.0, 2),
    (-1e-12, 0.0, 3),       # the other band wins, then its code is measured
    (-3e-12, -0.5e-12, 3),  # the fit's error changes from band to band
    (-4e-12, -0.5e-12, 3),  # the last run's band falls out, an earlier one stands
])
def test_presets_follow_the_start_runs(shift, band_error, runs):
    from benches import lock as bench
    from echlock import model

    parameters = plant_parameters()
    held = []

    def dco(band, code):
        return model.dco_period(parameters, band, code) + shift + band_error * (band % 4)

    class Start:
        count = 0

        def __call__(self, band, fine):
            self.count += 1
            held.append((band, int(fine)))
            return 1e-9, dco(band, int(fine))

    preset = bench.presets(Start(), parameters)
    assert len(held) == runs
    assert (preset["band"], preset["code"]) in held
    assert preset["measured"] == dco(preset["band"], preset["code"])
    assert abs(preset["fine"] - preset["code"]) <= (2 if runs < 3 else 8)
    assert 1 / dco(preset["band"], preset["fine"]) == pytest.approx(N * F_REF, abs=0.2e6)
    assert preset["waiting"] == pytest.approx(dco(preset["band"], int(preset["fine"])), abs=0.02e-12)


def test_presets_give_up_after_three_runs():
    from benches import lock as bench
    from echlock import model

    parameters = plant_parameters()
    held = []

    class Start:
        count = 0

        def __call__(self, band, fine):
            # the DCO moves by about twenty codes after every run
            self.count += 1
            held.append(band)
            return 1e-9, model.dco_period(parameters, band, int(fine)) + 2e-12 * len(held)

    with pytest.raises(bench.RunFailed):
        bench.presets(Start(), parameters)
    assert len(held) == 3


def test_presets_without_a_candidate_fail():
    from benches import lock as bench
    from echlock import model

    # a fine span of 1 ps against a band step of 2.5 ps leaves the target in a gap
    parameters = plant_parameters()
    parameters["dco"]["fine_period_s"] = [value * 1e-12 / 5.6e-12 for value in parameters["dco"]["fine_period_s"]]
    parameters["dco"]["period_s"] += 1 / (N * F_REF) - model.dco_period(parameters, 111, 0) + 1.75e-12
    held = []

    def start(band, fine):
        held.append(band)
        return 1e-9, model.dco_period(parameters, band, int(fine))

    with pytest.raises(bench.RunFailed):
        bench.presets(start, parameters)
    assert held == []


# DECK

def circuit(text):
    """Deck lines as ngspice reads them, without comments, blank lines or spacing."""
    lines = []
    for number, line in enumerate(text.splitlines()):
        line = " ".join(line.split())
        if not line or (number > 0 and line.startswith("*")):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def test_deck_is_the_generated_start_deck():
    from benches import lock as bench

    deck = bench.loop_deck("header.sp", "cells.sp", 1e-6, 3e-9, 0.7).replace(str(bench.ROOT), "ROOT")
    expected = (bench.ROOT / "tests" / "cases" / "lock_start_deck.sp").read_text()
    assert circuit(deck) == circuit(expected)


def test_deck_fill():
    from benches import lock as bench

    deck = bench.loop_deck("header.sp", "cells.sp", 3.4e-9, 3.4e-9 + 30.75 / F_REF, 0.665, step=1e-12)
    assert "@" not in deck
    assert ".tran 1.000e-12 1.264000e-07 0 1.000e-12 uic" in circuit(deck)
    assert "pulse(0 {vdd} 3.400000e-09 2.000e-11 2.000e-11 1.980000e-09 4.000000e-09)" in deck
    assert "in_low=0.3325 in_high=0.3325" in deck and "out_high=0.665 out_undef=0.3325" in deck
    xanalog = next(line for line in circuit(deck) if line.startswith("xanalog "))
    # supply, ref and en, band and fine bits, ref_clk and early, count, clk_out, DTC code
    assert len(xanalog.split()) == 2 + 4 + 7 + 63 + 2 + 6 + 1 + 10


def test_deck_fill_rejects_a_name_left_over_or_unused(tmp_path):
    from benches import lock as bench
    from echlock import blocks

    template = tmp_path / "lock.sp"
    template.write_text(bench.DECK.read_text().replace("@STOP@", "@STOP@ @EXTRA@"))
    values = {name: "1" for name in ("HEADER", "NETLIST", "ANALOG_FILE", "ANALOG", "REFERENCE",
                                     "THRESHOLD", "VDD", "MID", "LOGIC_OUT", "LOGIC_OUT_DIGITAL", "STEP", "STOP",
                                     "PROBES")}
    blocks.fill(bench.DECK, values)
    with pytest.raises(ValueError):
        blocks.fill(template, values)
    with pytest.raises(ValueError):
        blocks.fill(bench.DECK, dict(values, EXTRA="1"))


# STEP CHECK

@pytest.fixture
def step_check():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import dj_step_check
    return dj_step_check


def step_run(step, dj, failed=(), cycles=31):
    return {"step": step, "dj_pp_ps": dj, "failed": list(failed), "cycles": cycles, "start_frequency_hz": 4.5e9,
            "fine": 25.1, "initial_phase_error_ui": 0.05, "settle_cycles": 3, "cpu_s_per_cycle": 20.0}


@pytest.mark.parametrize("order", [1, -1])
def test_step_check_difference(step_check, order):
    runs = [step_run(4e-12, 7.5), step_run(1e-12, 6.0)][::order]
    figures, failures = step_check.compare(runs)
    assert failures == []
    assert figures["dj_pp_ps_4ps"] == 7.5 and figures["dj_pp_ps_1ps"] == 6.0
    assert figures["dj_step_difference_ps"] == pytest.approx(1.5)
    assert figures["dj_step_difference_pct"] == pytest.approx(25.0)
    assert step_check.label(1.1e-12) == "1p1ps"


def test_step_check_fails_unless_both_lock_over_the_same_cycles(step_check):
    _, failures = step_check.compare([step_run(4e-12, 7.5), step_run(1e-12, 6.0, failed=["early"])])
    assert failures == ["1ps: early"]
    _, failures = step_check.compare([step_run(4e-12, 7.5, cycles=30), step_run(1e-12, 6.0)])
    assert len(failures) == 1
    for runs in ([step_run(4e-12, 7.5)], [step_run(4e-12, 7.5), step_run(4e-12, 6.0)]):
        with pytest.raises(ValueError):
            step_check.compare(runs)


@pytest.mark.parametrize("shift_mhz, fine, code", [(4.1, 23.047, 23), (-1.0, 25.597, 25), (0.0, 25.097, 25)])
def test_step_check_moves_the_preset(step_check, shift_mhz, fine, code):
    # the preset expects 4.4998 GHz at code 25 on 2 MHz a code
    preset = {"band": 95, "fine": 25.097, "slope_hz": 2e6, "waiting": 1 / 4.4998e9}
    moved, waiting = step_check.moved_preset(preset, 1 / (4.4998e9 + shift_mhz * 1e6))
    assert moved == pytest.approx(fine, abs=1e-6)
    assert 1 / waiting == pytest.approx(4.4998e9 + shift_mhz * 1e6 + (code - 25) * 2e6, abs=1)
    with pytest.raises(step_check.bench.RunFailed):
        step_check.moved_preset(preset, 1 / (4.4998e9 + 60e6))


# SETTLING RUN'S BEHAVIOURAL DCO

def frequency_expression(text):
    line = " ".join(text.split("bfreq freq vss v = ", 1)[1].split("\nbphase", 1)[0].split("\n+ "))
    return line


@pytest.mark.parametrize("code", [0, 1, 22, 62, 63])
def test_behavioural_dco_frequency_at_each_code(tmp_path, code):
    from benches import lock as bench

    periods = 1 / (4.4e9 + 2.1e6 * np.arange(64) + 3e3 * np.arange(64) ** 2)
    path, name = bench.settle_analog(tmp_path, periods, 0.665, dtc_line_s=74.5e-12)
    assert name == "echlock_settle"
    text = path.read_text()
    assert "@" not in text
    assert "td=7.450000e-11" in text
    expression = frequency_expression(text)
    for bit in range(63):
        expression = expression.replace(f"v(fine{bit}) ", f"{0.665 if bit < code else 0.0} ")
    assert eval(expression) == pytest.approx(1e-9 / periods[code], abs=1e-8)


@pytest.mark.parametrize("periods", [
    np.full(63, 222e-12),                               # a code short
    222e-12 - 0.1e-12 * np.arange(64) * (np.arange(64) != 40),   # code 40 slower than 39
    np.where(np.arange(64) == 5, np.nan, 222e-12 - 0.1e-12 * np.arange(64)),
])
def test_behavioural_dco_rejects_a_bad_curve(tmp_path, periods):
    from benches import lock as bench

    with pytest.raises(bench.RunFailed):
        bench.settle_analog(tmp_path, periods, 0.7, dtc_line_s=74.5e-12)


@pytest.mark.parametrize("line", [None, 0.0, -1e-12, 2e-9, float("nan")])
def test_settling_run_needs_a_usable_dtc_delay(tmp_path, line):
    from benches import lock as bench

    with pytest.raises(bench.RunFailed):
        bench.settle_analog(tmp_path, 1 / (4.4e9 + 2.1e6 * np.arange(64)), 0.7, dtc_line_s=line)


def test_phase_record_reads_back(tmp_path):
    from benches import lock as bench

    bench.write_phase(tmp_path / "replay.txt", np.array([0.25, -0.125]), first=2)
    assert np.loadtxt(tmp_path / "replay.txt").tolist() == [[2, 0.25], [3, -0.125]]


# RUN IN LOCK

def test_settled_after_known_decay():
    phase = np.concatenate([0.1 * 0.8 ** np.arange(20), np.zeros(32)])
    # 0.1 * 0.8^3 = 0.051 is the last edge outside 0.05 UI
    assert settled_after(phase, 32) == 4
    assert settled_after(-phase, 32) == 4
    assert settled_after(phase, 32, band_ui=0.2) == 0
    assert settled_after(phase + 0.3, 32) == 4


@pytest.mark.parametrize("phase, hold, band", [
    ([], 1, 0.05), ([0.1, np.nan, 0.0], 1, 0.05), ([0.1, 0.0], 3, 0.05), ([0.1, 0.0], 1, 0.0), (None, 1, 0.05)])
def test_settled_after_bad_input(phase, hold, band):
    with pytest.raises(ValueError):
        settled_after(phase, hold, band)


def test_slew_cycles_known_walk():
    # 2 MHz a code at K_P 192 walks 0.006 UI a cycle, so 0.3 UI takes 50 cycles
    assert slew_cycles(0.3, 2e6, 192, 250e6, margin=1) == 50
    assert slew_cycles(-0.3, 2e6, 192, 250e6, margin=1.5) == 75
    # half the fine slope, as at N = 12, doubles the walk
    assert slew_cycles(0.3, 1e6, 192, 250e6, margin=1) == 100
    assert slew_cycles(0.1, 2e6, 64, 250e6, margin=1) == 50


@pytest.mark.parametrize("arguments", [(0.3, 0.0, 192, 250e6), (0.3, 2e6, -192, 250e6), (0.3, 2e6, 192, 250e6, 0.5),
                                       (math.nan, 2e6, 192, 250e6), ("0.3", 2e6, 192, 250e6), (True, 2e6, 192, 250e6)])
def test_slew_cycles_bad_input(arguments):
    with pytest.raises(ValueError):
        slew_cycles(*arguments)


@pytest.mark.parametrize("frequency, fine", [(4.4990e9, 25.5), (4.5010e9, 24.5), (4.5e9, 25.0), (4.4970e9, 26.5)])
def test_matched_fine_moves_by_the_slope(frequency, fine):
    assert matched_fine(25, frequency, 4.5e9, 2e6) == pytest.approx(fine)


@pytest.mark.parametrize("arguments", [(25, 4.5e9, 4.5e9, 0.0), (25, -4.5e9, 4.5e9, 2e6), (25, math.inf, 4.5e9, 2e6),
                                       (None, 4.5e9, 4.5e9, 2e6), (25, "4.5e9", 4.5e9, 2e6)])
def test_matched_fine_bad_input(arguments):
    with pytest.raises(ValueError):
        matched_fine(*arguments)


def f_trace(path, f_codes):
    # one line a reference cycle, 10 ps after each edge of a 4 ns reference from 10 ns
    with open(path, "w") as stream:
        for cycle, f in enumerate(f_codes):
            stream.write(f"{10000 + 4000 * cycle + 10} {int(round(f * 2 ** 14))} 16 {int(f)} 96 0 18 0 1 "
                         f"{int(round((f - 0.125) * 2 ** 14))}\n")
    return read_trace(path), 10e-9 + 4e-9 * np.arange(len(f_codes) + 1)


def test_mean_f_over_the_window(tmp_path):
    f = np.concatenate([np.full(10, 30.0), 25.0 + 0.25 * (np.arange(20) % 2)])
    trace, ref = f_trace(tmp_path / "trace.txt", f)
    assert mean_f(trace, ref, 10, 30) == pytest.approx(25.125)
    assert mean_f(trace, ref, 0, 10) == pytest.approx(30.0)
    assert mean_f(trace, ref, 8, 12) == pytest.approx((30 + 30 + 25 + 25.25) / 4)
    # the integral column, written 0.125 codes under F
    assert mean_f(trace, ref, 10, 30, column="integral") == pytest.approx(25.0)
    assert mean_f(trace, ref, 0, 10, column="integral") == pytest.approx(29.875)


def test_mean_integral_leaves_out_the_proportional_path(tmp_path):
    # a limit cycle with nine of sixteen decisions early: F sits K_P under the integral part
    # after an early one and K_P over it after a late one, and the integral part holds still
    k_p, held = 0.5, 5.79
    early = np.array([1, 1, 0, 0, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1, 0])
    f = held + k_p * np.where(early == 1, -1, 1)
    path = tmp_path / "trace.txt"
    with open(path, "w") as stream:
        for cycle, value in enumerate(f):
            stream.write(f"{10000 + 4000 * cycle + 10} {int(round(value * 2 ** 14))} 16 {int(value)} 96 0 13 "
                         f"{early[cycle]} 1 {int(round(held * 2 ** 14))}\n")
    trace, ref = read_trace(path), 10e-9 + 4e-9 * np.arange(f.size + 1)
    assert mean_f(trace, ref, 0, 16) - held == pytest.approx(-k_p / 8, abs=1e-4)
    assert mean_f(trace, ref, 0, 16, column="integral") - held == pytest.approx(0.0, abs=1e-4)


def test_mean_f_bad_input(tmp_path):
    trace, ref = f_trace(tmp_path / "trace.txt", np.full(20, 25.0))
    with pytest.raises(ValueError):
        mean_f(trace, ref, 10, 25)
    with pytest.raises(ValueError):
        mean_f({"time_ps": trace["time_ps"]}, ref, 0, 10)
    with pytest.raises(ValueError):
        mean_f({"time_ps": trace["time_ps"], "f": trace["f"]}, ref, 0, 10, column="integral")
    with pytest.raises(ValueError):
        mean_f(trace, ref, 0, 10, column="w")
    # a cycle without its line
    gap = {name: np.delete(values, 5) for name, values in trace.items()}
    with pytest.raises(ValueError):
        mean_f(gap, ref, 0, 10)


def test_phase_pp_ps_known_window():
    phase = np.concatenate([np.full(10, 0.5), 0.01 * (np.arange(32) % 2)])
    # 0.01 UI of a 4.5 GHz clock is 2.22 ps, and 0.018 UI of a 3 GHz clock is 6 ps
    assert phase_pp_ps(phase, 10, 42, 18, 250e6) == pytest.approx(2.2222, abs=1e-4)
    assert phase_pp_ps(1.8 * phase, 10, 42, 12, 250e6) == pytest.approx(6.0)
    assert phase_pp_ps(phase, 0, 42, 18, 250e6) == pytest.approx(0.5 / 4.5e9 * 1e12)
    for window in ((10, 43), (10, 11), (-1, 20)):
        with pytest.raises(ValueError):
            phase_pp_ps(phase, *window, 18, 250e6)


def test_dj_with_model_known_values():
    # transistors 1.5 ps over the model's window: the long window carries that shortfall
    assert dj_with_model(3.5, 2.0, 4.0) == pytest.approx(5.5)
    # the model reads higher over the window: no shortfall, the long window alone
    assert dj_with_model(2.0, 3.5, 4.0) == pytest.approx(4.0)
    # a long window below the transistor window never lowers the figure
    assert dj_with_model(6.0, 6.0, 3.0) == pytest.approx(6.0)
    assert dj_with_model(6.0, 5.0, 3.0) == pytest.approx(6.0)


def test_dj_with_model_bad_input():
    for values in ((float("nan"), 1.0, 1.0), (1.0, -0.1, 1.0), (1.0, 1.0, None), (True, 1.0, 1.0),
                   (1.0, 1.0, float("inf"))):
        with pytest.raises(ValueError):
            dj_with_model(*values)


# LOCK BENCH WITH ITS RUNS FAKED

MEASURED_NOISE = {"white_dbc_1mhz": -88.0, "flicker_dbc_1mhz": -70.0, "sources": {"ring": -88.5}}
FAKE_SCALE = 80     # 1.25, so that a bench that drops the scale reads the gains of 1


def fake_bench(monkeypatch, tmp_path, lock_start=0.0, drift=0.0, settle_start=-0.3, f_step=0.002,
               lock_slew=0.006, scale=FAKE_SCALE, locked_f_step=None, calls=None):
    """The lock bench with ngspice replaced by a bang-bang phase walk; returns the start runs it asked for.

    The servo's scale is faked as scale. With calls, a dict, the bench's scale, locking
    run and replay calls are recorded in it.
    """
    from benches import lock as bench
    from echlock import model

    parameters = dict(plant_parameters(), sampler={"delay_s": 15e-12, "dtc_line_s": 74.5e-12}, noise=MEASURED_NOISE)
    starts = []
    records = {}
    calls = {} if calls is None else calls
    calls.update(scale=[], runs=[], replays=[])

    def settled_scale(placed, ratio, band, code):
        calls["scale"].append((placed, ratio, band, code))
        return scale

    def true_period(band, code):
        # the transistor DCO runs 1 MHz slow against the fit
        return 1 / (1 / model.dco_period(parameters, band, code) - 1e6)

    class Start:
        def __init__(self, folder, header, netlist, vdd, analog=bench.TRANSISTORS, ratio=bench.RATIO, step=None):
            self.transistors = analog == bench.TRANSISTORS
            self.count, self.seconds = 0, 0.0

        def __call__(self, band, fine, periods=None):
            if self.transistors:
                starts.append((band, int(fine), periods))
                self.count += 1
                self.seconds += 30.0
            return 2.9e-9, true_period(band, int(fine))

    def walk(first, cycles, slew, step_edge=0, step=0.0):
        # phase at the reference edges, the reference moving step UI later from step_edge on
        phase = [first, first]
        for edge in range(2, cycles + 1):
            phase.append(phase[-1] + (slew if phase[-2] < 0 else -slew) - (step if edge == step_edge else 0.0))
        return np.array(phase[:cycles + 1])

    def locking_run(folder, header, netlist, vdd, band, fine, t_ref, cycles, analog=bench.TRANSISTORS,
                    ratio=bench.RATIO, gains=bench.ACQUISITION_PAIR, reference_step=None, scale=64):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        in_lock = gains == bench.LOCK_PAIR
        calls["runs"].append({"in_lock": in_lock, "gains": dict(gains), "scale": scale, "cycles": cycles})
        step_edge, delay = reference_step or (cycles + 2, 0.0)
        period = 1 / (ratio * F_REF)
        phase = walk(lock_start if in_lock else settle_start, cycles + 1, lock_slew if in_lock else 0.015,
                     step_edge, delay / period)
        ref = t_ref + np.arange(cycles + 1) / F_REF + delay * (np.arange(cycles + 1) >= step_edge)
        # the output against the reference before its step
        index = np.arange(-ratio, (cycles + 1) * ratio)
        moved = phase + delay / period * (np.arange(phase.size) >= step_edge)
        output = t_ref + (index + np.interp(index / ratio, np.arange(phase.size), moved)) * period
        early = (phase[:cycles + 1] < 0).astype(int)
        records[in_lock] = phase[bench.RESET_EDGES:]
        # an integral part of 0.0005 codes a cycle and a proportional part of f_step
        sign = np.where(early == 1, -1, 1)
        integral = np.full(cycles + 1, fine) + drift * (np.arange(cycles + 1) >= 4)
        proportional = locked_f_step if in_lock and locked_f_step is not None else f_step
        integral[4:] += 0.0005 * np.cumsum(sign[3:-1])
        f = integral.copy()
        f[4:] += proportional * sign[3:-1]
        with open(folder / "loop_trace.txt", "w") as stream:
            for cycle in range(cycles + 1):
                stream.write(f"{int(round(ref[cycle] * 1e12)) + 5} {int(round(f[cycle] * 2 ** 14))} 16 "
                             f"{int(f[cycle])} {band} 0 {ratio} {early[cycle]} 1 "
                             f"{int(round(integral[cycle] * 2 ** 14))}\n")
        return output, ref, early, 20.0 * cycles

    def replay(placed, start):
        # the run's own trajectory where there is one, so that the model agrees exactly
        assert placed["dco"] is parameters["dco"] and placed["noise"] == bench.NOISELESS
        calls["replays"].append(dict(start))
        in_lock = {"K_P": start["k_p"], "K_I": start["k_i"]} == bench.LOCK_PAIR
        phase = walk(start["initial_phase_ui"], start["cycles"] - 1, 0.006 if in_lock else 0.015,
                     start.get("step_edge", 0), start.get("step_ui", 0.0))
        if in_lock in records and start.get("step_ui"):
            recorded = records.pop(in_lock)[:start["cycles"]]
            phase[:recorded.size] = recorded - recorded[-1] + phase[recorded.size - 1]
        return phase

    monkeypatch.setattr(bench, "StartRuns", Start)
    monkeypatch.setattr(bench, "locking_run", locking_run)
    monkeypatch.setattr(model, "settled_scale", settled_scale)
    return bench, parameters, replay, starts


def test_bench_runs_in_lock_at_the_lock_pair(monkeypatch, tmp_path, capsys):
    bench, parameters, replay, starts = fake_bench(monkeypatch, tmp_path)
    figures = bench.run(tmp_path, "h.sp", "n.sp", 0.7, parameters, replay, block_cpu_s=90.0)
    out = capsys.readouterr().out
    assert figures["locked"] == 1, capsys.readouterr().err
    assert "locked = 1" in out and "second transistor window" in out
    # the lock pair of 64 and 2 at the faked scale of 1.25
    assert figures["lock_scale"] == 1.25
    assert (figures["locked_k_p"], figures["locked_k_i"]) == (80, 2.5)
    assert (figures["settle_k_p"], figures["settle_k_i"]) == (240, 20.0)
    # the presets' short runs, then long runs at the lock code and the next
    band, code = figures["preset_band"], figures["locked_start_code"]
    assert starts[-2:] == [(band, code, bench.MATCH_PERIODS), (band, code + 1, bench.MATCH_PERIODS)]
    assert all(periods is None for *_, periods in starts[:-2]) and len(starts) - 2 <= bench.PRESET_RUNS
    assert figures["start_runs"] == len(starts)
    assert figures["locked_step_ui"] == pytest.approx(-0.1, abs=0.02)
    assert figures["step_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert (figures["locked_window_first"], figures["locked_window_last"], figures["locked_step_edge"]) == (4, 19, 21)
    assert figures["locked_f_drift_codes"] == pytest.approx(0.0, abs=0.05)
    assert figures["locked_cycles"] >= 21 + figures["locked_model_response_cycles"]
    assert figures["lock_cpu_s"] == pytest.approx(90 + 30 * len(starts) + figures["settle_cpu_s"] + figures["locked_cpu_s"])
    assert figures["dj_model_window_ps"] > 0 and figures["dj_model_4096_ps"] > 0
    assert figures["dj_long_ps"] == pytest.approx(
        dj_with_model(figures["dj_pp_ps"], figures["dj_model_window_ps"], figures["dj_model_4096_ps"]), abs=2e-3)


def test_step_error_spread():
    from benches import lock as bench

    step = 0.1
    measured = np.concatenate([np.zeros(20), -step * np.exp(-np.arange(30) / 5.0)])
    start_state = {"initial_phase_ui": -0.02, "dco_frequency_hz": 4.5e9, "cycles": measured.size}

    def replay(parameters, start):
        # a replay that moves off the run by 5 UI a UI of start phase and 1e-6 UI a Hz, after the step only
        moved = 5.0 * (start["initial_phase_ui"] + 0.02) + 1e-6 * (start["dco_frequency_hz"] - 4.5e9)
        return measured + np.where(np.arange(measured.size) >= 20, moved, 0.0)

    hold, response = slice(4, 20), slice(20, measured.size)
    low, high = bench.step_error_spread({}, replay, start_state, measured, hold, response, step)
    # the unmoved start agrees, and the corners of the grid move by 0.005 + 0.002 UI, 7 % of the step
    assert low == pytest.approx(0.0, abs=1e-9)
    assert high == pytest.approx(100 * (5.0 * bench.SPREAD_PHASE_UI + 1e-6 * bench.SPREAD_FREQUENCY_HZ) / step)
    assert high == pytest.approx(7.0)

    # the run's start phase is not moved in place, and the grid holds the unmoved start
    seen = []
    bench.step_error_spread({}, lambda p, s: seen.append(s) or measured, start_state, measured, hold, response, step)
    assert len(seen) == bench.SPREAD_POINTS ** 2 and start_state["initial_phase_ui"] == -0.02
    assert {"initial_phase_ui": -0.02, "dco_frequency_hz": 4.5e9, "cycles": measured.size} in seen

    # a replay that breaks down on a moved start fails the spread
    def garbled(parameters, start):
        return measured if start["initial_phase_ui"] == -0.02 else np.full(measured.size, np.nan)

    with pytest.raises(ValueError):
        bench.step_error_spread({}, garbled, start_state, measured, hold, response, step)
    with pytest.raises(ValueError):
        bench.step_error_spread({}, lambda p, s: measured[:10], start_state, measured, hold, response, step)
    with pytest.raises((KeyError, ValueError)):
        bench.step_error_spread({}, replay, {"cycles": 50}, measured, hold, response, step)


@pytest.mark.parametrize("slew, locked", [(0.006, 1), (0.0005, 0)])
def test_bench_needs_the_step_corrected(monkeypatch, tmp_path, capsys, slew, locked):
    bench, parameters, replay, _ = fake_bench(monkeypatch, tmp_path, lock_slew=slew)
    figures = bench.run(tmp_path, "h.sp", "n.sp", 0.7, parameters, replay)
    assert figures["locked"] == locked
    # the walk comes back by at most slew a cycle over the 25 cycles after the step
    assert figures["locked_step_recovered"] <= 25 * slew / 0.1 + 0.01
    assert (figures["locked_step_recovered"] >= 0.25) == bool(locked)
    if not locked:
        assert "of the step by the end of the step response" in capsys.readouterr().err


def test_bench_replays_the_run_in_lock_from_f_at_the_target(monkeypatch, tmp_path):
    # the model's DCO sits at F at the target frequency, where the matching put the
    # transistors, not at the lock code on the fit's own slope
    bench, parameters, replay, _ = fake_bench(monkeypatch, tmp_path)
    starts = []

    def recording(placed, start):
        starts.append(dict(start))
        return replay(placed, start)

    figures = bench.run(tmp_path, "h.sp", "n.sp", 0.7, parameters, recording)
    in_lock = [start for start in starts if start["k_p"] == bench.LOCK_PAIR["K_P"] and start.get("step_ui")]
    assert in_lock
    for start in in_lock:
        assert start["dco_code"] == pytest.approx(figures["locked_fine"], abs=1e-3)
        assert start["dco_frequency_hz"] == pytest.approx(bench.RATIO * bench.F_REF)
        assert start["dco_code"] != figures["locked_start_code"]


def test_bench_fails_when_the_integral_moves(monkeypatch, tmp_path, capsys):
    bench, parameters, replay, _ = fake_bench(monkeypatch, tmp_path, drift=0.15)
    figures = bench.run(tmp_path, "h.sp", "n.sp", 0.7, parameters, replay)
    assert figures["locked"] == 0
    assert "the integral part of F moved +0.150 codes" in capsys.readouterr().err


@pytest.mark.parametrize("f_step, locked", [(0.25, 1), (0.6, 1), (0.7, 0)])
def test_bench_fails_at_the_acquisition_pair(monkeypatch, tmp_path, capsys, f_step, locked):
    # at the faked scale of 1.25 a decision flip moves F by 0.635 codes at the lock pair and
    # 1.95 at the acquisition pair (0.508 and 1.56 at a scale of 1)
    bench, parameters, replay, _ = fake_bench(monkeypatch, tmp_path, f_step=f_step / 2)
    figures = bench.run(tmp_path, "h.sp", "n.sp", 0.7, parameters, replay)
    assert figures["locked"] == locked
    assert figures["hold_f_step_codes"] == pytest.approx(f_step + 0.0005, abs=1e-4)
    assert figures["hold_f_step_bound_codes"] == pytest.approx(0.6348, abs=1e-4)
    if not locked:
        assert "has not geared down to the lock pair" in capsys.readouterr().err


def test_bench_without_settling_prints_unlocked(monkeypatch, tmp_path, capsys):
    # a walk of 0.015 UI a cycle from 4.5 UI never settles within the run
    bench, parameters, replay, starts = fake_bench(monkeypatch, tmp_path, settle_start=-4.5)
    figures = bench.run(tmp_path, "h.sp", "n.sp", 0.7, parameters, replay)
    captured = capsys.readouterr()
    assert figures["locked"] == 0 and "locked = 0" in captured.out
    assert "settling run: still outside 0.05 UI" in captured.err
    assert "run in lock: not run" in captured.out
    assert "dj_pp_ps" not in figures and "step_error_pct" not in figures


def test_ratio_from_environment(monkeypatch):
    from benches import lock as bench

    monkeypatch.delenv("ECHLOCK_RATIO", raising=False)
    assert bench.ratio_from_environment() == 18
    monkeypatch.setenv("ECHLOCK_RATIO", "12")
    assert bench.ratio_from_environment() == 12
    for text in ("11", "19", "twelve", "12.5"):
        monkeypatch.setenv("ECHLOCK_RATIO", text)
        with pytest.raises(bench.RunFailed):
            bench.ratio_from_environment()


def test_block_cpu_and_noiseless_parameters(tmp_path):
    import json
    from benches import lock as bench

    path = tmp_path / "blocks.json"
    decks = {"dco_fit": 100.5, "sampler": 20.0, "dco_isf": 12.0, "dco_noise": 30.5, "dtc_noise": 7.5}
    path.write_text(json.dumps({"information": {"cpu_s": decks}}))
    assert bench.block_cpu(path) == pytest.approx(170.5)
    for cpu in ({"dco_fit": 100.5, "sampler": 20.0}, dict(decks, sampler="x"), dict(decks, dco_fine_span=3),
                dict(decks, dco_fit=-1)):
        path.write_text(json.dumps({"information": {"cpu_s": cpu}}))
        with pytest.raises(bench.RunFailed):
            bench.block_cpu(path)
    with pytest.raises(bench.RunFailed):
        bench.block_cpu(tmp_path / "missing.json")
    # the power bench runs the two decks without noise, and the lock bench's set fails there
    path.write_text(json.dumps({"information": {"cpu_s": {"dco_fit": 100.5, "sampler": 20.0}}}))
    assert bench.block_cpu(path, bench.NOISELESS_DECKS) == pytest.approx(120.5)
    with pytest.raises(bench.RunFailed):
        bench.block_cpu(path)
    path.write_text(json.dumps({"information": {"cpu_s": decks}}))
    with pytest.raises(bench.RunFailed):
        bench.block_cpu(path, bench.NOISELESS_DECKS)

    # the measured noise is taken out, and the caller's parameters keep it
    measured = {"dco": {}, "sampler": {}, "noise": dict(MEASURED_NOISE)}
    parameters = bench.noiseless(measured)
    assert parameters["noise"]["white_dbc_1mhz"] < -250 and parameters["noise"]["sources"] == {}
    assert measured["noise"] == MEASURED_NOISE and parameters["dco"] is measured["dco"]
    for unusable in (parameters, {"dco": {}, "sampler": {}}, dict(measured, noise=None), None):
        with pytest.raises(bench.RunFailed):
            bench.noiseless(unusable)


def test_plot_of_a_faked_run(monkeypatch, tmp_path):
    import subprocess

    bench, parameters, replay, _ = fake_bench(monkeypatch, tmp_path)
    bench.run(tmp_path / "run", "h.sp", "n.sp", 0.7, parameters, replay)
    script = Path(__file__).resolve().parent.parent / "scripts" / "plot_lock.py"
    done = subprocess.run([sys.executable, str(script), str(tmp_path / "run"), "--ratio", "12",
                           "--output", str(tmp_path / "lock.png")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "lock.png").stat().st_size > 10000
    (tmp_path / "run" / "locked" / "replay.txt").write_text("0 0.1\n")
    done = subprocess.run([sys.executable, str(script), str(tmp_path / "run"), "--output", str(tmp_path / "bad.png")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "bad.png").exists()


def test_largest_f_step_known_pairs(tmp_path):
    from echlock.lock import largest_f_step, pair_step

    assert pair_step(64, 2) == pytest.approx(0.5078125)
    assert pair_step(192, 16) == pytest.approx(1.5625)
    flips = 25.0 + np.where(np.arange(40) % 3 == 0, pair_step(64, 2), 0.0)
    trace, ref = f_trace(tmp_path / "trace.txt", flips)
    assert largest_f_step(trace, ref, 0, 40) == pytest.approx(pair_step(64, 2), abs=1e-4)
    assert largest_f_step(trace, ref, 1, 3) == 0.0
    with pytest.raises(ValueError):
        largest_f_step(trace, ref, 0, 41)
    with pytest.raises(ValueError):
        largest_f_step({"time_ps": trace["time_ps"]}, ref, 0, 10)


def test_replay_at_the_lock_pair_gears_down_on_time():
    from echlock import model
    from echlock.plant import typed_in_parameters

    parameters = typed_in_parameters()
    band = model.nearest_band(parameters, 18)
    placed = model.centred(parameters, band, 20.3, 18)
    start = {"ratio": 18, "band": band, "fine": 20.3, "k_p": 192, "k_i": 16, "m": 8, "threshold": 6,
             "w_start": 16, "initial_phase_ui": -0.3, "dco_code": 20,
             "dco_frequency_hz": 1 / model.dco_period(placed, band, 20), "cycles": 260}
    geared = np.asarray(model.replay(placed, start))
    held = np.asarray(model.replay(placed, dict(start, k_p_lock=192, k_i_lock=16)))

    # decisions one-sided over the walk back and over the integral path's overshoot
    signs = np.where(geared < 0, -1, 1)
    turns = np.flatnonzero(np.diff(signs)) + 1
    assert signs[0] == -1 and 20 < turns[0] < turns[1] - 20

    # balanced from the first edge whose 16 decisions stay within 6 over both 64-cycle waits
    sums = np.convolve(signs, np.ones(16, dtype=int))[15:signs.size]
    balanced = 15 + next(k for k in range(sums.size) if np.all(np.abs(sums[k:k + 128]) <= 6))
    assert balanced > turns[1]

    # the same run until the lock pair comes in, 128 updates after that (they part at edge 193 here)
    moved = int(np.flatnonzero(geared != held)[0])
    assert balanced + 128 < moved <= balanced + 132
    assert np.max(np.abs(np.diff(geared)[moved + 10:])) < np.max(np.abs(np.diff(held)[moved + 10:]))


def test_step_response_error_known_answer():
    from echlock.lock import step_response_error_pct

    hold = slice(0, 32)
    response = slice(40, 60)
    base = 0.01 * (np.arange(60) % 2)
    measured = base + np.where(np.arange(60) >= 40, -0.1 * 0.8 ** (np.arange(60) - 40), 0.0)
    assert step_response_error_pct(measured, measured + 0.3, hold, response, 0.1) == pytest.approx(0.0, abs=1e-9)
    # a replay that recovers half as fast differs most one edge after the step
    slower = base + np.where(np.arange(60) >= 40, -0.1 * 0.9 ** (np.arange(60) - 40), 0.0)
    expected = 100 * np.max(np.abs(0.8 ** np.arange(20) - 0.9 ** np.arange(20)))
    assert step_response_error_pct(measured, slower, hold, response, 0.1) == pytest.approx(expected)
    assert step_response_error_pct(slower, measured, hold, response, -0.1) == pytest.approx(expected)
    # a difference before the step is not searched
    early = measured.copy()
    early[35] += 0.05
    assert step_response_error_pct(measured, early, slice(0, 32), response, 0.1) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("arguments", [
    (np.zeros(60), np.zeros(59), slice(0, 32), slice(40, 60), 0.1),
    (np.zeros(60), np.zeros(60), slice(0, 32), slice(40, 61), 0.1),
    (np.zeros(60), np.zeros(60), slice(0, 32), slice(40, None), 0.1),
    (np.zeros(60), np.zeros(60), (0, 32), slice(40, 60), 0.1),
    (np.zeros(60), np.zeros(60), slice(0, 32), slice(40, 60), 0.0),
    (np.full(60, np.nan), np.zeros(60), slice(0, 32), slice(40, 60), 0.1),
])
def test_step_response_error_bad_input(arguments):
    from echlock.lock import step_response_error_pct

    with pytest.raises(ValueError):
        step_response_error_pct(*arguments)


def test_reference_source_steps_later():
    from benches import lock as bench

    t_ref, shift = 3.2e-9, 0.1 / (18 * F_REF)
    assert bench.reference_source(t_ref, 40e-9).startswith("pulse(0 {vdd} 3.200000e-09 2.000e-11")
    text = bench.reference_source(t_ref, 40e-9, (5, shift))
    values = np.array([float(word) for word in text[4:-1].replace("+", " ").replace("{vdd}", "1").split()])
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) > 0)
    rises = times[1:][(levels[1:] == 1) & (levels[:-1] == 0)] - 20e-12
    assert rises[:5] == pytest.approx(t_ref + np.arange(5) / F_REF)
    assert rises[5:] == pytest.approx(t_ref + np.arange(5, rises.size) / F_REF + shift)
    for step in ((0, shift), (5, 0.0), (5, 1.1e-9)):
        with pytest.raises(bench.RunFailed):
            bench.reference_source(t_ref, 40e-9, step)


def test_replay_takes_the_reference_step():
    from echlock import model
    from echlock.plant import typed_in_parameters

    parameters = typed_in_parameters()
    band = model.nearest_band(parameters, 18)
    placed = model.centred(parameters, band, 20.3, 18)
    start = {"ratio": 18, "band": band, "fine": 20.3, "k_p": 64, "k_i": 2, "m": 8, "threshold": 6,
             "w_start": 16, "initial_phase_ui": 0.0, "dco_code": 20,
             "dco_frequency_hz": 1 / model.dco_period(placed, band, 20), "cycles": 60}
    held = np.array(model.replay(placed, start))
    stepped = np.array(model.replay(placed, dict(start, step_edge=30, step_ui=0.1)))
    assert np.array_equal(held[:30], stepped[:30])
    assert stepped[30] - held[30] == pytest.approx(-0.1, abs=1e-9)
    # the loop pulls the phase back towards the lock point
    assert abs(stepped[-1] - held[-1]) < 0.05
    with pytest.raises(ValueError):
        model.replay(placed, dict(start, step_edge=60, step_ui=0.1))


class MatchRuns:
    """Start-up runs of a DCO that reaches 4.5 GHz at fine_lock on 1.8 MHz a code, against 2.1 MHz in the fit."""

    def __init__(self, fine_lock, offset_hz=0.0):
        self.fine_lock, self.offset_hz = fine_lock, offset_hz
        self.count, self.held = 1, []

    def frequency(self, code):
        return 4.5e9 + self.offset_hz + 1.8e6 * (code - self.fine_lock)

    def __call__(self, band, fine, periods=None):
        self.count += 1
        self.held.append((band, int(fine), periods))
        return 2.9e-9, 1 / self.frequency(int(fine))


@pytest.mark.parametrize("fine_lock, preset_code", [(22.97, 23), (39.62, 39), (39.62, 30), (62.4, 62)])
def test_match_lock_code_measures_both_codes_long(fine_lock, preset_code):
    # the preset's own run is short, so it is measured again even where it held the lock code
    from benches import lock as bench

    start = MatchRuns(fine_lock)
    preset = {"band": 96, "code": preset_code, "measured": 1 / 4.49e9,
              "periods": [1 / (4.4e9 + 2.1e6 * code) for code in range(64)]}
    fine, code, period, edge, slope = bench.match_lock_code(start, preset, fine_lock, 18)
    lower = min(int(fine_lock), 62)
    assert start.held == [(96, lower, bench.MATCH_PERIODS), (96, lower + 1, bench.MATCH_PERIODS)]
    assert code == lower and 1 / period == pytest.approx(start.frequency(code)) and edge == 2.9e-9
    assert slope == pytest.approx(1.8e6, rel=1e-6)
    assert start.frequency(code) + (fine - code) * slope == pytest.approx(4.5e9, abs=1.0)


def test_match_lock_code_out_of_reach():
    from benches import lock as bench

    # a DCO 5 MHz off the target at the lock code lies past the reach of one code
    preset = {"band": 96, "code": 47, "measured": 1 / 4.499e9, "periods": [1 / 4.5e9] * 64}
    with pytest.raises(bench.RunFailed):
        bench.match_lock_code(MatchRuns(47.3, offset_hz=-5e6), preset, 47.3, 18)
    with pytest.raises(bench.RunFailed):
        bench.match_lock_code(MatchRuns(47.3, offset_hz=5e6), preset, 47.3, 18)


def test_start_run_measures_past_its_last_edge(monkeypatch, tmp_path):
    from benches import lock as bench

    # a DCO that runs 0.45 % fast until 1.5 ns and at 4.5 GHz from there, with a pattern of
    # 0.13 ps on its edges every 3.6 periods, as at ss
    period = 1 / 4.5e9
    stops = []

    def ngspice(folder, deck):
        stop = float(re.search(r"\.tran \S+ (\S+)", deck)[1])
        stops.append(stop)
        times = np.append(np.arange(0, stop, period / 40), stop)
        phase = (times + 0.0045 * np.minimum(times, 1.5e-9)) / period + 0.0006 * np.sin(times / (0.573 * period))
        wave = 0.35 + 0.3 * np.sin(2 * np.pi * phase)
        columns = np.column_stack([times] + [wave] * 4)
        np.savetxt(folder / "waves.txt", columns, header="time v(clk_out) v(ref) v(early) v(xanalog.ck_smp)",
                   comments=" ")
        return 5.0

    monkeypatch.setattr(bench, "ngspice", ngspice)
    monkeypatch.setattr(bench, "compile_logic", lambda *arguments: None)
    start = bench.StartRuns(tmp_path, "h.sp", "n.sp", 0.7, ratio=18)
    short_edge, short_period = start(96, 22.0)
    long_edge, long_period = start(96, 22.0, periods=bench.MATCH_PERIODS)
    assert stops == pytest.approx([3e-9, 1.2e-9 + bench.MATCH_PERIODS * period])
    assert short_edge == pytest.approx(long_edge, abs=1e-14) and short_edge <= 3e-9
    assert abs(short_period / period - 1) > 4e-4
    assert abs(long_period / period - 1) < 1e-4
    assert start.count == 2 and start.seconds == 10.0


@pytest.mark.parametrize("scale", [32, 64, 153])
@pytest.mark.parametrize("corner, ratio, code", [
    ("tt", 18, 20.3), ("tt", 16, 12.3), ("ss", 18, 9.6), ("ff", 16, 15.0), ("tt", 12, 52.8)])
def test_settling_run_gears_down_before_its_hold_window(corner, ratio, code, scale):
    # presets where the model's gear shift came latest against the run's length, at the
    # servo's lowest scale, 1 and the highest that the model bench's rows show
    from benches import lock as bench
    from echlock import model
    from echlock.plant import typed_in_parameters

    parameters = typed_in_parameters(corner)
    band = model.nearest_band(parameters, ratio)
    placed = model.centred(parameters, band, code, ratio)
    slope = 1 / model.dco_period(placed, band, code + 0.5) - 1 / model.dco_period(placed, band, code - 0.5)
    cycles = bench.settling_cycles(slope, scale)
    hold_first = cycles - 1 - bench.HOLD_CYCLES
    start = bench.replay_start(ratio, band, code, bench.ACQUISITION_PAIR, -bench.LEAD_UI, int(code),
                               model.dco_period(placed, band, int(code)), cycles - bench.RESET_EDGES, scale)
    geared = np.asarray(model.replay(placed, start))
    held = np.asarray(model.replay(placed, dict(start, k_p_lock=192, k_i_lock=16)))
    moved = np.flatnonzero(geared != held)
    assert moved.size and moved[0] + bench.RESET_EDGES + bench.GEAR_MARGIN <= hold_first


# GAIN SCALE

@pytest.mark.parametrize("scale, k_p, k_i, bound", [
    (32, 32, 1.0, 0.25390625),      # half of 0.5078125 at a scale of 1
    (64, 64, 2.0, 0.5078125),
    (128, 128, 4.0, 1.015625),
    (57, 57, 1.78125, 0.45227051),  # K_I keeps the scale's fraction bits
])
def test_lock_pair_f_step_bound_at_a_scale(scale, k_p, k_i, bound):
    from benches import lock as bench
    from echlock.lock import pair_step

    pair = bench.scaled_pair(bench.LOCK_PAIR, scale)
    assert pair == {"K_P": k_p, "K_I": pytest.approx(k_i)}
    assert pair_step(pair["K_P"], pair["K_I"]) == pytest.approx(bound, abs=1e-8)


def test_scaled_pair_drops_only_k_p_fraction():
    from benches import lock as bench

    # 100 * 37 / 64 = 57.8 and 3 * 37 / 64 = 1.734375
    assert bench.scaled_pair({"K_P": 100, "K_I": 3}, 37) == {"K_P": 57, "K_I": 1.734375}
    assert bench.scaled_pair(bench.ACQUISITION_PAIR, 128) == {"K_P": 384, "K_I": 32.0}
    assert bench.scaled_pair(bench.ACQUISITION_PAIR, 32) == {"K_P": 96, "K_I": 8.0}
    for scale in (31, 256, 64.0, True, None):
        with pytest.raises(bench.RunFailed):
            bench.scaled_pair(bench.LOCK_PAIR, scale)


def test_pair_step_bad_input():
    from echlock.lock import pair_step

    for values in ((-64, 2), (64, -0.5), (64, math.nan), (True, 2), ("64", 2)):
        with pytest.raises(ValueError):
            pair_step(*values)


def test_settling_run_walks_at_the_scaled_gain():
    from benches import lock as bench

    # at 1 MHz a code K_P 192 walks 0.003 UI a cycle, so 0.30 UI times 1.5 takes 150 cycles
    fixed = bench.settling_cycles(1e6) - 150
    assert fixed == bench.FIRST_DECISION + bench.SIGN_WINDOW + bench.GEAR_CYCLES + bench.RESET_EDGES \
        + bench.GEAR_MARGIN + bench.HOLD_CYCLES
    assert bench.settling_cycles(1e6, 32) == fixed + 300
    assert bench.settling_cycles(1e6, 128) == fixed + 75
    assert bench.settling_cycles(1e6, 96) == fixed + 100


def compiled_parameters(monkeypatch, tmp_path, **arguments):
    from benches import lock as bench

    commands = []
    monkeypatch.setattr(bench.subprocess, "run", lambda command, check: commands.append(command))
    parameters = bench.compile_logic(tmp_path, 96, 22.97, 18, **arguments)
    overrides = [word for word in commands[0] if word.startswith("-P")]
    return parameters, dict(word[len("-Pcosim_loop."):].split("=") for word in overrides)


@pytest.mark.parametrize("scale", [32, 57, 128])
def test_compiled_logic_carries_the_scale(monkeypatch, tmp_path, scale):
    from benches import lock as bench

    parameters, overrides = compiled_parameters(monkeypatch, tmp_path, gains=bench.LOCK_PAIR, scale=scale)
    assert parameters["SCALE"] == scale and parameters["SERVO_ON"] == 0
    assert overrides["SCALE"] == str(scale) and overrides["SERVO_ON"] == "0"
    assert overrides["K_P"] == overrides["K_P_LOCK"] == "64" and overrides["K_I"] == overrides["K_I_LOCK"] == "2"
    _, overrides = compiled_parameters(monkeypatch, tmp_path)
    assert overrides["SCALE"] == "64" and overrides["SERVO_ON"] == "0"
    with pytest.raises(bench.RunFailed):
        bench.compile_logic(tmp_path, 96, 22.97, 18, scale=300)


TB_SCALE = """`timescale 1ps/1ps
module tb_scale;
  logic rst_n;
  logic ref_clk = 1'b0;
  logic [5:0] count = '0;
  wire [11:0] out_codes;
  wire [30:0] out_fine_high;
  wire [31:0] out_fine_low;
  wire [1:0] out_status;

  cosim_loop #(@PARAMETERS@) wrapper (
    .in_vec({rst_n, ref_clk, 1'b1, count}), .out_codes, .out_fine_high, .out_fine_low, .out_status
  );

  initial begin
    #1 rst_n = 1'b0;
    #219 rst_n = 1'b1;
    #3000;
    repeat (10) begin
      ref_clk = 1'b1;
      #150 count = count + 6'd18;
      #1850 ref_clk = 1'b0;
      #2000;
    end
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("scale", [32, 37, 128])
@pytest.mark.parametrize("pair", ["acquisition", "lock"])
def test_compiled_logic_steps_f_at_the_scaled_gains(monkeypatch, tmp_path, scale, pair):
    # the wrapper in manual mode loads the scale into both pairs, and the servo stays off
    import shutil
    import subprocess
    from benches import lock as bench

    gains = bench.ACQUISITION_PAIR if pair == "acquisition" else bench.LOCK_PAIR
    with monkeypatch.context() as patch:
        _, overrides = compiled_parameters(patch, tmp_path, gains=gains, scale=scale)
    listed = ", ".join(f".{name}({value})" for name, value in overrides.items())
    (tmp_path / "tb_scale.sv").write_text(TB_SCALE.replace("@PARAMETERS@", listed))
    sources = [str(bench.ROOT / "rtl" / name) for name in bench.RTL] + [str(tmp_path / "tb_scale.sv")]
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH")
    subprocess.run(["iverilog", "-g2012", "-s", "tb_scale", "-o", str(tmp_path / "tb.vvp"), *sources], check=True)
    subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], cwd=tmp_path, check=True, capture_output=True)
    f = [int(line.split()[1]) for line in (tmp_path / "loop_trace.txt").read_text().splitlines()]

    # the DCO ahead at every edge: the first update takes 64 K_P and K_I, the next K_I alone
    k_p, k_i = (gains["K_P"] * scale) >> 6, gains["K_I"] * scale
    assert f[5] - f[4] == -64 * k_p - k_i
    assert f[6] - f[5] == f[7] - f[6] == -k_i


@pytest.mark.parametrize("scale", [32, 128])
def test_bench_runs_at_the_servo_scale(monkeypatch, tmp_path, scale):
    from benches import lock as bench
    from echlock.lock import pair_step

    calls = {}
    bench, parameters, replay, _ = fake_bench(monkeypatch, tmp_path, scale=scale, calls=calls)
    figures = bench.run(tmp_path, "h.sp", "n.sp", 0.7, parameters, replay)
    assert figures["locked"] == 1

    # the scale at the presets, from the parameters with their measured noise
    (placed, ratio, band, code), = calls["scale"]
    assert placed is parameters and placed["noise"] == MEASURED_NOISE
    assert (ratio, band) == (18, figures["preset_band"]) and code == pytest.approx(figures["preset_fine"], abs=1e-3)

    # both runs and every replay at the scale, the replays from the unscaled pairs
    assert [(run["in_lock"], run["scale"]) for run in calls["runs"]] == [(False, scale), (True, scale)]
    slope = figures["preset_fine_slope_mhz"] * 1e6
    assert calls["runs"][0]["cycles"] == pytest.approx(bench.settling_cycles(slope, scale), abs=1)
    assert len(calls["replays"]) == 4 + bench.SPREAD_POINTS ** 2
    assert all(start["scale"] == scale and start.get("servo_enable", 0) == 0 for start in calls["replays"])
    assert {(start["k_p"], start["k_i"]) for start in calls["replays"]} == {(192, 16), (64, 2)}

    # printed gains and bounds at the scale
    assert figures["lock_scale"] == scale / 64
    assert figures["settle_k_p"] == 3 * scale and figures["settle_k_i"] == scale / 4
    assert figures["locked_k_p"] == scale and figures["locked_k_i"] == scale / 32
    bound = pair_step(scale, scale / 32)
    assert figures["hold_f_step_bound_codes"] == figures["locked_f_step_bound_codes"] == pytest.approx(bound, abs=1e-4)


@pytest.mark.parametrize("scale, f_step, locked", [(32, 0.2, 1), (32, 0.3, 0), (128, 0.9, 1), (128, 1.1, 0)])
def test_bench_in_lock_holds_the_f_step_of_the_scaled_pair(monkeypatch, tmp_path, capsys, scale, f_step, locked):
    # 0.254 codes at a scale of 0.5, 1.016 at 2
    bench, parameters, replay, _ = fake_bench(monkeypatch, tmp_path, scale=scale, locked_f_step=(f_step - 0.0005) / 2)
    figures = bench.run(tmp_path, "h.sp", "n.sp", 0.7, parameters, replay)
    assert figures["locked_f_step_codes"] == pytest.approx(f_step, abs=1e-4)
    assert figures["locked"] == locked
    if not locked:
        assert "more than the lock pair's" in capsys.readouterr().err


@pytest.mark.parametrize("noise", [None, "noiseless"])
def test_bench_needs_the_measured_noise(monkeypatch, tmp_path, noise):
    bench, parameters, replay, starts = fake_bench(monkeypatch, tmp_path)
    unusable = dict(parameters)
    if noise is None:
        del unusable["noise"]
    else:
        unusable["noise"] = dict(bench.NOISELESS)
    with pytest.raises(bench.RunFailed, match="noise"):
        bench.run(tmp_path, "h.sp", "n.sp", 0.7, unusable, replay)
    assert starts == []

