import re
from pathlib import Path

import numpy as np
import pytest

from benches import dco, mismatch
from conftest import bench_environment

NETLIST = """* cells
.subckt inv in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=2    ; pull-up
Nn out in vss vss nmos_rvt
+ l=20n nfin=2 $ pull-down on a continuation line
.ends inv

.subckt top a y vdd vss
* two calls of the same inverter
x1 a m vdd vss inv
x2 m y vdd vss inv
Nbig y a vss vss nmos_rvt l=20n nfin=4 m=2
Rload y vss {1e3*rscale}
Cw_m m vss {cwire}
.ends top
"""

OFFSET = re.compile(r"delvtrand=(-?[0-9.]+)m")


def device_lines(text):
    """Each device statement of the text joined with its continuation lines."""
    joined = re.sub(r"\n\+", " ", text)
    return [line for line in joined.splitlines() if line.startswith("N")]


def test_every_device_gets_exactly_one_offset():
    text, devices = mismatch.offset_netlist(NETLIST, seed=1)
    lines = device_lines(text)
    assert devices == 5 and len(lines) == 5
    assert all(len(OFFSET.findall(line)) == 1 for line in lines)
    assert text.count("delvtrand") == 5


def test_offset_goes_before_the_comment_of_the_last_line():
    text, _ = mismatch.offset_netlist(NETLIST, seed=1)
    assert re.search(r"(?m)^Np out in vdd vdd pmos_rvt l=20n nfin=2 delvtrand=\S+m +; pull-up$", text)
    assert re.search(r"(?m)^Nn out in vss vss nmos_rvt$", text)
    assert re.search(r"(?m)^\+ l=20n nfin=2 delvtrand=\S+m \$ pull-down", text)


def test_other_lines_are_untouched():
    text, _ = mismatch.offset_netlist(NETLIST, seed=1)
    for line in ["Rload y vss {1e3*rscale}", "Cw_m m vss {cwire}", "* two calls of the same inverter",
                 ".subckt top a y vdd vss", ".ends top"]:
        assert line in text.splitlines()


def test_each_call_of_a_subcircuit_gets_its_own_draw():
    text, _ = mismatch.offset_netlist(NETLIST, seed=1)
    assert "x1 a m vdd vss inv_u1" in text and "x2 m y vdd vss inv_u2" in text
    assert ".subckt inv_u1 in out vdd vss" in text and ".subckt inv_u2 in out vdd vss" in text
    values = [float(value) for value in OFFSET.findall(text)]
    assert len(set(values)) == 5


def test_same_seed_same_values():
    first, _ = mismatch.offset_netlist(NETLIST, seed=3)
    again, _ = mismatch.offset_netlist(NETLIST, seed=3)
    other, _ = mismatch.offset_netlist(NETLIST, seed=4)
    assert first == again
    assert OFFSET.findall(first) != OFFSET.findall(other)


def test_offsets_follow_the_sigma():
    many = "\n".join([".subckt big a vdd vss"] + [f"N{i} a a vss vss nmos_rvt l=20n nfin=2" for i in range(4000)]
                     + [".ends big"])
    text, devices = mismatch.offset_netlist(many, seed=1)
    values = np.array([float(value) for value in OFFSET.findall(text)]) * 1e-3
    assert devices == 4000
    assert np.std(values) == pytest.approx(0.025, rel=0.05)
    assert abs(np.mean(values)) < 0.002


def test_unit_cells_in_parallel_get_the_sigma_of_their_mean():
    many = "\n".join([".subckt big a vdd vss"] + [f"N{i} a a vss vss nmos_rvt l=20n nfin=2 m=16" for i in range(4000)]
                     + [".ends big"])
    text, devices = mismatch.offset_netlist(many, seed=1)
    values = np.array([float(value) for value in OFFSET.findall(text)]) * 1e-3
    assert devices == 4000
    assert np.std(values) == pytest.approx(0.025 / 4, rel=0.05)


def test_garbled_multiplier_fails():
    with pytest.raises(ValueError, match="m=two"):
        mismatch.offset_netlist(NETLIST.replace("nfin=4 m=2", "nfin=4 m=two"), seed=1)
    with pytest.raises(ValueError, match="m=0"):
        mismatch.offset_netlist(NETLIST.replace("nfin=4 m=2", "nfin=4 m=0"), seed=1)


def test_bad_netlists_fail():
    with pytest.raises(ValueError, match="already"):
        mismatch.offset_netlist(NETLIST.replace("nfin=4 m=2", "nfin=4 delvtrand=0.01"), seed=1)
    with pytest.raises(ValueError, match="no .ends"):
        mismatch.offset_netlist(NETLIST.replace(".ends top", ""), seed=1)
    with pytest.raises(ValueError, match="continuation"):
        mismatch.offset_netlist("+ l=20n\n", seed=1)


def test_seed_table_splits_into_whole_bands():
    table = dco.table_points(sweep=False)
    bounds = (560e-12, 135e-12)
    parts = dco.split(table, mismatch.WHOLE_PARTS, bounds)
    assert len(parts) == mismatch.WHOLE_PARTS
    assert [point for part in parts for point in part] == table
    lengths = [dco.point_times(part, bounds)[1][-1] for part in parts]
    assert max(lengths) < 1.05 * min(lengths)


def test_missing_netlist_fails(tmp_path, netlist_missing, capsys):
    assert mismatch.main([]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
    assert not (tmp_path / "seed1").exists()


# ONLY THE NAMED BLOCKS

TWO_BLOCKS = NETLIST + """
.subckt other a vdd vss
Nx a a vss vss nmos_rvt l=20n nfin=2
.ends other
"""


def test_only_the_named_blocks_are_written():
    text, devices = mismatch.offset_netlist(TWO_BLOCKS, seed=1, blocks=("top",))
    assert devices == 5 and ".subckt other" not in text and "Nx a a" not in text
    text, devices = mismatch.offset_netlist(TWO_BLOCKS, seed=1)
    assert devices == 6 and ".subckt other" in text
    for blocks in (("nothere",), ("inv",)):
        with pytest.raises(ValueError, match=blocks[0]):
            mismatch.offset_netlist(TWO_BLOCKS, seed=1, blocks=blocks)


# CARRIES AND JOBS

def test_carry_bands():
    assert mismatch.carry_bands() == [0, 1, 3, 7, 15, 31, 63]
    points = dco.pair_points(mismatch.carry_bands())
    assert len(points) == 20 and (1, 0) in points and (64, 0) in points


def test_job_count(monkeypatch):
    monkeypatch.delenv("MISMATCH_JOBS", raising=False)
    assert 1 <= mismatch.job_count() <= 8
    monkeypatch.setenv("MISMATCH_JOBS", "4")
    assert mismatch.job_count() == 4
    for text in ("four", "0", ""):
        monkeypatch.setenv("MISMATCH_JOBS", text)
        with pytest.raises(ValueError, match="MISMATCH_JOBS"):
            mismatch.job_count()


def test_seed_summary_in_either_order():
    low = {"overlap_pct": 23.2, "step_hz": 40e6}
    high = {"overlap_pct": 35.0, "step_hz": 30e6}
    falling = {"overlap_pct": 130.0, "step_hz": -5e6}
    assert mismatch.seed_summary({63: low, 95: high}) == {"overlap_min_pct": 23.2, "overlap_min_band": 63,
                                                          "steps_falling": 0}
    assert mismatch.seed_summary({63: high, 95: low})["overlap_min_band"] == 95
    assert mismatch.seed_summary({63: high, 95: falling})["steps_falling"] == 1


# WHOLE BENCH WITH STAND-IN RUNS

def seed_frequencies(points, seed, worst):
    """A 60 MHz band step and 40 % overlap everywhere but at worst[seed] = (band, overlap)."""
    values = []
    for band, fine in points:
        overlap = worst[seed][1] if seed in worst and band == worst[seed][0] else 40.0
        values.append(2e9 + 60e6 * band + (60e6 / (1 - overlap / 100) if fine == dco.FINE_TOP else 0.0))
    return values


@pytest.fixture
def bench(tmp_path, monkeypatch):
    bench_environment(tmp_path, monkeypatch, cells=".subckt bias a\nNa a a a a nmos_rvt\n.ends bias\n"
                                                  ".subckt dco a\nNb a a a a nmos_rvt\n.ends dco\n")
    monkeypatch.setenv("MISMATCH_JOBS", "2")
    state = {"worst": {3: (63, 20.0), 5: (7, 30.0)}, "fail": None}

    def probe(folder, header, netlist, vdd):
        assert "delvtrand" in Path(netlist).read_text()
        return (600e-12, 130e-12), 10.0

    def run(folder, header, netlist, vdd, points, bounds):
        if state["fail"] is not None:
            raise state["fail"]
        seed = int(Path(folder).parent.name.removeprefix("seed"))
        return np.array(seed_frequencies(points, seed, state["worst"])), 20.0, 4e-12
    # the bench imports the dco bench as a module of its own folder
    monkeypatch.setattr(mismatch.dco, "probe_bounds", probe)
    monkeypatch.setattr(mismatch.dco, "run_worker", run)
    return state


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_bench_finds_the_worst_seed_and_band(bench, capsys):
    assert mismatch.main([]) == 0
    out = capsys.readouterr().out
    values = printed(out)
    assert values["overlap_min_pct"] == pytest.approx(20.0)
    assert values["worst_seed"] == 3 and values["worst_band"] == 63
    assert values["seed5_overlap_min_pct"] == pytest.approx(30.0) and values["seed5_overlap_min_band"] == 7
    assert values["seed1_overlap_min_pct"] == pytest.approx(40.0)
    assert "bands run: 0/1, 1/2, 3/4, 7/8, 15/16, 31/32, 63/64" in out
    assert "8 probes and 8 ngspice runs, 2 at once, 240 s of CPU" in out


def test_bench_worst_seed_in_the_other_order(bench, capsys):
    bench["worst"] = {3: (1, 30.0), 5: (63, 20.0)}
    assert mismatch.main([]) == 0
    values = printed(capsys.readouterr().out)
    assert values["worst_seed"] == 5 and values["worst_band"] == 63
    assert values["seed3_overlap_min_band"] == 1 and values["seed3_overlap_min_pct"] == pytest.approx(30.0)


def test_failed_run_fails(bench, capsys):
    bench["fail"] = mismatch.blocks.RunFailed("ngspice failed on dco (timestep too small)", 3.0)
    assert mismatch.main([]) == 1
    assert "timestep too small" in capsys.readouterr().err


def test_whole_table_runs_every_band(bench, capsys):
    bench["worst"] = {3: (40, 20.0)}
    assert mismatch.main(["--whole-table"]) == 0
    out = capsys.readouterr().out
    values = printed(out)
    assert values["overlap_min_pct"] == pytest.approx(20.0) and values["worst_band"] == 40
    assert values["seed1_overlap_min_pct"] == pytest.approx(40.0)
    assert "every band at fine 0 and 63" in out and "24 ngspice runs" in out
