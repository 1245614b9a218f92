from itertools import groupby

import cocotb
from cocotb.triggers import Timer

from apb import (
    ABORTED, BAND, CTRL, FINE, GAIN, GAIN_LOCK, HANDOVER, PCLK_PERIOD_PS, REF_PERIOD_PS, SCALE, SCALE_RESET, SERVO,
    STATUS,
)
from closed_loop import LoopBench, ctrl_word, handover_word, servo_word
from echlock.twin import LOCK_CYCLES, scaled_gains

RELOCK_LIMIT = 2000


def status_word(outputs):
    return (outputs["lock"] | outputs["cal_done"] << 1 | outputs["cal_fail"] << 2 | outputs["w"] << 3
            | outputs["band_steps"] << 8 | outputs["slip_count"] << 11 | outputs["pair"] << 15)


def scale_word(outputs):
    return outputs["scale_acquire"] | outputs["scale_lock"] << 8


async def pulse(dut, name, delay_ps, length_ps):
    await Timer(delay_ps, unit="ps")
    getattr(dut, name).value = 0
    await Timer(length_ps, unit="ps")
    getattr(dut, name).value = 1


async def locked_bench(dut, corner="tt", ratio=15, seed=1, pclk_mhz=100):
    bench = LoopBench(dut, corner=corner, ratio=ratio, seed=seed, pclk_mhz=pclk_mhz)
    await bench.start()
    taken = await bench.lock_in(ratio)
    await bench.cycles(100)
    return bench, taken is not None


async def relock_or_fail(bench, limit=RELOCK_LIMIT):
    return await bench.wait_until(lambda outputs: outputs["lock"] or outputs["cal_fail"], limit)


# COLD START

@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], ratio=[12, 15, 18])
async def cold_start(dut, corner, ratio):
    bench = LoopBench(dut, corner=corner, ratio=ratio, seed=ratio)
    await bench.start()
    taken = await bench.lock_in(ratio)
    if taken is not None:
        since = bench.cycle
        await bench.cycles(200)
        bench.check(bench.held("lock", 1, since), "lock dropped in the 200 cycles after lock")
    dut._log.info("cold start %s N %d: lock after %s cycles", corner, ratio, taken)
    bench.finish()


def place_target(plant, ratio, band_offset=0.0, code_offset=0.0):
    """Shifts the DCO so that N f_ref lies at a chosen point of the band nearest to it at code 32."""
    frequency = 1 / plant.table
    target = ratio * plant.f_ref
    band = min(range(127), key=lambda b: abs(frequency[b, 32] - target))
    point = (frequency[band, 32] + band_offset * (frequency[band + 1, 32] - frequency[band, 32])
             + code_offset * (frequency[band, 33] - frequency[band, 32]))
    plant.frequency_shift = target / point - 1
    return band


@cocotb.test()
@cocotb.parametrize((("corner", "ratio", "band_offset", "code_offset"),
                     [("tt", 15, 0.0, 0.5), ("ss", 12, 0.7, 0.0), ("ff", 12, 0.7, 0.0)]))
async def placed_target(dut, corner, ratio, band_offset, code_offset):
    bench = LoopBench(dut, corner=corner, ratio=ratio, seed=60 + ratio)
    band = place_target(bench.plant, ratio, band_offset, code_offset)
    await bench.start()
    taken = await bench.lock_in(ratio)
    if taken is not None:
        since = bench.cycle
        await bench.cycles(200)
        bench.check(bench.held("lock", 1, since), "lock dropped in the 200 cycles after lock")
    dut._log.info("target at band %d + %.1f band, code 32 + %.1f, %s N %d: lock after %s cycles in band %d",
                  band, band_offset, code_offset, corner, ratio, taken, bench.trace[-1]["band"])
    bench.finish()


# CALIBRATION THAT CANNOT SUCCEED

@cocotb.test()
@cocotb.parametrize((("corner", "ratio"), [("tt", 4), ("ss", 31)]))
async def cal_fail(dut, corner, ratio):
    bench = LoopBench(dut, corner=corner, ratio=ratio, seed=40 + ratio)
    await bench.start()
    await bench.enable(ratio)
    taken = await bench.wait_for("cal_fail", 1, 8000)
    bench.check(taken is not None, "no cal_fail within 8000 cycles")
    if taken is not None:
        since = bench.cycle
        await bench.cycles(300)
        bench.check(bench.held("cal_fail", 1, since), "cal_fail did not hold")
        bench.check(bench.held("w", 0, since), "w not 0 after cal_fail")
    bench.check(bench.held("lock", 0, 0), "lock asserted")
    dut._log.info("target %d x 250 MHz at %s: cal_fail after %s cycles", ratio, corner, taken)
    bench.finish()


# PHASE JUMP AND RATIO CHANGE IN LOCK

@cocotb.test()
async def jump_3ui(dut):
    bench, locked = await locked_bench(dut, ratio=12, seed=7)
    if locked:
        bench.plant.jump(3.0)
        dropped = await bench.wait_for("lock", 0, 16)
        bench.check(dropped is not None, "lock held through a 3-UI jump")
        taken = await relock_or_fail(bench)
        bench.check(taken is not None and bench.trace[-1]["lock"],
                    f"no relock within {RELOCK_LIMIT} cycles of the jump")
        dut._log.info("3-UI jump at N 12: relock after %s cycles", taken)
    bench.finish()


@cocotb.test()
async def jump_3ui_fine_high(dut):
    bench, locked = await locked_bench(dut, ratio=18, seed=8)
    if locked:
        # a slower DCO walks F up towards code 61
        reached = False
        for _ in range(30000):
            if bench.trace[-1]["f_current"] >= 60 * 256:
                reached = True
                break
            bench.plant.frequency_shift -= 2e-6
            await bench.cycles(1)
        bench.check(reached, "F never reached code 60")
        await bench.cycles(50)
        code = bench.trace[-1]["f_current"] / 256
        bench.plant.jump(3.0)
        await bench.cycles(16)
        taken = await relock_or_fail(bench)
        bench.check(taken is not None, f"neither lock nor cal_fail within {RELOCK_LIMIT} cycles of the jump")
        dut._log.info("3-UI jump with F at %.2f: lock or cal_fail after %s cycles", code, taken)
    bench.finish()


@cocotb.test()
async def ratio_18_to_12(dut):
    bench, locked = await locked_bench(dut, ratio=18, seed=9)
    if locked:
        await bench.master.write(CTRL, ctrl_word(12))
        since = bench.cycle
        dropped = await bench.wait_for("lock", 0, 16)
        bench.check(dropped is not None, "lock held through a ratio write")
        taken = await relock_or_fail(bench)
        bench.check(taken is not None, f"neither lock nor cal_fail within {RELOCK_LIMIT} cycles")
        outcome = "lock" if bench.trace[-1]["lock"] else "cal_fail"
        dut._log.info("ratio 18 to 12: %s after %d cycles", outcome, bench.cycle - since)
    bench.finish()


# SLOW DRIFT ACROSS BAND BOUNDARIES

@cocotb.test()
@cocotb.parametrize((("corner", "ratio", "rate"), [("ss", 18, 6e-6), ("ff", 12, 3e-6)]))
async def drift(dut, corner, ratio, rate):
    bench, locked = await locked_bench(dut, corner=corner, ratio=ratio, seed=20 + ratio)
    if locked:
        since = bench.cycle
        band = bench.trace[-1]["band"]
        down = await bench.ramp(rate, 10, 60000)
        low = bench.trace[-1]["band"]
        up = await bench.ramp(-rate, 10, 60000)
        bench.criterion(down == 10 and up == 10, f"{down} band steps one way and {up} the other, not 10")
        bench.criterion(bench.held("lock", 1, since), "lock dropped during the drift")
        bench.criterion(bench.held("cal_fail", 0, since), "cal_fail during the drift")
        unlocked = [k for k in range(since, len(bench.trace)) if not bench.trace[k]["lock"]]
        dut._log.info("drift at %s N %d: band %d to %d and back to %d, %d cycles, %d without lock",
                      corner, ratio, band, low, bench.trace[-1]["band"], bench.cycle - since, len(unlocked))
        if unlocked:
            first = unlocked[0]
            bands = [entry["band"] for entry in bench.trace[first - 200:first + 1]]
            dut._log.info("first loss of lock %d cycles into the drift, band %d, bands before it %s, "
                          "lock pair's scale %d", first - since, bench.trace[first]["band"], sorted(set(bands)),
                          bench.trace[first - 1]["scale_lock"])
    bench.finish()


# GAIN PAIRS

PAIR_CYCLES = 64
ACQUISITION = (192, 16)
LOCK_GAINS = (64, 2)


def first(trace, name, value, since):
    return next((k for k in range(since, len(trace)) if trace[k][name] == value), None)


@cocotb.test()
async def pair_gear_down(dut):
    bench = LoopBench(dut, corner="tt", ratio=15, seed=71)
    await bench.start()
    since = len(bench.trace)
    await bench.lock_in(15)
    await bench.cycles(PAIR_CYCLES + 400)
    trace = bench.trace
    locked = first(trace, "lock", 1, since)
    paired = first(trace, "pair", 1, since)
    if locked is not None:
        bench.criterion(paired == locked + PAIR_CYCLES,
                        f"lock pair at cycle {paired}, lock at {locked}, not {PAIR_CYCLES} cycles apart")
        bench.criterion(bench.held("lock", 1, locked), "lock dropped")
        if paired is not None:
            bench.criterion(bench.held("pair", 1, paired), "lock pair left without an event")
            codes = [trace[k]["f_current"] / 256 for k in range(paired - 32, paired + 32)]
            dut._log.info("gear-down: lock pair %d cycles after lock, F %.2f to %.2f around it",
                          paired - locked, min(codes), max(codes))
    value = await bench.master.read(STATUS)
    window = [status_word(entry) for entry in bench.trace[-12:]]
    bench.check(value in window and value >> 15 == 1, f"STATUS read {value:#06x} in the lock pair")
    bench.finish()


@cocotb.test()
async def pair_slip_in_lock(dut):
    bench, locked = await locked_bench(dut, ratio=12, seed=72)
    if locked:
        taken = await bench.wait_for("pair", 1, PAIR_CYCLES + 8)
        bench.criterion(taken is not None, "no lock pair before the slip")
        # The twin runs one edge ahead of the outputs compared, and the RTL
        # matches it in every cycle, so the update is read from the twin.
        twin = bench.twin
        scale = bench.trace[-1]["scale_acquire"]
        before = twin.integral
        bench.plant.jump(-1.0)
        slip = None
        for _ in range(8):
            await bench.cycles(1)
            if twin.slip:
                slip = (twin.integral - before, twin.count_delta, bench.twin_output._asdict())
                break
            before = twin.integral
        bench.criterion(slip is not None, "no slip within 8 cycles of a 1-UI jump")
        if slip is not None:
            change, count, outputs = slip
            error = 12 - count
            k_p, k_i = scaled_gains(*ACQUISITION, scale)
            count_term = 128 * k_p * error
            bench.criterion(error != 0 and abs(change - count_term) == k_i,
                            f"slip update {change} with c {count}, not the acquisition pair's {count_term} "
                            f"+- {k_i} at scale {scale}")
            bench.criterion(outputs["pair"] == 0 and outputs["lock"] == 0 and outputs["w"] == 0,
                            f"after the slip pair {outputs['pair']}, lock {outputs['lock']}, w {outputs['w']}")
            dut._log.info("slip in lock: c %d, integral moved %d (acquisition pair at scale %d, %d +- %d)",
                          count, change, scale, count_term, k_i)
        taken = await bench.wait_for("lock", 1, RELOCK_LIMIT)
        bench.criterion(taken is not None, f"no relock within {RELOCK_LIMIT} cycles")
        if taken is not None:
            again = await bench.wait_for("pair", 1, PAIR_CYCLES + 2)
            bench.criterion(again == PAIR_CYCLES, f"lock pair {again} cycles after relock")
    bench.finish()


@cocotb.test()
async def pair_gain_lock_write(dut):
    bench, locked = await locked_bench(dut, corner="ss", ratio=18, seed=73)
    if locked:
        await bench.wait_for("pair", 1, PAIR_CYCLES + 8)
        since = bench.cycle
        await bench.master.write(GAIN_LOCK, 48 | 3 << 8)
        registers = bench.registers()
        bench.check((registers["k_p_lock"], registers["k_i_lock"]) == (48, 3), f"GAIN_LOCK holds {registers}")
        await bench.cycles(500)
        value = await bench.master.read(GAIN_LOCK)
        bench.check(value == 48 | 3 << 8, f"GAIN_LOCK read {value:#06x}")
        bench.criterion(bench.held("lock", 1, since) and bench.held("pair", 1, since),
                        "lock or the lock pair dropped after a GAIN_LOCK write")
    bench.finish()


@cocotb.test()
async def pair_restart_in_lock(dut):
    bench, locked = await locked_bench(dut, ratio=15, seed=74)
    if locked:
        await bench.wait_for("pair", 1, PAIR_CYCLES + 8)
        since = len(bench.trace)
        await bench.master.write(CTRL, ctrl_word(15, restart=1))
        await bench.cycles(4)
        pulse_at = first(bench.trace, "restart", 1, since)
        bench.check(pulse_at is not None, "no restart pulse")
        if pulse_at is not None:
            # the pulse is seen at one edge and acts at the next
            after = bench.trace[pulse_at + 1]
            bench.criterion(after["pair"] == 0, "lock pair held at the edge of the restart")
        taken = await bench.wait_for("lock", 1, RELOCK_LIMIT)
        bench.criterion(taken is not None, f"no lock within {RELOCK_LIMIT} cycles of the restart")
        if taken is not None:
            again = await bench.wait_for("pair", 1, PAIR_CYCLES + 2)
            bench.criterion(again == PAIR_CYCLES, f"lock pair {again} cycles after lock")
    bench.finish()


# SLOW DRIFT WITH THE LOCK PAIR
# The DCO drifts from a code placed near the end that it drifts toward. The
# band must step once with lock held throughout. The lock pair returns 64
# cycles after the decisions are balanced again, and they must be balanced
# within 64 cycles of the end of the K_I gear, so the pair is back within 128.

@cocotb.test()
@cocotb.parametrize((("corner", "ratio", "band", "rate"),
                     [(corner, ratio, band, 1e-6 if band == "up" else 2e-6)
                      for corner in ("ss", "ff") for ratio in (12, 18) for band in ("up", "down")]
                     + [("ff", 12, "down", 1.5e-6)]))
async def drift_pair(dut, corner, ratio, band, rate):
    up = band == "up"
    bench = LoopBench(dut, corner=corner, ratio=ratio, seed=80 + ratio)
    bench.place_code(46 if up else 18)
    await bench.start()
    taken = await bench.lock_in(ratio)
    if taken is not None:
        await bench.cycles(200)
        since = len(bench.trace)
        start_band = bench.trace[-1]["band"]
        start_code = bench.integral_code()
        gear = 0
        gear_end = None
        paired = None
        for drifted in range(30000):
            bench.plant.frequency_shift += -rate if up else rate
            await bench.cycles(1)
            gear_before, gear = gear, int(dut.sequencer.gear_q.value)
            if bench.trace[-1]["band"] != start_band and gear_before and not gear:
                gear_end = bench.cycle
            if gear_end is not None and bench.trace[-1]["pair"]:
                paired = bench.cycle - gear_end
                break
        bands = [entry["band"] for entry in bench.trace[since:]]
        bench.criterion(bands[-1] == start_band + (1 if up else -1) and len(set(bands)) == 2,
                        f"bands {sorted(set(bands))} from {start_band}, not one step {band}")
        bench.criterion(bench.held("lock", 1, since), "lock dropped during the drift")
        bench.criterion(paired is not None and paired <= 2 * PAIR_CYCLES,
                        f"lock pair {paired} cycles after the gear's end")
        balance = None
        if paired is not None:
            threshold = bench.registers()["threshold"]
            back = len(bench.trace) - 1
            wait = range(back - PAIR_CYCLES + 1, back + 1)
            bench.criterion(all(bench.balanced(k, threshold) for k in wait),
                            "lock pair back with unbalanced decisions in its wait")
            balance = paired - PAIR_CYCLES
        dut._log.info("drift %s at %s N %d from code %.1f: band %d to %d after %d cycles, decisions balanced %s "
                      "and lock pair %s cycles after the gear", band, corner, ratio, start_code, start_band,
                      bands[-1], drifted + 1, balance, paired)
    bench.finish()


# MANUAL START

async def manual_start(bench, ratio, scale=64, target=15, w_start=0, code_offset=0.0):
    """Presets BAND and FINE at N f_ref, SERVO and HANDOVER, and enables in manual mode."""
    band, code = bench.target_code()
    fine = round((code + code_offset) * 256)
    await bench.master.write(HANDOVER, handover_word(w_start=w_start))
    await bench.master.write(SERVO, servo_word(scale, target))
    await bench.master.write(BAND, band)
    await bench.master.write(FINE, fine)
    await bench.master.write(CTRL, ctrl_word(ratio, mode=1))
    return band, fine / 256


async def manual_restart(bench, ratio, scale, target=15):
    """Restarts in manual mode at a new manual scale; returns the cycles until both scales hold it."""
    await bench.master.write(SERVO, servo_word(scale, target))
    await bench.master.write(CTRL, ctrl_word(ratio, mode=1, restart=1))
    return await bench.wait_until(lambda outputs: outputs["scale_acquire"] == scale == outputs["scale_lock"], 64)


async def read_scale(bench, what):
    """Reads SCALE and checks it against the scale nets during the access."""
    begin = bench.cycle
    value = await bench.master.read(SCALE)
    seen = [scale_word(entry) for entry in bench.trace[begin - 1:bench.cycle]]
    bench.check(value in seen, f"SCALE read {value:#06x} {what}, not a value of the access window")
    return value


# LOCK FROM A PHASE ERROR
# Manual mode at full weight, with the reference 0.4 UI ahead of the DCO and F
# at (or 2 codes below) the code of N f_ref. The phase slews with one-sided
# decisions and no slip, and lock must wait for balanced decisions. Every
# 16-cycle window of the 64-cycle wait before lock rises must be within the
# threshold, and lock must then hold for 2,000 cycles.

LOCK_HOLD = 2000


@cocotb.test()
@cocotb.parametrize((("corner", "code_offset"), [("tt", 0.0), ("ss", 0.0), ("ff", 0.0), ("tt", -2.0)]))
async def lock_phase(dut, corner, code_offset):
    bench = LoopBench(dut, corner=corner, ratio=12, seed=120, phase_ui=-0.4)
    await bench.start()
    band, code = await manual_start(bench, 12, w_start=16, code_offset=code_offset)
    since = len(bench.trace)
    taken = await bench.wait_for("lock", 1, RELOCK_LIMIT)
    bench.criterion(taken is not None, f"no lock within {RELOCK_LIMIT} cycles of the manual start")
    if taken is not None:
        rise = len(bench.trace) - 1
        threshold = bench.registers()["threshold"]
        sums = [bench.sign_sum(k) for k in range(rise - LOCK_CYCLES + 1, rise + 1)]
        decisions = {entry["early"] for entry in bench.trace[rise - LOCK_CYCLES:rise]}
        worst = max(sums, key=abs)
        bench.criterion(abs(worst) <= threshold, f"lock rose with a sign sum of {worst} in its wait")
        bench.criterion(len(decisions) == 2, "lock rose after decisions all of one sign")
        await bench.cycles(LOCK_HOLD)
        held = bench.held("lock", 1, rise)
        dropped = next((k - rise for k in range(rise, len(bench.trace)) if not bench.trace[k]["lock"]), None)
        bench.criterion(held, f"lock dropped {dropped} cycles after it rose")
        one_sided = max(len(list(run)) for _, run in groupby(entry["early"] for entry in bench.trace[since:rise]))
        dut._log.info("phase lock at %s N 12 from band %d code %.2f: lock %d cycles after the start, worst sign "
                      "sum %d in its wait, longest one-sided run %d, %s", corner, band, code, taken, worst,
                      one_sided, "held" if held else f"dropped after {dropped} cycles")
    bench.finish()


# GAIN SERVO
# ss, N 12, with white FM 10 dB above the typed-in figure, where the lock
# pair's scale settles well inside its range at a target of 15/64. The scale
# wanders by a few steps about that point, so the settled scale and each end
# are means over thousands of cycles.

SERVO_PLANT = {"corner": "ss", "ratio": 12, "white_dbc_1mhz": -90.0}
SERVO_SETTLE = 4000
SERVO_WINDOW = 6000
SERVO_NEAR = 0.04
SERVO_LIMIT = 30000
SERVO_TAIL = 2000
SERVO_TOLERANCE = 0.05


def mean_scale(trace):
    return sum(entry["scale_lock"] for entry in trace) / len(trace)


@cocotb.test()
async def servo_converge(dut):
    bench = LoopBench(dut, seed=130, phase_ui=0.1, **SERVO_PLANT)
    await bench.start()
    await manual_start(bench, 12)
    paired = await bench.wait_for("pair", 1, RELOCK_LIMIT)
    bench.criterion(paired is not None, "no lock pair after the manual start")
    if paired is not None:
        await bench.cycles(SERVO_SETTLE + SERVO_WINDOW)
        settled = mean_scale(bench.trace[-SERVO_WINDOW:])
        dut._log.info("servo: lock pair's scale settled at %.1f from 64", settled)
        for factor in (2.0, 0.5):
            scale = round(factor * settled)
            loaded = await manual_restart(bench, 12, scale)
            bench.check(loaded is not None, f"manual scale {scale} not loaded after the restart")
            begin = len(bench.trace)
            value = await read_scale(bench, "after the restart")
            bench.check(value == scale | scale << 8, f"SCALE read {value:#06x} after a restart at scale {scale}")
            near = await bench.wait_until(
                lambda outputs: abs(outputs["scale_lock"] - settled) <= SERVO_NEAR * settled, SERVO_LIMIT)
            reached = None if near is None else len(bench.trace) - begin
            await bench.cycles(SERVO_TAIL)
            end = mean_scale(bench.trace[-SERVO_TAIL:])
            bench.criterion(reached is not None,
                            f"scale from {scale} not within {100 * SERVO_NEAR:.0f} % of {settled:.1f} "
                            f"in {SERVO_LIMIT} cycles")
            bench.criterion(abs(end / settled - 1) <= SERVO_TOLERANCE,
                            f"scale from {scale} ended at {end:.1f}, settled {settled:.1f}")
            dut._log.info("servo from %d: within %.0f %% of %.1f after %s cycles, %.1f (%+.1f %%) over the next %d",
                          scale, 100 * SERVO_NEAR, settled, reached, end, 100 * (end / settled - 1), SERVO_TAIL)
    bench.finish()


@cocotb.test()
async def servo_freeze(dut):
    bench = LoopBench(dut, corner="tt", ratio=15, seed=131, phase_ui=0.1)
    await bench.start()
    await manual_start(bench, 15)
    paired = await bench.wait_for("pair", 1, RELOCK_LIMIT)
    bench.criterion(paired is not None, "no lock pair after the manual start")
    if paired is not None:
        start = len(bench.trace) - 1
        await bench.cycles(300)
        moving = bench.trace[start]["scale_lock"] - bench.trace[-1]["scale_lock"]
        bench.criterion(moving != 0, "scale did not move in 300 cycles of the lock pair")
        bench.plant.jump(-1.0)
        dropped = await bench.wait_for("lock", 0, 16)
        bench.criterion(dropped is not None, "no slip within 16 cycles of a 1-UI jump")
        if dropped is not None:
            # the edge that sees the slip is the first with lock low
            slip = len(bench.trace) - 1
            frozen = bench.trace[slip - 1]["scale_lock"]
            reading = cocotb.start_soon(read_scale(bench, "after the slip"))
            sums = set()
            back = None
            for _ in range(RELOCK_LIMIT):
                sums.add(bench.servo_sum())
                if bench.trace[-1]["pair"]:
                    back = len(bench.trace) - 1
                    break
                await bench.cycles(1)
            value = await reading
            bench.check(value >> 8 == frozen, f"SCALE read {value:#06x} after the slip, lock pair's scale {frozen}")
            bench.criterion(back is not None, f"lock pair not back within {RELOCK_LIMIT} cycles of the slip")
            if back is not None:
                scales = {entry["scale_lock"] for entry in bench.trace[slip - 1:back + 1]}
                bench.criterion(scales == {frozen}, f"scale took {sorted(scales)} from the slip to the pair's return")
                bench.criterion(len(sums) == 1, f"servo sum took {len(sums)} values from the slip to the pair's return")
                resumed = await bench.wait_until(lambda outputs: outputs["scale_lock"] != frozen, 400)
                bench.criterion(resumed is not None, "scale did not move in 400 cycles after the pair's return")
                dut._log.info("servo freeze: scale moved %d in 300 cycles of the pair, held at %d for the %d cycles "
                              "from the slip to the pair's return, moved again %s cycles later",
                              moving, frozen, back - slip + 1, resumed)
    bench.finish()


# The typed-in plant at tt, N 15, drives the scale down at a target of 15/64,
# and white FM 25 dB above it at tt, N 12, drives it up at target 0.

SERVO_HOLD = 1000
SERVO_PUSHES = 4


@cocotb.test()
@cocotb.parametrize((("ratio", "white_dbc_1mhz", "target", "scale", "bound"),
                     [(15, None, 15, 48, 32), (12, -75.0, 0, 248, 255)]))
async def servo_bound(dut, ratio, white_dbc_1mhz, target, scale, bound):
    bench = LoopBench(dut, corner="tt", ratio=ratio, seed=132, phase_ui=0.1, white_dbc_1mhz=white_dbc_1mhz)
    await bench.start()
    await manual_start(bench, ratio, scale=scale, target=target)
    arrived = await bench.wait_for("scale_lock", bound, 4000)
    bench.criterion(arrived is not None, f"scale from {scale} did not reach {bound} in 4000 cycles")
    if arrived is not None:
        since = len(bench.trace) - 1
        # a push is a servo sum that reached its limit with the scale already at the bound
        limit = 2048 - 64 - target if bound == 32 else 2048 - 64 + target
        sign = -1 if bound == 32 else 1
        pushes = 0
        before = bench.servo_sum()
        for _ in range(SERVO_HOLD):
            await bench.cycles(1)
            now = bench.servo_sum()
            if now == 0 and sign * before >= limit:
                pushes += 1
            before = now
        bench.criterion(bench.held("scale_lock", bound, since), f"scale left {bound}")
        bench.criterion(pushes >= SERVO_PUSHES, f"{pushes} servo steps past {bound} in {SERVO_HOLD} cycles")
        dut._log.info("servo bound %d: reached from %d after %d cycles, held for %d cycles against %d steps past it",
                      bound, scale, arrived, SERVO_HOLD, pushes)
    if bound == 32:
        # a manual scale below the range loads the bound into both pairs
        await bench.master.write(SERVO, servo_word(4, target))
        await bench.master.write(CTRL, ctrl_word(ratio, mode=1, restart=1))
        loaded = await bench.wait_for("scale_acquire", 32, 64)
        value = await read_scale(bench, "after a restart at manual scale 4")
        bench.check(loaded is not None and value == 0x2020, f"SCALE read {value:#06x} after manual scale 4")
    scales = [entry[name] for entry in bench.trace for name in ("scale_acquire", "scale_lock")]
    bench.check(32 <= min(scales) and max(scales) <= 255, f"scales from {min(scales)} to {max(scales)}")
    bench.finish()


# DCO STEPS IN LOCK
# The DCO is walked to the code, held until the lock pair is in, and then
# stepped at once. Lock must return within the cold-start bound and hold for
# 200 cycles, with no cal_fail. The step of a few tenths of a percent from
# code 60 leaves the target just beyond the band's fine range, where slips come
# too rarely for any 64-cycle window, and the band must step all the same.

STEP_HOLD = 200


@cocotb.test()
@cocotb.parametrize((("corner", "ratio", "code", "step", "steps"),
                     [("ff", 12, 60, -0.03, 5), ("tt", 13, 8, 0.03, None), ("ss", 18, 50, -0.01, None),
                      ("tt", 15, 30, 0.01, None), ("tt", 15, 60, -0.002, 1)]))
async def dco_step(dut, corner, ratio, code, step, steps):
    bench = LoopBench(dut, corner=corner, ratio=ratio, seed=90 + ratio)
    bench.place_code(44 if code > 32 else 20)
    await bench.start()
    taken = await bench.lock_in(ratio)
    if taken is not None:
        walked = await bench.walk_to(code, 1e-6, 15000)
        bench.criterion(walked is not None, f"F did not reach code {code}")
        await bench.wait_for("pair", 1, 400)
        since = len(bench.trace)
        start_band = bench.trace[-1]["band"]
        start_code = bench.integral_code()
        bench.step_frequency(step)
        held_from = None
        for _ in range(RELOCK_LIMIT + STEP_HOLD):
            await bench.cycles(1)
            if not bench.trace[-1]["lock"]:
                held_from = None
            elif held_from is None:
                held_from = len(bench.trace) - 1
            if held_from is not None and len(bench.trace) - held_from > STEP_HOLD:
                break
        trace = bench.trace[since:]
        bands = [trace[0]["band"]] + [b["band"] for a, b in zip(trace, trace[1:]) if a["band"] != b["band"]]
        relock = None if held_from is None else held_from - since
        bench.criterion(relock is not None and relock <= RELOCK_LIMIT
                        and len(bench.trace) - held_from > STEP_HOLD,
                        f"lock returned at {relock} cycles and held {len(bench.trace) - (held_from or 0)}")
        bench.criterion(not any(entry["cal_fail"] for entry in trace), "cal_fail after the step")
        if steps is not None:
            bench.criterion(len(bands) - 1 == steps, f"{len(bands) - 1} band steps, not {steps}")
        dut._log.info("DCO step %+.1f %% at %s N %d from band %d code %.2f: bands %s, lock after %s cycles",
                      100 * step, corner, ratio, start_band, start_code, bands, relock)
    bench.finish()


# RESETS OF ONE SIDE

@cocotb.test()
async def presetn_in_lock(dut):
    bench, locked = await locked_bench(dut, seed=31)
    before = bench.registers()
    since = bench.cycle
    for length in (300, PCLK_PERIOD_PS[100] * 3, REF_PERIOD_PS * 20):
        await pulse(dut, "presetn", bench.rng.randrange(1, 20 * REF_PERIOD_PS), length)
        await bench.cycles(40)
    await bench.cycles(100)
    bench.check(bench.registers() == before, "registers changed")
    bench.check(bench.held("restart", 0, since), "restart pulse")
    bench.check(locked and bench.held("lock", 1, since), "lock dropped")
    value = await bench.master.read(GAIN)
    bench.check(value == before["k_p"] | before["k_i"] << 8, f"GAIN read {value:#06x} after presetn")
    bench.finish()


@cocotb.test()
async def presetn_during_access(dut):
    bench, locked = await locked_bench(dut, seed=32)
    since = bench.cycle
    k_p = 192
    for trial in range(8):
        new = 184 if k_p == 192 else 192
        delay = bench.rng.randrange(0, 6 * PCLK_PERIOD_PS[100])
        reset = cocotb.start_soon(pulse(dut, "presetn", delay, bench.rng.choice([300, 2 * PCLK_PERIOD_PS[100]])))
        result = await bench.master.write(GAIN, new | 16 << 8)
        await reset
        await bench.cycles(30)
        held = bench.registers()["k_p"]
        bench.check(held in (k_p, new), f"trial {trial}: K_P {held}")
        if result != ABORTED:
            bench.check(held == new, f"trial {trial}: completed write lost")
        k_p = held
    bench.check(bench.held("restart", 0, since), "restart pulse")
    bench.check(locked and bench.held("lock", 1, since), "lock dropped")
    bench.finish()


async def check_reset_and_relock(bench, since):
    """After a ref_clk reset: reset values held with nothing replayed, then a cold start."""
    await bench.cycles(300)
    expected = {"enable": 0, "mode": 0, "ratio": 18, "k_p": 192, "k_i": 16, "k_p_lock": 64, "k_i_lock": 2,
                "m": 8, "threshold": 6, "w_start": 0, "band_override": 64, "fine_override": 0x2000,
                "servo_enable": 1, "servo_target": 14, "manual_scale": 64}
    bench.check(bench.registers() == expected, f"registers after rst_n {bench.registers()}")
    value = await read_scale(bench, "after rst_n")
    bench.check(value == SCALE_RESET, f"SCALE read {value:#06x} after rst_n")
    bench.check(bench.held("en", 0, since), "DCO enabled after rst_n without a write")
    bench.check(bench.held("restart", 0, since), "restart pulse after rst_n")
    await bench.lock_in(15)


@cocotb.test()
async def rst_n_in_lock(dut):
    bench, locked = await locked_bench(dut, seed=33)
    bench.check(locked, "no lock before the reset")
    await pulse(dut, "rst_n", bench.rng.randrange(1, 4 * REF_PERIOD_PS), 1500)
    since = bench.cycle + 1
    await check_reset_and_relock(bench, since)
    bench.finish()


@cocotb.test()
@cocotb.parametrize(pclk_mhz=[10, 100, 500])
async def rst_n_during_access(dut, pclk_mhz):
    bench, locked = await locked_bench(dut, seed=34, pclk_mhz=pclk_mhz)
    bench.check(locked, "no lock before the reset")
    delay = bench.rng.randrange(0, 4 * PCLK_PERIOD_PS[pclk_mhz])
    reset = cocotb.start_soon(pulse(dut, "rst_n", delay, 3 * REF_PERIOD_PS))
    result = await bench.master.write(CTRL, ctrl_word(15, restart=1))
    await reset
    bench.check(result == 0, f"access returned {result}")
    since = bench.cycle + 1
    await check_reset_and_relock(bench, since)
    bench.finish()


# REGISTER ACCESS IN LOCK

@cocotb.test()
@cocotb.parametrize(pclk_mhz=[10, 100, 500])
async def access_in_lock(dut, pclk_mhz):
    bench, locked = await locked_bench(dut, seed=50 + pclk_mhz, pclk_mhz=pclk_mhz)
    rng = bench.rng
    since = bench.cycle
    gain = 0x10C0
    handover = 0x0188
    for _ in range(40):
        choice = rng.randrange(7)
        begin = bench.cycle
        if choice == 0:
            gain = rng.randrange(176, 209) | rng.randrange(12, 21) << 8
            await bench.master.write(GAIN, gain)
        elif choice == 1:
            handover = rng.randrange(6, 11) | rng.randrange(5, 8) << 6
            await bench.master.write(HANDOVER, handover)
        elif choice == 2:
            await bench.master.write(FINE, rng.randrange(1 << 14))
        else:
            addr = (STATUS, BAND, FINE, SCALE)[choice - 3]
            value = await bench.master.read(addr)
            window = bench.trace[begin - 1:bench.cycle]
            seen = [status_word(entry) if addr == STATUS else entry["band"] if addr == BAND
                    else entry["f_current"] if addr == FINE else scale_word(entry) for entry in window]
            bench.check(value in seen, f"read {addr:#04x} gave {value:#06x}, not a value of the access window")
        registers = bench.registers()
        bench.check(registers["k_p"] | registers["k_i"] << 8 == gain, "GAIN does not hold the last write")
        bench.check(registers["m"] | registers["threshold"] << 6 == handover, "HANDOVER does not hold the last write")
    value = await bench.master.read(CTRL)
    bench.check(value == ctrl_word(15), f"CTRL read {value:#06x}")
    bench.check(bench.held("restart", 0, since), "restart pulse from a write in auto mode")
    bench.check(locked and bench.held("lock", 1, since), "lock dropped")
    bench.finish()
