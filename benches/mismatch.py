import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402
from echlock import blocks, tuning  # noqa: E402

SEEDS = range(1, 9)
SIGMA_V = 0.025
BLOCKS = ("bias", "dco")    # the subcircuits that the dco deck calls
MAX_JOBS = 4                # ngspice processes at once, as the dco bench's workers, so that the bench
                            # beside the lock runs leaves the machine unloaded; MISMATCH_JOBS sets another count
WHOLE_PARTS = 3             # runs a seed for the whole table

# CARRIES
# Bit b of the band bank is 2^b unit cells, each drawn with sigma / sqrt(2^b), so the
# capacitance error of the step over a carry of bit b grows as the root of the
# 2^(b+1) - 1 units that switch there. Every carry of one bit switches the same devices,
# and the error in overlap is about the same at each of them, because the band step and
# the fine span both scale with the square of the frequency. The overlap without
# mismatch rises from 44 % at the bottom of the bank to 55 % at the top (dco bench at
# tt), so for each bit the lowest carry, 2^b - 1 to 2^b, is the first to show it.

# A positive delvtrand raises the drain current of either device type, so it lowers
# |Vth| (one-device DC run on the tt card at 25 mV). The sign does not matter for a
# zero-mean draw.
OFFSET = "delvtrand"

# Every seed gets its own probe of bands 0 and 127, because the offsets move the whole
# table by up to 12 % (band 0 of seed 2 at 1.598 GHz against 1.808 GHz without them),
# far beyond the dco bench's probe margin.


# NETLIST WITH OFFSETS

def code_of(line):
    """A line without its inline comment."""
    match = re.search(r";|(?<=\s)\$|//", line)
    return line[:match.start()] if match else line


def statements(text):
    """The netlist as statements, each a list of lines: a first line with its + lines.

    Comment and blank lines stand alone. A + line joins the last statement that is
    not a comment, as ngspice reads it.
    """
    groups, last = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if line.startswith("+"):
            if last is None:
                raise ValueError(f"line {number}: a continuation with no statement before it")
            groups[last].append(line)
        else:
            groups.append([line])
            if stripped and not stripped.startswith("*"):
                last = len(groups) - 1
    return groups


def words(statement):
    return " ".join(code_of(line).lstrip("+") for line in statement).split()


def with_offset(statement, value):
    """The device statement with the offset added to its last line, before any comment."""
    if any(word.lower().startswith(OFFSET + "=") for word in words(statement)):
        raise ValueError(f"{words(statement)[0]} already carries {OFFSET}")
    last = statement[-1]
    code = code_of(last).rstrip()
    return statement[:-1] + [f"{code} {OFFSET}={value * 1e3:.4f}m{last[len(code):]}"]


def multiplier(statement):
    """The device's m, 1 when it has none."""
    values = [word.split("=", 1)[1] for word in words(statement) if word.lower().startswith("m=")]
    if not values:
        return 1
    try:
        m = int(values[-1])
    except ValueError:
        raise ValueError(f"{words(statement)[0]} has m={values[-1]}, not a whole number") from None
    if m < 1:
        raise ValueError(f"{words(statement)[0]} has m={m}")
    return m


def renamed(statement, old, new):
    """An instance statement calling subcircuit new in place of old."""
    for index in range(len(statement) - 1, -1, -1):
        code = code_of(statement[index])
        found = [match for match in re.finditer(r"\S+", code) if match[0].lower() == old]
        if found:
            line = statement[index]
            return statement[:index] + [line[:found[-1].start()] + new + line[found[-1].end():]] + statement[index + 1:]
    raise ValueError(f"{old} is not in {' '.join(statement)}")


def offset_netlist(text, seed, sigma=SIGMA_V, blocks=None):
    """The netlist with a threshold offset from a Gaussian on every transistor instance.

    Every subcircuit called more than once is copied under a new name for each call,
    so that each transistor instance gets its own draw. The subcircuits that no other
    subcircuit calls keep their names and are taken as called once, as the deck does.
    A device with m > 1 stands for m unit transistors in parallel, each with its own
    offset of the full sigma. To first order they act as one device with the mean of
    those offsets, so it gets one draw of sigma / sqrt(m). A device of many fins is one
    transistor and gets one draw of the full sigma, although its offset averages over
    its area in silicon. With blocks given, only those subcircuits and what they call
    are written out.
    """
    rng = np.random.default_rng(seed)
    top, definitions, inside = [], {}, None
    for statement in statements(text):
        first = words(statement)[:2]
        keyword = first[0].lower() if first else ""
        if keyword == ".subckt":
            if inside is not None or len(first) < 2:
                raise ValueError(f"a nested or unnamed subcircuit at {statement[0]!r}")
            inside = first[1].lower()
            if inside in definitions:
                raise ValueError(f"subcircuit {inside} is defined twice")
            definitions[inside] = [statement]
        elif inside is not None:
            definitions[inside].append(statement)
            if keyword == ".ends":
                inside = None
        else:
            if keyword.startswith("n") or keyword.startswith("x"):
                raise ValueError(f"{first[0]} lies outside every subcircuit")
            top.append(statement)
    if inside is not None:
        raise ValueError(f"subcircuit {inside} has no .ends")

    def callee(statement):
        names = [word.lower() for word in words(statement)[1:] if "=" not in word]
        return names[-1] if names and names[-1] in definitions else None

    called = {callee(statement) for body in definitions.values() for statement in body
              if words(statement) and words(statement)[0].lower().startswith("x")}
    copies, devices = {}, 0
    out = [line for statement in top for line in statement]
    roots = [name for name in definitions if name not in called]
    if blocks is not None:
        unknown = [name for name in blocks if name.lower() not in roots]
        if unknown:
            raise ValueError(f"{', '.join(unknown)} is not a subcircuit that no other one calls")
        roots = [name.lower() for name in blocks]
    queue = [(name, name) for name in roots]
    while queue:
        name, new_name = queue.pop(0)
        for statement in definitions[name]:
            first = words(statement)[0].lower() if words(statement) else ""
            if first == ".subckt":
                statement = [re.sub(r"^(\s*\S+\s+)\S+", lambda match: match[1] + new_name, statement[0], count=1)] + statement[1:]
            elif first.startswith("n"):
                statement = with_offset(statement, rng.normal(0.0, sigma / np.sqrt(multiplier(statement))))
                devices += 1
            elif first.startswith("x") and callee(statement):
                child = callee(statement)
                copies[child] = copies.get(child, 0) + 1
                queue.append((child, f"{child}_u{copies[child]}"))
                statement = renamed(statement, child, queue[-1][1])
            out += statement
    return "\n".join(out) + "\n", devices


# BENCH

def carry_bands():
    """Lower band of the lowest carry of every band bit."""
    return [(1 << bit) - 1 for bit in range(dco.BAND_BITS)]


def job_count():
    text = os.environ.get("MISMATCH_JOBS")
    if text is None:
        return min(MAX_JOBS, os.cpu_count() or 1)
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"MISMATCH_JOBS is {text!r}, not a whole number") from None
    if count < 1:
        raise ValueError(f"MISMATCH_JOBS is {count}")
    return count


def seed_summary(figures):
    """Least overlap of one seed's pairs, its band, and the count of steps that do not rise."""
    band = min(figures, key=lambda pair: figures[pair]["overlap_pct"])
    falling = sum(1 for values in figures.values() if values["step_hz"] <= 0)
    return {"overlap_min_pct": figures[band]["overlap_pct"], "overlap_min_band": band, "steps_falling": falling}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole-table", action="store_true",
                        help="every band at fine 0 and the top code, to check the choice of carries")
    whole = parser.parse_args(argv).whole_table
    began = time.monotonic()
    try:
        folder, header, netlist, vdd = dco.environment()
        jobs = job_count()
        text = Path(netlist).read_text()
        bands = list(range(dco.BANDS - 1)) if whole else carry_bands()
        folders, devices = {}, set()
        for seed in SEEDS:
            seed_folder = folder / f"seed{seed}"
            seed_folder.mkdir(parents=True, exist_ok=True)
            offsets, count = offset_netlist(text, seed, blocks=BLOCKS)
            devices.add(count)
            (seed_folder / "cells.spice").write_text(offsets)
            folders[seed] = seed_folder

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {seed: pool.submit(dco.probe_bounds, folders[seed] / "probe", header,
                                         folders[seed] / "cells.spice", vdd)
                       for seed in SEEDS}
            probes = {seed: future.result() for seed, future in futures.items()}
            plans = {seed: dco.split(dco.table_points(sweep=False), WHOLE_PARTS, probes[seed][0]) if whole
                     else [dco.pair_points(bands)] for seed in SEEDS}
            futures = {(seed, part): pool.submit(dco.run_worker, folders[seed] / f"part{part}", header,
                                                 folders[seed] / "cells.spice", vdd, points, probes[seed][0])
                       for seed in SEEDS for part, points in enumerate(plans[seed])}
            results = {job: future.result() for job, future in futures.items()}

        pairs = {}
        for seed in SEEDS:
            points = [point for plan in plans[seed] for point in plan]
            frequencies = np.concatenate([results[(seed, part)][0] for part in range(len(plans[seed]))])
            pairs[seed] = dco.pair_figures(points, frequencies, bands)
        figures = {seed: seed_summary(pairs[seed]) for seed in SEEDS}
    except (blocks.RunFailed, ValueError, OSError) as error:
        print(f"mismatch bench: {error}", file=sys.stderr)
        return 1

    for seed in SEEDS:
        (folders[seed] / "pairs.txt").write_text(
            "band overlap_pct span_over_step span_hz step_hz\n" + "".join(
                f"{band} {values['overlap_pct']:.6f} {values['span_over_step']:.6f} {values['span_hz']:.6e} "
                f"{values['step_hz']:.6e}\n" for band, values in pairs[seed].items()))

    worst = min(SEEDS, key=lambda seed: figures[seed]["overlap_min_pct"])
    print(f"overlap_min_pct = {figures[worst]['overlap_min_pct']:.6g}")
    print(f"worst_seed = {worst}")
    print(f"worst_band = {figures[worst]['overlap_min_band']}")
    for seed in SEEDS:
        print(f"seed{seed}_overlap_min_pct = {figures[seed]['overlap_min_pct']:.6g}")
        print(f"seed{seed}_overlap_min_band = {figures[seed]['overlap_min_band']}")
        print(f"seed{seed}_steps_falling = {figures[seed]['steps_falling']}")
    cpu = sum(probe[1] for probe in probes.values()) + sum(result[1] for result in results.values())
    print(f"# {OFFSET} from a Gaussian of {SIGMA_V * 1e3:g} mV one sigma on each of "
          f"{', '.join(str(count) for count in sorted(devices))} transistor instances of {' and '.join(BLOCKS)} "
          f"(the deck's tap loads carry none), seeds {SEEDS[0]} to {SEEDS[-1]}")
    if whole:
        print(f"# bands run: every band at fine 0 and {dco.FINE_TOP}")
    else:
        print(f"# bands run: {', '.join(f'{band}/{band + 1}' for band in bands)}, the lowest carry of each band "
              f"bit, at fine 0 and {dco.FINE_TOP} below the carry and at fine 0 above it")
    print(f"# worst overlap at bands {figures[worst]['overlap_min_band']}/{figures[worst]['overlap_min_band'] + 1} "
          f"of seed {worst}; {len(probes)} probes and {len(results)} ngspice runs, {jobs} at once, "
          f"{cpu:.0f} s of CPU, {time.monotonic() - began:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
