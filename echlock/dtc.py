import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from echlock import blocks

ROOT = Path(__file__).resolve().parents[1]
SWEEP_DECK = ROOT / "benches" / "dtc.sp"
NOISE_DECK = ROOT / "benches" / "dtc_noise.sp"

BITS = 10
CODES = 1 << BITS
SEGMENT_BITS = 5
SEGMENTS = CODES >> SEGMENT_BITS

# REFERENCE AND CODE TIMING
# The reference runs at 250 MHz with a 50 % duty cycle, and the code changes 70 ps after
# its falling edge, as ref_clk's flops would change it. The longest delay (about 1.5 ns
# at ss) leaves over 2 ns of settling before the next rising edge.
PERIOD = 4e-9
HIGH = 2e-9
CODE_DELAY = 70e-12
CODE_EDGE = 20e-12
REFERENCE_EDGE = 10e-12
START = 3e-9           # the line settles from the supply ramp within 2 ns at ss
SETTLED = START - 1e-9
# A 3 ps step holds adjacent steps within about 0.03 ps of finer runs. The same deck stops
# with 'timestep too small' at the odd code change, and then runs again at the next step.
STEPS = [3e-12, 2.8e-12]

# NOISE
# Each node of the chain is held, with the node that drives it, at its voltages at
# NOISE_POINTS instants of its timed edge, from 5 % of the swing to mid-rail. The white
# density is read at NOISE_HIGH and the flicker coefficient from the density at NOISE_LOW.
NOISE_POINTS = 4
NOISE_START = 0.05
NOISE_LOW = 1e6
NOISE_HIGH = 1e9
FLICKER_BAND = (1e4, 125e6)

# The block bench's reduced sweep: the first and last code of every segment.
MODEL_CODES = sorted({code for segment in range(SEGMENTS)
                      for code in (segment << SEGMENT_BITS, ((segment + 1) << SEGMENT_BITS) - 1)})


# SCHEDULE

def edge_times(count, period=PERIOD, start=START):
    """Rising edges of the reference for count cycles."""
    return start + period * np.arange(count)


def reference_pwl(count, vdd, period=PERIOD, high=HIGH, start=START, edge=REFERENCE_EDGE):
    """PWL of the source behind the reference's inverter, so inverted: it falls at each timed edge."""
    corners = [(0.0, vdd)]
    for rise in edge_times(count, period, start):
        corners += [(rise - edge / 2, vdd), (rise + edge / 2, 0.0),
                    (rise + high - edge / 2, 0.0), (rise + high + edge / 2, vdd)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in corners)


def code_pwls(codes, vdd, period=PERIOD, high=HIGH, start=START):
    """One PWL a code bit; code k holds through rising edge k and changes after the falling edge before it."""
    codes = np.asarray(codes, dtype=int)
    if codes.ndim != 1 or codes.size == 0 or np.any((codes < 0) | (codes >= CODES)):
        raise ValueError(f"codes must be a non-empty list within 0 to {CODES - 1}")
    changes = edge_times(codes.size, period, start) - period + high + CODE_DELAY
    pwls = []
    for bit in range(BITS):
        levels = (codes >> bit) & 1
        corners = [(0.0, vdd * levels[0])]
        for index in range(1, codes.size):
            if levels[index] != levels[index - 1]:
                t = changes[index]
                corners += [(t - CODE_EDGE / 2, vdd * levels[index - 1]), (t + CODE_EDGE / 2, vdd * levels[index])]
        pwls.append(" ".join(f"{t:.6e} {v:.4f}" for t, v in corners))
    return pwls


def stop_time(count, period=PERIOD, start=START):
    return start + period * count


# RAW FILES

def read_raw(path):
    """Vectors of an ngspice binary rawfile of real vectors, by name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary rawfile")
    lines = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1].split()
        start = lines.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: garbled header") from None
    if "complex" in flags:
        raise ValueError(f"{path}: complex vectors")
    names = [line.split()[1] for line in lines[start:start + count]]
    if len(names) != count:
        raise ValueError(f"{path}: variable list does not match its count")
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != points * count:
        raise ValueError(f"{path}: {values.size} values, expected {points * count}")
    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def distinct_times(table):
    """The table without repeated time points, which ngspice writes at the stop time.

    Time that runs backwards is garbled and fails.
    """
    steps = np.diff(table["time"])
    if np.any(steps < 0):
        raise ValueError("time runs backwards in the record")
    keep = np.concatenate(([True], steps > 0))
    return {name: values[keep] for name, values in table.items()}


# EDGES AND DELAYS

def rising_edges(t, v, vdd):
    return blocks.cubic_crossings(t, v, vdd / 2, "rise")


def cycle_delays(inputs, outputs, stop):
    """Delay from each input edge to the one output edge before the next input edge (or stop).

    A cycle with no output edge or with more than one fails, so a glitch from a code
    change or a missed edge never passes as a delay.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size == 0:
        raise ValueError("no input edges")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("input edges are not strictly increasing")
    if outputs.size and outputs[0] < inputs[0]:
        raise ValueError(f"an output edge at {outputs[0]:.4e} s comes before the first input edge")
    bounds = np.append(inputs[1:], stop)
    delays = []
    for index, (begin, end) in enumerate(zip(inputs, bounds)):
        inside = outputs[(outputs >= begin) & (outputs < end)]
        if inside.size != 1:
            raise ValueError(f"cycle {index} at {begin:.4e} s has {inside.size} output edges, not one")
        delays.append(inside[0] - begin)
    return np.array(delays)


def codes_at(t, code, instants):
    """The code that the sources hold at each instant, from the weighted sum of the bits."""
    values = np.interp(instants, t, code)
    rounded = np.rint(values)
    if np.any(np.abs(values - rounded) > 0.01) or np.any((rounded < 0) | (rounded >= CODES)):
        raise ValueError("the code bits are not settled at a reference edge")
    return rounded.astype(int)


def cycle_energy(t, current, vdd, starts, stops):
    """Energy drawn from a supply of vdd in each window; current is the source's branch current."""
    energies = []
    for start, stop in zip(starts, stops):
        if not (t[0] <= start < stop <= t[-1]):
            raise ValueError(f"window [{start:.4e}, {stop:.4e}] lies outside the record")
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
        # ngspice's source current flows into its positive node, so drawn current is negative
        energies.append(-vdd * float(np.trapezoid(values, times)))
    return np.array(energies)


# LINEARITY

def fundamental(values):
    """Amplitude of the first harmonic of values taken as one period."""
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise ValueError("a harmonic needs three values or more")
    phases = 2 * np.pi * np.arange(values.size) / values.size
    return float(2 / values.size * abs(np.sum(values * np.exp(-1j * phases))))


def linearity(codes, delays):
    """Gain, INL and segment table from delays at codes (seconds).

    The raw INL is the residual of a least-squares straight line. The segment table holds
    the mean of that residual over each segment's codes (segment = code >> 5), and the INL
    after it is what is left. Step and monotonic look at adjacent codes only, so they
    need every code.
    """
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.ndim != 1:
        raise ValueError("codes and delays must be 1-D and of one length")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("codes must rise strictly")
    if not np.all(np.isfinite(delays)):
        raise ValueError("a delay is not finite")
    segments = codes >> SEGMENT_BITS
    if set(segments) != set(range(SEGMENTS)) or np.any(np.bincount(segments) < 2):
        raise ValueError("every segment needs two codes or more")

    gain, offset = np.polyfit(codes, delays, 1)
    raw = delays - (offset + gain * codes)
    table = np.array([raw[segments == segment].mean() for segment in range(SEGMENTS)])
    corrected = raw - table[segments]
    figures = {
        "gain_s": float(gain),
        "offset_s": float(offset),
        "inl_raw_s": float(np.max(np.abs(raw))),
        "inl_s": float(np.max(np.abs(corrected))),
        "segment_offsets_s": table.tolist(),
        "inl_raw_table_s": raw.tolist(),
        "inl_table_s": corrected.tolist(),
    }
    if codes.size == CODES:
        steps = np.diff(delays)
        figures.update({
            "range_s": float(delays[-1] - delays[0]),
            "step_s": float(np.max(steps)),
            "step_least_s": float(np.min(steps)),
            "monotonic": int(np.all(steps > 0)),
            "fundamental_s": fundamental(corrected),
            "fundamental_raw_s": fundamental(raw),
        })
    return figures


def switch_errors(codes, delays, table):
    """Each switched edge's delay less the static table's delay at its code."""
    codes = np.asarray(codes, dtype=int)
    table = np.asarray(table, dtype=float)
    if table.size != CODES:
        raise ValueError(f"the static table holds {table.size} codes, not {CODES}")
    if np.any((codes < 0) | (codes >= CODES)):
        raise ValueError("a switched code lies outside the table")
    return np.asarray(delays, dtype=float) - table[codes]


# SWITCHING SCHEDULES

def half_period_codes(first, codes_per_period, cycles):
    """Codes a half DCO period apart, alternating every cycle (alpha = 1/2)."""
    return [first + (codes_per_period // 2) * (cycle % 2) for cycle in range(cycles)]


def ramp_codes(first, codes_per_period, cycles):
    """Codes rising by a 64th of a DCO period a cycle."""
    return [first + round(cycle * codes_per_period / 64) for cycle in range(cycles)]


# NOISE

RAMP = "ramp"


def chain(netlist):
    """(node, driving node, edge) of the timed path from ref_in to ref_out in the dtc subcircuit.

    The first node is the ramp, which the reference's inverter drives. Each later stage
    is the PMOS whose gate is the node before and whose source is vdd. The reference
    rises, so the edges alternate from a fall at the ramp.
    """
    body = re.search(r"(?ms)^\.subckt\s+dtc\b.*?^\.ends", netlist)
    if not body:
        raise ValueError("no dtc subcircuit in the netlist")
    stages = {}
    for line in body[0].splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][:1].upper() == "N" and fields[5].startswith("pmos") and fields[3] == "vdd":
            stages.setdefault(fields[2], []).append(fields[1])
    if RAMP not in stages.get("ref_in", []):
        raise ValueError(f"ref_in drives no {RAMP} node")
    nodes, node = [(RAMP, "ref_in", "fall")], RAMP
    while node != "ref_out":
        following = stages.get(node, [])
        if len(following) != 1:
            raise ValueError(f"node {node} drives {len(following)} chain stages, not one")
        nodes.append((following[0], node, "fall" if len(nodes) % 2 == 0 else "rise"))
        node = following[0]
        if len(nodes) > 1000:
            raise ValueError("the chain does not reach ref_out")
    return nodes


def node_jitter(start, cross, white, flicker_low, current):
    """Timing noise (s rms) that one node adds to its edge, from its noise at bias points.

    white and flicker_low are current densities (A^2/Hz) at NOISE_HIGH and NOISE_LOW at
    points spread evenly from start to cross. A charge q on the node before its crossing
    moves the crossing by q over the current that discharges it there. White noise adds
    S/2 per second of the window; flicker is taken as constant over the window, with the
    coefficient K = (S_low - S_white) f_low integrated over FLICKER_BAND.
    """
    white = np.asarray(white, dtype=float)
    flicker_low = np.asarray(flicker_low, dtype=float)
    if not cross > start:
        raise ValueError("the crossing must come after the edge's start")
    if white.size == 0 or white.shape != flicker_low.shape:
        raise ValueError("white and low-frequency densities must pair up")
    if np.any(white <= 0) or np.any(flicker_low <= 0) or not current > 0:
        raise ValueError("a noise density or the node current is not positive")
    width = (cross - start) / white.size
    charge_white = np.sum(white / 2) * width
    coefficient = np.clip(flicker_low - white, 0.0, None) * NOISE_LOW
    charge_flicker = (np.sum(np.sqrt(coefficient)) * width) ** 2 * math.log(FLICKER_BAND[1] / FLICKER_BAND[0])
    return math.sqrt(charge_white + charge_flicker) / current


def parse_noise(log, nodes, points=NOISE_POINTS):
    """Per node: start, crossing, current and the densities echoed by the noise deck."""
    found = {}
    for index, _ in enumerate(nodes):
        times = re.findall(rf"(?m)^dtc_noise_times {index} (\S+) (\S+)\s*$", log)
        currents = re.findall(rf"(?m)^dtc_noise_current {index} (\S+)\s*$", log)
        rows = re.findall(rf"(?m)^dtc_noise_point {index} (\d+) (\S+) (\S+)\s*$", log)
        if len(times) != 1 or len(currents) != 1 or len(rows) != points:
            raise ValueError(f"node {index}: {len(times)} edge, {len(currents)} current and "
                             f"{len(rows)} noise lines echoed")
        try:
            start, cross, current = float(times[0][0]), float(times[0][1]), float(currents[0])
            table = sorted((int(point), float(low), float(high)) for point, low, high in rows)
        except ValueError:
            raise ValueError(f"node {index}: a noise figure is not a number") from None
        if [row[0] for row in table] != list(range(points)):
            raise ValueError(f"node {index}: noise points are not 0 to {points - 1}")
        if min(start, cross) <= 0:
            raise ValueError(f"node {index}: its edge was not found")
        found[index] = {"start": start, "cross": cross, "current": abs(current),
                        "low": [row[1] ** 2 for row in table], "high": [row[2] ** 2 for row in table]}
    return found


def chain_jitter(found, nodes):
    """Timing noise of the whole edge (s rms) and each node's part, the nodes taken as independent."""
    parts = [node_jitter(found[index]["start"], found[index]["cross"], found[index]["high"],
                         found[index]["low"], found[index]["current"]) for index in range(len(nodes))]
    return math.sqrt(sum(part ** 2 for part in parts)), parts


# DECKS

def node_path(node):
    return node if node in ("ref_in", "ref_out") else f"xdtc.{node}"


def noise_deck(nodes, vdd, after):
    """Hold sources and control lines of the noise deck for the chain's nodes.

    Every node of the chain and every node that drives one gets a hold: a source behind
    1e12 ohm in the transient, closed to 1 mohm to set a bias point, and a 1 V/A sense
    of its current. For each node the deck echoes its edge's start and crossing, its
    noise densities at the points between them, and the current that moves it at the
    crossing.

    The node after the one measured is held too. Left free, it and the stages after it
    sit near their trip points, and the operating point failed to converge there.
    ref_in is held at every point, because the source behind it sits at its level of
    time 0 in an operating point, and the comparator's NAND takes ref_in as its enable.
    """
    held = sorted({node for node, _, _ in nodes} | {driver for _, driver, _ in nodes})
    number_of = {node: number for number, node in enumerate(held)}
    holds = []
    for node, number in number_of.items():
        holds += [f"vh{number} h{number} 0 dc 0",
                  f"rh{number} h{number} {node_path(node)} 1e12 noisy=0",
                  f"hs{number} s{number} 0 vh{number} 1"]

    lines = [f"alter vdtc_dc dc = {vdd:.4f}", f"alter vtop_dc dc = {vdd:.4f}"]
    for index, (node, driver, edge) in enumerate(nodes):
        path, source = node_path(node), node_path(driver)
        start_level = (1 - NOISE_START) * vdd if edge == "fall" else NOISE_START * vdd
        lines += [
            "setplot $tran_plot",
            "let ts = -1",
            "let tc = -1",
            f"meas tran ts when v({path})={start_level:.5f} {edge}=1 td={after:.4e}",
            f"meas tran tc when v({path})={vdd / 2:.5f} {edge}=1 td={after:.4e}",
            f"echo dtc_noise_times {index} $&ts $&tc",
        ]
        hold, drive = number_of[node], number_of[driver]
        after_node = nodes[index + 1][0] if index + 1 < len(nodes) else None
        for point in range(NOISE_POINTS + 1):
            share = (point + 0.5) / NOISE_POINTS if point < NOISE_POINTS else 1.0
            lines += [
                "setplot $tran_plot",
                f"let at = ts + {share:.4f}*(tc - ts)",
                "let vn = -1",
                "let vd = -1",
                f"meas tran vn find v({path}) at=$&at",
                f"meas tran vd find v({source}) at=$&at",
                "set vn_v = $&vn",
                "set vd_v = $&vd",
                f"alter vh{hold} dc = $vn_v",
                f"alter vh{drive} dc = $vd_v",
                f"alter rh{hold} = 1e-3",
                f"alter rh{drive} = 1e-3",
            ]
            if "ref_in" not in (node, driver):
                lines += [
                    "let vr = -1",
                    "meas tran vr find v(ref_in) at=$&at",
                    "set vr_v = $&vr",
                    f"alter vh{number_of['ref_in']} dc = $vr_v",
                    f"alter rh{number_of['ref_in']} = 1e-3",
                ]
            if after_node:
                lines += [
                    "let va = -1",
                    f"meas tran va find v({node_path(after_node)}) at=$&at",
                    "set va_v = $&va",
                    f"alter vh{number_of[after_node]} dc = $va_v",
                    f"alter rh{number_of[after_node]} = 1e-3",
                ]
            if point < NOISE_POINTS:
                lines += [
                    f"noise v(s{hold}) vac dec 3 {NOISE_LOW:.1e} {NOISE_HIGH:.1e} 1",
                    "destroy $curplot",
                    "let low = onoise_spectrum[0]",
                    "let high = onoise_spectrum[length(onoise_spectrum)-1]",
                    f"echo dtc_noise_point {index} {point} $&low $&high",
                    "destroy $curplot",
                ]
            else:
                lines += [
                    "op",
                    f"let current = i(vh{hold})",
                    f"echo dtc_noise_current {index} $&current",
                    "destroy $curplot",
                ]
            lines += [f"alter rh{hold} = 1e12", f"alter rh{drive} = 1e12"]
            if "ref_in" not in (node, driver):
                lines.append(f"alter rh{number_of['ref_in']} = 1e12")
            if after_node:
                lines.append(f"alter rh{number_of[after_node]} = 1e12")
    return "\n".join(holds), "\n".join(lines)


# RUNS

def run_sweep(folder, header, netlist, vdd, codes, name="sweep"):
    """One transient through codes, one reference cycle each; delays, the codes read back and energies."""
    codes = [int(code) for code in codes]
    stop = stop_time(len(codes))
    values = {"HEADER": header, "NETLIST": netlist, "NAME": name, "STOP": f"{stop:.6e}",
              "REFERENCE": reference_pwl(len(codes), vdd)}
    values.update({f"CODE{bit}": pwl for bit, pwl in enumerate(code_pwls(codes, vdd))})
    seconds = 0.0
    for attempt, step in enumerate(STEPS):
        values["STEP"] = f"{step:.3e}"
        try:
            seconds += blocks.ngspice(folder, blocks.fill(SWEEP_DECK, values), name, f"{name}_done")
            break
        except blocks.RunFailed as error:
            seconds += error.cpu_s
            if "Timestep too small" not in str(error) or attempt == len(STEPS) - 1:
                raise blocks.RunFailed(str(error), seconds) from None
    log = (Path(folder) / f"{name}.log").read_text()
    if blocks.echoed(log, name, ["last"])["last"] < stop - 1e-12:
        raise blocks.RunFailed(f"{name} stopped short of {stop:.4e} s", seconds)
    table = read_raw(Path(folder) / f"{name}.raw")
    missing = {"time", "v(ref_in)", "v(ref_out)", "code", "i(vdtc)"} - set(table)
    if missing:
        raise ValueError(f"{name}.raw lacks {sorted(missing)}")
    table = distinct_times(table)
    t = table["time"]
    inputs = rising_edges(t, table["v(ref_in)"], vdd)
    if inputs.size != len(codes):
        raise ValueError(f"{name}: {inputs.size} reference edges for {len(codes)} codes")
    # The supplies' ramp from 0 V can raise ref_out once before the line settles, so edges
    # before SETTLED are left out; an edge between SETTLED and the first reference edge fails.
    outputs = rising_edges(t, table["v(ref_out)"], vdd)
    delays = cycle_delays(inputs, outputs[outputs > SETTLED], stop)
    read = codes_at(t, table["code"], inputs)
    if list(read) != codes:
        first = int(np.argmax(read != np.array(codes)))
        raise ValueError(f"{name}: cycle {first} holds code {read[first]}, not {codes[first]}")
    energies = cycle_energy(t, table["i(vdtc)"], vdd, inputs, np.append(inputs[1:], t[-1]))
    return {"codes": codes, "delays_s": delays.tolist(), "energies_j": energies.tolist(), "cpu_s": seconds,
            "step_s": step}


def run_noise(folder, header, netlist, vdd, longest=True):
    """Timing noise of the rising edge at code 1023 (longest) or code 0 from the noise deck."""
    nodes = chain(Path(netlist).read_text())
    after = START - PERIOD / 4
    holds, control = noise_deck(nodes, vdd, after)
    stop = START + PERIOD / 2
    values = {"HEADER": header, "NETLIST": netlist, "STEP": f"{STEPS[0]:.3e}", "STOP": f"{stop:.6e}",
              "REFERENCE": reference_pwl(1, vdd), "HOLDS": holds, "CONTROL": control,
              "CODE": 1 if longest else 0}
    seconds = blocks.ngspice(folder, blocks.fill(NOISE_DECK, values), "dtc_noise", "dtc_noise_done")
    log = (Path(folder) / "dtc_noise.log").read_text()
    if blocks.echoed(log, "dtc_noise", ["last"])["last"] < stop - 1e-12:
        raise blocks.RunFailed(f"the noise deck's transient stopped short of {stop:.4e} s", seconds)
    found = parse_noise(log, nodes)
    total, parts = chain_jitter(found, nodes)
    return {"jitter_s": total, "nodes": [node for node, _, _ in nodes], "parts_s": parts, "cpu_s": seconds}


def parameters(folder, header, netlist, vdd):
    """The DTC's figures for the model at the corner of header and netlist.

    Runs the first and last code of every segment (64 reference cycles) in one
    transient beside the noise deck. The gain and the segment table come from those
    codes alone, so the INL table holds those codes only; the bench's full sweep is the
    reference for the within-segment INL.
    """
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep_run = pool.submit(run_sweep, folder / "sweep", header, netlist, vdd, MODEL_CODES)
        noise_run = pool.submit(run_noise, folder / "noise", header, netlist, vdd)
        sweep, noise = sweep_run.result(), noise_run.result()
    figures = linearity(sweep["codes"], sweep["delays_s"])
    return {
        "gain_s": figures["gain_s"],
        "delay0_s": sweep["delays_s"][0],
        "segment_offsets_s": figures["segment_offsets_s"],
        "inl_codes": sweep["codes"],
        "inl_s": figures["inl_table_s"],
        "jitter_s": noise["jitter_s"],
        "cpu_s": sweep["cpu_s"] + noise["cpu_s"],
    }
