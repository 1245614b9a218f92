#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from echlock import blocks, lock, model, waves  # noqa: E402

F_REF = 250e6
RATIO = 18
CYCLES = 104            # reference cycles of the settling run after the first sampling edge
HOLD_CYCLES = 32
LOCKED_HOLD = HOLD_CYCLES   # the settling run's window, so that the jitter reads alike
LOCKED_CYCLES = 37      # transistor run started in lock: reset, first update, the window and one
LEAD_UI = 0.30          # initial phase error, DCO ahead of the reference
REF_EDGE = 20e-12       # reference source's rise and fall
RESET_EDGES = 2         # reference edges that release the logic's synchronised reset
FIRST_DECISION = 3      # first reference edge whose sampler decision moves F
START_RUNS = 3
CODE_TOLERANCE = 2.0    # fine codes between a start run's code and the preset it gives
LAST_CODE_TOLERANCE = 8.0
START_STOP = 3.0e-9     # start-up run, reference held low
MAX_STEP = 4e-12
RTL = ["reset_sync.sv", "registers.sv", "loop_filter.sv", "sequencer.sv", "lock_detector.sv",
       "echlock_logic.sv", "cosim_loop.sv"]
SETTINGS = {"K_P": 192, "K_I": 16, "M": 8, "THRESHOLD": 6, "W_PRESET": 16}
DECK = ROOT / "benches" / "lock.sp"
SETTLE_ANALOG = ROOT / "benches" / "settle_analog.sp"
TRANSISTORS = (ROOT / "cells" / "echlock_analog.sp", "echlock_analog")


class RunFailed(Exception):
    pass


def ngspice(folder, deck):
    """Run one deck in batch mode with one thread; the log must show the analysis finished."""
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
    (folder / "deck.sp").write_text(deck)
    log_path = folder / "ngspice.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU time while another deck runs beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text()
    # d_cosim only warns when it cannot load its image, and the run goes on without the logic
    broken = re.search(r"(?mi)^\s*error\b|simulation\(s\) aborted|simulation interrupted|unable to open|mismatched", log)
    if process.returncode != 0 or broken:
        raise RunFailed(f"ngspice failed in {folder} ({broken[0].strip() if broken else process.returncode}), see ngspice.log")
    if "lock_run_done" not in log:
        raise RunFailed(f"ngspice did not reach the end of the run in {folder}")
    return usage.ru_utime + usage.ru_stime


class StartRuns:
    """Start-up runs of the whole loop with the reference held low, counted."""

    def __init__(self, folder, header, netlist, vdd, step=MAX_STEP, analog=TRANSISTORS):
        self.folder = folder / "start"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist, self.vdd, self.step = header, netlist, vdd, step
        self.analog = analog
        self.count = 0
        self.seconds = 0.0

    def __call__(self, band, fine):
        """The DCO's last rising edge at ck_smp and its mean period, with F held at fine."""
        compile_logic(self.folder, band, fine)
        deck = loop_deck(self.header, self.netlist, 1e-6, START_STOP, self.vdd, self.step, self.analog)
        self.seconds += ngspice(self.folder, deck)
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
    it held. The first run takes the fit's preset. A run then goes to the preset
    rule's choice where its code is not measured yet, or else to the steepest band
    not measured yet that may reach the target within the held codes, given the
    fit error, so that the rule compares measured bands. The preset is the
    steepest candidate in a measured band within CODE_TOLERANCE of the code
    measured there (LAST_CODE_TOLERANCE after the last run, where the fit's slope
    carries the rest). Returns the band, the fine preset, its fine slope
    and the candidates, the code that the start run held there with the period
    it measured, and the period and the last DCO edge before 3 ns at the preset's
    integer code, where the DCO waits for the logic to leave reset.
    """
    target = RATIO * F_REF
    margin = float(parameters["dco"]["fit_error_mhz"]) * 1e6
    low, high = lock.HELD_CODES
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

    def candidates():
        try:
            return lock.preset_candidates(period, RATIO, F_REF)
        except ValueError as error:
            raise RunFailed(f"after the start run in band {latest}: {error}") from None

    def rule():
        found = candidates()
        if not found:
            raise RunFailed(f"no band reaches {target / 1e9:.4f} GHz within fine codes {low} to {high}"
                            + (f" after the start run in band {latest}" if latest is not None else ""))
        return lock.steepest(found)

    def other_band():
        # bands that the fit error may put within reach, where the model puts their code
        found = []
        codes = np.linspace(0, 63, 631)
        for band in range(128):
            if band in runs:
                continue
            if not 1 / period(band, low) - margin <= target <= 1 / period(band, high) + margin:
                continue
            frequencies = np.array([1 / period(band, code) for code in codes])
            code = float(np.clip(np.interp(target, frequencies, codes), low, high))
            slope = 1 / period(band, code + 0.5) - 1 / period(band, code - 0.5)
            found.append({"band": band, "code": code, "slope_hz": slope})
        return lock.steepest(found) if found else None

    first = rule()
    measure(first["band"], first["code"])
    for _ in range(1, START_RUNS):
        chosen = rule()
        other = None
        if chosen["band"] in runs and abs(chosen["code"] - runs[chosen["band"]]["code"]) <= CODE_TOLERANCE:
            other = other_band()
            if other is None:
                break
        pick = other or chosen
        measure(pick["band"], pick["code"])

    # the steepest candidate among the measured bands
    found = candidates()
    tolerance = CODE_TOLERANCE if start.count < START_RUNS else LAST_CODE_TOLERANCE
    held = [candidate for candidate in found if candidate["band"] in runs
            and abs(candidate["code"] - runs[candidate["band"]]["code"]) <= tolerance]
    if not held:
        chosen = rule()
        raise RunFailed(f"the preset did not settle in {start.count} start runs "
                        f"(band {chosen['band']}, code {chosen['code']:.2f})")
    preset = lock.steepest(held)
    chosen, corrected = preset["band"], preset["code"]
    waiting = period(chosen, int(corrected))
    # edges from the DCO's start scale with its period when the code moved
    return dict(runs[chosen], fine=corrected, waiting=waiting, slope_hz=preset["slope_hz"], candidates=found,
                last_edge=runs[chosen]["last_edge"] * waiting / runs[chosen]["measured"],
                periods=[period(chosen, code) for code in range(64)])


def settle_analog(folder, periods, vdd):
    """The settling run's analog part, with the DCO's period at each fine code of the preset band."""
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (64,) or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise RunFailed("the behavioural DCO needs 64 positive periods, one a fine code")
    frequencies = 1e-9 / periods
    if np.any(np.diff(frequencies) <= 0):
        raise RunFailed("the fitted fine curve of the preset band does not rise with the code")
    terms = [f"{frequencies[0]:.9f}"] + [f"{step:.9f} * v(fine{bit}) / {vdd:.4f}"
                                           for bit, step in enumerate(np.diff(frequencies))]
    expression = " +\n+ ".join(" + ".join(terms[index:index + 4]) for index in range(0, len(terms), 4))
    values = {"FREQUENCY": expression, "FNOM_GHZ": f"{RATIO * F_REF / 1e9:.9f}",
              "THRESHOLD": f"{vdd / 2:.4f}", "VDD": vdd, "MID": vdd / 2}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "settle_analog.sp"
    path.write_text(blocks.fill(SETTLE_ANALOG, values))
    return path, "echlock_settle"


def compile_logic(folder, band, fine):
    f_preset = int(round(fine * 256))
    parameters = dict(SETTINGS, N=RATIO, BAND=band, F_PRESET=f_preset)
    command = ["iverilog", "-g2012", "-s", "cosim_loop", "-o", str(folder / "loop.vvp")]
    command += [f"-Pcosim_loop.{name}={value}" for name, value in parameters.items()]
    command += [str(ROOT / "rtl" / name) for name in RTL]
    subprocess.run(command, check=True)
    return parameters


def loop_deck(header, netlist, t_ref, t_stop, vdd, step=MAX_STEP, analog=TRANSISTORS):
    logic_out = [f"w{k}" for k in reversed(range(5))] + [f"band{k}" for k in reversed(range(7))]
    logic_out += [f"fine{k}" for k in reversed(range(63))] + ["lock", "en_logic"]
    values = {
        "HEADER": header,
        "NETLIST": netlist,
        "ANALOG_FILE": analog[0],
        "ANALOG": analog[1],
        "REF_DELAY": f"{t_ref:.6e}",
        "REF_EDGE": f"{REF_EDGE:.3e}",
        "REF_HIGH": f"{0.5 / F_REF - REF_EDGE:.6e}",
        "REF_PERIOD": f"{1 / F_REF:.6e}",
        "THRESHOLD": f"{vdd / 2:.4f}",
        "VDD": vdd,
        "MID": vdd / 2,
        "LOGIC_OUT": " ".join(logic_out),
        "LOGIC_OUT_DIGITAL": " ".join("d_" + net for net in logic_out),
        "STEP": f"{step:.3e}",
        "STOP": f"{t_stop:.6e}",
    }
    return blocks.fill(DECK, values)


def reference_delay(last_edge, period, sampler_delay, lead):
    """Reference delay that puts the sampling instant of edge FIRST_DECISION lead UI after a DCO rising edge.

    The reset synchroniser, the registers and the sequencer let the first edges
    pass, and the first decision that moves F is taken at edge FIRST_DECISION,
    about 3.2 ns in. The sampler's delay runs from the reference's mid-swing
    crossing, half a source edge after the delay.
    """
    t_ref = 3.2e-9
    k = int(np.ceil((t_ref + FIRST_DECISION / F_REF - last_edge) / period))
    return last_edge + (k + lead) * period - sampler_delay - REF_EDGE / 2 - FIRST_DECISION / F_REF


def locking_run(folder, header, netlist, vdd, band, fine, t_ref, cycles, step=MAX_STEP, analog=TRANSISTORS):
    """One locking run: output and reference rising edges, the sampler's decision at each reference edge, CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, band, fine)
    t_stop = t_ref + (cycles + 0.75) / F_REF
    seconds = ngspice(folder, loop_deck(header, netlist, t_ref, t_stop, vdd, step, analog))

    table = finished(waves.read_table(folder / "waves.txt"), t_stop)
    out_edges = edges(table, "v(clk_out)", vdd)
    ref_edges = edges(table, "v(ref)", vdd)
    ref_edges = ref_edges[ref_edges < t_stop - 0.75 / F_REF]
    # early is retimed on the reference's falling edge, so it is read a quarter period later
    early = waves.levels_at(table["time"], table["v(early)"], ref_edges + 0.75 / F_REF, vdd / 2)
    return out_edges, ref_edges, early, seconds


def write_phase(path, phase, first=0):
    """Output phase at each reference edge, one line a cycle from cycle first."""
    np.savetxt(path, np.column_stack([np.arange(len(phase)) + first, phase]), header="cycle phase_ui", fmt=["%d", "%.6f"])


def finished(table, t_stop):
    """ngspice can print its closing lines after a run that stopped early."""
    if table["time"][-1] < t_stop - 1e-12:
        raise RunFailed(f"the run stopped at {table['time'][-1]:.4e} s, short of {t_stop:.4e} s")
    return table


def edges(table, name, vdd, edge="rise"):
    return waves.crossings(table["time"], table[name], vdd / 2, edge)


def run(folder, header, netlist, vdd, parameters, replay, cycles=CYCLES, hold_cycles=HOLD_CYCLES, whole=False):
    """Lock the loop at one corner, replay it in the model, and hold it in lock on transistors.

    The whole loop on transistors takes about 45 minutes a corner here, over the 30 that
    the specification allows, so by default two runs stand in its place: the settling run,
    with a behavioural DCO and counter fitted to the block bench and the start-up runs at
    this corner beside the transistor sampler and output buffer, and a run of LOCKED_CYCLES
    reference cycles on transistors alone, started in the lock state that the settling run
    reached. With whole=True the settling run is the whole loop on transistors and no
    second run is made.

    folder     run folder (Path or str): folder/start holds the transistor start-up runs,
               folder/settle the settling run and folder/locked the run started in lock
    header     signoff's header for the corner ($SIGNOFF_HEADER)
    netlist    signoff's netlist of the cells ($SIGNOFF_NETLIST)
    vdd        supply in volts ($SIGNOFF_VDD)
    parameters plant parameters at the corner from echlock.blocks.measure; the presets
               come from its DCO fit through echlock.model.dco_period(parameters, band,
               code) and the sampling instant from parameters["sampler"]["delay_s"]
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
    cycles     reference cycles of the settling run
    hold_cycles reference cycles at its end in which lock must hold

    Prints every figure of the lock bench as "name = value" lines on stdout and returns
    them in a dict; the preset candidates go out as comment lines. Raises RunFailed (or
    ValueError from a measurement) when a run fails, stops short or leaves a record that
    cannot be read; the caller must then exit non-zero.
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
    band, fine = preset["band"], preset["fine"]
    for candidate in preset["candidates"]:
        print(f"# preset candidate: band {candidate['band']}, code {candidate['code']:.2f}, "
              f"{candidate['slope_hz'] / 1e6:.3f} MHz a code", flush=True)

    # SETTLING RUN
    # The behavioural DCO has the corrected fit's period at every code of the preset band,
    # and its own start-up run places the reference as the transistor runs do.
    settle_folder = folder / ("loop" if whole else "settle")
    if whole:
        analog, last_edge, period, settle_start = TRANSISTORS, preset["last_edge"], preset["waiting"], None
    else:
        analog = settle_analog(settle_folder, preset["periods"], vdd)
        settle_start = StartRuns(settle_folder, header, netlist, vdd, analog=analog)
        last_edge, period = settle_start(band, fine)
    t_ref = reference_delay(last_edge, period, sampler_delay, LEAD_UI)
    out_edges, ref_edges, early, seconds = locking_run(settle_folder, header, netlist, vdd, band, fine, t_ref,
                                                       cycles, analog=analog)
    figures = lock.lock_figures(out_edges, ref_edges, early, RATIO, hold_cycles=hold_cycles)
    phase = np.array(figures["phase"])
    write_phase(settle_folder / "phase.txt", phase)
    failed = list(figures["failed"])
    if abs(figures["initial_phase_error_ui"]) < 0.25:
        failed.append("initial phase error under a quarter output period")

    trace = lock.read_trace(settle_folder / "loop_trace.txt")
    used = figures["cycles"]
    hold = lock.hold_checks(trace, ref_edges, used - hold_cycles, used, RATIO, weight=SETTINGS["W_PRESET"])
    failed += hold["failed"]
    if np.any(np.asarray(trace["band"]) != band):
        # the behavioural DCO holds the preset band's fine curve only
        failed.append("band moved in the settling run")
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
        write_phase(settle_folder / "replay.txt", replayed, first=RESET_EDGES)
    settle = max(figures["settle_cycles"] - RESET_EDGES, 1)
    step_error = lock.step_error_pct(measured, replayed, settle, hold_cycles)

    # RUN IN LOCK ON TRANSISTORS
    # F starts at its mean over the settling run's hold window, and the reference where
    # the settling run locked, relative to the sampling instant.
    in_lock = None
    if not whole:
        times = np.asarray(trace["time_ps"]) * 1e-12
        window = (times >= ref_edges[used - hold_cycles]) & (times < ref_edges[used - 1] + 0.5 / F_REF)
        fine_lock = float(np.mean(np.asarray(trace["f"])[window])) / 2 ** 14
        lead_lock = LEAD_UI + float(phase[FIRST_DECISION] - figures["phase_lock_ui"])
        waiting = preset["periods"][int(fine_lock)]
        t_lock = reference_delay(preset["last_edge"] * waiting / preset["waiting"], waiting, sampler_delay, lead_lock)
        in_lock = locked_run(folder / "locked", header, netlist, vdd, band, fine_lock, t_lock)
        in_lock.update(fine=fine_lock, lead=lead_lock)
        failed += [f"in-lock run: {reason}" for reason in in_lock["failed"]]

    # MODEL'S DETERMINISTIC JITTER
    # This is the model bench's noiseless sweep over the fine range, at this ratio only.
    sweep = [model.deterministic_jitter(parameters, RATIO, code) for code in model.DJ_CODES]
    model_worst = model.worst(sweep, "dj_pp_ps")
    model_at_preset = model.deterministic_jitter(parameters, RATIO, fine)

    # FIGURES
    # Without the whole loop on transistors, jitter and spur come from the run in lock.
    limit_cycle = figures if whole else in_lock["figures"]
    printed = {
        "preset_band": band,
        "preset_fine": round(fine, 3),
        "preset_fine_slope_mhz": round(preset["slope_hz"] / 1e6, 3),
        "start_runs": start.count,
        "start_code": preset["code"],
        "start_period_ps": round(preset["measured"] * 1e12, 3),
        "initial_phase_error_ui": round(figures["initial_phase_error_ui"], 4),
        "cycles": figures["cycles"],
        "settle_cycles": figures["settle_cycles"],
        "dj_pp_ps": round(limit_cycle["dj_pp_ps"], 3),
        "dj_model_worst_ps": round(model_worst["dj_pp_ps"], 3),
        "dj_model_worst_code": model_worst["code"],
        "dj_model_at_preset_ps": round(model_at_preset["dj_pp_ps"], 3),
        "ref_spur_dbc": round(limit_cycle["ref_spur_dbc"], 2),
        "hold_count_errors": hold["count_errors"],
        "hold_w_min": hold["w_min"],
        "hold_lock_cycles": hold["lock_cycles"],
        "first_update_edge": first_move,
        "replay_start_phase_ui": round(start_state["initial_phase_ui"], 4),
        "step_error_pct": round(step_error, 2),
        "cpu_s_per_cycle": round(seconds / cycles, 2),
        "start_cpu_s": round(start.seconds, 1),
    }
    if not whole:
        printed.update({
            "settle_dj_pp_ps": round(figures["dj_pp_ps"], 3),
            "settle_ref_spur_dbc": round(figures["ref_spur_dbc"], 2),
            "settle_cpu_s": round(seconds + settle_start.seconds, 1),
            "locked_fine": round(in_lock["fine"], 3),
            "locked_lead_ui": round(in_lock["lead"], 4),
            "locked_cycles": in_lock["figures"]["cycles"],
            "locked_phase_pp_ui": round(in_lock["phase_pp_ui"], 4),
            "locked_count_errors": in_lock["count_errors"],
            "locked_sign_errors": in_lock["sign_errors"],
            "locked_correction_ui": round(in_lock["correction_ui"], 5),
            "locked_cpu_s_per_cycle": round(in_lock["seconds"] / LOCKED_CYCLES, 2),
        })
    printed["lock_cpu_s"] = round(start.seconds + seconds + (0 if whole else settle_start.seconds + in_lock["seconds"]), 1)
    printed["locked"] = int(not failed)
    for reason in failed:
        print(f"not locked: {reason}", file=sys.stderr)
    for name, value in printed.items():
        print(f"{name} = {value}")
    return printed


def locked_run(folder, header, netlist, vdd, band, fine, t_ref):
    """LOCKED_CYCLES reference cycles on transistors from a lock state, with the checks of lock.

    Over its last LOCKED_HOLD cycles the output must count RATIO periods a reference
    cycle, and so must the logic, and every update of F must follow the sampler's
    decision (down after early, up after late) and move the output phase back: the
    phase step after an early decision must exceed the step after a late one.
    """
    out_edges, ref_edges, early, seconds = locking_run(folder, header, netlist, vdd, band, fine, t_ref,
                                                       LOCKED_CYCLES)
    figures = lock.lock_figures(out_edges, ref_edges, early, RATIO, hold_cycles=LOCKED_HOLD)
    phase = np.array(figures["phase"])
    write_phase(Path(folder) / "phase.txt", phase)
    failed = list(figures["failed"])
    used = figures["cycles"]
    first = used - LOCKED_HOLD

    trace = lock.read_trace(Path(folder) / "loop_trace.txt")
    first_move = lock.first_update(trace, ref_edges)
    if first < first_move:
        raise RunFailed(f"the in-lock window starts at cycle {first}, before the logic's first update at {first_move}")
    hold = lock.hold_checks(trace, ref_edges, first, used, RATIO, weight=SETTINGS["W_PRESET"])
    failed += hold["failed"]
    signs = lock.sign_errors(trace, ref_edges, first, used)
    if signs:
        failed.append("F moved against the sampler's decision")
    correction = lock.correction_ui(phase, early[:used], first, used)
    if correction is None or not correction > 0:
        failed.append("the phase did not move back after the sampler's decisions")
    return {
        "failed": failed,
        "figures": figures,
        "phase_pp_ui": float(np.ptp(phase[first:used])),
        "count_errors": hold["count_errors"],
        "sign_errors": signs,
        "correction_ui": float("nan") if correction is None else correction,
        "seconds": seconds,
    }


def main():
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
