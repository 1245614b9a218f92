import argparse
import io
import sys
from pathlib import Path

import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from echlock.tuning import read_table  # noqa: E402

RANGE_GHZ = (2.9, 4.6)


def read_tuning(run):
    """Frequency of every band at fine 0 and at fine 63 (Hz), from a dco bench run folder or its table."""
    path = Path(run)
    return read_table(path if path.is_file() else path / "dco_tuning.txt")


def label(run):
    path = Path(run)
    return (path.parent if path.is_file() else path).name


def main():
    parser = argparse.ArgumentParser(description="Plot the DCO tuning curves of dco bench runs.")
    parser.add_argument("runs", nargs="+", help="dco bench run folders, one a corner (spec/dco/CORNER)")
    parser.add_argument("--output", default=str(ROOT / "doc" / "img" / "dco_tuning.png"))
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.axhspan(*RANGE_GHZ, color="0.9", label=f"{RANGE_GHZ[0]:g} to {RANGE_GHZ[1]:g} GHz")
    names = []
    for index, run in enumerate(args.runs):
        f_low, f_high = read_tuning(run)
        name = label(run)
        names.append(name)
        colour = f"C{index}"
        bands = range(len(f_low))
        axes.plot(bands, f_low / 1e9, color=colour, linewidth=1, label=f"{name}, fine 0")
        axes.plot(bands, f_high / 1e9, color=colour, linewidth=1, linestyle="--", label=f"{name}, fine 63")

    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"DCO tuning, transistors, dco bench at {', '.join(names)}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()

    # a 64-colour palette keeps six antialiased curves well under 60 kB
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(args.output, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
