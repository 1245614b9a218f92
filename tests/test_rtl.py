import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC_RTL = [ROOT / "rtl" / name for name in (
    "reset_sync.sv", "registers.sv", "loop_filter.sv", "sequencer.sv", "lock_detector.sv", "gain_servo.sv",
    "echlock_logic.sv")]
SOURCES = [ROOT / "rtl" / "loop_filter.sv", ROOT / "tests" / "cases" / "tb_loop_filter.sv"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    build = tmp_path_factory.mktemp("rtl")
    image = build / "tb_loop_filter.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120,
    )
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(
        [tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=120,
    )
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_bench_passes(bench_output):
    failures = [line for line in bench_output.splitlines() if line.startswith("FAIL")]
    result = re.search(r"^RESULT checks=(\d+) failures=(\d+)$", bench_output, re.MULTILINE)
    assert result, "bench ended without its result line"
    assert not failures, "\n".join(failures[:20])
    assert int(result.group(2)) == 0
    assert int(result.group(1)) >= 600


def test_wrapper_elaborates(tmp_path):
    image = tmp_path / "cosim_loop.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-P", "cosim_loop.N=12", "-P", "cosim_loop.W_PRESET=0",
         "-s", "cosim_loop", "-o", str(image),
         *map(str, LOGIC_RTL), str(ROOT / "rtl" / "cosim_loop.sv")],
        capture_output=True, text=True, timeout=120,
    )
    assert compiled.returncode == 0, compiled.stderr
    assert image.stat().st_size > 0


def test_wrapper_trace_and_first_update(tmp_path):
    image = tmp_path / "cosim_start.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "tb_cosim_start", "-o", str(image),
         *map(str, LOGIC_RTL), str(ROOT / "rtl" / "cosim_loop.sv"),
         str(ROOT / "tests" / "cases" / "tb_cosim_start.sv")],
        capture_output=True, text=True, timeout=120,
    )
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert "codes w=16 band=95 status=01" in run.stdout
    rows = [[int(v) for v in line.split()] for line in (tmp_path / "loop_trace.txt").read_text().splitlines()]
    assert len(rows) == 10 and all(len(row) == 10 for row in rows)
    f = [row[1] for row in rows]
    integral = [row[9] for row in rows]
    # two edges for the reset synchroniser, one to leave reset, one to load the
    # presets, and the fifth edge makes the first update
    assert f[:5] == [(25 * 256 + 51) << 6] * 5
    assert f[5] == f[4] - 16 * 64 - 192 * 64
    # the integral part takes K_I only, and F adds the proportional path's K_P to it
    assert integral[:5] == f[:5]
    assert integral[5] == f[4] - 16 * 64
    assert [row[2] for row in rows[:6]] == [0, 0, 0, 0, 16, 16]
    assert all(row[4] == 95 for row in rows)
    # the count register holds the first capture after reset from the fifth edge
    assert [row[6] for row in rows[4:]] == [18] * 6
    assert all(row[7] == 1 for row in rows)


# BEHAVIOURAL LOOP MEASUREMENT

def load_runner():
    spec = importlib.util.spec_from_file_location(
        "behavioural_run", ROOT / "benches" / "behavioural" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def synthetic_waves(path, early_pattern, fine=32.0, weight=16.0, cycles=40):
    # DCO locked at 18 times the reference with a small alternating phase,
    # reference edges at 2 ns + k 4 ns, one retimed decision per edge.
    t = np.arange(0.0, 2e-9 + (cycles + 1) * 4e-9, 2e-12)
    offset = 0.004 * np.where(((t - 2e-9) // 4e-9) % 2 == 0, 1.0, -1.0)
    dco = np.sin(2 * np.pi * (4.5e9 * t + offset))
    into = np.mod(t - 2e-9 + 10e-12, 4e-9)
    ref = 0.7 * np.clip(np.minimum(into / 20e-12, (2e-9 + 20e-12 - into) / 20e-12), 0, 1)
    cycle = np.floor((t - 2e-9 - 2e-9) / 4e-9).astype(int)
    early = np.where(cycle >= 0, 0.7 * np.asarray(early_pattern)[np.clip(cycle, 0, cycles)], 0.0)
    columns = [t, dco, ref, early, np.full_like(t, fine), np.full_like(t, weight)]
    header = "time v(dco_sine) v(ref) v(early_a) v(fine_code) v(weight)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.12e")


def test_behavioural_decisions_follow_each_edge(tmp_path):
    runner = load_runner()
    pattern = [1, 1, 0, 1, 0, 0, 0] * 8
    synthetic_waves(tmp_path / "waves.txt", pattern)
    table = runner.waves.read_table(tmp_path / "waves.txt")
    edges, early = runner.decisions(table)
    assert np.allclose(edges[:3], [2e-9, 6e-9, 10e-9], atol=1e-13)
    assert early.tolist() == pattern[:len(early)]
    assert len(early) >= 39


def test_behavioural_figures_of_a_locked_record(tmp_path):
    runner = load_runner()
    synthetic_waves(tmp_path / "waves.txt", [0, 1] * 30, fine=33.0)
    result = runner.figures(tmp_path, {"name": "synthetic"})
    assert result["locked"] == 1
    assert result["final_weight"] == 16
    assert result["fine_mean_hold"] == 33.0
    assert abs(result["dj_pp_ps"] - 0.008 * 1e12 / 4.5e9) < 0.1


def test_behavioural_unknown_code_fails(tmp_path):
    runner = load_runner()
    synthetic_waves(tmp_path / "waves.txt", [0, 1] * 30, fine=31.5)
    with pytest.raises(SystemExit, match="unknown"):
        runner.figures(tmp_path, {"name": "synthetic"})


def test_behavioural_missing_or_garbled_record_fails(tmp_path):
    runner = load_runner()
    with pytest.raises(ValueError):
        runner.figures(tmp_path, {"name": "synthetic"})
    (tmp_path / "waves.txt").write_text("time v(ref)\n0 0.1\n1e-12 garbled\n")
    with pytest.raises(ValueError):
        runner.figures(tmp_path, {"name": "synthetic"})
