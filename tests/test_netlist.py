from pathlib import Path

import pytest

from haclin import netlist, statespace

CASES = Path(__file__).parent / "cases"


def test_reads_good_biquad():
    found = netlist.read_units(CASES / "biquad_good.spice", netlist.SECTION_CAPS)
    assert found == {"c_int1": 68, "c_int2": 72, "c_in": 2, "c_couple": 6, "c_freq": 9, "c_damp": 16}


@pytest.mark.parametrize("name, message", [
    ("biquad_size_mismatch.spice", "named for 8 units but instantiates cu4"),
    ("biquad_unknown_cap.spice", "unknown cap 'c_dump'"),
    ("biquad_missing_group.spice", "no instances for c_freq"),
    ("biquad_short_line.spice", "expected 'X<cap>_<N> top bot [sub] cu<N>'"),
    ("no_such_biquad.spice", "no such netlist"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(ValueError, match=name) as error:
        netlist.read_units(CASES / name, netlist.SECTION_CAPS)
    assert message in str(error.value)


def test_missing_project_file(tmp_path):
    (tmp_path / "spice").mkdir()
    with pytest.raises(ValueError, match="biquad_6k67.spice: no such netlist"):
        netlist.read_design_units(tmp_path)


def test_printed_units_read_back(tmp_path):
    design = statespace.Design(
        tuple(statespace.Section(71, 62, 2, 3, 11, 28) for _ in range(6)),
        statespace.Summer((19, 25, 27, 25, 25, 11), 26, 24),
        0.45,
    )
    spice = tmp_path / "spice"
    spice.mkdir()
    blocks = netlist.print_units(design).split("\n\n")
    for name, block in zip(netlist.lerner.NAMES, blocks):
        (spice / f"biquad_{name}.spice").write_text(block + "\n")
    (spice / "sum_sh.spice").write_text(blocks[-1] + "\n")

    read = netlist.design_from_netlists(tmp_path, 0.45)
    assert read.sections == design.sections
    assert read.summer == design.summer
