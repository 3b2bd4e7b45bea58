#!/usr/bin/env python3
"""The real-number model at one corner and mismatch sample: its parameters from the block
simulations of this run, then its response and noise in Icarus."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, model  # noqa: E402


def main():
    corner = bench.corner_from_environment()
    # Mismatch moves the OTAs' noise little and no row judges the model's noise, so a mismatch
    # sample leaves out the noise deck and run, a third of the bench's time.
    nominal = not bench.mismatch_on(corner)
    values = model.block_parameters(corner, noise=nominal)
    binary = model.compile_model(corner.folder)

    impulse = model.run(corner.folder, values, "impulse", vcm=corner.vcm, binary=binary)
    found = model.figures(impulse[:, 2], model.IMPULSE_AMPLITUDE)

    print(f"gain_10k_db = {found['gain_10k_db']:.4f}")
    print(f"phase_10k_deg = {found['phase_10k_deg']:.3f}")
    print(f"ripple_db = {found['ripple_db']:.4f}")
    print(f"delay_min_us = {found['delay_min'] * 1e6:.3f}")
    print(f"delay_max_us = {found['delay_max'] * 1e6:.3f}")
    print(f"stopband_db = {found['stopband_db']:.3f}")
    print(f"edge_low_hz = {found['edge_low']:.1f}")
    print(f"edge_high_hz = {found['edge_high']:.1f}")
    # The figures above are referred to the 545 kHz clock, where the rows' limits stand, so that
    # the specification scaled by fclk / 545 kHz is judged by the same rows. These are at the clock.
    print(f"fclk_hz = {bench.FCLK:.1f}")
    print(f"delay_min_at_clock_us = {found['delay_min'] / bench.SCALE * 1e6:.3f}")
    print(f"delay_max_at_clock_us = {found['delay_max'] / bench.SCALE * 1e6:.3f}")
    print(f"edge_low_at_clock_hz = {found['edge_low'] * bench.SCALE:.1f}")
    print(f"edge_high_at_clock_hz = {found['edge_high'] * bench.SCALE:.1f}")
    if nominal:
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        record = model.run(
            corner.folder, values, "noise", stimulus="dc", amplitude=0.0, periods=model.NOISE_PERIODS,
            noise=True, seed=seed, vcm=corner.vcm, binary=binary,
        )
        # the first periods carry the switch-on of the noise sources
        noise = model.noise_rms(record[model.NOISE_SEGMENT:, 2])
        print(f"noise_uv = {noise * 1e6:.1f}")
        print(f"noise_periods = {len(record) - model.NOISE_SEGMENT}")
    else:
        print("# noise: not run on a mismatch sample")
    peak = np.abs(impulse[:, 3:]).max() / model.IMPULSE_AMPLITUDE
    print(f"state_peak_per_volt = {peak:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, model.ModelError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")
