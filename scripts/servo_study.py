#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from echlock import linear, model  # noqa: E402

RATIOS = (12, 15, 18)
CODE = 32.0
SCALES = (32, 48, 64, 96, 128, 192)
LAGS = (1, 2, 3)
DITHERS = (0.125, 0.25)         # fine codes
DITHER_SEED = 5
PRECISION = 0.05
CYCLES = 16384
SETTLE = 512


class DitheredLogic(model.EquationLogic):
    """The loop equation at w = 16 with a pseudo-random dither of +-dither codes added to F."""

    def __init__(self, ratio, band, code, k_p, k_i, scale, dither, cycles):
        super().__init__(ratio, band, code, 16, k_p, k_i, scale=scale)
        self.dither = int(round(dither * (1 << model.FRACTION_BITS)))
        self.pattern = np.random.default_rng(DITHER_SEED).choice([-1, 1], cycles).tolist()
        self.applied = []

    def step(self, early, count):
        out = super().step(early, count)
        d = self.pattern[len(self.applied)]
        self.applied.append(d)
        self.proportional += d * self.dither

        # the delta-sigma again, from its state before this update, on the dithered F
        shift = model.FRACTION_BITS - 8
        before = (self.sigma - ((out.f >> shift) & 0xFF)) & 0xFF
        total = before + ((self.f >> shift) & 0xFF)
        self.sigma = total & 0xFF
        self.fine_code = min((self.f >> model.FRACTION_BITS) + (total >> 8), model.FINE_TOP)
        return out._replace(fine_code=self.fine_code, f=self.f)


def held(parameters, ratio, scale, dither=0.0):
    band = model.nearest_band(parameters, ratio)
    placed = model.centred(parameters, band, CODE, ratio)
    logic = DitheredLogic(ratio, band, CODE, model.K_P_LOCK, model.K_I_LOCK, scale, dither, SETTLE + CYCLES)
    loop = model.Loop(placed, ratio, seed=1, noise=True, logic=logic)
    record = model.run_held(loop, SETTLE + CYCLES)
    sign = record["sign"][SETTLE:].astype(float)
    sigma = float(np.std(record["lag"][SETTLE:]))
    k_dco = model.fine_gain_hz(placed, band, CODE)
    gain = scale / model.SCALE_ONE / 256
    loop_model = linear.LinearLoop(linear.bang_bang_gain(sigma), model.K_P_LOCK * gain, model.K_I_LOCK * gain,
                                   k_dco, model.F_REF_HZ, latency=model.LATENCY)
    result = {"sigma_ps": sigma / (ratio * model.F_REF_HZ) * 1e12, "bandwidth_mhz": loop_model.bandwidth_hz() / 1e6,
              "correlation": {lag: float(np.mean(sign[lag:] * sign[:-lag])) for lag in LAGS}}
    if dither:
        # The dither of update n moves the DCO until edge n + 1, whose decision update n + 2 takes.
        applied = np.asarray(logic.applied[SETTLE:], dtype=float)
        result["dither_correlation"] = float(np.mean(sign[2:] * applied[:-2]))
        result["dither_predicted"] = -linear.bang_bang_gain(sigma) * k_dco / model.F_REF_HZ * dither
    return result


def study(parameters, corner):
    lines = [f"### {corner}", "",
             "| N | scale | bandwidth (MHz) | sigma (ps) | " + " | ".join(f"R({lag})" for lag in LAGS) + " |",
             "|---|---|---|---|" + "---|" * len(LAGS)]
    settled = {}
    for ratio in RATIOS:
        rows = [(scale, held(parameters, ratio, scale)) for scale in SCALES]
        for scale, row in rows:
            lines.append(f"| {ratio} | {scale / 64:.2f} | {row['bandwidth_mhz']:.1f} | {row['sigma_ps']:.2f} | "
                         + " | ".join(f"{row['correlation'][lag]:+.3f}" for lag in LAGS) + " |")
        # the scale of 17 MHz, where the lag-two correlation is read
        widths = np.log([row["bandwidth_mhz"] for _, row in rows])
        settled[ratio] = float(np.exp(np.interp(np.log(17.0), widths, np.log(SCALES))))
    lines += ["", "| N | scale at 17 MHz | R(2) there | dither (codes) | sigma (ps) | correlation | predicted | "
              f"cycles for {PRECISION:.0%} |", "|---|---|---|---|---|---|---|---|"]
    for ratio in RATIOS:
        scale = int(round(settled[ratio]))
        plain = held(parameters, ratio, scale)
        for dither in DITHERS:
            row = held(parameters, ratio, scale, dither)
            cycles = (1 / (PRECISION * abs(row["dither_correlation"]))) ** 2
            lines.append(f"| {ratio} | {scale / 64:.2f} | {plain['correlation'][2]:+.3f} | {dither} | "
                         f"{plain['sigma_ps']:.2f} to {row['sigma_ps']:.2f} | {row['dither_correlation']:+.4f} | "
                         f"{row['dither_predicted']:+.4f} | {cycles:,.0f} |")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sign correlation and dither correlation of the lock pair")
    parser.add_argument("blocks", nargs="+", type=Path, help="blocks.json of model bench runs, one a corner")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "servo_study" / "servo_study.md")
    args = parser.parse_args(argv)
    lines = []
    for path in args.blocks:
        data = json.loads(path.read_text())
        parameters = data["parameters"]
        model.check_parameters(parameters)
        lines += study(parameters, parameters.get("corner", path.parent.name))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
