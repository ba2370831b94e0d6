"""S-parameter figures of balun_lna from the data that benches/sp.sp writes

The definitions are those of the specification's header (the locked limits of
balun_lna): port 1 is the input, port 2 is outp and port 3 is outn, each a 50 ohm
port. Every figure but mu is taken over the band, 0.5 to 3 GHz; mu from 0.1 to
20 GHz.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import WaveformError, read_table

BAND_HZ = (0.5e9, 3e9)
MU_SPAN_HZ = (0.1e9, 20e9)
Z0 = 50.0

# The order in which benches/sp.sp writes the nine S-parameters, S_row_column
NAMES = tuple(f"S_{row}_{column}" for column in (1, 2, 3) for row in (1, 2, 3))

# Figures that the sp bench prints, in order
FIGURES = ("s11_max_db", "gain_min_db", "gain_imbalance_db", "phase_imbalance_deg", "mu_min")


class RfError(Exception):
    pass


def read_sdata(path):
    """Frequencies (n) and S (n, 3, 3) from a file written by ngspice's wrdata

    The file has a header line 'frequency S_1_1 S_1_1 S_2_1 S_2_1 ...' (real and
    imaginary column of each S-parameter, in the order of NAMES) and one line of
    19 numbers for each frequency. Anything else raises RfError.
    """
    try:
        table = read_table(path, "frequency", NAMES, complex_values=True)
    except WaveformError as error:
        raise RfError(str(error)) from None
    frequency = table["frequency"]
    s = np.empty((len(frequency), 3, 3), dtype=complex)
    for name in NAMES:
        row, column = int(name[2]) - 1, int(name[4]) - 1
        s[:, row, column] = table[name]
    return frequency, s


def covers(frequency, span, what):
    """Raise RfError unless the first and last points are the ends of span, within 1 ppm"""
    low, high = span
    if abs(frequency[0] - low) > 1e-6 * low or abs(frequency[-1] - high) > 1e-6 * high:
        raise RfError(f"the {what} data runs from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
                      f"not {low / 1e9:g} to {high / 1e9:g} GHz")


# Floor of magnitudes and denominators, so an exact match gives -300 dB or a large mu, not infinity
TINY = 1e-15


def db(value):
    return 20 * np.log10(np.maximum(np.abs(value), TINY))


def differential_gain(s):
    """20 log10 |S21 - S31|, twice the differential output over the source EMF"""
    return db(s[:, 1, 0] - s[:, 2, 0])


def gain_imbalance(s):
    """|20 log10 |S21| - 20 log10 |S31||"""
    return np.abs(db(s[:, 1, 0]) - db(s[:, 2, 0]))


def phase_imbalance(s):
    """|180 - (phase(S21) - phase(S31))|, wrapped to 0..180 degrees"""
    difference = np.degrees(np.angle(s[:, 1, 0] / s[:, 2, 0]))
    return 180.0 - np.abs(difference)


def polarity(s):
    """Phase of S21 - S31 at the first point, in degrees (-180..180)"""
    return float(np.degrees(np.angle(s[0, 1, 0] - s[0, 2, 0])))


def mixed_mode(s):
    """Two-port of the input port and the differential output port, common mode terminated

    Ports 2 and 3 become a differential and a common-mode port (100 ohm and 25 ohm
    with 50 ohm single-ended ports). The transform is orthogonal, so the matched
    common-mode port leaves the input-differential block as the two-port.
    """
    half = 1 / math.sqrt(2)
    m = np.array([[1, 0, 0], [0, half, -half], [0, half, half]])
    return (m @ s @ m.T)[:, :2, :2]


def mu(two_port):
    """Edwards-Sinsky mu, (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)"""
    s11, s12, s21, s22 = two_port[:, 0, 0], two_port[:, 0, 1], two_port[:, 1, 0], two_port[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / np.maximum(np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21), TINY)


def worst(frequency, values, pick):
    """The greatest (pick=max) or least (pick=min) value and the first frequency where it falls"""
    index = int(np.argmax(values)) if pick is max else int(np.argmin(values))
    return float(values[index]), float(frequency[index])


def figures(band, wide):
    """The sp bench's figures and the frequency of each, from (frequency, S) of the band and the wide sweep"""
    band_f, band_s = band
    wide_f, wide_s = wide
    covers(band_f, BAND_HZ, "band")
    covers(wide_f, MU_SPAN_HZ, "stability")
    out = {}
    out["s11_max_db"], out["s11_worst_ghz"] = worst(band_f, db(band_s[:, 0, 0]), max)
    out["gain_min_db"], out["gain_worst_ghz"] = worst(band_f, differential_gain(band_s), min)
    out["gain_imbalance_db"], out["gain_imbalance_worst_ghz"] = worst(band_f, gain_imbalance(band_s), max)
    out["polarity_deg"] = polarity(band_s)
    if abs(out["polarity_deg"]) <= 90:
        out["phase_imbalance_deg"], out["phase_imbalance_worst_ghz"] = worst(band_f, phase_imbalance(band_s), max)
    else:
        # The outputs are reversed, which the specification counts as 180 degrees
        out["phase_imbalance_deg"], out["phase_imbalance_worst_ghz"] = 180.0, float(band_f[0])
    out["mu_min"], out["mu_worst_ghz"] = worst(wide_f, mu(mixed_mode(wide_s)), min)
    for name in [name for name in out if name.endswith("_ghz")]:
        out[name] /= 1e9
    for name, value in out.items():
        if not math.isfinite(value):
            raise RfError(f"{name} is not finite")
    return out


def write_touchstone(path, frequency, s, comment=""):
    """Write a Touchstone 1.0 .s3p file: Hz, real and imaginary parts, 50 ohm, a matrix row per line"""
    lines = [f"! {text}" for text in comment.splitlines()]
    lines.append(f"# Hz S RI R {Z0:g}")
    for point, matrix in zip(frequency, s):
        for row in range(3):
            pairs = " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in matrix[row])
            lines.append((f"{point:.12e} " if row == 0 else " " * 19) + pairs)
    Path(path).write_text("\n".join(lines) + "\n")


def merged(*sweeps):
    """One rising set of points from several sweeps; a frequency met twice keeps its first"""
    frequency = np.concatenate([f for f, _ in sweeps])
    s = np.concatenate([data for _, data in sweeps])
    order = np.argsort(frequency, kind="stable")
    frequency, s = frequency[order], s[order]
    keep = np.concatenate([[True], np.diff(frequency) > 1e-6 * frequency[1:]])
    return frequency[keep], s[keep]


def format_figures(values):
    return [f"{name} = {values[name]:.6g}" for name in values]


def main():
    """Post script of benches/sp.sp: read band.dat and wide.dat of the run folder, print the figures"""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        band = read_sdata(folder / "band.dat")
        wide = read_sdata(folder / "wide.dat")
        values = figures(band, wide)
    except RfError as error:
        print(f"sp post: {error}", file=sys.stderr)
        return 1
    name = os.environ.get("SIGNOFF_CORNER", "run")
    write_touchstone(folder / "balun_lna.s3p", *merged(band, wide),
                     comment=f"balun_lna, ports 1 in, 2 outp, 3 outn; sp bench at {name}")
    print("\n".join(format_figures(values)))
    return 0
