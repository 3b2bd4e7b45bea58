import importlib.util
from pathlib import Path

import numpy as np
import pytest

from haclin import bench, lerner, measure, netlist, offsets

ROOT = Path(__file__).resolve().parents[1]
DESIGN = netlist.design_from_netlists(ROOT, rho=None)

spec = importlib.util.spec_from_file_location("filter_offsets_bench", ROOT / "benches" / "filter_offsets.py")
filter_offsets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(filter_offsets)


def test_dc_gains_by_hand():
    # In steady state c_couple brings no charge, so v1 = -vos2 whatever vos1 is, and sum_sh
    # holds vout = (sum of s_k Cs_k v1_k + (sum Cs + Cd) vos_sum) / Cd.
    gains = offsets.dc_gains(DESIGN)
    summer = DESIGN.summer
    assert gains["sum"] == pytest.approx((sum(summer.cs) + summer.cd) / summer.cd, rel=1e-9)
    for k, name in enumerate(lerner.NAMES):
        assert gains[f"ota1_{name}"] == pytest.approx(0.0, abs=1e-9)
        assert gains[f"ota2_{name}"] == pytest.approx(-lerner.SIGNS[k] * summer.cs[k] / summer.cd, rel=1e-9)


def write_log(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_run_figures_missing_and_garbled(tmp_path):
    log = tmp_path / "command.log"
    write_log(log, ["gain_10k_db = -0.66", "offset_mv = -12.4"])
    assert measure.read_printed(log, ["gain_10k_db", "offset_mv"]) == {"gain_10k_db": -0.66, "offset_mv": -12.4}
    write_log(log, ["gain_10k_db = -0.66"])
    with pytest.raises(ValueError, match="offset_mv"):
        measure.read_printed(log, ["gain_10k_db", "offset_mv"])
    write_log(log, ["gain_10k_db = -0.66", "offset_mv = nope"])
    with pytest.raises(ValueError, match="not a number"):
        measure.read_printed(log, ["gain_10k_db", "offset_mv"])
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_printed(tmp_path / "absent.log", ["offset_mv"])


def wrdata(path, current):
    rows = [f"0 0.9 0 1.09 0 0.9 0 {current}", f"1e-11 0.9 1e-11 1.09 1e-11 0.9 1e-11 {current}"]
    write_log(path, rows)


def test_draw_check(tmp_path):
    wrdata(tmp_path / "a.dat", -5.978617854e-04)
    wrdata(tmp_path / "b.dat", -5.978617855e-04)
    wrdata(tmp_path / "c.dat", -5.9845e-04)
    assert offsets.same_draw(tmp_path / "a.dat", tmp_path / "b.dat") < offsets.SAME_DRAW
    assert offsets.same_draw(tmp_path / "a.dat", tmp_path / "c.dat") > offsets.SAME_DRAW


def make_runs(tmp_path, offset_mv, vos):
    filter_folder = tmp_path / "filter" / "spec" / "filter" / "tt_sample_1"
    twin_folder = tmp_path / "twin" / "spec" / "filter_offsets" / "tt_sample_1"
    write_log(filter_folder / "command.log", ["gain_10k_db = -0.6", f"offset_mv = {offset_mv}"])
    write_log(twin_folder / "command.log", [f"vos_{name}_mv = {vos.get(name, 0.0)}" for name in offsets.OTAS])
    wrdata(filter_folder / "filter.dat", -6e-4)
    wrdata(twin_folder / "twin.dat", -6e-4)
    return tmp_path / "filter", tmp_path / "twin"


def test_summary_attributes_the_offset(tmp_path):
    filter_run, twin_run = make_runs(tmp_path, -10.0, {"sum": -1.0, "ota2_7k50": 2.0, "ota1_9k17": 5.0})
    gains, rows = offsets.summary(filter_run, twin_run, ROOT)
    where, measured, found, parts = rows[0]
    assert where == "tt_sample_1"
    expected = -gains["sum"] + 2 * gains["ota2_7k50"]
    assert sum(parts.values()) == pytest.approx(expected, rel=1e-9)
    assert "sum " + format(-gains["sum"], "+.2f") in offsets.report(gains, rows)


def test_summary_refuses_another_draw(tmp_path):
    filter_run, twin_run = make_runs(tmp_path, -10.0, {})
    wrdata(twin_run / "spec" / "filter_offsets" / "tt_sample_1" / "twin.dat", -6.01e-4)
    with pytest.raises(ValueError, match="draws differ"):
        offsets.summary(filter_run, twin_run, ROOT)


def test_summary_needs_common_points(tmp_path):
    (tmp_path / "filter" / "spec" / "filter" / "tt").mkdir(parents=True)
    (tmp_path / "twin" / "spec" / "filter_offsets" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(ValueError, match="no point"):
        offsets.summary(tmp_path / "filter", tmp_path / "twin", ROOT)


FILTER_DECK = """* whole filter
Xdut vin vout vcm clk 0 vdd 0 haclin
.tran 1e-08 0.00035 0 1e-08

.control
run
.endc
.end
"""


def test_twin_deck_keeps_the_netlist():
    text = filter_offsets.deck(None, FILTER_DECK)
    assert text.startswith("* whole filter\nXdut vin vout vcm clk 0 vdd 0 haclin\n.tran 1e-08 2e-08 0 1e-08\n")
    assert text.count("Rloop_") == 2 * len(offsets.OTAS)
    assert "Rloop_sum vout xdut.xsum.vg 1e+15" in text
    assert "alter Rloop_ota2_7k50 = 0.001" in text
    assert np.isclose(filter_offsets.SHORT, 1e-3)


def test_twin_deck_refuses_a_changed_filter_deck():
    with pytest.raises(bench.BenchError, match="one .tran"):
        filter_offsets.deck(None, FILTER_DECK.replace(".tran", "* no analysis"))


def test_summary_needs_every_seed(tmp_path):
    filter_run, twin_run = make_runs(tmp_path, -10.0, {})
    assert len(offsets.summary(filter_run, twin_run, ROOT, samples=1)[1]) == 1
    with pytest.raises(ValueError, match="tt_sample_2"):
        offsets.summary(filter_run, twin_run, ROOT, samples=2)
