#!/usr/bin/env python3
import argparse
import json
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from echlock import lock, waves  # noqa: E402

HERE = Path(__file__).resolve().parent
RTL = [ROOT / "rtl" / name for name in (
    "reset_sync.sv", "registers.sv", "loop_filter.sv", "sequencer.sv", "lock_detector.sv", "gain_servo.sv",
    "echlock_logic.sv", "cosim_loop.sv")]
MARKER = ".behavioural_run"
COMPLETE = "behavioural loop run complete"
FAILURE_PATTERNS = ("timestep too small", "aborted", "unable to open", "mismatched",
                    "cannot", "can not", "no such")

# DCO MODEL
# Band 64 and fine 32.4 give N * 250 MHz at N = 18, so lock needs the
# delta-sigma between codes 32 and 33.
VDD = 0.7
REF_PERIOD = 4e-9
FIRST_REF_EDGE = 2e-9
BAND = 64
BAND_STEP_GHZ = 0.05
FINE_STEP_GHZ = 0.0012
LOCK_FINE = 32.4
MAX_STEP = 2e-12

# LOOP SETTINGS
RATIO = 18
K_P = 255
K_I = 32

CASES = {
    # phase loop from a preset 1.4 codes low and 0.35 UI early
    "phase": dict(w_preset=16, f_preset=31 * 256, phase0=0.35, cycles=150),
    # frequency loop from 20.4 codes low, then the handover to w = 16
    "frequency": dict(w_preset=0, f_preset=12 * 256, phase0=0.35, cycles=500),
}


def prepare(folder):
    if folder.exists() and any(folder.iterdir()):
        if not (folder / MARKER).exists():
            raise SystemExit(f"{folder} is not empty and was not made by this bench")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / MARKER).write_text("")


def compile_rtl(folder, case, k_p, k_i):
    settings = dict(N=RATIO, K_P=k_p, K_I=k_i, M=8, THRESHOLD=6, BAND=BAND,
                    F_PRESET=case["f_preset"], W_PRESET=case["w_preset"])
    command = ["iverilog", "-g2012", "-s", "cosim_loop", "-o", str(folder / "loop.vvp")]
    for name, value in settings.items():
        command += ["-P", f"cosim_loop.{name}={value}"]
    command += [str(path) for path in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"iverilog failed:\n{result.stderr}")


def write_case(folder, case):
    fnom_ghz = RATIO / REF_PERIOD / 1e9
    f0_ghz = fnom_ghz - BAND * BAND_STEP_GHZ - LOCK_FINE * FINE_STEP_GHZ
    stop = FIRST_REF_EDGE + case["cycles"] * REF_PERIOD + REF_PERIOD
    lines = [
        f".param vdd={VDD}",
        f".param fnom_ghz={fnom_ghz:.9g} f0_ghz={f0_ghz:.9g}",
        f".param band_step_ghz={BAND_STEP_GHZ} fine_step_ghz={FINE_STEP_GHZ}",
        f".param phase0={case['phase0']}",
        f".tran 1p {stop:.6g} 0 {MAX_STEP:.3g} uic",
    ]
    (folder / "case.inc").write_text("\n".join(lines) + "\n")
    shutil.copy(HERE / "loop.cir", folder / "loop.cir")
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def run_ngspice(folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "loop.cir"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = (folder / "ngspice.log").read_text(errors="replace")
    problems = []
    if result.returncode != 0:
        problems.append(f"ngspice exit code {result.returncode}")
    if COMPLETE not in text:
        problems.append("no completion line in the log")
    # A missing or mismatched co-simulation only warns and the run goes on.
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or any(pattern in lowered for pattern in FAILURE_PATTERNS):
            problems.append(line.strip())
    if not (folder / "waves.txt").is_file():
        problems.append("no waves.txt")
    return problems, cpu


def sample(t, values, times):
    return np.interp(times, t, values)


def decisions(table):
    # The retimed decision for a reference edge is valid from its falling
    # edge to the next rising edge.
    t = table["time"]
    ref_edges = waves.crossings(t, table["v(ref)"], VDD / 2, edge="rise")
    ref_edges = ref_edges[ref_edges + 0.75 * REF_PERIOD < t[-1]]
    early = (sample(t, table["v(early_a)"], ref_edges + 0.75 * REF_PERIOD) > VDD / 2).astype(int)
    return ref_edges, early


def figures(folder, case):
    table = waves.read_table(folder / "waves.txt")
    t = table["time"]
    ref_edges, early = decisions(table)
    dco_edges = waves.crossings(t, table["v(dco_sine)"], 0.0, edge="rise")

    result = lock.lock_figures(dco_edges, ref_edges, early, RATIO, hold_cycles=32)

    # codes just before each reference edge, after the last update has settled
    probe = ref_edges[1:] - 0.25 * REF_PERIOD
    weight = sample(t, table["v(weight)"], probe)
    fine = sample(t, table["v(fine_code)"], probe)
    # An unknown bit leaves its bridge at half supply, half a code off.
    for name, values in (("weight", weight), ("fine code", fine)):
        if np.any(np.abs(values - np.rint(values)) > 0.25):
            raise SystemExit(f"{name} holds an unknown bit from cycle "
                             f"{int(np.argmax(np.abs(values - np.rint(values)) > 0.25)) + 1}")
    weight = np.rint(weight).astype(int)
    fine = np.rint(fine).astype(int)
    full_weight = np.flatnonzero(weight == 16)
    result.update(
        case=case,
        weight=weight.tolist(),
        fine=fine.tolist(),
        first_full_weight_cycle=int(full_weight[0]) + 1 if full_weight.size else None,
        final_weight=int(weight[-1]),
        fine_mean_hold=float(np.mean(fine[-32:])),
    )
    return result


def main():
    parser = argparse.ArgumentParser(description="Behavioural closed loop with the loop filter RTL.")
    parser.add_argument("folder", nargs="?", default="build/behavioural")
    parser.add_argument("--case", choices=[*CASES, "all"], default="all")
    parser.add_argument("--k-p", type=int, default=K_P)
    parser.add_argument("--k-i", type=int, default=K_I)
    arguments = parser.parse_args()

    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            raise SystemExit(f"{tool} is not on PATH")

    names = list(CASES) if arguments.case == "all" else [arguments.case]
    status = 0
    for name in names:
        case = dict(CASES[name], name=name, k_p=arguments.k_p, k_i=arguments.k_i)
        folder = Path(arguments.folder) / name
        prepare(folder)
        compile_rtl(folder, case, arguments.k_p, arguments.k_i)
        write_case(folder, case)

        problems, cpu = run_ngspice(folder)
        if problems:
            print(f"{name}: ngspice run failed or incomplete")
            for problem in problems[:10]:
                print(f"  {problem}")
            return 2

        result = figures(folder, case)
        result["cpu_s"] = cpu
        result["cpu_s_per_cycle"] = cpu / case["cycles"]
        brief = {key: result[key] for key in (
            "locked", "failed", "settle_cycles", "initial_phase_error_ui", "dj_pp_ps",
            "ref_spur_dbc", "final_weight", "first_full_weight_cycle", "fine_mean_hold",
            "cycles", "cpu_s", "cpu_s_per_cycle")}
        (folder / "figures.json").write_text(json.dumps(result, indent=1) + "\n")

        print(f"{name}: {'locked' if result['locked'] else 'NOT locked'}"
              f" (behavioural DCO, sampler and counter, RTL loop filter)")
        for key, value in brief.items():
            print(f"  {key}: {value:.4g}" if isinstance(value, float) else f"  {key}: {value}")

        if not result["locked"]:
            status = 1
        if name == "frequency" and result["final_weight"] != 16:
            print("  the handover did not reach w = 16")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
