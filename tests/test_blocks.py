import json
import os
from pathlib import Path

import numpy as np
import pytest

from echlock import blocks, dtc, model, noise
from echlock.plant import period_table

VDD = 0.7
BANDS = np.arange(128)

# An additive DCO, as the hand-made plants give it
KNOWN = {
    "period_s": 505e-12,
    "band_period_s": [-2.8e-12, -5.8e-12, -11.5e-12, -23e-12, -46e-12, -95e-12, -186e-12],
    "fine_codes": [0, 8, 16, 24, 32, 40, 48, 56, 63],
    "fine_period_s": [0.0, -0.9e-12, -1.8e-12, -2.7e-12, -3.6e-12, -4.3e-12, -4.9e-12, -5.4e-12, -5.6e-12],
}


def ring_period(band, code, units=2.0 ** np.arange(7)):
    """A ring whose period is not additive in the band bits.

    Every connected unit cell adds a step that shrinks towards the fast end, and the
    fine span and the fine curve's bow change with the band, as in the unit-cell DCO.
    """
    band, code = np.asarray(band), np.asarray(code, dtype=float)
    connected = (1 - blocks.bits_of(band)) @ np.asarray(units)
    base = 120e-12 + 3.6e-12 * connected - 9e-12 * (1 - np.exp(-connected / 12))
    span = -6.3e-12 * (1 + 0.0004 * connected - 0.04 * np.exp(-connected / 8))
    shape = code / 63 + (0.03 + 0.08 * np.exp(-connected / 10)) * blocks.bow(code)
    return base + span * shape


def table_error_mhz(dco, law):
    codes = np.arange(0, 64, 3)[None, :]
    return float(np.max(np.abs(1 / blocks.period_model(dco, BANDS[:, None], codes)
                               - 1 / law(BANDS[:, None], codes))) / 1e6)


def fitted(law):
    fit = blocks.fit_points()
    return blocks.fit_dco(fit, [float(law(*point)) for point in fit])


# PERIOD LAW

def test_period_law_by_hand():
    dco = {"period_s": 500e-12, "band_units": [2.0 ** bit for bit in range(7)],
           "unit_knots": [0, 64, 127], "knot_period_s": [0.0, -200e-12, -380e-12],
           "span_units": [0.0, 127.0], "span_s": [-6e-12, -5e-12],
           "fine_codes": [0, 63], "fine_shape": [0.0, 1.0], "fine_units": 96.0, "fine_bow": 0.2}
    # band 64 sits on a knot, its span is interpolated, and below the fine band there is no bow
    expected = 500e-12 - 200e-12 + (-6e-12 + 64 / 127 * 1e-12) * 21 / 63
    assert blocks.period_model(dco, 64, 21) == pytest.approx(expected, rel=1e-12)
    # at the top band the bow is whole and adds to the straight shape
    top = 500e-12 - 380e-12 - 5e-12 * (21 / 63 + 0.2 * blocks.bow(21))
    assert blocks.period_model(dco, 127, 21) == pytest.approx(top)
    # it grows with the cube of the way from the fine band up
    fine_part = (-6e-12 + 112 / 127 * 1e-12) * (21 / 63 + 0.2 * (16 / 31) ** 3 * blocks.bow(21))
    assert blocks.period_model(dco, 112, 21) - blocks.period_model(dco, 112, 0) == pytest.approx(fine_part, rel=1e-9)
    assert blocks.bow(31.5) == pytest.approx(1.0)
    assert blocks.bow(0) == blocks.bow(63) == 0
    # arrays broadcast like scalars
    table = blocks.period_model(dco, BANDS[:, None], np.arange(64)[None, :])
    assert table.shape == (128, 64)
    assert table[64, 21] == pytest.approx(expected, rel=1e-12)
    with pytest.raises(ValueError):
        blocks.period_model(dco, 128, 0)
    with pytest.raises(ValueError):
        blocks.period_model(dco, 0, 64)


def test_additive_dict_keeps_its_law():
    assert blocks.period_model(KNOWN, 0b0000101, 8) == pytest.approx(505e-12 - 2.8e-12 - 11.5e-12 - 0.9e-12)


# DCO FIT

def test_fit_follows_a_non_additive_ring():
    dco = fitted(ring_period)
    assert table_error_mhz(dco, ring_period) < 4
    assert np.allclose(dco["band_units"], 2.0 ** np.arange(7), rtol=0.005)
    assert dco["period_s"] == pytest.approx(float(ring_period(0, 0)), rel=1e-6)
    # the law is far from additive: weights measured at band 96 miss the top by far
    additive = dict(KNOWN, period_s=float(ring_period(0, 0)),
                    band_period_s=[float(ring_period(96 + (1 << bit) if bit < 5 else 1 << bit, 0)
                                         - ring_period(96 if bit < 5 else 0, 0)) for bit in range(7)],
                    fine_codes=[0, 63], fine_period_s=[0.0, float(ring_period(96, 63) - ring_period(96, 0))])
    assert table_error_mhz(additive, ring_period) > 30


def test_fit_scales_with_the_ring():
    def slow(band, code):
        return 2 * ring_period(band, code)

    dco = fitted(slow)
    assert table_error_mhz(dco, slow) < 2
    assert dco["period_s"] == pytest.approx(2 * float(ring_period(0, 0)), rel=1e-6)
    assert dco["span_s"][-1] == pytest.approx(2 * float(ring_period(127, 63) - ring_period(127, 0)), rel=1e-6)


def test_fit_shows_a_real_gap():
    # bit 4 with half its cells: going from band 31 to 32 switches out 9 more units
    # than the fine bank spans, and band 16 is slower than band 15
    def short_bit(band, code):
        return ring_period(band, code, units=[1, 2, 4, 8, 8, 32, 64])

    dco = fitted(short_bit)
    assert table_error_mhz(dco, short_bit) < 5
    units = np.array(dco["band_units"])
    assert units[4] / units[3] == pytest.approx(1.0, abs=0.02)
    top = 1 / blocks.period_model(dco, BANDS, 63)
    bottom = 1 / blocks.period_model(dco, BANDS, 0)
    assert top[31] < bottom[32] and top[95] < bottom[96]
    assert bottom[16] < bottom[15]
    assert blocks.codes_for(dco, 0.5 * (top[31] + bottom[32]))[2] is False


def test_schedule_waits_where_cells_switch_in():
    points, starts, reads, stops = blocks.dco_schedule()
    assert sorted(points) == sorted(blocks.fit_points() + blocks.CHECK_POINTS)
    assert len(set(points)) == len(points)
    assert np.allclose(starts[1:], stops[:-1]) and starts[0] == pytest.approx(blocks.START_TIME)
    waited = [point for point, start, read in zip(points, starts, reads) if read - start > 1.5 * blocks.SETTLE_TIME]
    # the first point, band 64 after 63 (63 cells in) and band 96 after 95 (31 cells in)
    assert waited == [(0, 0), (64, 0), (96, 0)]
    bands = np.array(points)[:, 0]
    slowest = blocks.SLOW_PERIOD_BAND0 + (blocks.SLOW_PERIOD_BAND127 - blocks.SLOW_PERIOD_BAND0) * bands / 127
    assert np.all(stops - reads >= 2 * slowest)


def test_fit_error_at_check_points():
    checks = blocks.CHECK_POINTS
    periods = [blocks.period_model(KNOWN, *point) for point in checks]
    assert blocks.fit_error_mhz(KNOWN, checks, periods) == pytest.approx(0, abs=1e-6)
    # one check point 10 MHz slow, another 4 MHz fast: the larger one is reported, in either order
    shifted = [1 / (1 / periods[0] - 10e6), 1 / (1 / periods[1] + 4e6)] + periods[2:]
    assert blocks.fit_error_mhz(KNOWN, checks, shifted) == pytest.approx(10, rel=1e-3)
    assert blocks.fit_error_mhz(KNOWN, checks[::-1], shifted[::-1]) == pytest.approx(10, rel=1e-3)


def test_fit_refuses_bad_input():
    fit = blocks.fit_points()
    periods = [float(ring_period(*point)) for point in fit]
    with pytest.raises(ValueError):
        blocks.fit_dco(fit[:-1], periods)
    with pytest.raises(ValueError):
        blocks.fit_dco(fit, periods[:-1] + [float("nan")])
    with pytest.raises(ValueError):
        blocks.fit_dco(fit[1:], periods[1:])          # fine sweep incomplete
    with pytest.raises(ValueError):
        blocks.fit_dco(fit[:-1] + fit[:1], periods)   # a point twice, the bow point missing
    swapped = list(periods)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(ValueError):
        blocks.fit_dco(fit, swapped)
    span = fit.index((blocks.TOP_BAND, 63))
    with pytest.raises(ValueError):
        blocks.fit_dco(fit, periods[:span] + [periods[fit.index((blocks.TOP_BAND, 0))] * 1.01] + periods[span + 1:])


def test_codes_for_target():
    dco = fitted(ring_period)
    band, code, reached = blocks.codes_for(dco, 4.5e9)
    assert reached
    assert 1 / blocks.period_model(dco, band, code) == pytest.approx(4.5e9, abs=1e6)
    assert 1 / float(ring_period(band, code)) == pytest.approx(4.5e9, abs=3e6)
    assert blocks.codes_for(dco, 20e9) == (127, 63, False)
    assert blocks.codes_for(dco, 0.1e9) == (0, 0, False)
    assert blocks.codes_for(KNOWN, 20e9) == (127, 63, False)


def test_model_reads_the_fit():
    dco = json.loads(json.dumps(fitted(ring_period)))
    parameters = {"dco": dco, "sampler": {"delay_s": 15e-12, "offset_s": 0.0, "noise_rms_s": 2e-13},
                  "noise": {"white_dbc_1mhz": -100.0, "flicker_dbc_1mhz": -110.0}}
    model.check_parameters(parameters)
    assert model.dco_period(parameters, 100, 20) == blocks.period_model(dco, 100, 20)
    assert np.allclose(period_table(dco)[:, 20], blocks.period_model(dco, BANDS, 20), rtol=1e-12, atol=0)
    steps = ring_period(BANDS[0::2], 0) - ring_period(BANDS[1::2], 0)
    assert model.band_step(parameters) == pytest.approx(float(np.min(steps)), rel=0.02)
    assert model.band_step({"dco": KNOWN}) == pytest.approx(2.8e-12)
    for garble in (lambda d: d.pop("span_s"), lambda d: d.update(band_units=d["band_units"][:6]),
                   lambda d: d.update(fine_shape=d["fine_shape"][::-1]), lambda d: d.update(fine_bow="0.1"),
                   lambda d: d.update(unit_knots=d["unit_knots"][::-1])):
        broken = json.loads(json.dumps(parameters))
        garble(broken["dco"])
        with pytest.raises(ValueError):
            model.check_parameters(broken)


# CODE SOURCES

def test_code_levels_round_trip():
    points = [(96, 0), (5, 63), (127, 8), (0, 60)]
    starts = blocks.START_TIME + np.arange(len(points)) * 1e-9
    stops = starts + 1e-9
    band_levels, fine_levels = blocks.code_levels(points)
    t = np.linspace(0, stops[-1], 4001)
    table = {"time": t}
    for bit, levels in enumerate(band_levels):
        table[f"v(band{bit})"] = pwl_values(blocks.pwl(levels, starts, VDD), t)
    for group, levels in enumerate(fine_levels):
        table[f"v(f{group})"] = pwl_values(blocks.pwl(levels, starts, VDD), t)
    assert blocks.read_codes(table, (starts + stops) / 2, VDD) == points


def test_code_levels_refuse_codes_outside_the_groups():
    with pytest.raises(ValueError):
        blocks.code_levels([(96, 7)])
    with pytest.raises(ValueError):
        blocks.code_levels([(128, 0)])


def pwl_values(text, t):
    numbers = np.array(text.split(), dtype=float).reshape(-1, 2)
    return np.interp(t, numbers[:, 0], numbers[:, 1])


def test_point_periods():
    starts = blocks.START_TIME + np.array([0, 1e-9])
    stops = starts + 1e-9
    frequencies = [4.5e9, 3.1e9]
    t = np.arange(0, stops[-1], 0.5e-12)
    phase = np.cumsum(np.where(t < stops[0], frequencies[0], frequencies[1])) * 0.5e-12
    table = {"time": t, "v(xanalog.xdco.n1)": VDD / 2 * (1 + np.sin(2 * np.pi * phase))}
    periods = blocks.point_periods(table, starts, stops, VDD)
    assert np.allclose(1 / periods, frequencies, rtol=1e-3)
    # windows of 2.2 periods fall back on both polarities
    short = starts + blocks.SETTLE_TIME + 2.2 / np.array(frequencies)
    assert np.allclose(1 / blocks.point_periods(table, starts, short, VDD), frequencies, rtol=1e-3)
    table["v(xanalog.xdco.n1)"] = np.full_like(t, VDD)
    with pytest.raises(ValueError):
        blocks.point_periods(table, starts, stops, VDD)


def test_cubic_crossings():
    t = np.arange(0, 2e-9, 4e-12)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * 4.5e9 * t + 0.3))
    exact = (np.arange(1, 10) - 0.3 / (2 * np.pi)) / 4.5e9
    rises = blocks.cubic_crossings(t, v, VDD / 2, "rise")
    assert np.allclose(rises, exact, rtol=0, atol=2e-15)
    falls = blocks.cubic_crossings(t, v, VDD / 2, "fall")
    assert np.allclose(np.diff(falls), 1 / 4.5e9, rtol=0, atol=2e-15)
    assert np.all(np.abs(falls[:, None] - exact[None, :]).min(axis=1) > 100e-12)


def test_fill(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include @HEADER@\nv1 a 0 {vdd}\n")
    assert ".include h.sp" in blocks.fill(template, {"HEADER": "h.sp"})
    with pytest.raises(ValueError):
        blocks.fill(template, {})
    with pytest.raises(ValueError):
        blocks.fill(template, {"HEADER": "h.sp", "NETLIST": "n.sp"})


# SAMPLER

SAMPLER_LOG = """sampler_delay = 1.54E-11
sampler_threshold_high = 6.6E-12
sampler_threshold_low = 5.8E-12
sampler_slew_refb = -1.0E+11
sampler_slew_ref_dtc = 1.5E+11
sampler_slew_x = -1.2E+11
sampler_noise_refb = 0.001
sampler_noise_ref_dtc = 0.003
sampler_noise_x = 0.0024
sampler_dtc_line = 7.45E-11
sampler_failures = 0
"""


def test_sampler_figures():
    values = blocks.echoed(SAMPLER_LOG, "sampler", blocks.SAMPLER_FIGURES)
    sampler, parts = blocks.sampler_figures(values)
    assert sampler["delay_s"] == pytest.approx(15.0e-12)
    assert sampler["offset_s"] == pytest.approx(0.4e-12)
    assert parts["refb"] == pytest.approx(1e-14)
    assert sampler["noise_rms_s"] == pytest.approx(np.sqrt(1e-14**2 + 2e-14**2 + 2e-14**2))
    assert sampler["dtc_line_s"] == pytest.approx(74.5e-12)


def test_sampler_offset_follows_the_previous_decision():
    swapped = SAMPLER_LOG.replace("high = 6.6E-12", "high = 5.8E-12").replace("low = 5.8E-12", "low = 6.6E-12")
    sampler, _ = blocks.sampler_figures(blocks.echoed(swapped, "sampler", blocks.SAMPLER_FIGURES))
    assert sampler["offset_s"] == pytest.approx(-0.4e-12)
    assert sampler["delay_s"] == pytest.approx(15.8e-12)


def test_sampler_refuses_failures_and_missing_lines():
    failed = SAMPLER_LOG.replace("failures = 0", "failures = 2")
    with pytest.raises(blocks.RunFailed):
        blocks.sampler_figures(blocks.echoed(failed, "sampler", blocks.SAMPLER_FIGURES))
    with pytest.raises(blocks.RunFailed):
        blocks.echoed(SAMPLER_LOG.replace("sampler_noise_x = 0.0024\n", ""), "sampler", blocks.SAMPLER_FIGURES)
    with pytest.raises(blocks.RunFailed):
        blocks.echoed(SAMPLER_LOG.replace("0.0024", "nan"), "sampler", blocks.SAMPLER_FIGURES)
    with pytest.raises(blocks.RunFailed):
        blocks.echoed(SAMPLER_LOG.replace("0.0024", "0.0024V"), "sampler", blocks.SAMPLER_FIGURES)
    with pytest.raises(blocks.RunFailed):
        blocks.echoed(SAMPLER_LOG + "sampler_delay = 1E-11\n", "sampler", blocks.SAMPLER_FIGURES)
    # a stand-in stage slower than the DTC itself
    behind = SAMPLER_LOG.replace("dtc_line = 7.45E-11", "dtc_line = -3E-12")
    with pytest.raises(blocks.RunFailed):
        blocks.sampler_figures(blocks.echoed(behind, "sampler", blocks.SAMPLER_FIGURES))


# IMPULSE SENSITIVITY

def test_edge_shifts_recover_each_kick():
    period = 220e-12
    kicks = blocks.kick_times(period, kicks=6)
    steps = np.array([0.5, -1.2, 0.0, 0.8, -0.3, 1.1]) * 1e-12
    edges = 0.3e-9 + np.arange(120) * period
    edges = edges + np.array([np.sum(steps[kicks < edge]) for edge in edges])
    found, found_period = blocks.edge_shifts(edges, kicks, 1.2 * period)
    assert np.allclose(found, steps, atol=1e-16)
    assert found_period == pytest.approx(period)
    phases = blocks.kick_phases(edges, kicks, period)
    assert np.all((phases >= 0) & (phases < 1))
    assert np.mod(phases[1] - phases[0], 1) == pytest.approx(np.mod(blocks.KICK_SPACING, 1), abs=0.01)


def test_edge_shifts_need_edges_between_kicks():
    period = 220e-12
    kicks = blocks.kick_times(period, kicks=6)
    edges = 0.3e-9 + np.arange(120) * period
    with pytest.raises(ValueError):
        blocks.edge_shifts(edges[edges < kicks[3]], kicks, 1.2 * period)
    with pytest.raises(ValueError):
        blocks.edge_shifts(edges, kicks, 4 * period)


def test_kick_pwl_carries_its_charge():
    corners = np.array(blocks.kick_pwl([1e-9, 2e-9], 0.5e-15, 2e-12).split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(corners[:, 1], corners[:, 0]) == pytest.approx(1e-15)
    assert corners[:, 1].max() == pytest.approx(0.5e-3)


def test_cycle_charge():
    t = np.linspace(0, 1e-9, 1001)
    assert blocks.cycle_charge(t, np.full_like(t, -2e-4), 0.2e-9, 0.7e-9) == pytest.approx(1e-13)
    with pytest.raises(ValueError):
        blocks.cycle_charge(t, np.full_like(t, -2e-4), 0.2e-9, 0.2e-9)


# DEVICE NOISE

def raw_text(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.10e}")
        lines += [f"\t{value:.10e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NOISE_NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
               "onoise_n.xdco.nn2", "onoise_n.xdco.nn2_1overf", "onoise_n.xdco.nn2_id", "onoise_n.xdco.nn2_id",
               "onoise_n.xdco.nhead", "onoise_n.xdco.nhead_1overf",
               "onoise_nsmp_p", "onoise_nsmp_p_1overf"]


def noise_row(frequency, ring=(3e-12, 2e-12), header=(1e-12, 1e-12)):
    ring_total = np.hypot(*ring)
    header_total = np.hypot(*header)
    taps = (1e-15, 1e-16)
    total = np.sqrt(ring_total**2 + header_total**2 + taps[0]**2)
    return [frequency, 1.0, total, ring_total, ring[1], 1e-12, 1e-12, header_total, header[1], taps[0], taps[1]]


def test_group_noise_from_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NOISE_NAMES, [noise_row(1e6), noise_row(1e7)]))
    groups = blocks.group_noise(blocks.read_raw(path))
    assert groups["ring nmos"][0] == pytest.approx(9e-24)
    assert groups["ring nmos"][1] == pytest.approx(4e-24)
    assert groups["header and bias"] == pytest.approx([1e-24, 1e-24])
    assert groups["ring pmos"] == [0.0, 0.0]


def test_group_noise_refuses_strangers_and_a_bad_sum(tmp_path):
    path = tmp_path / "noise.raw"
    stranger = [name.replace("xdco.nhead", "xdco.qq") for name in NOISE_NAMES]
    path.write_text(raw_text(stranger, [noise_row(1e6)]))
    with pytest.raises(ValueError):
        blocks.group_noise(blocks.read_raw(path))
    row = noise_row(1e6)
    row[2] *= 2
    path.write_text(raw_text(NOISE_NAMES, [row]))
    with pytest.raises(ValueError):
        blocks.group_noise(blocks.read_raw(path))


def test_read_raw_refuses_garbled_files(tmp_path):
    path = tmp_path / "noise.raw"
    text = raw_text(NOISE_NAMES, [noise_row(1e6)])
    path.write_text(text.replace("No. Points: 1", "No. Points: 2"))
    with pytest.raises(ValueError):
        blocks.read_raw(path)
    path.write_text(text.replace("Values:", "Data:"))
    with pytest.raises(ValueError):
        blocks.read_raw(path)
    with pytest.raises(ValueError):
        blocks.read_raw(tmp_path / "missing.raw")


def test_phase_noise_of_constant_sensitivity():
    phases = np.arange(12) / 12
    h = 2e13
    white, flicker = 4e-23, 1e-23
    sensitivity = {1: (phases, np.full(12, h))}
    sources = {(1, "ring nmos"): (phases, np.full(12, white), np.full(12, flicker))}
    total_white, total_flicker, groups = noise.phase_noise(sensitivity, sources, 1e6)
    omega = 2 * np.pi * 1e6
    assert total_white == pytest.approx(h**2 * white / omega**2 / 2)
    assert total_flicker == pytest.approx(h**2 * flicker / omega**2 / 2)
    assert groups["ring nmos thermal"] == pytest.approx(total_white)

    # a sensitivity with no dc part upconverts no flicker noise, and doubling h adds 6 dB
    odd = {1: (phases, h * np.sin(2 * np.pi * phases))}
    assert noise.phase_noise(odd, sources, 1e6)[1] == pytest.approx(0, abs=1e-12 * total_flicker)
    doubled = {1: (phases, np.full(12, 2 * h))}
    assert noise.dbc(noise.phase_noise(doubled, sources, 1e6)[0]) - noise.dbc(total_white) == pytest.approx(6.02, abs=0.01)


def test_phase_noise_weights_noise_by_its_phase():
    phases = np.arange(12) / 12
    peak = np.where(phases == 0.5, 1.0, 0.0)
    sensitivity = {1: (phases, 1e13 * peak)}
    aligned = {(1, "g"): (phases, 1e-22 * peak, 0 * peak)}
    apart = {(1, "g"): (phases, 1e-22 * np.roll(peak, 6), 0 * peak)}
    assert noise.phase_noise(sensitivity, aligned, 1e6)[0] > 10 * noise.phase_noise(sensitivity, apart, 1e6)[0]


def test_phase_noise_refuses_bad_input():
    phases = np.arange(12) / 12
    sensitivity = {1: (phases, np.ones(12))}
    with pytest.raises(ValueError):
        noise.phase_noise(sensitivity, {(2, "g"): (phases, np.ones(12), np.ones(12))}, 1e6)
    with pytest.raises(ValueError):
        noise.phase_noise(sensitivity, {(1, "g"): (phases, -np.ones(12), np.ones(12))}, 1e6)
    with pytest.raises(ValueError):
        noise.phase_noise(sensitivity, {}, 1e6)
    with pytest.raises(ValueError):
        noise.gamma_stats(phases + 1, np.ones(12))


def test_total_adds_powers_not_decibels():
    assert noise.total_dbc(-90.0, -90.0) == pytest.approx(-86.99, abs=0.005)
    assert noise.total_dbc(-88.8, -94.6) == pytest.approx(-87.79, abs=0.01)
    assert noise.total_dbc(-94.6, -88.8) == pytest.approx(noise.total_dbc(-88.8, -94.6))
    assert noise.total_dbc(-88.8) == pytest.approx(-88.8)


@pytest.mark.parametrize("levels", [(), (-88.8, float("nan")), (-88.8, float("-inf")), ("white",)])
def test_total_refuses_garbled_levels(levels):
    with pytest.raises(ValueError):
        noise.total_dbc(*levels)


def test_gamma_stats():
    phases = np.arange(36) / 36
    rms, dc = noise.gamma_stats(phases, 0.2 + np.cos(2 * np.pi * phases))
    assert dc == pytest.approx(0.2, abs=1e-3)
    assert rms == pytest.approx(np.sqrt(0.04 + 0.5), rel=1e-2)


# RUNS

def fake_dco_run(tmp_path, monkeypatch, failures):
    """measure_dco with ngspice replaced: each step in failures stops short, the next writes a table."""
    points, starts, _, stops = blocks.dco_schedule()
    steps = []

    def run(folder, deck, name, done):
        step = float(deck.split(".tran ")[1].split()[0])
        steps.append(step)
        if step in failures:
            raise blocks.RunFailed(failures[step], 1.0)
        t = np.arange(0, stops[-1] + 2e-12, 2e-12)
        index = np.clip(np.searchsorted(stops, t, side="right"), 0, len(points) - 1)
        frequency = 1 / ring_period(np.array(points)[index, 0], np.array(points)[index, 1])
        phase = np.cumsum(frequency) * 2e-12
        band_levels, fine_levels = blocks.code_levels(points)
        columns = {"time": t, "v(xanalog.xdco.n1)": VDD / 2 * (1 + np.sin(2 * np.pi * phase))}
        for bit, levels in enumerate(band_levels):
            columns[f"v(band{bit})"] = VDD * np.array(levels)[index]
        for group, levels in enumerate(fine_levels):
            columns[f"v(f{group})"] = VDD * np.array(levels)[index]
        with open(tmp_path / "dco_fit.txt", "w") as stream:
            stream.write(" ".join(columns) + "\n")
            np.savetxt(stream, np.column_stack(list(columns.values())), fmt="%.12e")
        return 10.0

    monkeypatch.setattr(blocks, "ngspice", run)
    return steps


def test_dco_fit_falls_back_on_a_shorter_step(tmp_path, monkeypatch):
    steps = fake_dco_run(tmp_path, monkeypatch, {4e-12: "ngspice failed on dco_fit (Timestep too small)"})
    dco, information = blocks.measure_dco(tmp_path, "h.sp", "n.sp", VDD)
    assert steps == [4e-12, 2.5e-12]
    assert information["step_s"] == 2.5e-12
    assert information["cpu_s"] == pytest.approx(11.0)
    assert table_error_mhz(dco, ring_period) < 4
    assert dco["fit_error_mhz"] < 3


def test_dco_fit_stops_on_other_failures(tmp_path, monkeypatch):
    steps = fake_dco_run(tmp_path, monkeypatch, {4e-12: "ngspice failed on dco_fit (exit code 1)"})
    with pytest.raises(blocks.RunFailed):
        blocks.measure_dco(tmp_path, "h.sp", "n.sp", VDD)
    assert steps == [4e-12]
    failing = {step: "ngspice failed on dco_fit (Timestep too small)" for step in blocks.DCO_STEPS}
    steps = fake_dco_run(tmp_path, monkeypatch, failing)
    with pytest.raises(blocks.RunFailed):
        blocks.measure_dco(tmp_path, "h.sp", "n.sp", VDD)
    assert steps == blocks.DCO_STEPS


def test_measure_needs_its_inputs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(blocks.RunFailed):
        blocks.measure(tmp_path, tmp_path / "missing.spice", tmp_path / "missing.spice", VDD)
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n")
    assert blocks.corner_name(header) == "ss"
    header.write_text(".temp 125\n")
    with pytest.raises(blocks.RunFailed):
        blocks.corner_name(header)


# RUN PRIORITY

@pytest.mark.parametrize("niceness", [0, 7])
def test_ngspice_runs_at_the_given_niceness(tmp_path, monkeypatch, niceness):
    # a stand-in ngspice that logs its own niceness and the deck's closing echo
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/bin/sh\necho \"niceness $(nice)\"\necho done_marker\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    blocks.ngspice(tmp_path / "run", "* deck\n", "deck", "done_marker", niceness=niceness)
    logged = int((tmp_path / "run" / "deck.log").read_text().split()[1])
    assert logged == os.nice(0) + niceness


# DCO FIT DECK

def filled_dco_fit_deck(tmp_path, monkeypatch):
    decks = []
    fake_dco_run(tmp_path, monkeypatch, {})
    run = blocks.ngspice

    def keep(folder, deck, name, done):
        decks.append(deck)
        return run(folder, deck, name, done)

    monkeypatch.setattr(blocks, "ngspice", keep)
    blocks.measure_dco(tmp_path, "h.sp", "n.sp", VDD)
    return decks[0]


def test_dco_fit_deck_writes_what_the_fit_reads(tmp_path, monkeypatch):
    deck = filled_dco_fit_deck(tmp_path, monkeypatch)
    written = deck.split("wrdata dco_fit.txt ")[1].splitlines()[0].split()
    assert written[0] == "v(xanalog.xdco.n1)"
    assert written[1:8] == [f"v(band{bit})" for bit in range(blocks.BAND_BITS)]
    assert written[8:] == [f"v(f{group})" for group in range(16)]
    assert "@" not in deck


def test_dco_fit_deck_loads_taps_by_their_input_stages(tmp_path, monkeypatch):
    deck = filled_dco_fit_deck(tmp_path, monkeypatch)
    joined = deck.replace("\n+", " ").splitlines()
    cells = {line.split()[-1] for line in joined if line[:1].lower() == "x"}
    assert cells == {"bias", "dco", "tap_loads", "dco_loaded"}
    assert "echlock_analog" not in deck
    loads = deck.split(".subckt tap_loads")[1].split(".ends tap_loads")[0]
    gates = [line.split()[2] for line in loads.splitlines() if line.startswith("N")]
    assert sorted(gates) == ["ck_cnt", "ck_cnt", "ck_out", "ck_out", "ck_smp", "ck_smp", "vss"]


def test_dco_fit_refuses_a_table_without_a_fine_source(tmp_path, monkeypatch):
    fake_dco_run(tmp_path, monkeypatch, {})
    run = blocks.ngspice

    def drop(folder, deck, name, done):
        seconds = run(folder, deck, name, done)
        lines = (tmp_path / "dco_fit.txt").read_text().splitlines()
        names = lines[0].split()
        keep = [index for index, column in enumerate(names) if column != "v(f15)"]
        rows = [" ".join(line.split()[index] for index in keep) for line in lines]
        (tmp_path / "dco_fit.txt").write_text("\n".join(rows) + "\n")
        return seconds

    monkeypatch.setattr(blocks, "ngspice", drop)
    with pytest.raises(KeyError):
        blocks.measure_dco(tmp_path, "h.sp", "n.sp", VDD)


# BLOCK DECKS THAT A BENCH USES

def fake_blocks(monkeypatch):
    ran = []

    def deck(name, result):
        def run(*arguments, **options):
            ran.append(name)
            return result
        return run

    monkeypatch.setattr(blocks, "measure_dco", deck("dco_fit", ({"period_s": 2.2e-10}, {
        "points": [(0, 0)], "periods_s": [2.2e-10], "step_s": 4e-12, "cpu_s": 60.0})))
    monkeypatch.setattr(blocks, "measure_sampler", deck("sampler", ({"delay_s": 1.5e-11, "noise_rms_s": 4e-13}, {
        "noise_parts_s": {}, "cpu_s": 30.0})))
    monkeypatch.setattr(blocks, "codes_for", lambda dco, frequency: (96, 32, True))
    monkeypatch.setattr(blocks, "measure_isf", deck("dco_isf", ({}, {"gamma": {}, "period_s": 2.2e-10, "cpu_s": 1.0})))
    monkeypatch.setattr(blocks, "measure_noise", deck("dco_noise", ({}, {"period_s": 2.2e-10, "cpu_s": 2.0})))
    monkeypatch.setattr(blocks, "dco_noise", lambda sensitivity, sources, frequency: {"white_dbc_1mhz": -100.0})
    monkeypatch.setattr(dtc, "run_noise", deck("dtc_noise", {"jitter_s": 3e-13, "cpu_s": 3.0}))
    return ran


@pytest.mark.parametrize("noise, decks", [(False, ["dco_fit", "sampler"]),
                                          (True, ["dco_fit", "sampler", "dco_isf", "dco_noise", "dtc_noise"])])
def test_measure_runs_the_noise_decks_only_when_asked(tmp_path, monkeypatch, noise, decks):
    ran = fake_blocks(monkeypatch)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    parameters = blocks.measure(tmp_path, header, header, VDD, noise=noise)
    assert sorted(ran) == sorted(decks)
    assert ("noise" in parameters) == noise
    written = json.loads((tmp_path / "blocks.json").read_text())
    assert sorted(written["information"]["cpu_s"]) == sorted(decks)
    assert written["information"]["cpu_s"]["dco_fit"] == 60.0
    # with noise the DTC's jitter at code 0 joins the sampler's in power
    assert parameters["sampler"]["noise_rms_s"] == pytest.approx(5e-13 if noise else 4e-13)

