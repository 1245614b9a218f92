import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from echlock import model
from echlock.plant import typed_in_parameters

ROOT = Path(__file__).resolve().parents[1]


def load_study():
    spec = importlib.util.spec_from_file_location("servo_study", ROOT / "scripts" / "servo_study.py")
    study = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(study)
    return study


study = load_study()


def drive(logic, cycles=200):
    outputs = []
    for n in range(cycles):
        outputs.append(logic.step(n % 3 == 0, 18 * (n + 1) % 64))
    return outputs


def test_no_dither_is_the_loop_equation():
    plain = drive(model.EquationLogic(18, 90, 32.0, 16, 64, 2, scale=80))
    dithered = drive(study.DitheredLogic(18, 90, 32.0, 64, 2, 80, 0.0, 200))
    assert [(a.f, a.fine_code) for a in plain] == [(b.f, b.fine_code) for b in dithered]


def test_dither_moves_f_by_its_own_size_both_ways():
    plain = drive(model.EquationLogic(18, 90, 32.0, 16, 64, 2, scale=80))
    logic = study.DitheredLogic(18, 90, 32.0, 64, 2, 80, 0.25, 200)
    dithered = drive(logic)
    moved = np.array([b.f - a.f for a, b in zip(plain, dithered)]) / (1 << model.FRACTION_BITS)
    assert np.array_equal(moved, 0.25 * np.array(logic.applied))
    assert set(logic.applied) == {-1, 1}
    # the delta-sigma carries the dithered fraction, so the mean code follows F
    codes = np.array([b.fine_code for b in dithered])
    assert abs(codes.mean() - np.mean([b.f for b in dithered]) / (1 << model.FRACTION_BITS)) < 0.05


def test_blocks_without_parameters_fail(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps({"information": {}}))
    with pytest.raises(KeyError):
        study.main([str(path), "--output", str(tmp_path / "out.md")])
    path.write_text(json.dumps({"parameters": {"dco": {}}}))
    with pytest.raises(ValueError):
        study.main([str(path), "--output", str(tmp_path / "out.md")])


def test_dither_correlation_has_the_predicted_sign_and_size():
    parameters = typed_in_parameters("tt")
    parameters["noise"] = {"white_dbc_1mhz": -86.0, "flicker_dbc_1mhz": -90.0, "sources": {}}
    row = study.held(parameters, 18, 64, 0.25)
    assert row["dither_correlation"] < 0
    assert row["dither_correlation"] == pytest.approx(row["dither_predicted"], rel=0.35)
