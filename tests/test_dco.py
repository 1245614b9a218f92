import re

import numpy as np
import pytest

from benches import dco
from echlock import blocks, tuning

VDD = 0.7
STEP = 1e-12
SETTLE = 0.25e-9

# two bands of the table and part of the sweep band, with known frequencies
POINTS = [(5, 0), (5, 63), (96, 0), (96, 4), (96, 9), (96, 63), (97, 0), (97, 63)]
FREQUENCIES = np.array([2.10e9, 2.15e9, 4.20e9, 4.21e9, 4.23e9, 4.35e9, 4.24e9, 4.38e9])


def record(points, frequencies, swap=None):
    """Columns of a worker's record: a sine on n1 at each point's frequency and the drives."""
    starts, stops = dco.point_times(points)
    t = np.arange(0, stops[-1] + STEP, STEP)
    index = np.clip(np.searchsorted(starts, t, side="right") - 1, 0, len(points) - 1)
    phase = np.cumsum(np.asarray(frequencies)[index]) * STEP
    driven = list(points)
    if swap is not None:
        driven[swap], driven[swap + 1] = driven[swap + 1], driven[swap]
    band_levels, fine_levels = dco.code_levels(driven)
    columns = {"time": t, dco.TAP: VDD / 2 * (1 + np.sin(2 * np.pi * phase))}
    for bit, levels in enumerate(band_levels):
        columns[f"v(band{bit})"] = VDD * np.array(levels)[index]
    for group, levels in enumerate(fine_levels):
        columns[f"v(g{group})"] = VDD * np.array(levels)[index]
    return columns


def write_record(path, columns, rows=None):
    data = np.column_stack(list(columns.values()))[:rows]
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, data, fmt="%.12e")


def fake_ngspice(monkeypatch, write):
    """Stand in for ngspice: write(folder) leaves the record, if any."""
    def run(folder, deck, name, done, niceness=0):
        assert "@" not in deck
        # the table's runs yield to the lock bench's
        assert niceness > 0
        write(folder)
        return 5.0
    monkeypatch.setattr(blocks, "ngspice", run)


# SCHEDULE AND DRIVES

def test_table_holds_every_point_once():
    points = dco.table_points()
    assert len(points) == 2 * 128 + len(dco.SWEEP_CODES) - 2
    assert sorted(point for point in points if point[1] in (0, 63)) == [(band, code) for band in range(128) for code in (0, 63)]
    assert [code for band, code in points if band == dco.SWEEP_BAND] == dco.SWEEP_CODES
    assert dco.SWEEP_CODES[:3] == [0, 4, 9] and dco.SWEEP_CODES[-2:] == [59, 63]
    assert sorted(dco.table_points(sweep=False)) == [(band, code) for band in range(128) for code in (0, 63)]


def test_every_change_in_the_table_is_small():
    points = dco.table_points()
    for (band, fine), (last_band, last_fine) in zip(points[1:], points):
        flipped = band ^ last_band
        assert (fine == last_fine and bin(flipped).count("1") == 1) or (flipped == 0 and 0 < fine - last_fine <= 5)


def test_settling_time_follows_the_change():
    points = [(5, 0), (4, 0), (6, 0), (70, 0), (6, 0), (6, 4), (6, 63), (7, 63), (7, 0), (0, 0), (63, 0), (64, 0),
              (63, 0)]
    settles = dco.settle_times(points)
    connect, disconnect = dco.SETTLE_CONNECT, dco.SETTLE_DISCONNECT
    assert list(settles) == [dco.SETTLE_FIRST, connect[0], disconnect[1], disconnect[6], connect[6],
                             dco.SETTLE_FINE_STEP, dco.SETTLE_OTHER, disconnect[0], dco.SETTLE_OTHER,
                             dco.SETTLE_OTHER, dco.SETTLE_OTHER, dco.SETTLE_CARRY, dco.SETTLE_OTHER]
    assert dco.SETTLE_CARRY > max(connect)
    assert all(up <= down for up, down in zip(disconnect, connect))


def test_split_balances_the_runs_and_keeps_bands_whole():
    points = dco.table_points()
    bounds = (560e-12, 135e-12)
    plans = dco.split(points, dco.WORKERS, bounds)
    assert len(plans) == dco.WORKERS
    assert [point for plan in plans for point in plan] == points
    assert all(plan[0][0] != before[-1][0] for before, plan in zip(plans, plans[1:]))
    lengths = [dco.point_times(plan, bounds)[1][-1] for plan in plans]
    assert max(lengths) < 1.1 * np.mean(lengths)
    with pytest.raises(ValueError):
        dco.split([(0, 0), (0, 63), (1, 0)], 3, bounds)


def test_every_point_holds_its_periods():
    bounds = (560e-12, 135e-12)
    points = dco.table_points()
    starts, stops = dco.point_times(points, bounds)
    windows = stops - starts - dco.settle_times(points)
    slowest = 560e-12 - 425e-12 * np.array([band for band, _ in points]) / 127
    sweep = np.array([band == dco.SWEEP_BAND for band, _ in points])
    assert np.allclose(windows[~sweep], np.maximum(dco.MIN_WINDOW, 1.7 * slowest[~sweep]))
    assert np.allclose(windows[sweep], 3.05 * slowest[sweep])
    assert windows[points.index((0, 0))] == pytest.approx(952e-12)
    assert starts[0] == pytest.approx(dco.START_TIME) and np.allclose(starts[1:], stops[:-1], rtol=0, atol=1e-18)


def test_fine_groups_are_a_thermometer():
    _, fine_levels = dco.code_levels([(0, code) for code in dco.SWEEP_CODES])
    levels = np.array(fine_levels)
    assert levels.shape == (13, len(dco.SWEEP_CODES))
    assert list(levels.sum(axis=0)) == list(range(len(dco.SWEEP_CODES)))
    with pytest.raises(ValueError):
        dco.code_levels([(0, 5)])
    with pytest.raises(ValueError):
        dco.code_levels([(128, 0)])


# PERIOD MEASURE

def ring(period, duty=0.42, ramp=30e-12, delay=0.13e-9, stop=4e-9, step=1e-12):
    """n1 of a ring with straight ramps: rises at delay + k * period, falls duty later."""
    t = np.arange(0, stop, step)
    phase = ((t - delay) / period) % 1 * period
    corners = [0, ramp / 2, duty * period - ramp / 2, duty * period + ramp / 2, period - ramp / 2, period]
    levels = [VDD / 2, VDD, VDD, 0, 0, VDD / 2]
    return {"time": t, dco.TAP: np.interp(phase, corners, levels)}


@pytest.mark.parametrize("periods", [1.6, 1.7, 2.05])
@pytest.mark.parametrize("offset", np.arange(0, 1, 0.125))
def test_short_windows_read_the_period(periods, offset):
    period = 317e-12
    table = ring(period)
    start = 0.2e-9 + offset * period
    stop = start + SETTLE + periods * period
    measured = blocks.point_periods(table, [start], [stop], VDD, tap=dco.TAP, settle=SETTLE)
    assert measured[0] == pytest.approx(period, rel=1e-5)


def test_each_polarity_arrangement_is_met():
    period, duty, delay = 317e-12, 0.42, 0.13e-9
    table = ring(period, duty, delay=delay)
    found = set()
    for offset in np.arange(0, 1, 0.01):
        start = delay + (3 + offset) * period - SETTLE
        stop = start + SETTLE + 1.6 * period
        inside = [sum(start + SETTLE <= edge < stop for edge in delay + first + period * np.arange(12))
                  for first in (0, duty * period)]
        found.add(tuple(inside))
        assert blocks.point_periods(table, [start], [stop], VDD, tap=dco.TAP, settle=SETTLE)[0] == pytest.approx(period, rel=1e-5)
    assert found == {(2, 1), (1, 2), (2, 2)}


def test_one_edge_of_each_polarity_fails():
    period, delay = 317e-12, 0.13e-9
    table = ring(period, delay=delay)
    start = delay + 3.1 * period - SETTLE
    stop = start + SETTLE + 0.9 * period
    with pytest.raises(ValueError, match="point 0"):
        blocks.point_periods(table, [start], [stop], VDD, tap=dco.TAP, settle=SETTLE)


def test_settling_time_is_left_out():
    early, late, switch, settle = 250e-12, 300e-12, 2e-9, 0.25e-9
    table = ring(early, delay=0.0)
    table[dco.TAP] = np.where(table["time"] < switch, table[dco.TAP], ring(late, delay=switch)[dco.TAP])
    start = switch - 0.2e-9
    stop = start + settle + 1.7 * late
    assert blocks.point_periods(table, [start], [stop], VDD, tap=dco.TAP, settle=settle)[0] == pytest.approx(late, rel=1e-5)
    assert blocks.point_periods(table, [start], [stop], VDD, tap=dco.TAP, settle=0)[0] != pytest.approx(late, rel=1e-2)


def test_known_frequencies():
    frequencies = dco.point_frequencies(record(POINTS, FREQUENCIES), POINTS, VDD)
    assert np.allclose(frequencies, FREQUENCIES, rtol=1e-4)


def test_swapped_drive_fails():
    with pytest.raises(ValueError, match="point 3"):
        dco.point_frequencies(record(POINTS, FREQUENCIES, swap=3), POINTS, VDD)


def test_worker_reads_its_record(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, lambda folder: write_record(folder / "dco.txt", record(POINTS, FREQUENCIES)))
    frequencies, seconds, step = dco.run_worker(tmp_path, "h.sp", "n.sp", VDD, POINTS)
    assert np.allclose(frequencies, FREQUENCIES, rtol=1e-4)
    assert seconds == 5.0 and step == dco.STEPS[0]


def test_missing_short_or_garbled_record_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, lambda folder: None)
    with pytest.raises(blocks.RunFailed, match="no such file"):
        dco.run_worker(tmp_path, "h.sp", "n.sp", VDD, POINTS)

    columns = record(POINTS, FREQUENCIES)
    half = columns["time"].size // 2
    fake_ngspice(monkeypatch, lambda folder: write_record(folder / "dco.txt", columns, rows=half))
    with pytest.raises(blocks.RunFailed, match="stopped at"):
        dco.run_worker(tmp_path, "h.sp", "n.sp", VDD, POINTS)

    def garbled(folder):
        write_record(folder / "dco.txt", columns)
        lines = (folder / "dco.txt").read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        (folder / "dco.txt").write_text("\n".join(lines) + "\n")
    fake_ngspice(monkeypatch, garbled)
    with pytest.raises(blocks.RunFailed, match="not a number"):
        dco.run_worker(tmp_path, "h.sp", "n.sp", VDD, POINTS)


def test_stale_record_is_not_read(tmp_path, monkeypatch):
    write_record(tmp_path / "dco.txt", record(POINTS, FREQUENCIES))
    fake_ngspice(monkeypatch, lambda folder: None)
    with pytest.raises(blocks.RunFailed):
        dco.run_worker(tmp_path, "h.sp", "n.sp", VDD, POINTS)


def test_bench_fails_without_its_netlist(netlist_missing, capsys):
    assert dco.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# TABLE

def test_assemble_sorts_points_by_band():
    f_low = 2e9 + 30e6 * np.arange(128)
    plans = dco.split(dco.table_points(), dco.WORKERS, (560e-12, 135e-12))
    sweep = {code: 4.3e9 + 2e6 * code for code in dco.SWEEP_CODES}
    values = [[sweep[code] if band == dco.SWEEP_BAND else f_low[band] + 50e6 * (code == 63)
               for band, code in points] for points in plans]
    low, high, swept = dco.assemble(plans[::-1], values[::-1])
    assert np.array_equal(low[:96], f_low[:96]) and np.array_equal(high[:96], f_low[:96] + 50e6)
    assert list(swept) == [sweep[code] for code in dco.SWEEP_CODES]
    with pytest.raises(ValueError, match="missing"):
        dco.assemble(plans[:3], values[:3])
    with pytest.raises(ValueError, match="twice"):
        dco.assemble(plans + plans[:1], values + values[:1])


def test_tuning_file_round_trip(tmp_path):
    f_low = 2e9 + 30e6 * np.arange(128)
    tuning.write_table(tmp_path / "dco_tuning.txt", f_low, f_low + 50e6)
    low, high = tuning.read_table(tmp_path / "dco_tuning.txt")
    assert np.allclose(low, f_low, rtol=1e-9) and np.allclose(high, f_low + 50e6, rtol=1e-9)

    lines = (tmp_path / "dco_tuning.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:100]) + "\n")
    garbled = lines[:51] + ["49 2.0e9 2.1e9"] + lines[52:]
    (tmp_path / "garbled.txt").write_text("\n".join(garbled) + "\n")
    for name in ("absent.txt", "short.txt", "garbled.txt"):
        with pytest.raises(ValueError):
            tuning.read_table(tmp_path / name)


def test_deck_prints_times_in_full():
    deck = dco.DECK.read_text()
    control = deck[deck.index(".control"):]
    assert control.index("set numdgt=16") < control.index("wrdata")


# TAP LOADS

def statements(text):
    """Lines with their continuations joined and their comments cut."""
    joined = re.sub(r"\n\+", " ", text)
    return [re.split(r"\s\$|;", line)[0].split() for line in joined.splitlines() if line.strip()]


def deck_devices(text, subcircuit):
    body = text[text.index(f".subckt {subcircuit} "):]
    body = body[:body.index(".ends")]
    return {words[0]: words for words in statements(body) if words[0][0] in "NC"}


def test_tap_loads_are_the_cells_input_devices():
    loads = deck_devices(dco.DECK.read_text(), "tap_loads")
    cells = {"outbuf": ["N1p", "N1n", "Cw_n1"], "sampler_dff": ["Nd1", "Nc1", "Nd2", "Cw_a", "Cw_x"],
             "counter": ["Nckb_p", "Nckb_n", "Cw_ckb"]}
    files = {"outbuf": "outbuf", "sampler_dff": "sampler", "counter": "counter"}
    names = []
    for subcircuit, devices in cells.items():
        original = deck_devices((dco.ROOT / "cells" / f"{files[subcircuit]}.sp").read_text(), subcircuit)
        for name in devices:
            # model, sizes and junctions, or the wire load
            assert loads[name][5 if name[0] == "N" else 3:] == original[name][5 if name[0] == "N" else 3:]
            names.append(name)
    assert sorted(loads) == sorted(names)


def test_deck_calls_the_blocks_and_loads_every_tap():
    deck = dco.DECK.read_text()
    assert "echlock_analog" not in deck
    calls = [words for words in statements(deck) if words[0].startswith("x")]
    assert [call[-1] for call in calls] == ["bias", "dco", "tap_loads"]
    assert calls[2][1:-1] == ["vdd", "0", "ck_out", "ck_smp", "ck_cnt"]
    for tap in ("ck_out", "ck_smp", "ck_cnt", "vbp"):
        assert f"cw_{tap} {tap} 0 {{cwire}}" in deck


# BAND PAIRS

def test_pair_points():
    assert dco.pair_points([31, 63]) == [(31, 63), (31, 0), (32, 0), (63, 63), (63, 0), (64, 0)]
    assert dco.pair_points([3, 4]) == [(3, 63), (3, 0), (4, 0), (4, 63), (5, 0)]
    for bands in ([127], [-1]):
        with pytest.raises(ValueError):
            dco.pair_points(bands)


def test_pair_figures_known_answer():
    points = dco.pair_points([31, 63])
    frequencies = [3.10e9, 3.00e9, 3.06e9, 4.12e9, 4.00e9, 4.09e9]
    figures = dco.pair_figures(points, frequencies, [31, 63])
    assert figures[31]["overlap_pct"] == pytest.approx(40.0)
    assert figures[31]["span_over_step"] == pytest.approx(100 / 60)
    assert figures[63]["overlap_pct"] == pytest.approx(25.0)
    assert figures[63]["span_over_step"] == pytest.approx(120 / 90)
    assert figures[63]["span_hz"] == pytest.approx(120e6) and figures[63]["step_hz"] == pytest.approx(90e6)

    # a band step that falls
    figures = dco.pair_figures(points, [3.10e9, 3.00e9, 2.98e9] + frequencies[3:], [31, 63])
    assert figures[31]["span_over_step"] == 0.0 and figures[31]["overlap_pct"] == pytest.approx(120.0)


def test_pair_figures_bad_input_fails():
    points = dco.pair_points([31])
    with pytest.raises(ValueError, match="missing"):
        dco.pair_figures(points, [3.1e9, 3.0e9, 3.06e9], [31, 63])
    with pytest.raises(ValueError, match="frequencies"):
        dco.pair_figures(points, [3.1e9, 3.0e9], [31])
    with pytest.raises(ValueError, match="non-finite"):
        dco.pair_figures(points, [np.nan, 3.0e9, 3.06e9], [31])
    with pytest.raises(ValueError, match="does not raise"):
        dco.pair_figures(points, [2.9e9, 3.0e9, 3.06e9], [31])
    with pytest.raises(ValueError, match="twice"):
        dco.pair_figures(points + points[:1], [3.1e9, 3.0e9, 3.06e9, 3.1e9], [31])
