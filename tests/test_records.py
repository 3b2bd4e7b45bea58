import numpy as np
import pytest

from haclin import lerner, model, records

COLUMNS = 2 + len(records.state_names())


def record(periods, states):
    data = np.zeros((periods, COLUMNS))
    data[:, 0] = np.arange(periods)
    data[:, 2:] = states
    return data


# Peaks and bounds of the state columns

def test_peaks_take_the_greatest_magnitude_from_the_start_period():
    states = np.zeros((10, COLUMNS - 2))
    states[2, 0] = -0.3
    states[7, 0] = 0.1
    states[8, 5] = 0.2
    peaks = records.peaks(record(10, states))
    assert peaks[0] == pytest.approx(0.3)
    assert peaks[5] == pytest.approx(0.2)
    assert records.peaks(record(10, states), start=5)[0] == pytest.approx(0.1)


def test_a_start_past_the_record_fails():
    with pytest.raises(ValueError, match="outside"):
        records.peaks(record(4, 0.0), start=4)


def test_a_record_of_the_wrong_width_fails():
    with pytest.raises(ValueError, match="columns"):
        records.states(np.zeros((4, COLUMNS - 1)))


def test_the_l1_bound_is_the_summed_magnitude_over_the_amplitude():
    states = np.zeros((6, COLUMNS - 2))
    states[:, 3] = [0.0, 0.002, -0.003, 0.001, 0.0, -0.004]
    bounds = records.l1_bounds(record(6, states), 0.01)
    assert bounds[3] == pytest.approx(1.0)
    assert bounds[0] == 0


def test_state_gains_of_a_one_period_delay_are_flat():
    states = np.zeros((64, COLUMNS - 2))
    states[1, 2] = 0.01
    gains = records.state_gains(record(64, states), 0.01, np.array([1e3, 10e3, 30e3]))
    assert gains[2] == pytest.approx(np.ones(3))


# Swing of the OTA swing deck

def test_the_swing_is_the_lesser_shift(tmp_path):
    deck = tmp_path / "swing.sp"
    deck.write_text("* swing\nvshift_low a b dc -0.45\nvshift_high c d dc 0.40\n.end\n")
    assert records.ota_swing(deck) == pytest.approx(0.40)


@pytest.mark.parametrize("lines, message", [
    ("vshift_low a b dc -0.45\n", "no vshift_low and vshift_high"),
    ("vshift_low a b dc 0.1\nvshift_high c d dc 0.4\n", "either side"),
    ("vshift_low a b dc -0.4x\nvshift_high c d dc 0.4\n", "not a number"),
])
def test_a_swing_deck_without_two_shifts_about_vcm_fails(tmp_path, lines, message):
    deck = tmp_path / "swing.sp"
    deck.write_text("* swing\n" + lines)
    with pytest.raises(ValueError, match=message):
        records.ota_swing(deck)


def test_a_missing_swing_deck_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        records.ota_swing(tmp_path / "none.sp")


# Noise density

def test_white_noise_has_the_density_of_its_variance():
    sigma = 1e-4
    held = np.random.default_rng(7).normal(0, sigma, 16 * model.NOISE_SEGMENT)
    f, density = records.noise_density(held)
    inside = (f > 1e3) & (f < 0.45 * lerner.FS)
    assert np.mean(density[inside]) == pytest.approx(2 * sigma ** 2 * lerner.T, rel=0.05)


def test_a_short_noise_record_fails():
    with pytest.raises(ValueError, match="two segments"):
        records.noise_density(np.zeros(model.NOISE_SEGMENT))
