import sys
import types
from pathlib import Path

import numpy as np
import pytest

from echlock import power
from echlock.lock import decisions_alternate

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7
T_REF = 4e-9


def grid(stop=100e-9, seed=1):
    """Uneven time points, as a transient run leaves them, with 0 and stop included."""
    steps = np.random.default_rng(seed).uniform(0.5e-12, 4e-12, int(stop / 1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# AVERAGE POWER

def test_known_average_power():
    time = grid()
    current = -(1e-3 + 0.8e-3 * np.sin(2 * np.pi * time / T_REF))
    voltage = np.full_like(time, VDD)
    # ten whole periods of the ripple, so only the mean is left
    assert power.average_power_mw(time, voltage, current, 20e-9, 60e-9) == pytest.approx(0.7, rel=1e-4)


def test_product_of_voltage_and_current():
    time = grid()
    voltage = VDD + 0.05 * np.sin(2 * np.pi * time / T_REF)
    current = -1e-3 * (1 + np.sin(2 * np.pi * time / T_REF))
    # the mean of the product, not the product of the means (0.7 mW)
    assert power.average_power_mw(time, voltage, current, 20e-9, 60e-9) == pytest.approx(0.725, rel=1e-4)


def test_window_excludes_the_current_outside():
    time = grid()
    inside = (time > 19.9e-9) & (time < 60.1e-9)
    current = np.where(inside, -1e-3, -5e-3)
    voltage = np.full_like(time, VDD)
    assert power.average_power_mw(time, voltage, current, 20e-9, 60e-9) == pytest.approx(0.7, rel=1e-9)
    # a window one cycle early or late takes 3.9 ns of the outside current
    assert power.average_power_mw(time, voltage, current, 16e-9, 56e-9) == pytest.approx(0.7 * 1.39, rel=1e-3)
    assert power.average_power_mw(time, voltage, current, 24e-9, 64e-9) == pytest.approx(0.7 * 1.39, rel=1e-3)


def test_window_ends_are_interpolated():
    time = np.array([0.0, 10e-9, 20e-9])
    current = np.array([0.0, -2e-3, -2e-3])
    voltage = np.full(3, 1.0)
    # from 5 ns the current ramps from 1 mA to 2 mA and holds
    assert power.average_power_mw(time, voltage, current, 5e-9, 15e-9) == pytest.approx(1.75)


def test_a_source_that_takes_power_fails():
    time = grid()
    voltage = np.full_like(time, VDD)
    with pytest.raises(ValueError, match="sign"):
        power.average_power_mw(time, voltage, np.full_like(time, 1e-3), 20e-9, 60e-9)
    with pytest.raises(ValueError):
        power.average_power_mw(time, voltage, np.zeros_like(time), 20e-9, 60e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 40e-9), (60e-9, 101e-9), (40e-9, 40e-9), (50e-9, 40e-9)])
def test_window_outside_the_waveform_fails(start, stop):
    time = grid()
    with pytest.raises(ValueError):
        power.average_power_mw(time, np.full_like(time, VDD), np.full_like(time, -1e-3), start, stop)


@pytest.mark.parametrize("damage", ["nan", "short", "order", "single"])
def test_garbled_waveform_fails(damage):
    time = grid()
    voltage = np.full_like(time, VDD)
    current = np.full_like(time, -1e-3)
    if damage == "nan":
        current[len(current) // 2] = np.nan
    elif damage == "short":
        current = current[:-1]
    elif damage == "order":
        time[10], time[11] = time[11], time[10]
    else:
        time, voltage, current = time[:1], voltage[:1], current[:1]
    with pytest.raises(ValueError):
        power.average_power_mw(time, voltage, current, 0.0, time[-1] if damage == "single" else 40e-9)


# SUPPLY TABLE

def table(stop=100e-9):
    time = grid(stop)
    columns = {"time": time}
    for number, block in enumerate(power.BLOCKS, start=1):
        columns[f"v(xanalog.vdd_{block})"] = np.full_like(time, VDD)
        columns[f"i(v.xanalog.vsupply_{block})"] = np.full_like(time, -number * 1e-4)
    return columns


def probes():
    return {block: (f"v(xanalog.vdd_{block})", f"i(v.xanalog.vsupply_{block})") for block in power.BLOCKS}


def test_each_block_reads_its_own_source():
    powers = power.supply_powers(table(), probes(), 20e-9, 60e-9)
    assert list(powers) == list(power.BLOCKS)
    for number, block in enumerate(power.BLOCKS, start=1):
        assert powers[block] == pytest.approx(number * 0.07, rel=1e-9)


def test_missing_column_fails():
    columns = table()
    del columns["i(v.xanalog.vsupply_counter)"]
    with pytest.raises(ValueError, match="counter"):
        power.supply_powers(columns, probes(), 20e-9, 60e-9)


def test_truncated_table_fails():
    with pytest.raises(ValueError, match="does not cover"):
        power.supply_powers(table(stop=50e-9), probes(), 20e-9, 60e-9)


# WINDOW

def edges(count=15, seed=2):
    jitter = np.random.default_rng(seed).uniform(-5e-12, 5e-12, count)
    return 3.27e-9 + np.arange(count) * T_REF + jitter


def test_window_of_ten_cycles():
    ref = edges()
    start, stop = power.window(ref, 4, 10)
    assert (start, stop) == (ref[4], ref[14])
    assert stop - start == pytest.approx(10 * T_REF, abs=20e-12)


def test_window_needs_its_closing_edge():
    with pytest.raises(ValueError, match="needs 15"):
        power.window(edges(14), 4, 10)


@pytest.mark.parametrize("first, cycles", [(-1, 10), (4, 0), (4.0, 10), (True, 10), (4, None)])
def test_window_bad_arguments(first, cycles):
    with pytest.raises(ValueError):
        power.window(edges(), first, cycles)


def test_window_rejects_unordered_edges():
    ref = edges()
    ref[5], ref[6] = ref[6], ref[5]
    with pytest.raises(ValueError):
        power.window(ref, 4, 10)


# DECISIONS

@pytest.mark.parametrize("decisions, alternate", [
    ([0, 1] * 5, True),
    ([1] * 8 + [0, 1], True),
    ([1] * 9 + [0], False),
    ([0] + [1] * 9, False),
    ([0] * 10, False),
    ([1] * 10, False),
])
def test_decisions_alternate(decisions, alternate):
    assert decisions_alternate(decisions) is alternate


@pytest.mark.parametrize("decisions", [[], [0, 2, 1], [[0, 1], [1, 0]]])
def test_decisions_garbled_fail(decisions):
    with pytest.raises(ValueError):
        decisions_alternate(decisions)


# SUPPLIES OF THE ANALOG TOP

def analog_text():
    return (ROOT / "cells" / "echlock_analog.sp").read_text()


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def test_each_block_on_its_own_source():
    text, found = power.split_supplies(analog_text())
    lines = joined(text)
    assert lines[0].split()[:4] == [".subckt", "echlock_power", "vdd", "vss"]
    assert lines[-1] == ".ends echlock_power"
    for block in power.BLOCKS:
        instance = next(line.split() for line in lines if line.split()[:1] == [f"x{block}"])
        assert instance[1] == f"vdd_{block}" and instance[-1] == block
        assert f"vsupply_{block} vdd_{block} vss pwl(0 0 20p {{vdd}})" in lines
        assert found[block] == (f"v(xanalog.vdd_{block})", f"i(v.xanalog.vsupply_{block})")
    assert sum("vdd" in line.split() for line in lines) == 1
    # the top's other devices stay as they are
    original = [line for line in joined(analog_text()) if line.startswith("Cw_")]
    assert original and all(line in lines for line in original)


@pytest.mark.parametrize("change", [
    ("* WIRES\n", "* WIRES\nCdecap vdd vss 1p\n"),
    ("xsampler vdd vss", "xsampler vss vdd"),
    ("xoutbuf vdd vss ck_out clk_out outbuf", ""),
    ("xoutbuf vdd vss ck_out clk_out outbuf", "xoutbuf vdd vss ck_out clk_out outbuf\nxoutbuf vdd vss ck_out clk_out outbuf"),
    ("xcounter vdd vss", "xcounter vdd vss ; spare\nxspare vdd vss"),
    (".subckt echlock_analog", ".subckt nokit"),
])
def test_analog_top_that_cannot_be_split_fails(change):
    text = analog_text()
    assert change[0] in text
    with pytest.raises(ValueError):
        power.split_supplies(text.replace(change[0], change[1], 1))


def test_deck_writes_the_probes():
    from benches import lock as bench

    columns = ["v(xanalog.vdd_dco)", "i(v.xanalog.vsupply_dco)"]
    deck = bench.loop_deck("header.sp", "cells.sp", 3.4e-9, 60e-9, VDD, probes=columns)
    assert "wrdata waves.txt v(clk_out) v(ref) v(early) v(xanalog.ck_smp) " + " ".join(columns) in deck


# LOGIC PART

def fake_logic(monkeypatch, result):
    module = types.ModuleType("benches.logic_power")
    module.measure = lambda results_dir, vcd, work_dir: result
    monkeypatch.setitem(sys.modules, "benches.logic_power", module)


def test_logic_part_is_read(tmp_path, monkeypatch):
    from benches import power as bench

    fake_logic(monkeypatch, {"logic_mw": 0.42, "source": "Liberty"})
    assert bench.logic_power(tmp_path / "results", tmp_path / "a.vcd", tmp_path / "logic") == (0.42, "Liberty")


def test_missing_logic_measurement_fails(tmp_path, monkeypatch):
    from benches import power as bench

    monkeypatch.setitem(sys.modules, "benches.logic_power", None)
    with pytest.raises(bench.BenchFailed, match="no logic power"):
        bench.logic_power(tmp_path, tmp_path / "a.vcd", tmp_path / "logic")


@pytest.mark.parametrize("result", [None, {}, {"logic_mw": 0.0, "source": "Liberty"},
                                    {"logic_mw": float("nan"), "source": "Liberty"},
                                    {"logic_mw": "0.4", "source": "Liberty"}, {"logic_mw": 0.4},
                                    {"logic_mw": 0.4, "source": " "}])
def test_unusable_logic_part_fails(tmp_path, monkeypatch, result):
    from benches import power as bench

    fake_logic(monkeypatch, result)
    with pytest.raises(bench.BenchFailed):
        bench.logic_power(tmp_path, tmp_path / "a.vcd", tmp_path / "logic")


def test_bench_fails_without_its_netlist(netlist_missing, monkeypatch):
    from benches import power as bench

    fake_logic(monkeypatch, {"logic_mw": 0.42, "source": "Liberty"})
    with pytest.raises(bench.BenchFailed, match="does not exist"):
        bench.main(["power.py"])
