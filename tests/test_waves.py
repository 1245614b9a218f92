from pathlib import Path

import numpy as np
import pytest

from echlock import waves
from echlock.waves import crossings, read_table, window_frequencies

CASES = Path(__file__).parent / "cases"


# READ_TABLE

def test_read_table_ngspice_output():
    table = read_table(CASES / "rc_step.txt")
    assert list(table) == ["time", "v(in)", "v(out)"]
    time = table["time"]
    assert time.size == 77
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(2e-9)
    assert np.all(np.diff(time) > 0)
    assert table["v(in)"].max() == pytest.approx(0.7)

    # RC of 1 ns: the output reaches 1 - exp(-0.5) of the step 0.5 ns after the input settles
    late = np.argmin(np.abs(time - 0.61e-9))
    assert table["v(out)"][late] == pytest.approx(0.7 * (1 - np.exp(-0.5)), rel=0.05)


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_read_table_small(tmp_path):
    table = read_table(write(tmp_path, " time  v(a)\n 0.0  1.0\n 1e-9  -2.5e-1\n\n"))
    assert table["time"].tolist() == [0.0, 1e-9]
    assert table["v(a)"].tolist() == [1.0, -0.25]


def test_read_table_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "\n  \n",
    " time v(a)\n",
    " 0.0 1.0\n 1e-9 2.0\n",
    " time v(a)\n 0.0 1.0\n 1e-9 2.O\n",
    " time v(a)\n 0.0 1.0\n 1e-9 2.0 3.0\n",
    " time v(a)\n 0.0 1.0\n 1e-9\n",
    " time v(a)\n 0.0 1.0\n 1e-9 nan\n",
    " time v(a)\n 0.0 1.0\n 1e-9 2.0\n 1e-9 3.0\n",
    " time v(a)\n 0.0 1.0\n 2e-9 2.0\n 1e-9 3.0\n",
    " time v(a) time v(b)\n 0.0 1.0 0.0 2.0\n",
], ids=["empty", "blank", "header-only", "no-header", "garbled", "ragged-long",
        "ragged-short", "nan", "repeated-time", "decreasing-time", "two-scales"])
def test_read_table_rejects(tmp_path, text):
    with pytest.raises(ValueError):
        read_table(write(tmp_path, text))


# CROSSINGS

def test_crossings_sine():
    frequency = 1e9
    t = np.linspace(0, 3e-9, 3001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * frequency * t)
    rise = crossings(t, v, 0.35, "rise")
    fall = crossings(t, v, 0.35, edge="fall")
    assert rise == pytest.approx([1e-9, 2e-9], abs=1e-15)
    assert fall == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-15)

    # off the midpoint the sine rises at asin(0.5) / (2 pi f)
    rise = crossings(t, v, 0.35 + 0.175)
    assert rise[0] == pytest.approx(1 / 12 * 1e-9, abs=1e-14)


def test_crossings_trapezoid_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(t, v, 0.25, "rise").tolist() == [1.25]
    assert crossings(t, v, 0.25, "fall").tolist() == [4.75]
    assert crossings(t, v, 2.0).size == 0


def test_crossings_touch_gives_one_of_each():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.5, 0.0])
    assert crossings(t, v, 0.5, "rise").tolist() == [1.0]
    assert crossings(t, v, 0.5, "fall").tolist() == [1.0]


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0], [0.0, 1.0], "both"),
    ([0.0, 1.0], [0.0, 1.0], "Rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([], [], "rise"),
    ([0.0, 0.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0], [0.0, np.nan], "rise"),
])
def test_crossings_rejects(t, v, edge):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, edge)


# WINDOW_FREQUENCIES

def test_window_frequencies_ideal_train():
    period = 1 / 4.5e9
    edges = 1e-12 + period * np.arange(4500)
    starts = [0.0, 100e-9, 400e-9]
    stops = [100e-9, 400e-9, 1e-6]
    result = window_frequencies(edges, starts, stops)
    assert result.shape == (3,)
    assert np.allclose(result, 4.5e9, rtol=1e-6, atol=0)


def test_window_frequencies_two_trains():
    edges = np.concatenate([np.arange(10) * 1e-9, 20e-9 + np.arange(10) * 0.5e-9])
    result = window_frequencies(edges, [0.0, 20e-9], [15e-9, 30e-9])
    assert result == pytest.approx([1e9, 2e9], rel=1e-9)


def test_window_frequencies_needs_three_edges():
    edges = np.arange(10) * 1e-9
    with pytest.raises(ValueError):
        window_frequencies(edges, [0.0, 2.5e-9], [5e-9, 4.5e-9])
    with pytest.raises(ValueError):
        window_frequencies(edges, [20e-9], [30e-9])


@pytest.mark.parametrize("edges, starts, stops", [
    ([2.0, 1.0, 3.0, 4.0], [0.0], [5.0]),
    ([1.0, 2.0, 3.0, 4.0], [0.0, 1.0], [5.0]),
    ([1.0, 2.0, 3.0, 4.0], [5.0], [0.0]),
    ([1.0, 2.0, 3.0, 4.0], [], []),
    ([], [0.0], [5.0]),
])
def test_window_frequencies_rejects(edges, starts, stops):
    with pytest.raises(ValueError):
        window_frequencies(edges, starts, stops)


def test_levels_at_reads_a_known_pattern():
    t = np.linspace(0, 8e-9, 8001)
    pattern = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    v = 0.7 * pattern[np.minimum((t // 1e-9).astype(int), 7)]
    instants = np.arange(8) * 1e-9 + 0.5e-9
    assert list(waves.levels_at(t, v, instants, 0.35)) == list(pattern)
    assert list(waves.levels_at(t, 0.7 - v, instants, 0.35)) == list(1 - pattern)


def test_levels_at_rejects_instants_outside_the_record():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        waves.levels_at(t, np.zeros(11), [2e-9], 0.35)
    with pytest.raises(ValueError):
        waves.levels_at(t, np.zeros(10), [0.5e-9], 0.35)


def test_mean_over_a_ramp_and_a_step_window():
    t = np.linspace(0.0, 10.0, 11)
    # v = t: the mean over [2.5, 6.5] is 4.5, with both ends between samples
    assert waves.mean_over(t, t, 2.5, 6.5) == pytest.approx(4.5)
    # a level that doubles halfway through the window
    v = np.where(t < 5, 1.0, 2.0)
    assert waves.mean_over(t, v, 6.0, 8.0) == pytest.approx(2.0)
    assert waves.mean_over(t, v, 0.0, 4.0) == pytest.approx(1.0)


def test_mean_over_outside_the_record_fails():
    t = np.linspace(0.0, 10.0, 11)
    with pytest.raises(ValueError, match="outside the record"):
        waves.mean_over(t, t, -1.0, 5.0)
    with pytest.raises(ValueError, match="outside the record"):
        waves.mean_over(t, t, 6.0, 5.0)
