import math
import os
import re
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

# ngspice writes the time point it has reached ("Reference value") to its log about every
# 0.25 s of CPU, and the deck beside the log gives the stop time. The lines go to stderr,
# so that the command's own output and figures stay as they are.
EVERY_S = 45
ACTIVE_S = 90           # a log unchanged for longer is taken as finished
TAIL_BYTES = 8192
LONGEST_S = 1e-3        # no transient here runs this long, so a larger value is a noise sweep's frequency
CLOSING = re.compile(r"ngspice-\d+ done|Simulation executed from \.control section")
GENERIC_LOGS = {"ngspice", "run"}

REACHED = re.compile(r"Reference value\s*:\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*[\r\n]")
TRAN = re.compile(r"(?mi)^[ \t]*\.?tran[ \t]+(\S+)[ \t]+(\S+)")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}


def spice_number(text):
    """A SPICE number with its scale suffix, or None."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        return None
    value = float(match[1]) * SCALE[match[2]]
    return value if math.isfinite(value) else None


def tail(path, size=TAIL_BYTES):
    with open(path, "rb") as handle:
        handle.seek(0, os.SEEK_END)
        handle.seek(max(handle.tell() - size, 0))
        return handle.read().decode("utf-8", errors="replace")


def reached(text):
    """The last whole time point that ngspice reported in a log's text, or None."""
    found = REACHED.findall(text)
    if not found:
        return None
    value = float(found[-1])
    return value if math.isfinite(value) and value >= 0 else None


def finished(text):
    closings = [match.start() for match in CLOSING.finditer(text)]
    return bool(closings) and closings[-1] > text.rfind("Reference value")


def stop_time(log):
    """The stop time of the transient in the deck beside log, or None when it is not one plain number."""
    folder = log.parent
    named = [folder / f"{log.stem}.sp", folder / "deck.sp", folder / "run.sp"]
    decks = [path for path in named if path.is_file()] or sorted(folder.glob("*.sp"))
    for deck in decks:
        stops = {spice_number(match[2]) for match in TRAN.finditer(deck.read_text(errors="replace"))}
        if stops:
            return stops.pop() if len(stops) == 1 and None not in stops else None
    return None


def label(log, root):
    name = log.parent.relative_to(root).as_posix()
    if log.stem not in GENERIC_LOGS and log.stem != log.parent.name:
        name = f"{name}/{log.stem}"
    return name


def where(log, text):
    """How far the run of one ngspice log has got."""
    time_point = reached(text)
    if time_point is None:
        return "running, no time point in its log yet"
    stop = stop_time(log)
    if stop is None or stop <= 0:
        if time_point > LONGEST_S:
            return "in an analysis other than a transient"
        return f"at {time_point * 1e9:.1f} ns"
    if time_point > stop * 1.001:
        return f"past its transient of {stop * 1e9:.1f} ns"
    return f"{time_point * 1e9:.1f} of {stop * 1e9:.1f} ns ({100 * time_point / stop:.0f} %)"


def changed_files(root, since):
    for folder, _, names in os.walk(root):
        for name in names:
            path = Path(folder) / name
            try:
                modified = path.stat().st_mtime
            except OSError:
                continue
            if modified >= since:
                yield path, modified


def report(roots, began, now):
    """Progress lines for the ngspice runs under roots that changed since began."""
    stamp = f"progress {int(now - began) // 60}:{int(now - began) % 60:02d}"
    lines = []
    latest = None
    for root in map(Path, roots):
        for path, modified in changed_files(root, began):
            if latest is None or modified > latest[1]:
                latest = (path, modified, root)
            if path.suffix != ".log" or now - modified > ACTIVE_S:
                continue
            try:
                text = tail(path)
                if "Reference value" in text and not finished(text):
                    lines.append(f"{stamp} {label(path, root)}: {where(path, text)}")
            except (OSError, ValueError):
                continue
    if lines:
        return sorted(lines)
    if latest is None:
        return [f"{stamp} nothing written yet under {', '.join(map(str, roots))}"]
    path, modified, root = latest
    return [f"{stamp} no ngspice run active; last written {path.relative_to(root).as_posix()}, "
            f"{int(now - modified)} s ago"]


def watch(roots, every, done, began):
    # Nothing here may stop or fail the command, so every error ends only that report.
    while not done.wait(every):
        try:
            for line in report(roots, began, time.time()):
                print(line, file=sys.stderr, flush=True)
        except Exception:
            pass


def split(argv):
    if "--" not in argv:
        raise ValueError("no command after --")
    cut = argv.index("--")
    options, command = argv[:cut], argv[cut + 1:]
    every = EVERY_S
    if options[:1] == ["--every"]:
        every = float(options[1]) if len(options) > 1 else float("nan")
        options = options[2:]
    if not every > 0 or not options or not command:
        raise ValueError("usage: progress.py [--every S] FOLDER... -- COMMAND...")
    return every, options, command


def main(argv):
    try:
        every, roots, command = split(argv)
    except ValueError as error:
        print(f"progress: {error}", file=sys.stderr)
        return 2
    began = time.time() - 1     # a file written in the same second as the start still counts
    child = subprocess.Popen(command)
    signal.signal(signal.SIGTERM, lambda number, frame: child.send_signal(number))
    done = threading.Event()
    try:
        threading.Thread(target=watch, args=(roots, every, done, began), daemon=True).start()
    except Exception:
        pass
    while True:
        try:
            status = child.wait()
            break
        except KeyboardInterrupt:
            continue    # the terminal's interrupt reaches the command too, which decides
    done.set()
    return 128 - status if status < 0 else status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
