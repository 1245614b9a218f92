import os
from pathlib import Path

import pytest

from benches import logic_power

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "report_power_tt.txt").read_text()
KNOWN_TOTAL_MW = 0.6706079     # 6.706079e-04 W on the Total line
KNOWN_CLOCK_MW = 0.2531268


def test_known_report_in_milliwatts():
    rows = logic_power.parse_power(REPORT)
    assert rows["Total"]["Total"] * 1e3 == pytest.approx(KNOWN_TOTAL_MW, rel=1e-6)
    assert rows["Clock"]["Total"] * 1e3 == pytest.approx(KNOWN_CLOCK_MW, rel=1e-6)
    assert rows["Sequential"]["Leakage"] < rows["Sequential"]["Internal"]


def swap_columns(text, first, second):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 5 and (words[0] in logic_power.GROUPS + ["Total", "Group"]):
            words[first], words[second] = words[second], words[first]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("columns", [(3, 4), (1, 2)])
def test_swapped_columns_do_not_parse(columns):
    with pytest.raises(logic_power.PowerFailed, match="columns"):
        logic_power.parse_power(swap_columns(REPORT, *columns))


def test_swapped_numbers_under_the_right_header_do_not_parse():
    swapped = swap_columns(REPORT, 3, 4)
    header = next(line for line in REPORT.splitlines() if line.startswith("Group"))
    swapped = "\n".join(header if line.startswith("Group") else line for line in swapped.splitlines())
    with pytest.raises(logic_power.PowerFailed, match="add up"):
        logic_power.parse_power(swapped)


def test_missing_total_line_fails():
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total"))
    with pytest.raises(logic_power.PowerFailed):
        logic_power.parse_power(text)
    end = "\n".join(line for line in REPORT.splitlines()
                    if not line.startswith("Total") and not line.split()[0].endswith("%"))
    with pytest.raises(logic_power.PowerFailed, match="no Total line"):
        logic_power.parse_power(end)


@pytest.mark.parametrize("text", ["", "Group Internal Switching Leakage Total\n", REPORT.replace("(Watts)", "(mW)")])
def test_missing_or_unitless_report_fails(text):
    with pytest.raises(logic_power.PowerFailed):
        logic_power.parse_power(text)


def test_annotation_counts():
    assert logic_power.parse_annotation("vcd         31754\nunannotated     0\n") == (31754, 0)
    with pytest.raises(logic_power.PowerFailed):
        logic_power.parse_annotation("Annotated 125 pin activities.\n")


def fake_openroad(folder, monkeypatch, unannotated):
    """An openroad on the path that prints the stored report after an annotation summary."""
    tool = folder / "bin" / "openroad"
    tool.parent.mkdir()
    log = folder / "canned.log"
    log.write_text(f"Annotated 31754 pin activities.\nvcd         31754\nunannotated {unannotated:5d}\n"
                   f"{REPORT}{logic_power.DONE}\n")
    tool.write_text(f"#!/bin/sh\ncat {log}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    results = folder / "results"
    results.mkdir()
    (results / "6_final.odb").write_text("odb")
    (results / "6_final.v").write_text(" INVx1_ASAP7_75t_R inverter (.A(a),\n    .Y(y));\n"
                                       " INVx1_ASAP7_75t_L other (.A(y),\n    .Y(z));\n")
    (results / "6_final.spef").write_text("spef")
    (results / "6_final.sdc").write_text("create_clock")
    vcd = folder / "activity.vcd"
    vcd.write_text("$timescale 1ps $end\n")
    return results, vcd


def test_measure_from_a_whole_report(tmp_path, monkeypatch):
    results, vcd = fake_openroad(tmp_path, monkeypatch, unannotated=0)
    figures = logic_power.measure(results, vcd, tmp_path / "work")
    assert figures["logic_mw"] == pytest.approx(KNOWN_TOTAL_MW, rel=1e-6)
    assert figures["clock_mw"] == pytest.approx(KNOWN_CLOCK_MW, rel=1e-6)
    assert "6_final.spef" in figures["source"] and "6_final.sdc" in figures["source"]
    assert "TT (RVT and LVT)" in figures["source"]
    script = (tmp_path / "work" / "logic_power.tcl").read_text()
    assert "read_vcd -scope netlist_replay/dut" in script
    assert script.count("read_liberty") == 10 and "asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib" in script


@pytest.mark.parametrize("name", ["6_final.spef", "6_final.sdc"])
def test_missing_parasitics_or_constraints_fail(tmp_path, monkeypatch, name):
    results, vcd = fake_openroad(tmp_path, monkeypatch, unannotated=0)
    (results / name).unlink()
    with pytest.raises(logic_power.PowerFailed, match=name):
        logic_power.measure(results, vcd, tmp_path / "work")


def test_unannotated_pins_fail(tmp_path, monkeypatch):
    results, vcd = fake_openroad(tmp_path, monkeypatch, unannotated=12)
    with pytest.raises(logic_power.PowerFailed, match="12"):
        logic_power.measure(results, vcd, tmp_path / "work")


def test_missing_odb_fails(tmp_path, monkeypatch):
    results, vcd = fake_openroad(tmp_path, monkeypatch, unannotated=0)
    (results / "6_final.odb").unlink()
    with pytest.raises(logic_power.PowerFailed, match="6_final.odb"):
        logic_power.measure(results, vcd, tmp_path / "work")


def test_own_replay_feeds_the_vcd(tmp_path, monkeypatch):
    results, vcd = fake_openroad(tmp_path, monkeypatch, unannotated=0)
    calls = []

    def replay_records(results_dir, records, folder, models=None):
        calls.append((Path(results_dir), [Path(record) for record in records], Path(folder)))
        return {"lock_inputs_tt_n18": {"cycles": 152, "pclk_cycles": 304, "mismatches": []}}, {"netlist": 6.0}, vcd

    monkeypatch.setattr(logic_power.netlist_sim, "replay_records", replay_records)
    figures = logic_power.measure(results, None, tmp_path / "work")
    assert calls == [(results, [logic_power.lock_inputs.DEFAULT_RECORD], tmp_path / "work" / "replay")]
    assert figures["replay_cpu_s"] == 6.0
    assert figures["logic_mw"] == pytest.approx(KNOWN_TOTAL_MW, rel=1e-6)


def test_own_replay_with_a_mismatch_fails(tmp_path, monkeypatch):
    results, vcd = fake_openroad(tmp_path, monkeypatch, unannotated=0)
    mismatch = ("ref", 40, ("1100000", "0" * 63, "1", "0"), ("1100000", "0" * 63, "1", "1"))
    monkeypatch.setattr(logic_power.netlist_sim, "replay_records", lambda *args, **kwargs: (
        {"lock_inputs_tt_n18": {"cycles": 152, "pclk_cycles": 304, "mismatches": [mismatch]}}, {}, vcd))
    with pytest.raises(logic_power.PowerFailed, match="mismatches the RTL in 1 of"):
        logic_power.measure(results, None, tmp_path / "work")
