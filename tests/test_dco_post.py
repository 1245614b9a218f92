import numpy as np
import pytest

from benches import dco_post

VDD = 0.7


def write_table(path, f_low, f_high, swap_point=None):
    """A drive and clock record laid out as the dco bench writes it."""
    points = dco_post.POINTS
    step = 2e-12
    t = np.arange(0, dco_post.T_START + points * dco_post.T_POINT + step, step)
    index = np.clip(((t - dco_post.T_START) // dco_post.T_POINT).astype(int), 0, points - 1)
    if swap_point is not None:
        index = np.where(index == swap_point, swap_point + 1, index)
    band = index // 2
    high = index % 2 == 1
    frequency = np.where(high, f_high[band], f_low[band])
    phase = np.cumsum(frequency) * step
    clock = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    columns = [t, clock] + [VDD * ((band >> b) & 1) for b in range(7)] + [VDD * high]
    names = ["time", "v(ck_out)"] + [f"v(band{b})" for b in range(7)] + ["v(fine)"]
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(columns), fmt="%.12e")


@pytest.fixture(scope="module")
def bands():
    f_low = 2.0e9 + 30e6 * np.arange(128)
    return f_low, f_low + 45e6


def test_known_table(tmp_path, bands):
    f_low, f_high = bands
    write_table(tmp_path / "dco_tuning.txt", f_low, f_high)
    low, high = dco_post.tuning_table(tmp_path / "dco_tuning.txt")
    assert np.allclose(low, f_low, rtol=2e-4)
    assert np.allclose(high, f_high, rtol=2e-4)


def test_codes_out_of_order_fail(tmp_path, bands):
    f_low, f_high = bands
    write_table(tmp_path / "dco_tuning.txt", f_low, f_high, swap_point=40)
    with pytest.raises(ValueError, match="point 40"):
        dco_post.tuning_table(tmp_path / "dco_tuning.txt")


def test_missing_or_short_record_fails(tmp_path, bands):
    with pytest.raises(ValueError):
        dco_post.tuning_table(tmp_path / "absent.txt")
    f_low, f_high = bands
    write_table(tmp_path / "dco_tuning.txt", f_low, f_high)
    lines = (tmp_path / "dco_tuning.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError, match="short of"):
        dco_post.tuning_table(tmp_path / "short.txt")
