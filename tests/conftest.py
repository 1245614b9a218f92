import pytest


def bench_environment(folder, monkeypatch, cells="* cells\n"):
    """A command bench's signoff environment in folder, with a tt header and the given cells."""
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* tt\n")
    if cells is not None:
        netlist.write_text(cells)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")


@pytest.fixture
def netlist_missing(tmp_path, monkeypatch):
    """A command bench's signoff environment whose netlist file does not exist."""
    bench_environment(tmp_path, monkeypatch, cells=None)
