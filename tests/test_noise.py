import importlib.util
from pathlib import Path

import numpy as np
import pytest

from haclin import lerner, netlist, statespace

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise)

DESIGN = netlist.design_from_netlists(ROOT, rho=None)
F = np.linspace(*statespace.NOISE_BAND, 201)
A, _ = statespace.matrices(DESIGN)
SIZE = 2 * len(DESIGN.sections) + 1


def flat(names, density):
    return {name: np.full(F.shape, density) for name in names}


def test_direct_term_integrates_its_density():
    columns = {("sum", None): (np.zeros(SIZE), 1.0)}
    power = noise.band_power(A, columns, flat(["sum"], 1e-14), F)
    assert power == pytest.approx(1e-14 * (F[-1] - F[0]), rel=1e-9)


def test_same_sample_adds_in_amplitude_and_others_in_power():
    column = statespace.step(DESIGN, np.zeros(SIZE), 0.0, noise={(2, "c_couple"): 1.0})
    one = {("ota2", 2): (column, 0.0)}
    other = {("hold1_9k17", 2): (column, 0.0)}
    densities = flat(["ota2", "hold1_9k17"], 1e-14)
    single = noise.band_power(A, one, densities, F)
    assert noise.band_power(A, noise.combined(one, one), densities, F) == pytest.approx(4 * single)
    assert noise.band_power(A, noise.combined(one, other), densities, F) == pytest.approx(2 * single)


def test_opposite_errors_on_one_sample_cancel():
    column = statespace.step(DESIGN, np.zeros(SIZE), 0.0, noise={(2, "c_couple"): 1.0})
    one = {("ota2", 2): (column, 0.0)}
    opposite = {("ota2", 2): (-column, 0.0)}
    assert noise.band_power(A, noise.combined(one, opposite), flat(["ota2"], 1e-14), F) == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("k", range(6))
def test_hold_phase_samples_follow_the_section_sign(k):
    columns = noise.sampled_columns(DESIGN)
    name = lerner.NAMES[k]
    hold, _ = columns[(f"hold1_{name}", k)]
    couple = statespace.step(DESIGN, np.zeros(SIZE), 0.0, noise={(k, "c_couple"): 1.0})
    if lerner.SIGNS[k] < 0:
        # a negative section's Cs takes v1 at the same instant as c_couple
        assert not np.allclose(hold, couple)
        assert (f"ota1_{name}", k) not in columns
    else:
        assert np.allclose(hold, couple)
        section = DESIGN.sections[k]
        cs_only = statespace.step(DESIGN, np.zeros(SIZE), 0.0, noise={("sum", f"cs_{k}"): 1.0})
        assert np.allclose(columns[(f"ota1_{name}", k)][0], cs_only * (1 + section.c_damp / section.c_int1))


def test_loads_come_from_the_section_netlists():
    configs = noise.loop_configs(DESIGN)
    for name in lerner.NAMES:
        out = configs[f"hold1_{name}"][4]
        assert any(line.startswith("XCload_out") for line in out)
        assert any(line.startswith("XCload_v2") for line in configs[f"ota2_{name}"][4])
        # every section is drawn, so no schematic carries estimated wiring
        assert not any(line.startswith("Cw_") for line in out)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(ValueError, match="no such wrdata"):
        noise.sampled_density(tmp_path / "noise_hold_sum.dat", statespace.NOISE_BAND)


def test_white_density_aliases_into_the_band(tmp_path):
    # 10 nV/rtHz from 1 Hz to 100 MHz: what lies above half the clock folds as 2 sigma^2 T
    f = np.logspace(0, 8, 2001)
    path = tmp_path / "noise_white.dat"
    path.write_text("".join(f"{x:.9e} {10e-9:.9e}\n" for x in f))
    density = noise.sampled_density(path, statespace.NOISE_BAND)
    above = (1e8 - lerner.FS / 2) * 1e-16
    assert np.allclose(density, 1e-16 + 2 * above * lerner.T, rtol=1e-3)
