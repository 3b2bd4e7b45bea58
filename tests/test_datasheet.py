import pytest

from haclin import datasheet


@pytest.mark.parametrize("figures", [[263.4, 264.1], [264.1, 263.4]])
def test_a_least_limit_takes_the_least_figure_in_either_order(figures):
    assert datasheet.worst({"min": 260}, figures) == 263.4


@pytest.mark.parametrize("figures", [[1.13, 1.19], [1.19, 1.13]])
def test_a_greatest_limit_takes_the_greatest_figure_in_either_order(figures):
    assert datasheet.worst({"max": 2.0}, figures) == 1.19


@pytest.mark.parametrize("figures", [[-0.43, 0.2], [0.2, -0.43]])
def test_a_window_takes_the_figure_nearest_either_end(figures):
    row = {"min": -1.5, "max": 0.5}
    assert datasheet.worst(row, figures) == 0.2
    assert datasheet.margin(row, 0.2) == pytest.approx(0.3)


def test_a_reported_row_has_no_margin():
    assert datasheet.worst({}, [-12.1, 3.0]) == -12.1
    assert datasheet.margin({}, -12.1) is None


def test_a_garbled_value_stops_the_table(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nripple,tt sample 1,1.1x,dB,schematic\n")
    with pytest.raises(SystemExit, match="reads"):
        datasheet.values(tmp_path)


def test_a_missing_run_stops_the_table(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        datasheet.values(tmp_path)
