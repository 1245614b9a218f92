import re

import numpy as np
import pytest

from benches import dco, mismatch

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
    parts = dco.split(table, mismatch.PARTS, bounds)
    assert len(parts) == mismatch.PARTS
    assert [point for part in parts for point in part] == table
    lengths = [dco.point_times(part, bounds)[1][-1] for part in parts]
    assert max(lengths) < 1.05 * min(lengths)


def test_missing_netlist_fails(tmp_path, netlist_missing, capsys):
    assert mismatch.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
    assert not (tmp_path / "seed1").exists()
