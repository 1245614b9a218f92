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
    parser.add_argument("run", help="the lock bench's run folder at tt (it holds settle/ and locked/, or loop/ from "
                                    "the whole loop on transistors)")
    parser.add_argument("--output", default=str(ROOT / "doc" / "img" / "lock_tt.png"))
    args = parser.parse_args()

    run = Path(args.run)
    whole = (run / "loop").is_dir()
    settle = run / ("loop" if whole else "settle")
    phase = np.loadtxt(settle / "phase.txt", ndmin=2)
    replay = np.loadtxt(settle / "replay.txt", ndmin=2)
    trace = np.loadtxt(settle / "loop_trace.txt", ndmin=2)
    if (phase.shape[1] != 2 or replay.shape[1] != 2 or trace.shape[1] < 4
            or min(len(phase), len(replay), len(trace)) < 42):
        raise SystemExit(f"{settle}: phase, replay or trace record is too short or garbled")
    held = None
    if not whole:
        held = np.loadtxt(run / "locked" / "phase.txt", ndmin=2)
        if held.shape[1] != 2 or len(held) < 34:
            raise SystemExit(f"{run / 'locked'}: phase record is too short or garbled")
    cycle = np.arange(len(trace))

    # phase error against the mean over the last 32 cycles, as the lock bench takes it
    error = phase[:, 1] - np.mean(phase[-32:, 1])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    label = "transistors" if whole else "settling run (behavioural DCO and counter)"
    top.plot(phase[:, 0], error, marker=".", markersize=3, linewidth=0.8, label=label)
    top.plot(replay[:, 0], replay[:, 1], linewidth=0.8, label="model replay")
    if held is not None:
        # the run in lock is drawn against the settling run's last cycles
        shift = phase[-1, 0] - held[-1, 0]
        top.plot(held[:, 0] + shift, held[:, 1] - np.mean(held[-32:, 1]), marker=".", markersize=3,
                 linewidth=0.8, label="transistors, run in lock")
    top.set_ylabel("phase error (UI)")
    top.legend(fontsize=7)
    title = "transistors" if whole else "settling run and run in lock on transistors"
    top.set_title(f"Lock at tt, N = 18, logic co-simulated: {title}", fontsize=9)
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
