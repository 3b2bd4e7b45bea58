import importlib
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from haclin import bench, lerner, netlist

ROOT = Path(__file__).resolve().parent.parent


def fresh_bench(monkeypatch, fclk=None):
    """bench as a signoff run with this clock would import it."""
    if fclk is None:
        monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_FCLK", str(fclk))
    return importlib.reload(bench)


@pytest.fixture(autouse=True)
def default_clock_after(monkeypatch):
    yield
    monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    monkeypatch.delenv("HACLIN_SPICE_RUNS", raising=False)
    importlib.reload(bench)


def test_default_clock_is_the_design_clock(monkeypatch):
    clocked = fresh_bench(monkeypatch)
    assert clocked.FCLK == lerner.FS
    assert clocked.PERIOD == lerner.T
    assert clocked.SCALE == 1.0


def test_clock_from_the_environment(monkeypatch):
    clocked = fresh_bench(monkeypatch, 1.09e6)
    assert clocked.PERIOD == pytest.approx(1 / 1.09e6)
    assert clocked.SCALE == pytest.approx(2.0)
    source = clocked.clock_source(clocked.Corner("h", "n", Path("."), 1.8, 27, "tt")).splitlines()[0]
    assert source.endswith(f"{1 / 1.09e6})") and "PULSE(0 1.8" in source


@pytest.mark.parametrize("given", ["fast", "10", "1e9"])
def test_a_bad_clock_is_refused(monkeypatch, given):
    monkeypatch.setenv("SIGNOFF_FCLK", given)
    with pytest.raises(bench.BenchError):
        bench.clock_from_environment()


def test_spice_runs_limit(monkeypatch):
    monkeypatch.setenv("HACLIN_SPICE_RUNS", "2")
    assert bench.spice_runs_from_environment() == 2
    monkeypatch.setenv("HACLIN_SPICE_RUNS", "two")
    with pytest.raises(bench.BenchError):
        bench.spice_runs_from_environment()


def test_held_instants_follow_the_clock(monkeypatch):
    clocked = fresh_bench(monkeypatch, 272e3)
    instants = clocked.held_instants(3)
    assert np.diff(instants) == pytest.approx([1 / 272e3] * 2)


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_filter_tone_and_presets_scale_with_the_clock(monkeypatch):
    fresh_bench(monkeypatch)
    nominal = load_bench("filter")
    fresh_bench(monkeypatch, 1.09e6)
    fast = load_bench("filter")
    assert fast.FREQUENCY == pytest.approx(2 * nominal.FREQUENCY)
    assert fast.STOP == pytest.approx(nominal.STOP / 2)
    assert fast.FIT_WINDOW == pytest.approx(nominal.FIT_WINDOW / 2)


def test_settle_decks_take_fclk_with_the_default():
    decks = load_bench("settle_decks")
    for k in range(len(lerner.NAMES)):
        text = decks.deck(k)
        assert text.startswith("Written by benches/settle_decks.py")
        assert ".param fclk=545e3\n.param period={1/fclk}" in text
        control = "\n".join(line for line in text.split(".control", 1)[1].splitlines() if not line.startswith("option"))
        # every time of the control block comes from the clock's own period
        fixed = re.findall(r"\d+(?:\.\d+)?(?:e-6|u)\b(?!\*545e3)", control)
        assert not fixed, f"fixed times {fixed} are left in the control block"
        assert "let period = clock_pulse[6]" in control and "settle_slack_ns" in control


def test_phase_gap_takes_fclk():
    text = (ROOT / "benches" / "phase_gap.sp").read_text()
    assert ".param fclk=545e3" in text and "{1/fclk}" in text and "545e3\n" not in text.split(".control")[1]


def test_model_testbench_takes_the_clock():
    text = (ROOT / "model" / "haclin_tb.sv").read_text()
    assert '$value$plusargs("fclk=%f", fclk)' in text
    assert "545.0e3" in text


def test_droop_phase_lines(monkeypatch):
    droop = load_bench("droop")
    corner = bench.Corner("h", "n", Path("."), 1.8, 27, "tt")
    levels = dict(line.split()[1::2] for line in droop.phase_sources(corner, "phi1").splitlines())
    assert levels == {"phi1": "1.8", "phi1b": "0", "phi1d": "1.8", "phi1db": "0",
                      "phi2": "0", "phi2b": "1.8", "phi2d": "0", "phi2db": "1.8"}


def test_droop_cost_of_a_constant_leak():
    droop = load_bench("droop")
    design = netlist.design_from_netlists(ROOT, rho=None)
    size = 2 * len(lerner.NAMES) + 1
    per_period = np.zeros(size)
    per_period[-1] = 1e-4
    spent = droop.cost(design, per_period, np.zeros(size))
    assert spent["gain_db"] == 0 and spent["delay_min_us"] == 0
    # sum_sh alone: a damped integrator whose DC gain is Cf / Cd
    assert spent["offset_mv"] == pytest.approx(0.1 * design.summer.cf / design.summer.cd, rel=1e-6)
    lossy = droop.cost(design, np.zeros(size), np.full(size, -1e-3))
    assert lossy["gain_db"] < 0
