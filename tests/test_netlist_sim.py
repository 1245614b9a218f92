import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import lock_inputs  # noqa: E402
import netlist_sim  # noqa: E402

CYCLES = 12


def dump_lines(cycles=CYCLES, flip=None, unknown=None):
    lines = ["# echlock_logic outputs"]
    for cycle in range(cycles):
        band = f"{96 + (cycle % 2):07b}"
        ones = 20 + cycle % 3
        fine = "0" * (63 - ones) + "1" * ones
        lock = int(cycle >= 8)
        fields = [band, fine, "1", str(lock), f"{0x2A5 if cycle > 4 else 0:010b}"]
        if flip == cycle:
            fields[1] = fine[:-30] + ("1" if fine[-30] == "0" else "0") + fine[-29:]
        if unknown == cycle:
            fields[3] = "x"
        lines.append(f"ref {cycle} " + " ".join(fields))
        for half in range(2):
            lines.append(f"apb {2 * cycle + half} {0x0091 if cycle > 3 else 0:04x} {int(half == 1 and cycle == 5)}")
    lines.append(f"end {cycles} {2 * cycles}")
    return lines


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_equal_dumps_have_no_mismatch(tmp_path):
    result = netlist_sim.compare(write(tmp_path / "rtl.txt", dump_lines()), write(tmp_path / "net.txt", dump_lines()))
    assert result["cycles"] == CYCLES
    assert result["pclk_cycles"] == 2 * CYCLES
    assert result["mismatches"] == []


@pytest.mark.parametrize("cycle", [0, 7])
def test_one_flipped_bit_is_one_mismatch_at_its_cycle(tmp_path, cycle):
    rtl = write(tmp_path / "rtl.txt", dump_lines())
    netlist = write(tmp_path / "net.txt", dump_lines(flip=cycle))
    for first, second in ((rtl, netlist), (netlist, rtl)):
        mismatches = netlist_sim.compare(first, second)["mismatches"]
        assert [(kind, at) for kind, at, _, _ in mismatches] == [("ref", cycle)]
    assert "fine" in netlist_sim.describe(mismatches[0])


def test_flipped_pready_is_a_pclk_mismatch(tmp_path):
    lines = dump_lines()
    flipped = [line.replace("apb 11 0091 1", "apb 11 0091 0") for line in lines]
    assert flipped != lines
    mismatches = netlist_sim.compare(write(tmp_path / "rtl.txt", lines),
                                     write(tmp_path / "net.txt", flipped))["mismatches"]
    assert [(kind, at) for kind, at, _, _ in mismatches] == [("apb", 11)]


def test_unknown_after_reset_is_a_mismatch_on_both_sides(tmp_path):
    lines = dump_lines(unknown=4)
    result = netlist_sim.compare(write(tmp_path / "rtl.txt", lines), write(tmp_path / "net.txt", lines))
    assert [(kind, at) for kind, at, _, _ in result["mismatches"]] == [("ref", 4)]


@pytest.mark.parametrize("cut", ["end line", "last cycles", "middle cycle"])
def test_truncated_dump_fails(tmp_path, cut):
    lines = dump_lines()
    if cut == "end line":
        lines = lines[:-1]
    elif cut == "last cycles":
        lines = lines[:-4] + [lines[-1]]
    else:
        lines = [line for line in lines if not line.startswith("ref 5 ")]
    with pytest.raises(netlist_sim.SimFailed):
        netlist_sim.compare(write(tmp_path / "rtl.txt", dump_lines()), write(tmp_path / "net.txt", lines))


def test_garbled_dump_line_fails(tmp_path):
    lines = [line.replace("ref 3 ", "ref 3 11") for line in dump_lines()]
    with pytest.raises(netlist_sim.SimFailed):
        netlist_sim.compare(write(tmp_path / "rtl.txt", dump_lines()), write(tmp_path / "net.txt", lines))


def test_report_lines(tmp_path):
    result = netlist_sim.compare(write(tmp_path / "rtl.txt", dump_lines()),
                                 write(tmp_path / "net.txt", dump_lines(flip=3)))
    equal = netlist_sim.compare(write(tmp_path / "rtl.txt", dump_lines()), write(tmp_path / "net.txt", dump_lines()))
    lines = netlist_sim.write_report(tmp_path / "report.txt", {"first": result, "second": equal}, "6_final.v",
                                     {"netlist": 1.0})
    assert "cycles_compared = 24" in lines
    assert "mismatches = 1" in lines
    assert any(line.startswith("# first, ref cycle 3") for line in lines)


def test_thresholds_and_their_models(tmp_path):
    netlist = write(tmp_path / "6_final.v", [" DFFHQNx1_ASAP7_75t_R flop (.CLK(clock),", "    .D(d));",
                                             " NAND2xp5_ASAP7_75t_L gate (.A(a),", "    .B(b),", "    .Y(y));"])
    assert netlist_sim.thresholds(netlist) == {"R", "L"}
    models = netlist_sim.cell_models()
    files = netlist_sim.model_files(models, {"R", "L"}, tmp_path)
    assert len(files) == 2 * len(netlist_sim.CELL_MODELS)
    lvt = "".join(path.read_text() for path in files[len(netlist_sim.CELL_MODELS):])
    assert "module NAND2xp5_ASAP7_75t_L " in lvt and "module DFFHQNx1_ASAP7_75t_L " in lvt
    assert "_ASAP7_75t_R " not in lvt


def test_unknown_threshold_fails(tmp_path):
    netlist = write(tmp_path / "6_final.v", [" NAND2xp5_ASAP7_75t_Q gate (.A(a),", "    .B(b),", "    .Y(y));"])
    with pytest.raises(netlist_sim.SimFailed, match="suffixes"):
        netlist_sim.thresholds(netlist)


def test_replay_of_the_rtl_against_itself(tmp_path):
    """The testbench on the RTL twice: a whole replay of the committed record, dumps equal."""
    record = lock_inputs.read_record(lock_inputs.DEFAULT_RECORD)
    arguments = netlist_sim.stimulus(record, tmp_path / "stimulus.hex")
    image = netlist_sim.compile_image("rtl", [ROOT / "rtl" / name for name in netlist_sim.LOGIC_RTL], tmp_path)
    first = netlist_sim.replay(image, "first", tmp_path, arguments)
    second = netlist_sim.replay(image, "second", tmp_path, arguments, vcd=tmp_path / "second.vcd")
    result = netlist_sim.compare(first, second)
    assert result["mismatches"] == []
    assert result["cycles"] > len(record["rows"])
    assert (tmp_path / "second.vcd").stat().st_size > 0
