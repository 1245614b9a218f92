import math

import control
import numpy as np
from scipy.optimize import brentq

BB_QUANTISATION_VARIANCE = 1 - 2 / math.pi    # sign of a Gaussian error, less its linear part
DS_QUANTISATION_VARIANCE = 1 / 12             # code^2, first-order delta-sigma
JITTER_BAND_HZ = (10e3, 100e6)


def bang_bang_gain(sigma_ui):
    """Linear gain of a sign detector (per UI) for Gaussian phase error of rms sigma_ui."""
    if not (np.isfinite(sigma_ui) and sigma_ui > 0):
        raise ValueError(f"the phase error at the sampler must have a positive rms, not {sigma_ui!r}")
    return math.sqrt(2 / math.pi) / sigma_ui


class LinearLoop:
    """The locked loop (phase path only), linearised around the limit cycle.

    Phase is in UI (output periods), F in fine codes, one sample a reference
    cycle. A sign taken at edge n reaches F after latency cycles, and F sets the
    DCO frequency during the cycle that follows.
    """

    def __init__(self, k_bb, k_p, k_i, k_dco_hz, f_ref_hz, latency=1):
        for name, value in (("k_bb", k_bb), ("k_p", k_p), ("k_dco_hz", k_dco_hz), ("f_ref_hz", f_ref_hz)):
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive, not {value!r}")
        if not (np.isfinite(k_i) and k_i >= 0):
            raise ValueError(f"k_i must not be negative, not {k_i!r}")
        if int(latency) != latency or latency < 0:
            raise ValueError(f"latency must be a whole number of cycles, not {latency!r}")
        self.k_bb = float(k_bb)
        self.f_ref = float(f_ref_hz)
        self.t_ref = 1 / self.f_ref
        dt = self.t_ref
        z = control.TransferFunction([1, 0], [1], dt)
        delay = control.TransferFunction([1], [1] + [0] * int(latency), dt)

        # GAIN BLOCKS
        self.filter = k_p + k_i * z / (z - 1)
        self.dco = k_dco_hz * self.t_ref / (z - 1)            # UI per code, one cycle late
        self.forward = delay * self.filter * self.dco           # UI per unit of sign
        self.open = self.k_bb * self.forward
        self.closed = control.feedback(self.open, 1)            # reference to output
        self.error = control.feedback(1, self.open)             # DCO to output

    def response(self, transfer, f_hz):
        f_hz = np.asarray(f_hz, dtype=float)
        z = np.exp(2j * np.pi * f_hz * self.t_ref)
        return np.asarray(transfer(z), dtype=complex)

    def stable(self):
        poles = control.poles(self.closed)
        return bool(np.all(np.abs(poles) < 1 - 1e-9))

    def bandwidth_hz(self):
        """Lowest frequency at which the closed loop falls through -3 dB."""
        if not self.stable():
            raise ValueError("the linearised loop is unstable")
        level = 1 / math.sqrt(2)
        grid = np.geomspace(self.f_ref * 1e-6, self.f_ref / 2, 4000)
        gain = np.abs(self.response(self.closed, grid))
        if gain[0] < level:
            raise ValueError("the closed loop is below -3 dB at the lowest frequency")
        below = np.flatnonzero(gain < level)
        if below.size == 0:
            raise ValueError("the closed loop stays above -3 dB up to half the reference")
        k = below[0]

        def excess(f):
            return abs(self.response(self.closed, f)) - level

        return float(brentq(excess, grid[k - 1], grid[k], xtol=1e-6 * grid[k]))

    def peaking_db(self):
        grid = np.geomspace(self.f_ref * 1e-6, self.f_ref / 2, 4000)
        return float(20 * np.log10(np.max(np.abs(self.response(self.closed, grid)))))


def white_phase_dbc(sigma_rad, f_ref_hz):
    """SSB level of a white phase sequence of rms sigma_rad sampled at f_ref_hz."""
    return 10 * math.log10(sigma_rad ** 2 / f_ref_hz)


def output_noise(loop, f_hz, sources, n_ratio):
    """Output phase noise (dBc/Hz at the output frequency) of each source at f_hz.

    sources holds:
      dco_white_dbc_1mhz, dco_flicker_dbc_1mhz  free-running DCO, 1/f^2 and 1/f^3 parts at 1 MHz
      sampler_rms_s                             white timing noise of the sampling instant
      reference_floor_dbc                       reference floor at its own frequency
      k_dco_hz                                  DCO gain at the lock code, for the delta-sigma
      f_out_hz                                  output frequency
    """
    f = np.asarray(f_hz, dtype=float)
    f_out = sources["f_out_hz"]
    closed = np.abs(loop.response(loop.closed, f)) ** 2
    error = np.abs(loop.response(loop.error, f)) ** 2
    noise = {}

    # DCO
    dco = (10 ** (sources["dco_white_dbc_1mhz"] / 10) * (1e6 / f) ** 2
           + 10 ** (sources["dco_flicker_dbc_1mhz"] / 10) * (1e6 / f) ** 3)
    noise["dco"] = dco * error

    # SAMPLER AND REFERENCE
    # Both move the sampling instant, so both reach the output as the reference does.
    sampler_rad = 2 * math.pi * f_out * sources["sampler_rms_s"]
    noise["sampler"] = 10 ** (white_phase_dbc(sampler_rad, loop.f_ref) / 10) * closed
    noise["reference"] = 10 ** (sources["reference_floor_dbc"] / 10) * n_ratio ** 2 * closed

    # BANG-BANG QUANTISATION
    bb_ui = np.abs(loop.response(loop.closed, f) / loop.k_bb) ** 2 * BB_QUANTISATION_VARIANCE
    noise["bang_bang"] = (2 * math.pi) ** 2 * bb_ui / loop.f_ref * np.ones_like(f)

    # DELTA-SIGMA
    # The first-order shaping cancels the DCO's integration, so the fine bank's
    # rounding reaches the phase as white noise of K_DCO T_ref / sqrt(12) UI.
    ds_ui = (sources["k_dco_hz"] * loop.t_ref) ** 2 * DS_QUANTISATION_VARIANCE
    noise["delta_sigma"] = (2 * math.pi) ** 2 * ds_ui / loop.f_ref * error

    return {name: 10 * np.log10(np.maximum(value, 1e-300)) for name, value in noise.items()}


def integrated_jitter_s(f_hz, dbc_hz, f_out_hz, band=JITTER_BAND_HZ):
    """Rms jitter (s) of an SSB phase-noise curve integrated over band."""
    f = np.asarray(f_hz, dtype=float)
    level = np.asarray(dbc_hz, dtype=float)
    if f.ndim != 1 or f.shape != level.shape or f.size < 2:
        raise ValueError("frequencies and levels must be equal 1-D arrays of at least 2 points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(level))):
        raise ValueError("the spectrum holds non-finite values")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must rise")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    if not f_out_hz > 0:
        raise ValueError("the output frequency must be positive")

    # Integrate on a log grid, interpolating the level in dB over log f.
    grid = np.geomspace(low, high, 20001)
    curve = 10 ** (np.interp(np.log(grid), np.log(f), level) / 10)
    variance = 2 * np.trapezoid(curve, grid)
    return math.sqrt(variance) / (2 * math.pi * f_out_hz)


def noise_grid():
    return np.geomspace(JITTER_BAND_HZ[0], JITTER_BAND_HZ[1], 2001)
