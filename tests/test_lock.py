import math

import numpy as np
import pytest

from echlock.lock import lock_figures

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
