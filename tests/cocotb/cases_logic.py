import cocotb
from cocotb.triggers import Timer

from apb import ABORTED, BAND, CTRL, FINE, GAIN, HANDOVER, PCLK_PERIOD_PS, REF_PERIOD_PS, STATUS
from closed_loop import LoopBench, ctrl_word

RELOCK_LIMIT = 2000


def status_word(outputs):
    return (outputs["lock"] | outputs["cal_done"] << 1 | outputs["cal_fail"] << 2 | outputs["w"] << 3
            | outputs["band_steps"] << 8 | outputs["slip_count"] << 11 | outputs["pair"] << 15)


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
        bench.check(down == 10 and up == 10, f"{down} band steps one way and {up} the other, not 10")
        bench.check(bench.held("lock", 1, since), "lock dropped during the drift")
        bench.check(bench.held("cal_fail", 0, since), "cal_fail during the drift")
        unlocked = [k for k in range(since, len(bench.trace)) if not bench.trace[k]["lock"]]
        dut._log.info("drift at %s N %d: band %d to %d and back to %d, %d cycles, %d without lock",
                      corner, ratio, band, low, bench.trace[-1]["band"], bench.cycle - since, len(unlocked))
        if unlocked:
            first = unlocked[0]
            bands = [entry["band"] for entry in bench.trace[first - 200:first + 1]]
            dut._log.info("first loss of lock %d cycles into the drift, band %d, bands before it %s",
                          first - since, bench.trace[first]["band"], sorted(set(bands)))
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
                "m": 8, "threshold": 6, "w_start": 0, "band_override": 64, "fine_override": 0x2000}
    bench.check(bench.registers() == expected, f"registers after rst_n {bench.registers()}")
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
        choice = rng.randrange(6)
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
            addr = (STATUS, BAND, FINE)[choice - 3]
            value = await bench.master.read(addr)
            window = bench.trace[begin - 1:bench.cycle]
            seen = [status_word(entry) if addr == STATUS else entry["band"] if addr == BAND
                    else entry["f_current"] for entry in window]
            bench.check(value in seen, f"read {addr:#04x} gave {value:#06x}, not a value of the access window")
        registers = bench.registers()
        bench.check(registers["k_p"] | registers["k_i"] << 8 == gain, "GAIN does not hold the last write")
        bench.check(registers["m"] | registers["threshold"] << 6 == handover, "HANDOVER does not hold the last write")
    value = await bench.master.read(CTRL)
    bench.check(value == ctrl_word(15), f"CTRL read {value:#06x}")
    bench.check(bench.held("restart", 0, since), "restart pulse from a write in auto mode")
    bench.check(locked and bench.held("lock", 1, since), "lock dropped")
    bench.finish()
