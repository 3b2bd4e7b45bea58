#!/usr/bin/env python3
"""Whole filter into power-down and out of it: supply current and vout while pd is high."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, measure, netlist  # noqa: E402

PD_RISE = 10e-6
HOLD = 10e-6
CURRENT_WINDOW = 10e-6
PD_FALL = PD_RISE + HOLD + CURRENT_WINDOW
STOP = PD_FALL + 5e-6
TMAX = 10e-9


def deck(corner, design):
    filter_deck = bench.load_bench("filter")
    return f"""* whole filter into power-down and out of it, 10 kHz tone
{bench.includes(corner, filter_deck.BLOCKS)}

{bench.supplies(corner)}
Vin vin_source 0 SIN({corner.vcm} {filter_deck.AMPLITUDE} {filter_deck.FREQUENCY} 0 0 0)
Rin vin_source vin 1k
{bench.clock_source(corner)}
Vpd pd 0 PWL(0 0 {PD_RISE} 0 {PD_RISE + bench.EDGE} {corner.vdd} {PD_FALL} {corner.vdd} {PD_FALL + bench.EDGE} 0)

Xdut vin vout vcm clk pd vdd 0 haclin
Cload vout 0 5p

{filter_deck.initial_conditions(filter_deck.preset_states(design), corner.vcm)}
{bench.phase_nodeset(corner, prefix='xdut.')}

* as in the filter bench
.options rshunt=1e12 klu
.tran {TMAX} {STOP} 0 {TMAX}

.control
set num_threads=1
save v(vout) v(vcm) v(pd) i(vdd) v(xdut.phi1) v(xdut.phi2)
run
wrdata power_down.dat v(vout) v(vcm) v(pd) i(vdd) v(xdut.phi1) v(xdut.phi2)
.endc
.end
"""


def main():
    corner = bench.corner_from_environment()
    design = netlist.design_from_netlists(bench.ROOT, rho=None)
    bench.run_ngspice(corner, "power_down", deck(corner, design))

    _, data = measure.read_wrdata(corner.folder / "power_down.dat")
    time_axis, vout, vcm, supply = data[:, 0], data[:, 1], data[:, 3], data[:, 7]
    phi1, phi2 = data[:, 9], data[:, 11]

    # vout from 10 us after pd rises to pd's fall, the current over the same window
    window = (time_axis >= PD_RISE + HOLD) & (time_axis <= PD_FALL)
    if np.count_nonzero(window) < 10:
        raise bench.BenchError("too few points in the power-down window")
    before = (time_axis >= PD_RISE - 1e-6) & (time_axis <= PD_RISE)
    span = time_axis[window][-1] - time_axis[window][0]
    current = -np.trapezoid(supply[window], time_axis[window]) / span
    phases_high = max(phi1[window].max(), phi2[window].max())

    print(f"pd_current_ua = {current * 1e6:.4f}")
    print(f"pd_vout_mv = {np.max(np.abs(vout[window] - vcm[window])) * 1e3:.3f}")
    print(f"vout_before_pd_mv = {np.max(np.abs(vout[before] - vcm[before])) * 1e3:.3f}")
    print(f"pd_phase_peak_v = {phases_high:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"power_down: {error}")
