#!/usr/bin/env python3
"""Whole filter on transistors: 10 kHz gain, supply power and output offset at one corner, and
the real-number model at the same corner against it."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, lerner, measure, model, netlist, statespace  # noqa: E402

# tone, run and fit window scale with the clock, so that every clock sees the same periods
FREQUENCY = 10e3 * bench.SCALE
AMPLITUDE = 0.2
STOP = 0.35e-3 / bench.SCALE
FIT_WINDOW = 0.2e-3 / bench.SCALE
TMAX = 10e-9

BLOCKS = ["switches", "cap_units", "biquad_core"]
BLOCKS += [f"biquad_{name}" for name in lerner.NAMES] + ["sum_sh", "haclin"]


def preset_states(design, frequency=FREQUENCY):
    """States around vcm held after period -1, from the design's state-space model.

    The clock is low for the first half period, so the run opens in phi2 and the first input
    sample is taken when phi2 falls, just after the first rising clock edge.
    """
    # statespace counts time in periods of 545 kHz, so the tone and t0 are referred to that clock
    return statespace.steady_state(design, AMPLITUDE, frequency / bench.SCALE, t0=bench.FIRST_SAMPLE * bench.SCALE,
                                   index=-1)


def initial_conditions(states, vcm):
    lines = []
    for name in lerner.NAMES:
        v1, v2 = states[f"v1_{name}"], states[f"v2_{name}"]
        lines.append(f".ic v(xdut.s{name})={vcm + v1:.6f} v(xdut.xs{name}.v2)={vcm + v2:.6f}")
        lines.append(f".ic v(xdut.xs{name}.vg1)={vcm:.6f} v(xdut.xs{name}.vg2)={vcm:.6f}")
    lines.append(f".ic v(vout)={vcm + states['vout']:.6f} v(xdut.xsum.vg)={vcm:.6f}")
    return "\n".join(lines)


def deck(corner, design, frequency=FREQUENCY, name="filter"):
    return f"""* whole filter, {frequency / 1e3:g} kHz tone
{bench.includes(corner, BLOCKS)}

{bench.supplies(corner)}
Vin vin_source 0 SIN({corner.vcm} {AMPLITUDE} {frequency} 0 0 0)
Rin vin_source vin 1k
{bench.clock_source(corner)}

Xdut vin vout vcm clk 0 vdd 0 haclin
Cload vout 0 5p

{initial_conditions(preset_states(design, frequency), corner.vcm)}
{bench.phase_nodeset(corner, prefix='xdut.')}

* rshunt gives the virtual grounds a DC path, without which the operating point under the
* presets fails at ff_cold. At 1e12 ohm on 8 pF the leak takes seconds.
* Trapezoidal integration at the default reltol keeps ff_cold within 15 minutes. Against gear
* it moved the 10 kHz gain by 0.03 dB at tt and ff_cold, and reltol=1e-4 moved it by 0.02 dB.
* KLU solves the matrix about 10% faster than ngspice's default sparse solver, with the same
* waveform (doc/design.rst, run-time study).
.options rshunt=1e12 klu
.tran {TMAX} {STOP} 0 {TMAX}

.control
set num_threads=1
save v(vin) v(vout) v(vcm) i(vdd)
run
wrdata {name}.dat v(vin) v(vout) v(vcm) i(vdd)
.endc
.end
"""


def main():
    corner = bench.corner_from_environment()
    design = netlist.design_from_netlists(bench.ROOT, rho=None)
    wall = bench.run_ngspice(corner, "filter", deck(corner, design))

    _, data = measure.read_wrdata(corner.folder / "filter.dat")
    time_axis, vout, vcm, supply = data[:, 0], data[:, 3], data[:, 5], data[:, 7]
    window = (STOP - FIT_WINDOW, STOP)

    # Fit the held samples, not the raw points: ngspice packs its points into the dips of vout
    # when Cd connects in phi1 and at the start of phi2, and the raw fit read 0.23 dB low at tt.
    fit = bench.held_tone_fit(time_axis, vout - vcm, FREQUENCY, *window, AMPLITUDE)
    tail = time_axis >= window[0]
    current = -np.trapezoid(supply[tail], time_axis[tail]) / (time_axis[tail][-1] - time_axis[tail][0])

    print(f"gain_10k_db = {fit['gain_db']:.4f}")
    print(f"phase_10k_deg = {fit['phase_deg']:.3f}")
    print(f"power_mw = {current * corner.vdd * 1e3:.4f}")
    print(f"offset_mv = {fit['offset'] * 1e3:.3f}")
    print(f"wall_s = {wall:.1f}")
    print(f"tone_hz = {FREQUENCY:.1f}")

    # the model at this corner, from the same presets, fitted the same way
    values = model.block_parameters(corner, presets=preset_states(design), noise=False)
    periods = bench.held_periods(STOP)
    tone = model.run(corner.folder, values, "tone", stimulus="sine", amplitude=AMPLITUDE, frequency=FREQUENCY,
                     periods=periods, vcm=corner.vcm)
    model_fit = bench.held_fit(tone[:, 2], FREQUENCY, *window, AMPLITUDE)
    phase_error = (model_fit["phase_deg"] - fit["phase_deg"] + 180) % 360 - 180
    print(f"model_gain_10k_db = {model_fit['gain_db']:.4f}")
    print(f"model_phase_10k_deg = {model_fit['phase_deg']:.3f}")
    print(f"model_error_db = {abs(model_fit['gain_db'] - fit['gain_db']):.4f}")
    print(f"model_phase_error_deg = {phase_error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, model.ModelError, ValueError, OSError) as error:
        sys.exit(f"filter: {error}")
