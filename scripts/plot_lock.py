import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 250e6


def main():
    parser = argparse.ArgumentParser(description="Plot the lock transient of a lock bench run.")
    parser.add_argument("run", help="the lock bench's run folder at tt (it holds loop/phase.txt, loop/replay.txt and loop/loop_trace.txt)")
    parser.add_argument("--output", default=str(ROOT / "doc" / "img" / "lock_tt.png"))
    args = parser.parse_args()

    loop = Path(args.run) / "loop"
    phase = np.loadtxt(loop / "phase.txt", ndmin=2)
    replay = np.loadtxt(loop / "replay.txt", ndmin=2)
    trace = np.loadtxt(loop / "loop_trace.txt", ndmin=2)
    if (phase.shape[1] != 2 or replay.shape[1] != 2 or trace.shape[1] < 4
            or min(len(phase), len(replay), len(trace)) < 42):
        raise SystemExit(f"{loop}: phase, replay or trace record is too short or garbled")
    cycle = np.arange(len(trace))

    # phase error against the mean over the last 32 cycles, as the lock bench takes it
    error = phase[:, 1] - np.mean(phase[-32:, 1])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(phase[:, 0], error, marker=".", markersize=3, linewidth=0.8, label="transistors")
    top.plot(replay[:, 0], replay[:, 1], linewidth=0.8, label="model replay")
    top.set_ylabel("phase error (UI)")
    top.legend(fontsize=8)
    top.set_title("Lock at tt, N = 18, transistors with the logic co-simulated", fontsize=10)
    top.grid(True, linewidth=0.3)
    bottom.plot(cycle, trace[:, 1] / 2 ** 14, label="F", linewidth=0.8)
    bottom.step(cycle, trace[:, 3], where="post", label="fine code", linewidth=0.6)
    bottom.set_xlabel("reference cycle")
    bottom.set_ylabel("code")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=8)
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
