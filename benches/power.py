#!/usr/bin/env python3
import argparse
import importlib
import math
import resource
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lock as lock_bench  # noqa: E402
from benches.loop import BenchFailed, environment  # noqa: E402
from echlock import blocks, lock, power, waves  # noqa: E402

RATIO = 18
F_REF = lock_bench.F_REF
WINDOW_FIRST = lock_bench.LOCK_WINDOW_START  # first cycle after the logic's first update
WINDOW_CYCLES = 10
TAIL = 0.15             # reference periods past the window's closing edge, for its last count window
START_RUNS = 1
EARLIER = 2.0e-9         # the start runs average the DCO's period from 1.2 ns on, where it runs steady
FLOW_RESULTS = ROOT / "build" / "flow" / "results" / "asap7" / "echlock_logic" / "base"
ANALOG = ROOT / "cells" / "echlock_analog.sp"


def logic_power(results, vcd, folder):
    """The logic's power (mW) and where it comes from, from the routed netlist and its activity."""
    try:
        module = importlib.import_module("benches.logic_power")
    except ImportError as error:
        raise BenchFailed(f"no logic power measurement ({error})") from None
    folder.mkdir(parents=True, exist_ok=True)
    result = module.measure(Path(results), None if vcd is None else Path(vcd), folder)
    if not isinstance(result, dict) or not isinstance(result.get("source"), str) or not result["source"].strip():
        raise BenchFailed(f"the logic power measurement gave {result!r}, not logic_mw and a source")
    value = result.get("logic_mw")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchFailed(f"the logic power measurement gave logic_mw = {value!r}")
    return float(value), result["source"].strip()


def locked_run(folder, header, netlist, vdd, preset, sampler_delay):
    """The whole loop on transistors at the lock pair, each block on its own supply source.

    The loop starts at the preset's F with the reference at the DCO's sampled phase
    (0 UI ahead), and runs through the logic's reset and first update and then the ten
    measured cycles. Returns the lock figures, the failed checks, each block's power over
    the window and the run's CPU seconds and length in reference periods.
    """
    folder.mkdir(parents=True, exist_ok=True)
    band, fine = preset["band"], preset["fine"]
    t_ref = lock_bench.reference_delay(preset["last_edge"], preset["waiting"], sampler_delay, 0.0)
    # Whole DCO periods earlier than in the lock bench, so that the reference keeps its
    # place on the DCO's phase while the run is half a reference period shorter. The
    # sampler's delay through the DTC already starts the reference that much earlier.
    t_ref -= math.floor((EARLIER - sampler_delay) / preset["waiting"]) * preset["waiting"]
    if not 1.0e-9 < t_ref < 2.0e-9:
        raise BenchFailed(f"the reference starts at {t_ref:.4e} s, not between 1 and 2 ns")
    t_stop = t_ref + (WINDOW_FIRST + WINDOW_CYCLES + TAIL) / F_REF

    analog, probes = power.split_supplies(ANALOG.read_text())
    analog_file = folder / "power_analog.sp"
    analog_file.write_text(analog)
    lock_bench.compile_logic(folder, band, fine, RATIO, lock_bench.LOCK_PAIR)
    columns = [name for pair in probes.values() for name in pair]
    deck = lock_bench.loop_deck(header, netlist, t_ref, t_stop, vdd, analog=(analog_file, "echlock_power"),
                                probes=columns)
    seconds = lock_bench.ngspice(folder, deck)

    # EDGES
    table = lock_bench.finished(waves.read_table(folder / "waves.txt"), t_stop)
    out_edges = lock_bench.edges(table, "v(clk_out)", vdd)
    ref_edges = lock_bench.edges(table, "v(ref)", vdd)
    first, stop = WINDOW_FIRST, WINDOW_FIRST + WINDOW_CYCLES
    if ref_edges.size != stop + 1:
        raise BenchFailed(f"the run holds {ref_edges.size} reference edges, not {stop + 1}")
    # early is retimed on the reference's falling edge, so it is read a quarter period later
    early = waves.levels_at(table["time"], table["v(early)"], ref_edges[:stop] + 0.75 / F_REF, vdd / 2)

    # LOCK
    # The run ends before the decision at the window's closing edge, so the decisions
    # are checked here and not by lock_figures. The window is the last WINDOW_CYCLES of
    # the cycles that the output record covers.
    figures = lock.lock_figures(out_edges, ref_edges, None, RATIO, hold_cycles=WINDOW_CYCLES)
    failed = list(figures["failed"])
    if figures["cycles"] != stop:
        raise BenchFailed(f"the output record covers {figures['cycles']} reference cycles, not {stop}")
    if not lock.decisions_alternate(early[first:stop]):
        failed.append("early")
    trace = lock.read_trace(folder / "loop_trace.txt")
    first_move = lock.first_update(trace, ref_edges)
    if first < first_move:
        failed.append(f"window starts at cycle {first}, before the logic's first update at {first_move}")
    hold = lock.hold_checks(trace, ref_edges, first, stop, RATIO, weight=lock_bench.HANDOVER["W_PRESET"])
    failed += hold["failed"]
    f_step = lock.largest_f_step(trace, ref_edges, first, stop)
    if f_step > lock.pair_step(lock_bench.LOCK_PAIR["K_P"], lock_bench.LOCK_PAIR["K_I"]):
        failed.append(f"F steps by {f_step:.3f} codes in the window, more than the lock pair gives")
    signs = lock.sign_errors(trace, ref_edges, first, stop)
    if signs:
        failed.append("F moved against the sampler's decision")
    phase = np.array(figures["phase"])

    # POWER
    start, end = power.window(ref_edges, first, WINDOW_CYCLES)
    powers = power.supply_powers(table, probes, start, end)
    printed = {
        "reference_start_ns": round(t_ref * 1e9, 4),
        "window_first": first,
        "window_last": stop - 1,
        "window_ns": round((end - start) * 1e9, 4),
        "counts_min": min(figures["counts"][first:stop]),
        "counts_max": max(figures["counts"][first:stop]),
        "count_errors": hold["count_errors"],
        "phase_pp_ui": round(float(np.ptp(phase[first:stop])), 4),
        "initial_phase_ui": round(float(phase[0] - figures["phase_lock_ui"]), 4),
        "f_step_codes": round(f_step, 4),
        "f_drift_codes": round(lock.mean_f(trace, ref_edges, first, stop) - fine, 4),
        "sign_errors": signs,
    }
    return {"failed": failed, "printed": printed, "powers": powers, "seconds": seconds,
            "periods": (t_stop * F_REF)}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv):
    parser = argparse.ArgumentParser(description="supply power in lock at N = 18")
    parser.add_argument("--results", type=Path, default=FLOW_RESULTS, help="the logic flow's results folder")
    parser.add_argument("--vcd", type=Path, default=None,
                        help="the routed netlist's activity, by default from the bench's own replay of the run in lock")
    options = parser.parse_args(argv[1:])
    folder, header, netlist, vdd = environment()

    # LOGIC
    # The logic's part is cheap, so it runs first and a missing flow result fails the bench at once.
    logic_mw, logic_source = logic_power(options.results, options.vcd, folder / "logic")

    # PRESET
    parameters = blocks.measure(folder / "blocks", header, netlist, vdd, noise=False)
    sampler_delay = float(parameters["sampler"]["delay_s"])
    if not 0 < sampler_delay < 0.25 / F_REF:
        raise BenchFailed(f"sampler delay {sampler_delay!r} s from the block bench is not usable")
    start = lock_bench.StartRuns(folder, header, netlist, vdd, ratio=RATIO)
    preset = lock_bench.presets(start, parameters, RATIO, start_runs=START_RUNS)

    # RUN IN LOCK
    run = locked_run(folder / "locked", header, netlist, vdd, preset, sampler_delay)
    printed = {"ratio": RATIO, "preset_band": preset["band"], "preset_fine": round(preset["fine"], 3),
               "start_code": preset["code"], "lead_ui": 0.0}
    printed.update(run["printed"])
    printed["locked"] = int(not run["failed"])
    for name, value in printed.items():
        print(f"{name} = {value}", flush=True)
    if run["failed"]:
        for reason in run["failed"]:
            print(f"not locked: {reason}", file=sys.stderr)
        raise BenchFailed("the loop did not hold lock over the window, so no power is given")

    # FIGURES
    analog_mw = sum(run["powers"].values())
    print(f"# transistors: {', '.join(power.BLOCKS)}, cycles {WINDOW_FIRST} to {WINDOW_FIRST + WINDOW_CYCLES - 1} "
          f"of the run in lock, each block on its own supply source")
    print(f"# the kit's Liberty: logic, {logic_source}")
    figures = {f"{block}_mw": round(value, 4) for block, value in run["powers"].items()}
    figures.update({"analog_mw": round(analog_mw, 4), "logic_mw": round(logic_mw, 4),
                    "total_mw": round(analog_mw + logic_mw, 4)})
    figures.update({
        "start_runs": start.count,
        "block_cpu_s": round(lock_bench.block_cpu(folder / "blocks" / "blocks.json", lock_bench.NOISELESS_DECKS), 1),
        "start_cpu_s": round(start.seconds, 1),
        "locked_cpu_s": round(run["seconds"], 1),
        "locked_cpu_s_per_cycle": round(run["seconds"] / run["periods"], 2),
        "cpu_s": round(cpu_seconds(), 1),
    })
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception:  # every failure must end the bench with a non-zero status
        traceback.print_exc()
        print("power bench failed", file=sys.stderr)
        sys.exit(1)
