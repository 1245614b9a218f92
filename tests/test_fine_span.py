import pytest

from benches import dco, fine_span
from conftest import bench_environment
from echlock import blocks

# span and step (MHz) of each pair, bands 31, 63 and 95
SPANS = {31: 60e6, 63: 90e6, 95: 150e6}
STEPS = {31: 40e6, 63: 50e6, 95: 100e6}


def frequencies(points, spans=SPANS, steps=STEPS):
    values = []
    for band, fine in points:
        below = band if band in spans else band - 1
        base = 2e9 + 20e6 * below
        if band != below:
            values.append(base + steps[below])
        else:
            values.append(base + (spans[band] if fine == dco.FINE_TOP else 0.0))
    return values


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The bench's environment with a stand-in for the run: set runs[0] to the frequencies it gives."""
    bench_environment(tmp_path, monkeypatch)
    runs = [frequencies]

    def run(folder, header, netlist, vdd, points, bounds):
        assert bounds == fine_span.BOUNDS
        if isinstance(runs[0], Exception):
            raise runs[0]
        return runs[0](points), 42.0, 4e-12
    # the bench imports the dco bench as a module of its own folder
    monkeypatch.setattr(fine_span.dco, "run_worker", run)
    return runs


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_known_pairs(bench, capsys):
    assert fine_span.main() == 0
    out = capsys.readouterr().out
    values = figures(out)
    assert values["span_over_step_min"] == pytest.approx(1.5)
    assert values["overlap_min_pct"] == pytest.approx(100 / 3, rel=1e-5)
    assert values["pair63_span_over_step"] == pytest.approx(1.8)
    assert values["pair95_overlap_pct"] == pytest.approx(100 / 3, rel=1e-5)
    assert values["pair31_span_mhz"] == pytest.approx(60) and values["pair31_step_mhz"] == pytest.approx(40)
    assert "bands 31/32, 63/64, 95/96 only" in out and "42 s of CPU" in out


def test_worst_pair_in_either_order(bench, capsys):
    for spans, band in (({31: 60e6, 63: 40e6, 95: 150e6}, 63), ({31: 40e6, 63: 90e6, 95: 150e6}, 31)):
        bench[0] = lambda points, spans=spans: frequencies(points, spans=spans)
        assert fine_span.main() == 0
        out = capsys.readouterr().out
        assert figures(out)["span_over_step_min"] == pytest.approx(spans[band] / STEPS[band])
        assert f"least span over step at {band}/{band + 1}" in out


def test_failed_or_garbled_run_fails(bench, capsys):
    bench[0] = blocks.RunFailed("ngspice failed on dco (timestep too small)", 3.0)
    assert fine_span.main() == 1
    assert "timestep too small" in capsys.readouterr().err

    bench[0] = lambda points: frequencies(points)[:-1]
    assert fine_span.main() == 1
    assert "frequencies" in capsys.readouterr().err

    bench[0] = lambda points: [float("nan")] + frequencies(points)[1:]
    assert fine_span.main() == 1
    assert "non-finite" in capsys.readouterr().err


def test_missing_netlist_fails(netlist_missing, capsys):
    assert fine_span.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err

