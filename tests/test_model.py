from pathlib import Path

import numpy as np
import pytest

from haclin import bench, lerner, measure, model, netlist, settling, statespace, taps

ROOT = Path(__file__).resolve().parents[1]
DESIGN = netlist.design_from_netlists(ROOT, rho=None)
CAPS = model.design_capacitances(DESIGN)
IDEAL = {"ota1": 0.0, "ota2": 0.0, "sum": 0.0}
SETTLING = {"ota1": 5e-5, "ota2": 1e-4, "sum": 2.3e-3}

def values(gain_db=400.0, residues=IDEAL, tap_table=None, **changes):
    found = model.parameters(CAPS, gain_db, residues, tap_table or model.ideal_taps(), 300.0)
    found.update(changes)
    return found


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def model_figures(folder, binary, found):
    data = model.run(folder, found, "impulse", binary=binary)
    return model.figures(data[:, 2], model.IMPULSE_AMPLITUDE)


# The model against the state-space model of the same units

@pytest.mark.parametrize("gain_db, residues", [(400.0, IDEAL), (78.0, SETTLING)])
def test_model_matches_the_state_space_model(tmp_path, binary, gain_db, residues):
    gain = np.inf if gain_db > 300 else 10 ** (gain_db / 20)
    expected = lerner.figures(statespace.response(DESIGN, gain=gain, settling=residues))
    found = model_figures(tmp_path, binary, values(gain_db, residues))
    assert found["ripple_db"] == pytest.approx(expected["ripple_db"], abs=0.01)
    assert found["stopband_db"] == pytest.approx(expected["stopband_db"], abs=0.01)
    assert found["gain_10k_db"] == pytest.approx(expected["gain_10k_db"], abs=0.01)
    assert found["delay_min"] == pytest.approx(expected["delay_min"], abs=0.1e-6)
    assert found["delay_max"] == pytest.approx(expected["delay_max"], abs=0.1e-6)


def test_finite_gain_lowers_the_gain(tmp_path, binary):
    ideal = model_figures(tmp_path, binary, values())
    low = model_figures(tmp_path, binary, values(60.0))
    assert low["gain_10k_db"] < ideal["gain_10k_db"] - 0.1


# Delay and sign through the model and its measurement

PASSBAND = np.linspace(*lerner.PASSBAND, 201)


def test_measurement_recovers_a_pure_delay():
    held = np.zeros(64)
    held[5] = 0.01
    h = model.response_from_samples(held, 0.01)(PASSBAND)
    # five periods of delay and one of the hold's latency
    assert measure.group_delay(PASSBAND, h) == pytest.approx(np.full(len(PASSBAND), 6 * lerner.T), rel=1e-9)
    assert np.abs(h) == pytest.approx(np.ones(len(PASSBAND)))


def test_measurement_tells_a_sign_flip():
    held = np.zeros(64)
    held[5] = 0.01
    plain = model.response_from_samples(held, 0.01)(PASSBAND)
    flipped = model.response_from_samples(-held, 0.01)(PASSBAND)
    assert measure.group_delay(PASSBAND, flipped) == pytest.approx(measure.group_delay(PASSBAND, plain))
    assert np.real(flipped / plain) == pytest.approx(np.full(len(PASSBAND), -1.0))


def test_a_tap_one_period_late_adds_one_period_of_delay(tmp_path, binary):
    plain = model_figures(tmp_path, binary, values())
    late = {name: dict(tap, delay=1) for name, tap in model.ideal_taps().items()}
    delayed = model_figures(tmp_path, binary, values(tap_table=late))
    assert delayed["delay_min"] - plain["delay_min"] == pytest.approx(lerner.T, abs=1e-9)
    assert delayed["delay_max"] - plain["delay_max"] == pytest.approx(lerner.T, abs=1e-9)


def test_every_sign_flipped_turns_the_output(tmp_path, binary):
    plain = model_figures(tmp_path, binary, values())
    flipped = {name: dict(tap, sign=-tap["sign"]) for name, tap in model.ideal_taps().items()}
    turned = model_figures(tmp_path, binary, values(tap_table=flipped))
    assert turned["gain_10k_db"] == pytest.approx(plain["gain_10k_db"], abs=1e-9)
    assert (turned["phase_10k_deg"] - plain["phase_10k_deg"]) % 360 == pytest.approx(180.0)


def test_the_high_corrector_on_phi1_spoils_the_response(tmp_path, binary):
    slipped = model.ideal_taps()
    slipped["13k33"] = {"sign": 1, "phase": 1, "delay": 1}
    found = model_figures(tmp_path, binary, values(tap_table=slipped))
    assert found["delay_min"] < 260e-6
    assert found["stopband_db"] < 36


# Parameter file

def test_a_missing_parameter_file_fails(tmp_path, binary):
    with pytest.raises(model.ModelError, match="cannot open the parameter file"):
        model.run(tmp_path, values(), "absent", binary=binary, params_path=tmp_path / "absent.params")


def test_a_garbled_parameter_file_fails(tmp_path, binary):
    path = tmp_path / "garbled.params"
    model.write_parameters(path, values())
    path.write_text(path.read_text().replace("cf ", "cf x", 1))
    with pytest.raises(model.ModelError, match="does not read as a name and a number"):
        model.run(tmp_path, values(), "garbled", binary=binary, params_path=path)


def test_a_parameter_left_out_fails(tmp_path, binary):
    found = values()
    del found["cd"]
    with pytest.raises(model.ModelError, match="has no parameter cd"):
        model.run(tmp_path, found, "short", binary=binary)


def test_a_tap_phase_out_of_range_fails(tmp_path, binary):
    with pytest.raises(model.ModelError, match="tap_phase_7k50"):
        model.run(tmp_path, values(tap_phase_7k50=3), "phase", binary=binary)


def test_parameters_refuse_a_missing_capacitance():
    short = dict(CAPS)
    del short["7k50_c_in"]
    with pytest.raises(KeyError):
        model.parameters(short, 80.0, IDEAL, model.ideal_taps(), 300.0)


def test_parameters_refuse_a_value_that_is_not_finite():
    with pytest.raises(model.ModelError, match="residue_sum"):
        model.parameters(CAPS, 80.0, dict(IDEAL, sum=np.nan), model.ideal_taps(), 300.0)


# Noise

def test_model_kt_c_noise_agrees_with_the_state_space_estimate(tmp_path, binary):
    expected = statespace.noise_rms(DESIGN, 300.0)
    record = model.run(tmp_path, values(), "noise", stimulus="dc", amplitude=0.0, periods=16384,
                       noise=True, seed=3, binary=binary)
    assert model.noise_rms(record[model.NOISE_SEGMENT:, 2]) == pytest.approx(expected, rel=0.15)


def test_noise_rms_of_white_noise():
    sigma = 1e-3
    held = np.random.default_rng(5).normal(0.0, sigma, 65536)
    band = statespace.NOISE_BAND
    expected = sigma * np.sqrt(2 * lerner.T * (band[1] - band[0]))
    assert model.noise_rms(held) == pytest.approx(expected, rel=0.05)
    assert model.noise_rms(2 * held) == pytest.approx(2 * expected, rel=0.05)


def test_noise_rms_refuses_a_short_record():
    with pytest.raises(model.ModelError):
        model.noise_rms(np.zeros(100))


def test_sampled_variances_follow_the_density():
    found = model.sampled_variances({"sum": np.full(11, 4e-15)})
    assert found["sum"] == pytest.approx(4e-15 / (2 * lerner.T))


# Block measurements that feed the model

def test_first_arrival_of_a_normal_tap_and_of_one_on_phi1():
    # phase ends phi1, phi2, ...; the step is in period 2, so ends 0 to 3 come before it
    offset = np.array([0.02, 0.0] * 4)
    normal = offset + np.array([0, 0, 0, 0, 0, 0.11, 0.11, 0.11])
    late = offset + np.array([0, 0, 0, 0, 0, 0, 0.05, 0.001])
    negative = offset + np.array([0, 0, 0, 0, 0, -0.06, -0.06, -0.06])
    assert taps.first_arrival(normal, 2) == (2, 1)
    assert taps.first_arrival(late, 2) == (3, 1)
    assert taps.first_arrival(negative, 2) == (2, -1)
    assert taps.first_arrival(offset, 2) == (0, 0)


def test_first_arrival_past_wander_before_the_tap():
    # the 7.5 kHz tap at ff_cold, mismatch sample 1, in the CI run on a9a787f: vout fell 11 mV
    # from the phi1 end before the step to the step's own phi1 end, then the tap landed in phi2
    ends = [1.0017, 0.9856, 0.9908, 0.9785, 0.9798, 1.0969, 1.0973, 1.0963]
    assert taps.first_arrival(ends, 2) == (2, 1)


def test_first_arrival_refuses_a_record_that_ends_at_the_step():
    with pytest.raises(ValueError):
        taps.first_arrival(np.zeros(4), 2)


def test_residues_of_known_exponential_transfers():
    t = np.linspace(0, settling.STOP, 20001)
    vdd = 1.8
    phi1 = np.where(t > bench.PERIOD / 2, vdd, 0.0)
    tau = 0.1e-6
    start = bench.PERIOD / 2

    def transfer(begin, size):
        return np.where(t > begin, size * (1 - np.exp(-(t - begin) / tau)), 0.0)

    out = transfer(start, 0.4)
    v2 = transfer(start, -0.3)
    sum_out = transfer(settling.LONG_END, 0.3)
    found = settling.residues(t, out, v2, sum_out, phi1, vdd)
    assert found["ota1"] == pytest.approx(np.exp(-(settling.PHASE_END - start) / tau), rel=0.02)
    assert found["ota2"] == pytest.approx(np.exp(-(settling.PHASE_END - start) / tau), rel=0.02)
    assert found["sum"] == pytest.approx(np.exp(-(settling.SUM_END - settling.LONG_END) / tau), rel=0.02)


def test_residues_refuse_a_run_with_no_phi1():
    t = np.linspace(0, settling.STOP, 101)
    flat = np.zeros_like(t)
    with pytest.raises(ValueError, match="phi1"):
        settling.residues(t, flat, flat, flat, flat, 1.8)
