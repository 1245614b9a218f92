import math

import numpy as np

F_REF_HZ = 250e6
FRACTION_BITS = 14                  # F in units of 2^-14 of a fine code
F_LIMIT = 63 << FRACTION_BITS
FINE_TOP = 63
K_P, K_I = 192, 16                  # 1/256 of a fine code
M_HOLD, THRESHOLD = 8, 6

# RELOCK
RELOCK_RATIOS = (12, 15, 18)
RELOCK_JUMPS_UI = (2.7, -2.7, 3.0, -3.0, 3.3, -3.3)
RELOCK_CODES = (6.4, 19.6, 32.5, 45.3, 57.7)
RELOCK_LIMIT = 2000                 # cycles after the jump before a case counts as not relocked
LOCK_WAIT = 600                     # cycles allowed for the first lock from presets

# GAIN
GAIN_RATIOS = (12, 15, 18)
GAIN_STEP_UI = 0.02
GAIN_HALF_PERIOD = 32               # cycles between the injected steps
GAIN_PERIODS = 48
GAIN_SETTLE = 256

# COLD START
COLD_RATIOS = tuple(range(12, 19))
COLD_POSITIONS = 8                  # target positions across one band step
COLD_LIMIT = 4000

# LOCK STATISTICS
NOISE_CYCLES = 8192
NOISE_SETTLE = 512
DJ_CODES = tuple(range(2, 62, 4))
DJ_CYCLES = 768
REFERENCE_FLOOR_DBC = -150.0


# DCO

def dco_period(parameters, band, code):
    """DCO period (s) at a band and a fine code, code real between 0 and 63."""
    dco = parameters["dco"]
    period = float(dco["period_s"])
    for bit, change in enumerate(dco["band_period_s"]):
        if (int(band) >> bit) & 1:
            period += float(change)
    return period + float(np.interp(code, dco["fine_codes"], dco["fine_period_s"]))


def fine_gain_hz(parameters, band, code):
    """DCO frequency change for one fine code around code (Hz a code)."""
    low, high = max(code - 0.5, 0.0), min(code + 0.5, float(FINE_TOP))
    return (1 / dco_period(parameters, band, high) - 1 / dco_period(parameters, band, low)) / (high - low)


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
        bands = np.asarray(dco["band_period_s"], dtype=float)
        codes = np.asarray(dco["fine_codes"], dtype=float)
        fine = np.asarray(dco["fine_period_s"], dtype=float)
    except (KeyError, TypeError) as error:
        raise ValueError(f"plant parameters lack {error}") from None
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"plant parameter {name} is {value!r}, not a number")
    if not values["dco.period_s"] > 0:
        raise ValueError("dco.period_s must be positive")
    if values["sampler.noise_rms_s"] < 0:
        raise ValueError("sampler.noise_rms_s must not be negative")
    if bands.shape != (7,) or not np.all(np.isfinite(bands)):
        raise ValueError("dco.band_period_s needs 7 finite values")
    if codes.ndim != 1 or codes.size < 2 or codes.shape != fine.shape:
        raise ValueError("dco.fine_codes and dco.fine_period_s must be equal lists of at least 2")
    if codes[0] != 0 or codes[-1] != FINE_TOP or np.any(np.diff(codes) <= 0):
        raise ValueError("dco.fine_codes must rise from 0 to 63")
    if not np.all(np.isfinite(fine)) or fine[0] != 0 or np.any(np.diff(fine) >= 0):
        raise ValueError("dco.fine_period_s must start at 0 and fall with the code")
    if dco_period(parameters, 127, FINE_TOP) <= 0:
        raise ValueError("the DCO period model goes negative")


def centred(parameters, band, code, n_ratio):
    """Parameters with the DCO period offset so that n_ratio * f_ref sits at band and code.

    This stands for a process or temperature shift of the whole DCO. It places the
    lock point wherever a case needs it.
    """
    moved = {key: value for key, value in parameters.items()}
    moved["dco"] = dict(parameters["dco"])
    moved["dco"]["period_s"] = parameters["dco"]["period_s"] + (
        1 / (n_ratio * F_REF_HZ) - dco_period(parameters, band, code))
    return moved


def nearest_band(parameters, n_ratio):
    """The band whose code 32 lies nearest n_ratio * f_ref."""
    target = 1 / (n_ratio * F_REF_HZ)
    return min(range(128), key=lambda band: abs(dco_period(parameters, band, 32) - target))


# LOOP FILTER

class LoopFilter:
    """The update of F, term by term as in the loop equation, with the weight given.

    Integer arithmetic in units of 2^-14 of a fine code, as the RTL holds F, so it
    matches the logic bit for bit. A count error of two or more is a phase jump and
    adds no count term. freq_scale multiplies the frequency path and is 1 in the
    product.
    """

    def __init__(self, n_ratio, f_code, k_p=K_P, k_i=K_I, freq_scale=1):
        self.n_ratio = n_ratio
        self.k_p, self.k_i = k_p, k_i
        self.freq_scale = freq_scale
        self.f = int(round(f_code * (1 << FRACTION_BITS)))
        self.signs = [1, 1, 1, 1]   # s[n-1] to s[n-4]
        self.sigma = 0
        self.code = min(self.f >> FRACTION_BITS, FINE_TOP)

    @property
    def f_code(self):
        return self.f / (1 << FRACTION_BITS)

    def update(self, sign, count_error, w):
        if count_error != 0:
            w = 0
        count_term = count_error if abs(count_error) < 2 else 0
        last, fourth = self.signs[0], self.signs[3]

        frequency = self.freq_scale * (16 - w) * self.k_p * (8 * count_term + sign - fourth)
        phase = 4 * w * self.k_p * (sign - last)
        integral = 64 * self.k_i * sign
        self.f = min(max(self.f + frequency + phase + integral, 0), F_LIMIT)
        self.signs = [sign] + self.signs[:3]

        # first-order delta-sigma on F's top eight fraction bits
        total = self.sigma + ((self.f >> (FRACTION_BITS - 8)) & 0xFF)
        self.sigma = total & 0xFF
        self.code = min((self.f >> FRACTION_BITS) + (total >> 8), FINE_TOP)
        return self.code


# MEASUREMENTS

def relock_events(w, lock, jump):
    """Cycles from a phase jump to lock asserted again, and the handovers between.

    w and lock hold the logic's weight and lock output at every cycle, and jump is the
    cycle at which the jump reaches the sampler. A handover is w falling to 0 from
    above, or w reaching 16 from below. Returns (cycles, handovers), with cycles None
    when lock does not fall and return within the record.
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
        return None, 0
    back = np.flatnonzero(lock[jump + dropped[0]:] == 1)
    end = w.size if back.size == 0 else jump + dropped[0] + back[0] + 1
    span = w[jump - 1:end].astype(int)
    handovers = int(np.sum((span[1:] == 0) & (span[:-1] > 0)) + np.sum((span[1:] == 16) & (span[:-1] < 16)))
    cycles = None if back.size == 0 else int(end - 1 - jump)
    return cycles, handovers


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
    """Sign-to-F gain at the injected steps' fundamental, over its target.

    The target is the phase loop's own path, K_P + K_I / (1 - z^-1), at the same
    frequency. sign and f_code cover whole periods of the steps. The sampler and the
    DCO are common to both paths, so this ratio is the total loop gain's ratio.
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
    z = np.exp(2j * np.pi / period)
    target = (k_p + k_i / (1 - 1 / z)) / 256
    return abs(control / decision) / abs(target)
