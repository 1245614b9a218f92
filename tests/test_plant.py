import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from echlock.plant import Plant, period_table, typed_in_parameters  # noqa: E402


@pytest.mark.parametrize("corner, low, high, step, overlap", [
    ("tt", 1.957e9, 7.829e9, 1.80e6, 0.403),
    ("ss", 1.442e9, 5.822e9, 2.09e6, 0.287),
    ("ff", 2.526e9, 10.18e9, 1.62e6, 0.495),
])
def test_typed_in_figures(corner, low, high, step, overlap):
    table = period_table(typed_in_parameters(corner)["dco"])
    frequency = 1 / table
    assert frequency[0, 0] == pytest.approx(low, rel=1e-9)
    assert frequency[127, 63] == pytest.approx(high, rel=1e-9)
    # bands rise with the band code, fine codes with the fine code
    assert np.all(np.diff(frequency[:, 0]) > 0) and np.all(np.diff(frequency, axis=1) > 0)
    band = int(np.argmin(abs(frequency[:, 32] - 4.5e9)))
    span = table[band, 0] - table[band, 63]
    assert 4.5e9 ** 2 * span / 63 == pytest.approx(step, rel=1e-6)
    # least overlap at the MSB carry, less than at any other step
    steps = table[:-1, 0] - table[1:, 0]
    overlaps = 1 - steps / span
    assert overlaps.min() == pytest.approx(overlap, rel=1e-6)
    assert int(np.argmin(overlaps)) == 63
    # slope near code 16 against near code 60
    slope = -np.diff(table[band])
    assert slope[15:17].mean() / slope[59:61].mean() == pytest.approx(2.4, rel=0.05)


def test_bad_fine_codes_fail():
    params = typed_in_parameters("tt")
    params["dco"]["fine_codes"] = params["dco"]["fine_codes"][:-1]
    with pytest.raises(ValueError):
        period_table(params["dco"])
    params = typed_in_parameters("tt")
    params["dco"]["fine_codes"][-1] = 60
    with pytest.raises(ValueError):
        period_table(params["dco"])


def locked_plant(ratio, lead_ui):
    """A noiseless plant whose DCO runs at exactly ratio times the reference."""
    params = typed_in_parameters("tt")
    plant = Plant(params, ratio, noise=False, phase_ui=lead_ui)
    plant.cycles = [[float(ratio)] * 64 for _ in range(128)]
    return plant


def test_count_and_early_at_the_lock_point():
    plant = locked_plant(15, 0.1)
    counts, earlies = [], []
    for _ in range(6):
        early, count = plant.step(80, 30)
        counts.append(count)
        earlies.append(early)
    assert np.all(np.diff(counts) % 64 == 15)
    # DCO edge before the sampling instant: early
    assert set(earlies) == {1}
    plant = locked_plant(15, -0.1)
    assert {plant.step(80, 30)[0] for _ in range(4)} == {0}


def test_count_boundary_half_a_period_from_the_lock_point():
    # sampling instant 0.45 cycles after a DCO edge: the capture at the edge
    # before it is still below the half-cycle boundary
    delay_cycles = 14.7e-12 * 18 * 250e6
    below = locked_plant(18, 0.45)
    above = locked_plant(18, 0.55 + delay_cycles)
    assert (above.pins()[1] - below.pins()[1]) % 64 == 1


def test_one_step_latency_and_a_jump():
    plant = locked_plant(12, 0.2)
    first = plant.pins()
    assert plant.step(80, 30) == first
    plant.jump(3.0)
    counts = [plant.step(80, 30)[1] for _ in range(3)]
    # the capture after the jump shows it, and the one after that is back to N
    assert (counts[0] - first[1]) % 64 == 12
    assert (counts[1] - counts[0]) % 64 == 15
    assert (counts[2] - counts[1]) % 64 == 12


def test_faster_dco_counts_more():
    params = typed_in_parameters("tt")
    table = period_table(params["dco"])
    plant = Plant(params, 18, noise=False)
    counts = [plant.step(127, 63)[1] for _ in range(65)]
    total = sum((b - a) % 64 for a, b in zip(counts, counts[1:]))
    assert total == pytest.approx(64 * 4e-9 / table[127, 63], abs=1)


def test_noise_is_seeded():
    params = typed_in_parameters("ss")
    runs = []
    for _ in range(2):
        plant = Plant(params, 18, seed=9, phase_ui=0.01)
        runs.append([plant.step(115, 20) for _ in range(300)])
    assert runs[0] == runs[1]


@pytest.mark.parametrize("fraction", [0.03, -0.01])
def test_frequency_step_moves_the_count(fraction):
    plant = locked_plant(15, 0.1)
    plant.step_frequency(fraction)
    start = plant.phase
    for _ in range(64):
        plant.step(80, 30)
    assert plant.phase - start == pytest.approx(64 * 15 * (1 + fraction), rel=1e-12)
    assert plant.period(80, 30) == pytest.approx(plant.table[80, 30] / (1 + fraction), rel=1e-12)


def test_frequency_steps_compound():
    plant = locked_plant(15, 0.1)
    plant.step_frequency(0.03)
    plant.step_frequency(-0.03)
    assert plant.frequency_shift == pytest.approx(1.03 * 0.97 - 1, abs=1e-15)


@pytest.mark.parametrize("fraction", [float("nan"), 3.0, -1.0])
def test_garbled_frequency_step_fails(fraction):
    with pytest.raises(ValueError):
        locked_plant(15, 0.1).step_frequency(fraction)
