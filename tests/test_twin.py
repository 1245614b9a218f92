import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from echlock.plant import Plant, period_table, typed_in_parameters  # noqa: E402
from echlock.twin import F_MAX, STATE_NAMES, LogicTwin, servo_target_at  # noqa: E402

LOGIC_RTL = [ROOT / "rtl" / name for name in (
    "reset_sync.sv", "registers.sv", "loop_filter.sv", "sequencer.sv", "lock_detector.sv", "gain_servo.sv",
    "echlock_logic.sv")]
TRACE_BENCH = ROOT / "tests" / "cases" / "tb_logic_trace.sv"
STEP_CYCLES = 30   # target, walk to the integral, search, landing


def closed_loop(twin, plant, cycles, action=None):
    """Twin and plant in a loop; returns the pins given and the outputs after each edge."""
    pins, outputs = [], []
    early, count = plant.pins()
    for k in range(cycles):
        if action:
            action(k, twin, plant)
        pins.append((early, count))
        out = twin.step(early, count)
        outputs.append(out)
        early, count = plant.step(out.band, out.fine_code, out.en)
    return pins, outputs


# KNOWN ANSWERS

def test_delta_sigma_mean_in_open_loop():
    twin = LogicTwin(mode=2, enable=1, enable_wait=0, fine_override=20 * 256 + 77)
    codes = [twin.step(0, 0).fine_code for _ in range(257)]
    assert set(codes[1:]) == {20, 21}
    assert sum(codes[1:]) == 256 * 20 + 77


@pytest.mark.parametrize("target, ratio, expected", [
    (14, 12, 14), (14, 4, 14), (14, 13, 13), (14, 14, 12), (14, 15, 10), (14, 16, 9), (14, 17, 8),
    (14, 18, 6), (5, 18, 0), (63, 31, 37), (0, 12, 0)])
def test_servo_target_falls_with_the_ratio(target, ratio, expected):
    assert servo_target_at(target, ratio) == expected


def test_disabled_outputs_follow_the_registers():
    twin = LogicTwin(band_override=17, fine_override=40 * 256 + 128)
    for _ in range(5):
        out = twin.step(1, 5)
    assert (out.en, out.band, out.w, out.lock, out.state) == (0, 17, 0, 0, "disabled")
    assert out.f == (40 * 256 + 128) << 6


def test_frequency_path_step():
    # w = 0, k_p = 16: a count one above N moves F by -2 K_P = -32/256 of a code
    twin = LogicTwin(mode=1, enable=1, enable_wait=0, ratio=18, k_p=16, k_i=0, w_start=0)
    count = 0
    for _ in range(6):
        count = (count + 18) % 64
        twin.step(0, count)
    count = (count + 19) % 64
    twin.step(0, count)
    # the count is registered at this edge and used at the next
    before = twin.integral
    count = (count + 18) % 64
    twin.step(0, count)
    assert twin.integral - before == -32 * 64


def test_search_ends_on_the_nearest_band():
    params = typed_in_parameters("tt")
    table = period_table(params["dco"])
    for ratio in (12, 15, 18):
        twin = LogicTwin(ratio=ratio, enable=1)
        plant = Plant(params, ratio, seed=5, noise=False)
        closed_loop(twin, plant, 16 + 11 * 66 + 16)
        target = ratio * 250e6
        at_32 = 1 / table[:, 32]
        below = int(np.flatnonzero(at_32 <= target)[-1])
        nearest = min((below, below + 1), key=lambda band: abs(at_32[band] - target))
        assert twin.band == nearest, ratio
        assert twin.state_name == "track"
        # The start code comes from 64-cycle sums, each good to 3.9 MHz, so the
        # DCO must start within two sums' resolution of the target.
        start = np.interp(twin.integral / 16384, np.arange(64), 1 / table[nearest])
        assert abs(start - target) < 2 * 250e6 / 64, (ratio, twin.integral / 16384)


def narrow_carry_plant():
    """tt plant whose carry from band 63 to 64 leaves 15 % overlap, placed for N = 12.

    Band 63 is nearer the target at code 32, but its code 63 falls short of it.
    """
    params = typed_in_parameters("tt")
    dco = params["dco"]
    span = -dco["fine_period_s"][-1]
    dco["band_period_s"][6] = -(63 * -dco["band_period_s"][0] + 0.85 * span)
    plant = Plant(params, 12, seed=1, phase_ui=0.3)
    plant.frequency_shift = -0.0459
    return params, plant


def test_band_short_of_the_target_gives_way_to_the_other():
    params, plant = narrow_carry_plant()
    frequency = (1 + plant.frequency_shift) / period_table(params["dco"])
    target = 12 * 250e6
    assert frequency[63, 32] < target < frequency[64, 32]
    assert target - frequency[63, 32] < frequency[64, 32] - target
    assert frequency[63, 63] < target

    twin = LogicTwin(ratio=12, enable=1)
    _, outputs = closed_loop(twin, plant, 2000)
    states = [out.state for out in outputs]
    start = states.index("track")
    assert outputs[start].band == 64 and outputs[start].band_steps == 0
    assert 16 + 13 * 66 < start < 16 + 13 * 66 + 40
    locked = [k for k, out in enumerate(outputs) if out.lock]
    assert locked and locked[0] < 1500
    assert all(out.band == 64 for out in outputs[start:])


@pytest.mark.parametrize("ratio", [12, 18])
def test_cold_start_locks(ratio):
    twin = LogicTwin(ratio=ratio, enable=1)
    plant = Plant(typed_in_parameters("ss"), ratio, seed=2, phase_ui=0.4)
    _, outputs = closed_loop(twin, plant, 2000)
    locked = [k for k, out in enumerate(outputs) if out.lock]
    assert locked and locked[0] < 1500
    assert all(out.lock for out in outputs[locked[0]:])


@pytest.mark.parametrize("jump", [3.0, -3.0])
def test_phase_jump_takes_no_count_term(jump):
    twin = LogicTwin(ratio=15, enable=1)
    plant = Plant(typed_in_parameters("tt"), 15, seed=1, noise=False)
    closed_loop(twin, plant, 1600)
    assert twin.lock
    plant.jump(jump)
    early, count = plant.pins()
    for _ in range(4):
        before = twin.integral
        out = twin.step(early, count)
        early, count = plant.step(out.band, out.fine_code, out.en)
        if twin.jump:
            break
    assert twin.jump == 1 and twin.w == 0 and twin.lock == 0
    assert abs(twin.count_delta - 15) == 3
    # no count term in that cycle, K_I of the acquisition pair at the search's scale
    assert abs(twin.integral - before) == twin.k_i * twin.scale_acquire
    assert twin.gear == 63

    # K_I geared up until the phase is back, then the integral from before the jump
    for _ in range(63):
        out = twin.step(early, count)
        early, count = plant.step(out.band, out.fine_code, out.en)
        if twin.gear == 0:
            break
    assert twin.gear == 0
    assert twin.integral == (before >> 6) << 6


def test_two_large_count_errors_in_a_row_act():
    twin = LogicTwin(mode=1, enable=1, enable_wait=0, ratio=15, k_p=16, k_i=0, w_start=0)
    count = 0
    for _ in range(6):
        count = (count + 15) % 64
        twin.step(0, count)
    count = (count + 12) % 64
    twin.step(0, count)
    before = twin.integral
    count = (count + 12) % 64
    twin.step(0, count)
    assert twin.jump == 1 and twin.integral == before
    count = (count + 15) % 64
    twin.step(0, count)
    assert twin.jump == 0 and twin.integral - before == 16 * 16 * 8 * 3


def test_unreachable_target_ends_in_cal_fail():
    # N = 18 asks for 4.5 GHz, which the DCO at ss with every band reaches,
    # so the DCO here is slowed by half to leave the target out of reach.
    twin = LogicTwin(ratio=18, enable=1)
    plant = Plant(typed_in_parameters("ss"), 18, seed=3, noise=False)
    plant.frequency_shift = -0.5
    _, outputs = closed_loop(twin, plant, 3000)
    assert outputs[-1].cal_fail == 1
    assert outputs[-1].lock == 0 and outputs[-1].w == 0
    assert all(out.f <= F_MAX for out in outputs)


def test_lock_after_64_cycles_at_full_weight_and_slip_count():
    twin = LogicTwin(ratio=15, enable=1)
    plant = Plant(typed_in_parameters("tt"), 15, seed=8, noise=False)
    _, outputs = closed_loop(twin, plant, 1800)
    first_lock = next(k for k, out in enumerate(outputs) if out.lock)
    full = next(k for k, out in enumerate(outputs) if out.w == 16)
    assert first_lock == full + 64
    assert outputs[-1].slip_count == 0
    plant.jump(-2.7)
    _, outputs = closed_loop(twin, plant, 600)
    assert outputs[-1].slip_count == 1
    assert not all(out.lock for out in outputs) and outputs[-1].lock


def test_ratio_write_restarts_the_search():
    twin = LogicTwin(ratio=18, enable=1)
    plant = Plant(typed_in_parameters("tt"), 18, seed=2)
    closed_loop(twin, plant, 1600)
    assert twin.lock
    twin.ratio = 12
    out = twin.step(*plant.pins(), restart=True)
    assert (out.state, out.lock, out.w, out.band_steps) == ("wait", 0, 0, 0)
    plant.step(out.band, out.fine_code, out.en)
    _, outputs = closed_loop(twin, plant, 2000)
    assert outputs[-1].lock or outputs[-1].cal_fail
    assert outputs[-1].band < 64


def test_manual_mode_never_steps_the_band():
    # the preset band is two bands too slow for N = 18, so F runs to code 63
    twin = LogicTwin(ratio=18, enable=1, mode=1, enable_wait=0, band_override=94, fine_override=32 * 256)
    plant = Plant(typed_in_parameters("tt"), 18, seed=4)
    _, outputs = closed_loop(twin, plant, 3000)
    assert {out.band for out in outputs} == {94}
    assert all(out.state == "track" and not out.cal_fail for out in outputs[2:])
    # the sign term still dithers F a code below its limit now and then
    tail = [out.fine_code for out in outputs[-500:]]
    assert max(tail) == 63 and sum(tail) / len(tail) > 62.5


def test_open_loop_holds_the_codes():
    twin = LogicTwin(ratio=18, enable=1, mode=2, band_override=50, fine_override=10 * 256)
    plant = Plant(typed_in_parameters("tt"), 18, seed=4)
    _, outputs = closed_loop(twin, plant, 300)
    assert {(out.band, out.fine_code, out.lock, out.w) for out in outputs[20:]} == {(50, 10, 0, 0)}
    assert outputs[-1].state == "open" and outputs[-1].en == 1


# AGAINST THE RTL

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def rtl_outputs(tmp_path, pins, ctrl, extra=()):
    image = tmp_path / "trace.vvp"
    command = [tool("iverilog"), "-g2012", "-s", "tb_logic_trace", "-o", str(image),
               f"-Ptb_logic_trace.CTRL_RESET={ctrl}", *extra, *map(str, LOGIC_RTL), str(TRACE_BENCH)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    (tmp_path / "stimulus.txt").write_text("".join(f"{e} {c}\n" for e, c in pins))
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    assert f"RESULT cycles={len(pins)}" in run.stdout, run.stdout[-2000:]
    rows = [tuple(int(v) for v in line.split()) for line in (tmp_path / "outputs.txt").read_text().splitlines()]
    assert len(rows) == len(pins)
    return rows


def twin_rows(outputs):
    return [(o.band, o.fine_code, o.f, o.w, o.lock, o.en, o.cal_done, o.cal_fail, o.band_steps,
             o.slip_count, STATE_NAMES.index(o.state), o.pair) for o in outputs]


def assert_same(rows, outputs):
    expected = twin_rows(outputs)
    for k, (rtl, twin) in enumerate(zip(rows, expected)):
        assert rtl == twin, f"cycle {k}: rtl {rtl}, twin {twin}"


@pytest.mark.parametrize("corner, ratio, jump_at", [("ss", 12, 1700), ("ff", 18, None)])
def test_rtl_matches_twin_in_auto_mode(tmp_path, corner, ratio, jump_at):
    twin = LogicTwin(ratio=ratio, enable=1)
    plant = Plant(typed_in_parameters(corner), ratio, seed=11, phase_ui=0.3)

    def action(k, twin, plant):
        if k == jump_at:
            plant.jump(3.0)

    pins, outputs = closed_loop(twin, plant, 2200, action)
    assert any(out.lock for out in outputs)
    rows = rtl_outputs(tmp_path, pins, 1 | ratio << 3)
    assert_same(rows, outputs)


def test_rtl_matches_twin_through_band_steps(tmp_path):
    # fast drift down in frequency, so that F reaches its top end twice
    params = typed_in_parameters("ss")
    twin = LogicTwin(ratio=12, enable=1)
    plant = Plant(params, 12, seed=6)
    table = period_table(params["dco"])
    rate = -(table[88, 32] / table[89, 32] - 1) / 3000

    def action(k, twin, plant):
        if k > 1200:
            plant.frequency_shift += rate

    pins, outputs = closed_loop(twin, plant, 8000, action)
    bands = {out.band for out in outputs[1200:]}
    assert len(bands) >= 3 and any(out.state == "step" for out in outputs)
    rows = rtl_outputs(tmp_path, pins, 1 | 12 << 3)
    assert_same(rows, outputs)


def test_rtl_matches_twin_on_the_other_band(tmp_path):
    _, plant = narrow_carry_plant()
    twin = LogicTwin(ratio=12, enable=1)
    pins, outputs = closed_loop(twin, plant, 1500)
    assert twin.other == 1 and any(out.lock for out in outputs)
    rows = rtl_outputs(tmp_path, pins, 1 | 12 << 3)
    assert_same(rows, outputs)


def test_rtl_matches_twin_into_cal_fail(tmp_path):
    twin = LogicTwin(ratio=18, enable=1)
    plant = Plant(typed_in_parameters("ss"), 18, seed=3)
    plant.frequency_shift = -0.5
    pins, outputs = closed_loop(twin, plant, 2500)
    assert outputs[-1].cal_fail == 1
    rows = rtl_outputs(tmp_path, pins, 1 | 18 << 3)
    assert_same(rows, outputs)


def test_rtl_matches_twin_in_open_loop(tmp_path):
    twin = LogicTwin(ratio=18, enable=1, mode=2, band_override=96, fine_override=27 * 256 + 77)
    plant = Plant(typed_in_parameters("tt"), 18, seed=4)
    pins, outputs = closed_loop(twin, plant, 300)
    rows = rtl_outputs(tmp_path, pins, 1 | 2 << 1 | 18 << 3, [
        "-Ptb_logic_trace.BAND_RESET=96", f"-Ptb_logic_trace.FINE_RESET={27 * 256 + 77}"])
    assert_same(rows, outputs)


def test_rtl_matches_twin_in_manual_mode(tmp_path):
    settings = dict(ratio=18, band_override=96, fine_override=27 * 256 + 100, w_start=16,
                    k_p=192, k_i=16, mode=1, enable=1, enable_wait=0)
    twin = LogicTwin(**settings)
    plant = Plant(typed_in_parameters("tt"), 18, seed=4, phase_ui=0.28)
    pins, outputs = closed_loop(twin, plant, 400)
    handover = 8 | 6 << 6 | 16 << 11
    rows = rtl_outputs(tmp_path, pins, 1 | 1 << 1 | 18 << 3, [
        "-Ptb_logic_trace.BAND_RESET=96", f"-Ptb_logic_trace.FINE_RESET={27 * 256 + 100}",
        f"-Ptb_logic_trace.HANDOVER_RESET={handover}", "-Ptb_logic_trace.ENABLE_WAIT=0"])
    assert_same(rows, outputs)


# GAIN PAIRS, SATURATION AND CAL_FAIL

def locked_twin(corner, ratio, seed, noise=False, phase_ui=0.3, **settings):
    twin = LogicTwin(ratio=ratio, enable=1, **settings)
    plant = Plant(typed_in_parameters(corner), ratio, seed=seed, phase_ui=phase_ui, noise=noise)
    _, outputs = closed_loop(twin, plant, 1800)
    assert outputs[-1].lock
    return twin, plant, outputs


def test_lock_pair_after_64_cycles_of_lock_and_back_on_a_slip():
    twin = LogicTwin(ratio=15, enable=1, servo_enable=0)
    plant = Plant(typed_in_parameters("tt"), 15, seed=8, noise=False)
    _, outputs = closed_loop(twin, plant, 1800)
    locked = next(k for k, out in enumerate(outputs) if out.lock)
    paired = next(k for k, out in enumerate(outputs) if out.pair)
    assert paired == locked + 64
    assert all(out.pair for out in outputs[paired:])

    # the integral steps by K_I of the pair in use at the search's scale, 16 and then 2
    scale = twin.scale_acquire
    assert twin.scale_lock == scale

    def integral_steps(cycles):
        early, count = plant.pins()
        steps = set()
        for _ in range(cycles):
            before = twin.integral
            out = twin.step(early, count)
            early, count = plant.step(out.band, out.fine_code, out.en)
            steps.add(twin.integral - before)
        return steps

    assert integral_steps(200) == {2 * scale, -2 * scale}
    twin.k_i_lock = 5
    integral_steps(1)
    assert integral_steps(50) == {5 * scale, -5 * scale}

    # a 1-UI slip: no lock pair in the update that sees it
    plant.jump(-1.0)
    early, count = plant.pins()
    for _ in range(4):
        before = twin.integral
        out = twin.step(early, count)
        early, count = plant.step(out.band, out.fine_code, out.en)
        if twin.slip:
            break
    assert twin.slip and twin.count_delta == 14
    assert abs(twin.integral - before - 128 * ((192 * scale) >> 6)) == 16 * scale
    assert (out.pair, out.lock, out.w) == (0, 0, 0)
    _, outputs = closed_loop(twin, plant, 800)
    locked = next(k for k, out in enumerate(outputs) if out.lock)
    assert next(k for k, out in enumerate(outputs) if out.pair) == locked + 64


def walked_twin(corner, ratio, code, seed=3):
    """Locked twin and noisy plant with F's integral part walked to a fine code."""
    params = typed_in_parameters(corner)
    plant = Plant(params, ratio, seed=seed, phase_ui=0.2)
    frequency = 1 / plant.table
    target = ratio * plant.f_ref
    band = min(range(127), key=lambda b: abs(frequency[b, 32] - target))
    plant.frequency_shift = target / frequency[band, 44 if code > 32 else 20] - 1
    twin = LogicTwin(ratio=ratio, enable=1)
    pins, outputs = closed_loop(twin, plant, 1600)
    up = code > twin.integral / 16384

    def action(k, twin, plant):
        if (twin.integral / 16384 < code) == up:
            plant.frequency_shift -= 1e-6 if up else -1e-6

    more_pins, more_outputs = closed_loop(twin, plant, 6000, action)
    assert twin.lock and twin.pair and abs(twin.integral / 16384 - code) < 1
    walked_twin.record = (pins + more_pins, outputs + more_outputs)
    return twin, plant


def test_restart_and_band_step_leave_the_lock_pair():
    twin, plant, outputs = locked_twin("tt", 15, 8)
    assert outputs[-1].pair
    out = twin.step(*plant.pins(), restart=True)
    assert out.pair == 0
    # a band step in lock: the pair returns once the decisions after the K_I
    # gear have been balanced for 64 cycles
    twin, plant = walked_twin("ss", 12, 56)
    geared = []

    def action(k, twin, plant):
        plant.frequency_shift -= 1e-6
        if twin.gear:
            geared.append(k - 1)

    _, outputs = closed_loop(twin, plant, 6000, action)
    assert len({out.band for out in outputs}) == 2 and all(out.lock for out in outputs)
    first_step = next(k for k, out in enumerate(outputs) if out.state == "step")
    assert outputs[first_step].pair == 1
    back = next(k for k in range(geared[-1], len(outputs)) if outputs[k].pair)
    assert not any(out.pair for out in outputs[first_step + 1:back])
    assert 65 <= back - geared[-1] <= 128


def test_sparse_count_errors_at_the_top_step_the_band():
    # A 0.2 % step leaves the target just above code 63. The slips come too
    # rarely for four in any 64-cycle window, and the band must still step on
    # the second one that finds the integral at the top.
    twin, plant = walked_twin("ss", 12, 58)
    band = twin.band
    plant.frequency_shift = (1 + plant.frequency_shift) * 0.998 - 1
    errors = []

    def action(k, twin, plant):
        if k and twin.slip and twin.state in (4, 5):
            errors.append((k - 1, twin.integral >= 61 << 14))

    _, outputs = closed_loop(twin, plant, 3000, action)
    first_step = next(k for k, out in enumerate(outputs) if out.state == "step")
    before = [k for k, _ in errors if k <= first_step]
    assert max(sum(1 for k in before if start <= k < start + 64) for start in before) < 4
    assert before[-1] == first_step
    assert [top for k, top in errors if k <= first_step][-2:] == [True, True]
    assert min(b - a for a, b in zip(before, before[1:])) > 20
    assert outputs[first_step + STEP_CYCLES - 1].band == band
    assert outputs[first_step + STEP_CYCLES].band == band + 1
    assert outputs[-1].lock and not any(out.cal_fail for out in outputs)


def test_three_percent_step_at_ff_takes_five_band_steps_and_locks():
    twin, plant = walked_twin("ff", 12, 60)
    band = twin.band
    plant.frequency_shift = (1 + plant.frequency_shift) * 0.97 - 1
    _, outputs = closed_loop(twin, plant, 2200)
    assert outputs[-1].band == band + 5
    assert max(out.band_steps for out in outputs) == 5
    locked = next(k for k in range(len(outputs)) if all(out.lock for out in outputs[k:]))
    assert locked < 2000 and not any(out.cal_fail for out in outputs)


def test_eighth_band_step_without_lock_fails():
    twin, plant, outputs = locked_twin("ff", 12, 2)
    band = twin.band
    plant.frequency_shift = -0.07
    _, outputs = closed_loop(twin, plant, 3000)
    failed = next(k for k, out in enumerate(outputs) if out.cal_fail)
    assert [out.band_steps for out in outputs[failed - 1:failed + 1]] == [7, 7]
    assert outputs[failed - 1].state == "track"
    assert outputs[-1].band == band + 7
    assert (outputs[-1].cal_fail, outputs[-1].w, outputs[-1].lock) == (1, 0, 0)
    assert not any(out.lock for out in outputs[failed - 200:])


def gap_plant():
    """tt plant whose bands 63 and 64 leave a gap of a tenth of the fine span, with 12 f_ref in it."""
    params = typed_in_parameters("tt")
    dco = params["dco"]
    span = -dco["fine_period_s"][-1]
    dco["band_period_s"][6] = -(63 * -dco["band_period_s"][0] + 1.1 * span)
    table = period_table(dco)
    middle = (1 / table[63, 63] + 1 / table[64, 0]) / 2
    plant = Plant(params, 12, seed=1, phase_ui=0.3)
    plant.frequency_shift = 12 * 250e6 / middle - 1
    return plant


def test_band_step_reversal_fails():
    plant = gap_plant()
    frequency = (1 + plant.frequency_shift) / plant.table
    assert frequency[63, 63] < 12 * 250e6 < frequency[64, 0]
    twin = LogicTwin(ratio=12, enable=1)
    _, outputs = closed_loop(twin, plant, 4000)
    failed = next(k for k, out in enumerate(outputs) if out.cal_fail)
    tracked = [out.band for out in outputs[:failed] if out.state in ("track", "step")]
    assert len(set(tracked)) == 2 and outputs[failed].band_steps == 1
    assert not any(out.lock for out in outputs)
    assert (outputs[-1].cal_fail, outputs[-1].w) == (1, 0)


def test_rtl_matches_twin_through_five_band_steps(tmp_path):
    twin, plant = walked_twin("ff", 12, 60)
    pins, outputs = walked_twin.record
    plant.frequency_shift = (1 + plant.frequency_shift) * 0.97 - 1
    more_pins, more_outputs = closed_loop(twin, plant, 2200)
    assert more_outputs[-1].band_steps == 0 and max(out.band_steps for out in more_outputs) == 5
    rows = rtl_outputs(tmp_path, pins + more_pins, 1 | 12 << 3)
    assert_same(rows, outputs + more_outputs)


def test_rtl_matches_twin_into_cal_fail_after_seven_steps(tmp_path):
    twin = LogicTwin(ratio=12, enable=1)
    plant = Plant(typed_in_parameters("ff"), 12, seed=2, phase_ui=0.3, noise=False)

    def action(k, twin, plant):
        if k == 1800:
            plant.frequency_shift = -0.07

    pins, outputs = closed_loop(twin, plant, 3000, action)
    assert outputs[-1].cal_fail and outputs[-1].band_steps == 7
    rows = rtl_outputs(tmp_path, pins, 1 | 12 << 3)
    assert_same(rows, outputs)


def test_rtl_matches_twin_into_cal_fail_on_a_reversal(tmp_path):
    plant = gap_plant()
    twin = LogicTwin(ratio=12, enable=1)
    pins, outputs = closed_loop(twin, plant, 3000)
    assert outputs[-1].cal_fail and outputs[-1].band_steps == 1
    rows = rtl_outputs(tmp_path, pins, 1 | 12 << 3)
    assert_same(rows, outputs)


def test_steady_lock_near_the_top_does_not_step():
    # the fine code reaches 63 in the limit cycle, while the integral part stays below the end
    twin, plant = walked_twin("tt", 15, 62.4)
    band = twin.band
    _, outputs = closed_loop(twin, plant, 4000)
    assert max(out.fine_code for out in outputs) == 63
    assert {out.band for out in outputs} == {band}
    assert all(out.lock and out.pair for out in outputs)
