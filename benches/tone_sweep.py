#!/usr/bin/env python3
"""Whole filter on transistors at five tones across the passband, one run a tone side by side,
and the real-number model at the same tones, fitted as the filter bench fits its 10 kHz tone."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, lerner, measure, model, netlist  # noqa: E402

FREQUENCIES = (7.5e3, 8.75e3, 10e3, 11.25e3, 12.5e3)


def filter_bench():
    return bench.load_bench("filter")


def label(f):
    kilo = int(round(f / 10))
    return f"{kilo // 100}k{kilo % 100:02d}"


def transistors(corner, design, whole, f):
    name = f"tone_{label(f)}"
    bench.run_ngspice(corner, name, whole.deck(corner, design, f, name))
    _, data = measure.read_wrdata(corner.folder / f"{name}.dat")
    time_axis, vout, vcm = data[:, 0], data[:, 3], data[:, 5]
    window = (whole.STOP - whole.FIT_WINDOW, whole.STOP)
    return bench.held_tone_fit(time_axis, vout - vcm, f, *window, whole.AMPLITUDE)


def with_presets(values, presets):
    """The model's parameters with its states started from another tone's presets."""
    values = dict(values)
    values["init_vout"] = presets["vout"]
    for name in lerner.NAMES:
        values[f"init_v1_{name}"] = presets[f"v1_{name}"]
        values[f"init_v2_{name}"] = presets[f"v2_{name}"]
    return values


def main():
    corner = bench.corner_from_environment()
    whole = filter_bench()
    design = netlist.design_from_netlists(bench.ROOT, rho=None)
    bench.spice_init(corner.folder)
    with ThreadPoolExecutor(len(FREQUENCIES)) as pool:
        runs = {f: pool.submit(transistors, corner, design, whole, f) for f in FREQUENCIES}
        fits = {f: run.result() for f, run in runs.items()}

    values = model.block_parameters(corner, noise=False)
    binary = model.compile_model(corner.folder)
    periods = bench.held_periods(whole.STOP)
    window = (whole.STOP - whole.FIT_WINDOW, whole.STOP)
    for f in FREQUENCIES:
        tone = model.run(corner.folder, with_presets(values, whole.preset_states(design, f)), f"model_{label(f)}",
                         stimulus="sine", amplitude=whole.AMPLITUDE, frequency=f, periods=periods,
                         vcm=corner.vcm, binary=binary)
        fitted = bench.held_fit(tone[:, 2], f, *window, whole.AMPLITUDE)
        measured = fits[f]
        phase_error = (fitted["phase_deg"] - measured["phase_deg"] + 180) % 360 - 180
        key = label(f)
        print(f"gain_{key}_db = {measured['gain_db']:.4f}")
        print(f"phase_{key}_deg = {measured['phase_deg']:.3f}")
        print(f"model_gain_{key}_db = {fitted['gain_db']:.4f}")
        print(f"model_phase_{key}_deg = {fitted['phase_deg']:.3f}")
        print(f"model_error_{key}_db = {fitted['gain_db'] - measured['gain_db']:.4f}")
        print(f"model_phase_error_{key}_deg = {phase_error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, model.ModelError, ValueError, OSError) as error:
        sys.exit(f"tone_sweep: {error}")
