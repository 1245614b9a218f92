import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("dtc_sweep", ROOT / "scripts" / "dtc_sweep.py")
dtc_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dtc_sweep)

LINES = """dtc_range_ps = 547.0
dtc_step_ps = 0.91
dtc_monotonic = 1
dtc_inl_ps = 0.27
dtc_switch_error_ps = 0.0001
dtc_jitter_ps = 0.41
dtc_power_uw = 90.7
# one ngspice run
"""


def test_known_figures_are_judged():
    rows = {name: met for name, _, _, met in dtc_sweep.judge(dtc_sweep.figures(LINES), "tt")}
    assert rows["dtc_range_ps"] and rows["dtc_step_ps"] and rows["dtc_inl_ps"] and rows["dtc_power_uw"]
    assert not rows["dtc_jitter_ps"]


def test_power_is_judged_at_tt_only():
    assert "dtc_power_uw" not in [name for name, *_ in dtc_sweep.judge(dtc_sweep.figures(LINES), "ss")]


def test_both_senses_and_a_factor_of_two():
    values = dtc_sweep.figures(LINES)
    short = dict(values, dtc_range_ps=values["dtc_range_ps"] / 2)
    coarse = dict(values, dtc_step_ps=values["dtc_step_ps"] * 2)
    assert not dict((n, m) for n, _, _, m in dtc_sweep.judge(short, "ff"))["dtc_range_ps"]
    assert not dict((n, m) for n, _, _, m in dtc_sweep.judge(coarse, "ff"))["dtc_step_ps"]


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(ValueError):
        dtc_sweep.judge(dtc_sweep.figures(LINES.replace("dtc_inl_ps = 0.27\n", "")), "tt")
    with pytest.raises(ValueError):
        dtc_sweep.figures(LINES + "dtc_inl_ps 0.27\n")
    with pytest.raises(ValueError):
        dtc_sweep.figures(LINES.replace("0.27", "0.27ps"))
