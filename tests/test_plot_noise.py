import json
import subprocess
import sys
from pathlib import Path

import pytest

from echlock import model
from test_model import typed_parameters

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_noise  # noqa: E402

RATIO, CODE = 18, 32.0


@pytest.fixture(scope="module")
def typed_spectra():
    return plot_noise.spectra(typed_parameters(), RATIO, CODE)


def model_row(parameters):
    """The model bench's jitter case: the lock pair with the servo on from the search's scale."""
    scale = model.search_scale(parameters, model.nearest_band(parameters, RATIO))
    return model.lock_noise(parameters, RATIO, CODE, 1, model.K_P_LOCK, model.K_I_LOCK, scale=scale, servo=True)


def test_sum_is_the_model_row(typed_spectra):
    _, _, jitter = typed_spectra
    row = model_row(typed_parameters())
    assert jitter["sum"] * 1e12 == pytest.approx(row["jitter_rms_ps"], rel=1e-3)


def test_sources_add_in_power(typed_spectra):
    _, parts, jitter = typed_spectra
    assert set(parts) == set(plot_noise.SOURCES) | {"sum"}
    power = sum(jitter[name] ** 2 for name in plot_noise.SOURCES)
    assert power == pytest.approx(jitter["sum"] ** 2, rel=1e-3)


def test_dco_noise_six_db_up_doubles_its_jitter():
    # at a held scale, because the servo would move the loop with the noise
    _, _, jitter = plot_noise.spectra(typed_parameters(), RATIO, CODE, servo=False)
    louder = typed_parameters()
    louder["noise"]["white_dbc_1mhz"] += 20 * 0.30103
    louder["noise"]["flicker_dbc_1mhz"] += 20 * 0.30103
    _, _, moved = plot_noise.spectra(louder, RATIO, CODE, servo=False)

    # The extra noise widens the phase error and lowers the bang-bang gain, so not exactly 2 and 1.
    # At the lock pair's low bandwidth the error is mostly DCO noise, so the gain moves by about 4 %.
    assert moved["dco"] / jitter["dco"] == pytest.approx(2.0, rel=0.03)
    assert moved["reference"] / jitter["reference"] == pytest.approx(1.0, rel=0.06)


def write_run(folder, parameters, log=""):
    (folder / "blocks").mkdir(parents=True)
    (folder / "blocks" / "blocks.json").write_text(json.dumps({"parameters": parameters}))
    (folder / "command.log").write_text(log)


def plot(folder, *options):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_noise.py"), str(folder), *options],
                          capture_output=True, text=True)


def test_plot_from_a_run_folder(tmp_path):
    row = model_row(typed_parameters())
    log = f"jitter_rms_ps = {row['jitter_rms_ps']:.3f}\njitter_worst_ratio = {RATIO}\njitter_worst_code = {CODE}\n"
    write_run(tmp_path / "run", typed_parameters(), log)
    result = plot(tmp_path / "run", "--output", str(tmp_path / "noise.png"))
    assert result.returncode == 0, result.stderr
    assert "sum:" in result.stdout
    assert 0 < (tmp_path / "noise.png").stat().st_size < 60_000


def test_plot_that_disagrees_with_its_run_fails(tmp_path):
    log = f"jitter_rms_ps = 9.0\njitter_worst_ratio = {RATIO}\njitter_worst_code = {CODE}\n"
    write_run(tmp_path / "run", typed_parameters(), log)
    assert plot(tmp_path / "run", "--output", str(tmp_path / "noise.png")).returncode != 0


@pytest.mark.parametrize("damage", ["no blocks", "garbled", "no case"])
def test_unusable_run_fails(tmp_path, damage):
    folder = tmp_path / "run"
    parameters = typed_parameters()
    if damage == "garbled":
        parameters["dco"].pop("fine_codes")
    write_run(folder, parameters)
    if damage == "no blocks":
        (folder / "blocks" / "blocks.json").unlink()
    assert plot(folder, "--output", str(tmp_path / "noise.png")).returncode != 0
    assert not (tmp_path / "noise.png").exists()
