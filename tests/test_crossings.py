import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402

LIMITS = crossings.load_limits(crossings.ROOT / crossings.LIMITS)

COUNTER_LOG = """counter at 4.5e9 period 3 counted 18 expected 18
count_ok = 1
count_errors = 0
fmax_ok_ghz = 6.05
capture_setup_ps = 40.1
capture_hold_ps = 120.5
search_check_ghz = 6.05
search_count_ok = 1
"""

SAMPLER_LOG = """vearly              =  6.650000e-01
early_ok = 1
resolves_lead_2ps = 1
resolves_lag_2ps = 1
resolves_lead_10ps = 1
resolves_lag_10ps = 1
lock_offset_ps = 3.2
ref_clk_delay_ps = 15.1
sampler_failures = 0
"""

OUTBUF_LOG = """swing_pct_45 = 99.9
duty_pct_45 = 50.1
rise_ps_45 = 17.0
swing_pct_51 = 99.8
duty_pct_51 = 49.9
rise_ps_51 = 17.1
outbuf_failures = 0
"""

DCO_POST = """fmin_ghz = 1.44
fmax_ghz = 5.82
overlap_min_pct = 28.7
fine_step_mhz = 2.1
# worst overlap at bands 0/1
"""


def signoff_table(statuses=None):
    """A table as signoff sim leaves it, every dco row met unless statuses says otherwise."""
    statuses = dict({name: "met on the schematic" for name in crossings.DCO_ROWS}, **(statuses or {}))
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for name, status in statuses.items():
        lines.append(f"| {LIMITS[name]['about']} | x | 1 | u | ss | 1 | 1 | {status} |")
    return "\n".join(lines) + "\n"


def make_run(tmp_path, bench, files, status=0, name="ss_temp_-40.0", table=None):
    out = tmp_path / f"{bench}_case"
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    if bench == "dco":
        (out / "spec" / "table.md").write_text(signoff_table() if table is None else table)
    for file_name, text in files.items():
        (folder / file_name).write_text(text)
    return {"bench": bench, "case": "slow_cold", "corner": "ss", "settings": {"temp": "-40"},
            "out": out, "status": status}


def test_parse_takes_last_value_and_skips_text():
    figures = crossings.parse_figures("a = 1\nnote = text\na = 2.5e-3\n# b = 4\n  c   =  -7 \n")
    assert figures == {"a": 2.5e-3, "c": -7.0}


@pytest.mark.parametrize("bench, files", [
    ("counter", {"run.log": COUNTER_LOG}),
    ("sampler", {"run.log": SAMPLER_LOG}),
    ("outbuf", {"run.log": OUTBUF_LOG}),
    ("dco", {"run.log": "tran done\n", "post.log": DCO_POST}),
])
def test_good_runs_work(tmp_path, bench, files):
    result = crossings.assess(make_run(tmp_path, bench, files), LIMITS)
    assert result["worked"] and not result["failed"], result["reason"]


def test_counter_errors_fail(tmp_path):
    log = COUNTER_LOG.replace("count_errors = 0", "count_errors = 2").replace("count_ok = 1", "count_ok = 0")
    result = crossings.assess(make_run(tmp_path, "counter", {"run.log": log}), LIMITS)
    assert not result["worked"] and not result["failed"]
    assert "2 count errors" in result["reason"]


def test_sampler_decision_fails(tmp_path):
    log = SAMPLER_LOG.replace("resolves_lag_2ps = 1", "resolves_lag_2ps = 0")
    result = crossings.assess(make_run(tmp_path, "sampler", {"run.log": log}), LIMITS)
    assert not result["worked"]
    assert "resolves_lag_2ps" in result["reason"]


@pytest.mark.parametrize("old, new, word", [
    ("swing_pct_51 = 99.8", "swing_pct_51 = 80", "swing"),
    ("duty_pct_45 = 50.1", "duty_pct_45 = 56", "duty"),
    ("duty_pct_45 = 50.1", "duty_pct_45 = 44", "duty"),
])
def test_outbuf_limits(tmp_path, old, new, word):
    result = crossings.assess(make_run(tmp_path, "outbuf", {"run.log": OUTBUF_LOG.replace(old, new)}), LIMITS)
    assert not result["worked"]
    assert word in result["reason"]


@pytest.mark.parametrize("row", ["range_low", "range_high", "band_overlap"])
def test_dco_held_to_signoff_verdicts(tmp_path, row):
    table = signoff_table({row: "missed on the schematic"})
    result = crossings.assess(make_run(tmp_path, "dco", {"post.log": DCO_POST}, status=1, table=table), LIMITS)
    assert not result["worked"] and not result["failed"]
    assert row in result["reason"]


def test_dco_without_signoff_table_fails(tmp_path):
    run = make_run(tmp_path, "dco", {"post.log": DCO_POST})
    (run["out"] / "spec" / "table.md").unlink()
    result = crossings.assess(run, LIMITS)
    assert result["failed"] and not result["worked"]


def test_dco_table_missing_a_row_fails(tmp_path):
    table = "\n".join(line for line in signoff_table().splitlines() if LIMITS["band_overlap"]["about"] not in line)
    result = crossings.assess(make_run(tmp_path, "dco", {"post.log": DCO_POST}, table=table), LIMITS)
    assert result["failed"] and "band_overlap" in result["reason"]


def test_dco_limits_come_from_the_rows():
    assert LIMITS["range_low"]["max"] == 2.9
    assert LIMITS["range_high"]["min"] == 4.6
    assert LIMITS["band_overlap"]["min"] == 10


def test_missing_figure_is_a_failure(tmp_path):
    result = crossings.assess(make_run(tmp_path, "counter", {"run.log": COUNTER_LOG.replace("search_count_ok = 1", "")}),
                              LIMITS)
    assert result["failed"] and not result["worked"]
    assert "search_count_ok" in result["reason"]


def test_garbled_figure_is_a_failure(tmp_path):
    log = OUTBUF_LOG.replace("swing_pct_45 = 99.9", "swing_pct_45 = nan")
    result = crossings.assess(make_run(tmp_path, "outbuf", {"run.log": log}), LIMITS)
    assert result["failed"] and not result["worked"]


def test_empty_log_is_a_failure(tmp_path):
    result = crossings.assess(make_run(tmp_path, "sampler", {"run.log": ""}), LIMITS)
    assert result["failed"] and not result["worked"]


def test_no_run_folder_is_a_failure(tmp_path):
    run = {"bench": "outbuf", "case": "slow_cold", "corner": "ss", "settings": {}, "out": tmp_path / "none",
           "status": 0}
    result = crossings.assess(run, LIMITS)
    assert result["failed"]


def test_bad_exit_status_fails_good_figures(tmp_path):
    result = crossings.assess(make_run(tmp_path, "outbuf", {"run.log": OUTBUF_LOG}, status=1), LIMITS)
    assert not result["worked"]
    assert "exit status 1" in result["reason"]


def test_no_status_recorded_fails(tmp_path):
    assert crossings.read_status(tmp_path / "never_run") < 0
    result = crossings.assess(make_run(tmp_path, "outbuf", {"run.log": OUTBUF_LOG}, status=-1), LIMITS)
    assert not result["worked"]
    assert "no exit status" in result["reason"]


def test_two_names_take_two_at_options():
    arguments = crossings.command("sampler", "ff", {"vdd": "0.665", "temp": "125"}, "build/x")
    assert arguments[arguments.index("--at") + 1] == "vdd=0.665"
    assert arguments[-2:] == ["--at", "temp=125"]


def test_passives_follow_the_deck():
    assert crossings.bench_parameters(crossings.ROOT / crossings.CONFIG, "sampler") == {"rscale", "cscale"}
    corner, settings = crossings.case_settings("fast_passives_high", {"cscale"})
    assert corner == "ff" and settings == {"cscale": "1.2"}
    corner, settings = crossings.case_settings("slow_passives_low", None)
    assert settings == {"rscale": "0.8", "cscale": "0.8"}


def test_table_marks_failures(tmp_path):
    good = crossings.assess(make_run(tmp_path / "a", "outbuf", {"run.log": OUTBUF_LOG}), LIMITS)
    bad = crossings.assess(make_run(tmp_path / "b", "outbuf", {"run.log": ""}), LIMITS)
    text = crossings.table([good, bad], root=tmp_path)
    rows = [line for line in text.splitlines() if line.startswith("| outbuf")]
    assert "| yes |" in rows[0]
    assert "run failed" in rows[1]
