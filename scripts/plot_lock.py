import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.lock import LOCKED_HOLD_CYCLES as HOLD, LOCK_WINDOW_START  # noqa: E402


def record(path, columns=2, shortest=HOLD + 2):
    try:
        values = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{path}: {error}") from None
    if values.shape[1] < columns or len(values) < shortest:
        raise SystemExit(f"{path}: record is too short or garbled")
    return values


def main():
    parser = argparse.ArgumentParser(description="Plot the lock transient of a lock bench run.")
    parser.add_argument("run", help="the lock bench's run folder at tt (it holds settle/ and locked/, or loop/ from "
                                    "the whole loop on transistors)")
    parser.add_argument("--ratio", type=int, default=18)
    parser.add_argument("--output", help="default doc/img/lock_tt.png at N = 18, doc/img/lock_tt_nN.png otherwise")
    args = parser.parse_args()
    output = args.output or str(ROOT / "doc" / "img" / ("lock_tt.png" if args.ratio == 18 else f"lock_tt_n{args.ratio}.png"))

    run = Path(args.run)
    whole = (run / "loop").is_dir()
    settle = run / ("loop" if whole else "settle")
    phase = record(settle / "phase.txt")
    replay = record(settle / "replay.txt")
    trace = record(settle / "loop_trace.txt", columns=4)
    panels = 2 if whole else 3
    figure, axes = plt.subplots(panels, 1, figsize=(6, 2.1 * panels), dpi=100)

    # phase error against the mean over the last 32 cycles, as the lock bench takes it
    top = axes[0]
    label = "transistors" if whole else "settling run (behavioural DCO and counter)"
    top.plot(phase[:, 0], phase[:, 1] - np.mean(phase[-HOLD:, 1]), marker=".", markersize=3, linewidth=0.8,
             label=label)
    top.plot(replay[:, 0], replay[:, 1] - np.mean(replay[-HOLD:, 1]), linewidth=0.8, label="model replay")
    top.set_ylabel("phase error (UI)")
    top.set_title(f"Lock at tt, N = {args.ratio}, logic co-simulated", fontsize=9)

    if not whole:
        # the run in lock holds its window first, then takes the reference step
        held = record(run / "locked" / "phase.txt")
        held_replay = record(run / "locked" / "replay.txt")
        window = (LOCK_WINDOW_START, LOCK_WINDOW_START + HOLD)

        def error(values):
            inside = (values[:, 0] >= window[0]) & (values[:, 0] < window[1])
            return values[:, 1] - np.mean(values[inside, 1])

        middle = axes[1]
        middle.plot(held[:, 0], error(held), marker=".", markersize=3, linewidth=0.8,
                    label="run in lock, transistors, lock pair")
        middle.plot(held_replay[:, 0], error(held_replay), linewidth=0.8, label="model replay")
        middle.axvspan(window[0], window[1] - 1, color="0.9", label="hold window")
        middle.set_ylabel("phase error (UI)")

    bottom = axes[-1]
    cycle = np.arange(len(trace))
    bottom.plot(cycle, trace[:, 1] / 2 ** 14, label="F, settling run", linewidth=0.8)
    bottom.step(cycle, trace[:, 3], where="post", label="fine code", linewidth=0.6)
    bottom.set_ylabel("code")
    for axis in axes:
        axis.set_xlabel("reference cycle")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
