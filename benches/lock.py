#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from echlock import blocks, lock, model, twin, waves  # noqa: E402

F_REF = 250e6
RATIO = 18              # ECHLOCK_RATIO picks another ratio for a run outside CI
RATIOS = range(12, 19)
HOLD_CYCLES = 32        # settling run's hold window, at the lock pair after the gear shift
LOCKED_HOLD_CYCLES = 16 # run in lock's hold window on transistors; the model's long window covers the rest
LEAD_UI = 0.30          # initial phase error of the settling run, DCO ahead of the reference
STEP_UI = 0.10          # reference phase step in the run in lock, after the hold window
LOCK_WINDOW_START = 4   # first cycle of the run in lock's hold window, from the logic's first update on
RECOVERED_LEAST = 0.25  # share of the step that the phase must have come back by the end
SLEW_MARGIN = 1.5       # walk that the settling run allows, over the proportional path's own from LEAD_UI
SETTLE_MARGIN = 3       # cycles past the model's settling that a run goes on
LOCKED_LONGEST = 160    # reference cycles of the run in lock at most
REF_EDGE = 20e-12       # reference source's rise and fall
RESET_EDGES = 2         # reference edges that release the logic's synchronised reset
FIRST_DECISION = 3      # first reference edge whose sampler decision moves F
START_RUNS = 3          # transistor start-up runs for the presets of the whole loop on transistors (make lock-whole)
PRESET_RUNS = 2         # and for the lock bench's presets; its run in lock adds two at the lock code and the next
CODE_TOLERANCE = 2.0    # fine codes between a start run's code and the preset it gives
LAST_CODE_TOLERANCE = 8.0
MATCH_REACH = 1.0       # codes past the two measured ones that their slope may carry F
F_DRIFT_LIMIT = 0.1     # fine codes that the hold window's mean integral part of F may move from the start
MODEL_DJ_CYCLES = 4096
START_STOP = 3.0e-9     # start-up run, reference held low
MATCH_PERIODS = 24      # DCO periods that the start-up runs at the lock code and the next measure over
MAX_STEP = 4e-12
SPREAD_PHASE_UI = 0.001 # the replay's start phase moved by up to this for the step error's spread
SPREAD_FREQUENCY_HZ = 2e3   # and its DCO by up to this
SPREAD_POINTS = 9       # points of each on a grid from -most to +most
RTL = ["reset_sync.sv", "registers.sv", "loop_filter.sv", "sequencer.sv", "lock_detector.sv", "gain_servo.sv",
       "echlock_logic.sv", "cosim_loop.sv"]
BLOCK_DECKS = {"dco_fit", "sampler", "dco_isf", "dco_noise", "dtc_noise"}
NOISELESS_DECKS = {"dco_fit", "sampler"}      # the power bench's, without the noise decks
NOISELESS = {"white_dbc_1mhz": -300.0, "flicker_dbc_1mhz": -300.0, "sources": {}}   # model runs without DCO noise

# GAINS
# In 1/256 of a fine code before the gain scale. The lock pair is GAIN_LOCK's reset, and the
# run in lock loads it as both pairs' presets. Both runs hold the scale that the servo settles
# to at the preset, loaded in manual mode with the servo off.
ACQUISITION_PAIR = {"K_P": 192, "K_I": 16}
LOCK_PAIR = {"K_P": model.K_P_LOCK, "K_I": model.K_I_LOCK}
HANDOVER = {"M": 8, "THRESHOLD": 6, "W_PRESET": 16}
SETTINGS = dict(ACQUISITION_PAIR, **HANDOVER)
GEAR_CYCLES = twin.LOCK_CYCLES + twin.PAIR_CYCLES   # from balanced decisions to the lock pair, without a slip
GEAR_MARGIN = 8
SIGN_WINDOW = 16        # sampler decisions summed for the balance check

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

    def __init__(self, folder, header, netlist, vdd, step=MAX_STEP, analog=TRANSISTORS, ratio=RATIO):
        self.folder = folder / "start"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist, self.vdd, self.step = header, netlist, vdd, step
        self.ratio = ratio
        self.analog = analog
        self.count = 0
        self.seconds = 0.0

    def __call__(self, band, fine, periods=None):
        """The DCO's last rising edge at ck_smp before START_STOP and its mean period, with F held at fine.

        With periods the run goes on until it has measured about that many DCO periods at the
        target frequency, and the period is the slope of a straight line through every edge.
        """
        settled = 0.4 * START_STOP
        stop = START_STOP if periods is None else max(START_STOP, settled + periods / (self.ratio * F_REF))
        compile_logic(self.folder, band, fine, self.ratio)
        deck = loop_deck(self.header, self.netlist, 1e-6, stop, self.vdd, self.step, self.analog)
        self.seconds += ngspice(self.folder, deck)
        self.count += 1
        table = finished(waves.read_table(self.folder / "waves.txt"), stop)
        rising = edges(table, "v(xanalog.ck_smp)", self.vdd)
        rising = rising[rising > settled]
        if np.count_nonzero(rising <= START_STOP) < 2:
            raise RunFailed(f"the DCO did not start in the start-up run at band {band}, code {fine:.2f}")
        if periods is None:
            period = float(np.mean(np.diff(rising)))
        else:
            # At ss the edges' times carry a pattern of about 0.1 ps, which the end points alone
            # would turn into 50 kHz over 48 periods.
            period = float(np.polyfit(np.arange(rising.size), rising, 1)[0])
        print(f"# start run {self.count}: band {band}, code {int(fine)}, {1e-9 / period:.5f} GHz over "
              f"{rising.size - 1} periods", flush=True)
        return rising[rising <= START_STOP][-1], period


def presets(start, parameters, ratio=RATIO, start_runs=START_RUNS):
    """Band and fine preset from the block fit, corrected by start-up runs of the whole loop.

    The fit's DCO has each tap loaded by its next stage but not the whole loop
    around it, and its band weights miss by up to its fit error, so each start run
    moves the period model of its band by the difference it measured at the code
    it held. The first run takes the fit's preset. A run then goes to the preset
    rule's choice where its code is not measured yet, or else to the steepest band
    not measured yet that may reach the target within the held codes, given the
    fit error, so that the rule compares measured bands. The preset is the
    steepest candidate in a measured band within CODE_TOLERANCE of the code
    measured there (LAST_CODE_TOLERANCE after the last of start_runs, where the fit's
    slope carries the rest). Returns the band, the fine preset, its fine slope
    and the candidates, the code that the start run held there with the period
    and last edge it measured, the band's corrected periods at every code, and
    the period and the last DCO edge before 3 ns at the preset's integer code,
    where the DCO waits for the logic to leave reset.
    """
    target = ratio * F_REF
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
            return lock.preset_candidates(period, ratio, F_REF)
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
    for _ in range(1, start_runs):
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
    tolerance = CODE_TOLERANCE if start.count < start_runs else LAST_CODE_TOLERANCE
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


def settle_analog(folder, periods, vdd, ratio=RATIO, dtc_line_s=None):
    """The settling run's analog part, with the DCO's period at each fine code of the preset band.

    dtc_line_s is the ideal delay that stands in for the DTC at code 0 (sampler parameters).
    """
    if dtc_line_s is None or not 0 < dtc_line_s < 1e-9:
        raise RunFailed(f"the settling run's DTC delay {dtc_line_s!r} s is not usable")
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (64,) or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise RunFailed("the behavioural DCO needs 64 positive periods, one a fine code")
    frequencies = 1e-9 / periods
    if np.any(np.diff(frequencies) <= 0):
        raise RunFailed("the fitted fine curve of the preset band does not rise with the code")
    terms = [f"{frequencies[0]:.9f}"] + [f"{step:.9f} * v(fine{bit}) / {vdd:.4f}"
                                           for bit, step in enumerate(np.diff(frequencies))]
    expression = " +\n+ ".join(" + ".join(terms[index:index + 4]) for index in range(0, len(terms), 4))
    values = {"FREQUENCY": expression, "FNOM_GHZ": f"{ratio * F_REF / 1e9:.9f}",
              "THRESHOLD": f"{vdd / 2:.4f}", "VDD": vdd, "MID": vdd / 2, "DTC_DELAY": f"{dtc_line_s:.6e}"}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "settle_analog.sp"
    path.write_text(blocks.fill(SETTLE_ANALOG, values))
    return path, "echlock_settle"


def scaled_pair(gains, scale):
    """A gain pair at a gain scale (1/64) as the loop filter applies it, both in 1/256 of a fine code.

    K_P drops the product's six fraction bits and K_I keeps them, so K_I can be fractional.
    """
    check_scale(scale)
    k_p, k_i = twin.scaled_gains(int(gains["K_P"]), int(gains["K_I"]), scale)
    return {"K_P": k_p, "K_I": k_i / twin.SCALE_ONE}


def check_scale(scale):
    if isinstance(scale, bool) or not isinstance(scale, (int, np.integer)) \
            or not twin.SCALE_MIN <= scale <= twin.SCALE_MAX:
        raise RunFailed(f"gain scale {scale!r} is not a whole number of 1/64 within "
                        f"{twin.SCALE_MIN} to {twin.SCALE_MAX}")


def compile_logic(folder, band, fine, ratio=RATIO, gains=ACQUISITION_PAIR, scale=twin.SCALE_ONE):
    check_scale(scale)
    f_preset = int(round(fine * 256))
    parameters = dict(HANDOVER, **gains, K_P_LOCK=LOCK_PAIR["K_P"], K_I_LOCK=LOCK_PAIR["K_I"], N=ratio, BAND=band,
                      F_PRESET=f_preset, SERVO_ON=0, SCALE=int(scale))
    command = ["iverilog", "-g2012", "-s", "cosim_loop", "-o", str(folder / "loop.vvp")]
    command += [f"-Pcosim_loop.{name}={value}" for name, value in parameters.items()]
    command += [str(ROOT / "rtl" / name) for name in RTL]
    subprocess.run(command, check=True)
    return parameters


def reference_source(t_ref, t_stop, reference_step=None):
    """The reference's pulse, or with reference_step = (edge, seconds) a PWL whose rising edges from edge on come later."""
    if reference_step is None:
        return f"pulse(0 {{vdd}} {t_ref:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {0.5 / F_REF - REF_EDGE:.6e} {1 / F_REF:.6e})"
    edge, delay = reference_step
    if not (isinstance(edge, (int, np.integer)) and edge > 0 and 0 < delay < 0.25 / F_REF):
        raise RunFailed(f"reference step {reference_step!r} is not usable")
    points = ["0 0"]
    for k in range(int(np.ceil((t_stop - t_ref) * F_REF)) + 1):
        rise = t_ref + k / F_REF + (delay if k >= edge else 0.0)
        # the low phase before the step absorbs the delay, so the high phase keeps its width
        for time, level in ((rise, "0"), (rise + REF_EDGE, "{vdd}"), (rise + 0.5 / F_REF, "{vdd}"),
                            (rise + 0.5 / F_REF + REF_EDGE, "0")):
            points.append(f"{time:.9e} {level}")
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def loop_deck(header, netlist, t_ref, t_stop, vdd, step=MAX_STEP, analog=TRANSISTORS, reference_step=None,
              probes=()):
    logic_out = [f"w{k}" for k in reversed(range(5))] + [f"band{k}" for k in reversed(range(7))]
    logic_out += [f"fine{k}" for k in reversed(range(63))] + ["lock", "en_logic"]
    logic_out += [f"dtc{k}" for k in reversed(range(10))]
    values = {
        "HEADER": header,
        "NETLIST": netlist,
        "ANALOG_FILE": analog[0],
        "ANALOG": analog[1],
        "REFERENCE": reference_source(t_ref, t_stop, reference_step),
        "THRESHOLD": f"{vdd / 2:.4f}",
        "VDD": vdd,
        "MID": vdd / 2,
        "LOGIC_OUT": " ".join(logic_out),
        "LOGIC_OUT_DIGITAL": " ".join("d_" + net for net in logic_out),
        "STEP": f"{step:.3e}",
        "STOP": f"{t_stop:.6e}",
        "PROBES": " ".join(probes),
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


def locking_run(folder, header, netlist, vdd, band, fine, t_ref, cycles, step=MAX_STEP, analog=TRANSISTORS,
                ratio=RATIO, gains=ACQUISITION_PAIR, reference_step=None, scale=twin.SCALE_ONE):
    """One locking run: output and reference rising edges, the sampler's decision at each reference edge, CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, band, fine, ratio, gains, scale)
    t_stop = t_ref + (cycles + 0.75) / F_REF
    seconds = ngspice(folder, loop_deck(header, netlist, t_ref, t_stop, vdd, step, analog, reference_step))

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



# ENVIRONMENT

def ratio_from_environment():
    text = os.environ.get("ECHLOCK_RATIO", "").strip()
    if not text:
        return RATIO
    try:
        ratio = int(text)
    except ValueError:
        raise RunFailed(f"ECHLOCK_RATIO is {text!r}, not a ratio") from None
    if ratio not in RATIOS:
        raise RunFailed(f"ECHLOCK_RATIO of {ratio} lies outside {RATIOS.start} to {RATIOS.stop - 1}")
    return ratio


def measured_noise(parameters):
    """Fail unless the block parameters hold the noise that the block decks measured."""
    noise = parameters.get("noise") if isinstance(parameters, dict) else None
    if not isinstance(noise, dict):
        raise RunFailed("the lock bench takes the block parameters with their noise entry, "
                        "because the servo's scale follows the DCO's noise")
    if noise == NOISELESS:
        raise RunFailed("the block parameters' noise entry is this bench's noiseless one, not a measured one")


def noiseless(parameters):
    """The block parameters for the noiseless model runs of this bench, with the measured noise taken out.

    The model's plant reads the DCO noise levels even when its noise is off, so they are
    set far below any device's. Every model run here except the servo's scale is noiseless.
    """
    measured_noise(parameters)
    return dict(parameters, noise=dict(NOISELESS))


def block_cpu(path, decks=BLOCK_DECKS):
    """CPU seconds of the block decks, from the blocks.json that echlock.blocks.measure wrote.

    decks are the block decks that the bench runs, exactly.
    """
    try:
        cpu = json.loads(Path(path).read_text())["information"]["cpu_s"]
        seconds = {name: float(cpu[name]) for name in decks}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RunFailed(f"{path}: no CPU time of the block decks ({error})") from None
    if set(cpu) != set(decks):
        raise RunFailed(f"{path}: the bench runs the {', '.join(sorted(decks))} decks, not {sorted(cpu)}")
    if any(not math.isfinite(value) or value < 0 for value in seconds.values()):
        raise RunFailed(f"{path}: CPU times {seconds} are not usable")
    return sum(seconds.values())


# LOCK BENCH

def run(folder, header, netlist, vdd, parameters, replay, ratio=RATIO, whole=False, block_cpu_s=0.0):
    """Lock the loop at one corner and ratio, hold it in lock on transistors at the lock pair, and replay both.

    The settling run has a behavioural DCO and counter, fitted to the block bench and the
    start-up runs at this corner, beside the transistor sampler and output buffer. The run
    in lock is the whole loop on transistors at the lock pair's gains, from the settling
    run's lock state with F matched to the transistor DCO. It gives the hold window and then
    the response to a reference step of STEP_UI. With whole=True the settling run is the
    whole loop on transistors and no run in lock is made. Every run and replay holds both
    pairs at the scale where echlock.model.settled_scale puts the servo at the presets.

    parameters are the block parameters with their measured noise, which only the scale
    uses. replay(parameters, start) is echlock.model.replay, and takes them noiseless.
    Prints every figure as "name = value" and comments as "# ..." lines, and returns the
    figures. A run that does not lock prints locked = 0 with its reasons on stderr. Raises
    RunFailed or ValueError when a run fails, stops short or leaves a record that cannot
    be read.
    """
    if parameters is None or replay is None:
        raise RunFailed("the lock bench needs the block parameters and the model's replay")
    if ratio not in RATIOS:
        raise RunFailed(f"ratio {ratio!r} lies outside {RATIOS.start} to {RATIOS.stop - 1}")
    model_parameters = noiseless(parameters)
    folder = Path(folder)
    start = StartRuns(folder, header, netlist, vdd, ratio=ratio)
    printed = {"ratio": ratio}
    failed = []

    # PRESETS
    sampler_delay = float(parameters["sampler"]["delay_s"])
    if not 0 < sampler_delay < 0.25 / F_REF:
        raise RunFailed(f"sampler delay {sampler_delay!r} s from the block bench is not usable")
    preset = presets(start, parameters, ratio, start_runs=START_RUNS if whole else PRESET_RUNS)
    band, fine = preset["band"], preset["fine"]
    for candidate in preset["candidates"]:
        print(f"# preset candidate: band {candidate['band']}, code {candidate['code']:.2f}, "
              f"{candidate['slope_hz'] / 1e6:.3f} MHz a code", flush=True)
    printed.update({
        "preset_band": band,
        "preset_fine": round(fine, 3),
        "preset_fine_slope_mhz": round(preset["slope_hz"] / 1e6, 3),
        "start_code": preset["code"],
        "start_period_ps": round(preset["measured"] * 1e12, 3),
    })

    # GAIN SCALE
    # The servo's scale comes from the model with the measured DCO noise, at the preset
    # band and fine code. Both pairs take it at the manual entry and keep it.
    scale_start = time.process_time()
    scale = model.settled_scale(parameters, ratio, band, fine)
    scale_seconds = time.process_time() - scale_start
    check_scale(scale)
    scale = int(scale)
    acquisition = scaled_pair(ACQUISITION_PAIR, scale)
    printed.update({
        "lock_scale": round(scale / twin.SCALE_ONE, 6),
        "settle_k_p": acquisition["K_P"],
        "settle_k_i": round(acquisition["K_I"], 4),
        "scale_cpu_s": round(scale_seconds, 1),
    })

    # SETTLING RUN
    settle = settling_run(folder, header, netlist, vdd, model_parameters, replay, preset, ratio,
                          settling_cycles(preset["slope_hz"], scale), sampler_delay, whole, scale)
    failed += settle["failed"]
    printed.update(settle["printed"])

    # RUN IN LOCK ON TRANSISTORS
    in_lock = None
    if not whole and failed:
        print("# run in lock: not run, because the settling run did not lock", flush=True)
    elif not whole:
        in_lock = run_in_lock(folder, header, netlist, vdd, replay, model_parameters, preset, settle, start, ratio,
                              sampler_delay, scale)
        failed += [f"run in lock: {reason}" for reason in in_lock["failed"]]
        printed.update(in_lock["printed"])
    if not whole:
        print("# second transistor window from the model's opposite extreme: not run, the CPU budget "
              "holds one run in lock", flush=True)

    # CPU
    printed["start_runs"] = start.count
    printed["block_cpu_s"] = round(block_cpu_s, 1)
    printed["start_cpu_s"] = round(start.seconds, 1)
    printed["settle_cpu_s"] = round(settle["seconds"], 1)
    locked_seconds = in_lock["seconds"] if in_lock else 0.0
    if in_lock:
        printed["locked_cpu_s"] = round(locked_seconds, 1)
    printed["lock_cpu_s"] = round(block_cpu_s + start.seconds + settle["seconds"] + locked_seconds, 1)

    printed["locked"] = int(not failed)
    for reason in failed:
        print(f"not locked: {reason}", file=sys.stderr)
    for name, value in printed.items():
        print(f"{name} = {value}", flush=True)
    return printed


def settling_cycles(slope_hz, scale=twin.SCALE_ONE):
    """Reference cycles of the settling run from a preset of this fine slope (Hz a code) at a gain scale (1/64)."""
    # Lock waits for balanced decisions, which come only after the walk back from LEAD_UI and
    # the integral path's overshoot. In the model they came within SLEW_MARGIN times the
    # proportional path's walk, so the run allows that and a sign window before the gear
    # shift, and then the hold window.
    walk = lock.slew_cycles(LEAD_UI, slope_hz, scaled_pair(ACQUISITION_PAIR, scale)["K_P"], F_REF, SLEW_MARGIN)
    return FIRST_DECISION + walk + SIGN_WINDOW + GEAR_CYCLES + RESET_EDGES + GEAR_MARGIN + HOLD_CYCLES


def settling_run(folder, header, netlist, vdd, parameters, replay, preset, ratio, cycles, sampler_delay, whole,
                 scale=twin.SCALE_ONE):
    """The settling run from LEAD_UI at the acquisition pair and a gain scale, with its hold checks and replay."""
    band, fine = preset["band"], preset["fine"]
    settle_folder = folder / ("loop" if whole else "settle")
    seconds = 0.0
    if whole:
        analog, last_edge, period = TRANSISTORS, preset["last_edge"], preset["waiting"]
    else:
        # the behavioural DCO has its own start-up run, which places the reference as the transistor runs do
        analog = settle_analog(settle_folder, preset["periods"], vdd, ratio,
                               dtc_line_s=parameters["sampler"].get("dtc_line_s"))
        settle_start = StartRuns(settle_folder, header, netlist, vdd, analog=analog, ratio=ratio)
        last_edge, period = settle_start(band, fine)
        seconds += settle_start.seconds
    t_ref = reference_delay(last_edge, period, sampler_delay, LEAD_UI)
    out_edges, ref_edges, early, run_seconds = locking_run(settle_folder, header, netlist, vdd, band, fine, t_ref,
                                                           cycles, analog=analog, ratio=ratio, scale=scale)
    seconds += run_seconds
    figures = lock.lock_figures(out_edges, ref_edges, early, ratio, hold_cycles=HOLD_CYCLES)
    phase = np.array(figures["phase"])
    write_phase(settle_folder / "phase.txt", phase)
    used = figures["cycles"]
    failed = [f"settling run: {reason}" for reason in figures["failed"]]
    if "settle" in figures["failed"]:
        failed.append(f"settling run: still outside 0.05 UI at cycle {figures['settle_cycles']} of {used}, "
                      f"with {HOLD_CYCLES} to hold")
    if abs(figures["initial_phase_error_ui"]) < 0.25:
        failed.append("settling run: initial phase error under a quarter output period")

    trace = lock.read_trace(settle_folder / "loop_trace.txt")
    hold = lock.hold_checks(trace, ref_edges, used - HOLD_CYCLES, used, ratio, weight=HANDOVER["W_PRESET"])
    failed += [f"settling run: {reason}" for reason in hold["failed"]]
    f_step = lock.largest_f_step(trace, ref_edges, used - HOLD_CYCLES, used)
    locked_pair = scaled_pair(LOCK_PAIR, scale)
    bound = lock.pair_step(locked_pair["K_P"], locked_pair["K_I"])
    if f_step > bound:
        failed.append(f"settling run: F steps by {f_step:.3f} codes in the hold window, over the lock pair's "
                      f"{bound:.3f}, so the loop has not geared down to the lock pair")
    if not whole and np.any(np.asarray(trace["band"]) != band):
        # the behavioural DCO holds the preset band's fine curve only
        failed.append("settling run: band moved")
    first_move = lock.first_update(trace, ref_edges)

    # REPLAY
    # The twin takes its first step at the first edge after the reset is released, so the
    # replay starts there, from the phase error at that edge.
    measured = phase[RESET_EDGES:used]
    start_state = replay_start(ratio, band, fine, ACQUISITION_PAIR, float(measured[0] - figures["phase_lock_ui"]),
                               preset["code"], preset["measured"], measured.size, scale)
    replayed = np.asarray(replay(parameters, start_state), dtype=float)
    write_phase(settle_folder / "replay.txt", replayed, first=RESET_EDGES)
    step_error = None
    if "settle" not in figures["failed"]:
        step_error = lock.step_error_pct(measured, replayed, max(figures["settle_cycles"] - RESET_EDGES, 1),
                                         HOLD_CYCLES)

    name = "" if whole else "settle_"
    printed = {
        "initial_phase_error_ui": round(figures["initial_phase_error_ui"], 4),
        "cycles": used,
        "settle_cycles": figures["settle_cycles"],
        "hold_count_errors": hold["count_errors"],
        "hold_w_min": hold["w_min"],
        "hold_lock_cycles": hold["lock_cycles"],
        "hold_f_step_codes": round(f_step, 4),
        "hold_f_step_bound_codes": round(bound, 4),
        "first_update_edge": first_move,
        "replay_start_phase_ui": round(start_state["initial_phase_ui"], 4),
        f"{name}dj_pp_ps": round(figures["dj_pp_ps"], 3),
        f"{name}ref_spur_dbc": round(figures["ref_spur_dbc"], 2),
        "cpu_s_per_cycle": round(run_seconds / cycles, 2),
    }
    if step_error is not None:
        printed[f"{name}step_error_pct"] = round(step_error, 2)

    # lock state for the run in lock: F over the hold window, and how far the sampling
    # instant sits after a DCO edge there
    fine_lock = lock.mean_f(trace, ref_edges, used - HOLD_CYCLES, used)
    lead_lock = LEAD_UI + float(phase[FIRST_DECISION] - figures["phase_lock_ui"])
    return {"failed": failed, "printed": printed, "seconds": seconds, "fine_lock": fine_lock,
            "lead_lock": lead_lock}


def replay_start(ratio, band, fine, gains, initial_phase_ui, dco_code, dco_period, cycles, scale, step=None):
    check_scale(scale)
    start = {
        "ratio": ratio,
        "band": band,
        "fine": fine,
        "k_p": gains["K_P"],
        "k_i": gains["K_I"],
        "m": HANDOVER["M"],
        "threshold": HANDOVER["THRESHOLD"],
        "w_start": HANDOVER["W_PRESET"],
        "k_p_lock": LOCK_PAIR["K_P"],
        "k_i_lock": LOCK_PAIR["K_I"],
        "initial_phase_ui": initial_phase_ui,
        "dco_code": dco_code,
        "dco_frequency_hz": 1 / dco_period,
        "cycles": int(cycles),
        "scale": int(scale),
    }
    if step is not None:
        start.update(step_edge=int(step[0]), step_ui=float(step[1]))
    return start


def step_error_spread(parameters, replay, start_state, measured, hold, response, step_ui):
    """Lowest and highest step error over small moves of the replay's start, in percent.

    The start phase moves by up to SPREAD_PHASE_UI and the DCO by up to SPREAD_FREQUENCY_HZ,
    on a grid of SPREAD_POINTS each, the unmoved start included. The limit cycles of run and
    replay drift apart in their patterns, so the figure of one replay lands anywhere in
    this range; the row judges the unmoved one.
    """
    frequency = float(start_state["dco_frequency_hz"])
    initial = float(start_state["initial_phase_ui"])
    errors = []
    for moved_phase in np.linspace(-SPREAD_PHASE_UI, SPREAD_PHASE_UI, SPREAD_POINTS):
        for moved_frequency in np.linspace(-SPREAD_FREQUENCY_HZ, SPREAD_FREQUENCY_HZ, SPREAD_POINTS):
            moved = dict(start_state, initial_phase_ui=initial + float(moved_phase),
                         dco_frequency_hz=frequency + float(moved_frequency))
            errors.append(lock.step_response_error_pct(measured, replay(parameters, moved), hold, response, step_ui))
    return min(errors), max(errors)


def match_lock_code(start, preset, fine_lock, ratio):
    """F matched to the transistor DCO near fine_lock, from start-up runs at the lock code and the next.

    Start-up runs at the integer code below fine_lock and the one above measure the
    transistor frequency at each over MATCH_PERIODS, and F moves from the lower by the
    slope between them. Returns F, the lower code, its period and last edge before 3 ns,
    and the slope.
    """
    band = preset["band"]
    target = ratio * F_REF
    measured = {}
    code = min(int(np.floor(fine_lock)), 62)
    for held in (code, code + 1):
        # The presets' runs measure 6 to 8 periods, which left F 0.1 code off at ss.
        edge, period = start(band, float(held), periods=MATCH_PERIODS)
        measured[held] = (period, edge)
    slope = 1 / measured[code + 1][0] - 1 / measured[code][0]
    if not slope > 0:
        raise RunFailed(f"the DCO does not speed up from code {code} to {code + 1} in the start-up runs")
    fine = lock.matched_fine(code, 1 / measured[code][0], target, slope)
    if not code - MATCH_REACH <= fine <= code + 1 + MATCH_REACH:
        raise RunFailed(f"F at {fine:.3f} lies more than {MATCH_REACH} code from code {code}, "
                        f"the lock code that a start-up run measured")
    return fine, code, measured[code][0], measured[code][1], slope


def run_in_lock(folder, header, netlist, vdd, replay, parameters, preset, settle, start, ratio, sampler_delay,
                scale=twin.SCALE_ONE):
    """The whole loop on transistors at the lock pair and a gain scale, from the lock state with F matched to the DCO.

    The hold window comes first, and then the reference steps STEP_UI later for the
    step response. A step at the start would leave the integral path off by about
    K_I times the response's length, which takes longer to unwind at the lock pair than
    the response itself, so the window after it would hold that tail and not the limit
    cycle.
    """
    band = preset["band"]
    seconds_before = start.seconds
    fine, code, period, edge, slope = match_lock_code(start, preset, settle["fine_lock"], ratio)
    waiting = preset["periods"][int(fine)] + period - preset["periods"][code]
    last_edge = edge * waiting / period
    lead = settle["lead_lock"]
    t_lock = reference_delay(last_edge, waiting, sampler_delay, lead)

    # LENGTH
    # The model's response to the same step sets where the run ends. The model's DCO is
    # placed at F itself, where the slope that F was matched on puts the transistor DCO at
    # the target: placed at the lock code, the fit's own slope over the rest of the code
    # would leave the model off by the difference of the two slopes (0.22 MHz at ss).
    step_edge = LOCK_WINDOW_START + LOCKED_HOLD_CYCLES + 1
    shift = step_edge - RESET_EDGES
    target_period = 1 / (ratio * F_REF)
    planned = replay(parameters, replay_start(ratio, band, fine, LOCK_PAIR, 0.0, fine, target_period, shift + 256,
                                              scale, step=(shift, STEP_UI)))
    model_response = lock.settled_after(planned[shift:], HOLD_CYCLES)
    cycles = step_edge + model_response + SETTLE_MARGIN + 1
    if cycles > LOCKED_LONGEST:
        raise RunFailed(f"the model settles the step in {model_response} cycles, past the {LOCKED_LONGEST}-cycle run")

    locked_folder = folder / "locked"
    out_edges, ref_edges, early, seconds = locking_run(locked_folder, header, netlist, vdd, band, fine, t_lock,
                                                       cycles, ratio=ratio, gains=LOCK_PAIR,
                                                       reference_step=(step_edge, STEP_UI / (ratio * F_REF)),
                                                       scale=scale)
    if ref_edges.size <= step_edge + 2:
        raise RunFailed(f"the run in lock holds {ref_edges.size} reference edges, the step comes at {step_edge}")

    # HOLD WINDOW
    # Lock figures before the step only, because the step would bias the mean reference period.
    figures = lock.lock_figures(out_edges, ref_edges[:step_edge], early[:step_edge], ratio,
                                hold_cycles=LOCKED_HOLD_CYCLES)
    failed = list(figures["failed"])
    used = figures["cycles"]
    first = used - LOCKED_HOLD_CYCLES
    phase = np.array(figures["phase"])
    trace = lock.read_trace(locked_folder / "loop_trace.txt")
    first_move = lock.first_update(trace, ref_edges)
    if first < first_move:
        failed.append(f"hold window starts at cycle {first}, before the logic's first update at {first_move}")
    hold = lock.hold_checks(trace, ref_edges, first, used, ratio, weight=HANDOVER["W_PRESET"])
    failed += hold["failed"]
    f_step = lock.largest_f_step(trace, ref_edges, first, used)
    locked_pair = scaled_pair(LOCK_PAIR, scale)
    bound = lock.pair_step(locked_pair["K_P"], locked_pair["K_I"])
    if f_step > bound:
        failed.append(f"F steps by {f_step:.3f} codes in the hold window, more than the lock pair's {bound:.3f}")
    signs = lock.sign_errors(trace, ref_edges, first, used)
    if signs:
        failed.append("F moved against the sampler's decision")
    correction = lock.correction_ui(phase, early[:used], first, used)
    if correction is None or not correction > 0:
        failed.append("the phase did not move back after the sampler's decisions")
    # A start off the transistor DCO's frequency shows as the integral part moving. Mean F
    # also holds the proportional path's share of the window's decisions, K_P for each
    # decision more on one side over 16 cycles, which grows with the gain scale (0.063
    # codes a decision at ss, N = 13) and says nothing of the match; it is printed only.
    f_drift = lock.mean_f(trace, ref_edges, first, used) - fine
    integral_drift = lock.mean_f(trace, ref_edges, first, used, column="integral") - fine
    if abs(integral_drift) > F_DRIFT_LIMIT:
        failed.append(f"the integral part of F moved {integral_drift:+.3f} codes from the start over the hold window")

    # STEP RESPONSE
    whole = lock.lock_figures(out_edges, ref_edges, early, ratio, hold_cycles=LOCKED_HOLD_CYCLES)
    trajectory = np.array(whole["phase"])
    write_phase(locked_folder / "phase.txt", trajectory)
    end = whole["cycles"]
    lock_point = float(np.mean(trajectory[first:used]))
    step = float(trajectory[step_edge] - lock_point)
    if not 0.5 * STEP_UI <= -step <= 1.5 * STEP_UI:
        failed.append(f"the phase moved {step:+.4f} UI at the step, not {-STEP_UI} UI")
    # The run ends a few cycles after the model's phase is back within half the step of its
    # final lock point, which the integral path has moved from the window's, so the end is
    # held to a quarter of the step, a correction of the right sign.
    back = float(np.mean(trajectory[end - SETTLE_MARGIN:end]) - lock_point)
    recovered = 1 - back / step if step else 0.0
    if not recovered >= RECOVERED_LEAST:
        failed.append(f"the phase came back by {recovered:.2f} of the step by the end of the step response, "
                      f"under {RECOVERED_LEAST}")

    # REPLAY AND THE MODEL'S JITTER
    model_start = time.process_time()
    measured = trajectory[RESET_EDGES:end]
    start_state = replay_start(ratio, band, fine, LOCK_PAIR, float(measured[0] - lock_point), fine, target_period,
                               measured.size, scale, step=(shift, STEP_UI))
    replayed = np.asarray(replay(parameters, start_state), dtype=float)
    write_phase(locked_folder / "replay.txt", replayed, first=RESET_EDGES)
    hold_edges, response_edges = slice(first - RESET_EDGES, used - RESET_EDGES), slice(shift, measured.size)
    step_error = lock.step_response_error_pct(measured, replayed, hold_edges, response_edges, STEP_UI)
    spread = step_error_spread(parameters, replay, start_state, measured, hold_edges, response_edges, STEP_UI)
    # without the step, on past the window for the model's long figure
    held = np.asarray(replay(parameters, dict(start_state, cycles=used - RESET_EDGES + MODEL_DJ_CYCLES, step_ui=0.0)),
                      dtype=float)
    model_window = lock.phase_pp_ps(held, first - RESET_EDGES, used - RESET_EDGES, ratio, F_REF)
    model_long = lock.phase_pp_ps(held, used - RESET_EDGES, held.size, ratio, F_REF)
    model_seconds = time.process_time() - model_start
    # The window holds only the limit cycle's fast part, so the DJ budget takes the model's
    # long window plus the model's shortfall against transistors over the same window.
    dj_long = lock.dj_with_model(figures["dj_pp_ps"], model_window, model_long)

    printed = {
        "locked_k_p": locked_pair["K_P"],
        "locked_k_i": round(locked_pair["K_I"], 4),
        "locked_start_code": code,
        "locked_start_frequency_ghz": round(1e-9 / period, 6),
        "locked_fine": round(fine, 3),
        "locked_fine_slope_mhz": round(slope / 1e6, 4),
        "locked_fine_settle_run": round(settle["fine_lock"], 3),
        "locked_f_drift_codes": round(f_drift, 4),
        "locked_integral_drift_codes": round(integral_drift, 4),
        "locked_lead_ui": round(lead, 4),
        "locked_initial_phase_ui": round(float(trajectory[0] - lock_point), 4),
        "locked_window_first": first,
        "locked_window_last": used - 1,
        "locked_step_edge": step_edge,
        "locked_step_ui": round(step, 4),
        "locked_step_end_ui": round(back, 4),
        "locked_step_recovered": round(recovered, 3),
        "locked_cycles": end,
        "locked_model_response_cycles": model_response,
        "locked_phase_pp_ui": round(float(np.ptp(phase[first:used])), 4),
        "locked_phase_pp_ps": round(lock.phase_pp_ps(phase, first, used, ratio, F_REF), 3),
        "locked_count_errors": hold["count_errors"],
        "locked_w_min": hold["w_min"],
        "locked_f_step_codes": round(f_step, 4),
        "locked_f_step_bound_codes": round(bound, 4),
        "locked_sign_errors": signs,
        "locked_correction_ui": round(float("nan") if correction is None else correction, 5),
        "dj_pp_ps": round(figures["dj_pp_ps"], 3),
        "ref_spur_dbc": round(figures["ref_spur_dbc"], 2),
        "dj_model_window_ps": round(model_window, 3),
        "dj_model_4096_ps": round(model_long, 3),
        "dj_long_ps": round(dj_long, 3),
        "step_error_pct": round(step_error, 2),
        "step_error_spread_low_pct": round(spread[0], 2),
        "step_error_spread_high_pct": round(spread[1], 2),
        "locked_cpu_s_per_cycle": round(seconds / cycles, 2),
        "lock_start_cpu_s": round(start.seconds - seconds_before, 1),
        "model_cpu_s": round(model_seconds, 1),
    }
    return {"failed": failed, "printed": printed, "seconds": seconds}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    parameters = blocks.measure(folder / "blocks", header, netlist, vdd, noise=True)
    model.check_parameters(parameters)
    run(folder / "lock", header, netlist, vdd, parameters, model.replay, ratio=ratio_from_environment(),
        block_cpu_s=block_cpu(folder / "blocks" / "blocks.json"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, ValueError, subprocess.CalledProcessError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
