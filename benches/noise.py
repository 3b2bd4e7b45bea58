#!/usr/bin/env python3
"""Output noise 6.67-13.33 kHz at the held vout: kT/C of every switched capacitor plus the
OTAs' noise as sampled on their virtual grounds and outputs. An estimate from .noise and the
state-space model, since ngspice has no periodic noise analysis."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, lerner, measure, netlist, statespace  # noqa: E402

EXTERNAL_LOAD = "5p"  # the next stage on vout, as in the filter bench

# A node's fixed loads are the netlist's own lines from that node to vss: estimated wire and
# plate loads (Cw_*) and MIM loads (XCload_*), in the block's file and in biquad_core.
SECTION_NODES = {"out", "v2", "vg1", "vg2"}
SUM_NODES = {"vg", "out"}


def fixed_loads(files, nodes):
    """Lines of the fixed loads to vss, keyed by node, with the node written {node}."""
    loads = {node: [] for node in nodes}
    for path in files:
        for _, line in netlist.logical_lines(bench.ROOT / "spice" / path):
            fields = line.split()
            is_cap = fields[0][0] in "cC" or (fields[0][:2].lower() == "xc" and "cap_mim" in line)
            if not is_cap or len(fields) < 4 or fields[2].lower() != "vss" or fields[1] not in nodes:
                continue
            loads[fields[1]].append(" ".join([fields[0], "{node}", "0"] + fields[3:]))
    return loads


def loop_configs(design):
    """Each OTA in one phase: feedback units, units from the virtual ground to vcm, switched load
    units, fixed load lines on its virtual ground and on its output, and the node read.

    The transfer-phase OTAs are read on their virtual grounds, the hold-phase OTAs on their
    outputs, which caps sample at the end of that phase.
    """
    summer = design.summer
    configs = {}
    for k, (name, section) in enumerate(zip(lerner.NAMES, design.sections)):
        loads = fixed_loads([f"biquad_{name}.spice", "biquad_core.spice"], SECTION_NODES)
        positive = lerner.SIGNS[k] > 0
        # OTA1 in phi1: c_in, c_freq and c_damp on vg1, and a positive section's Cs on out
        configs[f"ota1_{name}"] = (
            section.c_int1, section.c_in + section.c_freq + section.c_damp,
            summer.cs[k] if positive else 0, loads["vg1"], loads["out"], "vg",
        )
        # OTA2 in phi1: c_couple on vg2, c_damp and c_freq (both to vg1) on v2
        configs[f"ota2_{name}"] = (
            section.c_int2, section.c_couple, section.c_damp + section.c_freq, loads["vg2"], loads["v2"], "vg",
        )
        # OTA1 holding in phi2: c_damp to v2, c_couple and a negative section's Cs on the output
        configs[f"hold1_{name}"] = (
            section.c_int1, section.c_damp, section.c_couple + (0 if positive else summer.cs[k]),
            loads["vg1"], loads["out"], "out",
        )

    loads = fixed_loads(["sum_sh.spice"], SUM_NODES)
    external = [f"Cext {{node}} 0 {EXTERNAL_LOAD}"]
    # sum_sh in phi2: every Cs and Cd on vg, the next stage on its output
    configs["sum"] = (summer.cf, sum(summer.cs) + summer.cd, 0, loads["vg"], loads["out"] + external, "vg")
    # sum_sh holding in phi1: vg sees only Cf, and Cd and the next stage sit on the output
    configs["hold_sum"] = (summer.cf, 0, summer.cd, loads["vg"], loads["out"] + external, "out")
    return configs


def capacitor(name, units, nodes):
    """A ratioed capacitor as the netlists build it, from unit arrays, so that it follows the
    corner's MIM value; nothing for zero units."""
    lines = netlist.instance_lines(name, units, nodes) if units else []
    return [line.replace(" vss cu", " 0 cu") for line in lines]


def noise_deck(corner, configs):
    blocks = []
    for name, (feedback, grounded, load, vg_loads, out_loads, _) in configs.items():
        vg, out = f"vg_{name}", f"out_{name}"
        lines = [f"Xota_{name} vcm {vg} {out} vbn vbp vcn vcp vdd 0 ota"]
        lines += capacitor(f"f_{name}", feedback, (vg, out))
        lines += capacitor(f"g_{name}", grounded, (vg, "vcm"))
        lines += capacitor(f"l_{name}", load, (out, "0"))
        lines += [line.format(node=vg).replace(" ", f"_{name} ", 1) for line in vg_loads]
        lines += [line.format(node=out).replace(" ", f"_{name} ", 1) for line in out_loads]
        # The resistor that sets the integrator's DC point is made noiseless. Its current noise
        # on a 2 pF Cf read 32 nV/rtHz at the output at 10 kHz, which no circuit node has.
        lines.append(f"Rdc_{name} {vg} {out} 1e9 noisy=0")
        blocks.append("\n".join(lines))
    analyses = "\n".join(
        f"noise v({node}_{name}) Vprobe dec 20 10 1e9\nsetplot noise{2 * k + 1}\n"
        f"wrdata noise_{name}.dat onoise_spectrum\nsetplot const"
        for k, (name, (*_, node)) in enumerate(configs.items())
    )
    return f"""* OTA noise on the virtual grounds and held outputs
{bench.includes(corner, ["cap_units"])}

{bench.supplies(corner)}
Vprobe probe 0 0 ac 1
Rprobe probe vcm 1e9 noisy=0
Xbias vbn vbp vcn vcp vdd 0 bias_ref
{chr(10).join(blocks)}

* the corner's unit capacitor, from 64 units in one array
Vunit unit_top 0 0 ac 1
Xunit_64 unit_top 0 0 cu64

.control
set num_threads=1
op
{analyses}
ac lin 1 100k 100k
let unit_f = imag(-i(Vunit)) / (2 * pi * 100e3) / 64
print unit_f
.endc
.end
"""


def read_unit(path):
    """The corner's unit capacitance, which the deck prints as unit_f."""
    unit = measure.read_printed(path, ["unit_f"])["unit_f"]
    if not 50e-15 < unit < 200e-15:
        raise bench.BenchError(f"the corner's unit reads {unit * 1e15:.2f} fF, which no MIM corner gives")
    return unit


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
