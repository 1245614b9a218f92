#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from echlock.plant import Plant, period_table, typed_in_parameters  # noqa: E402
from echlock.twin import LogicTwin  # noqa: E402

COLD_LIMIT = 1500
RELOCK_LIMIT = 450
RATIO_LIMIT = 2000


def band_step(params, ratio):
    """Relative frequency step of one band near N times the reference."""
    table = period_table(params["dco"])
    at_32 = 1 / table[:, 32]
    band = int(np.argmin(abs(at_32 - ratio * 250e6)))
    return at_32[band + 1] / at_32[band] - 1


class Loop:
    def __init__(self, params, ratio, seed, shift=0.0, phase=0.3, **settings):
        self.twin = LogicTwin(ratio=ratio, enable=1, **settings)
        self.plant = Plant(params, ratio, seed=seed, phase_ui=phase)
        self.plant.frequency_shift = shift
        self.pins = self.plant.pins()
        self.cycle = 0
        self.out = None

    def step(self, restart=False):
        self.out = self.twin.step(*self.pins, restart=restart)
        self.pins = self.plant.step(self.out.band, self.out.fine_code, self.out.en)
        self.cycle += 1
        return self.out

    def until_lock(self, limit):
        for k in range(limit):
            out = self.step()
            if out.lock:
                return k + 1
            if out.cal_fail:
                return None
        return None


def cold_start(corners, ratios, seeds, points):
    worst = 0
    misses = []
    for corner in corners:
        params = typed_in_parameters(corner)
        for ratio in ratios:
            span = band_step(params, ratio)
            for shift in np.linspace(-span, span, points):
                for seed in range(seeds):
                    loop = Loop(params, ratio, seed, shift=shift, phase=seed / seeds)
                    cycles = loop.until_lock(2500)
                    held = cycles is not None and all(loop.step().lock for _ in range(300))
                    if cycles is None or cycles > COLD_LIMIT or not held:
                        misses.append((corner, ratio, round(shift, 5), seed, cycles, held,
                                       loop.out.band, loop.out.band_steps, loop.out.state))
                    if cycles is not None:
                        worst = max(worst, cycles)
    print(f"cold start: worst {worst} cycles, {len(misses)} misses")
    for miss in misses[:20]:
        print("  miss", miss)
    return not misses


def relock(corners, ratios, jumps, points):
    worst = 0
    misses = []
    for corner in corners:
        params = typed_in_parameters(corner)
        for ratio in ratios:
            span = band_step(params, ratio)
            for index, shift in enumerate(np.linspace(-0.9 * span, 0.9 * span, points)):
                for jump in jumps:
                    loop = Loop(params, ratio, index, shift=shift)
                    if loop.until_lock(2500) is None:
                        misses.append((corner, ratio, round(shift, 5), jump, "no first lock"))
                        continue
                    for _ in range(200):
                        loop.step()
                    loop.plant.jump(jump)
                    weights = []
                    cycles = None
                    for k in range(1200):
                        out = loop.step()
                        weights.append(out.w)
                        if out.lock and k > 2:
                            cycles = k + 1
                            break
                    handover = bool(weights) and min(weights) == 0 and weights[-1] == 16
                    if cycles is None or cycles > RELOCK_LIMIT or not handover:
                        misses.append((corner, ratio, round(shift, 5), jump, cycles, handover,
                                       round(loop.twin.integral / 16384, 2)))
                    if cycles is not None:
                        worst = max(worst, cycles)
    print(f"relock: worst {worst} cycles, {len(misses)} misses")
    for miss in misses[:20]:
        print("  miss", miss)
    return not misses


def drift(corners, ratios, bands, cycles_per_band):
    misses = []
    for corner in corners:
        params = typed_in_parameters(corner)
        for ratio in ratios:
            span = band_step(params, ratio)
            for direction in (1, -1):
                loop = Loop(params, ratio, 7)
                if loop.until_lock(2500) is None:
                    misses.append((corner, ratio, direction, "no first lock"))
                    continue
                start_band = loop.out.band
                rate = direction * span / cycles_per_band
                slips = 0
                for k in range(int(bands * cycles_per_band)):
                    loop.plant.frequency_shift += rate
                    out = loop.step()
                    slips += loop.twin.slip
                    if not out.lock or out.cal_fail:
                        misses.append((corner, ratio, direction, "lost lock", k, out.band - start_band,
                                       round(loop.twin.integral / 16384, 2), out.state))
                        break
                else:
                    print(f"  drift {corner} N={ratio} {'down' if direction > 0 else 'up'}:"
                          f" {start_band} to {loop.out.band}, slips {slips}")
    print(f"drift: {len(misses)} misses")
    for miss in misses[:20]:
        print("  miss", miss)
    return not misses


def ratio_write(corners, seeds):
    misses = []
    worst = 0
    for corner in corners:
        params = typed_in_parameters(corner)
        for seed in range(seeds):
            loop = Loop(params, 18, seed)
            if loop.until_lock(2500) is None:
                misses.append((corner, seed, "no first lock"))
                continue
            for _ in range(100):
                loop.step()
            loop.twin.ratio = 12
            loop.plant.ratio = 12
            loop.step(restart=True)
            cycles = None
            for k in range(RATIO_LIMIT):
                out = loop.step()
                if out.lock or out.cal_fail:
                    cycles = k + 2
                    break
            if cycles is None:
                misses.append((corner, seed, loop.out.state, loop.out.band))
            else:
                worst = max(worst, cycles)
    print(f"ratio write 18 to 12: worst {worst} cycles, {len(misses)} misses")
    for miss in misses[:20]:
        print("  miss", miss)
    return not misses


def dco_steps(corners, ratios, codes, steps):
    """DCO steps in lock from F walked to each code: lock again within RATIO_LIMIT, no cal_fail."""
    misses = []
    worst = 0
    for corner in corners:
        params = typed_in_parameters(corner)
        table = period_table(params["dco"])
        for ratio in ratios:
            target = ratio * 250e6
            band = int(np.argmin(abs(1 / table[:, 32] - target)))
            for code in codes:
                for step in steps:
                    start = 44 if code > 32 else 20
                    loop = Loop(params, ratio, code, shift=target * table[band, start] - 1)
                    if loop.until_lock(2500) is None:
                        misses.append((corner, ratio, code, step, "no first lock"))
                        continue
                    up = code > loop.twin.integral / 16384
                    for _ in range(20000):
                        if (loop.twin.integral / 16384 >= code) == up:
                            break
                        loop.plant.frequency_shift -= 1e-6 if up else -1e-6
                        loop.step()
                    for _ in range(200):
                        loop.step()
                    start_band = loop.out.band
                    loop.plant.frequency_shift = (1 + loop.plant.frequency_shift) * (1 + step) - 1
                    locked = None
                    failed = False
                    for k in range(RATIO_LIMIT + 200):
                        out = loop.step()
                        failed |= bool(out.cal_fail)
                        if not out.lock:
                            locked = None
                        elif locked is None:
                            locked = k + 1
                    if locked is None or locked > RATIO_LIMIT or failed:
                        misses.append((corner, ratio, code, step, locked, failed, start_band, loop.out.band))
                    else:
                        worst = max(worst, locked)
    print(f"DCO steps in lock: worst relock {worst} cycles, {len(misses)} misses")
    for miss in misses[:20]:
        print("  miss", miss)
    return not misses


def main():
    parser = argparse.ArgumentParser(description="Quick loop checks of the logic twin on typed-in plants.")
    parser.add_argument("check", choices=["cold", "relock", "drift", "ratio", "step", "all"])
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--points", type=int, default=7)
    parser.add_argument("--seeds", type=int, default=2)
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")

    passed = True
    if arguments.check in ("cold", "all"):
        passed &= cold_start(corners, range(12, 19), arguments.seeds, arguments.points)
    if arguments.check in ("relock", "all"):
        passed &= relock(corners, (12, 15, 18), (2.7, -2.7, 3.0, -3.0, 3.3, -3.3), arguments.points)
    if arguments.check in ("drift", "all"):
        passed &= drift(corners, (12, 18), 3, 20000)
    if arguments.check in ("ratio", "all"):
        passed &= ratio_write(corners, arguments.seeds)
    if arguments.check in ("step", "all"):
        passed &= dco_steps([c for c in corners if c in ("tt", "ff")], (12, 13), (2, 10, 20, 30, 40, 50, 61),
                            (-0.03, -0.01, 0.01, 0.03))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
