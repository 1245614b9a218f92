import argparse
import io
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def read_run(run):
    """The dtc bench's dtc.json from a run folder (spec/dtc/CORNER) or the file itself."""
    path = Path(run)
    path = path if path.is_file() else path / "dtc.json"
    if not path.is_file():
        raise SystemExit(f"plot_dtc: {path}: no such file")
    return json.loads(path.read_text())


def main():
    parser = argparse.ArgumentParser(description="Generate doc/img/dtc.png, the DTC's delay and INL against "
                                                 "its code, from dtc bench runs.")
    parser.add_argument("runs", nargs="+", help="dtc bench run folders, one a corner (spec/dtc/CORNER)")
    parser.add_argument("--output", default=str(ROOT / "doc" / "img" / "dtc.png"))
    args = parser.parse_args()

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    names = []
    for index, run in enumerate(args.runs):
        result = read_run(run)
        name = result["corner"]
        names.append(name)
        codes = np.array(result["codes"])
        colour = f"C{index}"
        upper.plot(codes, np.array(result["delays_s"]) * 1e12, color=colour, linewidth=1, label=name)
        # the first run's INL is drawn on top, so that a noisier corner does not hide it
        lower.plot(codes, np.array(result["inl_raw_s"]) * 1e12, color=colour, linewidth=0.6, alpha=0.45,
                   zorder=10 - 2 * index)
        lower.plot(codes, np.array(result["inl_s"]) * 1e12, color=colour, linewidth=0.8,
                   label=f"{name}, after the segment table", zorder=11 - 2 * index)

    upper.set_ylabel("delay (ps)")
    upper.set_title(f"DTC, transistors, dtc bench at {', '.join(names)}", fontsize=10)
    upper.legend(fontsize=7, loc="upper left")
    lower.axhspan(-0.4, 0.4, color="0.9")
    lower.set_xlabel("code")
    lower.set_ylabel("INL (ps)")
    lower.legend(fontsize=7, loc="lower left", title="pale: after the gain fit only", title_fontsize=7)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(args.output, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
