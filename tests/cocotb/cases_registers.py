import random

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, Timer, ValueChange

from apb import (
    ABORTED, BAND, CTRL, DTC, FINE, GAIN, GAIN_LOCK, HANDOVER, PCLK_PERIOD_PS, REF_PERIOD_PS, RESET_VALUES, SCALE,
    SERVO,
    STATUS, ApbMaster, PreadyWatch, RegisterMonitor, gives_restart, start_clocks, stored_value,
)

PCLK_MHZ = [10, 100, 500]

# Core inputs swap between two words with every bit different on each
# ref_clk cycle, so that a torn read shows up as a third value.
STATUS_WORDS = (0xAAAA, 0x5555)
BAND_WORDS = (0x2A, 0x55)
FINE_WORDS = (0x2AAA, 0x1555)
SCALE_WORDS = (0xAAAA, 0x5555)


def drive_core(dut, phase):
    word = STATUS_WORDS[phase]
    dut.lock.value = word & 1
    dut.cal_done.value = (word >> 1) & 1
    dut.cal_fail.value = (word >> 2) & 1
    dut.w.value = (word >> 3) & 0x1F
    dut.band_steps.value = (word >> 8) & 0x7
    dut.slip_count.value = (word >> 11) & 0xF
    dut.pair.value = (word >> 15) & 1
    dut.band.value = BAND_WORDS[phase]
    dut.f_current.value = FINE_WORDS[phase]
    dut.scale_acquire.value = SCALE_WORDS[phase] & 0xFF
    dut.scale_lock.value = SCALE_WORDS[phase] >> 8


async def swap_core_inputs(dut):
    phase = 0
    while True:
        await FallingEdge(dut.ref_clk)
        phase ^= 1
        drive_core(dut, phase)


class Bench:
    def __init__(self, dut, master, monitor, watch, rng):
        self.dut = dut
        self.master = master
        self.monitor = monitor
        self.watch = watch
        self.rng = rng
        self.registers = dict(RESET_VALUES)
        self.errors = []

    def check(self, condition, message):
        if not condition:
            self.errors.append(message)

    def finish(self):
        self.check(self.watch.spurious == 0, f"{self.watch.spurious} pready outside an access")
        self.check(self.monitor.restart_length_errors == 0, "restart longer than one cycle")
        if self.errors:
            raise AssertionError("; ".join(self.errors[:6]))

    async def ref_cycles(self, count):
        await ClockCycles(self.dut.ref_clk, count)

    def expected_read(self, addr):
        if addr in (CTRL, GAIN, HANDOVER, GAIN_LOCK, SERVO, DTC):
            return {self.registers[addr]}
        if addr == BAND:
            return set(BAND_WORDS)
        if addr == FINE:
            return set(FINE_WORDS)
        if addr == STATUS:
            return set(STATUS_WORDS)
        if addr == SCALE:
            return set(SCALE_WORDS)
        return {0}

    async def write(self, addr, data):
        """Writes and checks that the register holds the value when pready returns."""
        restart = gives_restart(addr, data, self.registers) if addr in RESET_VALUES else False
        result = await self.master.write(addr, data)
        if addr in RESET_VALUES:
            self.registers[addr] = stored_value(addr, data)
            held = self.monitor.value_of(addr)
            self.check(held == self.registers[addr],
                       f"write {data:#06x} to {addr:#04x} holds {held:#06x} at pready")
        return result, restart

    async def read(self, addr):
        value = await self.master.read(addr)
        self.check(value in self.expected_read(addr), f"read {addr:#04x} gave {value:#06x}")
        return value

    def unchanged_since(self, time_ps, what):
        for addr in RESET_VALUES:
            changes = self.monitor.values_since(addr, time_ps)
            self.check(not changes, f"{what}: {addr:#04x} changed to {changes}")
        restarts = self.monitor.restarts_since(time_ps)
        self.check(restarts == 0, f"{what}: {restarts} restart pulses")

    def holds_model(self, what):
        for addr in RESET_VALUES:
            held = self.monitor.value_of(addr)
            self.check(held == self.registers[addr],
                       f"{what}: {addr:#04x} holds {held:#06x}, expected {self.registers[addr]:#06x}")


async def start(dut, pclk_mhz, seed):
    dut.presetn.value = 0
    dut.rst_n.value = 0
    drive_core(dut, 0)
    master = ApbMaster(dut)
    await start_clocks(dut, pclk_mhz, seed)
    cocotb.start_soon(swap_core_inputs(dut))
    monitor = RegisterMonitor(dut)
    cocotb.start_soon(monitor.run())
    watch = PreadyWatch(dut)
    cocotb.start_soon(watch.run())
    await Timer(3 * PCLK_PERIOD_PS[pclk_mhz], unit="ps")
    dut.rst_n.value = 1
    await Timer(1_234, unit="ps")
    dut.presetn.value = 1
    await Timer(6 * PCLK_PERIOD_PS[pclk_mhz] + 10 * REF_PERIOD_PS, unit="ps")
    return Bench(dut, master, monitor, watch, random.Random(seed))


def random_write(rng, registers):
    addr = rng.choice([CTRL, GAIN, HANDOVER, BAND, FINE, GAIN_LOCK, SERVO, DTC])
    while True:
        data = rng.randrange(0, 1 << 16)
        if addr == CTRL:
            data &= 0x01FF
        if stored_value(addr, data) != registers[addr]:
            return addr, data


# CASES

@cocotb.test()
async def reg_reset_and_fields(dut):
    bench = await start(dut, 100, seed=11)
    bench.holds_model("after reset")
    for addr in (CTRL, GAIN, HANDOVER, BAND, FINE, STATUS, GAIN_LOCK, SERVO, SCALE, DTC, 0x28, 0x3C, 0x02):
        await bench.read(addr)

    t0 = get_sim_time("ps")
    await bench.write(GAIN, 0x2080)
    await bench.write(GAIN_LOCK, 0x0344)
    await bench.read(GAIN_LOCK)
    await bench.write(HANDOVER, (20 << 11) | (5 << 6) | 12)
    bench.check(int(dut.w_start.value) == 16, "start weight above 16 not taken as 16")
    await bench.read(HANDOVER)
    await bench.write(CTRL, 0x0091)
    await bench.read(CTRL)
    await bench.write(FINE, 0x1234)
    await bench.write(SERVO, 0xFFFF)
    bench.check((int(dut.servo_enable.value), int(dut.servo_target.value), int(dut.manual_scale.value)) == (1, 63, 255),
                "SERVO fields after a write of 0xFFFF")
    await bench.read(SERVO)
    await bench.write(SERVO, 0x2A14)
    await bench.read(SERVO)
    await bench.ref_cycles(8)
    bench.check(bench.monitor.restarts_since(t0) == 0, "restart from enable, an auto-mode FINE write or a SERVO write")

    expected = 0
    for addr, data in ((CTRL, 0x0079), (CTRL, 0x0179), (CTRL, 0x007B), (BAND, 0x0011), (SERVO, 0x5023),
                       (FINE, 0x0155), (CTRL, 0x007F), (FINE, 0x0AAA), (CTRL, 0x0079)):
        _, restart = await bench.write(addr, data)
        expected += restart
    await bench.read(CTRL)
    await bench.ref_cycles(8)
    bench.check(bench.monitor.restarts_since(t0) == expected,
                f"{bench.monitor.restarts_since(t0)} restart pulses, expected {expected}")
    bench.check(expected == 7, "restart rule table changed")

    t1 = get_sim_time("ps")
    for addr in (STATUS, SCALE, 0x28, 0x3C, 0x02, 0x05):
        await bench.master.write(addr, 0xFFFF)
    await bench.ref_cycles(8)
    bench.unchanged_since(t1, "writes to read-only or unused addresses")
    bench.finish()


@cocotb.test()
@cocotb.parametrize(pclk_mhz=PCLK_MHZ)
async def reg_stream(dut, pclk_mhz):
    bench = await start(dut, pclk_mhz, seed=100 + pclk_mhz)
    rng = bench.rng
    t0 = get_sim_time("ps")
    expected = {addr: [] for addr in RESET_VALUES}
    restarts = 0
    for _ in range(120):
        if rng.random() < 0.6:
            addr, data = random_write(rng, bench.registers)
            _, restart = await bench.write(addr, data)
            expected[addr].append(bench.registers[addr])
            restarts += restart
        else:
            await bench.read(rng.choice([CTRL, GAIN, HANDOVER, BAND, FINE, STATUS, GAIN_LOCK, SERVO, SCALE, DTC, 0x28]))
    await bench.ref_cycles(10)
    for addr in RESET_VALUES:
        seen = bench.monitor.values_since(addr, t0)
        bench.check(seen == expected[addr], f"{addr:#04x} took {seen}, written {expected[addr]}")
    seen = bench.monitor.restarts_since(t0)
    bench.check(seen == restarts, f"{seen} restart pulses for {restarts} restarting writes")
    cycles = bench.master.cycles
    dut._log.info("pclk %d MHz: %d to %d pclk cycles an access, setup to pready, mean %.1f",
                  pclk_mhz, min(cycles), max(cycles), sum(cycles) / len(cycles))
    bench.finish()


async def code_changes(dut, record):
    """Records each change of the DTC code with the level of ref_clk just after it."""
    while True:
        await ValueChange(dut.dtc_code)
        await Timer(1, unit="ps")
        record.append((get_sim_time("ps"), int(dut.ref_clk.value)))


@cocotb.test()
@cocotb.parametrize(pclk_mhz=PCLK_MHZ)
async def reg_dtc_code_edge(dut, pclk_mhz):
    """The DTC code takes each written value on a falling edge of ref_clk, never on a rising one."""
    bench = await start(dut, pclk_mhz, seed=300 + pclk_mhz)
    falls = []

    async def falling_edges():
        while True:
            await FallingEdge(dut.ref_clk)
            falls.append(get_sim_time("ps"))

    cocotb.start_soon(falling_edges())
    changes = []
    cocotb.start_soon(code_changes(dut, changes))
    written = [0x3FF, 0x000, 0x2AA, 0x155, 0x201, 0x1FE]
    for data in written:
        await bench.write(DTC, data | 0xFC00)
        await bench.read(DTC)
    await bench.ref_cycles(4)
    bench.check(len(changes) == len(written), f"{len(changes)} code changes for {len(written)} writes")
    for when, level in changes:
        bench.check(level == 0 and (when - 1) in falls, f"code changed at {when - 1} ps, not on a falling edge")
    bench.finish()


async def pulse(dut, name, delay_ps, length_ps):
    await Timer(delay_ps, unit="ps")
    getattr(dut, name).value = 0
    await Timer(length_ps, unit="ps")
    getattr(dut, name).value = 1


def access_span_ps(pclk_mhz):
    return 8 * PCLK_PERIOD_PS[pclk_mhz] + 6 * REF_PERIOD_PS


@cocotb.test()
@cocotb.parametrize(pclk_mhz=PCLK_MHZ)
async def reg_presetn_idle(dut, pclk_mhz):
    bench = await start(dut, pclk_mhz, seed=200 + pclk_mhz)
    for addr, data in ((CTRL, 0x0079), (GAIN, 0x3344), (BAND, 0x0021), (FINE, 0x1555)):
        await bench.write(addr, data)
    await bench.ref_cycles(10)
    t0 = get_sim_time("ps")
    for _ in range(6):
        length = bench.rng.choice([300, 3 * PCLK_PERIOD_PS[pclk_mhz], 20 * REF_PERIOD_PS])
        await pulse(dut, "presetn", bench.rng.randrange(1, 40 * REF_PERIOD_PS), length)
        await Timer(access_span_ps(pclk_mhz), unit="ps")
    await bench.ref_cycles(20)
    bench.unchanged_since(t0, "presetn alone")
    bench.holds_model("presetn alone")
    await bench.write(GAIN, 0x5566)
    await bench.read(GAIN)
    bench.finish()


@cocotb.test()
@cocotb.parametrize(pclk_mhz=PCLK_MHZ)
async def reg_presetn_access(dut, pclk_mhz):
    bench = await start(dut, pclk_mhz, seed=300 + pclk_mhz)
    span = access_span_ps(pclk_mhz)
    for trial in range(12):
        value = 0x10 + trial
        t0 = get_sim_time("ps")
        delay = (trial * span) // 12 + bench.rng.randrange(0, 500)
        length = bench.rng.choice([300, 2 * PCLK_PERIOD_PS[pclk_mhz], 12 * REF_PERIOD_PS])
        reset = cocotb.start_soon(pulse(dut, "presetn", delay, length))
        result = await bench.master.write(BAND, value)
        await reset
        await Timer(span, unit="ps")
        await bench.ref_cycles(20)

        seen = bench.monitor.values_since(BAND, t0)
        restarts = bench.monitor.restarts_since(t0)
        bench.check(seen in ([], [value]), f"trial {trial}: BAND took {seen}")
        bench.check(restarts == len(seen), f"trial {trial}: {restarts} restarts for {len(seen)} writes")
        if result != ABORTED:
            bench.check(seen == [value], f"trial {trial}: completed write did not land")
        if seen:
            bench.registers[BAND] = value
        for addr in (CTRL, GAIN, HANDOVER, FINE, GAIN_LOCK, SERVO):
            bench.check(not bench.monitor.values_since(addr, t0), f"trial {trial}: {addr:#04x} changed")

        await bench.write(GAIN, 0x0101 * (trial + 1))
        await bench.read(GAIN)
    bench.finish()


@cocotb.test()
@cocotb.parametrize(pclk_mhz=PCLK_MHZ)
async def reg_rst_n_idle(dut, pclk_mhz):
    bench = await start(dut, pclk_mhz, seed=400 + pclk_mhz)
    for trial in range(4):
        for addr, data in ((CTRL, 0x0079 + 8 * trial), (GAIN, 0x3344 + trial), (BAND, 0x21 + trial),
                           (SERVO, 0x2A14 + trial)):
            await bench.write(addr, data)
        await bench.ref_cycles(10)
        length = bench.rng.choice([300, 5 * REF_PERIOD_PS, 3 * PCLK_PERIOD_PS[pclk_mhz]])
        await pulse(dut, "rst_n", bench.rng.randrange(1, 10 * REF_PERIOD_PS), length)
        await bench.ref_cycles(4)
        t0 = get_sim_time("ps")
        await Timer(2 * access_span_ps(pclk_mhz), unit="ps")
        await bench.ref_cycles(40)
        bench.registers = dict(RESET_VALUES)
        bench.holds_model(f"trial {trial}: after rst_n")
        bench.unchanged_since(t0, f"trial {trial}: after rst_n release")
        await bench.write(FINE, 0x0777 + trial)
        await bench.read(HANDOVER)
    bench.finish()


@cocotb.test()
@cocotb.parametrize(pclk_mhz=PCLK_MHZ)
async def reg_rst_n_access(dut, pclk_mhz):
    bench = await start(dut, pclk_mhz, seed=500 + pclk_mhz)
    span = access_span_ps(pclk_mhz)
    for trial in range(12):
        await bench.write(GAIN, 0x4000 + trial)
        t_reset = get_sim_time("ps")
        delay = (trial * span) // 12 + bench.rng.randrange(0, 500)
        length = bench.rng.choice([300, 3 * REF_PERIOD_PS, 2 * PCLK_PERIOD_PS[pclk_mhz]])
        reset = cocotb.start_soon(pulse(dut, "rst_n", delay, length))
        result = await bench.master.write(BAND, 0x30 + trial)
        await reset
        await bench.ref_cycles(4)
        t0 = get_sim_time("ps")
        bench.check(result != ABORTED, f"trial {trial}: access aborted")
        await Timer(span, unit="ps")
        await bench.ref_cycles(20)

        # Whether the write landed before the reset or not, the reset clears it
        # and nothing may follow the release.
        bench.registers = dict(RESET_VALUES)
        if t_reset + delay + length > get_sim_time("ps"):
            bench.errors.append(f"trial {trial}: reset still asserted at the check")
        bench.holds_model(f"trial {trial}: after rst_n")
        bench.unchanged_since(t0, f"trial {trial}: after rst_n release")
        await bench.read(GAIN)
    bench.finish()


@cocotb.test()
@cocotb.parametrize(pclk_mhz=PCLK_MHZ)
async def reg_access_in_ref_reset(dut, pclk_mhz):
    bench = await start(dut, pclk_mhz, seed=600 + pclk_mhz)
    await bench.write(GAIN, 0x7788)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 0
    await bench.ref_cycles(2)
    for addr, write, data in ((BAND, True, 0x12), (CTRL, True, 0x0061), (GAIN, False, 0), (SERVO, True, 0x2A14),
                              (STATUS, False, 0), (FINE, True, 0x0100), (SCALE, False, 0), (CTRL, False, 0)):
        result = await bench.master.access(write, addr, data)
        bench.check(result == 0, f"access to {addr:#04x} in reset returned {result}")
    t0 = get_sim_time("ps")
    dut.rst_n.value = 1
    await Timer(2 * access_span_ps(pclk_mhz), unit="ps")
    await bench.ref_cycles(40)
    bench.registers = dict(RESET_VALUES)
    bench.holds_model("after release")
    bench.unchanged_since(t0, "after release")
    await bench.write(BAND, 0x44)
    await bench.read(GAIN)
    bench.finish()
