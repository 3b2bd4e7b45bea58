from pathlib import Path

import pytest

from haclin import capacitance as sections
from haclin import lerner, netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LOG = CASES / "sections_tt.log"

CAPS = sections.capacitors()
UNIT = 99.97e-15


def exact(expected, unit=UNIT):
    return {key: units * unit for key, units in expected.items()}


def test_every_capacitor_is_measured_once():
    keys = [key for key, *_ in CAPS]
    assert len(keys) == len(set(keys)) == 6 * len(netlist.SECTION_CAPS) + len(netlist.SUM_CAPS)
    assert set(keys) == set(sections.expected_units(ROOT))


def test_runs_move_one_plate_of_each_instance():
    groups = sections.drive_groups(CAPS)
    assert len(groups) == 8
    for group in groups:
        instances = [node.split(".")[0] if "." in node else node for node in group]
        owners = {next(instance for _, instance, drive, _ in CAPS if drive == node) for node in group}
        assert len(owners) == len(group) == len(set(instances))
    for _, _, drive, read in CAPS:
        assert drive != read
        assert sum(drive in group for group in groups) == 1
        assert not any(read in group for group in groups if drive in group)


def test_read_plate_is_the_virtual_ground():
    plates = {key: (drive, read) for key, _, drive, read in CAPS}
    assert plates["7k50_c_int1"] == ("out_7k50", "xs_7k50.vg1")
    assert plates["7k50_c_damp"] == ("xs_7k50.v2", "xs_7k50.vg1")
    assert plates["sum_cf"] == ("out_sum", "xsum.vg")


def test_log_of_a_real_run_reads_back():
    measured, gain_db = sections.read_results(LOG, CAPS)
    assert gain_db == pytest.approx(78.17, abs=0.01)
    assert measured["7k50_c_int1"] == pytest.approx(80 * UNIT, rel=1e-4)
    assert measured["6k67_c_in"] == pytest.approx(1 * UNIT, rel=1e-4)
    expected = sections.expected_units(ROOT)
    unit = sections.corner_unit(measured, expected)
    assert unit == pytest.approx(UNIT, rel=1e-4)
    assert sections.unit_errors(measured, expected, unit) == []


def test_known_units_pass_and_factor_two_is_caught():
    expected = {"7k50_c_int1": 80, "7k50_c_in": 2, "sum_cf": 20, "sum_cd": 19, "9k17_c_damp": 17}
    measured = exact(expected)
    unit = sections.corner_unit(measured, expected)
    assert unit == pytest.approx(UNIT)
    assert sections.unit_errors(measured, expected, unit) == []

    measured["7k50_c_in"] *= 2
    assert sections.corner_unit(measured, expected) == pytest.approx(UNIT)
    assert sections.unit_errors(measured, expected, unit) == ["7k50_c_in"]
    measured["7k50_c_in"] /= 4
    assert sections.unit_errors(measured, expected, unit) == ["7k50_c_in"]


def test_one_unit_short_is_caught():
    expected = {"7k50_c_int1": 80, "7k50_c_int2": 75, "sum_cf": 20}
    measured = exact(expected)
    measured["7k50_c_int1"] = 79 * UNIT
    assert sections.unit_errors(measured, expected, UNIT) == ["7k50_c_int1"]


def test_cap_corner_reads_the_same_units():
    expected = {"7k50_c_int1": 80, "7k50_c_in": 2, "sum_cf": 20, "sum_cd": 19}
    for scale in (1.145, 0.866):
        measured = exact(expected, UNIT * scale)
        unit = sections.corner_unit(measured, expected)
        assert unit == pytest.approx(UNIT * scale)
        assert sections.unit_errors(measured, expected, unit) == []
        assert sections.unit_errors(measured, expected, 100e-15) != []


def test_missing_measurement_fails():
    expected = {"7k50_c_int1": 80, "sum_cf": 20}
    with pytest.raises(ValueError, match="sum_cf"):
        sections.unit_errors({"7k50_c_int1": 80 * UNIT}, expected, UNIT)
    with pytest.raises(ValueError, match="sum_cf"):
        sections.corner_unit({"7k50_c_int1": 80 * UNIT}, expected)


def rewrite(tmp_path, change):
    path = tmp_path / "sections.log"
    path.write_text(change(LOG.read_text()))
    return path


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        sections.read_results(tmp_path / "absent.log", CAPS)


def test_missing_line_fails(tmp_path):
    path = rewrite(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("cap_sum_cd ")))
    with pytest.raises(ValueError, match="cap_sum_cd"):
        sections.read_results(path, CAPS)


def test_missing_gain_fails(tmp_path):
    path = rewrite(tmp_path, lambda text: text.replace("ota_gain =", "ota_gain_lost ="))
    with pytest.raises(ValueError, match="ota_gain"):
        sections.read_results(path, CAPS)


def test_garbled_number_fails(tmp_path):
    path = rewrite(tmp_path, lambda text: text.replace("cap_7k50_c_in = 1.9", "cap_7k50_c_in = x.9"))
    with pytest.raises(ValueError, match="cap_7k50_c_in"):
        sections.read_results(path, CAPS)


@pytest.mark.parametrize("value", ["nan", "-1.999e-13", "0.0"])
def test_unphysical_capacitance_fails(tmp_path, value):
    path = rewrite(tmp_path, lambda text: "\n".join(
        f"cap_sum_cf = {value}" if line.startswith("cap_sum_cf ") else line for line in text.splitlines()))
    with pytest.raises(ValueError, match="cap_sum_cf"):
        sections.read_results(path, CAPS)


def test_repeated_result_fails(tmp_path):
    path = rewrite(tmp_path, lambda text: text + "\ncap_sum_cf = 2e-12\n")
    with pytest.raises(ValueError, match="twice"):
        sections.read_results(path, CAPS)


def test_deck_holds_every_plate_and_moves_each_once():
    class Corner:
        vdd, vcm = 1.8, 0.9
        header = "header.spice"
        netlist = str(CASES / "biquad_good.spice")

    corner = Corner()
    text = sections.deck(corner, CAPS, sections.drive_groups(CAPS))
    nodes = {node for _, _, drive, read in CAPS for node in (drive, read)}
    for node in nodes:
        assert f"{sections.source_name(node)} {node} 0 dc 0.9 ac 0" in text
        assert text.count(f"alter @{sections.source_name(node)}[acmag] = 1") == sum(
            node == drive for drive in {drive for _, _, drive, _ in CAPS})
    assert text.count("\nac lin 1 ") == len(sections.drive_groups(CAPS)) + 1
    for name in lerner.NAMES:
        assert f"Xs_{name} in out_{name} vcm " in text


def test_switched_cd_is_read_and_needed(tmp_path):
    measured, _ = sections.read_results(LOG, CAPS)
    assert measured["sum_cd_switched"] > measured["sum_cd"]
    path = rewrite(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("cap_sum_cd_switched ")))
    with pytest.raises(ValueError, match="cap_sum_cd_switched"):
        sections.read_results(path, CAPS)
