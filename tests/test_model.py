import math

import numpy as np
import pytest

from echlock import linear, model

# tt figures from the design notes, for tests only: 4.5 GHz near code 32 of a band,
# 2.4 MHz a code near code 16 falling to 1.0 MHz near code 60
F_OUT = 4.5e9


def typed_parameters():
    codes = [0, 8, 16, 24, 32, 40, 48, 56, 63]
    slope = np.interp(np.arange(63) + 0.5, [0, 16, 60, 63], [2.6e6, 2.4e6, 1.0e6, 0.95e6])
    frequency = 4.45e9 + np.concatenate([[0.0], np.cumsum(slope)]) - 40e6
    period = 1 / frequency
    return {
        "corner": "tt",
        "dco": {
            "period_s": float(period[0]) + 7e-12 * 127 / 2,
            "band_period_s": [-7e-12 * 2 ** k / 2 for k in range(7)],
            "fine_codes": codes,
            "fine_period_s": [float(period[c] - period[0]) for c in codes],
            "fit_error_mhz": 3.1,
        },
        "sampler": {"delay_s": 14.7e-12, "offset_s": 0.0, "noise_rms_s": 2e-13},
        "noise": {"white_dbc_1mhz": -100.0, "flicker_dbc_1mhz": -110.0, "sources": {}},
    }


# LINEAR LOOP

def test_first_order_bandwidth_by_hand():
    # L = K z^-1 / (1 - z^-1): |H|^2 = K^2 / (1 - 2 (1 - K) cos w + (1 - K)^2)
    gain = 0.1
    loop = linear.LinearLoop(k_bb=1.0, k_p=gain, k_i=0.0, k_dco_hz=250e6, f_ref_hz=250e6, latency=0)
    cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
    expected = math.acos(cosine) / (2 * math.pi) * 250e6
    assert expected == pytest.approx(4.1960e6, rel=1e-4)
    assert loop.bandwidth_hz() == pytest.approx(expected, rel=1e-5)


def test_bandwidth_scales_with_gain():
    # twice the detector gain must not read as the same bandwidth
    one = linear.LinearLoop(1.0, 0.05, 0.0, 250e6, 250e6, latency=0).bandwidth_hz()
    two = linear.LinearLoop(2.0, 0.05, 0.0, 250e6, 250e6, latency=0).bandwidth_hz()
    assert two / one == pytest.approx(2.0, rel=0.05)


def test_unstable_loop_has_no_bandwidth():
    loop = linear.LinearLoop(k_bb=1.0, k_p=1.5, k_i=0.0, k_dco_hz=250e6, f_ref_hz=250e6, latency=1)
    assert not loop.stable()
    with pytest.raises(ValueError):
        loop.bandwidth_hz()


def test_bang_bang_gain():
    assert linear.bang_bang_gain(0.01) == pytest.approx(79.79, rel=1e-3)
    for bad in (0.0, -0.01, float("nan")):
        with pytest.raises(ValueError):
            linear.bang_bang_gain(bad)


# JITTER INTEGRATION

def test_flat_spectrum_integrates_by_hand():
    f = linear.noise_grid()
    jitter = linear.integrated_jitter_s(f, np.full(f.size, -100.0), F_OUT)
    expected = math.sqrt(2 * 1e-10 * (100e6 - 10e3)) / (2 * math.pi * F_OUT)
    assert jitter == pytest.approx(expected, rel=1e-4)
    assert jitter == pytest.approx(5.0015e-12, rel=1e-3)


def test_falling_spectrum_integrates_by_hand():
    # L = h / f^2 integrates to 2 h (1 / f1 - 1 / f2)
    f = linear.noise_grid()
    level = -100 + 20 * np.log10(1e6 / f)
    jitter = linear.integrated_jitter_s(f, level, F_OUT)
    expected = math.sqrt(2 * 1e-10 * 1e12 * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * F_OUT)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_spectrum_short_of_the_band_fails():
    f = np.geomspace(100e3, 100e6, 100)
    with pytest.raises(ValueError):
        linear.integrated_jitter_s(f, np.full(f.size, -100.0), F_OUT)
    g = linear.noise_grid()
    level = np.full(g.size, -100.0)
    level[7] = np.nan
    with pytest.raises(ValueError):
        linear.integrated_jitter_s(g, level, F_OUT)


def test_white_sampler_noise_level():
    # 1 ps rms at 4.5 GHz, sampled at 250 MHz: (2 pi 4.5e9 1e-12)^2 / 250e6
    level = linear.white_phase_dbc(2 * math.pi * F_OUT * 1e-12, 250e6)
    assert level == pytest.approx(10 * math.log10((2 * math.pi * 4.5e-3) ** 2 / 250e6), abs=1e-9)


# RELOCK COUNTING

def test_relock_on_a_synthetic_trace():
    w = [16] * 10 + [0] * 30 + list(range(1, 17)) + [16] * 30
    lock = [1] * 10 + [0] * 66 + [1] * 10
    cycles, handovers, fell = model.relock_events(w, lock, jump=10)
    assert cycles == 66
    assert handovers == 2
    assert fell


def test_relock_counts_every_handover():
    # a second slip during the handover gives two more
    w = [16] * 5 + [0] * 10 + [1, 2, 3] + [0] * 5 + list(range(1, 17)) + [16] * 30
    lock = [1] * 5 + [0] * 60 + [1] * 4
    assert model.relock_events(w, lock, jump=5) == (60, 3, True)
    w2 = [16] * 5 + [0] * 10 + list(range(1, 17)) + [0] * 5 + list(range(1, 17)) + [16] * 20
    lock2 = [1] * 5 + [0] * 65 + [1] * 2
    assert model.relock_events(w2, lock2, jump=5) == (65, 4, True)


def test_relock_that_never_returns():
    w = [16] * 5 + [0] * 50
    lock = [1] * 5 + [0] * 50
    assert model.relock_events(w, lock, jump=5) == (None, 1, True)


def test_relock_where_lock_never_fell_is_at_once():
    # w dips without a slip of lock: no relock, and no handover to count
    w = [16] * 5 + [12] * 3 + [16] * 40
    lock = [1] * 48
    assert model.relock_events(w, lock, jump=5) == (0, 0, False)


def test_lock_again_takes_the_run_that_holds():
    lock = [1] * 3 + [0] * 20 + [1] * 5 + [0] * 7 + [1] * 70
    assert model.lock_again(lock, 3, 64) == 32
    assert model.lock_again(lock, 3, 71) is None
    assert model.lock_again([1] * 50, 3, 64) == 0
    # a short run of lock before the last fall does not count
    assert model.lock_again([1] * 3 + [0] * 5 + [1] * 70, 3, 64) == 5


def test_lock_again_garbled_record_fails():
    with pytest.raises(ValueError):
        model.lock_again([1, 1, 2, 1], 1, 2)
    with pytest.raises(ValueError):
        model.lock_again([1, 0, 0, 1], 2, 1)
    with pytest.raises(ValueError):
        model.lock_again([1, 1, 1], 3, 1)


def test_relock_garbled_trace_fails():
    with pytest.raises(ValueError):
        model.relock_events([16] * 5, [1] * 4, jump=2)
    with pytest.raises(ValueError):
        model.relock_events([16, 17, 16], [1, 1, 1], jump=1)
    with pytest.raises(ValueError):
        model.relock_events([16, 16, 16], [1, 2, 1], jump=1)
    with pytest.raises(ValueError):
        model.relock_events([16, 16, 16], [0, 0, 0], jump=1)
    with pytest.raises(ValueError):
        model.relock_events([16, 16, 16], [1, 1, 1], jump=3)


# WORST CASE

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    cases = [{"name": "a", "cycles": 310}, {"name": "b", "cycles": 455}][::order]
    assert model.worst(cases, "cycles")["name"] == "b"
    assert model.worst(cases, "cycles", largest=False)["name"] == "a"


def test_worst_of_nothing_or_a_missing_value_fails():
    with pytest.raises(ValueError):
        model.worst([], "cycles")
    with pytest.raises(ValueError):
        model.worst([{"cycles": 300}, {"cycles": None}], "cycles")
    with pytest.raises(ValueError):
        model.worst([{"cycles": 300}, {"other": 1}], "cycles")


# GAIN MEASUREMENT

def open_filter_record(w, freq_scale, cycles=4096, half_period=32, seed=3):
    """F from the loop equation driven by decisions that follow a square wave with dither."""
    rng = np.random.default_rng(seed)
    square = np.where((np.arange(cycles) // half_period) % 2 == 0, 1.0, -1.0)
    early = (0.6 * square + rng.normal(0, 1, cycles) < 0).astype(int)
    logic = model.EquationLogic(18, 90, 32.0, w, freq_scale=freq_scale)
    f = [logic.step(e, (18 * k) % 64).f / 2 ** 14 for k, e in enumerate(early)]
    return 1 - 2 * early, np.array(f)


@pytest.mark.parametrize("w", [0, 1, 4, 8, 12, 16])
def test_gain_of_the_filter_as_built(w):
    sign, f = open_filter_record(w, 1)
    assert abs(model.gain_ratio(sign, f, 32) - 1) < 0.12


@pytest.mark.parametrize("w", [0, 1, 4])
def test_gain_catches_a_doubled_frequency_path(w):
    # the frequency path's whole weight, (1 - w) K_P on both its terms, twice as large
    sign, f = open_filter_record(w, 2)
    assert model.gain_ratio(sign, f, 32) - 1 > 0.2


def test_gain_catches_a_doubled_phase_path():
    sign, f = open_filter_record(16, 1)
    doubled = model.EquationLogic(18, 90, 32.0, 16, k_p=2 * model.K_P)
    f2 = np.array([doubled.step(int(s < 0), (18 * k) % 64).f / 2 ** 14 for k, s in enumerate(sign)])
    assert model.gain_ratio(sign, f2, 32) == pytest.approx(2 * model.gain_ratio(sign, f, 32), rel=0.05)


def test_gain_of_a_record_that_is_not_whole_periods_fails():
    sign, f = open_filter_record(16, 1)
    with pytest.raises(ValueError):
        model.gain_ratio(sign[:-5], f[:-5], 32)
    with pytest.raises(ValueError):
        model.gain_ratio(np.ones(4096), f, 32)
    bad = f.copy()
    bad[9] = np.nan
    with pytest.raises(ValueError):
        model.gain_ratio(sign, bad, 32)


# LOOP EQUATION

def test_equation_terms_by_hand():
    # phase path alone: F = I + K_P s, I moving by K_I s
    logic = model.EquationLogic(18, 90, 32.0, 16)
    start = 32 << 14
    out = logic.step(1, 0)
    assert out.f - start == 64 * 16 * (-1) + 192 * 4 * 16 * (-1)
    # a count error of one takes w to 0 and adds 2 K_P (N - c) to I, an edge after the capture
    logic = model.EquationLogic(18, 90, 32.0, 16)
    for count in (0, 18, 35):
        logic.step(0, count)
    before = logic.integral
    logic.step(0, 53)
    assert logic.integral - before == 16 * 192 * 8 * 1 + 64 * 16
    # a count error of three is a jump, with no count term
    logic = model.EquationLogic(18, 90, 32.0, 16)
    for count in (0, 18, 33):
        logic.step(0, count)
    before = logic.integral
    logic.step(0, 51)
    assert logic.integral - before == 64 * 16


def test_delta_sigma_averages_the_fraction():
    logic = model.EquationLogic(18, 90, 20.25, 16, k_p=0, k_i=0)
    codes = [logic.step(k % 2, (18 * k) % 64).fine_code for k in range(256)]
    assert np.mean(codes) == pytest.approx(20.25, abs=1 / 256)
    assert set(codes) == {20, 21}


# PARAMETERS

def test_parameters_typed_in_are_accepted():
    parameters = typed_parameters()
    model.check_parameters(parameters)
    band = model.nearest_band(parameters, 18)
    assert 1 / model.dco_period(parameters, band, 0) < 4.5e9 < 1 / model.dco_period(parameters, band, 63)
    moved = model.centred(parameters, band, 12.5, 18)
    assert 1 / model.dco_period(moved, band, 12.5) == pytest.approx(4.5e9, rel=1e-12)
    assert model.fine_gain_hz(parameters, band, 16) == pytest.approx(2.4e6, rel=0.1)


@pytest.mark.parametrize("damage", [
    lambda p: p.pop("sampler"),
    lambda p: p["dco"].pop("fine_codes"),
    lambda p: p["dco"].update(period_s="220p"),
    lambda p: p["dco"].update(period_s=float("nan")),
    lambda p: p["dco"].update(band_period_s=[0.0] * 6),
    lambda p: p["dco"].update(fine_codes=[0, 8, 16, 24, 32, 40, 48, 56, 62]),
    lambda p: p["dco"].update(fine_period_s=[0.0] * 9),
    lambda p: p["sampler"].update(noise_rms_s=-1e-13),
    lambda p: p["noise"].update(white_dbc_1mhz=None),
])
def test_garbled_parameters_fail(damage):
    parameters = typed_parameters()
    damage(parameters)
    with pytest.raises(ValueError):
        model.check_parameters(parameters)


# LOOP AROUND THE PLANT AND THE TWIN

def twin_parameters():
    from echlock.plant import typed_in_parameters
    return typed_in_parameters("tt")


@pytest.mark.parametrize("w", [0, 5, 16])
def test_equation_matches_the_twin_at_a_held_weight(w):
    from echlock.twin import LogicTwin

    rng = np.random.default_rng(5)
    twin = LogicTwin(ratio=15, enable=1, mode=1, band_override=80, fine_override=int(30.3 * 256),
                     w_start=w, enable_wait=0)
    equation = model.EquationLogic(15, 80, 30.3, w)
    capture = 0
    for k in range(2000):
        early = int(rng.random() < 0.5)
        capture = (capture + 15 + int(rng.choice([0] * 40 + [1, -1]))) % 64
        twin.w = w
        expected = twin.step(early, capture)
        got = equation.step(early, capture)
        if k == 1:
            # the twin loads its presets in its first two edges
            equation.integral, equation.sigma = twin.integral, twin.sigma
        elif k > 1:
            assert (got.f, got.fine_code) == (expected.f, expected.fine_code), k


def test_loop_gain_row_as_built_and_with_a_doubled_frequency_path():
    parameters = twin_parameters()
    band = model.nearest_band(parameters, 15)
    for w in (0, 8, 16):
        assert abs(model.gain_case(parameters, 15, w)["gain_error_pct"]) < 20
    doubled = model.EquationLogic(15, band, model.GAIN_CODE, 0, freq_scale=2)
    assert model.gain_case(parameters, 15, 0, logic=doubled)["gain_error_pct"] > 20


def test_replay_starts_from_the_initial_phase():
    parameters = twin_parameters()
    band = model.nearest_band(parameters, 18)
    placed = model.centred(parameters, band, 25.3, 18)
    start = {"ratio": 18, "band": band, "fine": 25.3, "k_p": 192, "k_i": 16, "m": 8, "threshold": 6,
             "w_start": 16, "initial_phase_ui": -0.28, "dco_code": 25,
             "dco_frequency_hz": 1 / model.dco_period(placed, band, 25), "cycles": 110}
    lag = model.replay(parameters, start)
    assert len(lag) == 110
    assert lag[0] == pytest.approx(-0.28, abs=1e-9)
    # the loop pulls the DCO back: the lag rises towards the lock point and settles
    assert np.ptp(lag[-32:]) < 0.1
    assert abs(np.mean(lag[-32:]) - round(np.mean(lag[-32:]))) < 0.05
    assert lag[10] > lag[0]


@pytest.mark.parametrize("damage", [
    lambda s: s.pop("band"),
    lambda s: s.update(initial_phase_ui="0.3"),
    lambda s: s.update(initial_phase_ui=float("nan")),
    lambda s: s.update(ratio=30),
    lambda s: s.update(dco_frequency_hz=0.0),
])
def test_garbled_replay_start_fails(damage):
    parameters = twin_parameters()
    start = {"ratio": 18, "band": 90, "fine": 25.0, "k_p": 192, "k_i": 16, "m": 8, "threshold": 6,
             "w_start": 16, "initial_phase_ui": -0.28, "dco_code": 25, "dco_frequency_hz": 4.5e9,
             "cycles": 20}
    damage(start)
    with pytest.raises(ValueError):
        model.replay(parameters, start)


def test_relock_case_counts_two_handovers():
    case = model.relock_case(twin_parameters(), 18, 32.5, 3.0)
    assert case["relocked"] and case["lock_fell"]
    assert case["relock_handovers"] == 2
    assert 150 < case["relock_cycles"] < model.RELOCK_LIMIT


def test_jump_that_lock_rides_out_relocks_at_once():
    case = model.relock_case(twin_parameters(), 18, 32.5, 0.05)
    assert case["relocked"] and not case["lock_fell"]
    assert (case["relock_cycles"], case["relock_handovers"]) == (0, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_relock_worst_leaves_out_jumps_that_lock_rode_out(order):
    cases = [{"name": "held", "relock_cycles": 0, "relock_handovers": 0, "lock_fell": False},
             {"name": "slow", "relock_cycles": 420, "relock_handovers": 2, "lock_fell": True},
             {"name": "twice", "relock_cycles": 310, "relock_handovers": 4, "lock_fell": True}][::order]
    slowest, fewest = model.relock_worst(cases)
    assert (slowest["name"], fewest["name"]) == ("slow", "slow")


def test_relock_worst_without_a_fall_fails():
    with pytest.raises(ValueError):
        model.relock_worst([{"relock_cycles": 0, "relock_handovers": 0, "lock_fell": False}])
    with pytest.raises(ValueError):
        model.relock_worst([{"relock_cycles": None, "relock_handovers": 2, "lock_fell": True}])


def test_relock_case_that_never_reaches_the_lock_pair_fails(monkeypatch):
    monkeypatch.setattr(model, "LOCK_WAIT", 40)
    monkeypatch.setattr(model, "PAIR_WAIT", 40)
    with pytest.raises(RuntimeError):
        model.relock_case(twin_parameters(), 18, 32.5, 3.0)


# DCO STEPS

def test_dco_steps_from_the_top_band():
    # band 127 holds the target at N = 18: a 3 % slower DCO has no band to go to,
    # while no step locks at once and a 3 % faster DCO takes one band step down
    cases = model.dco_step_cases(typed_parameters(), 18, codes=(50.0,), fractions=(-0.03, 0.0, 0.03))
    slower, none, faster = cases
    assert slower["band"] == 127 and slower["failed"] and slower["cal_fail"]
    assert slower["dco_step_cycles"] > 2000
    assert not none["failed"] and none["dco_step_cycles"] == 0
    assert not faster["failed"] and 200 < faster["dco_step_cycles"] < 2000
    assert faster["end_band"] == 126 and faster["band_steps"] == 1
    assert abs(slower["code"] - 50) < 1


def test_drift_carries_the_lock_code():
    cases = model.dco_step_cases(twin_parameters(), 15, codes=(41.0, 21.0), fractions=(0.0,))
    assert [round(case["code"]) for case in cases] == [41, 21]
    assert all(case["dco_step_cycles"] == 0 for case in cases)


def test_cold_start_locks_and_a_band_gap_stops_it():
    parameters = twin_parameters()
    case = model.coldstart_case(parameters, 12, 0.0)
    assert case["locked"] and case["coldstart_cycles"] < 2000
    # bit 5 of the band bank at half its weight leaves 2.73 to 3.12 GHz unreached at tt
    parameters["dco"]["band_period_s"] = list(parameters["dco"]["band_period_s"])
    parameters["dco"]["band_period_s"][5] *= 134 / 271
    case = model.coldstart_case(parameters, 12, 0.0)
    assert not case["locked"] and case["coldstart_cycles"] == model.COLD_LIMIT


# BENCH SCRIPT

def run_bench(arguments, environment):
    import os
    import subprocess
    import sys
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run([sys.executable, str(root / "benches" / "loop.py"), *arguments],
                          cwd=root, env=env, capture_output=True, text=True, timeout=120)


def test_bench_without_its_environment_fails():
    result = run_bench(["model"], {})
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_with_a_garbled_environment_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    result = run_bench(["model"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                                   "SIGNOFF_NETLIST": str(tmp_path / "missing.spice"), "SIGNOFF_VDD": "0.7"})
    assert result.returncode != 0
    assert " = " not in result.stdout
    result = run_bench(["model"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                                   "SIGNOFF_NETLIST": str(header), "SIGNOFF_VDD": "0,7"})
    assert result.returncode != 0


def test_bench_with_an_unknown_mode_fails():
    assert run_bench(["agree"], {}).returncode != 0
    assert run_bench([], {}).returncode != 0


# DETERMINISTIC JITTER

def test_noiseless_lag_is_the_held_loop_around_the_equation():
    parameters = typed_parameters()
    band = model.nearest_band(parameters, 18)
    placed = model.centred(parameters, band, 20.375, 18)
    fast = model.noiseless_lag(placed, 18, band, 20.375, 68, 2, 1500)
    loop = model.Loop(placed, 18, noise=False, logic=model.EquationLogic(18, band, 20.375, 16, 68, 2))
    loop.held_w = 16
    assert np.array_equal(fast, model.run_held(loop, 1500)["lag"])


def test_peak_to_peak_windows_by_hand():
    runs = model.peak_to_peak_windows([0.0, 1.0, -2.0, 0.5, 0.5, 3.0], 3)
    assert runs.tolist() == [3.0, 3.0, 2.5, 2.5]
    assert model.peak_to_peak_windows([0.0, 1.0, -2.0], 3).tolist() == [3.0]


@pytest.mark.parametrize("values, window", [([1.0, 2.0], 3), ([1.0, float("nan"), 2.0], 2), ([1.0, 2.0], 1.5)])
def test_garbled_windows_fail(values, window):
    with pytest.raises(ValueError):
        model.peak_to_peak_windows(values, window)


def test_short_window_reads_low():
    # at an integer code the lock pair's slowest part is a sawtooth of several
    # thousand cycles, so every 384-cycle window misses about 1.2 ps of it
    case = model.deterministic_jitter(typed_parameters(), 18, 10.0, 64, 2, cycles=4096, window=384)
    assert case["dj_pp_ps"] == pytest.approx(3.53, abs=0.05)
    assert case["window_first_pp_ps"] == pytest.approx(2.37, abs=0.05)
    assert case["window_highest_pp_ps"] < case["dj_pp_ps"] - 1.0
    short = model.deterministic_jitter(typed_parameters(), 18, 10.0, 64, 2, cycles=384)
    assert short["dj_pp_ps"] == pytest.approx(case["window_first_pp_ps"], abs=1e-9)


def test_deterministic_jitter_follows_the_gains():
    # a doubled K_P doubles the limit cycle's proportional step
    one = model.deterministic_jitter(typed_parameters(), 18, 20.5, 64, 2, cycles=1024)["dj_pp_ps"]
    two = model.deterministic_jitter(typed_parameters(), 18, 20.5, 128, 2, cycles=1024)["dj_pp_ps"]
    assert two > 1.5 * one


@pytest.mark.parametrize("arguments", [{"code": 70.0}, {"code": "20"}, {"cycles": 0}, {"window": 10000},
                                       {"settle": -1}])
def test_garbled_deterministic_jitter_fails(arguments):
    call = {"code": 20.0, **arguments}
    code = call.pop("code")
    with pytest.raises(ValueError):
        model.deterministic_jitter(typed_parameters(), 18, code, **call)


def test_dco_steps_without_a_lock_to_start_from_fail(monkeypatch):
    # a cold start cut short of its search never locks
    monkeypatch.setattr(model, "COLD_LIMIT", 200)
    cases = model.dco_step_cases(twin_parameters(), 12, codes=(41.0, 21.0), fractions=(0.01,))
    assert len(cases) == 2
    assert all(case["failed"] and case["dco_step_cycles"] > 2000 for case in cases)


@pytest.mark.parametrize("up", [True, False])
def test_drift_across_a_band_step_keeps_lock(up):
    case = model.band_drift_case(twin_parameters(), 15, up)
    assert case["band_steps"] == 1
    assert case["end_band"] - case["start_band"] == (1 if up else -1)
    assert not case["lock_fell"]
    # the lock pair returns 64 balanced cycles after the K_I gear of the band step,
    # once the phase has come back from the step
    assert 64 <= case["pair_cycles"] <= 128


# GAIN SCALES AND SERVO

def test_search_linear_is_what_the_search_measures():
    from echlock.plant import Plant
    from echlock.twin import LogicTwin

    parameters = twin_parameters()
    plant = Plant(parameters, 15, seed=1, noise=False)
    twin = LogicTwin(ratio=15, enable=1)
    early, count = plant.pins()
    while twin.state_name != "track":
        out = twin.step(early, count)
        early, count = plant.step(out.band, out.fine_code, out.en)
    measured = twin.sum48 - twin.sum16
    # Each sum's captures may each fall a count apart, and each window's first cycle may still
    # run at the code before it, which moves a sum by a cycle's share of the linear term.
    linear = model.search_linear(parameters, twin.band)
    assert abs(measured - linear) < 3
    # 2048 over the linear term, so a slope twice as steep halves the scale
    assert model.search_scale(parameters, twin.band) == 2048 // round(model.search_linear(parameters, twin.band))
    assert twin.scale_acquire == 2048 // measured


def test_settling_cycles_by_hand():
    assert model.settling_cycles([10, 20, 15, 30, 16, 17, 18], 15, 20) == 4
    assert model.settling_cycles([16, 17, 18], 15, 20) == 0
    assert model.settling_cycles([16, 17, 21], 15, 20) is None
    # below the window counts as outside as well as above it
    assert model.settling_cycles([14, 16, 30, 16], 15, 20) == 3
    assert model.settling_cycles([30, 16, 14, 16], 15, 20) == 3


def test_lock_scale_between_codes():
    noise = [{"ratio": 12, "code": 8.0, "scale": 100.0}, {"ratio": 12, "code": 32.0, "scale": 124.0},
             {"ratio": 18, "code": 8.0, "scale": 50.0}]
    assert model.lock_scale(noise, 12, 20.0) == 112
    assert model.lock_scale(noise, 12, 2.0) == 100
    assert model.lock_scale(noise, 18, 40.0) == 50
    with pytest.raises(ValueError):
        model.lock_scale(noise, 15, 20.0)


def power_law(ratio_of_bandwidths):
    def fake_noise(parameters, ratio, code, seed, k_p, k_i, scale=64, servo=False):
        return {"bandwidth_mhz": 10.0 * (scale / 64) ** ratio_of_bandwidths}
    return fake_noise


def test_scale_window_interpolates_both_edges(monkeypatch):
    # bandwidth 10 MHz (scale / 64)^2: 12 MHz at 64 sqrt(1.2), 22 MHz at 64 sqrt(2.2)
    monkeypatch.setattr(model, "lock_noise", power_law(2))
    low, high, trials = model.scale_window(None, 18, 32.0, 80)
    assert low == pytest.approx(64 * 1.2 ** 0.5, rel=2e-2)
    assert high == pytest.approx(64 * 2.2 ** 0.5, rel=2e-2)
    assert [trial["scale"] for trial in trials] == sorted(trial["scale"] for trial in trials)


def test_scale_window_fails_without_a_rising_bandwidth_or_a_scale_inside(monkeypatch):
    monkeypatch.setattr(model, "lock_noise", power_law(-1))
    with pytest.raises(ValueError):
        model.scale_window(None, 18, 32.0, 80)
    monkeypatch.setattr(model, "lock_noise", power_law(8))
    with pytest.raises(ValueError):
        model.scale_window(None, 18, 32.0, 250)


def test_servo_settles_from_twice_and_half_its_scale():
    # the DCO's noise of the block benches, which the typed-in plant lacks
    parameters = twin_parameters()
    parameters["noise"] = {"white_dbc_1mhz": -86.0, "flicker_dbc_1mhz": -90.0, "sources": {}}
    band = model.nearest_band(parameters, 18)
    placed = model.centred(parameters, band, 32.0, 18)
    ends = []
    # at N = 18 the target is 6/64, and the two starts come within 9 % of each other after
    # 24,000 cycles and within 2 % after 40,000
    for start in (160, 40):
        record = model.run_held(model.servo_loop(placed, 18, band, 32.0, start), 40000)
        ends.append(np.mean(record["scale"][-4000:]))
        assert record["scale"][0] == start
    # both starts end on one scale, and far from where they began
    assert abs(ends[0] - ends[1]) < 0.08 * np.mean(ends)
    assert 48 < np.mean(ends) < 140


def test_loop_gain_row_holds_at_a_scale():
    parameters = twin_parameters()
    for scale in (40, 128):
        assert abs(model.gain_case(parameters, 15, 8, scale=scale)["gain_error_pct"]) < 20
