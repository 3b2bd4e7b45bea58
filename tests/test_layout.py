import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import biquad  # noqa: E402
import common  # noqa: E402
from haclin import lerner, netlist  # noqa: E402


def test_ota_rows_follow_the_netlist():
    rows = common.ota_rows(1, "vg1", "out")
    # folding sources: 136 um in 8 fingers each, ABBAABBA with a dummy at each end
    sources = rows[0][0]
    assert sources[:4] == ("p", 17, 1.5, 18)
    assert sources[4].count("fold_n1") == 4 and sources[4].count("fold_p1") == 4
    assert sources[5] == ["vdd"] + ["vbp"] * 16 + ["vdd"]
    # pmos cascodes as ABBA segments of 4 fingers of 12 um
    assert [item[:4] for item in rows[1]] == [("p", 12, 1.2, 4)] * 4
    assert [item[4][1] for item in rows[1]] == ["out", "mir1", "mir1", "out"]
    # clamps on one shared drain, and the input pair on vg1 and vcm
    assert rows[2][-1] == ("nl", 2, 0.5, 2, ["fold_n1", "vdd", "fold_p1"], ["vdd", "vdd"])
    pair, tail = rows[4]
    assert pair[:4] == ("nl", 8.5, 1, 18) and set(pair[5][1:-1]) == {"vg1", "vcm"}
    assert tail == ("n", 11.5, 1, 2, ["vss", "tail1", "vss"], ["vbn", "vbn"])


def test_section_switches_and_units_follow_the_netlists():
    for name in lerner.NAMES:
        section = biquad.read_section(f"biquad_{name}")
        assert section.units == netlist.read_units(ROOT / "spice" / f"biquad_{name}.spice", netlist.SECTION_CAPS)
        assert section.plates["c_damp"] == ("vg1", "v2")
        assert section.otas == [("vg1", "out", "vcm"), ("vg2", "v2", "vcm")]
    vg_side, ground_side, pfets = section.switches
    assert vg_side[0] == ("nl", 2, 0.5, 1, ["in_top", "vg1"], ["phi1"])
    assert ground_side[-1] == ("nl", 1.25, 0.35, 2, ["fr_bot", "v2", "fr_bot"], ["phi1d", "phi1d"])
    assert pfets[-1] == ("pl", 2.5, 0.35, 2, ["fr_bot", "v2", "fr_bot"], ["phi1db", "phi1db"])


@pytest.mark.parametrize("case, message", [
    ("layout_ota_pair_nf6.spice", "nf = 6, which ABBA interdigitation can't split"),
    ("layout_ota_mirror_source.spice", "need one source, not vss and vdd"),
    ("no_such_ota.spice", "no such netlist"),
])
def test_netlist_that_the_pattern_cannot_draw_stops(case, message):
    with pytest.raises(SystemExit, match=message):
        common.ota_rows(1, "vg1", "out", netlist=CASES / case)


def test_finger_off_the_grid_stops():
    with pytest.raises(SystemExit, match="off the 5 nm grid"):
        common.sw_n("a", "b", "phi1", 6, 7)
