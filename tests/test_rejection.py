import importlib.util
from pathlib import Path

import numpy as np
import pytest

from haclin import bench, lerner, netlist, statespace

ROOT = Path(__file__).resolve().parents[1]
DESIGN = netlist.design_from_netlists(ROOT, rho=None)

spec = importlib.util.spec_from_file_location("rejection_bench", ROOT / "benches" / "rejection.py")
rejection = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rejection)


def test_split_top_feeds_only_the_listed_instances():
    text = rejection.split_top(rejection.PATHS["vdd_signal"])
    lines = {line.split()[0].lower(): line.split() for line in text.splitlines() if line.startswith("X")}
    assert text.splitlines()[2].split()[-1] == "vdd_tone"
    for name in lerner.NAMES:
        assert "vdd_tone" in lines[f"xs{name}"] and "vdd" not in lines[f"xs{name}"]
    assert "vdd_tone" in lines["xsum"]
    assert "vdd" in lines["xclock"] and "vdd_tone" not in lines["xclock"]
    assert "vdd" in lines["xbias"] and "vdd_tone" not in lines["xbias"]


def test_split_top_refuses_an_unknown_instance():
    with pytest.raises(bench.BenchError):
        rejection.split_top(("xnone",))


def test_fit_finds_tones_under_the_filter_transient():
    # three tones, an offset and a ringing start at the filter's own poles, 50 times the
    # smallest tone
    periods = bench.held_periods(rejection.STOP)
    index = np.arange(periods)
    centres = bench.FIRST_SAMPLE + (index + 1) * bench.PERIOD
    amplitudes = {1e3: 2e-4, 9e3: 5e-5, 50e3: 1e-5}
    samples = 0.012 + sum(a * np.sin(2 * np.pi * f * centres + 0.3) for f, a in amplitudes.items())
    for k, value in enumerate(rejection.modes(DESIGN)):
        samples += 5e-4 * np.real(value ** index * np.exp(1j * k))

    chosen = (bench.held_instants(periods) >= rejection.FIT_WINDOW[0]) & (bench.held_instants(periods) <= rejection.FIT_WINDOW[1])
    found = rejection.tone_fit(samples[chosen], centres[chosen], index[chosen], rejection.TONES + rejection.EMPTY,
                               rejection.modes(DESIGN))
    for f, a in amplitudes.items():
        assert abs(found[f]) == pytest.approx(a, rel=0.01)
        assert np.angle(found[f]) == pytest.approx(0.3, abs=0.01)
    for f in rejection.EMPTY:
        assert abs(found[f]) < 1e-7


def test_modes_are_the_section_poles_and_the_hold():
    found = rejection.modes(DESIGN)
    poles = statespace.decompose(DESIGN)["poles"]
    for pole in poles:
        assert min(abs(value - pole) for value in found) < 1e-9
    assert len(found) == len(lerner.NAMES)
