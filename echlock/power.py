import math
import re

import numpy as np

from echlock import waves

BLOCKS = ("bias", "dco", "sampler", "dtc", "counter", "outbuf")
SUPPLY_RAMP = "pwl(0 0 20p {vdd})"   # as the loop deck's own supply


# SUPPLIES

def split_supplies(text, top="echlock_analog", name="echlock_power", blocks=BLOCKS):
    """The analog top of text with each block on its own supply source, as subcircuit name.

    Each block instance takes vdd as its first node in the top. That node becomes
    vdd_BLOCK, fed by vsupply_BLOCK from vss with the deck's supply ramp, and the top's
    own vdd port is left unconnected, so that every supply current inside the top is
    one block's. Returns the subcircuit text and the wrdata probes of each block's
    supply voltage and source current.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    opens = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{top}\s", line)]
    if len(opens) != 1:
        raise ValueError(f"{len(opens)} definitions of subcircuit {top}, needs 1")
    first = opens[0]
    closes = [index for index in range(first + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[index])]
    if not closes:
        raise ValueError(f"subcircuit {top} has no .ends")
    last = closes[0]
    ports = lines[first].split()[2:]
    if "vdd" not in ports or "vss" not in ports:
        raise ValueError(f"subcircuit {top} has no vdd or vss port")

    body, found = [], []
    for line in lines[first + 1:last]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            body.append(line)
            continue
        if any(mark in line for mark in ";$"):
            raise ValueError(f"inline comment in {top}: {line[:60]}")
        instance = fields[0].lower()
        block = instance[1:] if instance.startswith("x") else None
        if block in blocks:
            if fields[-1] != block:
                raise ValueError(f"instance {fields[0]} of {top} is a {fields[-1]}, not a {block}")
            if fields[1] != "vdd":
                raise ValueError(f"instance {fields[0]} of {top} takes {fields[1]} as its supply, not vdd")
            fields[1] = f"vdd_{block}"
            found.append(block)
        if "vdd" in fields[1:]:
            raise ValueError(f"{fields[0]} of {top} draws on vdd outside the blocks' supplies")
        body.append(" ".join(fields))
    missing = [block for block in blocks if found.count(block) != 1]
    if missing:
        raise ValueError(f"blocks {missing} are not each instantiated once in {top}")

    sources = [f"vsupply_{block} vdd_{block} vss {SUPPLY_RAMP}" for block in blocks]
    subckt = "\n".join([f".subckt {name} {' '.join(ports)}", "", "* SUPPLIES", *sources, *body, f".ends {name}"])
    probes = {block: (f"v(xanalog.vdd_{block})", f"i(v.xanalog.vsupply_{block})") for block in blocks}
    return subckt + "\n", probes


# POWER

def window(ref_edges, first, cycles):
    """Start and end (s) of reference cycles first to first + cycles - 1, at the measured rising edges."""
    edges = np.asarray(ref_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("reference edges must be finite and strictly increasing")
    for value, least in ((first, 0), (cycles, 1)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
            raise ValueError(f"window needs integer first >= 0 and cycles >= 1, not {first!r} and {cycles!r}")
    if edges.size < first + cycles + 1:
        raise ValueError(f"{edges.size} reference edges, the window of {cycles} cycles from cycle {first} "
                         f"needs {first + cycles + 1}")
    return float(edges[first]), float(edges[first + cycles])


def average_power_mw(time, voltage, current, start, stop):
    """Power that a supply source delivers, averaged over start to stop, in mW.

    current is the source's branch current as ngspice writes it, positive into the
    positive terminal, so a source that feeds its block reads negative. The product
    v * i is integrated by the trapezoid rule between the recorded points, with both
    ends of the window interpolated.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.size < 2 or voltage.shape != time.shape or current.shape != time.shape:
        raise ValueError("time, voltage and current must be 1-D waveforms of one length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("the waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise ValueError(f"window {start!r} to {stop!r} is not usable")
    if not time[0] <= start or not stop <= time[-1]:
        raise ValueError(f"the waveform from {time[0]:.4e} to {time[-1]:.4e} s does not cover the window "
                         f"{start:.4e} to {stop:.4e} s")

    average = waves.mean_over(time, -voltage * current, start, stop) * 1e3
    if not average > 0:
        raise ValueError(f"the source delivers {average:.4g} mW: its current has the wrong sign or its block draws none")
    return average


def supply_powers(table, probes, start, stop):
    """Each block's average supply power (mW) over start to stop, from a wrdata table and its probes."""
    if "time" not in table:
        raise ValueError("the supply table has no time column")
    powers = {}
    for block, (voltage, current) in probes.items():
        for column in (voltage, current):
            if column not in table:
                raise ValueError(f"the supply table has no column {column} for {block}")
        try:
            powers[block] = average_power_mw(table["time"], table[voltage], table[current], start, stop)
        except ValueError as error:
            raise ValueError(f"{block}: {error}") from None
    return powers
