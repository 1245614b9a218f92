import math

import numpy as np
from scipy.signal import lfilter

from echlock import blocks

F_REF = 250e6
BLOCK = 4096

# Typed-in corner figures from the transistor dco bench (range in GHz, fine step
# at 4.5 GHz in MHz a code, least overlap of adjacent bands). The sampler and
# noise figures are placeholders until the block benches give them.
TYPED_IN = {
    "tt": {"f_low": 1.957e9, "f_high": 7.829e9, "fine_step": 1.80e6, "overlap": 0.403},
    "ss": {"f_low": 1.442e9, "f_high": 5.822e9, "fine_step": 2.09e6, "overlap": 0.287},
    "ff": {"f_low": 2.526e9, "f_high": 10.18e9, "fine_step": 1.62e6, "overlap": 0.495},
}
FINE_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
SLOPE_RATIO = 2.4           # fine slope near code 16 over that near code 60
SAMPLER_DELAY = 14.7e-12    # reference to sampling instant at tt


def typed_in_parameters(corner="tt"):
    """Plant parameters of a corner, built from the typed-in dco bench figures.

    The fine curve's slope falls linearly with the code, 2.4 times from code 16
    to code 60, and averages the fine step at 4.5 GHz. The band bank is binary
    with one unit, except that the MSB carry (band 63 to 64) gives the least
    overlap. The range spans exactly f_low (band 0, code 0) to f_high (band 127,
    code 63).
    """
    figures = TYPED_IN[corner]
    f_mid = 4.5e9
    fine_span = 63 * figures["fine_step"] / f_mid ** 2
    carry_step = fine_span * (1 - figures["overlap"])
    total = 1 / figures["f_low"] - 1 / figures["f_high"]
    unit = (total - fine_span - carry_step) / 126
    band_period = [-unit * 2 ** k for k in range(6)] + [-(63 * unit + carry_step)]

    # slope a (1 - b code) with a (1 - 16 b) = 2.4 a (1 - 60 b)
    b = (SLOPE_RATIO - 1) / (60 * SLOPE_RATIO - 16)
    shape = [c - b * c * c / 2 for c in FINE_CODES]
    fine_period = [-fine_span * value / shape[-1] for value in shape]
    return {
        "corner": corner,
        "dco": {
            "period_s": 1 / figures["f_low"],
            "band_period_s": band_period,
            "fine_codes": list(FINE_CODES),
            "fine_period_s": fine_period,
            "fit_error_mhz": 0.0,
        },
        "sampler": {"delay_s": SAMPLER_DELAY, "offset_s": 0.0, "noise_rms_s": 2e-13},
        "noise": {"white_dbc_1mhz": -100.0, "flicker_dbc_1mhz": -110.0, "sources": {}},
    }


def period_table(dco):
    """DCO period in seconds for every band (rows) and fine code (columns)."""
    codes = np.asarray(dco["fine_codes"], dtype=float)
    if codes[0] != 0 or codes[-1] != 63 or np.any(np.diff(codes) <= 0):
        raise ValueError("fine_codes must rise from 0 to 63")
    if "band_units" not in dco and len(codes) != len(dco["fine_period_s"]):
        raise ValueError("fine_codes must give one period change each")
    table = blocks.period_model(dco, np.arange(128)[:, None], np.arange(64)[None, :])
    if np.any(table <= 0):
        raise ValueError("the DCO parameters give a period of zero or less")
    return table


class Plant:
    """DCO, sampler and counter around the loop logic, one reference cycle a step.

    ``params`` is a plant parameter dict (see :func:`typed_in_parameters`).
    ``phase_ui`` is the DCO phase at the first sampling instant in DCO cycles
    (positive: the DCO leads). ``noise=False`` gives a noiseless plant.
    ``frequency_shift`` (relative, positive faster) and :meth:`jump` can be
    changed between steps for drift and phase-jump cases.

    Timing against the reference, whose rising edges are at t_k = k T:

    * The codes that the logic puts out at its rising edge t_k set the DCO
      period from t_k to t_{k+1}. ``step(band, fine_code, en)`` integrates the
      DCO phase over that period.
    * The sampler takes the DCO at t_k + delay + offset + noise. ``early`` is 1
      when the DCO's rising edge came before that instant (the DCO led). Its
      retiming flop moves on the reference's falling edge, so the logic
      samples that decision at its rising edge t_{k+1}.
    * The counter takes the DTC's output, as the sampling flop does, retimes it
      on the DCO's falling edge and captures its free-running count there. The
      logic registers the capture at t_{k+1}. With the DCO phase phi at the
      sampling instant in cycles (rising edges at whole cycles), the capture is
      floor(phi + 0.5) mod 64, so the count boundary lies half a DCO period
      from the lock point at any delay of the DTC.

    ``step`` therefore returns the sampler decision and the count capture made
    at the reference edge t_k that began the step, which are the pin values
    that the logic samples at its rising edge t_{k+1}. The values made at
    t_{k+1} are held in ``pending`` and come out of the next step. ``pins``
    gives the values for the logic's next edge without stepping. A harness of
    the RTL can drive ``count`` from ``pending`` at a rising edge and ``early``
    from the next step's result after the falling edge.
    """


    def __init__(self, params, ratio, seed=0, phase_ui=0.0, noise=True, f_ref=F_REF):
        self.params = params
        self.ratio = ratio
        self.f_ref = f_ref
        self.t_ref = 1 / f_ref
        self.table = period_table(params["dco"])
        self.cycles = (self.t_ref / self.table).tolist()   # DCO cycles a reference period
        sampler = params["sampler"]
        self.delay = sampler["delay_s"] + sampler["offset_s"]
        self.frequency_shift = 0.0
        self.rng = np.random.default_rng(seed)
        self.noise = noise
        f0 = ratio * f_ref

        # white FM: phase variance f0^2 c T a step with c = L(fm) fm^2 / f0^2
        level = params["noise"]
        self.white_rms = math.sqrt(10 ** (level["white_dbc_1mhz"] / 10) * 1e12 * self.t_ref) if noise else 0.0
        # flicker FM as one first-order process a decade from 10 kHz to 100 MHz
        h_flicker = 2 * 10 ** (level["flicker_dbc_1mhz"] / 10) * 1e18 / f0 ** 2
        self.flicker_poles = [math.exp(-2 * math.pi * f * self.t_ref) for f in (1e4, 1e5, 1e6, 1e7, 1e8)]
        sigma = math.sqrt(h_flicker * math.log(10)) if noise else 0.0
        self.flicker_drive = [sigma * math.sqrt(1 - a * a) for a in self.flicker_poles]
        self.flicker = [0.0] * len(self.flicker_poles)
        self.sampler_rms = sampler["noise_rms_s"] if noise else 0.0
        self.f0 = f0
        self.noise_rows = []
        self.index = BLOCK

        # phase at the reference edge t_0, from the phase at the sampling instant
        period = self.table[64, 32]
        self.phase = phase_ui - self.delay / period
        self.pending = self.sample(period)
        self.next = self.pending

    def refill(self):
        """Noise for the next BLOCK steps: frequency error, white phase and sampler instant."""
        white = self.rng.standard_normal((len(self.flicker_poles) + 2, BLOCK))
        y = np.zeros(BLOCK)
        for k, (pole, drive) in enumerate(zip(self.flicker_poles, self.flicker_drive)):
            part, _ = lfilter([drive], [1.0, -pole], white[k], zi=[pole * self.flicker[k]])
            self.flicker[k] = part[-1]
            y += part
        self.noise_rows = list(zip(y.tolist(), (self.white_rms * white[-2]).tolist(),
                                   (self.sampler_rms * white[-1]).tolist()))
        self.index = 0

    def sample(self, period, instant_noise=0.0):
        """Sampler decision and count capture at the current reference edge."""
        phase = self.phase + (self.delay + instant_noise) / period
        early = 1 if phase - math.floor(phase) < 0.5 else 0
        count = math.floor(self.phase + self.delay / period + 0.5) % 64
        return early, count

    def set_phase(self, phase_ui, band, fine_code):
        """Place the DCO phase at the next sampling instant, in DCO cycles, and redo the pins."""
        period = self.period(band, fine_code)
        self.phase = phase_ui - self.delay / period
        self.pending = self.sample(period)
        self.next = self.pending

    def pins(self):
        """(early, count) that the logic samples at its next rising edge."""
        return self.next

    def period(self, band, fine_code):
        return self.table[band, fine_code] / (1 + self.frequency_shift)

    def step_frequency(self, fraction):
        """Multiply the DCO frequency by 1 + fraction from the next step on, at every code."""
        if not (math.isfinite(fraction) and -0.5 < fraction < 0.5):
            raise ValueError(f"a DCO step of {fraction!r} is not a fraction of the frequency")
        self.frequency_shift = (1 + self.frequency_shift) * (1 + fraction) - 1

    def jump(self, ui):
        """Move the DCO phase by ui cycles against the reference (positive: DCO ahead)."""
        self.phase += ui

    def step(self, band, fine_code, en=1):
        """Run the DCO one reference period with these codes; returns the next pins."""
        self.next = self.pending
        instant_noise = 0.0
        if en:
            cycles = self.cycles[band][fine_code] * (1 + self.frequency_shift)
            if self.noise:
                if self.index >= BLOCK:
                    self.refill()
                y, white, instant_noise = self.noise_rows[self.index]
                self.index += 1
                cycles += white + cycles * y
            self.phase += cycles
            period = self.t_ref / cycles
        else:
            period = self.table[band, fine_code]
        self.pending = self.sample(period, instant_noise)
        return self.next
