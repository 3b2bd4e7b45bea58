from pathlib import Path

import pytest

from haclin import fingers

CASES = Path(__file__).parent / "cases" / "fingers"


def merged(name, tmp_path):
    out = tmp_path / f"{name}.spice"
    fingers.main([str(CASES / f"{name}.spice"), str(out)])
    return out.read_text().splitlines()


def transistors(lines):
    found = {}
    for line in lines:
        tokens = line.split()
        if tokens and "fet" in line and tokens[0].startswith("X"):
            params = dict(token.split("=") for token in tokens[6:])
            found[tokens[0]] = (tokens[1:5], {key: float(value) for key, value in params.items()})
    return found


def test_fingers_both_ways_round_merge(tmp_path):
    devices = transistors(merged("pair", tmp_path))
    assert list(devices) == ["X0"]
    nets, params = devices["X0"]
    assert nets == ["d", "g", "s", "b"]
    assert params["w"] == pytest.approx(6.0)
    assert params["nf"] == 2
    assert params["l"] == pytest.approx(0.5)
    # X3 lies the other way round, so its source side joins the drain
    assert params["ad"] == pytest.approx(0.87 + 0.29)
    assert params["pd"] == pytest.approx(6.58 + 2.29)
    assert params["as"] == pytest.approx(0.435 + 0.435)
    assert params["ps"] == pytest.approx(3.29 + 3.29)


def test_shorted_dummy_dropped(tmp_path):
    lines = merged("pair", tmp_path)
    assert not any(line.startswith("X1 ") for line in lines)


def test_every_capacitor_kept(tmp_path):
    lines = merged("pair", tmp_path)
    source = (CASES / "pair.spice").read_text().splitlines()
    capacitors = [line for line in source if "cap_mim" in line or line.startswith("Cw")]
    assert len(capacitors) == 4
    assert all(line in lines for line in capacitors)


def test_poly_resistor_kept(tmp_path):
    lines = merged("resistor", tmp_path)
    assert "X0 a b vss sky130_fd_pr__res_high_po_0p35 l=12" in lines
    assert list(transistors(lines)) == ["X1"]


def test_subcircuit_line_kept(tmp_path):
    lines = merged("pair", tmp_path)
    assert lines[0].startswith("* written by haclin.fingers")
    assert ".subckt pair d g s b" in lines
    assert lines[-1] == ".ends pair"


def test_different_l_gate_bulk_model_or_nets_stay_apart(tmp_path):
    devices = transistors(merged("apart", tmp_path))
    assert sorted(devices) == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert all(params["nf"] == 1 and params["w"] == pytest.approx(2.0) for _, params in devices.values())


@pytest.mark.parametrize("name, message", [
    ("garbled", "line 4"),
    ("bad_number", "line 5"),
    ("truncated", ".ends"),
    ("unknown_device", "line 3"),
])
def test_bad_netlist_fails(name, message, tmp_path, capsys):
    with pytest.raises(SystemExit) as error:
        fingers.main([str(CASES / f"{name}.spice"), str(tmp_path / "out.spice")])
    assert message in str(error.value)
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as error:
        fingers.main([str(CASES / "absent.spice"), str(tmp_path / "out.spice")])
    assert "absent.spice" in str(error.value)


def test_scale_suffixes_are_read():
    assert fingers.to_float("1.14114k", "here") == pytest.approx(1141.14)
    assert fingers.to_float("2.5u", "here") == pytest.approx(2.5e-6)
    with pytest.raises(fingers.NetlistError, match="'1k2' is not a number"):
        fingers.to_float("1k2", "here")
