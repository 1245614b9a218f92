"""The startup bench's figures on records with known answers."""
import math

import numpy as np
import pytest

from benches import startup
from echlock import waves

VDD = 0.7
T_EN = 2e-9


def record(f0=3e9, df=0.0, dv=0.0, tau_f=2e-9, tau_v=2e-9, v0=0.3, end=T_EN + 80e-9, step=2e-12):
    """en steps at T_EN; the ring's frequency is f0 (1 + df e^(-t/tau_f)) and vbp v0 + dv e^(-t/tau_v) after en."""
    t = np.arange(0, end + step / 2, step)
    after = np.clip(t - T_EN, 0, None)
    frequency = f0 * (1 + df * np.exp(-after / tau_f))
    phase = np.cumsum(frequency) * step
    phase -= np.interp(T_EN, t, phase)
    n1 = np.where(t > T_EN, VDD / 2 * (1 + np.sin(2 * np.pi * phase)), VDD)
    vbp = np.where(t > T_EN, v0 + dv * np.exp(-after / tau_v), VDD)
    en = np.clip((t - T_EN) / 20e-12 + 0.5, 0, 1) * VDD
    return {"time": t, "v(en)": en, "v(xdco.n1)": n1, "v(vbp)": vbp}


def window_time(f0):
    return startup.WINDOW / f0


def test_steady_ring_settles_at_once():
    values = startup.figures(record(), VDD)
    assert values["settle_ns"] < window_time(3e9) * 1e9 + 0.01
    assert values["final_ghz"] == pytest.approx(3.0, rel=1e-5)
    assert values["final_vbp"] == pytest.approx(0.3, abs=1e-6)
    assert values["search_error_ppm"] < 1


@pytest.mark.parametrize("sign", [1, -1])
def test_frequency_settling_time(sign):
    # 1 % off, tau 2 ns: a window's mean falls under 50 ppm near tau ln(0.01 / 50e-6) = 10.6 ns
    values = startup.figures(record(df=sign * 0.01, tau_f=2e-9), VDD)
    expected = 2e-9 * math.log(0.01 / 50e-6)
    assert abs(values["settle_ns"] * 1e-9 - expected) < 1.5 * window_time(3e9)
    assert values["settle_cycles"] == pytest.approx(values["settle_ns"] / 4)


def test_slower_settling_is_read_as_slower():
    fast = startup.figures(record(df=0.01, tau_f=2e-9), VDD)["settle_ns"]
    slow = startup.figures(record(df=0.01, tau_f=4e-9), VDD)["settle_ns"]
    assert slow > 1.7 * fast


def test_vbp_alone_sets_the_settling_time():
    # 5 mV off, tau 3 ns: under 0.5 mV near 3 ns ln 10 = 6.9 ns
    values = startup.figures(record(dv=5e-3, tau_v=3e-9), VDD)
    expected = 3e-9 * math.log(10)
    assert abs(values["settle_ns"] * 1e-9 - expected) < 1.5 * window_time(3e9)


@pytest.mark.parametrize("tau_f, tau_v", [(6e-9, 1e-9), (1e-9, 6e-9)])
def test_the_later_of_period_and_vbp_counts(tau_f, tau_v):
    both = startup.figures(record(df=0.01, dv=5e-3, tau_f=tau_f, tau_v=tau_v), VDD)["settle_ns"]
    period = startup.figures(record(df=0.01, tau_f=tau_f), VDD)["settle_ns"]
    level = startup.figures(record(dv=5e-3, tau_v=tau_v), VDD)["settle_ns"]
    # the frequency step moves the edges, so the windows of the three records differ by a little
    assert abs(both - max(period, level)) < window_time(3e9) * 1e9
    assert abs(period - level) > 2 * window_time(3e9) * 1e9


def test_slow_start_shows_at_the_search():
    # tau 30 ns: still 1e-3 off at 64 ns
    values = startup.figures(record(df=0.1, tau_f=30e-9), VDD)
    assert values["settle_cycles"] > 16
    assert values["search_error_ppm"] > 100


def test_short_record_fails():
    with pytest.raises(ValueError, match="ends at"):
        startup.figures(record(end=T_EN + 60e-9), VDD)


def test_missing_column_fails():
    table = record()
    del table["v(vbp)"]
    with pytest.raises(ValueError, match="no column"):
        startup.figures(table, VDD)


def test_enable_that_never_rises_fails():
    table = record()
    table["v(en)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="en rises 0 times"):
        startup.figures(table, VDD)


def test_ring_that_stops_fails():
    table = record()
    table["v(xdco.n1)"] = np.where(table["time"] > 10e-9, VDD, table["v(xdco.n1)"])
    with pytest.raises(ValueError, match="fewer than four windows"):
        startup.figures(table, VDD)


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert startup.main([str(tmp_path / "none.txt"), "--vdd", "0.7"]) == 1
    garbled = tmp_path / "startup.txt"
    garbled.write_text("time v(en) v(xdco.n1) v(vbp)\n0 0 0.7 x\n")
    assert startup.main([str(garbled), "--vdd", "0.7"]) == 1


def test_written_record_is_read_back(tmp_path, capsys):
    table = record(df=0.01)
    path = tmp_path / "startup.txt"
    names = ["time", "v(en)", "v(xdco.n1)", "v(vbp)"]
    lines = [" ".join(names)] + [" ".join(f"{table[n][i]:.16e}" for n in names) for i in range(table["time"].size)]
    path.write_text("\n".join(lines) + "\n")
    assert startup.main([str(path), "--vdd", "0.7"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_ns"]) == pytest.approx(startup.figures(waves.read_table(path), VDD)["settle_ns"], rel=1e-5)
