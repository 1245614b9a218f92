import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="cases" tests="4">
<testcase classname="cases" name="cold_start/n=12" time="1.0"><properties /></testcase>
<testcase classname="cases" name="cold_start/n=18" time="1.0">
<failure message="no lock after 2000 cycles" /></testcase>
<testcase classname="cases" name="jump" time="1.0"><error message="simulator crashed" /></testcase>
<testcase classname="cases" name="drift" time="1.0"><skipped /></testcase>
</testsuite></testsuites>
"""


def test_listed_misses_are_cases_of_the_bench():
    cases = {name for suite in bench.SUITES for name in suite.cases}
    assert set(bench.LISTED_MISSES) <= cases


def test_known_results():
    outcomes = bench.parse_results(RESULTS)
    assert outcomes["cold_start/n=12"] == (True, "")
    assert outcomes["cold_start/n=18"] == (False, "no lock after 2000 cycles")
    assert outcomes["jump"] == (False, "simulator crashed")
    assert outcomes["drift"] == (False, "skipped")


def test_cases_that_did_not_run_count_as_failures():
    outcomes = bench.parse_results(RESULTS)
    expected = ["cold_start/n=12", "cold_start/n=15", "cold_start/n=18", "jump", "drift"]
    lines = bench.judge(expected, outcomes)
    assert [name for name, passed, _ in lines if passed] == ["cold_start/n=12"]
    assert ("cold_start/n=15", False, "did not run") in lines
    assert len(lines) == 5


def test_unlisted_case_is_reported():
    outcomes = bench.parse_results(RESULTS)
    lines = bench.judge(["cold_start/n=12"], outcomes)
    assert len(lines) == 4
    assert sum(not passed for _, passed, _ in lines) == 3


@pytest.mark.parametrize("text", [
    "",
    "<testsuites><testsuite>",
    "<testsuites><testsuite name='x'></testsuite></testsuites>",
    "<testsuites><testcase time='1' /></testsuites>",
    "failures = 0",
])
def test_garbled_or_empty_results_fail(text):
    with pytest.raises(bench.BenchError):
        bench.parse_results(text)


def test_reset_unknowns_known_output():
    text = "VCD info: dumpfile\nchecked 40 outputs\nreset_unknowns = 3\n"
    assert bench.parse_reset_unknowns(text) == 3
    assert bench.parse_reset_unknowns("reset_unknowns = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "reset_unknowns = \n",
    "reset_unknowns = x\n",
    "reset_unknowns = 2\nreset_unknowns = 0\n",
    "reset_unknown = 0\n",
])
def test_reset_unknowns_missing_or_garbled_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_reset_unknowns(text)


def test_reason_fits_one_line_without_a_figure():
    reason = bench.one_line("lock = 0 after\n  2000 cycles")
    assert "\n" not in reason
    assert "=" not in reason
    assert reason == "lock : 0 after 2000 cycles"


def test_missing_sources_make_the_bench_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(bench, "BUILD", tmp_path / "build")
    suite = bench.Suite("probe", "top", ["rtl/none.sv"], "cases", ["one", "two"])
    monkeypatch.setattr(bench, "SUITES", [suite])
    assert bench.main() == 1
    out = capsys.readouterr().out
    assert "failures = 2" in out
    assert "reset_unknowns" not in out


def test_a_simulation_that_stops_short_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "BUILD", tmp_path / "build")
    suite = bench.Suite("probe", "top", [], "cases", ["one", "two", "three"])
    monkeypatch.setattr(bench, "SUITES", [suite])
    monkeypatch.setattr(bench, "run_suite", lambda _: {"one": (True, ""), "two": (False, "lock dropped")})
    monkeypatch.setattr(bench, "run_reset_test", lambda: 0)
    assert bench.main() == 1
    out = capsys.readouterr().out
    assert "case one pass" in out
    assert "case two FAIL lock dropped" in out
    assert "case three FAIL did not run" in out
    assert "failures = 2" in out
    assert "reset_unknowns = 0" in out


def test_a_complete_run_counts_failures_and_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "BUILD", tmp_path / "build")
    suite = bench.Suite("probe", "top", [], "cases", ["one", "two"])
    monkeypatch.setattr(bench, "SUITES", [suite])
    monkeypatch.setattr(bench, "run_suite", lambda _: {"one": (True, ""), "two": (False, "x = 3")})
    monkeypatch.setattr(bench, "run_reset_test", lambda: 2)
    assert bench.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert "failures = 1" in out
    assert "reset_unknowns = 2" in out
    assert sum("=" in line for line in out) == 2


def test_a_listed_miss_counts_only_when_it_fails_on_its_criteria(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "BUILD", tmp_path / "build")
    suite = bench.Suite("probe", "top", [], "cases", ["slow", "broken", "other", "met"])
    monkeypatch.setattr(bench, "SUITES", [suite])
    monkeypatch.setattr(bench, "LISTED_MISSES", {"slow": "too fast a drift", "broken": "too fast a drift",
                                                 "met": "too fast a drift"})
    monkeypatch.setattr(bench, "run_suite", lambda _: {
        "slow": (False, "criterion: lock dropped during the drift"),
        "broken": (False, "3 cycles differ from the twin; lock dropped during the drift"),
        "other": (False, "criterion: lock dropped"),
        "met": (True, "")})
    monkeypatch.setattr(bench, "run_reset_test", lambda: 0)
    assert bench.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert "case slow MISS lock dropped during the drift (listed: too fast a drift)" in out
    assert any(line.startswith("case broken FAIL 3 cycles differ") for line in out)
    assert "case other FAIL criterion: lock dropped" in out
    assert "case met pass" in out
    assert "listed misses: 1" in out
    assert "failures = 2" in out
