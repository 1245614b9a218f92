import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dco_post import tuning_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the DCO tuning table of a dco bench run.")
    parser.add_argument("table", help="dco_tuning.txt from the dco bench run at tt")
    parser.add_argument("--output", default=str(ROOT / "doc" / "img" / "dco_tuning_tt.png"))
    args = parser.parse_args()

    f_low, f_high = tuning_table(args.table)
    bands = range(len(f_low))

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(bands, f_low / 1e9, label="fine 0", linewidth=1)
    axes.plot(bands, f_high / 1e9, label="fine 63", linewidth=1)
    axes.axhspan(2.9, 4.6, color="0.9", label="2.9 to 4.6 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("DCO tuning, transistors, dco bench at tt", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
