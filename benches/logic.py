import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "logic_bench"
COCOTB_DIR = ROOT / "tests" / "cocotb"

LOGIC_RTL = [
    "rtl/reset_sync.sv",
    "rtl/registers.sv",
    "rtl/loop_filter.sv",
    "rtl/sequencer.sv",
    "rtl/lock_detector.sv",
    "rtl/gain_servo.sv",
    "rtl/echlock_logic.sv",
]
RESET_TEST = "tests/cases/tb_reset.sv"

PCLK = (10, 100, 500)


def per_pclk(name):
    return [f"{name}/pclk_mhz={mhz}" for mhz in PCLK]


@dataclass
class Suite:
    name: str
    toplevel: str
    sources: list
    module: str
    cases: list


SUITES = [
    Suite(
        name="registers",
        toplevel="registers_harness",
        sources=["rtl/reset_sync.sv", "rtl/registers.sv", "tests/cocotb/registers_harness.sv"],
        module="cases_registers",
        cases=["reg_reset_and_fields"]
        + per_pclk("reg_stream")
        + per_pclk("reg_dtc_code_edge")
        + per_pclk("reg_presetn_idle")
        + per_pclk("reg_presetn_access")
        + per_pclk("reg_rst_n_idle")
        + per_pclk("reg_rst_n_access")
        + per_pclk("reg_access_in_ref_reset"),
    ),
    Suite(
        name="logic",
        toplevel="echlock_logic",
        sources=LOGIC_RTL,
        module="cases_logic",
        cases=[f"cold_start/corner={corner}/ratio={ratio}" for corner in ("tt", "ss", "ff") for ratio in (12, 15, 18)]
        + ["placed_target/corner=tt/ratio=15/band_offset=0.0/code_offset=0.5",
           "placed_target/corner=ss/ratio=12/band_offset=0.7/code_offset=0.0",
           "placed_target/corner=ff/ratio=12/band_offset=0.7/code_offset=0.0",
           "cal_fail/corner=tt/ratio=4", "cal_fail/corner=ss/ratio=31",
           "jump_3ui", "jump_3ui_fine_high", "ratio_18_to_12",
           "drift/corner=ss/ratio=18/rate=6e-06", "drift/corner=ff/ratio=12/rate=3e-06",
           "pair_gear_down", "pair_slip_in_lock", "pair_gain_lock_write", "pair_restart_in_lock"]
        + [f"lock_phase/corner={corner}/code_offset={offset}"
           for corner, offset in (("tt", 0.0), ("ss", 0.0), ("ff", 0.0), ("tt", -2.0))]
        + ["servo_converge", "servo_freeze",
           "servo_bound/ratio=15/white_dbc_1mhz=None/target=15/scale=48/bound=32",
           "servo_bound/ratio=12/white_dbc_1mhz=-75.0/target=0/scale=248/bound=255"]
        + [f"drift_pair/corner={corner}/ratio={ratio}/band={band}/rate={'1e-06' if band == 'up' else '2e-06'}"
           for corner in ("ss", "ff") for ratio in (12, 18) for band in ("up", "down")]
        + ["drift_pair/corner=ff/ratio=12/band=down/rate=1.5e-06"]
        + ["dco_step/corner=ff/ratio=12/code=60/step=-0.03/steps=5",
           "dco_step/corner=tt/ratio=13/code=8/step=0.03/steps=None",
           "dco_step/corner=ss/ratio=18/code=50/step=-0.01/steps=None",
           "dco_step/corner=tt/ratio=15/code=30/step=0.01/steps=None",
           "dco_step/corner=tt/ratio=15/code=60/step=-0.002/steps=1",
           "presetn_in_lock", "presetn_during_access", "rst_n_in_lock"]
        + per_pclk("rst_n_during_access")
        + per_pclk("access_in_lock"),
    ),
]


# Cases that miss their own pass criteria and stay in, each with its reason.
# Such a case is printed as a miss and does not count as a failure, as long as
# it fails only on its criteria: a difference from the twin or any other
# check of the harness still fails it.
LISTED_MISSES = {
    "drift/corner=ss/ratio=18/rate=6e-06":
        "the drift (0.012 to 0.015 code a cycle) is faster than the lock pair's integral slew at the search's "
        "scale (K_I 2 at scale 62, 0.008 code a cycle), so lock drops until the servo has raised the scale, and "
        "twice more near the top of the fine range",
}
CRITERION = "criterion: "


class BenchError(Exception):
    """A simulation that could not run or whose output could not be read."""


# RESULT PARSING

def parse_results(text):
    """Outcome of each case in a cocotb results file, as name: (passed, reason)."""
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results file: {error}") from error
    outcomes = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError("results file holds a case without a name")
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        if case.find("skipped") is not None:
            outcomes[name] = (False, "skipped")
        elif problem is not None:
            outcomes[name] = (False, problem.get("message") or problem.text or "failed")
        else:
            outcomes[name] = (True, "")
    if not outcomes:
        raise BenchError("results file holds no case")
    return outcomes


def judge(expected, outcomes):
    """One (name, passed, reason) for every expected case, then any unexpected one."""
    lines = []
    for name in expected:
        if name not in outcomes:
            lines.append((name, False, "did not run"))
        else:
            lines.append((name, *outcomes[name]))
    for name in sorted(set(outcomes) - set(expected)):
        passed, reason = outcomes[name]
        lines.append((name, passed, reason or "not a listed case"))
    return lines


def parse_reset_unknowns(text):
    found = re.findall(r"^\s*reset_unknowns\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} reset_unknowns lines, expected one")
    return int(found[0])


def one_line(reason):
    text = " ".join(str(reason).split())
    return text.replace("=", ":")[:300]


# SIMULATION

def run_suite(suite):
    from cocotb_tools.runner import get_runner

    # The runner hands its own sys.path to the simulator's Python.
    for path in (str(COCOTB_DIR), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    missing = [path for path in suite.sources if not (ROOT / path).is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    build = BUILD / suite.name
    results = build / "results.xml"
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / path for path in suite.sources],
        hdl_toplevel=suite.toplevel,
        build_dir=build,
        timescale=("1ps", "1ps"),
        build_args=["-g2012"],
        clean=True,
        log_file=build.parent / f"{suite.name}_build.log",
    )
    runner.test(
        test_module=suite.module,
        hdl_toplevel=suite.toplevel,
        build_dir=build,
        test_dir=build,
        results_xml=str(results),
        extra_env={"COCOTB_ANSI_OUTPUT": "0"},
        log_file=build.parent / f"{suite.name}_test.log",
        seed=1,
    )
    if not results.is_file():
        raise BenchError("the simulation wrote no results file")
    return parse_results(results.read_text())


def run_reset_test():
    sources = LOGIC_RTL + [RESET_TEST]
    missing = [path for path in sources if not (ROOT / path).is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = BUILD / "tb_reset.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *[str(ROOT / path) for path in sources]],
        capture_output=True, text=True, timeout=300,
    )
    if compiled.returncode != 0:
        raise BenchError(f"reset test does not compile: {compiled.stderr.strip()[:500]}")
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise BenchError("reset test timed out") from error
    if run.returncode != 0:
        raise BenchError(f"reset test exited with {run.returncode}")
    return parse_reset_unknowns(run.stdout)


def main():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    broken = []
    failures = 0
    misses = 0

    for suite in SUITES:
        try:
            outcomes = run_suite(suite)
        except (Exception, SystemExit) as error:
            broken.append(f"{suite.name}: {one_line(error) or type(error).__name__}")
            outcomes = {}
        lines = judge(suite.cases, outcomes)
        if outcomes and any(reason == "did not run" for _, _, reason in lines):
            broken.append(f"{suite.name}: the simulation stopped before its last case")
        for name, passed, reason in lines:
            if passed:
                print(f"case {name} pass")
            elif name in LISTED_MISSES and str(reason).startswith(CRITERION):
                misses += 1
                print(f"case {name} MISS {one_line(reason[len(CRITERION):])} (listed: {one_line(LISTED_MISSES[name])})")
            else:
                failures += 1
                print(f"case {name} FAIL {one_line(reason)}")

    try:
        unknowns = run_reset_test()
        print(f"reset test ran, {unknowns} outputs unknown after reset")
    except (BenchError, OSError) as error:
        broken.append(f"reset test: {one_line(error)}")
        unknowns = None

    # A case that did not run is already counted, so failures is never a
    # zero for something missing. A reset count is printed only when measured.
    print(f"listed misses: {misses}")
    print(f"failures = {failures}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    for problem in broken:
        print(f"could not run {problem}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
