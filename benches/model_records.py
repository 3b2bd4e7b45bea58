#!/usr/bin/env python3
"""State peaks of the real-number model at full scale and 1 dB over it, against the OTA's output swing."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, lerner, model, records  # noqa: E402

# 1500 periods take the slowest pole (radius 0.990439) down to 6e-7, so the second half is steady
PERIODS = 3000
SETTLED = 1500
SWING_DECK = bench.ROOT / "benches" / "ota_swing.sp"


def location(index):
    """Section (centre order, 6 for sum_sh) and integrator (1 or 2) of a state index."""
    if index == 0:
        return len(lerner.NAMES), 1
    return (index - 1) // 2, 1 + (index - 1) % 2


def main():
    corner = bench.corner_from_environment()
    swing = records.ota_swing(SWING_DECK)
    values = model.block_parameters(corner, noise=False)
    binary = model.compile_model(corner.folder)

    impulse = model.run(corner.folder, values, "impulse", vcm=corner.vcm, binary=binary)
    params = corner.folder / "impulse.params"
    frequencies = records.drive_frequencies(impulse, model.IMPULSE_AMPLITUDE)
    print("# drive frequencies (Hz): " + " ".join(f"{f:.0f}" for f in frequencies))

    # full-scale runs, peaks over the whole run (switch-on included) and over its steady half
    names = records.state_names()
    whole, steady, runs = [], [], []
    for waveform, amplitude in (("sine", records.SINE_PEAK), ("square", records.SQUARE_PEAK)):
        for f in frequencies:
            record = model.run(corner.folder, values, f"{waveform}_{f:.0f}", stimulus=waveform, amplitude=amplitude,
                               frequency=f, periods=PERIODS, vcm=corner.vcm, binary=binary, params_path=params)
            whole.append(records.peaks(record))
            steady.append(records.peaks(record, SETTLED))
            runs.append((waveform, amplitude, f))
    whole, steady = np.array(whole), np.array(steady)

    # The model does not clip, so these are the peaks of unlimited OTAs. A peak past the swing
    # is where the transistors would compress, which the model cannot show.
    for k, name in enumerate(names):
        print(f"peak_{name}_v = {whole[:, k].max():.4f}")
    run, state = np.unravel_index(np.argmax(whole), whole.shape)
    section, integrator = location(state)
    waveform, _, f = runs[run]
    print(f"# worst state: {names[state]}, {waveform} at {f:.0f} Hz")
    print(f"state_peak_v = {whole[run, state]:.4f}")
    print(f"state_peak_section = {section}")
    print(f"state_peak_integrator = {integrator}")
    print(f"state_peak_hz = {f:.0f}")
    print(f"state_peak_square = {int(waveform == 'square')}")
    hardest = {}
    for waveform in ("sine", "square"):
        chosen = [k for k, entry in enumerate(runs) if entry[0] == waveform]
        hardest[waveform] = chosen[int(np.argmax(whole[chosen].max(axis=1)))]
        print(f"{waveform}_peak_v = {whole[hardest[waveform]].max():.4f}")
    print(f"state_peak_steady_v = {steady.max():.4f}")
    print(f"bound_peak_v = {records.SQUARE_PEAK * records.l1_bounds(impulse, model.IMPULSE_AMPLITUDE).max():.4f}")
    print(f"ota_swing_v = {swing:.3f}")
    print(f"swing_margin_v = {swing - whole[run, state]:.4f}")

    # 1 dB over full scale, each waveform at the run that drove it hardest
    over = []
    for waveform in ("sine", "square"):
        _, amplitude, f = runs[hardest[waveform]]
        amplitude *= 10 ** (records.OVERLOAD_DB / 20)
        record = model.run(corner.folder, values, f"overload_{waveform}", stimulus=waveform, amplitude=amplitude,
                           frequency=f, periods=PERIODS, vcm=corner.vcm, binary=binary, params_path=params)
        over.append(records.peaks(record).max())
        print(f"overload_{waveform}_peak_v = {over[-1]:.4f}")
    print(f"overload_peak_v = {max(over):.4f}")
    print(f"overload_margin_v = {swing - max(over):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, model.ModelError, ValueError, OSError) as error:
        sys.exit(f"model_records: {error}")
