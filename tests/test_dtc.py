import math

import numpy as np
import pytest

from echlock import dtc

PS = 1e-12
CODES = np.arange(dtc.CODES)


# LINEARITY

def test_straight_line_has_no_inl():
    figures = dtc.linearity(CODES, 500 * PS + 0.55 * PS * CODES)
    assert figures["gain_s"] == pytest.approx(0.55 * PS)
    assert figures["offset_s"] == pytest.approx(500 * PS)
    assert figures["range_s"] == pytest.approx(1023 * 0.55 * PS)
    assert figures["step_s"] == pytest.approx(0.55 * PS)
    assert figures["monotonic"] == 1
    assert figures["inl_raw_s"] < 1e-6 * PS and figures["inl_s"] < 1e-6 * PS


def test_segment_offsets_are_taken_out():
    offsets = 0.3 * PS * np.sin(np.arange(dtc.SEGMENTS))
    delays = 0.5 * PS * CODES + offsets[CODES >> 5]
    figures = dtc.linearity(CODES, delays)
    # the offsets tilt the straight line a little, which leaves a few fs in each segment
    assert figures["inl_raw_s"] > 0.25 * PS
    assert figures["inl_s"] < 0.01 * PS
    table = np.array(figures["segment_offsets_s"])
    model = figures["offset_s"] + figures["gain_s"] * CODES + table[CODES >> 5]
    assert len(table) == 32 and model == pytest.approx(delays, abs=0.01 * PS)


def test_bow_inside_segments_stays():
    # a bow of 0.2 ps over every segment is not an offset, so the table keeps it
    inside = (CODES % 32) / 31.0
    bow = 0.8 * PS * inside * (1 - inside)
    figures = dtc.linearity(CODES, 0.5 * PS * CODES + bow)
    assert figures["inl_s"] == pytest.approx(0.2 * PS - bow.mean(), rel=0.02)
    doubled = dtc.linearity(CODES, 0.5 * PS * CODES + 2 * bow)
    assert doubled["inl_s"] == pytest.approx(2 * figures["inl_s"], rel=1e-6)


def test_step_and_monotonic_in_either_direction():
    delays = 0.5 * PS * CODES
    delays[512:] += 0.7 * PS         # carry step of 1.2 ps
    figures = dtc.linearity(CODES, delays)
    assert figures["step_s"] == pytest.approx(1.2 * PS)
    assert figures["monotonic"] == 1
    delays = 0.5 * PS * CODES
    delays[512:] -= 0.7 * PS         # the carry steps back by 0.2 ps
    figures = dtc.linearity(CODES, delays)
    assert figures["monotonic"] == 0
    assert figures["step_least_s"] == pytest.approx(-0.2 * PS)
    assert figures["step_s"] == pytest.approx(0.5 * PS)


def test_worst_step_found_early_or_late():
    for where in (3, 1000):
        delays = 0.5 * PS * CODES
        delays[where:] += 0.4 * PS
        assert dtc.linearity(CODES, delays)["step_s"] == pytest.approx(0.9 * PS)


def test_falling_delay_is_not_monotonic():
    assert dtc.linearity(CODES, 900 * PS - 0.5 * PS * CODES)["monotonic"] == 0


def test_fundamental_of_a_sine():
    values = 0.3 * PS * np.sin(2 * np.pi * CODES / dtc.CODES + 0.4)
    assert dtc.fundamental(values) == pytest.approx(0.3 * PS)
    assert dtc.fundamental(2 * values) == pytest.approx(0.6 * PS)
    # the second harmonic does not count
    assert dtc.fundamental(0.3 * PS * np.sin(4 * np.pi * CODES / dtc.CODES)) < 1e-9 * PS


def test_linearity_refuses_bad_input():
    with pytest.raises(ValueError):
        dtc.linearity(CODES[::-1], 0.5 * PS * CODES)
    with pytest.raises(ValueError):
        dtc.linearity(CODES[:100], 0.5 * PS * CODES[:100])
    delays = 0.5 * PS * CODES
    delays[7] = np.nan
    with pytest.raises(ValueError):
        dtc.linearity(CODES, delays)


def test_reduced_codes_give_gain_and_table():
    codes = np.array(dtc.MODEL_CODES)
    figures = dtc.linearity(codes, 400 * PS + 0.6 * PS * codes)
    assert len(codes) == 64
    assert figures["gain_s"] == pytest.approx(0.6 * PS)
    assert "step_s" not in figures


# EDGES

def test_cycle_delays_pick_one_edge_a_cycle():
    inputs = np.array([1.0, 5.0, 9.0]) * 1e-9
    outputs = inputs + np.array([0.6, 0.7, 0.8]) * 1e-9
    assert dtc.cycle_delays(inputs, outputs, 13e-9) == pytest.approx([0.6e-9, 0.7e-9, 0.8e-9])


def test_cycle_delays_fail_on_glitch_or_missing_edge():
    inputs = np.array([1.0, 5.0, 9.0]) * 1e-9
    with pytest.raises(ValueError, match="2 output edges"):
        dtc.cycle_delays(inputs, np.array([1.6, 3.1, 5.7, 9.8]) * 1e-9, 13e-9)
    with pytest.raises(ValueError, match="0 output edges"):
        dtc.cycle_delays(inputs, np.array([1.6, 9.8]) * 1e-9, 13e-9)
    with pytest.raises(ValueError):
        dtc.cycle_delays(inputs, np.array([0.5, 1.6, 5.7, 9.8]) * 1e-9, 13e-9)


def test_rising_edges_not_falling():
    t = np.linspace(0, 4e-9, 4001)
    v = np.where((t > 1e-9) & (t < 3e-9), 0.7, 0.0)
    edges = dtc.rising_edges(t, v, 0.7)
    assert edges.size == 1 and edges[0] == pytest.approx(1e-9, abs=2e-12)


def test_switch_errors_sign():
    table = 0.5 * PS * CODES
    errors = dtc.switch_errors([10, 20], [5.1 * PS, 9.9 * PS], table)
    assert errors == pytest.approx([0.1 * PS, -0.1 * PS])
    with pytest.raises(ValueError):
        dtc.switch_errors([1024], [1 * PS], table)
    with pytest.raises(ValueError):
        dtc.switch_errors([1], [1 * PS], table[:10])


def test_codes_read_back():
    t = np.array([0.0, 1.0, 2.0])
    assert list(dtc.codes_at(t, np.array([3.0, 3.0, 700.0]), [0.5, 2.0])) == [3, 700]
    with pytest.raises(ValueError):
        dtc.codes_at(t, np.array([3.0, 3.0, 700.0]), [1.5])


def test_cycle_energy_of_a_steady_current():
    t = np.linspace(0, 8e-9, 801)
    current = np.full_like(t, -100e-6)
    energies = dtc.cycle_energy(t, current, 0.7, [0.0, 4e-9], [4e-9, 8e-9])
    assert energies == pytest.approx([0.7 * 100e-6 * 4e-9] * 2)
    with pytest.raises(ValueError):
        dtc.cycle_energy(t, current, 0.7, [6e-9], [9e-9])


# SCHEDULES

def test_codes_change_after_the_falling_edge():
    pwls = dtc.code_pwls([0, 1, 1, 0], 0.7)
    corners = [float(value) for value in pwls[0].split()]
    times = corners[2::2]
    change = dtc.START + dtc.HIGH + dtc.CODE_DELAY
    assert times[0] == pytest.approx(change - dtc.CODE_EDGE / 2)
    assert times[2] == pytest.approx(change + 2 * dtc.PERIOD - dtc.CODE_EDGE / 2)
    assert pwls[1] == "0.000000e+00 0.0000"
    with pytest.raises(ValueError):
        dtc.code_pwls([1024], 0.7)


def test_switching_schedules():
    assert dtc.half_period_codes(400, 464, 4) == [400, 632, 400, 632]
    assert dtc.ramp_codes(470, 464, 3) == [470, 477, 484]


# NOISE

CELL = """
.subckt dtc vdd vss ref_in code0 ref_out
Nramp_p ramp ref_in vdd vdd pmos_rvt l=20n nfin=24
Nramp_n ramp ref_in vss vss nmos_rvt l=20n nfin=8
Ncap0 y0 ramp y0 y0 nmos_lvt l=20n nfin=8
Noff0 y0 sel0 ramp ramp pmos_rvt l=20n nfin=1
Nrefbp ref_b ref_in vdd vdd pmos_rvt l=20n nfin=1
Ncmp0p a0 ramp vdd vdd pmos_slvt l=20n nfin=4
Ncmp1pa a1 a0 vdd vdd pmos_rvt l=20n nfin=2
Ncmp1pb a1 ref_in vdd vdd pmos_rvt l=20n nfin=2
Nout_p ref_out a1 vdd vdd pmos_rvt l=20n nfin=6
.ends
"""


def test_chain_follows_the_stages():
    assert dtc.chain(CELL) == [("ramp", "ref_in", "fall"), ("a0", "ramp", "rise"), ("a1", "a0", "fall"),
                               ("ref_out", "a1", "rise")]
    with pytest.raises(ValueError):
        dtc.chain(CELL.replace("Nout_p ref_out a1", "Nout_p other a1"))
    with pytest.raises(ValueError):
        dtc.chain(CELL.replace("Nramp_p ramp ref_in", "Nramp_p ramp other"))
    with pytest.raises(ValueError):
        dtc.chain("* no cell\n")


def test_node_jitter_known_answer():
    # 4e-24 A^2/Hz white over 40 ps at 100 uA: sqrt(2e-24 * 40e-12) / 1e-4
    white = [4e-24] * 4
    sigma = dtc.node_jitter(1e-9, 1.04e-9, white, white, 1e-4)
    assert sigma == pytest.approx(math.sqrt(2e-24 * 40e-12) / 1e-4)
    assert dtc.node_jitter(1e-9, 1.04e-9, white, white, 2e-4) == pytest.approx(sigma / 2)
    # flicker adds on top
    assert dtc.node_jitter(1e-9, 1.04e-9, white, [1e-21] * 4, 1e-4) > 1.01 * sigma
    with pytest.raises(ValueError):
        dtc.node_jitter(1.04e-9, 1e-9, white, white, 1e-4)
    with pytest.raises(ValueError):
        dtc.node_jitter(1e-9, 1.04e-9, white, white, 0.0)


def noise_log(nodes, points=dtc.NOISE_POINTS, skip=None):
    lines = []
    for index in range(nodes):
        lines.append(f"dtc_noise_times {index} 1.0E-09 1.04E-09")
        lines.append(f"dtc_noise_current {index} -1.0E-04")
        for point in range(points):
            if (index, point) != skip:
                lines.append(f"dtc_noise_point {index} {point} 2.0E-12 2.0E-12")
    return "\n".join(lines) + "\n"


def test_noise_log_parsed_and_summed():
    nodes = [("a", "ref_in", "fall"), ("b", "a", "rise")]
    found = dtc.parse_noise(noise_log(2), nodes)
    total, parts = dtc.chain_jitter(found, nodes)
    one = math.sqrt(2e-24 * 40e-12) / 1e-4
    assert parts == pytest.approx([one, one])
    assert total == pytest.approx(math.sqrt(2) * one)


def test_noise_log_missing_or_garbled_fails():
    nodes = [("a", "ref_in", "fall"), ("b", "a", "rise")]
    with pytest.raises(ValueError):
        dtc.parse_noise(noise_log(2, skip=(1, 2)), nodes)
    with pytest.raises(ValueError):
        dtc.parse_noise(noise_log(1), nodes)
    with pytest.raises(ValueError):
        dtc.parse_noise(noise_log(2).replace("-1.0E-04", "nan("), nodes)


# RAW FILES

def test_raw_file_round_trip(tmp_path):
    header = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(ref_out)\tvoltage\nBinary:\n")
    values = np.array([[0.0, 0.1], [1e-9, 0.2], [2e-9, 0.3]], dtype="<f8")
    path = tmp_path / "run.raw"
    path.write_bytes(header.encode() + values.tobytes())
    table = dtc.read_raw(path)
    assert table["v(ref_out)"] == pytest.approx([0.1, 0.2, 0.3])
    path.write_bytes(header.encode() + values.tobytes()[:-8])
    with pytest.raises(ValueError):
        dtc.read_raw(path)
    with pytest.raises(ValueError):
        dtc.read_raw(tmp_path / "none.raw")


def test_repeated_time_points_dropped():
    table = {"time": np.array([0.0, 1.0, 2.0, 2.0]), "v": np.array([0.0, 0.1, 0.2, 0.2])}
    assert list(dtc.distinct_times(table)["time"]) == [0.0, 1.0, 2.0]
    with pytest.raises(ValueError):
        dtc.distinct_times({"time": np.array([0.0, 2.0, 1.0]), "v": np.zeros(3)})
