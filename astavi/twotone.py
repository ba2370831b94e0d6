"""Third-order intercept and peak VCE of balun_lna from the runs of benches/twotone.sp

Each input level is one transient of two coherent tones. The input power of a
level is the available power of one tone into the 50 ohm source resistance,
P = A^2 / (8 R) for a tone of EMF amplitude A. The output is the differential
voltage v(outp) - v(outn).
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import WaveformError, last_window, read_table

# The drive of benches/twotone.sp
TONES_HZ = (1.00e9, 1.02e9)
RESOLUTION_HZ = 20e6
STEP_S = 10e-12
SETTLE_S = 50e-9
LEVELS_DBM = (-60, -55, -50, -45, -40, -35, -30)
SOURCE_OHM = 50.0

# Third-order slopes that count as the weakly nonlinear range, and the fewest levels to fit
SLOPE_BOUNDS = (2.7, 3.3)
FEWEST_LEVELS = 3

# Largest error of a level's measured power, and largest spectral line of the source off its tones
LEVEL_TOLERANCE_DB = 0.01
LEAKAGE = 1e-4

WAVE_NAMES = ("v(outp)", "v(outn)", "v(emf)", "v(xdut.cce)", "v(xdut.ece)", "v(xdut.ccb)", "v(xdut.ecb)")


class TwotoneError(Exception):
    pass


def wave_file(index):
    return f"twotone_{index}.dat"


def power_dbm(amplitude):
    """Available power of a tone of EMF amplitude (peak volts) into the source resistance, in dBm"""
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3)


def products():
    """(name, tone, product) in Hz: the lower product 2 f1 - f2 beside f1, the upper 2 f2 - f1 beside f2"""
    low, high = TONES_HZ
    return (("lower", low, 2 * low - high), ("upper", high, 2 * high - low))


def spectrum(values):
    """Peak amplitude of each line of a window of whole periods of RESOLUTION_HZ, by line number"""
    return 2 * np.abs(np.fft.rfft(values)) / len(values)


def line(frequency):
    count = frequency / RESOLUTION_HZ
    if abs(count - round(count)) > 1e-9 * count:
        raise TwotoneError(f"{frequency / 1e9:g} GHz is not a whole multiple of {RESOLUTION_HZ / 1e6:g} MHz")
    return int(round(count))


def level(path):
    """Input power, output lines in dB of volts, and the VCE peaks of both arms of one run"""
    try:
        wave = read_table(path, "time", WAVE_NAMES)
        start, stop = last_window(path, wave["time"], 1 / RESOLUTION_HZ, SETTLE_S)
    except WaveformError as error:
        raise TwotoneError(str(error)) from None

    # Check that both tones of the source fall on their lines
    source = spectrum(wave["v(emf)"][start:stop])
    tones = [line(tone) for tone in TONES_HZ]
    amplitudes = source[tones]
    if not np.all(amplitudes > 0) or abs(amplitudes[0] - amplitudes[1]) > 1e-3 * amplitudes.max():
        raise TwotoneError(f"{path}: the source tones are {amplitudes[0]:.4g} and {amplitudes[1]:.4g} V, not equal")
    rest = np.delete(source, [0] + tones)
    if rest.max() > LEAKAGE * amplitudes.max():
        raise TwotoneError(f"{path}: the source has a line of {rest.max() / amplitudes.max():.2g} of its tones "
                           "off the tones, so the window does not hold whole periods of both")

    output = spectrum(wave["v(outp)"][start:stop] - wave["v(outn)"][start:stop])
    lines = {}
    for name, tone, product in products():
        for key, frequency in ((f"fund_{name}", tone), (f"im3_{name}", product)):
            if not output[line(frequency)] > 0:
                raise TwotoneError(f"{path}: no output at {frequency / 1e9:g} GHz")
            lines[key] = 20 * math.log10(output[line(frequency)])
    peaks = {"ce": float(np.max(wave["v(xdut.cce)"] - wave["v(xdut.ece)"])),
             "cb": float(np.max(wave["v(xdut.ccb)"] - wave["v(xdut.ecb)"]))}
    return power_dbm(amplitudes.mean()), lines, peaks


def slope(x, y):
    return float(np.polyfit(x, y, 1)[0])


def weak_range(pin, im3):
    """(first, last) of the longest run of at least FEWEST_LEVELS levels whose every IM3 step has its slope
    within SLOPE_BOUNDS, the lowest run of equal length first; None when there is none"""
    low, high = SLOPE_BOUNDS
    steps = [low <= (im3[n + 1] - im3[n]) / (pin[n + 1] - pin[n]) <= high for n in range(len(pin) - 1)]
    best = None
    first = 0
    while first < len(steps):
        if not steps[first]:
            first += 1
            continue
        last = first
        while last < len(steps) and steps[last]:
            last += 1
        if last - first + 1 >= FEWEST_LEVELS and (best is None or last - first > best[1] - best[0]):
            best = (first, last)
        first = last
    return best


def intercepts(pin, lines):
    """IIP3 of each product, its fitted slopes and its levels; a product with no weak range gets no IIP3"""
    pin = np.asarray(pin)
    out = {}
    refused = []
    for name, _, _ in products():
        fund, im3 = np.asarray(lines[f"fund_{name}"]), np.asarray(lines[f"im3_{name}"])
        found = weak_range(pin, im3)
        if found is None:
            slopes = [(im3[n + 1] - im3[n]) / (pin[n + 1] - pin[n]) for n in range(len(pin) - 1)]
            refused.append(f"the {name} product has no {FEWEST_LEVELS} successive levels with a third-order slope "
                           f"within {SLOPE_BOUNDS[0]:g} to {SLOPE_BOUNDS[1]:g} dB/dB (slopes "
                           + ", ".join(f"{value:.2f}" for value in slopes) + ")")
            continue
        first, last = found
        chosen = slice(first, last + 1)
        out[f"im3_slope_{name}"] = slope(pin[chosen], im3[chosen])
        out[f"fund_slope_{name}"] = slope(pin[chosen], fund[chosen])

        # Extrapolate with slopes 1 and 3 through the chosen levels
        out[f"iip3_{name}_dbm"] = float(np.mean(pin[chosen] + (fund[chosen] - im3[chosen]) / 2))
        out[f"from_{name}_dbm"] = float(pin[first])
        out[f"to_{name}_dbm"] = float(pin[last])
    if refused:
        raise TwotoneError("; ".join(refused) + ", so no IIP3 is reported")
    out["iip3_dbm"] = min(out[f"iip3_{name}_dbm"] for name, _, _ in products())
    return out


def figures(folder):
    """The twotone bench's figures from the files of one run folder"""
    folder = Path(folder)
    pin = []
    lines = {}
    for index, expected in enumerate(LEVELS_DBM):
        power, measured, peaks = level(folder / wave_file(index))
        if abs(power - expected) > LEVEL_TOLERANCE_DB:
            raise TwotoneError(f"{folder / wave_file(index)}: the tones are {power:.3f} dBm each, "
                               f"not the level {expected:g} dBm")
        pin.append(power)
        for key, value in measured.items():
            lines.setdefault(key, []).append(value)

    # Take the peak VCE of the run at the largest level, the last
    peak = {"vce_peak_v": max(peaks.values()), "vce_peak_ce_v": peaks["ce"], "vce_peak_cb_v": peaks["cb"],
            "vce_level_dbm": pin[-1]}
    return peak, pin, lines


def main():
    """Post script of benches/twotone.sp: read the files of the run folder, print the figures"""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        peak, pin, lines = figures(folder)
    except TwotoneError as error:
        print(f"twotone post: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in peak.items()))

    # Print the lines of every level, in dB of volts of the differential output
    print("level_dbm " + " ".join(f"{key:>10}" for key in lines))
    for index, power in enumerate(pin):
        print(f"{power:9.2f} " + " ".join(f"{lines[key][index]:10.2f}" for key in lines))
    try:
        values = intercepts(pin, lines)
    except TwotoneError as error:
        print(f"twotone post: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in values.items()))
    return 0
