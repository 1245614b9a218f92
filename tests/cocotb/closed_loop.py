import random

import cocotb
import numpy as np
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

from apb import CTRL, PCLK_PERIOD_PS, REF_PERIOD_PS, ApbMaster, PreadyWatch, start_clocks
from echlock.plant import Plant, typed_in_parameters
from echlock.twin import LogicTwin

COUNT_DELAY_PS = 150

BAND_RESET = 64
FINE_RESET = 0x2000

REGISTER_OUTPUTS = ("enable", "mode", "ratio", "k_p", "k_i", "k_p_lock", "k_i_lock", "m", "threshold",
                    "w_start", "band_override", "fine_override", "servo_enable", "servo_target", "manual_scale")
COMPARED = ("band", "fine_code", "f_current", "w", "lock", "en", "cal_done", "cal_fail",
            "band_steps", "slip_count", "pair", "scale_acquire", "scale_lock")


def ctrl_word(ratio, enable=1, mode=0, restart=0):
    return (restart << 8) | (ratio << 3) | (mode << 1) | enable


def handover_word(m=8, threshold=6, w_start=0):
    return m | (threshold << 6) | (w_start << 11)


def servo_word(manual_scale=64, target=15, enable=1):
    return enable | (target << 1) | (manual_scale << 8)


class LoopBench:
    """echlock_logic closed around the sampled plant, held against the twin every cycle."""

    def __init__(self, dut, corner="tt", ratio=18, seed=1, pclk_mhz=100, noise=True, phase_ui=None,
                 white_dbc_1mhz=None):
        self.dut = dut
        self.rng = random.Random(seed)
        self.pclk_mhz = pclk_mhz
        if phase_ui is None:
            phase_ui = self.rng.uniform(-0.5, 0.5)
        params = typed_in_parameters(corner)
        if white_dbc_1mhz is not None:
            params["noise"]["white_dbc_1mhz"] = white_dbc_1mhz
        self.plant = Plant(params, ratio, seed=seed, phase_ui=phase_ui, noise=noise)
        self.twin = None
        self.twin_output = None
        self.cycle = 0
        self.twin_cycles = 0
        self.mismatches = 0
        self.first_mismatches = []
        self.reset_output_errors = 0
        self.thermometer_errors = 0
        self.trace = []             # rtl outputs of every cycle, with the decision given after them
        self.master = None
        self.watch = None
        self.errors = []
        self.misses = []            # pass criteria of the case, apart from the harness's own checks
        self.tick = Event()

    # SET-UP

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.presetn.value = 0
        dut.early.value = 0
        dut.count.value = 0
        self.master = ApbMaster(dut)
        self.watch = PreadyWatch(dut)
        await start_clocks(dut, self.pclk_mhz, self.rng.randrange(1 << 30))
        cocotb.start_soon(self.watch.run())
        await Timer(3 * REF_PERIOD_PS + 2 * PCLK_PERIOD_PS[self.pclk_mhz], unit="ps")
        dut.rst_n.value = 1
        dut.presetn.value = 1
        cocotb.start_soon(self.loop())

        # An access reaches the registers only once the pclk side has seen the
        # ref_clk side leave reset, two ref_clk and four pclk cycles after rst_n.
        await Timer(3 * REF_PERIOD_PS + 6 * PCLK_PERIOD_PS[self.pclk_mhz], unit="ps")
        await self.cycles(1)

    # CYCLE LOOP

    def rtl_outputs(self):
        dut = self.dut
        fine = int(dut.fine.value)
        code = bin(fine).count("1")
        if fine != (1 << code) - 1:
            self.thermometer_errors += 1
        return {
            "band": int(dut.band.value),
            "fine_code": code,
            "f_current": int(dut.f_current.value),
            "w": int(dut.w.value),
            "lock": int(dut.lock.value),
            "en": int(dut.en.value),
            "cal_done": int(dut.cal_done.value),
            "cal_fail": int(dut.cal_fail.value),
            "band_steps": int(dut.band_steps.value),
            "slip_count": int(dut.slip_count.value),
            "pair": int(dut.pair.value),
            "scale_acquire": int(dut.scale_acquire.value),
            "scale_lock": int(dut.scale_lock.value),
        }

    def compare(self, rtl):
        twin = self.twin_output
        expected = {
            "band": twin.band, "fine_code": twin.fine_code, "f_current": twin.f >> 6,
            "w": twin.w, "lock": twin.lock, "en": twin.en, "cal_done": twin.cal_done,
            "cal_fail": twin.cal_fail, "band_steps": twin.band_steps, "slip_count": twin.slip_count,
            "pair": twin.pair, "scale_acquire": twin.scale_acquire, "scale_lock": twin.scale_lock,
        }
        wrong = [name for name in COMPARED if rtl[name] != expected[name]]
        if wrong:
            self.mismatches += 1
            if len(self.first_mismatches) < 3:
                detail = ", ".join(f"{name} {rtl[name]} against {expected[name]}" for name in wrong)
                self.first_mismatches.append(f"cycle {self.cycle} ({twin.state}): {detail}")

    def new_twin(self):
        registers = self.dut.registers
        values = {name: int(getattr(registers, name).value) for name in REGISTER_OUTPUTS}
        return LogicTwin(**values, band_reset=BAND_RESET, fine_reset=FINE_RESET)

    async def loop(self):
        # The count for the next rising edge is driven 150 ps after this rising
        # edge, as the counter's capture register moves, and early at the
        # falling edge. No flop samples either pin on the edge at which it changes.
        dut = self.dut
        registers = dut.registers
        while True:
            await RisingEdge(dut.ref_clk)
            await Timer(COUNT_DELAY_PS, unit="ps")
            dut.count.value = self.plant.pending[1]

            await FallingEdge(dut.ref_clk)
            self.cycle += 1
            rtl = self.rtl_outputs()
            self.trace.append(rtl)
            in_reset = not int(dut.ref_rst_n.value)

            if in_reset:
                self.twin = None
                if rtl["en"] or rtl["lock"] or rtl["w"]:
                    self.reset_output_errors += 1
            elif self.twin is None:
                # the last rising edge released the reset; the twin models the next one
                self.twin = self.new_twin()
                self.twin_output = None
            elif self.twin_output is not None:
                self.compare(rtl)
                self.twin_cycles += 1

            early, count = self.plant.step(rtl["band"], rtl["fine_code"], rtl["en"])
            dut.early.value = early
            rtl["early"] = early

            restart = int(registers.restart.value)
            rtl["restart"] = restart
            if self.twin is not None:
                for name in REGISTER_OUTPUTS:
                    setattr(self.twin, name, int(getattr(registers, name).value))
                self.twin_output = self.twin.step(early, count, restart)

            tick, self.tick = self.tick, Event()
            tick.set()

    # CASE HELPERS

    def check(self, condition, message):
        if not condition:
            self.errors.append(message)

    def criterion(self, condition, message):
        if not condition:
            self.misses.append(message)

    def step_frequency(self, relative):
        """Steps the DCO's frequency by a relative amount at once, as a supply step would."""
        self.plant.frequency_shift = (1 + self.plant.frequency_shift) * (1 + relative) - 1

    async def cycles(self, count):
        target = self.cycle + count
        while self.cycle < target:
            await self.tick.wait()

    async def wait_for(self, name, value, limit):
        """Cycles until output name takes value, or None after limit cycles."""
        return await self.wait_until(lambda outputs: outputs[name] == value, limit)

    async def wait_until(self, condition, limit):
        """Cycles until condition(outputs) holds, or None after limit cycles."""
        begin = self.cycle
        while self.cycle - begin < limit:
            await self.cycles(1)
            if condition(self.trace[-1]):
                return self.cycle - begin
        return None

    def sign_sum(self, index):
        """Late less early decisions of the 16 that the edge giving trace[index] weighed."""
        window = self.trace[index - 16:index]
        return 16 - 2 * sum(entry["early"] for entry in window)

    def balanced(self, index, threshold):
        return abs(self.sign_sum(index)) <= threshold

    def registers(self):
        registers = self.dut.registers
        return {name: int(getattr(registers, name).value) for name in REGISTER_OUTPUTS}

    def held(self, name, value, since):
        """True when output name kept value in every cycle after cycle since."""
        return all(entry[name] == value for entry in self.trace[since:])

    async def enable(self, ratio, mode=0):
        await self.master.write(CTRL, ctrl_word(ratio, mode=mode))

    async def lock_in(self, ratio, limit=2000):
        """Enables at ratio and waits for lock; returns the cycles taken, or None."""
        await self.enable(ratio)
        taken = await self.wait_for("lock", 1, limit)
        self.criterion(taken is not None, f"no lock within {limit} cycles of enable at N {ratio}")
        return taken

    def place_code(self, code):
        """Shifts the DCO so that N f_ref falls at a fine code of the band nearest to it at code 32."""
        plant = self.plant
        frequency = 1 / plant.table
        target = plant.ratio * plant.f_ref
        band = min(range(127), key=lambda b: abs(frequency[b, 32] - target))
        plant.frequency_shift = target / frequency[band, code] - 1
        return band

    def target_code(self):
        """Band nearest to N f_ref at code 32, and the fine code there that gives N f_ref."""
        plant = self.plant
        frequency = (1 + plant.frequency_shift) / plant.table
        target = plant.ratio * plant.f_ref
        band = min(range(127), key=lambda b: abs(frequency[b, 32] - target))
        return band, float(np.interp(target, frequency[band], np.arange(64)))

    def servo_sum(self):
        return self.dut.servo.sum_q.value.to_signed()

    def integral_code(self):
        return int(self.dut.filter.i_state.value) / 16384

    async def walk_to(self, code, rate, limit):
        """Drifts the DCO at rate a cycle until F's integral part reaches code; returns the cycles, or None."""
        up = code > self.integral_code()
        for taken in range(limit):
            if (self.integral_code() >= code) == up:
                return taken
            self.plant.frequency_shift += -rate if up else rate
            await self.cycles(1)
        return None

    async def ramp(self, rate, band_changes, limit):
        """Shifts the DCO by rate a cycle until the band has moved band_changes times."""
        changes = 0
        band = self.trace[-1]["band"]
        for _ in range(limit):
            self.plant.frequency_shift += rate
            await self.cycles(1)
            if self.trace[-1]["band"] != band:
                band = self.trace[-1]["band"]
                changes += 1
                if changes == band_changes:
                    break
        return changes

    def finish(self):
        self.check(self.twin_cycles > 0, "twin never compared")
        if self.mismatches:
            self.errors.append(f"{self.mismatches} cycles differ from the twin, first "
                               + "; ".join(self.first_mismatches))
        self.check(self.reset_output_errors == 0, f"{self.reset_output_errors} reset cycles with en, lock or w")
        self.check(self.watch.spurious == 0, f"{self.watch.spurious} pready outside an access")
        self.check(self.thermometer_errors == 0, f"{self.thermometer_errors} cycles with a broken thermometer code")
        # A case that only misses its own criteria says so first, so that
        # the bench can tell a listed miss from a broken run.
        if self.errors:
            raise AssertionError("; ".join((self.errors + self.misses)[:6]))
        if self.misses:
            raise AssertionError("criterion: " + "; ".join(self.misses[:6]))
