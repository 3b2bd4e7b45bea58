#!/usr/bin/env python3
"""Output noise 6.67-13.33 kHz at the held vout: kT/C of every switched capacitor plus the
OTAs' noise as sampled on their virtual grounds and outputs. An estimate from .noise and the
state-space model, since ngspice has no periodic noise analysis."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, lerner, netlist, statespace  # noqa: E402
from haclin.ota_noise import loop_configs, noise_deck, read_unit, sampled_density  # noqa: E402


def ota_columns(design):
    """Inputs of the model for one volt of OTA noise in each configuration, and their direct part.

    A key is (configuration, section), and its value is the model's input column together with
    what the same error adds straight to the held vout read at the end of phi2.
    """
    size = 2 * len(design.sections) + 1
    zero = np.zeros(size)
    columns = {}
    for k, name in enumerate(lerner.NAMES):
        columns[(f"ota1_{name}", k)] = (statespace.step(design, zero, 0.0, noise={(k, "c_in"): 1.0, (k, "c_freq"): -1.0}), 0.0)
        columns[(f"ota2_{name}", k)] = (statespace.step(design, zero, 0.0, noise={(k, "c_couple"): 1.0}), 0.0)
    summed = {("sum", f"cs_{k}"): float(sign) for k, sign in enumerate(lerner.SIGNS)}
    summed[("sum", "cd")] = -1.0
    columns[("sum", None)] = (statespace.step(design, zero, 0.0, noise=summed), 0.0)
    return columns


def sampled_columns(design):
    """Inputs of the model for one volt of OTA noise left on the caps that sample an OTA output.

    At the end of phi1 a positive section's Cs samples v1, which stands above the held v1 by
    the error on vg1 times 1 + c_damp/c_int1, and c_freq samples v2, which stands above the held
    v2 by the error on vg2. Both come from the same errors as the virtual-ground columns. At the
    end of phi2 c_couple, and a negative section's Cs, sample v1 of the holding OTA1, and the
    held vout carries the error of the sum_sh OTA at that instant. Cd samples the holding vout
    at the end of phi1.
    """
    size = 2 * len(design.sections) + 1
    zero = np.zeros(size)
    columns = {}
    for k, section in enumerate(design.sections):
        name = lerner.NAMES[k]
        hold = {(k, "c_couple"): 1.0}
        if lerner.SIGNS[k] < 0:
            hold[("sum", f"cs_{k}")] = 1.0
        else:
            sampled = {("sum", f"cs_{k}"): 1.0 + section.c_damp / section.c_int1}
            columns[(f"ota1_{name}", k)] = (statespace.step(design, zero, 0.0, noise=sampled), 0.0)
        columns[(f"hold1_{name}", k)] = (statespace.step(design, zero, 0.0, noise=hold), 0.0)
        columns[(f"ota2_{name}", k)] = (statespace.step(design, zero, 0.0, noise={(k, "c_freq"): 1.0}), 0.0)
    columns[("sum", None)] = (zero, 1.0)
    columns[("hold_sum", None)] = (statespace.step(design, zero, 0.0, noise={("sum", "cd"): 1.0}), 0.0)
    return columns


def band_power(a, columns, densities, f):
    """In-band power at vout of a set of columns, each driven by its configuration's noise."""
    total = 0.0
    for (name, _), (column, direct) in columns.items():
        gain = np.abs(statespace.transfer(a, column, f) + direct) ** 2
        total += np.trapezoid(densities[name] * gain, f)
    return total


def combined(first, second):
    """Columns of one error summed where both sets hold it, since they are the same sample."""
    result = dict(first)
    for key, (column, direct) in second.items():
        if key in result:
            result[key] = (result[key][0] + column, result[key][1] + direct)
        else:
            result[key] = (column, direct)
    return result


def main():
    corner = bench.corner_from_environment()
    design = netlist.design_from_netlists(bench.ROOT, rho=None)
    configs = loop_configs(design)
    bench.run_ngspice(corner, "noise", noise_deck(corner, configs))
    unit = read_unit(corner.folder / "noise.log")

    band = statespace.NOISE_BAND
    f = np.linspace(*band, 201)
    densities = {name: sampled_density(corner.folder / f"noise_{name}.dat", band) for name in configs}
    a, _ = statespace.matrices(design)
    virtual_ground = ota_columns(design)
    sampled = sampled_columns(design)
    ota = band_power(a, virtual_ground, densities, f)
    sampled_only = band_power(a, sampled, densities, f)
    amplifiers = band_power(a, combined(virtual_ground, sampled), densities, f)

    ktc = sum(statespace.noise_contributions(design, corner.temp + 273.15, unit_cap=unit).values())
    print(f"noise_unit_ff = {unit * 1e15:.3f}")
    print(f"noise_ktc_uv = {np.sqrt(ktc) * 1e6:.2f}")
    print(f"noise_ota_uv = {np.sqrt(ota) * 1e6:.2f}")
    print(f"noise_sampled_uv = {np.sqrt(sampled_only) * 1e6:.2f}")
    groups = {"v1": ("ota1_", "hold1_"), "v2": ("ota2_",), "sum": ("sum", "hold_sum")}
    for group, prefixes in groups.items():
        part = {key: value for key, value in sampled.items() if key[0].startswith(prefixes)}
        print(f"noise_sampled_{group}_uv = {np.sqrt(band_power(a, part, densities, f)) * 1e6:.2f}")
    print(f"noise_amplifiers_uv = {np.sqrt(amplifiers) * 1e6:.2f}")
    print(f"noise_uv = {np.sqrt(ktc + amplifiers) * 1e6:.2f}")

if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"noise: {error}")
