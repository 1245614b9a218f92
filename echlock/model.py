import copy
import math
import re
import time
from typing import NamedTuple

import numpy as np

from echlock import blocks, linear, noise as phase_noise
from echlock.twin import SCALE_MAX, SCALE_MIN, SCALE_ONE, clamp_scale, scaled_gains

F_REF_HZ = 250e6
FRACTION_BITS = 14                  # F in units of 2^-14 of a fine code
F_LIMIT = 63 << FRACTION_BITS
FINE_TOP = 63
K_P, K_I = 192, 16                  # acquisition pair, 1/256 of a fine code
K_P_LOCK, K_I_LOCK = 64, 2          # lock pair, the reset of GAIN_LOCK
LATENCY = 1                         # cycles from the sampler's decision to F, beyond the DCO's own

# RELOCK
RELOCK_RATIOS = (12, 15, 18)
RELOCK_JUMPS_UI = (2.7, -2.7, 3.0, -3.0, 3.3, -3.3)
RELOCK_CODES = (6.4, 19.6, 32.5, 45.3, 57.7)
RELOCK_FRACTION_JUMPS_UI = tuple(sign * 0.5 * k for k in range(1, 8) for sign in (1, -1))
RELOCK_LIMIT = 2000                 # cycles after the jump before a case counts as not relocked
LOCK_WAIT = 600                     # cycles allowed for the first lock from presets
PAIR_WAIT = 400                     # cycles allowed from lock to the lock pair and settled in it
PAIR_SETTLE = 128                   # cycles in the lock pair before a jump or a step

# GAIN
GAIN_RATIOS = (12, 15, 18)
GAIN_STEP_UI = 0.02
GAIN_CODE = 32.0
GAIN_HALF_PERIOD = 32               # cycles between the injected steps
GAIN_PERIODS = 128
GAIN_SETTLE = 256

# COLD START
COLD_RATIOS = tuple(range(12, 19))
COLD_POSITIONS = 8                  # DCO positions across one band step
COLD_LIMIT = 4000

# DCO STEPS IN LOCK
STEP_RATIOS = (12, 15, 18)
STEP_FRACTIONS = (0.01, -0.01, 0.03, -0.03)
STEP_CODES = (2.5, 11.5, 21.0, 31.0, 41.0, 51.0, 60.5)
STEP_LIMIT = 2000                   # cycles after the step to lock again; a failed case reads 2064
STEP_HOLD = 64                      # cycles that lock must hold to end a case
DRIFT_RATE = 0.004                  # codes a cycle, half the lock pair's integral slew

# DRIFT ACROSS A BAND STEP IN LOCK
BAND_DRIFT_RATIOS = (12, 18)
BAND_DRIFT_RATE = 0.002             # codes a cycle, a quarter of the lock pair's integral slew
BAND_DRIFT_CODES = 12               # codes of drift past the start code near the end of the band
BAND_DRIFT_LIMIT = 4000             # cycles after the drift for the lock pair to return

# LOCK STATISTICS
NOISE_CODES = (8.0, 20.0, 32.0, 44.0, 56.0)
NOISE_CYCLES = 8192
NOISE_SETTLE = 512
SERVO_SETTLE = 24576                # cycles for the servo to settle from the search's scale before the record
DJ_CODES = tuple(range(2, 62, 4))
DJ_FRACTIONS = tuple(k / 8 for k in range(8))
DJ_CYCLES = 8192
DJ_SETTLE = 512
REFERENCE_FLOOR_DBC = -150.0

# GAIN SERVO
SERVO_RATIOS = (12, 15, 18)
SERVO_LIMIT = 65536                 # cycles a settling case may take
SERVO_TRIAL_SCALES = (0.55, 0.7, 0.85, 1.0, 1.2, 1.45, 1.75)   # times the settled scale, for the window
BANDWIDTH_WINDOW_MHZ = (12.0, 22.0)


# DCO

def dco_period(parameters, band, code):
    """DCO period (s) at a band and a fine code, code real between 0 and 63."""
    return blocks.period_model(parameters["dco"], int(band), float(code))


def band_step(parameters):
    """The least period step of band bit 0 at fine code 0, over the bank."""
    bands = np.arange(0, 128, 2)
    dco = parameters["dco"]
    return float(np.min(np.abs(blocks.period_model(dco, bands, 0) - blocks.period_model(dco, bands + 1, 0))))


def fine_gain_hz(parameters, band, code):
    """DCO frequency change for one fine code around code (Hz a code)."""
    low, high = max(code - 0.5, 0.0), min(code + 0.5, float(FINE_TOP))
    return (1 / dco_period(parameters, band, high) - 1 / dco_period(parameters, band, low)) / (high - low)


def search_linear(parameters, band):
    """The fine curve's linear term that a search without quantisation measures in band.

    It is twice the DCO cycles of 64 reference periods at code 48 less those at code 16.
    """
    return 128 / F_REF_HZ * (1 / dco_period(parameters, band, 48.0) - 1 / dco_period(parameters, band, 16.0))


def search_scale(parameters, band):
    """Gain scale (1/64) that the search gives in band, from its linear term without quantisation."""
    return clamp_scale(2048 // max(int(round(search_linear(parameters, band))), 1))


def check_parameters(parameters):
    """Reject a parameter dict that the model cannot use, naming the field."""
    try:
        dco = parameters["dco"]
        sampler = parameters["sampler"]
        noise = parameters["noise"]
        values = {
            "dco.period_s": dco["period_s"],
            "sampler.delay_s": sampler["delay_s"],
            "sampler.offset_s": sampler["offset_s"],
            "sampler.noise_rms_s": sampler["noise_rms_s"],
            "noise.white_dbc_1mhz": noise["white_dbc_1mhz"],
            "noise.flicker_dbc_1mhz": noise["flicker_dbc_1mhz"],
        }
        codes = np.asarray(dco["fine_codes"], dtype=float)
        if "band_units" in dco:
            values.update({"dco.fine_units": dco["fine_units"], "dco.fine_bow": dco["fine_bow"]})
            lists = {name: np.asarray(dco[name], dtype=float)
                     for name in ("band_units", "unit_knots", "knot_period_s", "span_units", "span_s", "fine_shape")}
        else:
            lists = {name: np.asarray(dco[name], dtype=float) for name in ("band_period_s", "fine_period_s")}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"plant parameters lack {error}") from None
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"plant parameter {name} is {value!r}, not a number")
    if not values["dco.period_s"] > 0:
        raise ValueError("dco.period_s must be positive")
    if values["sampler.noise_rms_s"] < 0:
        raise ValueError("sampler.noise_rms_s must not be negative")
    for name, value in lists.items():
        if value.ndim != 1 or not np.all(np.isfinite(value)):
            raise ValueError(f"dco.{name} must be a list of finite numbers")
    if codes.ndim != 1 or codes.size < 2 or codes[0] != 0 or codes[-1] != FINE_TOP or np.any(np.diff(codes) <= 0):
        raise ValueError("dco.fine_codes must rise from 0 to 63")
    if "band_units" in dco:
        if lists["band_units"].size != 7 or np.any(lists["band_units"] <= 0):
            raise ValueError("dco.band_units needs 7 positive values")
        knots, spans = lists["unit_knots"], lists["span_units"]
        if knots.size < 2 or knots.shape != lists["knot_period_s"].shape or np.any(np.diff(knots) <= 0):
            raise ValueError("dco.unit_knots must rise, one dco.knot_period_s each")
        if spans.size < 1 or spans.shape != lists["span_s"].shape or np.any(np.diff(spans) <= 0):
            raise ValueError("dco.span_units must rise, one dco.span_s each")
        if np.any(lists["span_s"] >= 0):
            raise ValueError("dco.span_s must be negative, the period falls with the fine code")
        shape = lists["fine_shape"]
        if shape.shape != codes.shape or shape[0] != 0 or shape[-1] != 1 or np.any(np.diff(shape) <= 0):
            raise ValueError("dco.fine_shape must rise from 0 to 1, one value a fine code")
    else:
        fine = lists["fine_period_s"]
        if lists["band_period_s"].shape != (7,):
            raise ValueError("dco.band_period_s needs 7 finite values")
        if codes.shape != fine.shape:
            raise ValueError("dco.fine_codes and dco.fine_period_s must be equal lists of at least 2")
        if fine[0] != 0 or np.any(np.diff(fine) >= 0):
            raise ValueError("dco.fine_period_s must start at 0 and fall with the code")
    if dco_period(parameters, 127, FINE_TOP) <= 0:
        raise ValueError("the DCO period model goes negative")


def centred(parameters, band, code, n_ratio):
    """Parameters with the DCO period offset so that n_ratio * f_ref sits at band and code.

    This stands for a process or temperature shift of the whole DCO. It places the
    lock point wherever a case needs it.
    """
    moved = dict(parameters)
    moved["dco"] = dict(parameters["dco"])
    moved["dco"]["period_s"] = parameters["dco"]["period_s"] + (
        1 / (n_ratio * F_REF_HZ) - dco_period(parameters, band, code))
    return moved


def nearest_band(parameters, n_ratio):
    """The band whose code 32 lies nearest n_ratio * f_ref."""
    target = 1 / (n_ratio * F_REF_HZ)
    periods = blocks.period_model(parameters["dco"], np.arange(128), 32.0)
    return int(np.argmin(np.abs(periods - target)))


# LOOP EQUATION

class Outputs(NamedTuple):
    band: int
    fine_code: int
    f: int              # F in 2^-14 of a code
    w: int
    lock: int
    en: int
    scale_acquire: int
    scale_lock: int


class EquationLogic:
    """The loop update at a held weight, written as the loop equation.

    F is an integral part, which takes the count path 2 K_P (1 - w) (N - c), with
    the count registered an edge before it is used and the first three differences
    after the start left out, and
    K_I s, plus a proportional part K_P ((1 - w) (mean of the last four s) + w s).
    A count error of two or more is a phase jump that adds no count term. Integers
    are those of the RTL, in 2^-14 of a code, so this matches the twin bit for bit
    at a held weight while no jump or band step has started the sequencer's
    acquisition, which is left out. freq_scale multiplies the frequency path and is
    1 in the product. scale is the gain scale in 1/64, as the logic applies it.
    """

    def __init__(self, ratio, band, f_code, w, k_p=K_P, k_i=K_I, freq_scale=1, scale=SCALE_ONE):
        self.ratio, self.band, self.w, self.scale = ratio, band, w, scale
        self.k_p, self.k_i = scaled_gains(k_p, k_i, scale)
        self.freq_scale = freq_scale
        self.integral = int(round(f_code * 256)) << (FRACTION_BITS - 8)
        self.proportional = 0
        self.signs = []
        self.count_in, self.count_in_valid = 0, 0
        self.count_last, self.count_last_valid = 0, 0
        self.big_last = False
        self.sigma = 0
        self.fine_code = self.integral >> FRACTION_BITS

    @property
    def f(self):
        return min(max(self.integral + self.proportional, 0), F_LIMIT)

    def step(self, early, count):
        sign = -1 if early else 1
        used, used_valid = self.count_in, self.count_in_valid >> 1
        self.count_in, self.count_in_valid = count, ((self.count_in_valid << 1) | 1) & 3
        error = self.ratio - (used - self.count_last) % 64 if self.count_last_valid else 0
        big = abs(error) >= 2
        jump = big and not self.big_last
        self.count_last, self.count_last_valid = used, used_valid
        self.big_last = big
        w = 0 if error else self.w
        self.signs = ([sign] + self.signs)[:4]
        sign_four = sum(self.signs) + (4 - len(self.signs))

        # INTEGRAL AND PROPORTIONAL PARTS
        count_term = 0 if jump else self.freq_scale * (16 - w) * self.k_p * 8 * error
        self.integral = min(max(self.integral + count_term + self.k_i * sign, 0), F_LIMIT)
        self.proportional = self.k_p * (self.freq_scale * (16 - w) * sign_four + 4 * w * sign)

        # DELTA-SIGMA
        total = self.sigma + ((self.f >> (FRACTION_BITS - 8)) & 0xFF)
        self.sigma = total & 0xFF
        self.fine_code = min((self.f >> FRACTION_BITS) + (total >> 8), FINE_TOP)
        return Outputs(self.band, self.fine_code, self.f, self.w, 0, 1, self.scale, self.scale)


# MEASUREMENTS

class Relock(NamedTuple):
    cycles: int | None  # None when lock fell and did not return within the record
    handovers: int
    fell: bool


def relock_events(w, lock, jump):
    """Cycles from a phase jump to lock asserted again, and the handovers between.

    w and lock hold the logic's weight and lock output at every cycle, and jump is the
    cycle at which the jump reaches the sampler. A handover is w falling to 0 from
    above, or w reaching 16 from below. A jump after which lock never falls within
    the record has relocked at once, with 0 cycles and no handover.
    """
    w = np.asarray(w)
    lock = np.asarray(lock)
    if w.ndim != 1 or w.shape != lock.shape:
        raise ValueError("w and lock must be equal 1-D records")
    if not 0 < jump < w.size:
        raise ValueError(f"the jump at cycle {jump} lies outside the record of {w.size}")
    if np.any((w < 0) | (w > 16)) or not np.all((lock == 0) | (lock == 1)):
        raise ValueError("w must lie in 0 to 16 and lock must be 0 or 1")
    if not lock[jump - 1]:
        raise ValueError("the loop was not locked when the jump came")

    dropped = np.flatnonzero(lock[jump:] == 0)
    if dropped.size == 0:
        return Relock(0, 0, False)
    back = np.flatnonzero(lock[jump + dropped[0]:] == 1)
    end = w.size if back.size == 0 else jump + dropped[0] + back[0] + 1
    span = w[jump - 1:end].astype(int)
    handovers = int(np.sum((span[1:] == 0) & (span[:-1] > 0)) + np.sum((span[1:] == 16) & (span[:-1] < 16)))
    cycles = None if back.size == 0 else int(end - 1 - jump)
    return Relock(cycles, handovers, True)


def lock_again(lock, event, hold):
    """Cycles from an event to the start of the run of lock that holds for hold cycles.

    Returns 0 when lock never falls after the event and holds to the end of the
    record, and None when no run of hold cycles follows the last fall.
    """
    lock = np.asarray(lock)
    if lock.ndim != 1 or not np.all((lock == 0) | (lock == 1)):
        raise ValueError("lock must be a 1-D record of 0 and 1")
    if not 0 < event < lock.size or hold < 1:
        raise ValueError(f"the event at cycle {event} lies outside the record of {lock.size}")
    if not lock[event - 1]:
        raise ValueError("the loop was not locked when the event came")
    after = lock[event:]
    low = np.flatnonzero(after == 0)
    if low.size == 0:
        return 0
    start = low[-1] + 1
    if after.size - start < hold:
        return None
    return int(start)


def worst(cases, key, largest=True):
    """The case with the largest (or smallest) value of key; a case lacking it fails."""
    cases = list(cases)
    if not cases:
        raise ValueError("no cases ran")
    for case in cases:
        value = case.get(key)
        if value is None or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"case {case} has no usable {key}")
    pick = max if largest else min
    return pick(cases, key=lambda case: case[key])


def square_steps(cycles, start, half_period, step_ui):
    """Reference phase (UI) that steps by step_ui, up and down, every half_period cycles."""
    phase = np.zeros(cycles)
    k = np.arange(start, cycles)
    phase[start:] = np.where(((k - start) // half_period) % 2 == 0, step_ui / 2, -step_ui / 2)
    return phase


def gain_ratio(sign, f_code, half_period, k_p=K_P, k_i=K_I):
    """Proportional gain from the sampler's decision to F at the steps' fundamental, over its target.

    The gain is the part of F's response in phase with the decisions. The integral
    path adds exactly K_I / 2 to it at any frequency, so the proportional paths,
    whose sum the handover must hold, set it. The target is the phase loop's own
    K_P + K_I / 2. The sampler and the DCO are common to both paths, so this ratio
    is the total loop gain's. sign and f_code cover whole periods of the steps.
    """
    sign = np.asarray(sign, dtype=float)
    f_code = np.asarray(f_code, dtype=float)
    period = 2 * half_period
    if sign.ndim != 1 or sign.shape != f_code.shape:
        raise ValueError("sign and f_code must be equal 1-D records")
    if sign.size < period or sign.size % period:
        raise ValueError(f"the record of {sign.size} cycles is not whole periods of {period}")
    if not np.all(np.isfinite(f_code)) or not np.all(np.abs(sign) == 1):
        raise ValueError("sign must be +1 or -1 and f_code finite")
    rotation = np.exp(-2j * np.pi * np.arange(sign.size) / period)
    decision = np.sum(sign * rotation)
    control = np.sum((f_code - np.mean(f_code)) * rotation)
    if abs(decision) < 1e-3 * sign.size:
        raise ValueError("the steps left no trace in the sampler's decisions")
    return float((control / decision).real / ((k_p + k_i / 2) / 256))


# SAMPLED LOOP

def lag_ui(plant, cycle, period):
    """The DCO's lag behind the reference at the sampling instant of edge cycle, in UI."""
    return cycle * plant.ratio - plant.phase - plant.delay / period


class Loop:
    """The plant closed around the logic's twin, one reference cycle a step.

    Step k is the logic's rising edge at reference edge k, on the decision and count
    made at edge k - 1 (edge 0 reuses its own), and the DCO from edge k to k + 1.
    """

    def __init__(self, parameters, ratio, seed=1, noise=True, lag=0.0, logic=None, **registers):
        from echlock.plant import Plant
        from echlock.twin import LogicTwin

        self.ratio = ratio
        self.plant = Plant(parameters, ratio, seed=seed, noise=noise)
        self.logic = LogicTwin(ratio=ratio, **registers) if logic is None else logic
        self.held_w = None
        self.cycle = 0

        # place the first sampling instant at the given lag, at the reset codes
        self.period = self.plant.period(self.logic.band, self.logic.fine_code)
        self.plant.phase = -lag - self.plant.delay / self.period
        self.pins = self.plant.sample(self.period)

    def lag(self):
        return lag_ui(self.plant, self.cycle, self.period)

    def step(self, jump_ui=0.0):
        if self.held_w is not None:
            self.logic.w = self.held_w
        early, count = self.pins
        out = self.logic.step(early, count)
        if jump_ui:
            self.plant.jump(jump_ui)
        self.pins = self.plant.step(out.band, out.fine_code, out.en)
        self.period = self.plant.period(out.band, out.fine_code)
        self.cycle += 1
        return out, early


def held_loop(parameters, ratio, band, code, w, seed=1, noise=True, k_p=K_P, k_i=K_I, logic=None,
              scale=SCALE_ONE, servo=False):
    """The loop in manual mode from presets, with the twin's weight held at w.

    Both gain pairs are set to k_p and k_i at the gain scale given, so the gains stay
    the same when lock brings in the lock pair, unless servo lets the gain servo move
    the lock pair's scale from there.
    """
    loop = Loop(parameters, ratio, seed=seed, noise=noise, logic=logic, enable=1, mode=1,
                band_override=band, fine_override=int(round(code * 256)), w_start=w,
                k_p=k_p, k_i=k_i, k_p_lock=k_p, k_i_lock=k_i, enable_wait=0,
                manual_scale=int(scale), servo_enable=int(servo))
    loop.held_w = w
    return loop


def servo_loop(parameters, ratio, band, code, scale_lock, seed=1, k_p_lock=K_P_LOCK, k_i_lock=K_I_LOCK):
    """The loop in manual mode from presets with w held at 16 and the gain servo on.

    The acquisition pair is GAIN's reset at the search's scale in band, as it serves the
    waits for lock and the lock pair, and the lock pair (k_p_lock, k_i_lock) starts at scale_lock.
    """
    loop = Loop(parameters, ratio, seed=seed, enable=1, mode=1, band_override=band,
                fine_override=int(round(code * 256)), w_start=16, k_p=K_P, k_i=K_I,
                k_p_lock=k_p_lock, k_i_lock=k_i_lock, enable_wait=0, servo_enable=1)
    loop.held_w = 16
    place_scales(loop, search_scale(parameters, band), scale_lock)
    return loop


def servo_record(placed, ratio, band, code, scale_lock, seed=1, k_p_lock=K_P_LOCK, k_i_lock=K_I_LOCK):
    """run_held's record of the servo's loop over SERVO_SETTLE cycles and the NOISE_CYCLES after them.

    placed is the parameters with the DCO centred at code in band (centred()).
    """
    loop = servo_loop(placed, ratio, band, code, scale_lock, seed, k_p_lock, k_i_lock)
    return run_held(loop, SERVO_SETTLE + NOISE_CYCLES)


def run_held(loop, cycles, reference_ui=None):
    """Lag (UI), sign, F (codes) and the lock pair's scale at every cycle; reference_ui moves the reference."""
    lag, sign, f_code = np.zeros(cycles), np.zeros(cycles, dtype=int), np.zeros(cycles)
    scale = np.zeros(cycles, dtype=int)
    moved = 0.0
    for n in range(cycles):
        shift = 0.0 if reference_ui is None else reference_ui[n] - moved
        moved += shift
        out, early = loop.step(jump_ui=-shift)
        lag[n] = loop.lag()
        sign[n] = -1 if early else 1
        f_code[n] = out.f / (1 << FRACTION_BITS)
        scale[n] = out.scale_lock
    return {"lag": lag, "sign": sign, "f": f_code, "scale": scale}


# LOCK STATISTICS

def lock_spectra(parameters, ratio, code, seed, k_p=K_P, k_i=K_I, scale=SCALE_ONE, servo=False):
    """Output phase noise of each source in lock (dBc/Hz on linear.noise_grid()), and its linearised loop.

    The gains are k_p and k_i at the gain scale given. With servo, they are the lock
    pair's, the servo starts there, settles for SERVO_SETTLE cycles and goes on through
    the record, and the linearised loop takes the mean of the lock pair's scale over
    the record.
    """
    band = nearest_band(parameters, ratio)
    placed = centred(parameters, band, code, ratio)
    if servo:
        settle = SERVO_SETTLE
        record = servo_record(placed, ratio, band, code, scale, seed, k_p, k_i)
    else:
        settle = NOISE_SETTLE
        record = run_held(held_loop(placed, ratio, band, code, 16, seed=seed, k_p=k_p, k_i=k_i, scale=scale),
                          settle + NOISE_CYCLES)
    sigma = float(np.std(record["lag"][settle:]))
    scales = record["scale"][settle:]
    mean_scale = float(np.mean(scales))
    k_dco = fine_gain_hz(placed, band, code)
    gain = mean_scale / SCALE_ONE / 256
    loop = linear.LinearLoop(linear.bang_bang_gain(sigma), k_p * gain, k_i * gain, k_dco, F_REF_HZ, latency=LATENCY)
    f_out = ratio * F_REF_HZ
    sources = {
        "dco_white_dbc_1mhz": parameters["noise"]["white_dbc_1mhz"],
        "dco_flicker_dbc_1mhz": parameters["noise"]["flicker_dbc_1mhz"],
        "sampler_rms_s": parameters["sampler"]["noise_rms_s"],
        "reference_floor_dbc": REFERENCE_FLOOR_DBC,
        "k_dco_hz": k_dco,
        "f_out_hz": f_out,
    }
    grid = linear.noise_grid()
    parts = linear.output_noise(loop, grid, sources, ratio)
    return {"band": band, "sigma_ui": sigma, "k_dco_hz": k_dco, "f_out_hz": f_out, "loop": loop,
            "grid": grid, "parts": parts, "scale": mean_scale, "scale_spread": float(np.ptp(scales)),
            "scale_start": int(scale)}


def lock_noise(parameters, ratio, code, seed, k_p=K_P, k_i=K_I, scale=SCALE_ONE, servo=False):
    """Jitter at the sampler in lock, with every noise source on, and its linearised loop."""
    spectra = lock_spectra(parameters, ratio, code, seed, k_p, k_i, scale, servo)
    loop, grid, parts, f_out = spectra["loop"], spectra["grid"], spectra["parts"], spectra["f_out_hz"]
    sigma, k_dco = spectra["sigma_ui"], spectra["k_dco_hz"]
    total = 10 * np.log10(sum(10 ** (level / 10) for level in parts.values()))
    at_1mhz = {name: float(np.interp(np.log(1e6), np.log(grid), level)) for name, level in parts.items()}
    return {
        "ratio": ratio, "code": code, "band": spectra["band"], "sigma_ui": sigma,
        "sigma_ps": sigma / f_out * 1e12, "k_bb": loop.k_bb, "k_dco_mhz": k_dco / 1e6,
        "bandwidth_mhz": loop.bandwidth_hz() / 1e6, "peaking_db": loop.peaking_db(),
        "jitter_rms_ps": linear.integrated_jitter_s(grid, total, f_out) * 1e12,
        "at_1mhz": at_1mhz, "scale": spectra["scale"], "scale_spread": spectra["scale_spread"],
        "scale_start": spectra["scale_start"],
    }


def noiseless_lag(parameters, ratio, band, code, k_p, k_i, cycles, lag=0.0, scale=SCALE_ONE):
    """Lag (UI) at every cycle of a noiseless lock at a held w of 16, from presets at band and code.

    This is the loop of held_loop around EquationLogic, step for step and bit for
    bit, written out in one loop because the deterministic jitter needs thousands
    of cycles a case.
    """
    from echlock.plant import Plant

    plant = Plant(parameters, ratio, noise=False)
    logic = EquationLogic(ratio, band, code, 16, k_p, k_i, scale=scale)
    k_p, k_i = logic.k_p, logic.k_i
    table = plant.table.tolist()[band]
    dco_cycles = plant.cycles[band]
    delay, t_ref = plant.delay, plant.t_ref
    period = table[logic.fine_code]
    phase = -lag - delay / period
    plant.phase = phase
    pins = plant.sample(period)
    pending = plant.pending

    integral, sigma = logic.integral, 0
    signs = []
    count_in, count_in_valid, count_last, count_last_valid, big_last = 0, 0, 0, 0, False
    out = np.zeros(cycles)
    for n in range(cycles):
        early, count = pins

        # LOGIC
        sign = -1 if early else 1
        used, used_valid = count_in, count_in_valid >> 1
        count_in, count_in_valid = count, ((count_in_valid << 1) | 1) & 3
        error = ratio - (used - count_last) % 64 if count_last_valid else 0
        big = error >= 2 or error <= -2
        jump = big and not big_last
        count_last, count_last_valid, big_last = used, used_valid, big
        w = 0 if error else 16
        signs = ([sign] + signs)[:4]
        sign_four = sum(signs) + 4 - len(signs)
        count_term = 0 if jump else (16 - w) * k_p * 8 * error
        integral = min(max(integral + count_term + k_i * sign, 0), F_LIMIT)
        f = min(max(integral + k_p * ((16 - w) * sign_four + 4 * w * sign), 0), F_LIMIT)
        total = sigma + ((f >> (FRACTION_BITS - 8)) & 0xFF)
        sigma = total & 0xFF
        fine = min((f >> FRACTION_BITS) + (total >> 8), FINE_TOP)

        # PLANT
        pins = pending
        step = dco_cycles[fine]
        phase += step
        instant = phase + delay / (t_ref / step)
        pending = (1 if instant - math.floor(instant) < 0.5 else 0, math.floor(instant + 0.5) % 64)
        out[n] = (n + 1) * ratio - phase - delay / table[fine]
    return out


def peak_to_peak_windows(values, window):
    """Peak-to-peak of every run of window consecutive values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("the record must be 1-D and finite")
    if int(window) != window or not 2 <= window <= values.size:
        raise ValueError(f"a window of {window!r} does not fit a record of {values.size}")
    runs = np.lib.stride_tricks.sliding_window_view(values, int(window))
    return np.ptp(runs, axis=1)


def deterministic_jitter(parameters, ratio, code, k_p=K_P_LOCK, k_i=K_I_LOCK, cycles=DJ_CYCLES, window=None,
                         band=None, settle=DJ_SETTLE, scale=SCALE_ONE):
    """Peak-to-peak phase at the reference edges in a noiseless lock (ps), with the lock code at code.

    The DCO is moved so that ratio times the reference sits at code in band (the
    band nearest the ratio by default), the loop starts there at the gains given, and
    the figure is taken over cycles after settle. With window, it also gives the
    first window of that many cycles after settle and the lowest and highest of
    every such window within the long run.
    """
    if int(cycles) != cycles or cycles < 2 or int(settle) != settle or settle < 0:
        raise ValueError(f"cycles {cycles!r} and settle {settle!r} must be whole counts")
    if not (isinstance(code, (int, float)) and 0 <= code <= FINE_TOP):
        raise ValueError(f"lock code {code!r} lies outside the fine range")
    band = nearest_band(parameters, ratio) if band is None else int(band)
    placed = centred(parameters, band, code, ratio)
    lag = noiseless_lag(placed, ratio, band, code, k_p, k_i, settle + cycles, scale=scale)[settle:]
    to_ps = 1e12 / (ratio * F_REF_HZ)
    result = {"ratio": ratio, "band": band, "code": code, "k_p": k_p, "k_i": k_i, "scale": scale,
              "cycles": cycles, "dj_pp_ps": float(np.ptp(lag)) * to_ps}
    if window is not None:
        runs = peak_to_peak_windows(lag, window) * to_ps
        result.update({"window": int(window), "window_first_pp_ps": float(runs[0]),
                       "window_lowest_pp_ps": float(runs.min()), "window_highest_pp_ps": float(runs.max())})
    return result


# LOOP GAIN


def gain_case(parameters, ratio, w, seed=1, k_p=K_P, k_i=K_I, logic=None, scale=SCALE_ONE):
    """Total loop gain at a held weight, by 0.02 UI steps of the reference, against its target.

    The gains are k_p and k_i at the gain scale given, and the target is the phase
    loop's own gain at that scale.
    """
    band = nearest_band(parameters, ratio)
    placed = centred(parameters, band, GAIN_CODE, ratio)
    cycles = GAIN_SETTLE + 2 * GAIN_HALF_PERIOD * GAIN_PERIODS
    reference = square_steps(cycles, GAIN_SETTLE, GAIN_HALF_PERIOD, GAIN_STEP_UI)
    loop = held_loop(placed, ratio, band, GAIN_CODE, w, seed=seed, k_p=k_p, k_i=k_i, logic=logic, scale=scale)
    record = run_held(loop, cycles, reference)
    used = slice(GAIN_SETTLE, cycles)
    k_p_used, k_i_used = scaled_gains(k_p, k_i, scale)
    ratio_to_target = gain_ratio(record["sign"][used], record["f"][used], GAIN_HALF_PERIOD, k_p_used, k_i_used / 64)
    return {"ratio": ratio, "w": w, "scale": scale, "gain_error_pct": 100 * (ratio_to_target - 1)}


# RELOCK AND COLD START

def settle_in_pair(loop, limit, what):
    """Step until lock is high and the lock pair has held PAIR_SETTLE cycles; returns the last outputs."""
    held = 0
    for _ in range(limit):
        out, _ = loop.step()
        held = held + 1 if out.lock and out.pair else 0
        if held == PAIR_SETTLE:
            return out
    raise RuntimeError(f"no lock in the lock pair within {limit} cycles {what}")


def place_scales(loop, acquire, lock):
    """Enter manual mode with the acquisition pair at the search's scale and the lock pair at lock.

    The manual entry loads one scale into both pairs, and the lock pair's is then
    placed where the servo of a loop long in lock holds it.
    """
    loop.logic.manual_scale = int(acquire)
    out, _ = loop.step()
    if out.state != "track":
        raise RuntimeError(f"the manual entry did not happen in the first cycle ({out.state})")
    loop.logic.scale_lock = int(lock)
    return out


def relock_case(parameters, ratio, code, jump_ui, seed=1, k_p=K_P, k_i=K_I, k_p_lock=K_P_LOCK, k_i_lock=K_I_LOCK,
                scales=None):
    """Cycles and handovers to lock again after a phase jump from a settled lock in the lock pair.

    scales, the acquisition and lock pairs' scales, default to 1.
    """
    band = nearest_band(parameters, ratio)
    placed = centred(parameters, band, code, ratio)
    loop = Loop(placed, ratio, seed=seed, enable=1, mode=1, band_override=band,
                fine_override=int(round(code * 256)), w_start=16, k_p=k_p, k_i=k_i,
                k_p_lock=k_p_lock, k_i_lock=k_i_lock, enable_wait=0)
    place_scales(loop, *(scales or (SCALE_ONE, SCALE_ONE)))
    out = settle_in_pair(loop, LOCK_WAIT + PAIR_WAIT, f"from presets at N = {ratio}, code {code}")
    w, lock = [out.w], [out.lock]
    for n in range(RELOCK_LIMIT):
        out, _ = loop.step(jump_ui=jump_ui if n == 0 else 0.0)
        w.append(out.w)
        lock.append(out.lock)
        if n > 8 and all(lock[-8:]) and not all(lock[1:]):
            break
    relock = relock_events(w, lock, 1)
    return {"ratio": ratio, "code": code, "jump_ui": jump_ui,
            "relock_cycles": RELOCK_LIMIT if relock.cycles is None else relock.cycles,
            "relocked": relock.cycles is not None, "lock_fell": relock.fell,
            "relock_handovers": relock.handovers}


def coldstart_case(parameters, ratio, position, seed=1, k_p=K_P, k_i=K_I):
    """Reset to lock, with the DCO moved by position (-0.5 to 0.5) of the band bank's least step.

    The moves sweep the target once across a band boundary and across the fine
    codes that the search can land on.
    """
    placed = dict(parameters)
    placed["dco"] = dict(parameters["dco"])
    placed["dco"]["period_s"] = parameters["dco"]["period_s"] + position * band_step(parameters)
    loop = Loop(placed, ratio, seed=seed, enable=1, mode=0, k_p=k_p, k_i=k_i)
    for n in range(COLD_LIMIT):
        out, _ = loop.step()
        if out.lock:
            break
    # the scale error against the scale of the band's own slope, without the divider's rounding
    exact = 2048 / search_linear(placed, out.band)
    case = {"ratio": ratio, "position": position, "coldstart_cycles": n + 1 if out.lock else COLD_LIMIT,
            "locked": bool(out.lock), "band": out.band, "code": out.fine_code,
            "scale": out.scale_acquire, "scale_error_pct": 100 * (out.scale_acquire / exact - 1)}
    return case


# DCO STEPS IN LOCK

def drift_to(loop, code):
    """Move the DCO slowly until the lock code of the present band is code, then settle in the lock pair.

    This stands for a temperature drift in lock. The rate is half the lock pair's
    integral slew, so the loop follows it without a slip.
    """
    band = loop.logic.band
    target = loop.ratio * F_REF_HZ * dco_period(loop.plant.params, band, code) - 1
    start = loop.plant.frequency_shift
    moves = max(1, math.ceil(abs(code - loop.logic.f / (1 << FRACTION_BITS)) / DRIFT_RATE))
    for n in range(1, moves + 1):
        loop.plant.frequency_shift = start + (target - start) * n / moves
        loop.step()
    return settle_in_pair(loop, PAIR_WAIT + STEP_LIMIT, f"after a drift to code {code}")


def step_case(loop, fraction):
    """Cycles to lock again after a DCO frequency step in lock, and whether the case failed.

    A case fails when cal_fail rises or lock does not return and hold STEP_HOLD
    cycles within STEP_LIMIT cycles of the step. A step after which lock never falls
    has locked again at once.
    """
    loop = copy.deepcopy(loop)
    out = loop.logic.outputs()
    band, code = out.band, out.f / (1 << FRACTION_BITS)
    lock, fail, steps = [out.lock], False, 0
    loop.plant.step_frequency(fraction)
    for n in range(STEP_LIMIT + STEP_HOLD):
        out, _ = loop.step()
        lock.append(out.lock)
        steps = max(steps, out.band_steps)
        if out.cal_fail:
            fail = True
            break
        if n >= STEP_HOLD and all(lock[-STEP_HOLD:]) and not all(lock):
            break
    cycles = None if fail else lock_again(lock, 1, STEP_HOLD)
    failed = cycles is None or cycles > STEP_LIMIT
    return {"ratio": loop.ratio, "band": band, "code": round(code, 2), "step": fraction,
            "dco_step_cycles": STEP_LIMIT + STEP_HOLD if failed else cycles, "failed": failed, "cal_fail": fail,
            "band_steps": steps, "end_band": out.band, "end_lock": out.lock, "end_pair": out.pair}


def dco_step_cases(parameters, ratio, seed=1, codes=STEP_CODES, fractions=STEP_FRACTIONS):
    """Every DCO step at every lock code at one ratio, from one cold start in auto mode.

    The cold start places the target at code 32 of the band nearest the ratio, and
    the lock code is then carried up and down through codes by drift. A lock code
    that the loop cannot reach in the lock pair fails every step there.
    """
    band = nearest_band(parameters, ratio)
    placed = centred(parameters, band, 32.0, ratio)
    loop = Loop(placed, ratio, seed=seed, enable=1, mode=0, k_p=K_P, k_i=K_I,
                k_p_lock=K_P_LOCK, k_i_lock=K_I_LOCK)
    cases = []
    try:
        settle_in_pair(loop, COLD_LIMIT, f"from a cold start at N = {ratio}")
    except RuntimeError:
        loop = None
    for side in (sorted(c for c in codes if c >= 32), sorted((c for c in codes if c < 32), reverse=True)):
        moved = copy.deepcopy(loop)
        for code in side:
            if moved is not None:
                try:
                    drift_to(moved, code)
                except RuntimeError:
                    moved = None
            if moved is None:
                cases += [{"ratio": ratio, "band": None, "code": code, "step": fraction,
                           "dco_step_cycles": STEP_LIMIT + STEP_HOLD, "failed": True, "cal_fail": False,
                           "band_steps": 0, "end_band": None, "end_lock": 0, "end_pair": 0,
                           "start": "no lock in the lock pair before the step"} for fraction in fractions]
            else:
                cases += [step_case(moved, fraction) for fraction in fractions]
    return cases


def band_drift_case(parameters, ratio, up, seed=1):
    """Drift in lock across a band step, toward the top of the fine range when up.

    From lock in the lock pair at code 58 (or 5), the DCO drifts for another
    BAND_DRIFT_CODES codes, which the band must step to follow. Returns the band
    steps, whether lock fell, and the cycles from the end of the last K_I gear to the
    lock pair again (None when it did not return).
    """
    band = nearest_band(parameters, ratio)
    placed = centred(parameters, band, 32.0, ratio)
    loop = Loop(placed, ratio, seed=seed, enable=1, mode=0, k_p=K_P, k_i=K_I,
                k_p_lock=K_P_LOCK, k_i_lock=K_I_LOCK)
    settle_in_pair(loop, COLD_LIMIT, f"from a cold start at N = {ratio}")
    drift_to(loop, 58.0 if up else 5.0)
    start_band = loop.logic.band
    code = loop.logic.f / (1 << FRACTION_BITS)
    rate = BAND_DRIFT_RATE * fine_gain_hz(placed, start_band, code) / (ratio * F_REF_HZ)
    moves = round(BAND_DRIFT_CODES / BAND_DRIFT_RATE)
    lock, pair, gear = [], [], []
    shift = loop.plant.frequency_shift
    for n in range(moves + BAND_DRIFT_LIMIT):
        if n < moves:
            # a slower DCO takes the lock code up
            loop.plant.frequency_shift = shift - rate * (n + 1) if up else shift + rate * (n + 1)
        out, _ = loop.step()
        lock.append(out.lock)
        pair.append(out.pair)
        gear.append(loop.logic.gear)
        if n >= moves and out.band != start_band and all(pair[-PAIR_SETTLE:]):
            break
    geared = np.flatnonzero(np.asarray(gear) > 0)
    pair_cycles = None
    if geared.size:
        back = np.flatnonzero(np.asarray(pair[geared[-1] + 1:]) == 1)
        pair_cycles = int(back[0]) if back.size else None
    return {"ratio": ratio, "up": up, "start_band": start_band, "end_band": out.band,
            "band_steps": abs(out.band - start_band), "lock_fell": not all(lock),
            "pair_cycles": pair_cycles}


# GAIN SERVO

def settled_scale(parameters, ratio, band, code, seed=1):
    """The lock pair's scale (1/64) where the servo holds it with the lock code at code in band.

    The servo starts from the search's scale and settles for SERVO_SETTLE cycles, and the
    figure is the mean over the NOISE_CYCLES after that, rounded, as the noise rows take it.
    """
    record = servo_record(centred(parameters, band, code, ratio), ratio, band, code, search_scale(parameters, band), seed)
    return int(round(float(np.mean(record["scale"][SERVO_SETTLE:]))))


def lock_scale(noise, ratio, code):
    """The lock pair's settled scale at ratio and a lock code, between the noise cases' codes."""
    cases = sorted((case for case in noise if case["ratio"] == ratio), key=lambda case: case["code"])
    if not cases:
        raise ValueError(f"no servo case at N = {ratio}")
    codes = [case["code"] for case in cases]
    return int(round(np.interp(code, codes, [case["scale"] for case in cases])))


def scale_window(parameters, ratio, code, settled, seed=1, window=BANDWIDTH_WINDOW_MHZ):
    """Lowest and highest lock pair's scale whose bandwidth lies inside window, with the trials.

    The bandwidth rises with the scale, so each edge is interpolated in log-log
    between the trial scales around it. An edge beyond the trials is taken at the
    last trial inside the window, which narrows the window.
    """
    trials = []
    for factor in SERVO_TRIAL_SCALES:
        scale = clamp_scale(int(round(settled * factor)))
        if trials and scale == trials[-1]["scale"]:
            continue
        row = lock_noise(parameters, ratio, code, seed, K_P_LOCK, K_I_LOCK, scale=scale)
        trials.append({"scale": scale, "bandwidth_mhz": row["bandwidth_mhz"]})
    scales = np.log([trial["scale"] for trial in trials])
    widths = np.log([trial["bandwidth_mhz"] for trial in trials])
    if np.any(np.diff(widths) <= 0):
        raise ValueError(f"the bandwidth does not rise with the scale at N = {ratio}, code {code}: {trials}")
    inside = [trial["scale"] for trial in trials if window[0] <= trial["bandwidth_mhz"] <= window[1]]
    if not inside:
        raise ValueError(f"no trial scale gives a bandwidth inside {window} MHz: {trials}")
    edges = []
    for limit, fallback in zip(np.log(window), (min(inside), max(inside))):
        if widths[0] <= limit <= widths[-1]:
            edges.append(float(np.exp(np.interp(limit, widths, scales))))
        else:
            edges.append(float(fallback))
    return edges[0], edges[1], trials


def settling_cycles(scales, low, high):
    """First cycle from which the scale stays within low to high to the end, or None."""
    scales = np.asarray(scales)
    outside = np.flatnonzero((scales < low) | (scales > high))
    if outside.size == 0:
        return 0
    if outside[-1] == scales.size - 1:
        return None
    return int(outside[-1] + 1)


def servo_settling(parameters, case, seed=1, cycles=SERVO_LIMIT):
    """Cycles until the lock pair's scale holds a bandwidth inside its window, from three starts.

    The case gives the ratio, lock code and settled scale of a noise case; the starts
    are the search's scale, twice the settled scale and half of it.
    """
    ratio, code, settled = case["ratio"], case["code"], case["scale"]
    low, high, trials = scale_window(parameters, ratio, code, settled, seed)
    band = nearest_band(parameters, ratio)
    placed = centred(parameters, band, code, ratio)
    starts = {"search": case["scale_start"], "twice": clamp_scale(int(round(2 * settled))),
              "half": clamp_scale(int(round(settled / 2)))}
    runs = {}
    for name, start in starts.items():
        record = run_held(servo_loop(placed, ratio, band, code, start, seed), cycles)
        runs[name] = {"start": start, "cycles": settling_cycles(record["scale"], low, high),
                      "end": int(record["scale"][-1])}
    return {"ratio": ratio, "code": code, "settled": settled, "low": low, "high": high, "trials": trials,
            "runs": runs}


# REPLAY OF THE TRANSISTOR LOCK RUN

def replay(parameters, start):
    """Output phase (UI, positive when the DCO lags) at each reference edge of the lock run.

    The model starts from the run's presets and initial phase error, noiseless, with
    its period model offset so that the DCO runs at the frequency that the start-up
    run measured at band and dco_code. k_p_lock and k_i_lock, the lock pair, take
    GAIN_LOCK's reset where the start leaves them out. The gain scale is the start's
    scale, 1 by default, with the servo off unless servo_enable is given, as in the
    lock bench's co-simulated logic. With step_edge and step_ui the
    reference moves step_ui later (the DCO ahead) from element step_edge on.
    """
    check_parameters(parameters)
    try:
        ratio, band, fine = int(start["ratio"]), int(start["band"]), float(start["fine"])
        cycles = int(start["cycles"])
        registers = {
            "enable": 1, "mode": 1, "band_override": band, "fine_override": int(round(fine * 256)),
            "k_p": int(start["k_p"]), "k_i": int(start["k_i"]), "m": int(start["m"]),
            "threshold": int(start["threshold"]), "w_start": int(start["w_start"]),
            "k_p_lock": int(start.get("k_p_lock", K_P_LOCK)), "k_i_lock": int(start.get("k_i_lock", K_I_LOCK)),
            "servo_enable": int(start.get("servo_enable", 0)), "manual_scale": int(start.get("scale", SCALE_ONE)),
        }
        initial = float(start["initial_phase_ui"])
        code, frequency = float(start["dco_code"]), float(start["dco_frequency_hz"])
        step_edge, step_ui = int(start.get("step_edge", 0)), float(start.get("step_ui", 0.0))
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"replay start is not usable: {error}") from None
    if any(isinstance(start[key], (str, bool)) for key in start):
        raise ValueError(f"replay start holds text or a flag where a number belongs: {start}")
    if not (12 <= ratio <= 18 and 0 <= band <= 127 and 0 <= fine <= 63 and cycles > 0):
        raise ValueError(f"replay start out of range: {start}")
    if not (math.isfinite(initial) and abs(initial) < 0.5 and frequency > 0):
        raise ValueError(f"replay start out of range: {start}")
    if step_ui and not (math.isfinite(step_ui) and abs(step_ui) < 0.5 and 0 < step_edge < cycles):
        raise ValueError(f"replay step out of range: {start}")

    placed = dict(parameters)
    placed["dco"] = dict(parameters["dco"])
    placed["dco"]["period_s"] = parameters["dco"]["period_s"] + 1 / frequency - dco_period(parameters, band, code)
    loop = Loop(placed, ratio, noise=False, lag=initial, enable_wait=0, **registers)
    lag = []
    for n in range(cycles):
        lag.append(loop.lag())
        # a jump in this step shows at the next element
        loop.step(jump_ui=step_ui if step_ui and n == step_edge - 1 else 0.0)
    return lag


# ROWS

def relock_worst(cases):
    """The slowest relock, and the relock with the fewest handovers among those where lock fell.

    A jump that lock rides out relocks at once but has no handover to count, so it
    cannot stand for the handover row. With no case where lock fell the row has no
    figure and this fails.
    """
    cases = list(cases)
    slowest = worst(cases, "relock_cycles")
    fell = [case for case in cases if case["lock_fell"]]
    if not fell:
        raise ValueError("lock fell after none of the jumps, so no handover was seen")
    return slowest, worst(fell, "relock_handovers", largest=False)


def describe(cases, key, fields):
    """One line for a list of cases, each with its fields and the value of key."""
    return "; ".join(", ".join(f"{name} {case[name]}" for name in fields) + f": {case[key]}" for case in cases)


def rows(parameters, seed=1):
    """Every figure of the model bench, worst over its cases, with information lines."""
    check_parameters(parameters)
    figures = {}
    clock = time.process_time()

    def lap(group):
        nonlocal clock
        now = time.process_time()
        figures[f"cpu_{group}_s"] = round(now - clock, 1)
        clock = now

    # LOCK NOISE, BANDWIDTH AND JITTER
    # At the lock pair with the gain servo on, from the scale of the search in that band.
    noise = [lock_noise(parameters, ratio, code, seed, K_P_LOCK, K_I_LOCK,
                        scale=search_scale(parameters, nearest_band(parameters, ratio)), servo=True)
             for ratio in RELOCK_RATIOS for code in NOISE_CODES]
    jitter = worst(noise, "jitter_rms_ps")
    bandwidth = worst(noise, "bandwidth_mhz")
    narrowest = worst(noise, "bandwidth_mhz", largest=False)
    figures["lock_pair_k_p"] = K_P_LOCK
    figures["lock_pair_k_i"] = K_I_LOCK
    figures["jitter_rms_ps"] = round(jitter["jitter_rms_ps"], 3)
    figures["jitter_note"] = ("model estimate from simulated DCO and sampler noise sensitivities through the "
                              "linearised loop at the lock pair at the servo's scale; reference taken as a clean "
                              "source with a -150 dBc/Hz floor")
    figures["jitter_worst_ratio"] = jitter["ratio"]
    figures["jitter_worst_code"] = jitter["code"]
    for name, level in jitter["at_1mhz"].items():
        figures[f"pn_1mhz_{name}_dbc"] = round(level, 1)
    free = parameters["noise"]
    figures["pn_1mhz_dco_free_dbc"] = round(float(free["white_dbc_1mhz"]), 1)
    figures["pn_1mhz_dco_free_total_dbc"] = round(
        phase_noise.total_dbc(free["white_dbc_1mhz"], free["flicker_dbc_1mhz"]), 1)
    for name, level in parameters["noise"].get("sources", {}).items():
        figures["pn_1mhz_dco_" + re.sub(r"\W+", "_", name).strip("_").lower() + "_dbc"] = round(float(level), 1)
    figures["bandwidth_mhz"] = round(bandwidth["bandwidth_mhz"], 2)
    figures["bandwidth_worst_ratio"] = bandwidth["ratio"]
    figures["bandwidth_worst_code"] = bandwidth["code"]
    figures["bandwidth_peaking_db"] = round(bandwidth["peaking_db"], 2)
    figures["bandwidth_lowest_mhz"] = round(narrowest["bandwidth_mhz"], 2)
    figures["bandwidth_lowest_ratio"] = narrowest["ratio"]
    figures["bandwidth_lowest_code"] = narrowest["code"]
    figures["peaking_highest_db"] = round(max(case["peaking_db"] for case in noise), 2)
    figures["sampler_jitter_ps"] = round(bandwidth["sigma_ps"], 3)
    figures["bang_bang_gain_per_ui"] = round(bandwidth["k_bb"], 1)
    figures["servo_scale_lowest"] = round(min(case["scale"] for case in noise) / SCALE_ONE, 3)
    figures["servo_scale_highest"] = round(max(case["scale"] for case in noise) / SCALE_ONE, 3)
    figures["servo_scale_spread_most"] = round(max(case["scale_spread"] for case in noise) / SCALE_ONE, 3)
    figures["servo_scales"] = "lock pair's mean scale by N and code: " + "; ".join(
        f"N {case['ratio']} code {case['code']:g} {case['scale'] / SCALE_ONE:.3f} "
        f"({case['bandwidth_mhz']:.1f} MHz)" for case in noise)
    lap("noise")

    # GAIN SERVO SETTLING
    # The case nearest either edge of the bandwidth window, from the search's scale and from twice and
    # half the settled scale.
    named = min(noise, key=lambda case: min(case["bandwidth_mhz"] - BANDWIDTH_WINDOW_MHZ[0],
                                            BANDWIDTH_WINDOW_MHZ[1] - case["bandwidth_mhz"]))
    settling = servo_settling(parameters, dict(named, scale=int(round(named["scale"]))), seed)
    cycles = [run["cycles"] for run in settling["runs"].values()]
    figures["servo_settle_cycles"] = SERVO_LIMIT if None in cycles else max(cycles)
    figures["servo_settle_case"] = (
        f"N {settling['ratio']} code {settling['code']:g}: bandwidth window at scales "
        f"{settling['low'] / SCALE_ONE:.3f} to {settling['high'] / SCALE_ONE:.3f}; "
        + "; ".join(f"from {name} {run['start'] / SCALE_ONE:.3f}: {run['cycles']} cycles, ends at "
                    f"{run['end'] / SCALE_ONE:.3f}" for name, run in settling["runs"].items()))
    lap("servo")

    # DETERMINISTIC JITTER
    # at the servo's scale for the ratio and code
    deterministic = [deterministic_jitter(parameters, ratio, code + fraction,
                                          scale=lock_scale(noise, ratio, code + fraction))
                     for ratio in RELOCK_RATIOS for code in DJ_CODES for fraction in DJ_FRACTIONS]
    dj = worst(deterministic, "dj_pp_ps")
    figures["dj_pp_ps_model"] = round(dj["dj_pp_ps"], 3)
    figures["dj_cycles"] = DJ_CYCLES
    figures["dj_worst_ratio"] = dj["ratio"]
    figures["dj_worst_code"] = dj["code"]
    figures["dj_worst_scale"] = round(dj["scale"] / SCALE_ONE, 3)
    figures["dj_cases"] = len(deterministic)
    lap("dj")

    # RELOCK
    # the acquisition pair at the search's scale, the lock pair at the servo's
    def scales(ratio, code):
        return search_scale(parameters, nearest_band(parameters, ratio)), lock_scale(noise, ratio, code)

    relock = [relock_case(parameters, ratio, code, jump, seed, scales=scales(ratio, code))
              for ratio in RELOCK_RATIOS for code in RELOCK_CODES for jump in RELOCK_JUMPS_UI]
    slowest, fewest = relock_worst(relock)
    figures["relock_cycles"] = slowest["relock_cycles"]
    figures["relock_handovers"] = fewest["relock_handovers"]
    figures["relock_worst_ratio"] = slowest["ratio"]
    figures["relock_worst_code"] = slowest["code"]
    figures["relock_worst_jump_ui"] = slowest["jump_ui"]
    figures["relock_worst_fine_gain_mhz"] = round(
        fine_gain_hz(parameters, nearest_band(parameters, slowest["ratio"]), slowest["code"]) / 1e6, 3)
    figures["relock_misses"] = sum(not case["relocked"] for case in relock)
    figures["relock_held"] = sum(not case["lock_fell"] for case in relock)
    figures["relock_cases"] = len(relock)
    lap("relock")

    # RELOCK OVER THE JUMP'S FRACTION
    fraction = [relock_case(parameters, ratio, code, jump, seed, scales=scales(ratio, code))
                for ratio in RELOCK_RATIOS for code in RELOCK_CODES for jump in RELOCK_FRACTION_JUMPS_UI]
    slowest = worst(fraction, "relock_cycles")
    figures["relock_fraction_cycles"] = slowest["relock_cycles"]
    figures["relock_fraction_worst_jump_ui"] = slowest["jump_ui"]
    figures["relock_fraction_worst_ratio"] = slowest["ratio"]
    figures["relock_fraction_worst_code"] = slowest["code"]
    figures["relock_fraction_misses"] = sum(not case["relocked"] for case in fraction)
    figures["relock_fraction_held"] = sum(not case["lock_fell"] for case in fraction)
    figures["relock_fraction_cases"] = len(fraction)
    by_jump = [worst([case for case in fraction if case["jump_ui"] == jump], "relock_cycles")
               for jump in RELOCK_FRACTION_JUMPS_UI]
    figures["relock_by_jump"] = "worst cycles by jump (UI): " + ", ".join(
        f"{case['jump_ui']:+.1f} {case['relock_cycles']}" for case in by_jump)
    lap("relock_fraction")

    # LOOP GAIN
    # the acquisition pair at the search's scale
    gains = [gain_case(parameters, ratio, w, seed, scale=search_scale(parameters, nearest_band(parameters, ratio)))
             for ratio in GAIN_RATIOS for w in range(17)]
    for case in gains:
        case["deviation"] = abs(case["gain_error_pct"])
    gain = worst(gains, "deviation")
    figures["gain_error_pct"] = round(gain["deviation"], 2)
    figures["gain_worst_ratio"] = gain["ratio"]
    figures["gain_worst_w"] = gain["w"]
    lap("gain")

    # COLD START
    starts = [coldstart_case(parameters, ratio, position / COLD_POSITIONS - 0.5, seed)
              for ratio in COLD_RATIOS for position in range(COLD_POSITIONS)]
    cold = worst(starts, "coldstart_cycles")
    figures["coldstart_cycles"] = cold["coldstart_cycles"]
    figures["coldstart_worst_ratio"] = cold["ratio"]
    figures["coldstart_worst_position"] = cold["position"]
    figures["coldstart_worst_band"] = cold["band"]
    figures["coldstart_worst_code"] = cold["code"]
    figures["coldstart_misses"] = sum(not case["locked"] for case in starts)
    high = worst(starts, "scale_error_pct")
    low = worst(starts, "scale_error_pct", largest=False)
    figures["search_scale_error_high_pct"] = round(high["scale_error_pct"], 1)
    figures["search_scale_error_low_pct"] = round(low["scale_error_pct"], 1)
    figures["search_scale_error"] = (f"scale after the search against the band's own slope, over {len(starts)} "
                                     f"cold starts at N = 12 to 18: {low['scale_error_pct']:+.1f} % (N "
                                     f"{low['ratio']}) to {high['scale_error_pct']:+.1f} % (N {high['ratio']})")
    lap("coldstart")

    # DCO STEPS IN LOCK
    steps = [case for ratio in STEP_RATIOS for case in dco_step_cases(parameters, ratio, seed)]
    slowest = worst(steps, "dco_step_cycles")
    failures = [case for case in steps if case["failed"]]
    figures["dco_step_cycles"] = slowest["dco_step_cycles"]
    figures["dco_step_failures"] = len(failures)
    figures["dco_step_worst_ratio"] = slowest["ratio"]
    figures["dco_step_worst_code"] = slowest["code"]
    figures["dco_step_worst_step"] = slowest["step"]
    figures["dco_step_worst_band_steps"] = slowest["band_steps"]
    figures["dco_step_most_band_steps"] = max(case["band_steps"] for case in steps)
    figures["dco_step_cases"] = len(steps)
    if failures:
        fields = ("ratio", "band", "code", "step", "band_steps", "cal_fail", "end_band", "end_lock")
        figures["dco_step_failed"] = "failed: " + "; ".join(
            ", ".join(f"{name} {case[name]}" for name in fields) for case in failures)
    lap("dco_step")

    # DRIFT ACROSS A BAND STEP
    drifts = [band_drift_case(parameters, ratio, up, seed) for ratio in BAND_DRIFT_RATIOS for up in (True, False)]
    figures["band_drift_steps_fewest"] = min(case["band_steps"] for case in drifts)
    figures["band_drift_lock_falls"] = sum(case["lock_fell"] for case in drifts)
    figures["band_drift_pair_misses"] = sum(case["pair_cycles"] is None for case in drifts)
    returned = [case for case in drifts if case["pair_cycles"] is not None]
    if returned:
        figures["band_drift_pair_cycles"] = worst(returned, "pair_cycles")["pair_cycles"]
    figures["band_drift"] = "drift across a band step: " + "; ".join(
        f"N {case['ratio']} {'up' if case['up'] else 'down'}, band {case['start_band']} to {case['end_band']}, "
        f"lock {'fell' if case['lock_fell'] else 'held'}, lock pair {case['pair_cycles']} cycles after the gear"
        for case in drifts)
    lap("band_drift")
    return figures
