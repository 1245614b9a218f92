import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from band_starts import corner_header  # noqa: E402
from benches import lock as bench  # noqa: E402
from echlock import blocks, lock  # noqa: E402

# The fine run takes 1.1 ps, 200 points a DCO cycle at 4.5 GHz. At 1 ps the locking run stops
# with 'timestep too small' at the reference's third falling edge, with the reference moved by
# 0.5 ps and with a 0.1 ps print step as well.
STEPS = (4e-12, 1.1e-12)
LEAD_UI = 0.05
CYCLES = 32                 # reference cycles of each locking run
COMPARED_CYCLES = 10


def label(step):
    return f"{step * 1e12:g}ps".replace(".", "p")


def moved_preset(preset, measured):
    """Fine preset and waiting period after a start-up run measured the period at the preset's integer code."""
    slope = preset["slope_hz"]
    fine = preset["fine"] - (1 / measured - 1 / preset["waiting"]) / slope
    if not 0 <= fine <= 63:
        raise bench.RunFailed(f"the start run moves the preset to code {fine:.2f}")
    # straight fine curve over the move, which takes a few codes at most
    waiting = 1 / (1 / measured + (int(fine) - int(preset["fine"])) * slope)
    return fine, waiting


def locked_cycles(folder, header, netlist, vdd, preset, sampler_delay, step):
    """A start-up run and a locking run at one time step, from the same lead.

    The time step moves the ring's frequency by about 0.1 %, two fine codes, which
    would leave the loop pulling in for tens of cycles. The start-up run at the
    preset's code therefore moves the preset by its difference from the period
    that the preset expects there, as the bench's own start-up runs do.
    """
    band = preset["band"]
    start = bench.StartRuns(folder, header, netlist, vdd, step=step)
    last_edge, measured = start(band, preset["fine"])
    fine, waiting = moved_preset(preset, measured)
    # edges from the DCO's start scale with its period when the code moved
    t_ref = bench.reference_delay(last_edge * waiting / measured, waiting, sampler_delay, LEAD_UI)
    out_edges, ref_edges, early, seconds = bench.locking_run(
        folder / "loop", header, netlist, vdd, band, fine, t_ref, CYCLES, step)
    figures = lock.lock_figures(out_edges, ref_edges, early, bench.RATIO, hold_cycles=COMPARED_CYCLES)

    # The logic's own counts and weight must hold over the compared cycles too.
    trace = lock.read_trace(folder / "loop" / "loop_trace.txt")
    used = figures["cycles"]
    hold = lock.hold_checks(trace, ref_edges, used - COMPARED_CYCLES, used, bench.RATIO,
                            weight=bench.SETTINGS["W_PRESET"])
    return {
        "step": step,
        "start_frequency_hz": 1 / measured,
        "fine": fine,
        "failed": figures["failed"] + hold["failed"],
        "cycles": used,
        "dj_pp_ps": figures["dj_pp_ps"],
        "initial_phase_error_ui": figures["initial_phase_error_ui"],
        "settle_cycles": figures["settle_cycles"],
        "phase_lock_ui": figures["phase_lock_ui"],
        "cpu_s_per_cycle": seconds / CYCLES,
        "start_cpu_s": start.seconds,
    }


def compare(runs):
    """Each run's figures and the difference of the coarse run's jitter from the fine one's, with every failure."""
    if len(runs) != 2:
        raise ValueError(f"{len(runs)} runs, the check compares two")
    figures = {}
    for run in runs:
        name = label(run["step"])
        figures[f"start_frequency_ghz_{name}"] = round(run["start_frequency_hz"] / 1e9, 5)
        figures[f"preset_fine_{name}"] = round(run["fine"], 3)
        figures[f"dj_pp_ps_{name}"] = round(run["dj_pp_ps"], 3)
        figures[f"initial_phase_error_ui_{name}"] = round(run["initial_phase_error_ui"], 4)
        figures[f"settle_cycles_{name}"] = run["settle_cycles"]
        figures[f"cpu_s_per_cycle_{name}"] = round(run["cpu_s_per_cycle"], 1)
    coarse, finer = sorted(runs, key=lambda run: -run["step"])
    if not coarse["step"] > finer["step"]:
        raise ValueError("the two runs have the same step")
    difference = coarse["dj_pp_ps"] - finer["dj_pp_ps"]
    figures["dj_step_difference_ps"] = round(difference, 3)
    figures["dj_step_difference_pct"] = round(100 * difference / finer["dj_pp_ps"], 1)

    failures = [f"{label(run['step'])}: {', '.join(run['failed'])}" for run in runs if run["failed"]]
    if coarse["cycles"] != finer["cycles"]:
        failures.append(f"the runs cover {coarse['cycles']} and {finer['cycles']} reference cycles")
    return figures, failures


def main():
    parser = argparse.ArgumentParser(
        description="Deterministic jitter of the whole loop on transistors at a 4 ps and a 1.1 ps time step.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", default=str(ROOT / "build" / "dj_step_check"))
    args = parser.parse_args()

    folder = Path(args.out) / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = corner_header(args.corner, folder)
    jobs = max(1, args.jobs)

    # BLOCK FIT AND PRESET
    # Only the DCO fit and the sampler's delay are needed to place the preset and the phase.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        dco_run = pool.submit(blocks.measure_dco, folder / "blocks" / "dco_fit", header, netlist, vdd)
        sampler_run = pool.submit(blocks.measure_sampler, folder / "blocks" / "sampler", header, netlist, vdd)
        parameters = {"dco": dco_run.result()[0], "sampler": sampler_run.result()[0]}
    sampler_delay = float(parameters["sampler"]["delay_s"])
    if not 0 < sampler_delay < 0.25 / bench.F_REF:
        raise bench.RunFailed(f"sampler delay {sampler_delay!r} s from the block bench is not usable")
    preset = bench.presets(bench.StartRuns(folder / "preset", header, netlist, vdd), parameters)
    print(f"preset_band = {preset['band']}")
    print(f"preset_fine = {preset['fine']:.3f}")
    print(f"preset_fine_slope_mhz = {preset['slope_hz'] / 1e6:.3f}", flush=True)

    # LOCKING RUNS
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda step: locked_cycles(folder / label(step), header, netlist, vdd, preset,
                                                        sampler_delay, step), STEPS))

    # REPORT
    print(f"corner {args.corner}, {CYCLES} reference cycles from a {LEAD_UI} UI lead, "
          f"the last {COMPARED_CYCLES} compared (transistors, logic co-simulated)")
    print("| step | start run (GHz) | preset | DJ pp (ps) | initial error (UI) | settled after (cycles) "
          "| CPU a cycle (s) | result |")
    print("|---|---|---|---|---|---|---|---|")
    for run in runs:
        result = "locked" if not run["failed"] else "not locked: " + ", ".join(run["failed"])
        print(f"| {label(run['step'])} | {run['start_frequency_hz'] / 1e9:.5f} | {run['fine']:.3f} "
              f"| {run['dj_pp_ps']:.3f} | {run['initial_phase_error_ui']:.4f} "
              f"| {run['settle_cycles']} | {run['cpu_s_per_cycle']:.1f} | {result} |")
    figures, failures = compare(runs)
    for name, value in figures.items():
        print(f"{name} = {value}")
    for failure in failures:
        print(f"dj step check failed, {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.RunFailed, blocks.RunFailed, ValueError, subprocess.CalledProcessError) as error:
        print(f"dj step check failed: {error}", file=sys.stderr)
        sys.exit(1)
