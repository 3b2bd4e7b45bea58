import numpy as np
import pytest

from haclin import lerner, statespace

DESIGN = statespace.Design(
    (
        statespace.Section(61, 69, 1, 5, 5, 16),
        statespace.Section(71, 62, 2, 3, 11, 28),
        statespace.Section(75, 61, 2, 3, 17, 29),
        statespace.Section(70, 58, 2, 7, 9, 11),
        statespace.Section(71, 71, 2, 8, 13, 12),
        statespace.Section(70, 78, 2, 8, 16, 13),
    ),
    statespace.Summer((19, 25, 27, 25, 25, 11), 26, 24),
    0.443,
)


def difference_equations(design, x, v1, v2, vout):
    """The biquad and sum_sh equations written out, one period per input sample."""
    out = []
    for value in x:
        for k, section in enumerate(design.sections):
            v2_new = v2[k] + section.k_c * v1[k]
            v1[k] = v1[k] + section.k_in * value - section.k_f * v2_new - section.k_d * (v2_new - v2[k])
            v2[k] = v2_new
        summer = design.summer
        vout = (1 - summer.cd / summer.cf) * vout + sum(
            sign * cs / summer.cf * v for sign, cs, v in zip(lerner.SIGNS, summer.cs, v1)
        )
        out.append(vout)
    return np.array(out), v1, v2


def test_response_matches_closed_form():
    f = np.linspace(2e3, 30e3, 57)
    expected = np.zeros(len(f), complex)
    for sign, section, cs in zip(lerner.SIGNS, DESIGN.sections, DESIGN.summer.cs):
        expected += sign * section.k_in * cs / DESIGN.summer.cf * lerner.bandpass(f, section.pole)
    expected *= lerner.hold(f, DESIGN.summer.damping)
    assert np.allclose(statespace.response(DESIGN, with_latency=False)(f), expected, rtol=1e-9)


def test_impulse_matches_difference_equations():
    x = np.zeros(200)
    x[0] = 1.0
    vout, *_ = difference_equations(DESIGN, x, [0.0] * 6, [0.0] * 6, 0.0)
    assert np.allclose(statespace.impulse(DESIGN, 200)[:, -1], vout, atol=1e-12)


def test_steady_state_has_no_transient():
    amplitude, f, phase, t0 = 0.2, 10e3, 0.3, 0.4e-6
    start = statespace.steady_state(DESIGN, amplitude, f, phase, t0, index=0)
    names = [f"{state}_{name}" for state in ("v1", "v2") for name in lerner.NAMES]
    v1 = [start[f"v1_{name}"] for name in lerner.NAMES]
    v2 = [start[f"v2_{name}"] for name in lerner.NAMES]
    n = np.arange(1, 301)
    x = amplitude * np.sin(2 * np.pi * f * (n * lerner.T + t0) + phase)
    vout, v1, v2 = difference_equations(DESIGN, x, v1, v2, start["vout"])

    end = statespace.steady_state(DESIGN, amplitude, f, phase, t0, index=300)
    expected = [statespace.steady_state(DESIGN, amplitude, f, phase, t0, index=i)["vout"] for i in (298, 299, 300)]
    assert np.allclose(vout[-3:], expected, atol=1e-9)
    assert np.allclose(v1, [end[f"v1_{name}"] for name in lerner.NAMES], atol=1e-9)
    assert np.allclose(v2, [end[f"v2_{name}"] for name in lerner.NAMES], atol=1e-9)
    assert len(names) == 12
    # a 200 mV tone at 10 kHz comes out near -0.5 dB
    assert np.abs(vout).max() == pytest.approx(0.2 * 10 ** (-0.5 / 20), rel=0.05)


def test_finite_gain_lowers_radius_and_gain():
    ideal = abs(statespace.response(DESIGN)(np.array([10e3]))[0])
    huge = abs(statespace.response(DESIGN, gain=1e12)(np.array([10e3]))[0])
    finite = abs(statespace.response(DESIGN, gain=10 ** (66 / 20))(np.array([10e3]))[0])
    assert huge == pytest.approx(ideal, rel=1e-9)
    assert -1.0 < 20 * np.log10(finite / ideal) < -0.05
    a, _ = statespace.matrices(DESIGN, gain=10 ** (66 / 20))
    assert np.abs(np.linalg.eigvals(a)).max() < lerner.R


def test_input_cap_noise_by_hand():
    # Section 6k67 has c_in = 1 unit (100 fF) and c_int1 = 61. Its c_in leaves 2 kT/C per
    # sample (kT/C in each phase), which reaches v1 through k_in (1 - z^-1)/D(z). For
    # D = 1 - 2 r cos(theta) z^-1 + r^2 z^-2 the sum of the squared impulse response is
    # 2 / ((1 - r^2)(1 + r^2 + 2 r cos(theta))), so the variance of v1 over the whole band is
    # 2 kT/C k_in^2 2 / ((1 - r^2)(1 + r^2 + 2 r cos(theta))).
    # At 300 K: 2 kT/C = 8.284e-8 V^2, k_in^2 = 2.687e-4, and with r = 0.990439,
    # theta = 4.404 deg the last factor is 26.52, so 5.91e-10 V^2 or 24.3 uV rms.
    section = DESIGN.sections[0]
    r, theta = abs(section.pole), np.angle(section.pole)
    by_hand = 2 * statespace.BOLTZMANN * 300 / 100e-15 * section.k_in ** 2 * 2 / (
        (1 - r ** 2) * (1 + r ** 2 + 2 * r * np.cos(theta)))
    assert by_hand == pytest.approx(5.91e-10, rel=0.01)

    found = statespace.noise_contributions(DESIGN, 300, band=(0, lerner.FS / 2), row=0, points=40001, only=[(0, "c_in")])
    assert found[(0, "c_in")] == pytest.approx(by_hand, rel=0.005)


def test_filter_noise_near_budget():
    # kT/C of every switched cap at the held vout, 6.67 to 13.33 kHz
    assert statespace.noise_rms(DESIGN, 300.15) == pytest.approx(220e-6, rel=0.05)
    assert statespace.noise_rms(DESIGN, 358.15) / statespace.noise_rms(DESIGN, 300.15) == pytest.approx(
        np.sqrt(358.15 / 300.15))


def float_design(design, unit=100e-15):
    values = {}
    for name, section in zip(lerner.NAMES, design.sections):
        for cap in ("c_int1", "c_int2", "c_in", "c_couple", "c_freq", "c_damp"):
            values[f"{name}_{cap}"] = getattr(section, cap) * unit
    for name, cs in zip(lerner.NAMES, design.summer.cs):
        values[f"sum_cs_{name}"] = cs * unit
    values["sum_cf"], values["sum_cd"] = design.summer.cf * unit, design.summer.cd * unit
    return values


def test_measured_capacitances_give_the_integer_response():
    f = np.linspace(2e3, 30e3, 57)
    for unit in (100e-15, 114.5e-15):
        measured = statespace.design_from_capacitances(float_design(DESIGN, unit))
        assert isinstance(measured.sections[0].c_int1, float)
        for gain in (np.inf, 10 ** (66 / 20)):
            assert np.allclose(statespace.response(measured, gain)(f), statespace.response(DESIGN, gain)(f), rtol=1e-12)


def test_fractional_capacitance_moves_the_pole():
    values = float_design(DESIGN)
    values["6k67_c_freq"] *= 1.01
    measured = statespace.design_from_capacitances(values)
    r, theta = statespace.pole_of(61, 69, 5, 5.05, 16)
    pole = statespace.decompose(measured)["poles"][0]
    assert abs(pole) == pytest.approx(r, rel=1e-12)
    assert np.angle(pole) == pytest.approx(theta, rel=1e-12)
    assert np.angle(pole) > np.angle(DESIGN.sections[0].pole)


def test_missing_or_negative_capacitance_fails():
    values = float_design(DESIGN)
    del values["sum_cd"]
    with pytest.raises(ValueError, match="sum_cd"):
        statespace.design_from_capacitances(values)
    values = float_design(DESIGN)
    values["9k17_c_in"] = -1e-13
    with pytest.raises(ValueError, match="9k17_c_in"):
        statespace.design_from_capacitances(values)


def test_decomposition_with_ideal_otas():
    parts = statespace.decompose(DESIGN)
    for k, section in enumerate(DESIGN.sections):
        assert parts["poles"][k] == pytest.approx(section.pole, rel=1e-12)
        assert parts["poles"][k].imag > 0
        assert parts["zeros"][k] == pytest.approx(1.0, abs=1e-14)
        expected = lerner.SIGNS[k] * section.k_in * DESIGN.summer.cs[k] / DESIGN.summer.cf
        assert parts["residues"][k] == pytest.approx(expected, rel=1e-12)
    assert parts["hold"] == pytest.approx(DESIGN.summer.damping, rel=1e-12)


@pytest.mark.parametrize("gain", [np.inf, 10 ** (66 / 20), 300.0])
def test_decomposition_rebuilds_the_response(gain):
    f = np.linspace(100.0, 250e3, 301)
    parts = statespace.decompose(DESIGN, gain)
    zi = lerner.unit_delay(f)
    total = np.zeros(len(f), complex)
    for pole, zero, residue in zip(parts["poles"], parts["zeros"], parts["residues"]):
        total += residue * (1 - zero * zi) / ((1 - pole * zi) * (1 - np.conj(pole) * zi))
    total *= zi / (1 - parts["hold"] * zi)
    assert np.allclose(total, statespace.response(DESIGN, gain)(f), rtol=1e-9, atol=1e-12)
    if np.isfinite(gain):
        assert np.all(parts["zeros"] < 1) and np.all(np.abs(parts["poles"]) < np.abs(statespace.decompose(DESIGN)["poles"]))


def test_settling_per_ota():
    f = np.linspace(5e3, 15e3, 21)
    same = {"ota1": 1e-3, "ota2": 1e-3, "sum": 1e-3}
    assert np.allclose(statespace.response(DESIGN, settling=same)(f), statespace.response(DESIGN, settling=1e-3)(f), rtol=1e-14)
    parts = statespace.decompose(DESIGN, settling={"ota1": 0.0, "ota2": 0.0, "sum": 0.1})
    ideal = statespace.decompose(DESIGN)
    assert np.allclose(parts["poles"], ideal["poles"], rtol=1e-14)
    # a tenth of each sum_sh transfer left behind: the hold pole moves to 0.9 a + 0.1
    assert parts["hold"] == pytest.approx(0.9 * DESIGN.summer.damping + 0.1, rel=1e-12)
    assert np.allclose(parts["residues"], 0.9 * ideal["residues"], rtol=1e-12)
    left = statespace.decompose(DESIGN, settling={"ota1": 0.0, "ota2": 0.01, "sum": 0.0})
    assert not np.allclose(left["poles"], ideal["poles"], rtol=1e-6)
