import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import progress  # noqa: E402

SCRIPT = Path(progress.__file__)

LOG = ("Circuit: lock\n\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\n"
       " Reference value :  1.00000e-07\r Reference value :  2.70000e-07\r Reference value :  2.7")


def run_folder(root, stop=".tran 4p 1.08u 0 4p uic", log=LOG, name="ngspice", deck="deck.sp"):
    folder = root / "spec" / "lock" / "tt" / "lock" / "settle"
    folder.mkdir(parents=True)
    (folder / deck).write_text(f"* lock\n{stop}\n.end\n")
    (folder / f"{name}.log").write_text(log)
    return folder


def lines_of(root, began=None):
    now = time.time()
    return progress.report([root], now - 60 if began is None else began, now)


@pytest.mark.parametrize("text, value", [("4p", 4e-12), ("1.08u", 1.08e-6), ("82.2n", 82.2e-9), ("1e-9", 1e-9),
                                         ("2meg", 2e6), ("10ms", 10e-3), ("$&tstop", None), ("", None)])
def test_spice_numbers(text, value):
    assert progress.spice_number(text) == (pytest.approx(value) if value is not None else None)


def test_time_reached_against_the_stop(tmp_path):
    run_folder(tmp_path)
    [line] = lines_of(tmp_path)
    # the last whole report counts, not the one cut off at the end of the log
    assert line.endswith("spec/lock/tt/lock/settle: 270.0 of 1080.0 ns (25 %)")
    assert line.startswith("progress 1:0")


def test_block_deck_named_after_its_log(tmp_path):
    folder = run_folder(tmp_path, stop="tran 4e-12 3.391925e-08 0 4e-12 uic", name="dco_fit", deck="dco_fit.sp",
                        log=" Reference value :  1.69596e-08\r")
    folder.rename(folder.parent / "dco_fit")
    assert lines_of(tmp_path)[0].endswith("lock/tt/lock/dco_fit: 17.0 of 33.9 ns (50 %)")


def test_stop_that_is_not_a_number_gives_the_time_alone(tmp_path):
    run_folder(tmp_path, stop="tran $&maxstep $&tstop 0 $&maxstep")
    assert lines_of(tmp_path)[0].endswith("settle: at 270.0 ns")


def test_noise_sweep_after_the_transient(tmp_path):
    run_folder(tmp_path, stop="tran 4e-12 3e-8", log=" Reference value :  1.00000e+06\r")
    assert lines_of(tmp_path)[0].endswith("settle: past its transient of 30.0 ns")


def test_frequency_of_a_noise_sweep_is_not_a_time(tmp_path):
    run_folder(tmp_path, stop="tran $&maxstep $&tstop 0 $&maxstep", log=" Reference value :  1.00000e+04\r")
    assert lines_of(tmp_path)[0].endswith("settle: in an analysis other than a transient")


@pytest.mark.parametrize("closing", ["lock_run_done\nNote: Simulation executed from .control section \n",
                                     "sampler_done\nngspice-45 done\n"])
def test_finished_run_is_left_out(tmp_path, closing):
    run_folder(tmp_path, log=LOG + "\r\nNo. of Data Rows : 827\n" + closing)
    [line] = lines_of(tmp_path)
    assert "no ngspice run active; last written spec/lock/tt/lock/settle/" in line


def test_old_logs_are_left_out(tmp_path):
    folder = run_folder(tmp_path)
    old = time.time() - 3600
    os.utime(folder / "ngspice.log", (old, old))
    os.utime(folder / "deck.sp", (old, old))
    [line] = lines_of(tmp_path)
    assert line.endswith(f"nothing written yet under {tmp_path}")


def test_no_ngspice_log_names_the_last_file(tmp_path):
    (tmp_path / "command.log").write_text("# start run 1: band 94, code 35\n")
    [line] = lines_of(tmp_path)
    assert "no ngspice run active; last written command.log" in line


@pytest.mark.parametrize("log", [b"\x00\xff\xfe Reference value : \x00\r", b" Reference value :  nan\r",
                                 b" Reference value :  -1e-9\r", b" Reference value :  1.2.3e-9\r",
                                 b"\xff" * 20000 + b" Reference value :  1e-9"])
def test_garbled_log_does_not_crash(tmp_path, log):
    folder = run_folder(tmp_path)
    (folder / "ngspice.log").write_bytes(log)
    [line] = lines_of(tmp_path)
    assert line.endswith("settle: running, no time point in its log yet")


def test_garbled_deck_and_missing_root(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "deck.sp").write_bytes(b"\xff\xfe.tran\x00 4p\n")
    assert lines_of(tmp_path)[0].endswith("settle: at 270.0 ns")
    assert "nothing written yet" in lines_of(tmp_path / "missing")[0]


def wrapped(tmp_path, command, every="0.2"):
    return subprocess.run([sys.executable, str(SCRIPT), "--every", every, str(tmp_path), "--", *command],
                          capture_output=True, text=True, timeout=60)


def test_wrapper_keeps_the_command_output_and_status(tmp_path):
    run_folder(tmp_path)
    child = "import sys, time; print('locked = 1'); time.sleep(1); sys.exit(3)"
    result = wrapped(tmp_path, [sys.executable, "-c", child])
    assert result.returncode == 3
    assert result.stdout == "locked = 1\n"
    assert "settle: 270.0 of 1080.0 ns (25 %)" in result.stderr


def test_wrapper_passes_a_signal_on_as_a_failure(tmp_path):
    result = wrapped(tmp_path, [sys.executable, "-c", "import os, signal; os.kill(os.getpid(), signal.SIGTERM)"])
    assert result.returncode == 128 + 15


def test_wrapper_needs_a_command(tmp_path):
    assert wrapped(tmp_path, []).returncode == 2
    assert wrapped(tmp_path, ["true"], every="0").returncode == 2


def test_failing_reader_does_not_fail_the_command(tmp_path, monkeypatch, capsys):
    def broken(*arguments):
        raise RuntimeError("reader broke")

    monkeypatch.setattr(progress, "report", broken)
    child = "import time; time.sleep(0.5); print('done')"
    assert progress.main(["--every", "0.05", str(tmp_path), "--", sys.executable, "-c", child]) == 0
    assert "reader broke" not in capsys.readouterr().err
