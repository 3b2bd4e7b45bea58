#!/usr/bin/env python3
"""Whole filter on transistors brought up from a supply ramp: when the held vout settles."""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, lerner, measure  # noqa: E402

# A 10 us ramp is as quick as a regulator brings up a small analog domain, well past the bias
# bench's 1 us ramp and short against the 1.3 ms that the section poles take to decay, so the
# record reads the filter and not the ramp.
RAMP = 10e-6
STOP = 2e-3
WINDOW = 0.2e-3
TOLERANCE = 1e-3
TMAX = 10e-9
BIAS_FRACTION = 0.9

BLOCKS = ["switches", "cap_units", "biquad_core"]
BLOCKS += [f"biquad_{name}" for name in lerner.NAMES] + ["sum_sh", "haclin"]

# Each state's path in the deck, held against vcm at the end of the run
STATES = {f"v1_{name}": f"xdut.s{name}" for name in lerner.NAMES}
STATES |= {f"v2_{name}": f"xdut.xs{name}.v2" for name in lerner.NAMES}

# A held state this far from vcm at the end is past the full-scale swing and taken as stuck
SWING = 0.45
# The bias reference gives vbn about 0.7 V; well under that it has not started
VBN_STARTED = 0.3


def clock():
    """The bench clock of bench.clock_source, with its high level on the ramping supply."""
    period, edge = bench.PERIOD, bench.EDGE
    return (
        f"Vclk_unit clk_unit 0 PULSE(0 1 {period / 2} {edge} {edge} {period / 2 - edge} {period})\n"
        "Bclk clk_source 0 V=V(vdd)*V(clk_unit)\n"
        "Rclk clk_source clk 50"
    )


def deck(corner, stop, window):
    start = stop - window
    measures = "\n".join(
        f"meas tran {name} avg v({node}) from={start} to={stop}\necho \"state_{name} = $&{name}\""
        for name, node in STATES.items()
    )
    saved = " ".join(f"v({node})" for node in STATES.values())
    return f"""* whole filter brought up from a supply ramp
{bench.includes(corner, BLOCKS)}

* supply ramp, with vcm and vin following vdd/2
Vdd vdd 0 PWL(0 0 {RAMP} {corner.vdd})
Bvcm vcm_source 0 V=V(vdd)/2
Rvcm vcm_source vcm 100
Cvcm vcm 0 100p
Rin vcm_source vin 1k

* clock from t = 0
{clock()}

Xdut vin vout vcm clk 0 vdd 0 haclin
Cload vout 0 5p

* Every node starts discharged (uic), with no operating point and no presets, so the run
* needs neither rshunt nor nodesets. Trapezoidal at the default reltol, as in the filter bench.
.tran {TMAX} {stop} 0 {TMAX} uic

.control
set num_threads=1
save v(vout) v(vcm) v(vdd) i(vdd) v(xdut.vbn) v(xdut.vbp) v(xdut.vcn) v(xdut.vcp) {saved}
run
wrdata bringup.dat v(vout) v(vcm)

* supply current and held states over the last window
meas tran supply_a avg i(vdd) from={start} to={stop}
echo "supply_current_a = $&supply_a"
{measures}

* bias lines, the pmos ones taken from vdd, against their own last values
let last = length(time) - 1
let line_bn = v(xdut.vbn)
let line_cn = v(xdut.vcn)
let line_bp = v(vdd) - v(xdut.vbp)
let line_cp = v(vdd) - v(xdut.vcp)
let low = (line_bn lt {BIAS_FRACTION}*line_bn[last]) | (line_cn lt {BIAS_FRACTION}*line_cn[last])
let low = low | (line_bp lt {BIAS_FRACTION}*line_bp[last]) | (line_cp lt {BIAS_FRACTION}*line_cp[last])
let bias_up = vecmax(time*low)
let vbn_end = line_bn[last]
echo "bias_up_s = $&bias_up"
echo "vbn_final_v = $&vbn_end"
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop", type=float, default=STOP, help="run length in seconds")
    parser.add_argument("--window", type=float, default=WINDOW, help="final window in seconds")
    args = parser.parse_args()

    corner = bench.corner_from_environment()
    wall = bench.run_ngspice(corner, "bringup", deck(corner, args.stop, args.window))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    names = ["supply_current_a", "bias_up_s", "vbn_final_v"] + [f"state_{name}" for name in STATES]
    printed = measure.read_printed(corner.folder / "bringup.log", names)

    _, data = measure.read_wrdata(corner.folder / "bringup.dat")
    time_axis, vout, vcm = data[:, 0], data[:, 1], data[:, 3]
    instants = bench.held_instants(bench.held_periods(args.stop))
    error = measure.values_at(time_axis, vout, instants) - measure.values_at(time_axis, vcm, instants)
    vcm_final = measure.values_at(time_axis, vcm, instants[instants >= args.stop - args.window]).mean()

    states = {name: printed[f"state_{name}"] - vcm_final for name in STATES}
    worst = max(states, key=lambda name: abs(states[name]))
    print(f"bias_up_us = {printed['bias_up_s'] * 1e6:.2f}")
    print(f"vbn_final_v = {printed['vbn_final_v']:.4f}")
    print(f"power_mw = {-printed['supply_current_a'] * corner.vdd * 1e3:.4f}")
    print(f"state_worst_mv = {states[worst] * 1e3:.2f}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    if printed["vbn_final_v"] < VBN_STARTED:
        raise bench.BenchError(f"vbn ends at {printed['vbn_final_v']:.3f} V, so the bias reference did not start")
    if abs(states[worst]) > SWING:
        raise bench.BenchError(f"{worst} ends {states[worst] * 1e3:.0f} mV from vcm, past the swing, so it is stuck")

    last, final = measure.last_outside(instants, error, TOLERANCE, args.window)
    tail = error[instants >= args.stop - args.window]
    print(f"final_offset_mv = {final * 1e3:.3f}")
    print(f"tail_spread_mv = {np.ptp(tail) * 1e3:.3f}")
    print(f"bringup_us = {last * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"bringup: {error}")
