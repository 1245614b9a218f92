import random
from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, Timer

REF_PERIOD_PS = 4000

# Periods a little off the round values, so that pclk drifts through every
# phase of ref_clk during a case.
PCLK_PERIOD_PS = {10: 99_994, 100: 9_974, 500: 1_998}

CTRL, GAIN, HANDOVER, BAND, FINE, STATUS, GAIN_LOCK, SERVO, SCALE, DTC = (
    0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18, 0x1C, 0x20, 0x24)

RESET_VALUES = {CTRL: 0x0090, GAIN: 0x10C0, HANDOVER: 0x0188, BAND: 0x0040, FINE: 0x2000, GAIN_LOCK: 0x0240,
                SERVO: 0x401D, DTC: 0x0000}
SCALE_RESET = 0x4040     # both scales at 1 until a search or a manual entry loads them

# Register outputs of each writable register, as (signal, low bit, width).
REGISTER_FIELDS = {
    CTRL: (("enable", 0, 1), ("mode", 1, 2), ("ratio", 3, 5)),
    GAIN: (("k_p", 0, 8), ("k_i", 8, 8)),
    GAIN_LOCK: (("k_p_lock", 0, 8), ("k_i_lock", 8, 8)),
    HANDOVER: (("m", 0, 6), ("threshold", 6, 5), ("w_start", 11, 5)),
    BAND: (("band_override", 0, 7),),
    FINE: (("fine_override", 0, 14),),
    SERVO: (("servo_enable", 0, 1), ("servo_target", 1, 6), ("manual_scale", 8, 8)),
    DTC: (("dtc_code", 0, 10),),
}

ABORTED = "aborted"


class AccessTimeout(AssertionError):
    pass


def stored_value(addr, data):
    """Register contents after a write of data, as the block keeps them."""
    if addr == CTRL:
        return data & 0x00FF
    if addr in (GAIN, GAIN_LOCK):
        return data & 0xFFFF
    if addr == HANDOVER:
        weight = min((data >> 11) & 0x1F, 16)
        return (data & 0x07FF) | (weight << 11)
    if addr == BAND:
        return data & 0x007F
    if addr == FINE:
        return data & 0x3FFF
    if addr == SERVO:
        return data & 0xFF7F
    if addr == DTC:
        return data & 0x03FF
    raise ValueError(f"no register at {addr:#04x}")


def gives_restart(addr, data, registers):
    """True when a write of data gives a restart pulse, given the registers before it."""
    mode = (registers[CTRL] >> 1) & 3
    if addr == CTRL:
        return bool(data & 0x100) or ((data ^ registers[CTRL]) & 0x00FE) != 0
    if addr == BAND:
        return True
    if addr == FINE:
        return mode in (1, 2)
    return False


async def start_clocks(dut, pclk_mhz, seed):
    rng = random.Random(seed)
    Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start()
    await Timer(rng.randrange(1, REF_PERIOD_PS), unit="ps")
    Clock(dut.pclk, PCLK_PERIOD_PS[pclk_mhz], unit="ps").start()


class ApbMaster:
    """APB requester that drives on pclk's falling edge and drops an access that presetn interrupts."""

    def __init__(self, dut, limit=200):
        self.dut = dut
        self.limit = limit
        self.accesses = 0
        self.resets = 0
        self.cycles = []          # pclk cycles of each completed access, setup to pready
        self.idle()
        cocotb.start_soon(self.count_resets())

    async def count_resets(self):
        while True:
            await FallingEdge(self.dut.presetn)
            self.resets += 1

    def idle(self):
        self.dut.psel.value = 0
        self.dut.penable.value = 0
        self.dut.pwrite.value = 0

    def in_reset(self, resets_before=None):
        if resets_before is not None and self.resets != resets_before:
            return True
        return int(self.dut.presetn.value) == 0

    async def access(self, write, addr, data=0):
        dut = self.dut
        await FallingEdge(dut.pclk)
        if self.in_reset():
            return ABORTED
        resets = self.resets

        # setup phase
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = addr
        dut.pwdata.value = data if write else 0
        self.accesses += 1
        await FallingEdge(dut.pclk)
        if self.in_reset(resets):
            self.idle()
            return ABORTED

        # access phase
        dut.penable.value = 1
        for cycle in range(self.limit):
            await FallingEdge(dut.pclk)
            if self.in_reset(resets):
                self.idle()
                return ABORTED
            if int(dut.pready.value):
                value = int(dut.prdata.value)
                self.cycles.append(cycle + 2)
                await FallingEdge(dut.pclk)
                self.idle()
                return value
        self.idle()
        raise AccessTimeout(f"no pready within {self.limit} pclk cycles, addr {addr:#04x}")

    async def write(self, addr, data):
        return await self.access(True, addr, data)

    async def read(self, addr):
        return await self.access(False, addr)


class PreadyWatch:
    """Counts pready seen outside an access phase."""

    def __init__(self, dut):
        self.dut = dut
        self.spurious = 0

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.pclk)
            if int(dut.pready.value) and not (int(dut.psel.value) and int(dut.penable.value)):
                self.spurious += 1


@dataclass
class RegisterMonitor:
    """Samples the register outputs on every falling edge of ref_clk."""

    dut: object
    history: dict = field(default_factory=dict)   # addr: list of (time_ps, value)
    restarts: list = field(default_factory=list)  # time of each restart pulse
    restart_length_errors: int = 0

    def value_of(self, addr):
        value = 0
        for name, low, _width in REGISTER_FIELDS[addr]:
            value |= int(getattr(self.dut, name).value) << low
        return value

    def snapshot(self):
        return {addr: self.value_of(addr) for addr in REGISTER_FIELDS}

    async def run(self):
        dut = self.dut
        restart_before = 0
        while True:
            await FallingEdge(dut.ref_clk)
            now = get_sim_time("ps")
            for addr in REGISTER_FIELDS:
                value = self.value_of(addr)
                changes = self.history.setdefault(addr, [])
                if not changes or changes[-1][1] != value:
                    changes.append((now, value))
            restart = int(dut.restart.value)
            if restart and not restart_before:
                self.restarts.append(now)
            elif restart and restart_before:
                self.restart_length_errors += 1
            restart_before = restart

    def values_since(self, addr, time_ps):
        """Successive values of a register after time_ps, without the one it held then."""
        return [value for when, value in self.history.get(addr, []) if when > time_ps]

    def restarts_since(self, time_ps):
        return sum(1 for when in self.restarts if when > time_ps)

