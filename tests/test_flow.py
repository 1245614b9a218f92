import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


# CORNER SLACK REPORT

def test_corner_slack_known_report():
    slacks = bench.parse_corner_slack((CASES / "flow_corner_slack.rpt").read_text())
    assert slacks == {
        ("setup", "slow"): 0.125, ("hold", "slow"): 0.031,
        ("setup", "fast"): 0.876, ("hold", "fast"): 0.0045,
    }


def test_corner_slack_fast_corner_first():
    slacks = bench.parse_corner_slack((CASES / "flow_corner_slack_fast_first.rpt").read_text())
    assert slacks[("setup", "slow")] == -0.234
    assert slacks[("setup", "fast")] == 0.91
    assert slacks[("hold", "slow")] == 0.053
    assert slacks[("hold", "fast")] == -0.012


def test_corner_slack_garbled_report_fails():
    with pytest.raises(bench.BenchError, match="line 3"):
        bench.parse_corner_slack((CASES / "flow_corner_slack_garbled.rpt").read_text())


@pytest.mark.parametrize("text", [
    "",
    "setup_slack slow 0.1 ns\nhold_slack slow 0.1 ns\nsetup_slack fast 0.1 ns\n",
    "setup_slack slow 0.1 ns\nsetup_slack slow 0.2 ns\nhold_slack slow 0.1 ns\n"
    "setup_slack fast 0.1 ns\nhold_slack fast 0.1 ns\n",
    "setup_slack slow 100 ps\nhold_slack slow 0.1 ns\nsetup_slack fast 0.1 ns\nhold_slack fast 0.1 ns\n",
    "setup_slack typical 0.1 ns\nhold_slack slow 0.1 ns\nsetup_slack fast 0.1 ns\nhold_slack fast 0.1 ns\n",
    "setup_slack slow 1e+30 ns\nhold_slack slow 0.1 ns\nsetup_slack fast 0.1 ns\nhold_slack fast 0.1 ns\n",
    "setup_slack slow nan ns\nhold_slack slow 0.1 ns\nsetup_slack fast 0.1 ns\nhold_slack fast 0.1 ns\n",
])
def test_corner_slack_missing_or_unusable_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_corner_slack(text)


# METRICS

def test_route_violations_known_metrics():
    assert bench.route_violations((CASES / "flow_route_metrics.json").read_text()) == 3


def test_finish_figures_known_metrics():
    cells, area = bench.finish_figures((CASES / "flow_finish_metrics.json").read_text())
    assert cells == 13872
    assert area == 2108.37


@pytest.mark.parametrize("text", [
    "",
    '{"detailedroute__route__drc_errors": ',
    '{"detailedroute__route__wirelength": 41876}',
    '{"detailedroute__route__drc_errors": "N/A"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": true}',
    '[3]',
])
def test_route_metrics_missing_or_garbled_fails(text):
    with pytest.raises(bench.BenchError):
        bench.route_violations(text)


# WHOLE BENCH

def flow_tree(folder, monkeypatch):
    """A copy of the flow's report folders in folder, with the bench pointed at it."""
    logs, reports, results = folder / "logs", folder / "reports", folder / "results"
    for path in (logs, reports, results):
        path.mkdir()
    (results / "6_final.odb").write_bytes(b"odb")
    shutil.copy(CASES / "flow_corner_slack_fast_first.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_route_metrics.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_finish_metrics.json", logs / "6_report.json")
    monkeypatch.setattr(bench, "LOGS", logs)
    monkeypatch.setattr(bench, "REPORTS", reports)
    monkeypatch.setattr(bench, "RESULTS", results)
    monkeypatch.setattr(bench, "ROOT", folder)
    monkeypatch.setattr(bench, "SOURCES", [])
    return logs, reports, results


def fake_replays(monkeypatch, mismatches=(0, 0), error=None):
    def replay_records(results, records, folder):
        if error:
            raise bench.netlist_sim.SimFailed(error)
        found = [[("ref", 7, "a", "b")] * count for count in mismatches]
        return ({"lock": {"cycles": 152, "pclk_cycles": 304, "mismatches": found[0]},
                 "settle": {"cycles": 282, "pclk_cycles": 564, "mismatches": found[1]}}, {}, None)
    monkeypatch.setattr(bench.netlist_sim, "replay_records", replay_records)


def test_bench_prints_every_figure(tmp_path, monkeypatch, capsys):
    flow_tree(tmp_path, monkeypatch)
    fake_replays(monkeypatch, mismatches=(0, 2))
    assert bench.main() == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert lines == [
        "route_violations = 3",
        "setup_slack_slow_ns = -0.2340",
        "hold_slack_slow_ns = 0.0530",
        "setup_slack_fast_ns = 0.9100",
        "hold_slack_fast_ns = -0.0120",
        "netlist_cycles = 434",
        "netlist_mismatches = 2",
        "cell_count = 13872",
        "core_area_um2 = 2108.37",
    ]


def test_bench_fails_when_the_replay_cannot_run(tmp_path, monkeypatch, capsys):
    flow_tree(tmp_path, monkeypatch)
    fake_replays(monkeypatch, error="missing 6_final.v")
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "netlist replay" in captured.err


@pytest.mark.parametrize("missing", ["results/6_final.odb", "reports/6_corner_slack.rpt",
                                     "logs/5_2_route.json", "logs/6_report.json"])
def test_bench_fails_on_a_missing_result(tmp_path, monkeypatch, capsys, missing):
    flow_tree(tmp_path, monkeypatch)
    (tmp_path / missing).unlink()
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "flow bench:" in captured.err


def test_bench_fails_on_stale_results(tmp_path, monkeypatch, capsys):
    _, reports, _ = flow_tree(tmp_path, monkeypatch)
    source = tmp_path / "constraint.sdc"
    source.write_text("create_clock\n")
    report = reports / "6_corner_slack.rpt"
    os.utime(report, (1_000_000, 1_000_000))
    monkeypatch.setattr(bench, "SOURCES", ["constraint.sdc"])
    assert bench.main() == 1
    assert "older than constraint.sdc" in capsys.readouterr().err


# THE FLOW'S OWN SLACK SCRIPT
# One buffer between two ports: the constraints alone leave 1000 - 100 - 200 ps for setup and
# 50 + 20 ps for hold, and the buffer takes longer at the slow corner than at the fast one.
BUFFERED = """module buffered (input clk, input a, output y);
  BUFx2_ASAP7_75t_R buffer (.A(a), .Y(y));
endmodule
"""

SESSION = """define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_lef {tech}
read_lef {cells}
read_verilog {netlist}
link_design buffered
create_clock -name clk -period 1000 [get_ports clk]
set_input_delay -clock clk -max 100 [get_ports a]
set_input_delay -clock clk -min 50 [get_ports a]
set_output_delay -clock clk -max 200 [get_ports y]
set_output_delay -clock clk -min 20 [get_ports y]
source {script}
"""


def test_corner_slack_script_known_answer(tmp_path):
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"
    netlist = tmp_path / "buffered.v"
    netlist.write_text(BUFFERED)
    session = tmp_path / "session.tcl"
    session.write_text(SESSION.format(
        slow=platform / "lib/NLDM/asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz",
        fast=platform / "lib/NLDM/asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz",
        tech=platform / "lef/asap7_tech_1x_201209.lef",
        cells=platform / "lef/asap7sc7p5t_28_R_1x_220121a.lef",
        netlist=netlist, script=ROOT / "flow" / "corner_slack.tcl"))
    environment = dict(os.environ, REPORTS_DIR=str(tmp_path), CORNERS="slow fast")
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(session)],
                         capture_output=True, text=True, timeout=120, env=environment, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    slacks = bench.parse_corner_slack((tmp_path / "6_corner_slack.rpt").read_text())
    assert 0.6 < slacks[("setup", "slow")] < slacks[("setup", "fast")] < 0.7
    assert 0.07 < slacks[("hold", "fast")] < slacks[("hold", "slow")] < 0.17
