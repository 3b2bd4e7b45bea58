#!/usr/bin/env python3
"""Whole filter leaving a long power-down: time for the held vout to come within 1 mV of its
final offset, from states at their leakage equilibrium (equilibrium) or at vss (rails)."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, lerner, measure  # noqa: E402

PD_FALL = 1e-6
STOP = 2e-3
FINAL_WINDOW = 0.2e-3
BAND = 1e-3
TMAX = 10e-9


def rail_states():
    lines = []
    for name in lerner.NAMES:
        lines.append(f".ic v(xdut.s{name})=0 v(xdut.xs{name}.v2)=0")
    return "\n".join(lines)


def deck(corner, start):
    whole = bench.load_bench("filter")
    states = " ".join(f"v(xdut.s{name})" for name in lerner.NAMES)
    if start == "rails":
        presets = "* every section state held at vss, the rail that a long power-down may leave it at\n" + rail_states()
    else:
        presets = ("* The operating point with pd high is the states' leakage equilibrium, where a long\n"
                   "* power-down leaves them; no presets and no rshunt, which would pull the floating states\n"
                   "* towards ground.")
    return f"""* whole filter leaving power-down, vin at vcm
{bench.includes(corner, whole.BLOCKS)}

{bench.supplies(corner)}
Vin vin_source 0 {corner.vcm}
Rin vin_source vin 1k
{bench.clock_source(corner)}
Vpd pd 0 PWL(0 {corner.vdd} {PD_FALL} {corner.vdd} {PD_FALL + bench.EDGE} 0)

Xdut vin vout vcm clk pd vdd 0 haclin
Cload vout 0 5p

{presets}
.options klu
.tran {TMAX} {STOP} 0 {TMAX}

.control
set num_threads=1
op
wrdata pd_recovery_op.dat v(vout) v(vcm) {states}
save v(vout) v(vcm)
tran {TMAX} {STOP} 0 {TMAX}
wrdata pd_recovery.dat v(vout) v(vcm)
.endc
.end
"""


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("equilibrium", "rails"):
        raise bench.BenchError("usage: pd_recovery.py equilibrium|rails")
    corner = bench.corner_from_environment()
    wall = bench.run_ngspice(corner, "pd_recovery", deck(corner, sys.argv[1]))

    # the operating point with pd high, before any preset: the states' leakage equilibrium
    _, start = measure.read_wrdata(corner.folder / "pd_recovery_op.dat")
    vcm = start[0, 3]
    print(f"equilibrium_vout_v = {start[0, 1]:.4f}")
    for k, name in enumerate(lerner.NAMES):
        print(f"equilibrium_{name}_v = {start[0, 5 + 2 * k]:.4f}")

    _, data = measure.read_wrdata(corner.folder / "pd_recovery.dat")
    time_axis, vout, reference = data[:, 0], data[:, 1], data[:, 3]
    periods = bench.held_periods(STOP)
    instants = bench.held_instants(periods)
    instants = instants[instants > PD_FALL]
    samples = measure.values_at(time_axis, vout - reference, instants)
    final = np.mean(samples[instants >= STOP - FINAL_WINDOW])
    outside = instants[np.abs(samples - final) > BAND]
    if outside.size and outside[-1] >= STOP - FINAL_WINDOW:
        raise bench.BenchError(f"vout still moves by over {BAND * 1e3:g} mV in the last {FINAL_WINDOW * 1e3:g} ms")
    recovery = (outside[-1] - PD_FALL) if outside.size else 0.0
    print(f"vcm_v = {vcm:.4f}")
    print(f"final_offset_mv = {final * 1e3:.3f}")
    print(f"recovery_us = {recovery * 1e6:.1f}")
    print(f"wall_s = {wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"pd_recovery: {error}")
