import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import band_starts  # noqa: E402

VDD = 0.7


def fake_runs(monkeypatch, stop_at=None, frequency=4.5e9, write=True):
    """Replace the logic build and ngspice with a writer of a clean square wave."""
    monkeypatch.setattr(band_starts.bench, "compile_logic", lambda folder, band, fine: {})

    def ngspice(folder, deck):
        t_stop = float(deck.split(".tran")[1].split()[1])
        end = t_stop if stop_at is None else stop_at
        time = np.linspace(0, end, 20001)
        wave = np.where(np.sin(2 * np.pi * frequency * time) > 0, VDD, 0.0)
        if write:
            rows = "\n".join(f"{t:.12e} {v:.6f}" for t, v in zip(time, wave))
            (folder / "waves.txt").write_text("time v(xanalog.ck_smp)\n" + rows + "\n")
        if stop_at is not None:
            (folder / "ngspice.log").write_text("Warning: singular matrix:  check node n.x#di\n"
                                                f"doAnalyses: TRAN:  Timestep too small; time = {stop_at:g}\n")
        return 1.0

    monkeypatch.setattr(band_starts.bench, "ngspice", ngspice)


def test_full_run_gives_the_frequency(tmp_path, monkeypatch):
    fake_runs(monkeypatch, frequency=4.5e9)
    result = band_starts.start(tmp_path / "b", "header.sp", "cells.sp", VDD, 64, 32.0, 3e-9)
    assert "error" not in result
    assert result["frequency_ghz"] == pytest.approx(4.5, rel=1e-3)


def test_lower_frequency_is_not_doubled(tmp_path, monkeypatch):
    fake_runs(monkeypatch, frequency=2.25e9)
    result = band_starts.start(tmp_path / "b", "header.sp", "cells.sp", VDD, 0, 32.0, 3e-9)
    assert result["frequency_ghz"] == pytest.approx(2.25, rel=1e-3)


def test_run_that_stops_short_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, stop_at=0.48e-9)
    result = band_starts.start(tmp_path / "b", "header.sp", "cells.sp", VDD, 64, 32.0, 3e-9)
    assert "error" in result
    assert result["reached_ns"] == pytest.approx(0.48, rel=1e-3)
    assert "singular" in result["error"]


def test_missing_waves_fail(tmp_path, monkeypatch):
    fake_runs(monkeypatch, write=False)
    result = band_starts.start(tmp_path / "b", "header.sp", "cells.sp", VDD, 64, 32.0, 3e-9)
    assert "error" in result
    assert np.isnan(result["reached_ns"])


def test_corner_header_takes_the_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    header, netlist, vdd = band_starts.corner_header("ff", tmp_path)
    text = header.read_text()
    assert "/kit/asap7/models/ngspice/7nm_FF.pm" in text
    assert ".temp -40" in text and "cscale=0.8" in text
    assert vdd == pytest.approx(0.735)
    assert ".subckt counter " in netlist.read_text()


def test_unknown_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    with pytest.raises(ValueError):
        band_starts.corner_header("nokit", tmp_path)
