"""Noise of every OTA in its loop, from .noise, as the virtual grounds and held outputs sample it."""

import numpy as np

from haclin import bench, lerner, measure, netlist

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


def parallel_otas(path="sum_sh.spice"):
    """How many OTAs a block's netlist puts in parallel."""
    count = sum(1 for _, line in netlist.logical_lines(bench.ROOT / "spice" / path)
                if line.split()[-1].lower() == "ota")
    if not count:
        raise ValueError(f"{path} holds no OTA")
    return count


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


def noise_deck(corner, configs, per_decade=20):
    blocks = []
    for name, (feedback, grounded, load, vg_loads, out_loads, _) in configs.items():
        vg, out = f"vg_{name}", f"out_{name}"
        copies = parallel_otas() if name in ("sum", "hold_sum") else 1
        lines = [f"Xota_{name}_{k} vcm {vg} {out} vbn vbp vcn vcp vdd 0 ota" for k in range(copies)]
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
        f"noise v({node}_{name}) Vprobe dec {per_decade} 10 1e9\nsetplot noise{2 * k + 1}\n"
        f"wrdata noise_{name}.dat onoise_spectrum\nsetplot const"
        for k, (name, (*_, node)) in enumerate(configs.items())
    )
    return f"""* OTA noise on the virtual grounds and held outputs
{bench.includes(corner, ["cap_units"])}

{bench.supplies(corner)}
Vprobe probe 0 0 ac 1
Rprobe probe vcm 1e9 noisy=0
Xbias vbn vbp vcn vcp 0 vdd 0 bias_ref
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
    nyquist = bench.FCLK / 2
    above = f >= nyquist
    aliased = np.trapezoid(density[above], f[above])
    in_band = np.interp(np.linspace(*band, 201), f, density)
    return in_band + 2 * aliased * bench.PERIOD
