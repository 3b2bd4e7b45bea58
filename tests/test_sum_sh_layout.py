import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))
SPEC = importlib.util.spec_from_file_location("sum_sh_layout", ROOT / "layout" / "sum_sh.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

UNITS = {"cs_6k67": 13, "cs_7k50": 23, "cs_9k17": 20, "cs_10k83": 20, "cs_12k50": 20, "cs_13k33": 10,
         "cf": 20, "cd": 19}


def test_netlist_gives_switches_units_and_plates():
    ports, switches, units, plates, otas = layout.read_cell()
    assert otas == 2
    assert units == UNITS
    assert plates["cf"] == ("vg", "out") and plates["cd"] == ("cd_top", "vcm")
    assert plates["cs_9k17"] == ("t9k17", "b9k17")
    assert len(switches) == 27
    assert ports[:6] == ["s6k67", "s7k50", "s9k17", "s10k83", "s12k50", "s13k33"]


def test_switch_fingers_come_from_the_netlist():
    _, switches, _, plates, _ = layout.read_cell()
    vg_side, top_side, bottom_side, tg_n, tg_p = layout.switch_items(switches, {top for top, _ in plates.values()})
    assert len(vg_side) == 8 and len(top_side) == len(bottom_side) == 6 and len(tg_n) == len(tg_p) == 7
    assert all(item[4][0].startswith("t") for item in top_side)
    assert all(item[4][0].startswith("b") for item in bottom_side)
    dummy = [item for item in vg_side if item[5][0] == "phi2b"]
    assert [item[1:4] for item in dummy] == [(8.0, 0.5, 7)]
    assert tg_p[0][:4] == ("pl", 6.0, 0.35, 2)


def test_ota_rows_take_their_sizes_from_the_netlist():
    drawn = layout.ota_items()
    pair = drawn[4][0]
    assert pair[:4] == ("nl", 8.5, 1.0, 18)
    resized = layout.ota_items(CASES / "ota_resized_input.spice")
    assert resized[4][0][:4] == ("nl", 8.0, 1.2, 18)
    assert resized[0] == drawn[0]


def test_ota_with_other_fingers_stops_the_layout():
    with pytest.raises(SystemExit, match="xin_n and xin_p are matched in the layout but differ"):
        layout.ota_items(CASES / "ota_other_fingers.spice")


def test_wire_load_stops_the_layout():
    with pytest.raises(SystemExit, match="Cw_vg is no subcircuit instance"):
        layout.read_cell(CASES / "sum_sh_wire_load.spice")


def test_unit_on_other_plates_stops_the_layout():
    with pytest.raises(SystemExit, match="Xcs_9k17_4 has plates"):
        layout.read_cell(CASES / "sum_sh_wrong_plates.spice")


def test_array_is_common_centroid_with_few_lines():
    size = layout.array_size(UNITS)
    grid = layout.assign_rows(UNITS, size)
    assert size == 13
    for name, count in UNITS.items():
        cells = [cell for cell, held in grid.items() if held == name]
        assert len(cells) == count
        assert sum(x for x, _ in cells) == 0 and sum(y for _, y in cells) == 0
    for y in range(-6, 7):
        assert len({held for (_, row), held in grid.items() if row == y}) <= 4

    plates = layout.read_cell()[3]
    order = list(dict.fromkeys([p[0] for p in plates.values()] + [p[1] for p in plates.values()]))
    _, plate, capm = layout.unit_cell()
    _, lines, _, width, height = layout.plan_array(grid, size, plates, order, plate, capm)
    # a line for every plate net in every channel would be 206
    assert 80 <= len(lines) <= 110
    assert width == 150 and height < 300
    assert sum(1 for net, *_ in lines if net == "vg") == 2


def test_parallel_otas_share_rows_with_their_own_inner_nets():
    one, two = layout.ota_items(), layout.ota_items(count=2)
    assert [len(row) for row in two] == [2 * len(row) for row in one]
    pair_row = two[4]
    half = len(pair_row) // 2
    first = {net for item in pair_row[:half] for net in item[4]}
    second = {net for item in pair_row[half:] for net in item[4]}
    assert first & second == {"vg", "vcm", "out", "vss"} & first
    assert first != second
