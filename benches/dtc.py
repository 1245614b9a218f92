import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402
from echlock import blocks, dtc  # noqa: E402

WORKERS = 3
PIECES = 6          # the static sweep in six transients, three at a time, so that a rerun is short

# SWITCHING
# G is taken as 464 codes in a DCO period of 250 ps (0.54 ps a code, tt) at every corner.
# The check needs codes about a half and a 64th of a period apart, not the corner's exact G.
# Both runs cross the MSB's carry (511/512), where every bit changes.
CODES_PER_PERIOD = 464
HALF_FIRST = 400
HALF_CYCLES = 8
RAMP_FIRST = 470
RAMP_CYCLES = 12

# POWER
# Each code is held for three cycles and the middle one is read, so no code change falls in it.
POWER_CODES = [0, 512, 1023]
POWER_HOLD = 3


def switching_codes():
    power = [code for code in POWER_CODES for _ in range(POWER_HOLD)]
    half = dtc.half_period_codes(HALF_FIRST, CODES_PER_PERIOD, HALF_CYCLES)
    ramp = dtc.ramp_codes(RAMP_FIRST, CODES_PER_PERIOD, RAMP_CYCLES)
    return power, half, ramp


def static_table(pieces):
    codes = [code for piece in pieces for code in piece["codes"]]
    if codes != list(range(dtc.CODES)):
        raise ValueError("the static pieces do not hold every code once, in order")
    return np.array([delay for piece in pieces for delay in piece["delays_s"]])


def power_figures(run):
    """Worst power over POWER_CODES, each read in the middle cycle of its hold."""
    powers = {}
    for index, code in enumerate(POWER_CODES):
        middle = index * POWER_HOLD + POWER_HOLD // 2
        if run["codes"][middle - 1:middle + 2] != [code] * 3:
            raise ValueError(f"code {code} is not held around cycle {middle}")
        powers[code] = run["energies_j"][middle] / dtc.PERIOD
    worst = max(powers, key=powers.get)
    return worst, powers


def main():
    began = time.monotonic()
    try:
        folder, header, netlist, vdd = dco.environment()
        parts = np.array_split(np.arange(dtc.CODES), PIECES)
        power, half, ramp = switching_codes()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            pieces = [pool.submit(dtc.run_sweep, folder / f"static{index}", header, netlist, vdd, part,
                                  f"static{index}") for index, part in enumerate(parts)]
            switching = pool.submit(dtc.run_sweep, folder / "switching", header, netlist, vdd,
                                    power + half + ramp, "switching")
            noise = pool.submit(dtc.run_noise, folder / "noise", header, netlist, vdd)
            pieces = [piece.result() for piece in pieces]
            switching, noise = switching.result(), noise.result()

        table = static_table(pieces)
        figures = dtc.linearity(np.arange(dtc.CODES), table)
        errors = dtc.switch_errors(switching["codes"], switching["delays_s"], table)
        worst_error = int(np.argmax(np.abs(errors)))
        power_code, powers = power_figures(switching)
    except (blocks.RunFailed, ValueError) as error:
        print(f"dtc bench: {error}", file=sys.stderr)
        return 1

    seconds = sum(piece["cpu_s"] for piece in pieces) + switching["cpu_s"] + noise["cpu_s"]
    (folder / "dtc.json").write_text(json.dumps({
        "corner": blocks.corner_name(header),
        "codes": list(range(dtc.CODES)),
        "delays_s": table.tolist(),
        "gain_s": figures["gain_s"],
        "offset_s": figures["offset_s"],
        "segment_offsets_s": figures["segment_offsets_s"],
        "inl_raw_s": figures["inl_raw_table_s"],
        "inl_s": figures["inl_table_s"],
        "switching": {"codes": switching["codes"], "delays_s": switching["delays_s"], "errors_s": errors.tolist()},
        "jitter": {"nodes": noise["nodes"], "parts_s": noise["parts_s"], "total_s": noise["jitter_s"]},
        "power_w": {str(code): value for code, value in powers.items()},
        "cpu_s": seconds,
    }, indent=1))

    print(f"dtc_range_ps = {figures['range_s'] * 1e12:.6g}")
    print(f"dtc_step_ps = {figures['step_s'] * 1e12:.6g}")
    print(f"dtc_step_least_ps = {figures['step_least_s'] * 1e12:.6g}")
    print(f"dtc_monotonic = {figures['monotonic']}")
    print(f"dtc_inl_ps = {figures['inl_s'] * 1e12:.6g}")
    print(f"dtc_inl_raw_ps = {figures['inl_raw_s'] * 1e12:.6g}")
    print(f"dtc_inl_fundamental_ps = {figures['fundamental_s'] * 1e12:.6g}")
    print(f"dtc_inl_raw_fundamental_ps = {figures['fundamental_raw_s'] * 1e12:.6g}")
    print(f"dtc_switch_error_ps = {abs(errors[worst_error]) * 1e12:.6g}")
    print(f"dtc_jitter_ps = {noise['jitter_s'] * 1e12:.6g}")
    print(f"dtc_power_uw = {powers[power_code] * 1e6:.6g}")
    print(f"dtc_power_code = {power_code}")
    print(f"dtc_gain_ps = {figures['gain_s'] * 1e12:.6g}")
    print(f"dtc_delay0_ps = {table[0] * 1e12:.6g}")
    steps = sorted({piece["step_s"] for piece in pieces} | {switching["step_s"]})
    print(f"# static sweep of {dtc.CODES} codes in {PIECES} transients at steps of "
          f"{', '.join(f'{step * 1e12:g}' for step in steps)} ps, {len(switching['codes'])} switched cycles "
          f"(worst at code {switching['codes'][worst_error]}), power worst at code {power_code}, jitter at code "
          f"{dtc.CODES - 1} from {len(noise['nodes'])} nodes; {seconds:.0f} s of CPU, "
          f"{time.monotonic() - began:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
