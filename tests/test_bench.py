import numpy as np
import pytest

from haclin import bench

F = 10e3
AMPLITUDE = 0.2
STOP = 0.35e-3
T = bench.PERIOD


def staircase(gain, phase_deg, offset=0.0, glitch=0.05):
    """Held output of a sampled tone, with the dips of the real vout and uneven points.

    vout[n] answers the input sample of period n, steps in phi2 of period n and holds to the
    next phi2. It dips by `glitch` for 100 ns when Cd connects in phi1 and for 60 ns at the
    start of phi2, and the points are packed into the dips as ngspice does.
    """
    periods = int(STOP / T) + 2
    n = np.arange(-1, periods)
    inputs = bench.FIRST_SAMPLE + n * T
    held = offset + gain * AMPLITUDE * np.sin(2 * np.pi * F * inputs + np.radians(phase_deg))

    coarse = np.arange(0, STOP, 10e-9)
    fine = []
    for k in range(periods):
        phi1 = T / 2 + k * T
        phi2 = T + k * T
        fine.append(phi1 + np.linspace(0, 100e-9, 200))
        fine.append(phi2 + np.linspace(0, 60e-9, 200))
    t = np.unique(np.concatenate([coarse, *fine]))
    t = t[t <= STOP]

    # stair value: the latest vout whose step (start of phi2 of its period) has passed
    step_times = T + n * T
    index = np.searchsorted(step_times, t, side="right") - 1
    v = held[np.clip(index, 0, None)]
    into_period = (t - T / 2) % T
    dips = (into_period < 100e-9) | ((into_period >= T / 2) & (into_period < T / 2 + 60e-9))
    return t, v - glitch * dips


def expected_phase(phase_deg):
    # against the stair centre, one period after the sample
    return phase_deg - 360 * F * T


def test_held_fit_known_gain_and_phase():
    t, v = staircase(0.9, -20.0, offset=0.011)
    fit = bench.held_tone_fit(t, v, F, STOP - 0.2e-3, STOP, AMPLITUDE)
    assert fit["gain_db"] == pytest.approx(20 * np.log10(0.9), abs=0.005)
    assert fit["phase_deg"] == pytest.approx(expected_phase(-20.0), abs=0.05)
    assert fit["offset"] == pytest.approx(0.011, abs=1e-4)


def test_held_fit_ignores_glitches_that_bias_a_raw_fit():
    from haclin import measure

    t, v = staircase(0.9, -20.0)
    held = bench.held_tone_fit(t, v, F, STOP - 0.2e-3, STOP, AMPLITUDE)
    raw = measure.gain_fit(t, v, F, STOP - 0.2e-3, STOP, AMPLITUDE)
    assert abs(raw["offset"]) > 0.01
    assert held["offset"] == pytest.approx(0.0, abs=1e-4)


def test_held_fit_catches_factor_of_two_and_sign():
    t, v = staircase(1.8, -20.0)
    fit = bench.held_tone_fit(t, v, F, STOP - 0.2e-3, STOP, AMPLITUDE)
    assert fit["gain_db"] == pytest.approx(20 * np.log10(1.8), abs=0.005)

    t, v = staircase(-0.9, -20.0)
    fit = bench.held_tone_fit(t, v, F, STOP - 0.2e-3, STOP, AMPLITUDE)
    assert fit["gain_db"] == pytest.approx(20 * np.log10(0.9), abs=0.005)
    lead = (fit["phase_deg"] - expected_phase(-20.0)) % 360
    assert lead == pytest.approx(180.0, abs=0.05)


def test_held_fit_catches_a_sample_off_by_one_period():
    t, v = staircase(0.9, -20.0 - 360 * F * T)
    fit = bench.held_tone_fit(t, v, F, STOP - 0.2e-3, STOP, AMPLITUDE)
    assert fit["phase_deg"] == pytest.approx(expected_phase(-20.0) - 6.606, abs=0.05)


def test_held_fit_takes_a_repeated_time_point():
    t, v = staircase(0.9, -20.0)
    k = len(t) // 3
    t, v = np.insert(t, k, t[k]), np.insert(v, k, v[k])
    fit = bench.held_tone_fit(t, v, F, STOP - 0.2e-3, STOP, AMPLITUDE)
    assert fit["gain_db"] == pytest.approx(20 * np.log10(0.9), abs=0.005)


def test_held_fit_needs_a_record_that_covers_the_window():
    t, v = staircase(0.9, -20.0)
    short = t <= 0.25e-3
    with pytest.raises(ValueError, match="outside the record"):
        bench.held_tone_fit(t[short], v[short], F, STOP - 0.2e-3, STOP, AMPLITUDE)


def test_held_fit_rejects_garbled_records():
    t, v = staircase(0.9, -20.0)
    bad = v.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        bench.held_tone_fit(t, bad, F, STOP - 0.2e-3, STOP, AMPLITUDE)
    with pytest.raises(ValueError, match="backwards"):
        bench.held_tone_fit(t[::-1], v[::-1], F, STOP - 0.2e-3, STOP, AMPLITUDE)
    with pytest.raises(ValueError, match="shapes"):
        bench.held_tone_fit(t, v[:-1], F, STOP - 0.2e-3, STOP, AMPLITUDE)


def test_held_instants_sit_before_the_end_of_phi2():
    ends = bench.held_instants(3)
    assert np.allclose(ends, T / 2 + np.array([1, 2, 3]) * T - 30e-9)


# Mismatch switch of signoff's header

@pytest.mark.parametrize("line, drawn", [(".param MC_MM_SWITCH=1", True), (".PARAM mc_mm_switch = 0", False)])
def test_the_header_tells_a_mismatch_sample(tmp_path, line, drawn):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt sample 3\n{line}\n.option seed=3\n")
    corner = bench.Corner(str(header), "", tmp_path, 1.8, 27.0, "tt")
    assert bench.mismatch_on(corner) is drawn


@pytest.mark.parametrize("text", ["* tt\n", ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=x\n"])
def test_a_header_without_one_clear_switch_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(bench.BenchError, match="MC_MM_SWITCH"):
        bench.mismatch_on(bench.Corner(str(header), "", tmp_path, 1.8, 27.0, "tt"))


def test_a_missing_header_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.mismatch_on(bench.Corner(str(tmp_path / "none.spice"), "", tmp_path, 1.8, 27.0, "tt"))
