#!/usr/bin/env python3
"""Whole filter on transistors with small tones on vdd or vcm and vin still: the gain from each
tone to vout, read against the reference that drives vcm."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, lerner, measure, netlist, statespace  # noqa: E402

TONES = (1e3, 9e3, 50e3)
# no tone is put here; what the fit finds at these frequencies is the run's own floor
EMPTY = (3e3, 20e3)
AMPLITUDE = 0.02
# Every pole of the filter has fallen to e^-5.2 after 1 ms. The fit window of 1 ms holds a
# whole number of periods of every tone.
STOP = 2e-3
FIT_WINDOW = (1e-3, 2e-3)
TMAX = 10e-9


# instances of the haclin cell whose vdd carries the tone when one path is cut from the others
PATHS = {
    "vdd": None,
    "vcm": None,
    "vdd_clock": ("xclock",),
    "vdd_bias": ("xbias",),
    "vdd_signal": tuple(f"xs{name}" for name in lerner.NAMES) + ("xsum",),
}


def tone_expression(dc):
    terms = " + ".join(f"{AMPLITUDE}*sin(2*pi*{f:g}*time)" for f in TONES)
    return f"V = {dc} + {terms}"


def split_top(instances):
    """The haclin cell with a port vdd_tone that feeds the vdd of the listed instances alone."""
    text = (bench.ROOT / "spice" / "haclin.spice").read_text()
    # join continuation lines so that each instance is one line
    text = re.sub(r"\n\+", " ", text)
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if line.lower().startswith(".subckt haclin "):
            line = ".subckt haclin_split " + " ".join(fields[2:]) + " vdd_tone"
        elif fields and fields[0].lower() in instances:
            if fields.count("vdd") != 1:
                raise bench.BenchError(f"{fields[0]} in haclin.spice does not name vdd once")
            line = " ".join("vdd_tone" if field == "vdd" else field for field in fields)
        elif line.lower().startswith(".ends"):
            line = ".ends haclin_split"
        lines.append(line)
    missing = set(instances) - {line.split()[0].lower() for line in lines if line.strip()}
    if missing:
        raise bench.BenchError(f"haclin.spice has no instance {', '.join(sorted(missing))}")
    return "\n".join(lines)


def deck(corner, path):
    vcm, vdd = corner.vcm, corner.vdd
    cut = PATHS[path]
    if path == "vcm":
        # the stage before the filter shares the chip's reference, so vin follows it
        sources = f"""Vdd vdd 0 {vdd}
Bvcm vcm_source 0 {tone_expression(vcm)}
Rvcm vcm_source vcm 100
Cvcm vcm 0 100p
Rin vcm_source vin 1k"""
    elif cut is None:
        sources = f"""Bdd vdd 0 {tone_expression(vdd)}
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 100
Cvcm vcm 0 100p
Vin vin_source 0 {vcm}
Rin vin_source vin 1k"""
    else:
        sources = f"""Vdd vdd 0 {vdd}
Bdd_tone vdd_tone 0 {tone_expression(vdd)}
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 100
Cvcm vcm 0 100p
Vin vin_source 0 {vcm}
Rin vin_source vin 1k"""
    dut = "Xdut vin vout vcm clk 0 vdd 0 haclin" if cut is None else "Xdut vin vout vcm clk 0 vdd 0 vdd_tone haclin_split"
    top = "" if cut is None else split_top(cut)
    states = dict.fromkeys(statespace.state_names(), 0.0)
    whole = filter_bench()
    return f"""* whole filter, tones on {path}
{bench.includes(corner, whole.BLOCKS)}
{top}

{sources}
{bench.clock_source(corner)}

{dut}
Cload vout 0 5p

{whole.initial_conditions(states, vcm)}
{bench.phase_nodeset(corner, prefix='xdut.')}

* as in the filter bench
.options rshunt=1e12 klu
.tran {TMAX} {STOP} 0 {TMAX}

.control
set num_threads=1
save v(vout) v(vcm_source)
run
wrdata rejection_{path}.dat v(vout) v(vcm_source)
.endc
.end
"""


def filter_bench():
    return bench.load_bench("filter")


def modes(design):
    """Natural modes of the filter, one of each conjugate pair, from the state-space model."""
    a, _ = statespace.matrices(design)
    eigenvalues = np.linalg.eigvals(a)
    return [value for value in eigenvalues if abs(value) > 0.5 and value.imag >= 0]


def tone_fit(samples, centres, index, frequencies, natural):
    """Phasor of each frequency in held samples, beside an offset and the filter's own modes.

    The modes take up the filter's transient from its start at vcm (the settling of the OTA
    offsets and the onset of the tones), which rings at the section poles.
    """
    columns = [np.ones_like(centres)]
    for f in frequencies:
        w = 2 * np.pi * f * centres
        columns += [np.sin(w), np.cos(w)]
    n = index - index[0]
    for value in natural:
        power = value ** n
        columns += [power.real] + ([power.imag] if value.imag > 0 else [])
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return {f: complex(solution[1 + 2 * k], solution[2 + 2 * k]) for k, f in enumerate(frequencies)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("path", choices=PATHS)
    path = parser.parse_args().path
    corner = bench.corner_from_environment()
    design = netlist.design_from_netlists(bench.ROOT, rho=None)
    wall = bench.run_ngspice(corner, f"rejection_{path}", deck(corner, path))

    _, data = measure.read_wrdata(corner.folder / f"rejection_{path}.dat")
    time_axis, vout, reference = data[:, 0], data[:, 1], data[:, 3]
    periods = bench.held_periods(STOP)
    instants = bench.held_instants(periods)
    samples = measure.values_at(time_axis, vout - reference, instants)
    index = np.arange(periods)
    chosen = (instants >= FIT_WINDOW[0]) & (instants <= FIT_WINDOW[1])
    centres = bench.FIRST_SAMPLE + (index[chosen] + 1) * bench.PERIOD
    found = tone_fit(samples[chosen], centres, index[chosen], TONES + EMPTY, modes(design))

    # the phase is of the sine part, so that two runs' phasors can be taken apart
    for f in TONES:
        print(f"gain_{f / 1e3:g}k_db = {20 * np.log10(abs(found[f]) / AMPLITUDE):.2f}")
        print(f"phase_{f / 1e3:g}k_deg = {np.degrees(np.angle(found[f])):.1f}")
    for f in EMPTY:
        print(f"floor_{f / 1e3:g}k_db = {20 * np.log10(max(abs(found[f]), 1e-12) / AMPLITUDE):.2f}")
    print(f"wall_s = {wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"rejection: {error}")
