#!/usr/bin/env python3
"""Every capacitor of the six sections and sum_sh under the run's mismatch draw, the OTA's DC
gain, and the response that the state-space model gives from them."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, capacitance, lerner, statespace  # noqa: E402


def main():
    corner = bench.corner_from_environment()
    measured, gain_db = capacitance.measure_in_place(corner)

    expected = capacitance.expected_units(bench.ROOT)
    unit = capacitance.corner_unit(measured, expected)
    errors = capacitance.unit_errors(measured, expected, unit)
    for key in errors:
        print(f"# {key}: {measured[key] / unit:.3f} units, {expected[key]} in the netlist", file=sys.stderr)

    design = statespace.design_from_capacitances(measured)
    gain = 10 ** (gain_db / 20)
    parts = statespace.decompose(design, gain)
    figures = lerner.figures(statespace.response(design, gain=gain))

    for key in sorted(measured):
        print(f"cap_{key}_ff = {measured[key] * 1e15:.4f}")
    print(f"unit_ff = {unit * 1e15:.4f}")
    print(f"ota_gain_db = {gain_db:.3f}")
    print(f"unit_errors = {len(errors)}")
    for k, name in enumerate(lerner.NAMES):
        pole = parts["poles"][k]
        print(f"radius_{name} = {abs(pole):.8f}")
        print(f"angle_{name}_deg = {np.degrees(np.angle(pole)):.6f}")
        print(f"residue_{name} = {parts['residues'][k]:.7f}")
        print(f"zero_{name} = {parts['zeros'][k]:.8f}")
    print(f"hold_pole = {parts['hold']:.7f}")
    print(f"gain_10k_db = {figures['gain_10k_db']:.4f}")
    print(f"ripple_db = {figures['ripple_db']:.4f}")
    print(f"delay_min_us = {figures['delay_min'] * 1e6:.3f}")
    print(f"delay_max_us = {figures['delay_max'] * 1e6:.3f}")
    print(f"stopband_db = {figures['stopband_db']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"sections: {error}")
