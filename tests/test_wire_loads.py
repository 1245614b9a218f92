import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import wire_loads  # noqa: E402

MIN_ROW = {"name": "range_high", "bench": "dco", "figure": "dco.fmax_ghz", "min": 4.6, "max": None,
           "unit": "GHz", "stretch": False, "corners": ["tt"]}
MAX_ROW = {"name": "range_low", "bench": "dco", "figure": "dco.fmin_ghz", "min": None, "max": 2.9,
           "unit": "GHz", "stretch": False, "corners": ["tt"]}
HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))


def table_cells(text, row, corner):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:2] == [row, corner]:
            return cells
    raise AssertionError(f"no line for {row} at {corner}")


@pytest.mark.parametrize("base, wire", [(5.8, 4.9), (4.9, 5.8)])
def test_min_row_margins_in_both_orders(tmp_path, base, wire):
    write_values(tmp_path / "base", [f"range_high,tt,{base},GHz,schematic"])
    write_values(tmp_path / "out" / "dco_tt", [f"range_high,tt,{wire},GHz,schematic"])
    text, missing, failed = wire_loads.build_table(
        [MIN_ROW], tmp_path / "base", wire_loads.read_values(tmp_path / "base" / "spec" / "values.csv"),
        tmp_path / "out", {("dco", "tt"): wire_loads.read_values(tmp_path / "out" / "dco_tt" / "spec" / "values.csv")},
        {("dco", "tt"): 0}, root=tmp_path)
    cells = table_cells(text, "range_high", "tt")
    assert missing == 0 and not failed
    assert float(cells[4]) == pytest.approx(base)
    assert float(cells[5]) == pytest.approx(base - 4.6)
    assert float(cells[6]) == pytest.approx(wire)
    assert float(cells[7]) == pytest.approx(wire - 4.6)
    assert float(cells[8]) == pytest.approx(wire - base)


@pytest.mark.parametrize("base, wire", [(1.4, 3.1), (3.1, 1.4)])
def test_max_row_margins_in_both_orders(tmp_path, base, wire):
    baseline = {("range_low", "tt"): base}
    wire_values = {("dco", "tt"): {("range_low", "tt"): wire}}
    text, missing, _ = wire_loads.build_table([MAX_ROW], tmp_path, baseline, tmp_path, wire_values,
                                              {("dco", "tt"): 0}, root=tmp_path)
    cells = table_cells(text, "range_low", "tt")
    assert missing == 0
    assert float(cells[5]) == pytest.approx(2.9 - base)
    assert float(cells[7]) == pytest.approx(2.9 - wire)
    assert (float(cells[7]) < 0) == (wire > 2.9)


def test_margin_by_hand():
    assert wire_loads.margin(MIN_ROW, 5.0) == pytest.approx(0.4)
    assert wire_loads.margin(MIN_ROW, 4.0) == pytest.approx(-0.6)
    assert wire_loads.margin(MAX_ROW, 2.0) == pytest.approx(0.9)
    assert wire_loads.margin(MAX_ROW, 3.5) == pytest.approx(-0.6)
    both = dict(MIN_ROW, min=1.0, max=3.0)
    assert wire_loads.margin(both, 2.8) == pytest.approx(0.2)
    assert wire_loads.margin(both, 1.1) == pytest.approx(0.1)


def test_missing_figure_fails(tmp_path):
    baseline = {("range_low", "tt"): 1.4}
    text, missing, _ = wire_loads.build_table([MAX_ROW], tmp_path, baseline, tmp_path, {("dco", "tt"): None},
                                              {("dco", "tt"): 0}, root=tmp_path)
    assert missing == 1
    assert table_cells(text, "range_low", "tt")[6] == "missing"


def test_garbled_value_is_missing(tmp_path):
    write_values(tmp_path, ["range_low,tt,failed,GHz,schematic", "range_high,tt,nan,GHz,schematic"])
    values = wire_loads.read_values(tmp_path / "spec" / "values.csv")
    assert wire_loads.pick(values, "range_low", "tt") is None
    assert wire_loads.pick(values, "range_high", "tt") is None

    # signoff writes a run with --at as the corner and its setting
    swept = {("range_low", "ss cwire=3e-16"): 1.42}
    assert wire_loads.pick(swept, "range_low", "ss") == 1.42
    assert wire_loads.pick(swept, "range_low", "tt") is None


def test_garbled_header_fails(tmp_path):
    (tmp_path / "values.csv").write_text("name,value\nrange_low,1.4\n")
    with pytest.raises(ValueError):
        wire_loads.read_values(tmp_path / "values.csv")


def test_pick_takes_the_corner_only(tmp_path):
    values = {("range_low", "ss"): 1.44, ("range_low", "tt"): 1.95, ("range_low", "ff"): 2.5}
    assert wire_loads.pick(values, "range_low", "tt") == 1.95
    assert wire_loads.pick(values, "range_low", "ss") == 1.44
    assert wire_loads.pick(values, "range_high", "tt") is None


def test_rows_and_corners_of_the_limits():
    rows = wire_loads.load_rows(wire_loads.ROOT / wire_loads.LIMITS, wire_loads.BENCHES)
    by_name = {row["name"]: row for row in rows}
    assert by_name["band_overlap_mismatch"]["corners"] == ["tt"]
    assert by_name["jitter_integrated"]["corners"] == ["ss"]
    assert by_name["range_low"]["corners"] == ["tt", "ss", "ff"]
    assert "power" not in by_name and "logic_bench" not in by_name
    pairs = wire_loads.bench_corners(rows)
    assert ("mismatch", "tt") in pairs and ("mismatch", "ss") not in pairs
    assert pairs[0][0] == "lock"


def test_project_rows_take_the_limits_corners():
    rows = wire_loads.load_rows(wire_loads.ROOT / wire_loads.CONFIG, wire_loads.BENCHES, ["tt", "ss", "ff"])
    by_name = {row["name"]: row for row in rows}
    assert by_name["servo_settle"]["corners"] == ["tt", "ss", "ff"]
    assert by_name["dj_long"]["bench"] == "lock"
    assert "range_low" not in by_name and "startup_settle" not in by_name
    assert wire_loads.load_rows(wire_loads.ROOT / wire_loads.CONFIG, wire_loads.BENCHES)[0]["corners"] == []


def test_report_only_exits_non_zero_on_a_missing_figure(tmp_path):
    baseline = tmp_path / "base"
    lines = [f"range_low,{corner},1.5,GHz,schematic" for corner in ("tt", "ss", "ff")]
    lines += [f"range_high,{corner},5.5,GHz,schematic" for corner in ("tt", "ss", "ff")]
    lines += [f"band_overlap,{corner},28,%,schematic" for corner in ("tt", "ss", "ff")]
    write_values(baseline, lines)
    out = tmp_path / "out"
    for corner in ("tt", "ss", "ff"):
        kept = [line.replace("1.5", "1.6") for line in lines if f",{corner}," in line]
        if corner == "ff":
            kept = kept[:2]
        write_values(out / f"dco_{corner}", kept)
        wire_loads.status_path(out / f"dco_{corner}").write_text("0\n")
    arguments = ["--report-only", "--only", "dco", "--baseline", str(baseline), "--out", str(out)]
    assert wire_loads.main(arguments) == 1
    text = (out / "wire_loads.md").read_text()
    assert table_cells(text, "band_overlap", "ff")[6] == "missing"
    assert table_cells(text, "range_low", "tt")[6] == "1.6"


def test_report_only_passes_when_complete_and_shows_the_status(tmp_path):
    baseline = tmp_path / "base"
    lines = [f"{row},{corner},{value},GHz,schematic" for corner in ("tt", "ss", "ff")
             for row, value in (("range_low", 1.5), ("range_high", 5.5), ("band_overlap", 28))]
    write_values(baseline, lines)
    out = tmp_path / "out"
    for corner in ("tt", "ss", "ff"):
        wire = [line.replace(",28,", ",8.9,") if corner == "ss" else line for line in lines if f",{corner}," in line]
        write_values(out / f"dco_{corner}", wire)
        wire_loads.status_path(out / f"dco_{corner}").write_text("0\n")
    wire_loads.status_path(out / "dco_ss").write_text("1\n")
    arguments = ["--report-only", "--only", "dco", "--baseline", str(baseline), "--out", str(out)]

    # a missed row is a result of the study, and signoff's status 1 for it is shown, not taken as a failure
    assert wire_loads.main(arguments) == 0
    text = (out / "wire_loads.md").read_text()
    assert "Missed at 0.3 fF: band_overlap at ss." in text
    assert "dco at ss (exit status 1)" in text
    assert float(table_cells(text, "band_overlap", "ss")[7]) == pytest.approx(-1.1)


def test_command_doubles_the_wire_load():
    arguments = wire_loads.command("model", "ss", "build/wire_loads/model_ss")
    assert arguments[arguments.index("--at") + 1] == "cwire=0.3e-15"
    assert arguments[arguments.index("--corner") + 1] == "ss"
