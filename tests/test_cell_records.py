import shutil
from pathlib import Path

import gdstk
import pytest

from haclin import cell_records
from haclin.cell_records import RecordError

CASES = Path(__file__).parent / "cases" / "cell_records"


def test_parasitics_sum_c_elements_only():
    found = cell_records.parasitics(CASES / "section.spice", ["vg1", "vg2", "out", "v2"])
    assert found["vg1"] == pytest.approx(21.5)
    assert found["vg2"] == pytest.approx(13.0)
    assert found["out"] == pytest.approx(41.5)
    assert found["v2"] == pytest.approx(53.0)


def test_other_capacitor_model_stops():
    with pytest.raises(RecordError, match="cap_var"):
        cell_records.parasitics(CASES / "varactor.spice", ["vg1"])


def test_garbled_value_stops():
    with pytest.raises(RecordError, match="2e-14x"):
        cell_records.parasitics(CASES / "bad_value.spice", ["vg1"])


def test_missing_net_stops():
    with pytest.raises(RecordError, match="no net vg"):
        cell_records.parasitics(CASES / "section.spice", ["vg"])


def test_net_without_c_element_stops(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text(".subckt bare a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92\n.ends bare\n")
    with pytest.raises(RecordError, match="no C element on a"):
        cell_records.parasitics(netlist, ["a"])


def test_missing_netlist_stops(tmp_path):
    with pytest.raises(RecordError, match="no such extracted netlist"):
        cell_records.parasitics(tmp_path / "none.spice", ["vg1"])


def test_poles_from_log():
    found = cell_records.poles(CASES / "sections_extracted.log")
    assert found["biquad_10k83"] == (pytest.approx(7.15044), pytest.approx(0.9903998))
    assert len(found) == 6


def test_missing_figure_stops():
    with pytest.raises(RecordError, match="no radius_12k50"):
        cell_records.poles(CASES / "sections_no_radius.log")


def test_unparsed_figure_stops(tmp_path):
    log = tmp_path / "sections.log"
    log.write_text((CASES / "sections_extracted.log").read_text().replace("= 0.99039980", "= nan", 1))
    with pytest.raises(RecordError, match="unparsed figure"):
        cell_records.poles(log)


def test_run_folder_needs_its_log(tmp_path):
    with pytest.raises(RecordError, match="command.log"):
        cell_records.poles(tmp_path)


def write_gds(path, name, width, height):
    library = gdstk.Library()
    cell = library.new_cell(name)
    cell.add(gdstk.rectangle((5, 7), (5 + width, 7 + height), layer=71, datatype=20))
    library.write_gds(str(path))


def test_area_of_top_cell(tmp_path):
    write_gds(tmp_path / "block.gds", "block", 20.0, 12.5)
    assert cell_records.area_um2(tmp_path / "block.gds", "block") == pytest.approx(250.0)
    with pytest.raises(RecordError, match="no top cell other"):
        cell_records.area_um2(tmp_path / "block.gds", "other")


def made_up_build(tmp_path):
    for folder in ("gds", "extracted/magic"):
        (tmp_path / folder).mkdir(parents=True)
    for cell in cell_records.CELLS:
        write_gds(tmp_path / "gds" / f"{cell}.gds", cell, 100.0, 200.0)
        source = "sum_sh.spice" if cell == "sum_sh" else "section.spice"
        shutil.copy(CASES / source, tmp_path / "extracted" / "magic" / f"{cell}.spice")
    return tmp_path


def test_table_rows(tmp_path):
    build = made_up_build(tmp_path)
    rows = cell_records.records(build, CASES / "sections_schematic.log", CASES / "sections_extracted.log")
    assert [row["cell"] for row in rows] == cell_records.CELLS
    assert rows[0]["area"] == pytest.approx(20000.0)
    assert rows[0]["nets"][0] == ("vg1", pytest.approx(21.5), 31.4)
    assert rows[1]["nets"][0][2] is None
    angle, angle_shift, radius, radius_shift = rows[0]["pole"]
    assert angle_shift == pytest.approx(100 * 0.00044 / 4.4)
    assert radius_shift == pytest.approx(-2e-7)
    assert "pole" not in rows[-1]
    assert rows[-1]["nets"][1] is None

    text = cell_records.table(rows, rst=True).splitlines()
    assert text[0] == text[2] == text[-1]
    assert text[3].split()[:4] == ["biquad_6k67", "20,000", "22", "/"]
    assert text[-2].split()[:3] == ["sum_sh", "20,000", "11"]


def test_missing_gds_stops(tmp_path):
    build = made_up_build(tmp_path)
    (build / "gds" / "sum_sh.gds").unlink()
    with pytest.raises(RecordError, match="sum_sh.gds"):
        cell_records.records(build, CASES / "sections_schematic.log", CASES / "sections_extracted.log")


def test_main_stops_with_message(tmp_path, capsys):
    with pytest.raises(SystemExit, match="cell_records: .*no such run folder or file"):
        cell_records.main([str(tmp_path / "none"), str(CASES / "sections_extracted.log"), "--build", str(tmp_path)])
    assert capsys.readouterr().out == ""


def test_plot_of_made_up_cells(tmp_path):
    build = made_up_build(tmp_path)
    cell_records.plot(build, tmp_path / "cells.png")
    assert (tmp_path / "cells.png").stat().st_size > 1000
