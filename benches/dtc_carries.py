import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402
from echlock import blocks, dtc  # noqa: E402

# Both sides of every coarse carry, where the loads of whole nodes trade against the
# fine node, and of the carry into the fine node's top group.
CARRIES = [31, 63, 127, 255, 511, 767]


def carry_codes():
    return [code for carry in CARRIES for code in (carry, carry + 1)]


def main():
    began = time.monotonic()
    try:
        folder, header, netlist, vdd = dco.environment()
        run = dtc.run_sweep(folder / "carries", header, netlist, vdd, carry_codes(), "carries")
        delays = np.array(run["delays_s"])
        steps = delays[1::2] - delays[0::2]
    except (blocks.RunFailed, ValueError) as error:
        print(f"dtc_carries bench: {error}", file=sys.stderr)
        return 1

    least = int(np.argmin(steps))
    print(f"carry_step_least_ps = {steps[least] * 1e12:.6g}")
    print(f"carry_step_most_ps = {steps.max() * 1e12:.6g}")
    for carry, step in zip(CARRIES, steps):
        print(f"carry{carry}_step_ps = {step * 1e12:.6g}")
    print(f"# least step at {CARRIES[least]}/{CARRIES[least] + 1}; one transient of {len(carry_codes())} codes, "
          f"{run['cpu_s']:.0f} s of CPU, {time.monotonic() - began:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
