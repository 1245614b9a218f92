import argparse
import io
import json
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from echlock import linear, model  # noqa: E402

SOURCES = {
    "dco": "DCO",
    "sampler": "sampler",
    "reference": "reference",
    "bang_bang": "bang-bang quantisation",
    "delta_sigma": "delta-sigma",
}
AGREEMENT = 0.01        # the sum against the run's own jitter_rms_ps at its worst case


def read_run(folder):
    """Block parameters and the printed figures of a model bench run folder."""
    folder = Path(folder)
    blocks = folder / "blocks" / "blocks.json"
    if not blocks.is_file():
        raise SystemExit(f"{blocks} does not exist")
    try:
        parameters = json.loads(blocks.read_text())["parameters"]
        model.check_parameters(parameters)
    except (ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"{blocks}: {error}") from None
    figures = {}
    log = folder / "command.log"
    if log.is_file():
        for match in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", log.read_text(errors="replace")):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return parameters, figures


def spectra(parameters, ratio, code, seed=1, servo=True):
    """Each source's output phase noise and their sum (dBc/Hz), with each one's rms jitter (s).

    The loop is the lock pair at the gain servo's scale from the search's, as the model
    bench's jitter row takes it, or held at the search's scale without servo.
    """
    start = model.search_scale(parameters, model.nearest_band(parameters, ratio))
    lock = model.lock_spectra(parameters, ratio, code, seed, model.K_P_LOCK, model.K_I_LOCK, scale=start, servo=servo)
    grid, parts = lock["grid"], dict(lock["parts"])
    parts["sum"] = 10 * np.log10(sum(10 ** (parts[name] / 10) for name in SOURCES))
    jitter = {name: linear.integrated_jitter_s(grid, level, lock["f_out_hz"]) for name, level in parts.items()}
    return grid, parts, jitter


def main():
    parser = argparse.ArgumentParser(description="Plot the model's output phase noise by source in lock.")
    parser.add_argument("run", help="model bench run folder (it holds blocks/blocks.json and command.log)")
    parser.add_argument("--ratio", type=int, help="N; the run's jitter_worst_ratio when left out")
    parser.add_argument("--code", type=float, help="fine code; the run's jitter_worst_code when left out")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--output", help="PNG file; doc/img/noise_<corner>.png when left out")
    args = parser.parse_args()

    parameters, figures = read_run(args.run)
    ratio = args.ratio if args.ratio is not None else figures.get("jitter_worst_ratio")
    code = args.code if args.code is not None else figures.get("jitter_worst_code")
    if ratio is None or code is None:
        raise SystemExit(f"{args.run}: no jitter_worst_ratio or jitter_worst_code printed; give --ratio and --code")
    ratio = int(ratio)
    corner = parameters.get("corner", "unknown corner")

    grid, parts, jitter = spectra(parameters, ratio, code, args.seed)
    for name in list(SOURCES) + ["sum"]:
        print(f"{SOURCES.get(name, name)}: {jitter[name] * 1e12:.3f} ps rms, 10 kHz to 100 MHz")

    # The plotted case must be the one that the run's jitter row took.
    printed = figures.get("jitter_rms_ps")
    worst_case = ratio == figures.get("jitter_worst_ratio") and code == figures.get("jitter_worst_code")
    if printed is not None and worst_case and args.seed == 1:
        total = jitter["sum"] * 1e12
        print(f"run printed jitter_rms_ps = {printed:g}, recomputed {total:.3f}")
        if abs(total / printed - 1) > AGREEMENT:
            raise SystemExit("the recomputed sum does not match the run's own jitter figure")

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, label in SOURCES.items():
        axes.semilogx(grid, parts[name], linewidth=1, label=f"{label}, {jitter[name] * 1e12:.2f} ps")
    axes.semilogx(grid, parts["sum"], color="black", linewidth=1.4, label=f"sum, {jitter['sum'] * 1e12:.2f} ps")
    axes.set_xlim(grid[0], grid[-1])
    axes.set_ylim(max(np.min(parts["sum"]) - 40, -200), np.max(parts["sum"]) + 10)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"model, block-bench parameters at {corner}, N = {ratio}, code {code:g}\n"
                   "random jitter estimated from simulated sensitivities, rms 10 kHz to 100 MHz", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()

    output = Path(args.output) if args.output else ROOT / "doc" / "img" / f"noise_{corner}.png"
    output.parent.mkdir(parents=True, exist_ok=True)

    # Many overlapping antialiased curves; a 64-colour palette keeps the file small.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(output, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
