"""Measurements on simulated waveforms and responses."""

import re
from pathlib import Path

import numpy as np


def gain_fit(t, v, f, t_start, t_stop, amplitude_in):
    """Least-squares fit of offset + a sin(wt) + b cos(wt) over [t_start, t_stop].

    The phase is that of the output relative to an input amplitude_in sin(wt).
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape:
        raise ValueError(f"time and value lengths differ ({len(t)} and {len(v)})")
    window = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(window) < 16:
        raise ValueError(f"only {np.count_nonzero(window)} points between {t_start} and {t_stop} s")
    if (t[window][-1] - t[window][0]) * f < 1:
        raise ValueError("fit window shorter than one period")

    tw = t[window]
    w = 2 * np.pi * f * tw
    basis = np.column_stack([np.ones_like(tw), np.sin(w), np.cos(w)])
    (offset, a, b), *_ = np.linalg.lstsq(basis, v[window], rcond=None)
    amplitude = np.hypot(a, b)
    return {
        "gain_db": 20 * np.log10(amplitude / amplitude_in),
        "phase_deg": np.degrees(np.arctan2(b, a)),
        "offset": offset,
        "amplitude": amplitude,
    }


def values_at(t, v, instants):
    """v read at the given instants by linear interpolation, each within the record."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    instants = np.asarray(instants, float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value shapes differ ({t.shape} and {v.shape})")
    # ngspice can write one time point twice at a breakpoint, so only a step back is refused
    if len(t) < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time axis runs backwards or has no length")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(instants))):
        raise ValueError("non-finite value or instant")
    if len(instants) and (instants.min() < t[0] or instants.max() > t[-1]):
        raise ValueError(f"instants {instants.min():.4g} to {instants.max():.4g} s lie outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(instants, t, v)


def group_delay(freqs, h):
    """-d(phase)/d(omega) from the unwrapped phase, in seconds."""
    freqs = np.asarray(freqs, float)
    h = np.asarray(h, complex)
    if len(freqs) < 3 or np.any(np.diff(freqs) <= 0):
        raise ValueError("group delay needs at least three increasing frequencies")
    phase = np.unwrap(np.angle(h))
    return -np.gradient(phase, 2 * np.pi * freqs)


def last_outside(t, v, tolerance, window):
    """Final value of v and the last instant at which v lies more than tolerance from it.

    The final value is the mean over the last `window` of the record, and the instant is t[0]
    if v never leaves the band. A record still moving in that window has no final value, so it
    fails: when v leaves the band inside the window, or when the mean of its second half
    differs from the first half's by more than a quarter of the tolerance.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value shapes differ ({t.shape} and {v.shape})")
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time axis is not increasing")
    if not np.all(np.isfinite(v)):
        raise ValueError("non-finite value")
    start = t[-1] - window
    tail = t >= start
    if start <= t[0] or np.count_nonzero(tail) < 4:
        raise ValueError(f"window of {window:.4g} s leaves too few points in a record of {t[-1] - t[0]:.4g} s")

    final = v[tail].mean()
    halves = np.array_split(v[tail], 2)
    drift = halves[1].mean() - halves[0].mean()
    if abs(drift) > tolerance / 4:
        raise ValueError(f"the last {window:.4g} s still drift by {drift:.3g}, so the record never settles")
    outside = np.flatnonzero(np.abs(v - final) > tolerance)
    if len(outside) == 0:
        return t[0], final
    last = t[outside[-1]]
    if last >= start:
        raise ValueError(f"still {abs(v[outside[-1]] - final):.3g} from the final value at {last:.4g} s, inside the last {window:.4g} s, so the record never settles")
    return last, final


# Worst-case pickers

def worst_greatest(values):
    """Index and value of the greatest entry (a figure with an upper limit)."""
    values = np.asarray(values, float)
    i = int(np.argmax(values))
    return i, values[i]


def worst_least(values):
    """Index and value of the least entry (a figure with a lower limit)."""
    values = np.asarray(values, float)
    i = int(np.argmin(values))
    return i, values[i]


def worst_from_target(values, target):
    """Index and value of the entry farthest from target (either side)."""
    values = np.asarray(values, float)
    i = int(np.argmax(np.abs(values - target)))
    return i, values[i]


def worst_margin(values, low=None, high=None):
    """Index, value and margin of the entry closest to (or furthest past) a limit pair."""
    values = np.asarray(values, float)
    margins = np.full(values.shape, np.inf)
    if low is not None:
        margins = np.minimum(margins, values - low)
    if high is not None:
        margins = np.minimum(margins, high - values)
    i = int(np.argmin(margins))
    return i, values[i], margins[i]


# ngspice wrdata

def read_wrdata(path):
    """Columns of an ngspice wrdata file, with the vector names if wr_vecnames was set."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")
    lines = path.read_text(errors="replace").splitlines()
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty wrdata file")

    names = None
    try:
        float(rows[0][1][0])
    except ValueError:
        names = rows[0][1]
        rows = rows[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data")

    width = len(rows[0][1])
    data = np.empty((len(rows), width))
    for k, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            data[k] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    if names is not None and len(names) != width:
        raise ValueError(f"{path}: {len(names)} names for {width} columns")
    return names, data


PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_printed(path, names, once=False):
    """The numbers that a log printed as 'name = value' for the names asked, lower-cased.

    With once, a name printed twice fails. A complex value printed as re,im gives its real part.
    """
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match is None or match[1].lower() not in wanted:
            continue
        name = match[1].lower()
        if once and name in found:
            raise ValueError(f"{path}: {name} printed twice")
        try:
            found[name] = float(match[2].split(",")[0])
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number ({match[2]!r})") from None

    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: nothing printed for {', '.join(missing[:4])}" + (" ..." if len(missing) > 4 else ""))
    return found
