import math

import pytest

from echlock.tuning import disordered_steps, fine_linearity, summarise

GHZ = 1e9

# smaller overlap and smaller fine span over band step at the second pair
LATE_LOW = [3.00 * GHZ, 3.30 * GHZ, 3.66 * GHZ]
LATE_HIGH = [3.40 * GHZ, 3.74 * GHZ, 4.10 * GHZ]

# smaller overlap and smaller fine span over band step at the first pair
EARLY_LOW = [3.00 * GHZ, 3.36 * GHZ, 3.60 * GHZ]
EARLY_HIGH = [3.40 * GHZ, 3.76 * GHZ, 4.00 * GHZ]


def test_worst_at_second_pair():
    result = summarise(LATE_LOW, LATE_HIGH, target_hz=3.38 * GHZ)
    assert result["fmin_ghz"] == pytest.approx(3.00)
    assert result["fmax_ghz"] == pytest.approx(4.10)
    assert result["overlap_min_pct"] == pytest.approx(100 * 0.08 / 0.44)
    assert result["overlap_min_band"] == 1
    assert result["fine_span_over_band_step"] == pytest.approx(0.44 / 0.36)
    assert result["fine_span_worst_band"] == 1
    assert result["disordered_bands"] == []


def test_worst_at_first_pair():
    result = summarise(EARLY_LOW, EARLY_HIGH, target_hz=3.8 * GHZ)
    assert result["fmax_ghz"] == pytest.approx(4.00)
    assert result["overlap_min_pct"] == pytest.approx(10.0)
    assert result["overlap_min_band"] == 0
    assert result["fine_span_over_band_step"] == pytest.approx(0.40 / 0.36)
    assert result["fine_span_worst_band"] == 0


def test_fine_step_at_band_nearest_middle():
    # 3.38 GHz lies in bands 0 and 1, nearer the middle of band 1
    result = summarise(LATE_LOW, LATE_HIGH, target_hz=3.38 * GHZ)
    assert result["band_at_target"] == 1
    assert result["fine_step_mhz"] == pytest.approx(440 / 63)

    # 3.31 GHz also lies in both, nearer the middle of band 0
    result = summarise(LATE_LOW, LATE_HIGH, target_hz=3.31 * GHZ)
    assert result["band_at_target"] == 0
    assert result["fine_step_mhz"] == pytest.approx(400 / 63)

    result = summarise(LATE_LOW, LATE_HIGH, target_hz=3.31 * GHZ, fine_units=126)
    assert result["fine_step_mhz"] == pytest.approx(200 / 63)


def test_default_target_is_4p5_ghz():
    low = [3.9 * GHZ, 4.3 * GHZ]
    high = [4.4 * GHZ, 4.9 * GHZ]
    result = summarise(low, high)
    assert result["band_at_target"] == 1
    assert result["fine_step_mhz"] == pytest.approx(600 / 63)


def test_gap_is_negative_overlap():
    result = summarise([3.0 * GHZ, 3.5 * GHZ], [3.4 * GHZ, 3.9 * GHZ], target_hz=3.2 * GHZ)
    assert result["overlap_min_pct"] == pytest.approx(-25.0)
    assert result["fine_span_over_band_step"] == pytest.approx(0.8)


def test_disordered_band_is_worst():
    low = [3.0 * GHZ, 2.9 * GHZ, 3.2 * GHZ]
    high = [3.4 * GHZ, 3.7 * GHZ, 3.6 * GHZ]
    result = summarise(low, high, target_hz=3.3 * GHZ)
    assert result["fmin_ghz"] == pytest.approx(2.9)
    assert result["fmax_ghz"] == pytest.approx(3.7)
    assert result["disordered_bands"] == [0]
    assert result["fine_span_worst_band"] == 0
    assert result["fine_span_over_band_step"] == 0.0
    assert math.isfinite(result["fine_span_over_band_step"])


def test_repeated_band_is_worst():
    low = [3.0 * GHZ, 3.3 * GHZ, 3.3 * GHZ]
    high = [3.4 * GHZ, 3.7 * GHZ, 3.75 * GHZ]
    result = summarise(low, high, target_hz=3.5 * GHZ)
    assert result["disordered_bands"] == [1]
    assert result["fine_span_worst_band"] == 1
    assert result["fine_span_over_band_step"] == 0.0


@pytest.mark.parametrize("low, high", [
    ([3.0e9, 3.3e9], [3.4e9]),
    ([3.0e9], [3.4e9]),
    ([], []),
    ([3.0e9, math.nan], [3.4e9, 3.7e9]),
    ([3.0e9, 3.3e9], [3.4e9, math.inf]),
    ([3.0e9, 3.3e9], [3.4e9, 3.3e9]),
    ([3.0e9, 3.3e9], [2.9e9, 3.7e9]),
    ([[3.0e9, 3.3e9]], [[3.4e9, 3.7e9]]),
])
def test_rejects_bad_table(low, high):
    with pytest.raises(ValueError):
        summarise(low, high, target_hz=3.35e9)


def test_rejects_target_outside_every_band():
    with pytest.raises(ValueError):
        summarise(LATE_LOW, LATE_HIGH)
    with pytest.raises(ValueError):
        summarise(LATE_LOW, LATE_HIGH, target_hz=2.9 * GHZ)


# BAND ORDER

def test_disordered_steps_at_either_end_of_the_fine_range():
    low = [3.0 * GHZ, 3.3 * GHZ, 3.6 * GHZ, 3.9 * GHZ]
    high = [3.4 * GHZ, 3.7 * GHZ, 4.0 * GHZ, 4.3 * GHZ]
    assert disordered_steps(low, high) == 0
    # band 2 falls below band 1 at fine 0 only, then at the top code only
    assert disordered_steps([3.0 * GHZ, 3.3 * GHZ, 3.29 * GHZ, 3.9 * GHZ], high) == 1
    assert disordered_steps(low, [3.4 * GHZ, 3.7 * GHZ, 3.69 * GHZ, 4.3 * GHZ]) == 1
    # a repeated frequency counts, and so does every step of a swapped pair
    assert disordered_steps([3.0 * GHZ, 3.3 * GHZ, 3.3 * GHZ, 3.9 * GHZ], high) == 1
    assert disordered_steps([3.3 * GHZ, 3.0 * GHZ, 3.6 * GHZ, 3.9 * GHZ],
                            [3.7 * GHZ, 3.4 * GHZ, 4.0 * GHZ, 4.3 * GHZ]) == 1
    assert disordered_steps(low[::-1], high[::-1]) == 3
    with pytest.raises(ValueError):
        disordered_steps(low, high[:-1])


# FINE LINEARITY

CODES = [0, 4, 9, 14, 19]


def test_fine_linearity_known_slopes():
    # 2, 1.5 and 0.5 MHz a code from code 4 on
    f = [4.300e9, 4.308e9, 4.318e9, 4.3255e9, 4.328e9]
    result = fine_linearity(CODES, f, first=4, last=19)
    assert result["ratio"] == pytest.approx(4.0)
    assert result["first_hz"] == pytest.approx(2e6)
    assert result["last_hz"] == pytest.approx(0.5e6)
    assert result["largest_code"] == 4 and result["smallest_code"] == 14


def test_fine_linearity_either_order_of_extremes():
    # the flat interval first and the steep one last gives the same ratio
    f = [4.300e9, 4.3025e9, 4.305e9, 4.3125e9, 4.3225e9]
    result = fine_linearity(CODES, f, first=4, last=19)
    assert result["ratio"] == pytest.approx(4.0)
    assert result["largest_code"] == 14 and result["smallest_code"] == 4
    # the interval after code 14 does not count up to code 14
    assert fine_linearity(CODES, f, first=4, last=14)["ratio"] == pytest.approx(3.0)


def test_fine_linearity_refuses_a_falling_curve():
    with pytest.raises(ValueError, match="code 9"):
        fine_linearity(CODES, [4.300e9, 4.308e9, 4.318e9, 4.317e9, 4.328e9], first=4, last=19)
    with pytest.raises(ValueError):
        fine_linearity(CODES[:3], [4.3e9, 4.31e9, 4.32e9], first=4, last=19)
    with pytest.raises(ValueError):
        fine_linearity(CODES, [4.3e9, 4.31e9, math.nan, 4.33e9, 4.34e9], first=4, last=19)
