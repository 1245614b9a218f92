#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from echlock import lock, waves  # noqa: E402

F_REF = 250e6
RATIO = 18
CYCLES = 104            # reference cycles after the first sampling edge
HOLD_CYCLES = 32
LEAD_UI = 0.30          # initial phase error, DCO ahead of the reference
REF_EDGE = 20e-12       # reference source's rise and fall
RESET_EDGES = 2         # reference edges that release the logic's synchronised reset
FIRST_DECISION = 3      # first reference edge whose sampler decision moves F
START_RUNS = 3
CODE_TOLERANCE = 2.0    # fine codes between a start run's code and the preset it gives
LAST_CODE_TOLERANCE = 8.0
START_STOP = 3.0e-9     # start-up run, reference held low
STEEP_CODE = 24
MAX_STEP = 4e-12
RTL = ["reset_sync.sv", "registers.sv", "loop_filter.sv", "sequencer.sv", "lock_detector.sv",
       "echlock_logic.sv", "cosim_loop.sv"]
SETTINGS = {"K_P": 192, "K_I": 16, "M": 8, "THRESHOLD": 6, "W_PRESET": 16}


class RunFailed(Exception):
    pass


def ngspice(folder, deck):
    """Run one deck in batch mode with one thread; the log must show the analysis finished."""
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
    (folder / "deck.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    # d_cosim only warns when it cannot load its image, and the run goes on without the logic
    broken = re.search(r"(?mi)^\s*error\b|simulation\(s\) aborted|simulation interrupted|unable to open|mismatched", log)
    if result.returncode != 0 or broken:
        raise RunFailed(f"ngspice failed in {folder} ({broken[0].strip() if broken else result.returncode}), see ngspice.log")
    if "lock_run_done" not in log:
        raise RunFailed(f"ngspice did not reach the end of the run in {folder}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


class StartRuns:
    """Start-up runs of the whole loop with the reference held low, counted."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder / "start"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist, self.vdd = header, netlist, vdd
        self.count = 0
        self.seconds = 0.0

    def __call__(self, band, fine):
        """The DCO's last rising edge at ck_smp and its mean period, with F held at fine."""
        compile_logic(self.folder, band, fine)
        self.seconds += ngspice(self.folder, loop_deck(self.header, self.netlist, 1e-6, START_STOP, self.vdd))
        self.count += 1
        table = finished(waves.read_table(self.folder / "waves.txt"), START_STOP)
        rising = edges(table, "v(xanalog.ck_smp)", self.vdd)
        rising = rising[rising > 0.4 * START_STOP]
        if len(rising) < 2:
            raise RunFailed(f"the DCO did not start in the start-up run at band {band}, code {fine:.2f}")
        period = float(np.mean(np.diff(rising)))
        print(f"# start run {self.count}: band {band}, code {int(fine)}, {1e-9 / period:.5f} GHz", flush=True)
        return rising[-1], period


def presets(start, parameters):
    """Band and fine preset from the block fit, corrected by start-up runs of the whole loop.

    The fit's DCO has each tap loaded by its next stage but not the whole loop
    around it, and its band weights miss by up to its fit error, so each start run
    moves the period model of its band by the difference it measured at the code
    it held. The first run takes the fit's preset. A run then goes to the band
    rule's choice where its code is not measured yet, or else to the rule's other
    band around the target while that is not measured and may reach it, so that
    the rule compares two measured bands. The preset stands once it
    falls in a measured band within CODE_TOLERANCE of the code measured there
    (LAST_CODE_TOLERANCE after the last run, where the fit's slope carries the
    rest). Returns the band, the fine preset, the code that the start run held
    there with the period it measured, and the period and the last DCO edge
    before 3 ns at the preset's integer code, where the DCO waits for the logic
    to leave reset.
    """
    from echlock import model

    target = RATIO * F_REF
    margin = float(parameters["dco"]["fit_error_mhz"]) * 1e6
    offsets, runs = {}, {}
    latest = None

    def period(band, code):
        # a band not measured yet takes the latest run's difference
        offset = offsets.get(band, offsets.get(latest, 0.0))
        return model.dco_period(parameters, band, code) + offset

    def measure(band, fine):
        nonlocal latest
        last_edge, measured = start(band, fine)
        code = int(fine)
        latest = band
        offsets[band] = measured - model.dco_period(parameters, band, code)
        runs[band] = {"band": band, "last_edge": last_edge, "code": code, "measured": measured}

    def rule():
        try:
            return lock.choose_preset(period, RATIO, F_REF, STEEP_CODE)[:2]
        except ValueError as error:
            raise RunFailed(f"after the start run in band {latest}: {error}") from None

    def other_band(chosen):
        # the rule's other band around the target, where the fit puts its code
        lower = lock.search_band(period, RATIO, F_REF)
        band = lower + 1 if chosen == lower else lower
        if band in runs or not 0 <= band <= 127:
            return None
        if not 1 / period(band, 0) - margin <= target <= 1 / period(band, 63) + margin:
            return None
        codes = np.linspace(0, 63, 631)
        frequencies = np.array([1 / period(band, code) for code in codes])
        return band, float(np.clip(np.interp(target, frequencies, codes), 0, 63))

    measure(*rule())
    for _ in range(1, START_RUNS):
        chosen, corrected = rule()
        if chosen not in runs or abs(corrected - runs[chosen]["code"]) > CODE_TOLERANCE:
            measure(chosen, corrected)
        elif other_band(chosen) is not None:
            measure(*other_band(chosen))
        else:
            break
    chosen, corrected = rule()
    tolerance = CODE_TOLERANCE if start.count < START_RUNS else LAST_CODE_TOLERANCE
    if chosen not in runs or abs(corrected - runs[chosen]["code"]) > tolerance:
        # the bands measured so far, each from its own run, by the same rule
        found = []
        for band, record in runs.items():
            codes = np.linspace(0, 63, 631)
            frequencies = np.array([1 / period(band, code) for code in codes])
            if frequencies[0] <= target <= frequencies[-1]:
                code = float(np.interp(target, frequencies, codes))
                if abs(code - record["code"]) <= tolerance:
                    found.append((abs(code - STEEP_CODE), band, code))
        if not found:
            raise RunFailed(f"the preset did not settle in {START_RUNS} start runs (band {chosen}, code {corrected:.2f})")
        _, chosen, corrected = min(found)
    waiting = period(chosen, int(corrected))
    # edges from the DCO's start scale with its period when the code moved
    return dict(runs[chosen], fine=corrected, waiting=waiting,
                last_edge=runs[chosen]["last_edge"] * waiting / runs[chosen]["measured"])


def compile_logic(folder, band, fine):
    f_preset = int(round(fine * 256))
    parameters = dict(SETTINGS, N=RATIO, BAND=band, F_PRESET=f_preset)
    command = ["iverilog", "-g2012", "-s", "cosim_loop", "-o", str(folder / "loop.vvp")]
    command += [f"-Pcosim_loop.{name}={value}" for name, value in parameters.items()]
    command += [str(ROOT / "rtl" / name) for name in RTL]
    subprocess.run(command, check=True)
    return parameters


def loop_deck(header, netlist, t_ref, t_stop, vdd):
    bits = [f"fine{k}" for k in reversed(range(63))]
    band_bits = [f"band{k}" for k in reversed(range(7))]
    w_bits = [f"w{k}" for k in reversed(range(5))]
    counts = [f"count{k}" for k in reversed(range(6))]
    observed = [*w_bits, "lock", "en_logic"]
    logic_out = [*w_bits, *band_bits, *bits, "lock", "en_logic"]
    logic_in = ["rst_src", "ref_clk", "early", *counts]
    analog = " ".join([f"band{k}" for k in range(7)] + [f"fine{k}" for k in range(63)])
    wires = ["ref_clk", "early", "clk_out", *counts, *band_bits, *bits]
    digital = lambda nets: " ".join("d_" + net for net in nets)  # noqa: E731
    lines = [
        "closed loop on transistors, logic co-simulated",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'echlock_analog.sp'}",
        "",
        "* SUPPLY AND START",
        # The DCO is enabled from here, not by the logic's en, because the start-up
        # runs hold the reference low and the logic leaves reset only on its edges.
        "vsupply vdd 0 pwl(0 0 20p {vdd})",
        "ven en_src 0 pwl(0 0 50p 0 70p {vdd})",
        "ren en_src en {100*rscale}",
        "vreset rst_src 0 pwl(0 0 200p 0 220p {vdd})",
        "",
        "* REFERENCE",
        f"vref ref_src 0 pulse(0 {{vdd}} {t_ref:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {0.5 / F_REF - REF_EDGE:.6e} {1 / F_REF:.6e})",
        "rref ref_src ref {100*rscale}",
        "",
        "* ANALOG",
        f"xanalog vdd 0 ref en {analog} ref_clk early {' '.join(reversed(counts))} clk_out echlock_analog",
        "cload clk_out 0 {20f*cscale}",
        *[f"cw_{net} {net} 0 {{cwire}}" for net in wires],
        "",
        "* LOGIC",
        f"aadc [{' '.join(logic_in)}] [{digital(logic_in)}] to_logic",
        f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)",
        f"alogic [{digital(logic_in)}] [{digital(logic_out)}] loop_logic",
        '.model loop_logic d_cosim simulation="ivlng" sim_args=["loop.vvp"] delay=5e-12',
        f"adac [{digital(logic_out)}] [{' '.join(logic_out)}] from_logic",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=15p t_fall=15p)",
        *[f"r_{net} {net} 0 {{1e6*rscale}}" for net in observed],
        "",
        ".options method=trap klu",
        f".tran {MAX_STEP:.3e} {t_stop:.6e} 0 {MAX_STEP:.3e} uic",
        ".control",
        "run",
        "set numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(clk_out) v(ref) v(early) v(xanalog.ck_smp)",
        "echo lock_run_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def finished(table, t_stop):
    """ngspice can print its closing lines after a run that stopped early."""
    if table["time"][-1] < t_stop - 1e-12:
        raise RunFailed(f"the run stopped at {table['time'][-1]:.4e} s, short of {t_stop:.4e} s")
    return table


def edges(table, name, vdd, edge="rise"):
    return waves.crossings(table["time"], table[name], vdd / 2, edge)


def run(folder, header, netlist, vdd, parameters, replay, cycles=CYCLES, hold_cycles=HOLD_CYCLES):
    """Lock the whole loop on transistors at one corner and replay it in the model.

    folder     run folder (Path or str); the start-up runs go to folder/start and the
               locking run to folder/loop
    header     signoff's header for the corner ($SIGNOFF_HEADER)
    netlist    signoff's netlist of the cells ($SIGNOFF_NETLIST)
    vdd        supply in volts ($SIGNOFF_VDD)
    parameters plant parameters at the corner from echlock.blocks.measure, in the
               layout of the plant parameter dict; the presets come from its DCO fit
               through echlock.model.dco_period(parameters, band, code) and the
               sampling instant from parameters["sampler"]["delay_s"]
    replay     the model's replay entry point, called once as replay(parameters, start)
               with start a dict of:
                 ratio, band, fine (preset F in fine codes, float),
                 k_p, k_i (1/256 of a fine code), m, threshold, w_start (sixteenths),
                 initial_phase_ui: output phase at the first reference edge after
                   the logic's reset is released (the twin's first step), less the
                   lock point, in UI, positive when the DCO lags,
                 dco_code, dco_frequency_hz: the DCO frequency measured in the last
                   start-up run, in the preset band with the fine bank held at the
                   integer code dco_code (the model offsets its period model to match),
                 cycles: reference edges to return;
               it returns a sequence of cycles floats, the output phase at each of
               those reference edges (UI, same sign, element 0 at the start edge, any
               constant offset)
    cycles     reference cycles of the locking run
    hold_cycles reference cycles at its end in which lock must hold

    Prints every figure of the lock bench as "name = value" lines on stdout (locked,
    settle_cycles, dj_pp_ps, ref_spur_dbc, initial_phase_error_ui, step_error_pct,
    preset_band, preset_fine, start_runs, cpu_s_per_cycle and the hold checks), so the
    caller prints none of these itself, and returns the same figures in a dict.
    Raises RunFailed (or ValueError from a measurement) when a run fails, stops short
    or leaves a record that cannot be read; the caller must then exit non-zero.
    """
    if parameters is None or replay is None:
        raise RunFailed("the lock bench needs the block parameters and the model's replay")
    folder = Path(folder)
    start = StartRuns(folder, header, netlist, vdd)

    # PRESETS
    sampler_delay = float(parameters["sampler"]["delay_s"])
    if not 0 < sampler_delay < 0.25 / F_REF:
        raise RunFailed(f"sampler delay {sampler_delay!r} s from the block bench is not usable")
    preset = presets(start, parameters)
    band, fine, last_edge, period = preset["band"], preset["fine"], preset["last_edge"], preset["waiting"]

    # LOCKING RUN
    # The reset synchroniser, the registers and the sequencer let the first edges
    # pass, and the first decision that moves F is taken at edge FIRST_DECISION.
    # Its sampling instant is placed LEAD_UI after a DCO rising edge, about 3.2 ns
    # in. The sampler's delay runs from the reference's mid-swing crossing, half a
    # source edge after t_ref.
    loop_folder = folder / "loop"
    loop_folder.mkdir(parents=True, exist_ok=True)
    compile_logic(loop_folder, band, fine)
    t_ref = 3.2e-9
    k = int(np.ceil((t_ref + FIRST_DECISION / F_REF - last_edge) / period))
    t_ref = last_edge + (k + LEAD_UI) * period - sampler_delay - REF_EDGE / 2 - FIRST_DECISION / F_REF
    t_stop = t_ref + (cycles + 0.75) / F_REF
    seconds = ngspice(loop_folder, loop_deck(header, netlist, t_ref, t_stop, vdd))

    # OUTPUT EDGES
    table = finished(waves.read_table(loop_folder / "waves.txt"), t_stop)
    out_edges = edges(table, "v(clk_out)", vdd)
    ref_edges = edges(table, "v(ref)", vdd)
    ref_edges = ref_edges[ref_edges < t_stop - 0.75 / F_REF]
    # early is retimed on the reference's falling edge, so it is read a quarter period later
    early = waves.levels_at(table["time"], table["v(early)"], ref_edges + 0.75 / F_REF, vdd / 2)
    figures = lock.lock_figures(out_edges, ref_edges, early, RATIO, hold_cycles=hold_cycles)
    phase = np.array(figures["phase"])
    np.savetxt(loop_folder / "phase.txt", np.column_stack([np.arange(phase.size), phase]),
               header="cycle phase_ui", fmt=["%d", "%.6f"])
    failed = list(figures["failed"])
    if abs(figures["initial_phase_error_ui"]) < 0.25:
        failed.append("initial phase error under a quarter output period")

    # LOGIC TRACE
    trace = lock.read_trace(loop_folder / "loop_trace.txt")
    used = figures["cycles"]
    hold = lock.hold_checks(trace, ref_edges, used - hold_cycles, used, RATIO, weight=SETTINGS["W_PRESET"])
    failed += hold["failed"]
    first_move = lock.first_update(trace, ref_edges)

    # REPLAY
    # The model's logic twin takes its first step at the first edge after the
    # reset is released, so the replay starts there, from the phase error at that
    # edge and the DCO frequency that the start run measured.
    measured = phase[RESET_EDGES:]
    start_state = {
        "ratio": RATIO,
        "band": band,
        "fine": fine,
        "k_p": SETTINGS["K_P"],
        "k_i": SETTINGS["K_I"],
        "m": SETTINGS["M"],
        "threshold": SETTINGS["THRESHOLD"],
        "w_start": SETTINGS["W_PRESET"],
        "initial_phase_ui": float(measured[0] - figures["phase_lock_ui"]),
        "dco_code": preset["code"],
        "dco_frequency_hz": 1 / preset["measured"],
        "cycles": int(measured.size),
    }
    replayed = np.asarray(replay(parameters, start_state), dtype=float)
    if replayed.ndim == 1:
        np.savetxt(loop_folder / "replay.txt", np.column_stack([np.arange(replayed.size) + RESET_EDGES, replayed]),
                   header="cycle phase_ui", fmt=["%d", "%.6f"])
    settle = max(figures["settle_cycles"] - RESET_EDGES, 1)
    step_error = lock.step_error_pct(measured, replayed, settle, hold_cycles)

    # FIGURES
    printed = {
        "preset_band": band,
        "preset_fine": round(fine, 3),
        "start_runs": start.count,
        "start_code": preset["code"],
        "start_period_ps": round(preset["measured"] * 1e12, 3),
        "initial_phase_error_ui": round(figures["initial_phase_error_ui"], 4),
        "cycles": figures["cycles"],
        "settle_cycles": figures["settle_cycles"],
        "dj_pp_ps": round(figures["dj_pp_ps"], 3),
        "ref_spur_dbc": round(figures["ref_spur_dbc"], 2),
        "hold_count_errors": hold["count_errors"],
        "hold_w_min": hold["w_min"],
        "hold_lock_cycles": hold["lock_cycles"],
        "first_update_edge": first_move,
        "replay_start_phase_ui": round(start_state["initial_phase_ui"], 4),
        "step_error_pct": round(step_error, 2),
        "cpu_s_per_cycle": round(seconds / cycles, 2),
        "start_cpu_s": round(start.seconds, 1),
        "lock_cpu_s": round(start.seconds + seconds, 1),
        "locked": int(not failed),
    }
    for reason in failed:
        print(f"not locked: {reason}", file=sys.stderr)
    for name, value in printed.items():
        print(f"{name} = {value}")
    return printed


def main():
    from echlock import blocks, model

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    parameters = blocks.measure(folder / "blocks", header, netlist, vdd)
    model.check_parameters(parameters)
    run(folder / "lock", header, netlist, vdd, parameters, model.replay)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, ValueError, subprocess.CalledProcessError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
