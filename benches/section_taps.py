#!/usr/bin/env python3
"""vin to vout through one transistor biquad and sum_sh at a time: sign, weight and sample
delay of each section path, against the state-space model of the same units."""
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, lerner, measure, netlist, statespace  # noqa: E402

STEP = 0.1
STEP_PERIOD = 4
# Eight samples after the reference tell the shifts apart: in the CI run on a9a787f, cut to
# these twelve periods, the right shift left 3% of the response at most, a wrong one 13% or more.
PERIODS = 12
SHIFTS = (-1, 0, 1, 2)
BLOCKS = ["switches", "cap_units", "biquad_core"] + [f"biquad_{name}" for name in lerner.NAMES] + ["sum_sh"]


def step_time(sign):
    """Input step in the half period that tells a mistimed section from a good one.

    A positive section with its phases exchanged samples vin at the end of phi1 and is summed a
    period late, which a step in phi2 shows. A negative one is summed in the same phi2 but samples
    vin half a period early, which a step in phi1 shows.
    """
    start = bench.PERIOD / 2 + STEP_PERIOD * bench.PERIOD
    return start + (0.75 if sign > 0 else 0.25) * bench.PERIOD


def path(k, name, corner):
    vcm = corner.vcm
    start = step_time(lerner.SIGNS[k])
    inputs = " ".join(f"s_{name}" if other == name else "vcm" for other in lerner.NAMES)
    phases = "phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db"
    return f"""Vin_{name} source_{name} 0 PWL(0 {vcm} {start} {vcm} {start + 10e-9} {vcm + STEP})
Rin_{name} source_{name} in_{name} 1k
Xs_{name} in_{name} s_{name} vcm {phases} vbn vbp vcn vcp vdd 0 biquad_{name}
Xsum_{name} {inputs} out_{name} vcm {phases}
+ vbn vbp vcn vcp vdd 0 sum_sh
Cload_{name} out_{name} 0 5p
.ic v(s_{name})={vcm} v(xs_{name}.v2)={vcm} v(xs_{name}.vg1)={vcm} v(xs_{name}.vg2)={vcm}
.ic v(out_{name})={vcm} v(xsum_{name}.vg)={vcm}"""


def deck(corner, k):
    name = lerner.NAMES[k]
    # At the default reltol the taps at tt scattered by a few mV from one period to the next.
    options = "method=gear maxord=2 reltol=1e-4"
    return bench.clocked_deck(corner, f"section taps {name}", BLOCKS, path(k, name, corner), [f"v(out_{name})"],
                              PERIODS, options)


def measured_path(corner, k):
    """Held vout of one section path, from its own run."""
    name = lerner.NAMES[k]
    bench.run_ngspice(corner, f"section_taps_{name}", deck(corner, k))
    _, data = measure.read_wrdata(corner.folder / f"section_taps_{name}.dat")
    return bench.held_samples(data[:, 0], data[:, 1], PERIODS, STEP_PERIOD - 1)


def model_path(design, k):
    """vout of the model with only section k summed, for the same input step."""
    summer = design.summer
    alone = tuple(cs if j == k else 0 for j, cs in enumerate(summer.cs))
    single = dataclasses.replace(design, summer=dataclasses.replace(summer, cs=alone))
    state = np.zeros(2 * len(design.sections) + 1)
    out = []
    for n in range(PERIODS):
        state = statespace.step(single, state, STEP if n > STEP_PERIOD else 0.0)
        out.append(state[-1])
    return np.array(out)


def fit(measured, model):
    """Best shift in samples, with the gain and relative residual at that shift."""
    best = None
    window = slice(STEP_PERIOD - 1, PERIODS - max(SHIFTS))
    for shift in SHIFTS:
        shifted = np.roll(model, shift)
        if shift > 0:
            shifted[:shift] = 0
        elif shift < 0:
            shifted[shift:] = 0
        reference = shifted[window]
        gain = measured[window] @ reference / (reference @ reference)
        residual = np.linalg.norm(measured[window] - gain * reference) / np.linalg.norm(measured[window])
        if best is None or residual < best[2]:
            best = (shift, gain, residual)
    return best


def main():
    corner = bench.corner_from_environment()
    design = netlist.design_from_netlists(bench.ROOT, rho=None)
    # one run a path, side by side, so that the bench's time is that of one section and sum_sh
    bench.spice_init(corner.folder)
    with ThreadPoolExecutor(len(lerner.NAMES)) as pool:
        runs = [pool.submit(measured_path, corner, k) for k in range(len(lerner.NAMES))]
        paths = [run.result() for run in runs]

    delays, sign_errors = [], 0
    for k, name in enumerate(lerner.NAMES):
        shift, gain, residual = fit(paths[k], model_path(design, k))
        delays.append(abs(shift))
        sign_errors += gain < 0
        print(f"delay_{name} = {shift}")
        print(f"weight_{name} = {gain:.4f}")
        print(f"residual_{name} = {residual:.4f}")
    print(f"delay_worst = {max(delays)}")
    print(f"sign_errors = {sign_errors}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"section_taps: {error}")
