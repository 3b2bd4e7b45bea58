"""Records read from the real-number model's runs: state gains and peaks, the OTA swing and noise density."""

import re
from pathlib import Path

import numpy as np

from haclin import lerner, model, statespace

# full scale at the input, as peak values
SINE_PEAK = 0.25
SQUARE_PEAK = 0.2
OVERLOAD_DB = 1.0


def state_names():
    """Names of the model's output columns from vout on (index and vin come first)."""
    names = ["vout"]
    for name in lerner.NAMES:
        names += [f"v1_{name}", f"v2_{name}"]
    return names


def states(record):
    """The state columns of a model run, vout first, as state_names."""
    record = np.asarray(record, float)
    if record.ndim != 2 or record.shape[1] != 2 + len(state_names()):
        raise ValueError(f"a model record has {2 + len(state_names())} columns, not shape {record.shape}")
    return record[:, 2:]


def state_gains(impulse, amplitude, f):
    """Gain from the continuous vin to every state at f, from a model impulse run of that amplitude."""
    columns = states(impulse)
    return np.array([np.abs(model.response_from_samples(columns[:, k], amplitude)(f)) for k in range(columns.shape[1])])


def hardest_frequencies(impulse, amplitude, band=(1e3, 30e3), step=5.0):
    """Frequency of the greatest gain to every state, on a grid of step over band."""
    f = np.arange(band[0], band[1] + step / 2, step)
    return f[np.argmax(state_gains(impulse, amplitude, f), axis=1)]


def l1_bounds(impulse, amplitude):
    """Greatest peak of every state for any input within 1 V of vcm: the L1 norm of its impulse response."""
    return np.abs(states(impulse)).sum(axis=0) / amplitude


def drive_frequencies(impulse, amplitude, merge=20.0):
    """Section centres and every state's hardest frequency, closer pairs than merge taken once."""
    found = []
    for f in sorted(np.concatenate([lerner.CENTRES, hardest_frequencies(impulse, amplitude)])):
        if not found or f - found[-1] > merge:
            found.append(float(f))
    return found


def peaks(record, start=0):
    """Peak of every state around vcm, from period start to the end of a model run."""
    columns = states(record)
    if not 0 <= start < len(columns):
        raise ValueError(f"start period {start} lies outside a record of {len(columns)} periods")
    return np.abs(columns[start:]).max(axis=0)


SHIFT = re.compile(r"^\s*vshift_(low|high)\s+\S+\s+\S+\s+dc\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def ota_swing(path):
    """Output swing about vcm at which the ota_swing deck holds the OTA's gain, the lesser of its two ends."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the swing deck {path}: {error}") from None
    shifts = {}
    for match in SHIFT.finditer(text):
        try:
            shifts[match[1].lower()] = float(match[2])
        except ValueError:
            raise ValueError(f"{path}: vshift_{match[1]} is not a number ({match[2]!r})") from None
    if set(shifts) != {"low", "high"}:
        raise ValueError(f"{path}: no vshift_low and vshift_high sources found")
    if not shifts["low"] < 0 < shifts["high"]:
        raise ValueError(f"{path}: shifts {shifts['low']} and {shifts['high']} do not lie either side of vcm")
    return min(-shifts["low"], shifts["high"])


# Noise density

def noise_density(held, segment=model.NOISE_SEGMENT):
    """Frequencies and one-sided density (V^2/Hz) of a held noise record, averaged as model.noise_rms does."""
    held = np.asarray(held, float)
    if held.ndim != 1 or len(held) < 2 * segment:
        raise ValueError(f"a noise record of shape {held.shape} is not two segments of {segment}")
    if not np.all(np.isfinite(held)):
        raise ValueError("the noise record has a non-finite value")
    return model.held_density(held, segment)


def kt_c_density(design, temperature, f, unit_cap=statespace.UNIT_CAP):
    """One-sided kT/C density (V^2/Hz) at the held vout, the sum of statespace.noise_densities."""
    return sum(statespace.noise_densities(design, temperature, f, unit_cap=unit_cap).values())
