from pathlib import Path

import numpy as np
import pytest

from haclin import bench, measure

CASES = Path(__file__).parent / "cases"


def tone(gain, phase_deg, offset=0.0, f=10e3, amplitude=0.2):
    t = np.arange(0, 0.35e-3, 20e-9)
    v = offset + gain * amplitude * np.sin(2 * np.pi * f * t + np.radians(phase_deg))
    return t, v


def test_gain_fit_known_gain_and_phase():
    t, v = tone(0.7, -37.0, offset=0.012)
    fit = measure.gain_fit(t, v, 10e3, 0.15e-3, 0.35e-3, 0.2)
    assert fit["gain_db"] == pytest.approx(20 * np.log10(0.7), abs=0.01)
    assert fit["phase_deg"] == pytest.approx(-37.0, abs=0.05)
    assert fit["offset"] == pytest.approx(0.012, abs=1e-6)


def test_gain_fit_catches_factor_of_two():
    t, v = tone(2 * 0.7, -37.0)
    fit = measure.gain_fit(t, v, 10e3, 0.15e-3, 0.35e-3, 0.2)
    assert fit["gain_db"] == pytest.approx(20 * np.log10(0.7) + 6.02, abs=0.01)
    assert abs(fit["gain_db"] - 20 * np.log10(0.7)) > 6.0


def test_gain_fit_rejects_empty_window():
    t, v = tone(1.0, 0.0)
    with pytest.raises(ValueError, match="points"):
        measure.gain_fit(t, v, 10e3, 0.5e-3, 0.6e-3, 0.2)


def test_group_delay_pure_delay():
    f = np.linspace(7.5e3, 12.5e3, 201)
    delay = measure.group_delay(f, np.exp(-2j * np.pi * f * 123e-6))
    assert np.allclose(delay, 123e-6, rtol=1e-9)


def test_group_delay_sign():
    # a lag is a positive delay, a lead a negative one
    f = np.linspace(7.5e3, 12.5e3, 201)
    assert np.all(measure.group_delay(f, np.exp(-2j * np.pi * f * 50e-6)) > 0)
    assert np.all(measure.group_delay(f, np.exp(2j * np.pi * f * 50e-6)) < 0)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_greatest_and_least(values):
    assert measure.worst_greatest(values) == (values.index(3.0), 3.0)
    assert measure.worst_least(values) == (1, 1.0)


@pytest.mark.parametrize("values", [[301.0, 262.0, 336.0], [336.0, 262.0, 301.0]])
def test_worst_from_target(values):
    i, value = measure.worst_from_target(values, 300.0)
    assert value == 262.0 and values[i] == 262.0
    i, value, margin = measure.worst_margin(values, 260.0, 340.0)
    assert value == 262.0 and margin == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[335.0, 262.5], [262.5, 335.0]])
def test_worst_margin_upper_side(values):
    _, value, margin = measure.worst_margin(values, 260.0, 336.0)
    assert value == 335.0 and margin == pytest.approx(1.0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("time v(vout)\n 0.0 0.9\n 1e-6 0.91\n")
    names, data = measure.read_wrdata(path)
    assert names == ["time", "v(vout)"]
    assert data.shape == (2, 2) and data[1, 1] == 0.91


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_read_wrdata_bad_input(name):
    with pytest.raises(ValueError, match=name):
        measure.read_wrdata(CASES / name)


def test_printed_values_are_read_by_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: deck\nGAIN_DB = 71.5\nunit_f = 1.0e-13,0.0\nother = x\n")
    assert measure.read_printed(log, ["gain_db", "unit_f"]) == {"gain_db": 71.5, "unit_f": 1e-13}
    with pytest.raises(ValueError, match="nothing printed for absent"):
        measure.read_printed(log, ["gain_db", "absent"])
    with pytest.raises(ValueError, match="not a number"):
        measure.read_printed(log, ["other"])


def test_a_value_printed_twice_fails_when_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_db = 71.5\ngain_db = 70.0\n")
    assert measure.read_printed(log, ["gain_db"]) == {"gain_db": 70.0}
    with pytest.raises(ValueError, match="twice"):
        measure.read_printed(log, ["gain_db"], once=True)



def held_decay(tau, stop=3e-3, initial=-0.9, offset=-0.012):
    t = np.arange(1, int(stop / bench.PERIOD) + 1) * bench.PERIOD
    return t, offset + initial * np.exp(-t / tau)


@pytest.mark.parametrize("periods", [104.1, 52.0])
def test_last_outside_of_a_decay(periods):
    # 0.9 V decaying at the sections' radius (104.1 periods) leaves 1 mV at tau ln(900), 1.30 ms.
    # The record runs to 3 ms, so that what is left in its last 0.2 ms is under 1 uV.
    tau = periods * bench.PERIOD
    last, final = measure.last_outside(*held_decay(tau), 1e-3, 0.2e-3)
    assert final == pytest.approx(-0.012, abs=1e-6)
    assert last == pytest.approx(tau * np.log(900), abs=bench.PERIOD)


def test_last_outside_of_a_settled_record():
    t = np.arange(1, 1000) * bench.PERIOD
    last, final = measure.last_outside(t, np.full(t.shape, 0.3), 1e-3, 0.2e-3)
    assert last == t[0] and final == pytest.approx(0.3)


@pytest.mark.parametrize("case", ["slow", "ringing", "drift"])
def test_last_outside_fails_on_a_record_that_never_settles(case):
    t = np.arange(1, int(2e-3 / bench.PERIOD) + 1) * bench.PERIOD
    v = {
        "slow": -0.9 * np.exp(-t / 2e-3),
        "ringing": 5e-3 * np.sin(2 * np.pi * 10e3 * t),
        "drift": 10e-3 * t / 2e-3,
    }[case]
    with pytest.raises(ValueError, match="never settles"):
        measure.last_outside(t, v, 1e-3, 0.2e-3)
