import math

import pytest

from echlock.tuning import summarise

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
