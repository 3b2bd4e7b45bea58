import shutil
from pathlib import Path

import numpy as np
import pytest

from haclin import budget, lerner, netlist, statespace

ROOT = Path(__file__).resolve().parents[1]
RUN = Path(__file__).parent / "cases" / "budget_run"
DESIGN = netlist.design_from_netlists(ROOT, rho=None)


def test_quick_figures_match_the_full_ones():
    for gain in (np.inf, 10 ** (70 / 20)):
        quick = budget.figures(DESIGN, gain=gain)
        full = lerner.figures(statespace.response(DESIGN, gain=gain))
        assert quick["ripple_db"] == pytest.approx(full["ripple_db"], abs=1e-9)
        assert quick["delay_min_us"] == pytest.approx(1e6 * full["delay_min"], abs=1e-6)
        assert quick["delay_max_us"] == pytest.approx(1e6 * full["delay_max"], abs=1e-6)
        assert quick["stopband_db"] == pytest.approx(full["stopband_db"], abs=1e-9)


def test_known_split_adds_up():
    reference = {"ripple_db": 1.0, "delay_min_us": 263.0, "delay_max_us": 335.0, "stopband_db": 48.0}
    shifts = {part: {name: 0.0 for name in reference} for part in budget.PARTS}
    shifts["rounding"]["delay_min_us"] = 1.0
    shifts["mismatch"]["delay_min_us"] = -3.0
    shifts["ota_gain"]["delay_max_us"] = -4.0
    shifts["settling"]["delay_max_us"] = 3.0
    shifts["parasitics"]["ripple_db"] = 0.5
    split = budget.Split(reference, shifts)
    # every part counts at its full size on the worse side, whatever its own sign
    assert split.stacked("delay_min_us", -1) == pytest.approx((259.0, 263.0 - np.sqrt(10.0)))
    assert split.stacked("delay_max_us", 1) == pytest.approx((342.0, 340.0))
    assert split.stacked("ripple_db", 1) == pytest.approx((1.5, 1.5))
    assert split.stacked("stopband_db", -1) == pytest.approx((48.0, 48.0))
    text = budget.verdicts(split)
    assert "adverse sum: 259.00 to 342.00 us, does not hold" in text
    assert "quadrature: 259.84 to 340.00 us, does not hold" in text


def test_window_that_holds_says_so():
    reference = {"ripple_db": 1.0, "delay_min_us": 265.0, "delay_max_us": 335.0, "stopband_db": 48.0}
    shifts = {part: {name: 0.5 if "delay" in name else 0.1 for name in reference} for part in budget.PARTS}
    text = budget.verdicts(budget.Split(reference, shifts))
    assert "adverse sum: 262.50 to 337.50 us, holds" in text
    assert "past its limit" not in text


def test_unit_draws_have_the_kit_spread():
    rng = np.random.default_rng(3)
    draws = np.array([budget.drawn(DESIGN, rng).sections[1].c_int1 for _ in range(4000)])
    units = DESIGN.sections[1].c_int1
    # 0.0665% for one 100 fF unit, over the square root of the unit count
    assert np.std(draws / units) == pytest.approx(0.0006648 / np.sqrt(units), rel=0.05)
    assert np.mean(draws) == pytest.approx(units, rel=1e-4)


def test_mismatch_shift_repeats_and_grows_with_sigma():
    first = budget.mismatch_shift(DESIGN, draws=40, seed=5)
    assert budget.mismatch_shift(DESIGN, draws=40, seed=5) == first
    assert first["delay_min_us"] < 0 < first["delay_max_us"]
    doubled = budget.mismatch_shift(DESIGN, draws=40, seed=5, unit_sigma=2 * budget.UNIT_MISMATCH)
    assert doubled["delay_min_us"] == pytest.approx(2 * first["delay_min_us"], rel=0.1)
    assert budget.mismatch_shift(DESIGN, draws=5, seed=5, unit_sigma=0.0)["delay_max_us"] == pytest.approx(0, abs=1e-9)


def test_worst_pickers_in_both_orders():
    for order in ((74.5, 77.25), (77.25, 74.5)):
        found = {"sections.ota_gain_db": {"a": str(order[0]), "b": str(order[1])}}
        assert budget.least(found, "sections.ota_gain_db")[0] == 74.5
        assert budget.greatest(found, "sections.ota_gain_db")[0] == 77.25


def test_run_inputs_are_read():
    found = budget.run_figures(RUN)
    assert budget.least(found, "sections.ota_gain_db") == (74.5, "ss_cold_sample_1")
    assert budget.greatest(found, "settle.residue_sum_ppm") == (90.0, "ss_cold")
    added = budget.drawn_parasitics(found, {"c_int1": 80, "c_int2": 75, "c_in": 2, "c_couple": 5, "c_freq": 9, "c_damp": 23})
    assert added["c_int1"] == pytest.approx(0.02)
    assert added["c_in"] == pytest.approx(0.005)
    assert added["c_damp"] == pytest.approx(0.01)
    assert added["c_freq"] == pytest.approx(0.0)


def test_command_line_on_a_run(capsys):
    budget.main(["--run", str(RUN), "--root", str(ROOT), "--draws", "20"])
    out = capsys.readouterr().out
    assert "74.50 dB, least of sections.ota_gain_db (ss_cold_sample_1)" in out
    assert "90 ppm, greatest of settle.residue_sum_ppm (ss_cold)" in out
    assert "extracted biquad_7k50, c_int1 +2.00 fF" in out
    assert "worst angle 0.051% (target 0.02%), radius 6.8e-05 (target 3e-05), residue 0.72% (target 0.3%)" in out
    assert "delay window, adverse sum" in out


def test_hand_values_are_marked(capsys):
    budget.main(["--root", str(ROOT), "--draws", "10", "--ota-gain-db", "70", "--residue-ota1-ppm", "10",
                 "--residue-ota2-ppm", "10", "--residue-sum-ppm", "10", "--parasitics-ff", "c_int1=1"])
    out = capsys.readouterr().out
    assert "70.00 dB, given by hand" in out
    assert "c_int1=1 fF, given by hand" in out


def copy_run(tmp_path):
    target = tmp_path / "run"
    shutil.copytree(RUN, target)
    return target


def test_missing_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "settle")
    with pytest.raises(SystemExit, match="no figure settle.residue_ota1_ppm"):
        budget.main(["--run", str(run), "--root", str(ROOT), "--draws", "5"])


def test_garbled_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec" / "sections" / "ss_cold_sample_2" / "command.log"
    log.write_text(log.read_text().replace("77.250", "7x.250"))
    with pytest.raises(SystemExit, match="not a number"):
        budget.main(["--run", str(run), "--root", str(ROOT), "--draws", "5"])


def test_schematic_run_needs_parasitics_by_hand(tmp_path):
    run = copy_run(tmp_path)
    cells = run / "spec" / "sections" / "tt" / "cells.spice"
    cells.write_text(
        ".subckt biquad_7k50 in out vcm vdd vss\nXc_int1_64 vg1 out vss cu64\nXc_int1_16 vg1 out vss cu16\n"
        ".ends biquad_7k50\n")
    with pytest.raises(SystemExit, match="give --parasitics-ff"):
        budget.main(["--run", str(run), "--root", str(ROOT), "--draws", "5"])


def test_run_without_the_drawn_section_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "sections" / "tt" / "cells.spice").write_text(".subckt ota inp inn out\n.ends ota\n")
    with pytest.raises(SystemExit, match="defines no biquad_7k50"):
        budget.main(["--run", str(run), "--root", str(ROOT), "--draws", "5"])


def test_not_a_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a signoff run"):
        budget.main(["--run", str(tmp_path), "--root", str(ROOT), "--draws", "5"])


def test_bad_hand_parasitics_fail():
    with pytest.raises(budget.BudgetError, match="unknown section capacitor"):
        budget.parse_parasitics("c_feedback=1")
    with pytest.raises(budget.BudgetError, match="CAP=FF"):
        budget.parse_parasitics("c_int1=lots")
