"""Whole filter with mismatch: 10 kHz gain and output offset of each seed, against the output
offset that its 13 OTA input offsets give through the state-space model."""

import argparse
import sys
from pathlib import Path

import numpy as np

from haclin import lerner, measure, netlist, statespace

OTAS = [f"ota{n}_{name}" for name in lerner.NAMES for n in (1, 2)] + ["sum"]
# i(vdd) at the first point of the two runs; the mismatch of one seed moves it by about 1e-3
SAME_DRAW = 1e-7


def ota_inputs(design):
    """Model input columns of one volt of input offset on each OTA.

    An OTA's offset holds its virtual ground off vcm in every phase, so each capacitor that is
    switched onto it brings that much more charge: c_in and c_freq on vg1, c_couple on vg2, and
    every Cs and Cd on the virtual ground of sum_sh.
    """
    size = 2 * len(design.sections) + 1
    zero = np.zeros(size)
    columns = {}
    for k, name in enumerate(lerner.NAMES):
        columns[f"ota1_{name}"] = statespace.step(design, zero, 0.0, noise={(k, "c_in"): 1.0, (k, "c_freq"): -1.0})
        columns[f"ota2_{name}"] = statespace.step(design, zero, 0.0, noise={(k, "c_couple"): 1.0})
    summed = {("sum", f"cs_{k}"): float(sign) for k, sign in enumerate(lerner.SIGNS)}
    summed[("sum", "cd")] = -1.0
    columns["sum"] = statespace.step(design, zero, 0.0, noise=summed)
    return columns


def dc_gains(design):
    """Output offset for one volt of input offset on each OTA."""
    a, _ = statespace.matrices(design)
    inverse = np.linalg.inv(np.eye(len(a)) - a)
    return {name: float((inverse @ column)[-1]) for name, column in ota_inputs(design).items()}


def same_draw(filter_data, twin_data):
    """Relative difference of the supply current at the first point of the two runs."""
    _, first = measure.read_wrdata(filter_data)
    _, twin = measure.read_wrdata(twin_data)
    if first[0, 6] != 0 or twin[0, 6] != 0:
        raise ValueError("the runs do not both start at t = 0")
    return abs(twin[0, 7] / first[0, 7] - 1)


def points(filter_run, offsets_run, samples=None):
    """(where, filter folder, offsets folder) of every point that both runs have.

    With samples given, tt_sample_1 to tt_sample_N must all be there.
    """
    filters = Path(filter_run) / "spec" / "filter"
    twins = Path(offsets_run) / "spec" / "filter_offsets"
    found = sorted(folder.name for folder in filters.glob("*") if (twins / folder.name).is_dir())
    if not found:
        raise ValueError(f"no point is in both {filters} and {twins}")
    if samples is not None:
        missing = [f"tt_sample_{n}" for n in range(1, samples + 1) if f"tt_sample_{n}" not in found]
        if missing:
            raise ValueError(f"{', '.join(missing)} not in both {filters} and {twins}")
    return [(where, filters / where, twins / where) for where in found]


def nominal(filter_run):
    """Gain and offset of the run's point without mismatch, if it has one."""
    folder = Path(filter_run) / "spec" / "filter" / "tt"
    if not folder.is_dir():
        return None
    return measure.read_printed(folder / "command.log", ["gain_10k_db", "offset_mv"])


def summary(filter_run, offsets_run, root=".", samples=None):
    design = netlist.design_from_netlists(root, rho=None)
    gains = dc_gains(design)
    rows = []
    for where, filter_folder, twin_folder in points(filter_run, offsets_run, samples):
        measured = measure.read_printed(filter_folder / "command.log", ["gain_10k_db", "offset_mv"])
        offsets = measure.read_printed(twin_folder / "command.log", [f"vos_{name}_mv" for name in OTAS])
        difference = same_draw(filter_folder / "filter.dat", twin_folder / "twin.dat")
        if difference > SAME_DRAW:
            raise ValueError(f"{where}: the two runs start {difference:.1e} apart, so their draws differ")
        parts = {name: gains[name] * offsets[f"vos_{name}_mv"] for name in OTAS}
        rows.append((where, measured, offsets, parts))
    return gains, rows


def report(gains, rows, without_mismatch=None):
    lines = ["output offset per mV of input offset: " + ", ".join(f"{name} {gains[name]:+.3f}" for name in OTAS), ""]
    lines.append(f"{'point':>12} {'gain dB':>8} {'offset mV':>10} {'from OTAs':>10} {'rest':>8} "
                 f"{'sum OTA mV':>10} {'largest part, mV':>22}")
    if without_mismatch is not None:
        lines.append(f"{'tt':>12} {without_mismatch['gain_10k_db']:>8.3f} {without_mismatch['offset_mv']:>10.2f}"
                     "   no mismatch")
    for where, measured, offsets, parts in rows:
        predicted = sum(parts.values())
        largest = max(OTAS, key=lambda name: abs(parts[name]))
        lines.append(
            f"{where:>12} {measured['gain_10k_db']:>8.3f} {measured['offset_mv']:>10.2f} {predicted:>10.2f} "
            f"{measured['offset_mv'] - predicted:>8.2f} {offsets['vos_sum_mv']:>10.3f} "
            f"{largest + ' ' + format(parts[largest], '+.2f'):>22}"
        )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole filter with mismatch, against its OTA offsets")
    parser.add_argument("filter_run", help="signoff folder of the filter bench run with samples")
    parser.add_argument("offsets_run", help="signoff folder of the filter_offsets bench run with the same samples")
    parser.add_argument("--root", default=".")
    parser.add_argument("--samples", type=int, help="seeds 1 to N that both runs must have")
    args = parser.parse_args(argv)
    try:
        gains, rows = summary(args.filter_run, args.offsets_run, args.root, args.samples)
        print(report(gains, rows, nominal(args.filter_run)))
    except (ValueError, OSError) as error:
        sys.exit(f"offsets: {error}")


if __name__ == "__main__":
    main()
