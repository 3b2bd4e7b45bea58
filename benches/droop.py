#!/usr/bin/env python3
"""Leakage droop of the held nodes (each section's two states and sum_sh's vout) with the clock
stopped in each phase, and what it costs the filter's response at the bench's clock."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, lerner, measure, netlist, statespace  # noqa: E402

BLOCKS = ["switches", "cap_units", "biquad_core"] + [f"biquad_{name}" for name in lerner.NAMES] + ["sum_sh"]
PHASES = ("phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db")
# states preset this far either side of vcm, inside the 0.45 V swing
LEVEL = 0.3
# the presets settle into the phase within a microsecond; the droop is read over one period after it
SETTLE = 2e-6
STEP = 5e-9


def held_nodes():
    nodes = []
    for name in lerner.NAMES:
        nodes += [f"v(s{name})", f"v(xs{name}.v2)"]
    return nodes + ["v(vout)"]


def phase_sources(corner, phase):
    """Phase lines held at the levels of phi1 or phi2, as phase_gen drives them with clk stopped."""
    on = {"phi1": ("phi1", "phi1d"), "phi2": ("phi2", "phi2d")}[phase]
    lines = []
    for line in PHASES:
        true = line.rstrip("b") if line.endswith("b") else line
        level = corner.vdd if (true in on) != line.endswith("b") else 0
        lines.append(f"Vline_{line} {line} 0 {level}")
    return "\n".join(lines)


def deck(corner, phase, sign):
    vcm, preset = corner.vcm, corner.vcm + sign * LEVEL
    sections = "\n".join(
        f"Xs{name} vcm s{name} vcm {' '.join(PHASES)} vbn vbp vcn vcp vdd 0 biquad_{name}\n"
        f"Cwire{name} s{name} 0 40f\n"
        f".ic v(s{name})={preset:.6f} v(xs{name}.v2)={preset:.6f} v(xs{name}.vg1)={vcm:.6f} v(xs{name}.vg2)={vcm:.6f}"
        for name in lerner.NAMES
    )
    inputs = " ".join(f"s{name}" for name in lerner.NAMES)
    saved = " ".join(held_nodes())
    stop = SETTLE + bench.PERIOD
    title = f"droop_{phase}_{'high' if sign > 0 else 'low'}"
    return title, f"""* held-node droop, clock stopped in {phase}, states {'above' if sign > 0 else 'below'} vcm
{bench.includes(corner, BLOCKS)}

{bench.supplies(corner)}
{phase_sources(corner, phase)}
Xbias vbn vbp vcn vcp 0 vdd 0 bias_ref

{sections}
Xsum {inputs} vout vcm {' '.join(PHASES)} vbn vbp vcn vcp vdd 0 sum_sh
Cload vout 0 5p
.ic v(vout)={preset:.6f} v(xsum.vg)={vcm:.6f}

* No rshunt here, and gmin far under the kit's junction leakage: either would add a leak of its
* own to the floating virtual grounds that this bench measures.
.options method=gear maxord=2 reltol=1e-6 vntol=1e-9 abstol=1e-15 gmin=1e-15
.tran {STEP} {stop} 0 {STEP}

.control
set num_threads=1
save {saved}
run
wrdata {title}.dat {saved}
.endc
.end
"""


def drift(corner, phase, sign):
    """Change of every held node over one period after the presets have settled, in volts."""
    title, text = deck(corner, phase, sign)
    bench.run_ngspice(corner, title, text)
    _, data = measure.read_wrdata(corner.folder / f"{title}.dat")
    time_axis = data[:, 0]
    columns = data[:, 1::2]
    at = [measure.values_at(time_axis, columns[:, k], [SETTLE, SETTLE + bench.PERIOD]) for k in range(columns.shape[1])]
    return np.array([end - start for start, end in at])


def cost(design, per_period, per_volt):
    """Output offset, 10 kHz gain change and delay change from a droop that each state takes once
    a period: per_period in volts at vcm and per_volt as the part that follows the state's level."""
    a, b = statespace.matrices(design)
    leaky = a + np.diag(per_volt)
    offset = np.linalg.solve(np.eye(len(a)) - leaky, per_period)[-1]
    clean = lerner.figures(lambda f: statespace.transfer(a, b, f) * lerner.latency(f))
    droop = lerner.figures(lambda f: statespace.transfer(leaky, b, f) * lerner.latency(f))
    return {
        "offset_mv": offset * 1e3,
        "gain_db": droop["gain_10k_db"] - clean["gain_10k_db"],
        "delay_min_us": (droop["delay_min"] - clean["delay_min"]) * 1e6,
        "delay_max_us": (droop["delay_max"] - clean["delay_max"]) * 1e6,
    }


def main():
    corner = bench.corner_from_environment()
    design = netlist.design_from_netlists(bench.ROOT, rho=None)

    bench.spice_init(corner.folder)
    cases = [(phase, sign) for phase in ("phi1", "phi2") for sign in (1, -1)]
    with ThreadPoolExecutor(2) as pool:
        runs = {case: pool.submit(drift, corner, *case) for case in cases}
        found = {case: run.result() for case, run in runs.items()}

    # Leakage flows in both phases, so each period takes half of each phase's drift.
    high = (found[("phi1", 1)] + found[("phi2", 1)]) / 2
    low = (found[("phi1", -1)] + found[("phi2", -1)]) / 2
    per_period = (high + low) / 2
    per_volt = (high - low) / (2 * LEVEL)

    names = [state for name in lerner.NAMES for state in (f"v1_{name}", f"v2_{name}")] + ["vout"]
    for state, up, down in zip(names, high, low):
        print(f"droop_{state}_high_uv = {up * 1e6:.3f}")
        print(f"droop_{state}_low_uv = {down * 1e6:.3f}")
    for phase in ("phi1", "phi2"):
        worst = max(np.abs(found[(phase, 1)]).max(), np.abs(found[(phase, -1)]).max())
        print(f"droop_in_{phase}_max_uv = {worst * 1e6:.3f}")
    print(f"droop_max_uv = {max(np.abs(high).max(), np.abs(low).max()) * 1e6:.3f}")
    print(f"droop_period_us = {bench.PERIOD * 1e6:.4f}")

    spent = cost(design, per_period, per_volt)
    print(f"droop_offset_mv = {spent['offset_mv']:.4f}")
    print(f"droop_gain_db = {abs(spent['gain_db']):.5f}")
    print(f"droop_gain_signed_db = {spent['gain_db']:.5f}")
    print(f"droop_delay_min_us = {spent['delay_min_us']:.4f}")
    print(f"droop_delay_max_us = {spent['delay_max_us']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"droop: {error}")
