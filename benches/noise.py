#!/usr/bin/env python3
"""Output noise 6.67-13.33 kHz at the held vout: kT/C of every switched capacitor plus the
OTAs' noise as sampled on their virtual grounds and outputs. An estimate from .noise and the
state-space model, since ngspice has no periodic noise analysis."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, lerner, measure, netlist, statespace  # noqa: E402

UNIT = statespace.UNIT_CAP
PARASITIC = 2.2e-15

# Each OTA in one phase: feedback cap, caps from the virtual ground to vcm, load, and the node
# read. The transfer-phase OTAs use the section means and are read on their virtual grounds.
# The hold-phase OTAs are read on their outputs, which caps sample at the end of that phase.
WIRE = 2


def loop_configs(design):
    sections = design.sections
    mean = lambda attribute: np.mean([getattr(section, attribute) for section in sections])  # noqa: E731
    summer = design.summer
    configs = {
        "ota1": (mean("c_int1"), mean("c_in") + mean("c_freq") + mean("c_damp"), mean("c_couple") + 25, "vg"),
        "ota2": (mean("c_int2"), mean("c_couple"), mean("c_damp") + mean("c_freq"), "vg"),
        "sum": (summer.cf, sum(summer.cs) + summer.cd, 50, "vg"),
    }

    # OTA1 holding in phi2: c_damp to v2, c_couple and a negative section's Cs on the output
    for k, (name, section) in enumerate(zip(lerner.NAMES, sections)):
        load = section.c_couple + (summer.cs[k] if lerner.SIGNS[k] < 0 else 0) + WIRE
        configs[f"hold1_{name}"] = (section.c_int1, section.c_damp, load, "out")

    # sum_sh holding in phi1: vg sees only Cf, and Cd and the 5 pF load sit on the output
    configs["hold_sum"] = (summer.cf, WIRE, summer.cd + 50 + WIRE, "out")
    return configs


def noise_deck(corner, configs):
    blocks = []
    for name, (feedback, grounded, load, _) in configs.items():
        blocks.append(
            f"Xota_{name} vcm vg_{name} out_{name} vbn vbp vcn vcp vdd 0 ota\n"
            f"Cf_{name} vg_{name} out_{name} {feedback * UNIT:.4g}\n"
            f"Cg_{name} vg_{name} vcm {grounded * UNIT:.4g}\n"
            f"Cl_{name} out_{name} 0 {load * (UNIT + PARASITIC):.4g}\n"
            # The resistor that sets the integrator's DC point is made noiseless. Its current noise
            # on a 2 pF Cf read 32 nV/rtHz at the output at 10 kHz, which no circuit node has.
            f"Rdc_{name} vg_{name} out_{name} 1e9 noisy=0"
        )
    analyses = "\n".join(
        f"noise v({node}_{name}) Vprobe dec 20 10 1e9\nsetplot noise{2 * k + 1}\n"
        f"wrdata noise_{name}.dat onoise_spectrum\nsetplot const"
        for k, (name, (*_, node)) in enumerate(configs.items())
    )
    return f"""* OTA noise on the virtual grounds and held outputs
{bench.includes(corner, [])}

{bench.supplies(corner)}
Vprobe probe 0 0 ac 1
Rprobe probe vcm 1e9 noisy=0
Xbias vbn vbp vcn vcp vdd 0 bias_ref
{chr(10).join(blocks)}

.control
set num_threads=1
op
{analyses}
.endc
.end
"""


def sampled_density(path, band):
    """One-sided density of the virtual-ground error sampled once a period, in the band."""
    _, data = measure.read_wrdata(path)
    f, density = data[:, 0], data[:, 1] ** 2
    nyquist = lerner.FS / 2
    above = f >= nyquist
    aliased = np.trapezoid(density[above], f[above])
    in_band = np.interp(np.linspace(*band, 201), f, density)
    return in_band + 2 * aliased * lerner.T


def ota_columns(design):
    """Inputs of the model for one volt of OTA noise in each configuration, and their direct part.

    A key is (configuration, section), and its value is the model's input column together with
    what the same error adds straight to the held vout read at the end of phi2.
    """
    size = 2 * len(design.sections) + 1
    zero = np.zeros(size)
    columns = {}
    for k in range(len(design.sections)):
        columns[("ota1", k)] = (statespace.step(design, zero, 0.0, noise={(k, "c_in"): 1.0, (k, "c_freq"): -1.0}), 0.0)
        columns[("ota2", k)] = (statespace.step(design, zero, 0.0, noise={(k, "c_couple"): 1.0}), 0.0)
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
            columns[("ota1", k)] = (statespace.step(design, zero, 0.0, noise=sampled), 0.0)
        columns[(f"hold1_{name}", k)] = (statespace.step(design, zero, 0.0, noise=hold), 0.0)
        columns[("ota2", k)] = (statespace.step(design, zero, 0.0, noise={(k, "c_freq"): 1.0}), 0.0)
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

    band = statespace.NOISE_BAND
    f = np.linspace(*band, 201)
    densities = {name: sampled_density(corner.folder / f"noise_{name}.dat", band) for name in configs}
    a, _ = statespace.matrices(design)
    virtual_ground = ota_columns(design)
    sampled = sampled_columns(design)
    ota = band_power(a, virtual_ground, densities, f)
    sampled_only = band_power(a, sampled, densities, f)
    amplifiers = band_power(a, combined(virtual_ground, sampled), densities, f)

    ktc = sum(statespace.noise_contributions(design, corner.temp + 273.15).values())
    print(f"noise_ktc_uv = {np.sqrt(ktc) * 1e6:.2f}")
    print(f"noise_ota_uv = {np.sqrt(ota) * 1e6:.2f}")
    print(f"noise_sampled_uv = {np.sqrt(sampled_only) * 1e6:.2f}")
    groups = {"v1": ("ota1", "hold1_"), "v2": ("ota2",), "sum": ("sum", "hold_sum")}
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
