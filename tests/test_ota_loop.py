import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("ota_loop_bench", ROOT / "benches" / "ota_loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

F = np.logspace(-2, 9, 221)


def two_pole(gain, first, second):
    s = 2j * np.pi * F
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def probes(true_loop, loading):
    """What the two injections read on a loop a whose source impedance times the gate's
    admittance is loading: the loaded loop gain is a/(1 + loading)."""
    t_v = true_loop + loading
    t_i = (1 + true_loop) / loading
    voltage_y = 1 / (1 + t_v)
    voltage_x = -t_v * voltage_y
    current = t_i / (1 + t_i)
    return voltage_x, voltage_y, current


def test_double_injection_recovers_the_loaded_loop():
    a = two_pole(1e4, 1e3, 30e6)
    loading = 0.1 * np.ones_like(F)
    t = loop.loop_gain(*probes(a, loading))
    assert np.allclose(t, a / 1.1, rtol=1e-9)
    # the voltage probe alone reads high by the loading
    voltage_x, voltage_y, _ = probes(a, loading)
    assert not np.allclose(-voltage_x / voltage_y, a / 1.1, rtol=1e-3)


@pytest.mark.parametrize("second, margin, crossing", [(10e6 / np.sqrt(2), 45.0, 7.071e6), (15e6, 60.0, 8.660e6)])
def test_phase_margin_of_a_two_pole_loop(second, margin, crossing):
    # 10 MHz gain-bandwidth, so the second pole sets the margin
    found, pm = loop.phase_margin(F, two_pole(1e4, 1e3, second))
    assert pm == pytest.approx(margin, abs=0.3)
    assert found == pytest.approx(crossing, rel=0.01)


def test_phase_margin_catches_a_sign_error():
    t = two_pole(1e4, 1e3, 30e6)
    _, pm = loop.phase_margin(F, t)
    with pytest.raises(ValueError, match="never falls"):
        loop.phase_margin(F, np.full(F.shape, 1e-3 + 0j))
    _, flipped = loop.phase_margin(F, -t)
    assert abs(flipped - pm) == pytest.approx(180.0, abs=0.5)


@pytest.mark.parametrize("bad", ["nan", "short", "order"])
def test_phase_margin_refuses_garbled_input(bad):
    t = two_pole(1e4, 1e3, 30e6)
    f = F.copy()
    if bad == "nan":
        t = t.copy()
        t[100] = np.nan
    elif bad == "short":
        f, t = f[:2], t[:2]
    else:
        f = f[::-1]
    with pytest.raises(ValueError):
        loop.phase_margin(f, t)


def test_break_in_the_core_of_a_hierarchical_section():
    blocks = loop.subckts((CASES / "loop_hierarchical.spice").read_text())
    texts, top, path, gate = loop.broken_copy(blocks, "section", "vg1", "t", "v", ["Lextra out vg1 1e9"])
    assert top == "section__t" and path == ["xcore"] and gate == "vg1_gate"
    core, section = texts
    assert "Xota1 vcm vg1_gate out" in core and "Xota2 vcm vg2 v2" in core
    assert "Vbreak vg1_gate vg1 dc 0 ac 1" in core and "Ibreak 0 vg1_gate dc 0 ac 0" in core
    assert "Xsw vg1 vcm phi" in core
    assert "core__t" in section and "Lextra" in section and "Vbreak" not in section


def test_break_on_every_finger_of_a_flat_section():
    blocks = loop.subckts((CASES / "loop_flat.spice").read_text())
    texts, top, path, gate = loop.broken_copy(blocks, "section", "vg1", "t", "i", [])
    (text,) = texts
    assert path == [] and gate == "vg1_gate"
    assert text.count("vg1_gate tail") == 2 and "X2 fold_b vcm tail" in text
    assert "X3 vg1 phi1 vcm" in text and "C0 vg1 out" in text
    assert "Vbreak vg1_gate vg1 dc 0 ac 0" in text and "Ibreak 0 vg1_gate dc 0 ac 1" in text


def test_no_gate_on_the_net_fails():
    blocks = loop.subckts((CASES / "loop_flat.spice").read_text())
    with pytest.raises(ValueError, match="no transistor gate"):
        loop.broken_copy(blocks, "section", "vg2", "t", "v", [])
    with pytest.raises(ValueError, match="no subcircuit"):
        loop.broken_copy(blocks, "biquad_7k50", "vg1", "t", "v", [])


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        loop.subckts(".subckt a x y\nR1 x y 1k\n")


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("1 0 0 0 0\n2 0 0 0 0\n")
    with pytest.raises(ValueError, match="columns"):
        loop.read_loops(path, {("ota1_x", "phi1", "v"): (), ("ota1_x", "phi1", "i"): ()})
