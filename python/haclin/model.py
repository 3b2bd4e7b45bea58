"""The real-number SystemVerilog model in Icarus: its parameters from the block simulations of a
run, its runs, and the response figures read from its held output."""

import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from haclin import bench, capacitance, lerner, netlist, ota_noise, settling, statespace, taps

SOURCES = [bench.ROOT / "model" / "haclin.sv", bench.ROOT / "model" / "haclin_tb.sv"]
SECTION_CAPS = ("c_int1", "c_int2", "c_in", "c_couple", "c_freq", "c_damp")
# the slowest pole, radius 0.990439, has fallen by 1e-17 after 4096 periods
IMPULSE_PERIODS = 4096
IMPULSE_AMPLITUDE = 0.01
NOISE_PERIODS = 8192
NOISE_SEGMENT = 2048


class ModelError(RuntimeError):
    pass


# Parameters

def ideal_taps():
    """Every section summed in phi2 of its own period with the design's sign."""
    return {name: {"sign": int(sign), "phase": 2, "delay": 0} for name, sign in zip(lerner.NAMES, lerner.SIGNS)}


def parameters(capacitances, gain_db, residues, tap_table, temperature, variances=None, presets=None):
    """Every value that the model reads, keyed by its name in the parameter file.

    capacitances are in farads keyed NAME_CAP and sum_CAP, as the sections bench reads them.
    variances are the OTAs' sampled errors (V^2), keyed by the noise bench's configurations.
    presets are states around vcm, keyed as statespace.state_names().
    """
    variances = variances or {}
    presets = presets or {}
    values = {
        "ota_gain": 10 ** (gain_db / 20),
        "residue_ota1": residues["ota1"],
        "residue_ota2": residues["ota2"],
        "residue_sum": residues["sum"],
        "temperature": temperature,
        "cf": capacitances["sum_cf"],
        # Cd with the wiring of its switched plate, which carries charge as Cd does
        "cd": capacitances.get("sum_cd_switched", capacitances["sum_cd"]),
        "noise_sum": variances.get("sum", 0.0),
        "noise_hold_sum": variances.get("hold_sum", 0.0),
        "init_vout": presets.get("vout", 0.0),
    }
    for name in lerner.NAMES:
        for cap in SECTION_CAPS:
            values[f"{cap}_{name}"] = capacitances[f"{name}_{cap}"]
        values[f"cs_{name}"] = capacitances[f"sum_cs_{name}"]
        for key in ("sign", "phase", "delay"):
            values[f"tap_{key}_{name}"] = tap_table[name][key]
        for config in ("ota1", "ota2", "hold1"):
            values[f"noise_{config}_{name}"] = variances.get(f"{config}_{name}", 0.0)
        values[f"init_v1_{name}"] = presets.get(f"v1_{name}", 0.0)
        values[f"init_v2_{name}"] = presets.get(f"v2_{name}", 0.0)
    bad = [key for key, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ModelError(f"parameters {', '.join(bad)} are not finite")
    return values


def design_capacitances(design, unit=statespace.UNIT_CAP):
    """A design's capacitors in farads, keyed as the sections bench reads them."""
    found = {}
    for name, section in zip(lerner.NAMES, design.sections):
        for cap in SECTION_CAPS:
            found[f"{name}_{cap}"] = getattr(section, cap) * unit
    for name, cs in zip(lerner.NAMES, design.summer.cs):
        found[f"sum_cs_{name}"] = cs * unit
    found["sum_cf"] = design.summer.cf * unit
    found["sum_cd"] = design.summer.cd * unit
    return found


def write_parameters(path, values):
    lines = ["# model parameters, written by haclin.model from the block simulations of this run"]
    lines += [f"{key} {value:.12e}" for key, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def sampled_variances(densities):
    """Per-sample variance of each OTA error: a white sequence has a one-sided density 2 sigma^2 T."""
    return {name: float(np.mean(density)) / (2 * bench.PERIOD) for name, density in densities.items()}


# Block simulations at the run's corner and mismatch sample

def block_parameters(corner, presets=None, log=print, noise=True):
    """Runs the block simulations that the model takes its values from, the noise one only if asked."""
    # the three block runs are apart, so they run side by side
    bench.spice_init(corner.folder)
    with ThreadPoolExecutor(3) as pool:
        capacitors = pool.submit(capacitance.measure_in_place, corner, "model_caps")
        settled = pool.submit(settling.measure_residues, corner)
        arrived = pool.submit(taps.arrivals, corner)
        (measured, gain_db), residues, tap_table = capacitors.result(), settled.result(), arrived.result()

    densities = {}
    if noise:
        design = netlist.design_from_netlists(bench.ROOT, rho=None)
        configs = ota_noise.loop_configs(design)
        bench.run_ngspice(corner, "model_noise", ota_noise.noise_deck(corner, configs, per_decade=10))
        densities = {
            name: ota_noise.sampled_density(corner.folder / f"noise_{name}.dat", noise_band())
            for name in configs
        }

    log(f"model_ota_gain_db = {gain_db:.3f}")
    for key, value in residues.items():
        log(f"model_residue_{key}_ppm = {value * 1e6:.2f}")
    for name, tap in tap_table.items():
        log(f"model_tap_sign_{name} = {tap['sign']}")
        log(f"model_tap_phase_{name} = {tap['phase']}")
        log(f"model_tap_delay_{name} = {tap['delay']}")
    return parameters(measured, gain_db, residues, tap_table, corner.temp + 273.15, sampled_variances(densities), presets)


# Icarus

def compile_model(folder):
    binary = Path(folder) / "haclin_model.vvp"
    run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in SOURCES],
        capture_output=True, text=True,
    )
    if run.returncode != 0 or not binary.exists():
        raise ModelError(f"iverilog failed: {(run.stdout + run.stderr).strip()}")
    return binary


def run(folder, values, name, stimulus="impulse", amplitude=IMPULSE_AMPLITUDE, frequency=10e3,
        periods=IMPULSE_PERIODS, noise=False, seed=1, vcm=0.9, binary=None, params_path=None):
    """One model run; returns the columns index, vin, vout, then v1 and v2 of each section, around vcm.

    The parameters are written to NAME.params, unless params_path names a file to read instead.
    """
    folder = Path(folder)
    params = Path(params_path) if params_path else folder / f"{name}.params"
    out = folder / f"{name}.txt"
    if not params_path:
        write_parameters(params, values)
    binary = binary or compile_model(folder)
    args = [
        "vvp", "-n", str(binary), f"+params={params}", f"+out={out}", f"+stimulus={stimulus}",
        f"+amplitude={amplitude:.12g}", f"+frequency={frequency:.12g}", f"+periods={periods}",
        f"+noise={int(noise)}", f"+seed={seed}", f"+vcm={vcm:.12g}", f"+fclk={bench.FCLK:.12g}",
    ]
    result = subprocess.run(args, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    said = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in said or "ERROR" in said or "error" in said:
        raise ModelError(f"the model failed on {name}: {said.strip()[:2000]}")
    return read_output(out, periods)


def read_output(path, periods):
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the model's output {path}: {error}") from None
    if data.shape != (periods, 3 + 2 * len(lerner.NAMES)):
        raise ModelError(f"{path} holds {data.shape} values, not {periods} periods of {3 + 2 * len(lerner.NAMES)}")
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] != np.arange(periods)):
        raise ModelError(f"{path} has a non-finite value or a missing period")
    return data


# Response from the held output

def response_from_samples(held, amplitude):
    """Continuous vin to held vout from the held response to one input sample.

    The held value of period n answers input sample 0, so the sampled transfer is the sum of
    held[n] z^-n, and the stair's centre lies one period after the sample, as lerner.latency.
    """
    held = np.asarray(held, float) / amplitude

    def h(f):
        # Horner's rule in z^-1, highest power first
        f = np.atleast_1d(np.asarray(f, float))
        return np.polyval(held[::-1], lerner.unit_delay(f)) * lerner.latency(f)

    return h


def figures(held, amplitude):
    """Ripple, least and greatest delay, stopband and 10 kHz gain and phase of a held impulse response."""
    h = response_from_samples(held, amplitude)
    found = lerner.figures(h)
    found["phase_10k_deg"] = float(np.degrees(np.angle(h(np.array([10e3]))[0])))
    return found


def held_density(held, segment=NOISE_SEGMENT):
    """Frequencies and one-sided density (V^2/Hz) of a held record, its periodograms (Hann, half
    overlap) averaged."""
    held = np.asarray(held, float)
    window = np.hanning(segment)
    starts = range(0, len(held) - segment + 1, segment // 2)
    spectra = [np.abs(np.fft.rfft(window * (held[s:s + segment] - held[s:s + segment].mean()))) ** 2 for s in starts]
    density = 2 * np.mean(spectra, axis=0) * bench.PERIOD / np.sum(window ** 2)
    return np.fft.rfftfreq(segment, bench.PERIOD), density


def noise_band():
    """The noise band at the bench's clock."""
    return tuple(edge * bench.SCALE for edge in statespace.NOISE_BAND)


def noise_rms(held, band=None, segment=NOISE_SEGMENT):
    """In-band rms of a held noise record, from its averaged periodogram, in the band at the
    bench's clock unless one is given."""
    band = band or noise_band()
    if len(held) < 2 * segment:
        raise ModelError(f"a noise record of {len(held)} periods is shorter than two segments")
    f, density = held_density(held, segment)
    inside = (f >= band[0]) & (f <= band[1])
    return float(np.sqrt(np.sum(density[inside]) * (f[1] - f[0])))
