#!/usr/bin/env python3
"""sum_sh driven one section input at a time: each section's sign, weight and sample delay."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, lerner, netlist  # noqa: E402
from haclin.taps import STEP, THRESHOLD  # noqa: E402
from haclin.taps import run_each  # noqa: E402

# Four periods hold the reference sample (period 1), the step (period 2), its sample and the
# next one, which the leak needs. The held vout is within 16 uV of its settled level from
# period 1 (ff_cold, CI run on a9a787f), against taps of 48 mV or more.
STEP_PERIOD = 2
PERIODS = 4
# At the default reltol the held output drifted by 5 mV a sample at 1.98 V and 85 C, which
# moved the weights by up to 9%. The run is repeated at a tenfold tighter tolerance.
RELTOL = 1e-5


def taps(corner, reltol):
    """Sign, weight and sample delay of each section's tap at one tolerance."""
    options = f"method=gear maxord=2 reltol={reltol:g}"
    runs = run_each(corner, f"sum taps {reltol:g}", PERIODS, STEP_PERIOD, options)

    result = {}
    for name in lerner.NAMES:
        time_axis, vout = runs[name]
        response = bench.held_samples(time_axis, vout, PERIODS, STEP_PERIOD - 1)
        moved = np.flatnonzero(np.abs(response) > THRESHOLD * STEP)
        # A tap that never shows is reported as late by the whole run, with no sign.
        first = moved[0] if moved.size else PERIODS + STEP_PERIOD
        weight = response[first] / STEP if moved.size else 0.0
        leak = (response[first + 1] - response[first]) / response[first] if moved.size and first + 1 < PERIODS else None
        result[name] = (weight, first - STEP_PERIOD, leak)
    return result


def main():
    corner = bench.corner_from_environment()
    _, summer = netlist.read_design_units(bench.ROOT)
    # both tolerances at once, each a run a section side by side; the folder's .spiceinit is
    # written first, because signoff's own differs and two threads would otherwise both rewrite it
    bench.spice_init(corner.folder)
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(taps, corner, reltol) for reltol in (RELTOL, RELTOL / 10)]
        found, tight = (run.result() for run in runs)

    delays, sign_errors, spread = [], 0, []
    for k, name in enumerate(lerner.NAMES):
        weight, delay, leak = found[name]
        design = summer[f"cs_{name}"] / summer["cf"]
        print(f"sign_{name} = {int(np.sign(weight))}")
        print(f"weight_{name} = {abs(weight):.5f}")
        print(f"weight_error_pct_{name} = {(abs(weight) / design - 1) * 100:.3f}")
        print(f"delay_{name} = {delay}")
        if leak is not None:
            print(f"leak_{name} = {leak:.4f}")
        # a tap missing at either tolerance counts as a whole weight apart
        both = weight != 0.0 and tight[name][0] != 0.0
        spread.append(abs(tight[name][0] / weight - 1) * 100 if both else 100.0)
        delays.append(abs(delay))
        sign_errors += np.sign(weight) != lerner.SIGNS[k]
    print(f"delay_worst = {max(delays)}")
    print(f"sign_errors = {sign_errors}")
    print(f"weight_tolerance_pct = {max(spread):.4f}")

if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"sum_taps: {error}")
