"""Plots for the documentation: the response of the netlists' units, a whole-filter run and a bring-up."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from haclin import bench, lerner, measure, netlist, statespace  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def response_plot(path):
    """Amplitude and delay from vin to the held vout, the netlists' units and ideal OTAs."""
    design = netlist.design_from_netlists(ROOT, rho=None)
    h = statespace.response(design)
    f = np.linspace(100, 40e3, 4000)
    gain = 20 * np.log10(np.abs(h(f)))
    band = np.linspace(*lerner.PASSBAND, 400)
    delay = measure.group_delay(band, h(band)) * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    top.plot(f / 1e3, gain, color="tab:blue")
    top.axhline(-0.5 - 36, color="tab:red", linestyle=":", linewidth=1)
    top.set_ylim(-80, 5)
    top.set_xlabel("frequency (kHz)")
    top.set_ylabel("gain (dB)")
    top.grid(alpha=0.3)
    bottom.plot(band / 1e3, delay, color="tab:blue")
    for limit in (260, 340):
        bottom.axhline(limit, color="tab:red", linestyle=":", linewidth=1)
    bottom.set_xlabel("frequency (kHz)")
    bottom.set_ylabel("group delay (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle("Haclin, vin to held vout, units of the netlists, ideal OTAs", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def transient_plot(data_file, path):
    """vin and vout of a whole-filter run (the wrdata file of the filter bench)."""
    _, data = measure.read_wrdata(data_file)
    t, vin, vout = data[:, 0] * 1e3, data[:, 1], data[:, 3]
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(t, vin, color="tab:gray", linewidth=0.8, label="vin")
    axis.plot(t, vout, color="tab:blue", linewidth=0.8, label="vout")
    axis.axvspan(0.15, 0.35, color="tab:green", alpha=0.08, label="fit window")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("V")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.suptitle("Whole filter on transistors at tt, 10 kHz, 200 mV peak", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def bringup_plot(data_file, path, corner="tt", tolerance=1e-3, window=0.2e-3):
    """Held vout of a bring-up run against its final offset (the wrdata file of the bringup bench)."""
    _, data = measure.read_wrdata(data_file)
    t, vout, vcm = data[:, 0], data[:, 1], data[:, 3]
    instants = bench.held_instants(bench.held_periods(t[-1]))
    error = measure.values_at(t, vout, instants) - measure.values_at(t, vcm, instants)
    last, final = measure.last_outside(instants, error, tolerance, window)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    top.plot(instants * 1e3, error * 1e3, color="tab:blue", linewidth=0.8)
    top.axhline(final * 1e3, color="tab:gray", linestyle=":", linewidth=1)
    top.set_ylabel("held vout - vcm (mV)")
    top.grid(alpha=0.3)
    bottom.semilogy(instants * 1e3, np.abs(error - final) * 1e3, color="tab:blue", linewidth=0.8)
    bottom.axhline(tolerance * 1e3, color="tab:red", linestyle=":", linewidth=1)
    bottom.axvline(last * 1e3, color="tab:green", linestyle="--", linewidth=1)
    bottom.axvspan((t[-1] - window) * 1e3, t[-1] * 1e3, color="tab:gray", alpha=0.15)
    bottom.set_ylim(1e-3, 2e3)
    bottom.set_xlabel("time from the start of the supply ramp (ms)")
    bottom.set_ylabel("error from final offset (mV)")
    bottom.grid(alpha=0.3, which="both")
    figure.suptitle(f"Whole filter from a 10 us supply ramp at {corner}: within 1 mV from {last * 1e3:.3f} ms", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--filter-data", help="filter.dat of a filter bench run at tt")
    parser.add_argument("--bringup-data", help="bringup.dat of a bringup bench run at tt")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    response_plot(out / "response.png")
    if args.filter_data:
        transient_plot(args.filter_data, out / "filter_tt.png")
    if args.bringup_data:
        bringup_plot(args.bringup_data, out / "bringup.png")


if __name__ == "__main__":
    main()
