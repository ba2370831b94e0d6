"""Sweeps and waveforms written by ngspice's wrdata"""
import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read_table(path, scale, names, complex_values=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}

    The header must be the scale and then names in this order, each name twice
    when complex_values is set (real and imaginary column). Every line must hold
    one finite number in each column, and the scale must rise. Anything else
    raises WaveformError.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: the data file is empty")
    expected = [scale] + [name for name in names for _ in range(2 if complex_values else 1)]
    if lines[0] != expected:
        raise WaveformError(f"{path}: the header is {' '.join(lines[0])!r}, not {' '.join(expected)!r}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(expected):
            raise WaveformError(f"{path}: line {number} has {len(fields)} fields, not {len(expected)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}: line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} {scale} points, at least 2 are needed")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: the {scale} values do not rise")
    table = {scale: data[:, 0]}
    for index, name in enumerate(names):
        if complex_values:
            table[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        else:
            table[name] = data[:, 1 + index]
    return table


def last_window(path, time, window, settle):
    """Index range (start, stop) of the samples of the last window of a waveform on an even grid

    The grid must be even within 1e-6 of its step, and the window must be a whole
    number of steps within 10 ppm that starts no earlier than settle. The samples are those at
    t_end - window <= t < t_end, so a whole number of periods holds each period once.
    """
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise WaveformError(f"{path}: the time steps are uneven (linearize the run before wrdata)")
    # Allow for the six digits in which ngspice hands a step to its own commands
    count = window / step
    if abs(count - round(count)) > 1e-5 * count:
        raise WaveformError(f"{path}: the window of {window * 1e9:g} ns is {count:.4f} steps of "
                            f"{step * 1e12:g} ps, not a whole number")
    count = int(round(count))
    start = len(time) - 1 - count
    if start < 0 or time[start] < settle - step / 2:
        raise WaveformError(f"{path}: the run ends at {time[-1] * 1e9:g} ns, before {settle * 1e9:g} ns of "
                            f"settling and a window of {window * 1e9:g} ns")
    return start, len(time) - 1


def fit(time, values, frequency):
    """Complex amplitude at frequency by a least-squares fit of a sine, a cosine and an offset

    values ~ offset + Re(amplitude * exp(j 2 pi f t)); |amplitude| is the peak
    value, not the rms value.
    """
    phase = 2 * math.pi * frequency * time
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(time)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(cosine, -sine)
